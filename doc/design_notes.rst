.. ============================================================================
.. design_notes.rst -- design failures met on the way, cause and fix
.. ============================================================================

Luzora design notes
===================

1 Failures and fixes
--------------------

Each failure below was seen in a simulation of the schematic. The table
gives what was seen, its cause and the fix now in the design. Its figures come
from ``signoff sim`` runs of the named bench on the schematic, at the commit
that made the fix; the current figures are those of the README, from the CI run
of commit 7dcca89. Open items are also on the pending list of the sign-off.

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
     - None yet. The margin to 250 ns is 25 %, which extraction may take.
   * - The untrimmed offset sigma is 3.8 mV against a 1.5 mV budget (open).
     - Mismatch of the input pair, the sinks and the PMOS sources. Longer sinks
       (L = 2 um) did not move the sigma much.
     - The trim span was widened to about +/-11 mV (48 nA units) so that the
       calibration covers the spread. The sigma itself stays open.
   * - The noise at 1 MHz is 45 nV/rtHz, then 34 nV/rtHz after the sink change
       (open, stretch row).
     - The NMOS sinks carry 60 uA at gm/ID 8, so their gm exceeds gm1.
     - Sinks at L = 2 um. Less sink current needs a new slew budget at N3.
   * - The trim DAC loads n1a with 158 fF against a 20 fF budget (open).
     - The long units sit on n1 through switches that are fully on.
     - Not fixed. Cascode steering switches would hide the units.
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
