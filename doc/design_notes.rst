.. ============================================================================
.. design_notes.rst -- design failures met on the way, cause and fix
.. ============================================================================

Luzora design notes
===================

1 Failures and fixes
--------------------

Each failure below was seen in a simulation. The table gives what was seen,
its cause and the fix now in the design. Its figures come from ``signoff sim``
runs of the named bench at the commit that made the fix, on the schematic until
the core was drawn and on the extracted core where the row says so. The current
figures are those of the README. Open items are also on the pending list of the
sign-off.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Seen
     - Cause
     - Fix
   * - The bias network stayed at zero current after a supply ramp, and ibias rose
       to tens of volts in the start-up bench.
     - The high-swing network is self-biased through vbnc. With vbnc at 0 V every
       cascode is off, so no branch conducts.
     - A minimum NMOS from vdd to vbnc with its gate on ibias lifts vbnc in that
       state and is off in operation.
   * - Settling to 0.1 % took 280 ns at tt with a slow slewing phase.
     - Cs is charged through N3, so the slew rate is the N3 current over Cs
       (16 uA into 4.46 pF), not the tail current over Ca + Cs.
     - The PMOS sources carry 35 uA and the CMFB adds 5 uA, so N3 has 40 uA.
   * - After that change the step rang at the loop crossover (5 % overshoot) and
       the 0.1 % settling of a small step was 243 ns.
     - Headroom forces M2 and M3 to run at gm2 near 400 uS and gm3 near 480 uS,
       far from the solved 120 uS and 310 uS, and N1 and N3 carry 0.3 pF and
       0.2 pF. The solver's Cs and C2 do not fit those values.
     - The compensation solver's settling check was re-run at the real gm2, gm3,
       C1 and C3: Cs = 1.5 pF and (gm4 + gm5)/C2 near 250 Mrad/s (C2 = 1.54 pF).
       Settling is now 90 ns at tt.
   * - The output common mode sat 0.23 V above vdd/2 at tt and latched near the
       rail at ss_cold.
     - The sinks carried 9 % more and the tail 8 % less than designed, because
       the mirrors used devices of unequal width. The CMFB had to supply 18 uA at
       N3 against its 4 uA range.
     - Every current source is built from repeated units of its reference device
       (5 uA NMOS and PMOS units), and the CMFB's nominal share is 5 uA.
   * - The output common mode still sat 50 mV below vdd/2 at tt.
     - The narrow PMOS outputs that feed the CMFB and DAC references gave 1.6 uA
       and 2.0 uA where 1 uA and 1.5 uA were meant (narrow-width effect), so the
       CMFB's nominal current was too high.
     - Their widths were set by simulation in ``tb_bias``: 1.10 and 1.58 uA at tt.
       The common-mode error is now -17 mV at tt, +12 mV at ss_cold and -28 mV at
       ff_cold (``tb_ota_core``).
   * - The ac and cmloop benches ran at an output common mode of 1.55 V.
     - About 1 pA of switch junction leakage leaves the frozen CMFB's sense node,
       and the 1 T resistors that set its DC level turned it into 0.4 V.
     - The DC-setting resistors are 1 G, which still act only below 1 Hz.
   * - The charge-transfer coefficient of the system bench was 0.5 % high.
     - The left-plate switches of the bench integrator injected signal-dependent
       charge at the end of phi1.
     - Bottom-plate sampling: the right-plate switches open on an early phase.
   * - The coefficient error was -17 % at ss_cold.
     - The bench returned the sampling capacitors to 0.9 V, where neither half of a
       transmission gate conducts at ss and -40 C.
     - The bench signal sits at a 0.5 V common mode.
   * - The coefficient was 0.25 % high at the high-capacitance corners.
     - Cs and Ci of different sizes change ratio with the MIM edge term.
     - Ci is two units of the Cs capacitor.
   * - Start-up took 13.5 us at ss_cold with the CMFB sense node starting at
       +/-0.5 V.
     - The CMFB switches (0.42 um NMOS) hardly conduct at vdd/2 at ss and -40 C,
       so Cr was not refreshed within a phase.
     - 2 um NMOS and PMOS in every CMFB switch: 4.0 us worst. A larger Cr (0.2 pF)
       was tried and dropped, because it did not help at ff_cold.
   * - With the wide switches the start-up reader saw ff_cold as never settled.
     - The output common mode of a switched-capacitor circuit ripples by about
       20 mV every phase, more than the 1 % band, and the reader took raw samples.
     - The reader now judges the common mode averaged over two clock periods.
   * - The 0.1 % settling at ss_hot rose from 116 ns to 187 ns with the wide CMFB
       switches (open, still met).
     - The phi2 (transfer) switches set it: narrow ones give 116 ns and a 9.7 us
       start-up at ss_cold, 1 um ones 183 ns and 4.4 us, 2 um ones 187 ns and
       4.0 us. The wide switches connect Cr to the outputs at the start of the
       step, and at ss_hot the output then overshoots by 12 %.
     - Closed. Part of the figure came from stepping before steady state (see
       below). With the step in the twentieth cycle and C2 re-sized, the
       extracted core settles in 122 ns at ss_hot.
   * - The untrimmed offset sigma was 3.85 mV against a 1.5 mV budget, and the
       +/-11 mV trim span covered only 2.9 sigma, so about one part in 270 could
       not be trimmed.
     - Mismatch of the input pair, the sinks and the PMOS sources. Longer sinks
       (L = 2 um) did not move the sigma much.
     - The DAC reference is split into 18 unit copies (83 nA a unit, W/L of
       1.35/11.85 on the same gate area): a half-span of 16.9 mV at ss_cold and
       23.0 mV at ss_hot. With six source units and the new references the sigma
       fell to 3.0 mV. The 1.5 mV budget of the plan is still not met, and the
       span now covers more than five sigma.
   * - The noise at 1 MHz is 45 nV/rtHz at tt, then 34 nV/rtHz at tt and
       40.6 nV/rtHz at ss_hot after the sink change (open, stretch row).
     - The kit's NMOS channel noise is about twice 4kT gm, and at L = 2 um the
       sinks' flicker noise at 1 MHz equals their thermal noise, so the sinks
       give 64 % of the noise power at ss_hot. Sinks of low enough gm/ID do not
       fit the 0.47 V below N2 at ss_cold.
     - Not fixed in the drawn core. Three attempts are in section 3; the best
       reads 28.8 nV/rtHz at ss_hot on the schematic and needs the core
       redrawn.
   * - The trim DAC loads n1a with 160 fF at 10 MHz (code 0) against a 20 fF
       budget of the plan (open, no row).
     - The long units sit on n1 through switches that are fully on, and the
       wider units of the larger span add about 15 fF.
     - Not fixed. Cascode steering switches would hide the units. The load is in
       every simulation, so every row already carries it.
   * - The settle bench stepped 3.5 us after its reset, with the input common mode
       at 0.27 V (tt) and near 0.02 V (ss_hot) against vicm = 0.15 V.
     - After the reset Cs returns the input common mode to vicm by only a third
       of the error each cycle, and at ff_cold it first rises to 0.29 V as the
       output common mode settles.
     - The step is taken in the twentieth cycle. The bench prints both common
       modes and the input's change over the last cycle (project row
       settle_input_cm, within 5 mV; 23 mV per cycle at ff_cold 3.5 us after the
       reset).
   * - With the step in steady state the output overshot by 7 % and rang for
       about 70 ns (126 ns to 0.1 % at tt), although pm_diff read 75 degrees. A
       10 mV step overshot by 4.8 %, so the cause was small-signal.
     - pm_diff scales an open-loop ratio read inside the closed loop, which
       leaves out the loading of the feedback network. The loop gain of the
       transfer phase itself, by double injection, had 62 degrees at tt, because
       the N2 pole at (gm4 + gm5)/C2 of 250 Mrad/s sat only four times above the
       10.7 MHz crossover.
     - C2 went from 1.54 pF to 1.16 pF (330 Mrad/s): 67 degrees in the transfer
       phase, closed-loop damping 0.81 or more, and a monotonic small step. Half
       of C2 gave 73 degrees but left the class-AB local loop with a pole pair of
       damping 0.37 at 120 MHz at ff_cold, so ac now fits the loop gain and
       prints its least-damped poles (rows local_loop_damping and
       closed_loop_damping, 0.5 or more).
   * - A large step still overshoots by 5 % to 7 % (extracted core), once, with
       no ringing (open).
     - While the pair slews, N2 carries about 0.22 V of differential swing so that
       the class-AB stage can drive the slewing load. Once the pair leaves
       saturation the first stage must pull N2 back through C2, and the output
       runs on meanwhile. A 10 mV step does not overshoot.
     - Not removed. Three changes were tried at the corner named: a 50 uA tail
       (7.8 % at tt), Cs of 1.2 pF (6.4 % at ss_hot, but 61 degrees in the
       transfer phase) and C2 of 0.58 pF (2.8 % at ss_hot, closed-loop damping
       0.57). Settling is met with margin, 121 ns at ss_hot on the extracted core.
   * - Power was 374 uW at tt once the 10 uA reference came from vdd, 17 % under
       the specification's 450 uW against the 20 % margin of the budget.
     - The benches drew the reference from a source tied to ground.
     - Every bench takes the reference from vdd. The PMOS sources went from seven
       to six units a side (the slew needs only 12 uA of the N3 current) and the
       vbnc branch from 5 uA to 2.5 uA.
   * - Start-up took 4.07 us at ff_cold with the sense node starting at +0.5 V,
       19 % under the 5 us row.
     - The sense capacitors Cc lose a fraction Cc/(Cc + Cr) of their error per
       cycle, 0.57 with Cr/Cc = 0.73.
     - Cc went from 0.2 pF to 0.15 pF (Cr/Cc near 1): 2.99 us at ff_cold.
   * - At ss_cold the NMOS sinks sat 15 mV below their saturation voltage and the
       PMOS sources 11 mV above it, while M3 had 0.9 V to spare (tb_headroom).
     - The long-channel references of vbnc and vbpc put N1 low and N3 high when
       cold.
     - The vbnc diode went to L = 16 um and the vbpc diode to L = 6 um: 27 mV of
       sink and 46 mV of source margin at ss_cold, and the gain at ss_cold rose
       from 85 dB to 90 dB.
   * - Every extracted MIM capacitor carries an extra met3 to met4 plate
       capacitance of about 5 % of its value.
     - Magic's extraction adds an ordinary plate capacitance under the MIM
       device, whose model already holds its own.
     - None. The error makes Ca, Cs and C2 about 5 % larger in every extracted
       run, which slows settling slightly, so the figures are on the safe side.
   * - At the fast, hot crossings (ff, 1.62 V, 105 C, either MIM corner) the bias
       block's CMFB reference read 1.21 uA against 1 uA within 20 %, and
       1.23 uA at ff_cold.
     - The reference came from a PMOS a tenth of the width of the 5 uA source
       unit, which gave 1.14 uA at tt where W/L predicts 0.5 uA. Below about
       1 um the narrow-width effect more than doubles the current density, and
       it moves with process and temperature.
     - Five source units in series (a W/5L copy of the unit): 0.93 to 0.98 uA at
       the four corners and the three crossings (tb_bias). The CMFB's nominal
       share of N3 falls from 5.7 uA to 4.8 uA, which moves the output common
       mode by about 13 mV at tt.
   * - The first sar_clk margin was 0.1 ns on a falling decision.
     - Completion was taken from the SR latch's own nodes.
     - Completion is detected from cmp itself, then two long-L inverters.
   * - The d_cosim library came out as a hidden file.
     - vlnggen names the library after the first argument ending in ``.v``.
     - The build links ``sar_cosim.sv`` as ``sar_cosim.v``.
   * - The SAR code read 0 after reset under Verilator.
     - rst_n starts low, so the model sees no falling edge at time 0.
     - The benches start clk at 1 us, inside the reset window.
   * - The DAC bench first showed 0.75 LSB of differential nonlinearity.
     - Trapezoidal integration left ringing on the source currents after each code
       edge.
     - The bench uses Gear integration.
   * - The SAR bench's review found that an edge of cal_en near sar_clk could
       start the sequence (step) without raising cal_busy, or clear the code
       while staying idle.
     - cal_en is asynchronous and reached the step, code, busy and done
       registers through one combinational start term, so each register could
       sample it differently.
     - Only the step register reads cal_en. The steps run in Gray order (IDLE,
       WAIT, TRIAL = 00, 01, 11), cal, zero_en and cal_busy are step[0], and
       cal_done is masked while busy. The start-up wait now keeps the last code;
       the MSB trial applies mid-scale at the second edge, as before.
   * - After the cal_en change the SAR's stock flow gave -0.44 ns of setup
       slack at the slow corner (CI run of commit def2afd), on the path from
       cmp to the trim registers.
     - Synthesis, which sees only the 5 us period, put the step decode after
       cmp, three gates deep, and cmp is budgeted only 0.6 ns ahead of sar_clk.
     - Both outcomes of a trial are formed a clock ahead and cmp only selects
       between them: +0.087 ns at the slow corner, 0.434 ns at the fast one
       (CI run of commit c7d12b9).
   * - The model's operating point failed at ss_cold (every node NaN).
     - When both input devices were driven off, the tail node of the model had
       no conductance left.
     - The tail carries the gds of the tail sources (row gtail of the model).
   * - In open loop the model's outputs ran to -7.8 V and +9.7 V, and the SAR
       bench stopped with a time step too small.
     - The model had no output swing limit.
     - Each output device gives out within its Vdsat of the rail it pulls to, and
       its exponential law continues as its tangent past 7.4 times the quiescent
       current.
   * - A model card whose parameters the Verilog-A did not know ran without error.
     - ngspice ignores an unknown model parameter with a warning.
     - The block-run script fails on that warning.

