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
the run that made them: unless a block bench is named, that is
the CI run of commit c7d12b9 (``.ci/run`` on a clean clone), whose figures
are worst over the four corners unless a corner is named. They are from the
extracted OTA core with the other blocks on their schematics.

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
       feedback) at every corner and in 10 mismatch seeds, 69.4 dB or more at
       1 kHz, 62.2 degrees worst.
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
       0.08). ``ac`` fits the transfer-phase loop gain of the transistor circuit
       and prints its least-damped poles (rows local_loop_damping and
       closed_loop_damping): 0.855 and 0.831 worst, at ff_cold. Halving C2 gave
       0.37 at 120 MHz there, which is why C2 is 1.16 pF.
   * - DR-4
     - Slewing charges Ca + Cs, and the first design point settles in 280 ns at
       ss_hot.
     - High
     - The output slews at half the tail current over Ca + Cs (near 8 V/us), and N3
       carries only the share of Cs. Cs was re-solved at the real gm2, gm3, C1 and
       C3 (1.5 pF) and C2 was cut to 1.16 pF for phase margin.
     - ``settle``, stepped in steady state: 122 ns to 0.1 % at ss_hot (worst),
       against 250 ns and the 200 ns target of the budget.
   * - DR-5
     - During the output short the first stage integrates the old residual into
       N2, so the release kicks the output with the old sign.
     - High
     - Zero also shorts N2a to N2b, and the SAR applies the next code at the start
       of zero, clocked by sar_clk.
     - ``cal``: residual 0.71 mV worst over 10 seeds at each corner. ``make
       cal-cases`` stepped the offset over +/-2 steps around codes 15/16, 31/32
       and 47/48, with the 4.2 mV case, at tt and ss_hot: 48 of 48 met, residual
       0.75 mV worst, supply current during zero within 1.01 % of quiescent
       (doc/calibration_cases.rst, on commit 9e18691 with the DAC of 9cbcbce).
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
     - Block bench ``tb_headroom`` (``signoff sim ... --schematic`` at ss_cold)
       prints each stacked device's Vds less its Vdsat, before the step and at
       its worst instant. It first showed the sinks 15 mV below saturation. With
       the vbnc and vbpc references moved the quiescent margins are 27 mV on the
       sinks, 46 mV on the PMOS sources and 120 mV on M2, and at the transfer
       kick the sinks dip to -33 mV for a few ns.
   * - DR-8
     - The residual-offset budget left out the DAC.
     - Medium
     - Units as repeated instances, 2 % current sigma, span widened to at least
       four sigma of the 3.85 mV untrimmed offset (83 nA units).
     - Row trim_half_span: 16.9 mV at ss_cold, the least. ``cal``, 10 seeds at
       each corner: 0.71 mV worst. The sigma is 3.51 mV over 30 seeds (3.03 mV
       on commit 9cbcbce, before five devices were added to the bias netlist,
       which draws different seeds for the devices after them).
   * - DR-9
     - Charge dumped through the input shorts is trimmed into the code.
     - Medium
     - The macro exports cal_busy, and the modulator holds its sampling switches
       open while it is high.
     - ``system`` holds 1 V differential at the input through calibration; its
       final code (31) equals that of the nominal ``cal`` run at every corner.
   * - DR-10
     - The CPU time of the cal and system runs was guessed low.
     - Medium
     - Measured times are in the timing note.
     - ``doc/timing.rst``.
   * - DR-11
     - Start-up depended on an unset Cr/Cc.
     - Medium
     - Cr/Cc of 0.7 or more, now near 1 (Cc of 0.15 pF).
     - ``startup``: 3.53 us worst (ss_cold) over the supply ramp with the sense
       node at 0 V and at +/-0.5 V and the forced rails. Cc went to 0.15 pF
       (Cr/Cc near 1), which took ff_cold from 4.07 us to 3.00 us.
   * - DR-12
     - The feedback factor is not 0.6 in the real integrator.
     - Medium
     - ``ac`` also reports the margin at the real phi1 and phi2 networks.
     - ``ac``: 77.7 degrees worst at f = 0.6, 66.6 degrees in phi2 and 59.7
       degrees in phi1 (ss_hot). The phi1 margin has no row of its own.
   * - DR-13
     - The noise estimate counted only the pair.
     - Low
     - The sinks run at L = 2 um.
     - ``noise``: 34.3 nV/rtHz at 1 MHz at tt and 40.6 nV/rtHz at ss_hot, over
       the 30 nV/rtHz stretch row. The sinks still dominate (pending).

