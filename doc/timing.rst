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

The whole ``.ci/run`` of commit c7d12b9 on a clean clone with an empty HOME
(install, build with the layout and the model, 159 unit tests and both
sign-offs on 8 cores) took 17.3 minutes of wall time and 114 minutes of CPU.
One ``model_cal`` run of this project ran beside it for its first 5 minutes.
Its specification check took 977 s, and ``signoff/ota_core.toml`` about 25 s.
The same run on commit a26c79c, with nothing else running, took 18.3 minutes
and 121 minutes of CPU (specification check 1033 s), and on commit 2e0559b
16.7 minutes and 112 minutes of CPU (947 s); both gave the same figures.
The model, SAR and flow benches added about 3 minutes of wall time to the 16.8
minutes of commit c710b18, because they run beside the calibration seeds; the
model_cal record (about 5 minutes on one core) is the longest of them. A
machine with 2 cores will need about four times as long, which is inside the
120 minutes that CI allows but past the 30-minute aim.

4 Make targets outside CI
-------------------------

``make plots`` runs the model bench at the four corners, ac and the nominal
cal at tt and model_cal, then draws the datasheet's curves: about 8 minutes
with two runs at once. ``make crossings`` takes about 12 minutes and
``make cal-cases`` about an hour, as section 2 gives.