2 Model agreement
-----------------

The Verilog-A model (``model/luzora_ota.va``) stands in for the macro in the
settle deck, with parameters read from block runs at each corner. Its first
forms settled much faster than the extracted OTA. The table gives each form
that was tried, with the model bench's settling error (model against the
extracted OTA, 0.1 %) from ``signoff sim signoff/luzora.toml model`` on the
working tree of this round, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Form
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Linear network, tanh pair, output common mode held by an ideal servo
     - -37 %
     -
     -
     -
   * - CMFB as a transconductance into N3, exponential output devices
     - -9.7 %
     -
     - +8.2 %
     - -15.7 %
   * - EKV law for every device, with the pair's tail node
     - -14.3 %
     -
     - +2.6 %
     - -20 %
   * - EKV pair with its tail node, EKV cascodes, exponential output devices,
       before the CMFB reference change
     - -11.4 %
     - +5.7 %
     - +6.5 %
     - -10.6 %
   * - The same model after the CMFB reference change (CI run of commit def2afd)
     - -10.8 %
     - +5.9 %
     - +6.6 %
     - -16.9 %
   * - The same, with the CMFB mirror cut off below zero current and its diode
       pole (not kept)
     - -9.1 %
     -
     -
     - -15.1 %
   * - The tail's capacitance charged by the input common mode as well (as
       built)
     - -10.8 %
     - +5.5 %
     - +6.6 %
     - -11.8 %

