.. ============================================================================
.. design_review.rst -- review findings of the Luzora plan and their cover
.. ============================================================================

Luzora design review
====================

1 Findings
----------

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. The table below gives each finding, its severity,
the fix now in the design and the bench or test that covers it. Results name
the run that made them: unless a block bench is named, that is the CI run of
commit 7dcca89, whose figures are worst over the four corners unless a corner
is named. Every figure is from the schematic, because no layout exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR-1
     - A passive SC CMFB feeding the first stage's sinks, sources or tail closes a
       positive common-mode loop, and the outputs latch at power-up.
     - High
     - The CMFB drives an NMOS whose current a PMOS mirror adds at N3, so the loop
       has exactly one inversion (class-AB stage).
     - ``cmloop`` prints the sign of the low-frequency return ratio: +1 (negative
       feedback) at every corner, 60 to 69 dB at 1 kHz, 60.9 degrees worst.
       ``startup`` releases the outputs from 0 V and from vdd at every corner.
   * - DR-2
     - Five design equations in four unknowns; the clustered pole set exists only
       with a large Cs.
     - High
     - The solver in ``design/compensation.py`` solves for gm1, gm2, gm3,
       (gm4 + gm5)/C2 and Cs from the node equations.
     - ``tests/test_compensation.py``: the round trip recovers the five targets
       within 1 %. Note that the node equations give no solution below
       Cs = 4.46 pF at zero ratio 0.9 (not 3.6 pF as reported).
   * - DR-3
     - The class-AB local loop rings or oscillates at the first design point, and
       the broken main loop does not show it.
     - High
     - The solver adds the active-mirror pole and requires a damping of 0.5 or
       more on every complex pole.
     - The solver flags the first design point (its pair lies at +33 +/- j540
       Mrad/s from these node equations, so it is unstable, not merely at damping
       0.08). The least-damped open-loop pole of the transistor circuit is not yet
       printed by ``ac``; it stays on the pending list.
   * - DR-4
     - Slewing charges Ca + Cs, and the first design point settles in 280 ns at
       ss_hot.
     - High
     - Cs is slewed by the current at N3, not by the tail. The N3 current is 40 uA a
       side, and Cs was re-solved at the real gm2, gm3, C1 and C3 (1.5 pF).
     - ``settle``: 90 ns to 0.1 % at tt, 187 ns at ss_hot (worst), against
       250 ns.
   * - DR-5
     - During the output short the first stage integrates the old residual into
       N2, so the release kicks the output with the old sign.
     - High
     - Zero also shorts N2a to N2b, and the SAR applies the next code at the start
       of zero, clocked by sar_clk.
     - ``cal``: residual 0.37 mV worst over 10 seeds at each corner. The
       stepped-offset cases around code boundaries are not run yet (pending).
   * - DR-6
     - Mid-rail switches do not conduct at ss_cold and 1.62 V.
     - Medium
     - Transmission gates with minimum-length PMOS. At ss, -40 C and 0.81 V of body
       bias the minimum-length pfet_01v8 still has a threshold near 1.06 V, so the
       wide NMOS carries the output short there.
     - Block bench ``tb_calsw`` at ss_cold: output short 10.5 kOhm, equalising
       1 pF against 1 pF in 29 ns. The CMFB switches use the same rule (W = 2 um
       NMOS).
   * - DR-7
     - Headroom spares were overstated.
     - Medium
     - vicm of 0.15 V, stacks sized from the gm/ID tables.
     - Block bench ``tb_ota_core`` at ss_cold: N1 0.17 V, N2 0.46 V, N3 1.49 V
       (vdd - 0.13 V, the tightest margin, on the PMOS sources). The per-device
       margin print at the worst instant of the step is not written yet.
   * - DR-8
     - The residual-offset budget left out the DAC.
     - Medium
     - Units as repeated instances, 2 % current sigma, span widened to about
       +/-11 mV because the untrimmed sigma is 3.85 mV (see the design notes).
     - ``cal``, 10 seeds at each corner: met, 0.37 mV worst.
   * - DR-9
     - Charge dumped through the input shorts is trimmed into the code.
     - Medium
     - The macro exports cal_busy, and the modulator holds its sampling switches
       open while it is high.
     - ``system`` holds 1 V differential at the input through calibration; its
       final code (31) equals that of ``cal`` without mismatch at tt and ss_cold.
   * - DR-10
     - The CPU time of the cal and system runs was guessed low.
     - Medium
     - Measured times are in the timing note.
     - ``doc/timing.rst``.
   * - DR-11
     - Start-up depended on an unset Cr/Cc.
     - Medium
     - Cr/Cc = 0.73.
     - ``startup``: 4.04 us worst (ff_cold) over the supply ramp with the sense
       node at 0 V and at +/-0.5 V and the forced rails. Cr/Cc was kept at 0.73
       because wide CMFB switches, not a larger Cr, were what ss_cold needed.
   * - DR-12
     - The feedback factor is not 0.6 in the real integrator.
     - Medium
     - ``ac`` also reports the margin at the real phi1 and phi2 networks.
     - ``ac``: 75.3 degrees worst at f = 0.6, 61.3 degrees in phi2 and 54.0
       degrees in phi1 (ss_hot). The phi1 margin has no row of its own.
   * - DR-13
     - The noise estimate counted only the pair.
     - Low
     - The sinks run at L = 2 um.
     - ``noise``: 34 nV/rtHz at 1 MHz at tt and 40.4 nV/rtHz at ss_hot, over the
       30 nV/rtHz stretch row. The sinks still dominate.

2 Later cases
-------------

Two further cases were found later by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R2-1
     - With a pure push-pull class-AB stage the mirrored gm4 equals gm5, the output
       common mode does not move with N2, and the CMFB into N3 only changes the
       quiescent current.
     - High
     - Half of each output's pull-down current is a fixed sink on vbn, so the
       mirrored gm is gm5/2 and the stage keeps a common-mode gain of gm5/2.
     - Rows ``cm_sign_mismatch`` and ``cm_gain_mismatch`` of the project's own
       configuration run ``cmloop`` over 10 mismatch seeds at tt: sign +1 and 64.6
       to 67.1 dB in every seed.
   * - R2-2
     - The SAR has no reset, and using cal_en as one would lose the code when the
       power manager pulses it.
     - High
     - ``rtl/sar.sv`` has an asynchronous active-low rst_n. The code survives
       cal_en falling, and a new rising edge after cal_done starts again.
     - ``cal`` and ``system`` release rst_n once the supply is good. The reset test
       in Icarus is part of the SAR's own flow, not built yet (pending).
