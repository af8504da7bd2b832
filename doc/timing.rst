.. ============================================================================
.. timing.rst -- measured CPU time of the benches and the sign-off
.. ============================================================================

Luzora bench run times
======================

1 Single runs
-------------

Each figure below is the wall time of one ngspice run on one thread, taken
with ``signoff sim signoff/luzora.toml BENCH --corner CORNER`` on this
8-core machine while no other simulation ran, unless the table says otherwise.
They are from the first cut, before revision B. The extracted core of revision
B has 133 transistors against 77, and its DAC and comparator are larger;
section 3 gives its runs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Bench
     - Corner
     - Wall time
     - Note
   * - settle
     - tt
     - about 105 s
     - 21 us of transient, 0.5 ns steps, extracted core; run beside ac
   * - cal_edge
     - tt, ss_hot
     - 139 to 150 s
     - 56 us of calibration and 3 us more to read the injected offset
   * - cal
     - tt
     - 87 s
     - 56 us of transient with the SAR through d_cosim (schematic core)
   * - system
     - tt
     - 100 s
     - 46 us of transient, wake-up to integration (schematic core)
   * - startup
     - tt
     - 65 to 77 s
     - four transients (supply ramp three times, forced rails once)
   * - tb_headroom
     - ss_cold
     - about 110 s
     - the settle step with 34 device quantities saved, schematic only
   * - trim_span, ac, cmloop, noise, offset
     - tt
     - 2 to 6 s
     - operating point and small-signal runs
   * - model
     - each corner
     - 95 to 105 s
     - block runs (about 8 s), the settle deck on the extracted core (about
       90 s) and with the model (3 s)
   * - model_cal
     - tt
     - about 5.6 min
     - 500 calibrations in one 22.5 ms transient on the model, 334 s of ngspice
       CPU, the longest single run of the sign-off
   * - sar_model
     - tt
     - about 30 s
     - block runs and a 797 us transient with 18 cases
   * - sar_flow
     - none
     - 56 to 86 s
     - the stock OpenROAD flow on two cores, slow and fast corners
   * - sar_reset
     - none
     - 1 s
     - Icarus

The cal and system times are from the schematic core of the first cut. The
extracted core adds about a fifth to a transient, as settle shows (85 s on the
schematic at the same step count).

2 Whole sign-off
----------------

The ``cal`` bench dominates the sign-off. Its residual row draws 10 mismatch
seeds at each of the four corners, and its time row adds one nominal run at
each corner, so it makes 44 runs of about 90 s to 110 s. The table gives the
wall time of each configuration on commit 9cbcbce.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Wall time
     - Note
   * - ``signoff run signoff/luzora.toml -j 6``
     - 21.8 min
     - spec check 1298 s, with ``make crossings`` on the other 2 cores
   * - ``signoff run signoff/ota_core.toml -j 2``
     - 37 s
     - DRC, LVS, extraction, its row at three corners and its fault
   * - ``make crossings`` (2 runs at once)
     - 12.4 min
     - 52 runs, beside the sign-off above
   * - ``make cal-cases`` (2 runs at once)
     - 57 min
     - 48 runs, 6820 s of CPU, outside CI

No looser tolerances were needed in the cal and system decks.

3 Continuous integration
------------------------

The whole ``.ci/run`` of commit 7168ad7 on a clean clone with an empty HOME
(install, build with the layout and the model, 184 unit tests and both
sign-offs on 8 cores, with nothing else running) took 53.1 minutes of wall time
and 383 minutes of CPU. Its specification check took 3031 s and
``signoff/ota_core.toml`` about 80 s. The aim of 30 minutes is missed, and the
pending list says so (ci_time). The CI run of commit 497fef0 took 58.5
minutes and 399 minutes of CPU, with about 15 minutes of other simulations
of this project beside it (specification check 3314 s). The CI run of commit
010c0e3 from a fresh clone took 56.9 minutes with nothing else running
(specification check 3208 s).

The table gives the wall time of each bench's runs in that CI run, read from
the times of their run folders, eight runs at a time. Run-minutes add the
wall time of every run of a bench.

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 22 30

   * - Bench
     - Runs
     - Wall time of one run
     - Run-minutes
     - What a run is
   * - cal
     - 44
     - 289 s median, 404 s at most
     - 218
     - 56 us of calibration with the SAR through d_cosim, and 10 us at the
       other end of the temperature range with the code held
   * - system
     - 4 (and power, 1)
     - 417 s median, 510 s at most
     - 29 (and 8)
     - 46.6 us, wake-up to integration, 2 ns step limit
   * - settle
     - 4
     - 405 s median
     - 27
     - 21 us of transient at 0.5 ns steps
   * - model
     - 4
     - 385 s median
     - 25
     - block runs, the settle deck on the extracted core and on the model
   * - startup
     - 4
     - 363 s median
     - 24
     - four transients
   * - cal_edge
     - 4
     - 298 s median
     - 20
     - 66 us, calibration with 48 unit copies injected
   * - model_cal
     - 1
     - 636 s
     - 11
     - 500 calibrations on the model
   * - headroom
     - 1
     - 314 s
     - 5
     - the settle step with the stacked devices' margins saved
   * - all others
     - 67
     - up to 120 s
     - 14
     - small-signal and operating-point runs, the SAR bench, flow and reset
       test, and the fault runs

The runs add up to 378 run-minutes, so eight cores need at least 47 minutes
for the specification check however the runs are ordered. The 44 calibrations
that the specification's cal_residual row asks for (10 seeds at four corners
and the nominal run at each) take 218 of them. A 30-minute CI needs each
calibration at about half its present cost, or fewer runs.

Two changes of this revision cut the time. The calibration decks set ngspice's
xtrtol to its default trtol of 7, because with an XSPICE device in the circuit
ngspice lowers trtol to 1 for the whole analog circuit; with a 20 ns step limit
this halved the time points of a calibration at tt, from 32,286 in the stopped
CI run of commit 5c19001 to 15,034 in a ``signoff sim`` of the deck of commit
2b9ee03 (extracted core both), and left the residual at -0.36276 mV against
-0.36274 mV. The cal bench also holds its
code and reads the drift at the other end of the range, so the 20 calibrations
of a separate drift bench are gone. A CI run of commit 5c19001, before both
changes, was stopped after 92 minutes with the fault check still to run.

Most of the rise from the 17.3 minutes of commit c7d12b9 is the machine. The
cal deck of the first cut (the netlists of commit 0df0345 with the schematic
core, 5 ns step limit, trtol 1), run on this machine beside the CI run of
commit 497fef0 (nine runs on eight cores), took 275 s for its 56 us, and
section 1 records 87 s for it. In that run the SAR's library did not load, so
no trial ran and the figure is a lower bound. A calibration of revision B,
with 133 extracted transistors in the core against 77 and a larger DAC and
comparator but half the time points, takes about as long per run on this
machine (289 s median for 66 us).

4 Make targets outside CI
-------------------------

``make plots`` runs the model bench at the four corners, ac and the nominal
cal at tt and model_cal, then draws the datasheet's curves: about 8 minutes
with two runs at once. ``make crossings`` takes about 12 minutes and
``make cal-cases`` about an hour, as section 2 gives.