The large step overshoots by 6 % to 8 % in the transistors (extracted core). While the pair
slews, one output device must turn almost off, so N2 on that side rises by
about 0.2 V and the output common mode shifts N2's common mode as well. With
the common mode held at the output by an ideal servo, N2 stayed differential
and small, and the model settled with no overshoot. The CMFB acts through N3 in
the macro, so the model now does too, with the gain of its sense capacitors,
sense transistor and mirror. The model still overshoots about a fifth less
than the transistors at tt and ff_cold.

The CMFB reference change of section 1 lowered the CMFB's share of N3, and the
transistors' overshoot at ff_cold grew from 8.3 % to 9.0 %, after which the
step rebounds by 0.55 % and sets the settling time. The model rebounds by only
0.05 %, so it settled 16.9 % early there, past the row's 15 %. A mirror that
cuts off below zero current, with the pole of its diode, brought ff_cold to
15.1 % but stopped the open-loop calibration benches with a time step too
small, so it was not kept. The transistors showed why. While the pair slews,
the input common mode moves by 25 mV and the tail follows it, so the tail's
0.28 pF draws a common-mode current out of both folding nodes, and the output
common mode swings twice as far as the model's did. The model's tail node was
held against ground; it is now held against the input common mode, and the
model settles within 11.8 % at every corner.

