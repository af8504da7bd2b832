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
   * - cal
     - tt
     - 87 s
     - 56 us of transient with the SAR through d_cosim
   * - cal
     - ss_cold
     - 91 s
     - run beside one system run
   * - system
     - tt
     - 100 s
     - 46 us of transient, wake-up to integration
   * - system
     - ss_cold
     - 113 s
     - run beside one cal run
   * - startup
     - tt
     - 65 to 77 s
     - four transients (supply ramp three times, forced rails once)
   * - settle
     - tt
     - 23 s
     - 6 us with 0.5 ns steps in the window read
   * - ac, cmloop, noise, offset
     - tt
     - 2 to 4 s
     - operating point and small-signal runs

2 Whole sign-off
----------------

The ``cal`` bench dominates the sign-off. Its residual row draws 10 mismatch
seeds at each of the four corners, and its time row adds one nominal run at
each corner, so it makes 44 runs of about 90 s. On 8 cores that is about
8 minutes of the total. One whole ``signoff run signoff/luzora.toml`` of commit 3f1c7d2 took
13 minutes for the specification check (781 s) with nothing else running, and the whole of CI, with the build and the unit tests, is
given in section 3. The cal and system decks needed no looser tolerances of
their own to stay inside 30 minutes.

3 Continuous integration
------------------------

The whole ``.ci/run`` on a clean clone of commit 7dcca89 (install, build,
39 unit tests and the sign-off) took 13.5 minutes of wall time on 8 cores, of
which the specification check took 760 s. A machine with 2 cores will need
about four times as long, which is still inside the 120 minutes that CI allows
but past the 30-minute aim.