2 Later cases
-------------

Two further cases were found later by reading the plan and the specification,
and a third in the datasheet.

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
     - ``cal`` and ``system`` release rst_n once the supply is good. Row
       sar_reset (Icarus, from unknown state): 0 unknown outputs, and the planted fault without the done flag in the reset is caught (1 unknown output). The SAR bench
       on the model asserts rst_n during a calibration and after cal_done, and
       checks the code at mid-scale and both flags low from then on.
   * - R2-3
     - The datasheet's integrator network omitted bottom-plate sampling and the
       switches' signal levels, on which function and settle_0p1 depend.
     - Medium
     - Datasheet, section 3, names both.
     - Documents only.

3 Repairs of the first cut
--------------------------

The first cut was read again against its waveforms and decks. The table gives
each repair with its failing case, the fix and the run that covers it, on the
same run as section 1 unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R3-1
     - ``settle`` stepped 3.5 us after the reset, before the input common mode
       had converged (0.27 V at tt against 0.15 V). Stepped in steady state, the
       output overshot by 7 % and rang for 70 ns, 126 ns at tt, although pm_diff
       read 75 degrees.
     - High
     - Step in the twentieth cycle. The transfer-phase loop itself had only 62
       degrees, because the N2 pole sat four times above crossover, so C2 went to
       1.16 pF (67 degrees, monotonic small step). A 5 % to 7 % overshoot of the
       large step remains, from the slew recovery of N2 (design notes).
     - Rows settle_input_cm (0.41 mV worst), system_input_cm (-6.0 mV worst),
       closed_loop_damping (0.831). settle_0p1 122 ns at ss_hot.
   * - R3-2
     - The benches drew the 10 uA reference from ground, so 18 uW of bias power
       was not counted.
     - Medium
     - Every bench takes the reference from vdd. Six source units a side and a
       2.5 uA vbnc branch restore the 20 % margin.
     - Row power: 355 uW at tt against 450 uW.
   * - R3-3
     - A +/-11 mV trim span covered only 2.9 sigma of the 3.85 mV untrimmed
       offset, so about one part in 270 could not be trimmed.
     - High
     - 83 nA DAC units: a half-span of 16.9 mV at ss_cold and 23.0 mV at ss_hot.
     - Rows trim_half_span (16.9 mV), cal_residual_4sigma (0.41 mV worst with
       15.4 mV injected at tt and 17.4 mV at ss_hot) and cal_zero_current
       (-1.0 %), and ``make cal-cases`` (section 1, DR-5).
   * - R3-4
     - ``startup`` took 4.04 us at ff_cold, 19 % under the 5 us row.
     - Medium
     - Cc of 0.15 pF.
     - Row startup: 3.53 us worst (ss_cold), 3.20 us at ff_cold.
   * - R3-5
     - The crossings of the ranges had not been run.
     - Medium
     - ``make crossings`` runs every block bench and the short row benches at
       ss_cold, ff at 1.62 V and 105 C, and both process corners against the
       other MIM corner.
     - doc/crossings.rst: on commit 9cbcbce every row was met and tb_bias read a
       CMFB reference of 1.21 uA against 1 uA +/-20 % at the two fast, hot
       crossings; the reference was then changed (R4-5) and the crossings run
       again.
   * - R3-6
     - The core was not drawn, so no row was extracted.
     - High
     - ``layout/ota_core.py`` draws it. Every row of the sign-off simulates the
       extracted core, and ``signoff/ota_core.toml`` checks DRC and LVS.
     - ``signoff run signoff/ota_core.toml`` in the CI run of commit c7d12b9:
       SIGNOFF PASS, 74 devices match, no DRC error (doc/layout.rst).
   * - R3-7
     - Planted faults of a circuit and of the layout were missing.
     - Medium
     - ``tests/faults/vbnc_diode_short.patch`` (vbnc diode at L = 1.6 um, aimed
       at gain_dc) and ``tests/faults/pair_well_on_vdd.patch`` (input pair's well
       on vdd, aimed at LVS).
     - Both runs: the faults check passes, that is, each fault fails its row or
       check (gain 48.8 dB at tt in a ``signoff sim`` of the patched bias).