The compensation solver's linear settling of the same extracted values is 39 %
to 65 % short of the measurement (38 ns to 74 ns against 98 ns to 122 ns, CI
run of commit c7d12b9). The
solver's Fig. 2 network is linear, while a 0.5 V step slews for about 30 ns
(half the tail current, 20.6 uA at tt, into Ca + Cs of 2.6 pF) and then
recovers from the overshoot above. It also leaves out the integrator's switch
resistance. Its fit of the as-built point (omega_n of 109 to 217 Mrad/s,
alpha of 1.8 to 2.9, beta of 2.5 to 3.5, against the 0.95 of the design
targets) shows how far the real point is from the solved one, because headroom
fixed gm2 and gm3 near twice the solved values.

3 Input noise at 1 MHz
----------------------

The figures of this section come from ``signoff sim --schematic`` runs on
commit 60803ca: the noise bench, and a deck that prints each device group's
share of the 1 MHz output noise from ``.noise``. At ss_hot the schematic reads
40.5 nV/rtHz and the extracted core 40.6 nV/rtHz. The table gives the shares.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - ss_hot (nV/rtHz)
     - of it, flicker
     - tt (nV/rtHz)
   * - NMOS sinks, 11 units of 5 uA a side, gm/ID 6.2
     - 32.4
     - 21.4
     - 27.7
   * - PMOS sources, 6 units of 5 uA a side, gm/ID 10
     - 15.9
     - 3.7
     - 13.0
   * - Input pair, 2 units of 10 uA a side, gm/ID 11.4
     - 14.1
     - 5.1
     - 11.8
   * - Trim DAC
     - 7.9
     - 0.6
     - 6.5
   * - CMFB mirror into N3
     - 7.6
     - 1.9
     - 6.1
   * - NMOS cascodes M2
     - 4.3
     - 4.1
     - 3.9
   * - Total
     - 40.5
     -
     - 34.2

