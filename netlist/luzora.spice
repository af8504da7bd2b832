* ==============================================================================
* luzora.spice -- Luzora analog macro, top level
* ==============================================================================

.include ota_core.spice
.include bias.spice
.include cmfb.spice
.include trim_dac.spice
.include comparator.spice
.include calsw.spice

.subckt luzora vdd vss ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk

Xcore  vdd vss inp inn outp outn n1a n1b n2a n2b n3a n3b vbp vbpc ibias vbnc ota_core
Xbias  vdd vss ibias vbp vbpc vbnc idac icm bias
Xcmfb  vdd vss outp outn vocm icm n3a n3b phi1 phi2 cmc cmfb
Xdac   vdd vss idac n1a n1b trim0 trim1 trim2 trim3 trim4 trim5 cal trim_dac
Xcmp   vdd vss outp outn clk zero_en cmp sar_clk zero zero_b comparator
Xsw    vdd vss inp inn vicm outp outn n2a n2b cal zero calsw

.ends luzora