4 Model, logic and release
--------------------------

The model, the SAR's own bench, its reset test and flow were built last. The
table gives what their runs and their review found, with the run that covers
each, the CI run of commit c7d12b9 unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R4-1
     - cal_en is asynchronous and reached the step, code, busy and done
       registers of the SAR through one combinational term. An edge near
       sar_clk could start the sequence with cal_busy low, or reset the code to
       mid-scale while idle after a calibration.
     - High
     - Only the step register reads cal_en. The steps run in Gray order, the
       flags are step[0], and cal_done is masked while busy. The start-up wait
       keeps the last code.
     - Row sar_bench: the case with cal_en 0.1 us after a sar_clk edge ends on
       the right code with cal_done 39.9 us after cal_en; 0 failures in 18 cases.
       cal and system at every corner keep their figures.
   * - R4-2
     - A linear model with an ideal output common-mode servo settled 37 % faster
       than the extracted OTA at tt, because it had no overshoot.
     - High
     - The CMFB acts as a transconductance into N3, as in the macro, and the
       pair, cascodes and output devices follow large-signal laws (design notes,
       section 2).
     - Row model_settle: -11.8 % to +6.6 % over the four corners, within 15 %.
   * - R4-3
     - In open loop the model's outputs ran far past the rails, and the SAR
       bench on it stopped with a time step too small; at ss_cold its operating
       point failed.
     - Medium
     - Output devices give out near their rail, the exponential law is capped,
       and the tail node carries the tail sources' gds.
     - Rows sar_bench and model_cal_500 run to the end: 0.642 mV worst residual over 500 draws, and the SAR bench 0 failures.
   * - R4-4
     - A model card with a parameter that the Verilog-A did not know would run
       with a warning only.
     - Low
     - The block-run script fails on ngspice's warning.
     - Code reading of ``design/model_params.py``; no run plants such a card.
   * - R4-5
     - The CMFB reference came from a narrow PMOS and left its 1 uA +/-20 %
       band at ff_cold (1.23 uA) and at the fast, hot crossings.
     - Medium
     - Five source units in series.
     - ``tb_bias``: 0.93 to 0.98 uA at the four corners and three crossings;
       ``make crossings`` on commit c7d12b9 met every check (doc/crossings.rst).
   * - R4-6
     - The circuit faults did not move a figure of the model, and there was no
       fault in the SAR.
     - Medium
     - ``tests/faults/dac_reference_half_width.patch`` halves the DAC reference
       (the model's trim step), aimed at trim_half_span;
       ``tests/faults/sar_reset_misses_done.patch`` drops the done flag from the
       reset, aimed at sar_reset.
     - Faults check of the CI run of commit c7d12b9: the faults check passes, each fault failing its row (3 of 3 in the luzora configuration, 1 of 1 in ota_core).
   * - R4-7
     - The stock flow repairs one corner and reports only the worst slack.
     - Medium
     - ``flow/sar/config.mk`` sets CORNERS = slow fast with both Liberty sets, a
       hold margin and a 5 % derate, and a hook reports each corner's slack.
     - Rows sar_route, sar_setup, sar_hold: 0 violations, setup slack 0.087 ns (slow corner), hold slack 0.194 ns (fast corner).

5 Revision B
------------

A review of the signed-off design found faults that no row could see, and
revision B removes each at its cause and holds it with a row. The table gives
each failing case with the figure that the review measured on the design of
commit 0df0345, the fix, and the row or run that now covers it. Results are
from the CI run of commit 7168ad7 (``.ci/run`` on a clean clone), worst over the
corners and seeds that the row names, on the extracted core with its drawn SA
and SB and the other blocks on their schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 32 33

   * - Case
     - Failing case
     - Fix
     - Covered by, and result
   * - 1
     - Diffusion stress (DR-14). The pair was drawn A B B A with its dummies on
       separate diffusions, so its A fingers sat 0.29 um from a diffusion end
       and its B fingers 1.08 um. With the drawn SA and SB on the schematic the
       30-seed offset mean moved from -0.56 to -43.6 mV at tt, past the trim
       span, and Magic's extraction carried no SA or SB.
     - Every matched group is drawn so that each finger of side a has exactly
       the SA/SB set of its partner, with dummies on the same diffusion; the
       pair as two strips, A B B A A B and B A A B B A. ``layout/annotate.py``
       writes the drawn SA and SB into Magic's extraction, and both
       configurations sign off on that netlist (layout note, section 5).
     - Row offset_stress (zero-mismatch offset of the extracted core with its
       stress): -0.348 to -0.305 mV over the four corners. ``tests/test_layout_stress.py`` checks the
       SA/SB sets side for side. Row vos_untrimmed_sigma: 2.21 mV over 30 seeds at tt, against 3.51 mV before.
   * - 2
     - Output common mode (DR-15): +46.2 mV at tt and +48.5 mV at ss_hot in
       settle, because the fold balance left out the trim DAC's 2.7 uA a side.
     - ``design/size_core.py`` counts the DAC's mid-scale current in the sinks;
       the CMFB works near its own balance (8.8 uA a side).
     - Rows settle_output_cm -22.2 to +14.5 mV and system_output_cm
       -22.8 to +13.6 mV, both within +/-25 mV. The input common mode at the
       same first sample, row system_input_cm, reads 12.55 mV at ff_cold
       (15.22 mV in the CI run of commit 497fef0) against 10 mV and stands on the pending list (design notes, section
       4.5).
   * - 3
     - Headroom (DR-16, DR-28): sinks 27 mV above Vdsat quiet and -33 mV in the
       step at ss_cold and 1.62 V, while M3 kept 880 mV.
     - vbpc lower, so M3's spare goes to the sources; sinks at L = 4 um and
       gm/ID 7 or more; the vbnc and vbpc branches at 1.25 uA.
     - Row headroom (every stacked device quiet and from the 0.1 % instant on,
       ss_cold, 1.62 V): 74.7 mV, against 50 mV; the excursion while
       slewing is printed, 13.0 mV.
   * - 4
     - One-sided residual (DR-17, DR-25): every residual lay between zero and
       one step, 0.71 mV at ss_cold.
     - One extra DAC unit sinks from n1a alone while cal is high, so the
       decisions see the residual shifted by half a step.
     - Row cal_residual: -0.487 to +0.349 mV over 40 seeds, within the goal of +/-0.5 mV at
       every corner (limit 1 mV).
   * - 5
     - Trim over temperature (DR-18, DR-26): the half-span was 16.9 mV at
       ss_cold and 23.0 mV at ss_hot, so a part trimmed cold kept about a third
       of its correction as offset when hot.
     - The DAC's reference is the difference current of a PMOS pair whose sides
       differ only in L, so the unit is gm times a built-in 56 mV that holds
       within 1.3 % over temperature (design notes, section 4.2).
     - Row cal_drift (code held, read at the other end of the range, the
       seeds of cal_residual at ss_cold and ss_hot): -0.466 to +0.468 mV over 20 seeds, a change of 0.20 mV at most against the residual at the corner, against
       1 mV. Row trim_half_span: 20.5 mV (ss_cold) to 22.8 mV (ff_cold).
   * - 6
     - Comparator kickback (DR-19, DR-24): clk strobed the StrongARM into the
       integrator outputs in every period after calibration.
     - The strobe's enable is latched from zero_en while clk is high, so the
       comparator holds its last decision after calibration and is never
       strobed; sar_clk follows clk while its own enable, latched while clk is
       low, is low, so the SAR never deadlocks.
     - ``system`` keeps clk running through integration and samples 11 ns after
       its edges: kick 0.04 mV at most on either output and 0.0004 mV differential at the outputs. Rows function and
       function_tt: -0.138 % to +0.091 %.
   * - 7
     - Loop margins (DR-20): pm_diff read 77.7 degrees on a scaled amplifier
       ratio while the running loops had 66.6 (phi2) and 59.7 degrees (phi1,
       ss_hot), unjudged.
     - Rows on both running loops and on the hold loop's least-damped pole;
       the datasheet plots both loop gains with crossover and margin.
     - Rows pm_phi2 68.7 degrees, pm_phi1 58.6 degrees (both at least 55
       degrees), hold_loop_damping 0.509 at ff_cold (at least 0.5).
   * - 8
     - Noise and power: noise_1mhz 40.6 nV/rtHz at ss_hot; the power goal
       300 uW at tt.
     - Three pair units a side and 55 uA of tail against fewer source and sink
       units, sinks at L = 4 um, Ca, Cs and C2 re-solved; bias branches at
       1.25 uA (DR-27).
     - noise_1mhz 27.9 nV/rtHz at ss_hot (goal 30), settle_0p1 139.5 ns at ss_hot (goal 150 ns).
       power 388.6 uW at tt: the 300 uW goal is missed and stands on the
       pending list with three attempts (design notes, section 4.3).
   * - 9
     - Readers that passed wrong records (DR-21): startup passed an output
       common mode settling at 0.50 V; settle read 141 ns from a record with a
       1 % tail of 3 us time constant.
     - startup requires the common mode within 5 % of vdd/2 and each bias
       within 1 % of the rail record's; settle fails when the output moves by
       more than a tenth of the band over the last 100 ns.
     - ``tests/test_measure.py`` fails both records and tests the --step and
       --scale paths that sign-off uses (184 unit tests pass in the run).
   * - 10
     - Bench drive: switch gates driven from ideal pulses and bridge outputs;
       the loop probe grounded each sampling capacitor through 1 ohm.
     - Every bench drives its gates through 1 kohm, and the probe puts two
       switches' on-resistance and a 1 kohm source in series.
     - Every row of the run. The system bench also resumes the modulator on a
       whole phi1 after calibration (design notes, section 4.1).
   * - 11
     - Redraw of the core.
     - ``layout/ota_core.py``: matched strips, tap rings strapped in every
       channel, an outer guard ring, ports on the cell edge, C2 over the first
       stage and Ca and Cs over the output stage, none over the pair, and a
       metal 5 keep-out over the capacitors (layout note).
     - ``signoff/ota_core.toml`` in the same run: SIGNOFF PASS, no DRC error in Magic or KLayout, 77 devices and 16 ports matched. core_area
       12,875 um2; the goal of about 10,000 um2 is missed and stands on the
       pending list (design notes, section 4.4).
   * - 12
     - A planted layout fault.
     - ``tests/faults/pair_dummy_missing.patch`` moves one half-finger of the
       pair to a diffusion end.
     - The faults check of the run: offset_stress reads -5.48 to -5.78 mV over the corners with the fault, so it fails; all four faults of the configuration were caught (the vbnc diode fault reads gain_dc 32.4 dB, the half-width DAC reference trim_half_span 13.3 mV, the SAR reset fault 1 unknown output).
   * - 13
     - README, datasheet, characteristics and notes.
     - Regenerated from the run; the design notes give each design failure
       met on the way (section 4.1).
     - This section, and the characteristics table of the datasheet.
   * - 14
     - CI time.
     - Calibration benches keep ngspice's default trtol and a 20 ns step limit;
       cal_drift reads the calibration of cal_residual.
     - Missed: 53.1 minutes, on the pending list (ci_time) (run times, section 3).