The plan's estimate of 20 nV/rtHz left out two effects. The kit's nfet_01v8
gives a channel noise of 4kT gamma gm with gamma between 1.8 and 2.5 at every
length from 1 to 8 um, against 0.7 to 1.1 for pfet_01v8, and at L = 2 um the
sinks' flicker noise at 1 MHz is as large as their thermal noise. The sinks
therefore carry 3.5 times the pair's current noise at 1.5 times its gm.

The row needs 900 (nV)^2/Hz, and every group but the sinks already takes 591.
With gm1 unchanged the sinks would have to fall by 3.4 times in current noise,
which a 5 uA unit reaches only near gm/ID 2.8 (L = 8 um), with a saturation
voltage of 0.35 V at ss_cold. At ss_cold and 1.62 V N2 sits at 0.47 V and M2
needs 0.14 V of it, so a sink has at most 0.33 V, and the sinks alone cannot
reach the row at any power. The other route is gm1. Every share but the pair's
own falls with gm1 squared, at the cost of tail current, closed-loop damping
(0.86 falls to about 0.57 at 1.4 to 1.5 times gm1), trim span (it falls with
1/gm1) and the CMFB's share of N3.

The table gives the three attempts, each on the schematic (headroom from
``tb_headroom`` at ss_cold, quiet and worst margin through the step).

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 14 28

   * - Attempt
     - noise ss_hot
     - noise tt
     - power tt
     - settle_0p1 ss_hot
     - Rows moved
   * - 1: sinks at L = 4 um (core, M8 and the sink-density references), vbnc
       diode W 1.34 to 1.0 um
     - 33.2
     - 27.5
     - 352 uW
     - 137.9 ns
     - M2 margin at ss_cold -59 mV in the step, gain_dc 87.0 dB at ss_cold;
       noise still missed
   * - 2: tail 8 to 12 units, pair 2 to 3 units a side, sinks 11 to 12, DAC
       reference W 1.44 to 2.8 um
     - 29.0
     - 24.5
     - 368 uW
     - 149.4 ns
     - closed-loop damping 0.604; the CMFB's share falls to 4.2 uA and the CM
       loop rows fail in 1 of 10 seeds at tt and ff_cold
   * - 3: tail 11 units (55 uA), 3 pair units, 4 source and 10 sink units a
       side, DAC reference W 2.8 um
     - 28.8
     - 24.3
     - 345 uW
     - 129.2 ns
     - every row run met at the four corners (closed-loop damping 0.568 at
       ff_cold, system_input_cm -9.53 mV at ss_hot); cal_residual over its
       seeds, the crossings and the extracted core not run

