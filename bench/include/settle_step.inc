* ==============================================================================
* settle_step.inc -- integrator bench of one 0.5 V output step
* ==============================================================================

.include ../../netlist/luzora.spice
.include settle_network.inc

* bench reference current
iref   vdd ibias 10u
rref   ibias 0 100meg

Xdut vdd 0 ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk luzora
