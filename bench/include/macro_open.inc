* ==============================================================================
* macro_open.inc -- the macro's leaves with the core outputs broken out
* ==============================================================================
* Same wiring as netlist/luzora.spice, except that the core drives yp and yn, so a
* bench can insert its loop-gain probes between the core and everything it drives.

.include ../../netlist/luzora.spice

.subckt luzora_open vdd vss ibias vocm vicm inp inn yp yn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmc icm

Xcore  vdd vss inp inn yp yn n1a n1b n2a n2b n3a n3b vbp vbpc ibias vbnc ota_core
Xbias  vdd vss ibias vbp vbpc vbnc idac icm bias
Xcmfb  vdd vss outp outn vocm icm n3a n3b phi1 phi2 cmc cmfb
Xdac   vdd vss idac n1a n1b trim0 trim1 trim2 trim3 trim4 trim5 cal trim_dac
Xcmp   vdd vss outp outn clk zero_en cmp sar_clk zero zero_b comparator
Xsw    vdd vss inp inn vicm outp outn n2a n2b cal zero calsw

.ends luzora_open