Attempt 3 meets the stretch row on the schematic, but it changes the drawn
core (three more tail units, a third pair unit a side for a new common-centroid
pattern, fewer source and sink units), and together with the CMFB reference
change of section 1 its system_input_cm reads -10.03 mV at ss_hot, just past
the project's +/-10 mV. It was therefore not adopted in this round, and the
row stays on the pending list.

The first stage was re-sized in revision B (section 4), and the sink area and
gm1 now carry the row. The extracted core reads 28.1 nV/rtHz at ss_hot from
``signoff sim signoff/luzora.toml noise`` on the working tree of commit
617cb8b, so noise_1mhz is met and has left the pending list.

4 Revision B
------------

4.1 Failures and fixes
~~~~~~~~~~~~~~~~~~~~~~

Revision B re-sized the first stage for noise, counted the trim DAC in the fold
balance, matched the drawn stress and redrew the core. The table gives each
failure met on the way. Figures come from ``signoff sim`` runs of the named
bench on the working tree of the day, on the schematic unless the row says
extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Seen
     - Cause
     - Fix
   * - The 0.5 V step took 267 ns at ss_hot (settle, schematic) with the output
       stage at 12 uA a side and C2 scaled with it.
     - The class-AB stage pulls down through a mirror of a quarter-size sense
       device, so its pull-down is half its pull-up. At 12 uA the output common
       mode ran 50 mV high while the step slewed, and the step overshot by 13 %.
     - The output stage stays at 16 uA a side. The power goal is then missed
       (section 4.3).
   * - The closed loops' least-damped poles fell to 0.25 (hold phase) and 0.46
       (transfer phase) at ff_cold (ac, schematic) after gm1 grew by 1.4 times.
     - With three source units a side the N3 current was 22 uA, so gm2 and gm3
       fell while gm1 rose, and the class-AB local loop lost its damping.
     - N3 carries 33 uA (five source units and 8.5 uA of CMFB share), M2 has
       L = 0.35 and the output mirror L = 0.5, both for their poles.
   * - The CMFB loop's phase margin fell to 39 degrees (cmloop, schematic).
     - Scaling the CMFB's output mirror by 2.5 to carry the fold's share raised
       the CM loop gain and its crossover by the same factor.
     - A fifth source unit carries the bulk of N3, and the CMFB's mirror ratio
       is 1.7 (56 to 57 degrees extracted).
   * - The output common mode moved from -23 to +26 mV over the corners (settle,
       schematic).
     - The vbp reference ran at 1.25 uA through four source units in series over
       four sink units in series. Body effect in both stacks made the PMOS units
       drift by 6 % against the NMOS units.
     - The vbp reference is one source unit over one sink unit again (within
       1 % over the corners). Only the voltage references run at 1.25 uA.
   * - With the drawn SA and SB in the extracted core the output common mode sat
       42 to 61 mV high (settle, extracted).
     - The drawn units carry diffusion stress and the bias references, still
       schematics, carried none, so every mirror ratio moved.
     - The unit references in the bias network carry the stress of the units
       they mirror (SA = SB = 17.5 um for the sinks, 5.3 um for the PMOS units),
       as an inner finger of a strip with dummies will when the network is drawn.
   * - The hold-phase loop's damping was 0.63 on the schematic and 0.38 on the
       first revision B drawing at tt (ac, extracted).
     - The drawing added 146 fF to N1, 148 fF to N2 and N3 and 261 fF to each
       output. A third of it was a metal 3 to metal 4 plate under each MIM.
     - The core was redrawn with the sinks in two strips, shorter trunks and
       metal 4 over the top plates only on contact columns (about half the
       wiring), and C2, Ca and Cs were raised to 2.6, 1.8 and 2.7 pF. The
       hold-phase damping is then 0.51 at ff_cold (extracted).
   * - The transfer-phase phase margin read 434 degrees on the extracted core (ac).
     - Below 1 kHz the bench's 10 G and 1 G DC paths turn the loop's phase by a
       whole turn, and the reader unwrapped the phase from 0.1 Hz.
     - The reader takes the phase above 10 kHz for the two phase loops, and the
       rational fit of the loops is of order 12.
   * - The precharged comparator kicked the integrator by 1.8 mV differential at
       the first clk fall after calibration, and the coefficient error read
       -0.46 % at tt (system, schematic).
     - Releasing the last strobe precharges the tail node to the higher of two
       inputs 0.36 V apart, and M2's gate-source capacitance puts about 5 fC onto
       one output.
     - The strobe's enable is latched while clk is high, so the strobe that made
       the last decision is never released and the comparator holds it, static,
       until the next calibration. Only sar_clk's enable changes while clk is
       low. The system bench now samples 11 ns after clk edges.
   * - Drawn dummies counted as devices in LVS.
     - A dummy with its gate on a rail and one diffusion on a signal net is a
       real device between two nets.
     - Each dummy's gate is tied to the diffusion that it shares.
   * - system_input_cm read 16.5 mV and system_output_cm 25.6 mV at ss_cold
       (system, extracted core, a CI run of commit 5c19001 that was stopped
       after 92 minutes), against 10 and 25 mV.
     - The bench's modulator gated its switch clocks with cal_busy through a
       plain AND. cal_busy falls late in a phi2, so the transfer switches closed
       for the last 20 ns of that phase only. The first transfer, a 0.38 V
       output step, was cut off while slewing, and the common-mode shift of the
       slewing class-AB stage stayed on the floating inputs.
     - The bench's modulator stops at once when cal_busy rises and resumes only
       at the start of a phi1, as a phase generator does. The same run at
       ss_cold then read 1.35 and 7.77 mV (``signoff sim`` on commit 7168ad7).
   * - The sign-off took 92 minutes and was stopped before its end (the same
       CI run), three times the 30-minute aim.
     - Every calibration deck carries the SAR as an XSPICE device, and with one
       in the circuit ngspice cuts trtol from 7 to 1 for the whole analog
       circuit, which tripled the time points. The cal_drift bench ran 20
       calibrations of its own at the seeds that cal already ran.
     - The calibration decks set xtrtol to ngspice's default of 7 and a 20 ns
       step limit (extracted core: the residual at tt moved from -0.36274 mV in
       the stopped CI run to -0.36276 mV in a ``signoff sim`` of the new deck,
       the system figures at ss_cold by 0.23 mV at most in a rerun of that CI
       run's deck), and the cal bench itself
       holds its code and reads the offset at the other end of the range.
   * - The output common mode of the settle bench at ff_cold read 18.0 mV in a
       CI run of commit 5c19001, 14.5 mV in that of commit 7168ad7, 16.7 mV in
       that of commit 497fef0 and 17.0 mV in a ``signoff sim`` of commit
       5c19001, and system_input_cm at ff_cold 12.55 mV and 15.22 mV in the
       CI runs of commits 7168ad7 and 497fef0, although the decks and the
       netlists were the same.
     - Magic writes the parasitic capacitors of the extracted core in a
       different order in each run, and the decks differed in nothing else.
       The order changes ngspice's matrix and so the rounding, and the common
       modes before the step are not steady to better than a few millivolts at
       ff_cold, so the rounding moves them. The same deck run twice gives the
       same figure to the last digit.
     - Not fixed. Figures of the common-mode rows at ff_cold carry a spread of
       a few millivolts between extractions. The settle rows hold in every run
       read; system_input_cm, already missed, stands on the pending list. Sorting the
       capacitors in ``layout/annotate.py`` would make runs repeat, but not
       steady the common modes, and was not done.

4.2 Trim step over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim DAC corrects a current at the folding nodes, so its step in volts is
the unit current over gm1. With a unit copied from the bias network, gm1 at a
fixed tail current falls by about 1.4 times from -40 to 105 C while the unit
holds, and the half-span read 16.9 mV at ss_cold against 23.0 mV at ss_hot.
The untrimmed offset moves little with temperature, so a part trimmed cold
kept about a third of its correction as offset when hot. A unit copied from
the pair's own bias does not help, because that copy still follows the tail
current and not gm1 (design review, DR-26).

The unit is therefore gm times a voltage that holds over temperature: the
difference current of a PMOS pair whose two sides have the same W/L and differ
only in L (0.9 um and 4 um), both gates on vss, tail from a copy of a core tail
unit. The kit's threshold rises with L, so the pair sees a built-in input of
56 mV at tt (52 mV at ss, 60 mV at ff) that holds within 1.3 % over the
temperature range, and the pair works near the density of the input pair, so
its gm follows gm1. The two sides sit in different L bins of the model on
purpose: with the short side at L = 1 um the span was 7 % lower hot than cold
(DAC block bench). The tracking rests on the kit's threshold against L and its
temperature terms, which silicon must confirm. The figures of the row
cal_drift are in the design review, section 5, and the datasheet, section 6,
gives the temperature change after which a part must be recalibrated.

4.3 Power goal
~~~~~~~~~~~~~~

The goal of 300 uW at tt needs the output stage at 12 uA a side, the N3
current near 0.36 of the tail and the bias branches at 1.25 uA (design
review, DR-27). Only the last holds in the design. Each attempt below was a
``signoff sim`` of the named bench on the working tree of the day.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Attempt
     - power tt
     - What failed
   * - 1: output stage at 12 uA a side, C2 scaled with it
     - 298 uW
     - settle at ss_hot (schematic): the 0.5 V step took 267 ns, over the
       250 ns limit. The class-AB pull-down is half the pull-up, the output
       common mode ran 50 mV high while slewing, and the step overshot by 13 %.
   * - 2: N3 at 22 uA (three source units a side)
     - 303 uW
     - ac at ff_cold (schematic): the hold-phase loop's least-damped pole fell
       to 0.25 and the transfer phase's to 0.46, because gm2 and gm3 fell while
       gm1 rose.
   * - 3: CMFB reference leg at 3 uA, its mirror scaled by 2.5 to carry the
       fold's share
     - not run
     - cmloop (schematic): the CMFB loop's phase margin fell to 39 degrees, as
       its gain and crossover rose with the mirror ratio.

The design keeps 16 uA a side in the output stage and 33 uA at N3, and draws
about 385 uW at tt (power, extracted core, working tree of the revision B
sizing), within the 450 uW limit but not the goal, which stays on the pending
list. A route not tried is a class-AB stage whose pull-down mirror is full
size, so that 12 uA a side slews symmetrically; it costs area at N2.

4.4 Area goal
~~~~~~~~~~~~~

A compact floorplan of the revision B core reached 9,701 um2 with Ca, Cs and
C2 at 1.3, 1.9 and 1.25 pF. The drawing then added 146 fF to N1, 148 fF to N2
and N3 and 261 fF to each output, and the hold-phase loop's damping fell to
0.38 at tt (section 4.1). The capacitors that restore it (1.8, 2.7 and
2.6 pF) need 7,100 um2 of MIM plate alone, and the core is 103.2 um by
124.8 um (12,875 um2). The goal of about 10,000 um2 stays on the pending list.

4.5 Input common mode after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row system_input_cm holds the input common mode at the first integrator
sample after calibration within 10 mV of vicm. The inputs float on the
integrating capacitors once the input shorts open, so they carry any step of
the output common mode, and the sampling capacitors take it out by only about
a third a cycle. In the CI run of commit 7168ad7 the row reads 12.55 mV at
ff_cold (tt 7.57, ss_cold 1.35, ss_hot 2.56 mV), and in that of commit
497fef0, whose extraction differs only in the order of the capacitors,
15.22 mV at ff_cold with the other corners unchanged. A run of the same deck at
ff_cold with the inner nodes saved shows what happens when cal falls: the
output difference moves by 0.14 V as the loop closes, the CMFB's sense node
steps down by about 10 mV, and the output common mode rises by 11 mV over the
next 100 ns while the differential output stays put. The inputs follow to
12.5 mV, and two cycles later they are within 1.5 mV. The source of the step
at the sense node was not isolated.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - system_input_cm at ff_cold
     - Other rows
   * - 1: CMFB share 8.5 uA a side (system bench whose modulator restarted on
       a 20 ns remnant of phi2)
     - 10.7 mV
     - 
   * - 2: CMFB share 9.1 uA a side (same bench)
     - 8.0 mV
     - output common mode near -25 mV at ss_hot in settle and system
   * - 3: CMFB share 8.8 uA a side, modulator resumed on a whole phi1
     - 12.55 mV and 15.22 mV (two extractions)
     - output common mode -22.8 mV at ss_hot (system)

Attempts 1 and 2 are single ``signoff sim`` runs of the system bench at the
corner on the working tree of the day; attempt 3 is the CI run. The share
trades the input common mode at ff_cold against the output common mode at
ss_hot, so the row stays on the pending list. A designer using the macro
should let the modulator run two cycles after cal_done before it trusts the
input common mode.
