* tb_ota_core_drawn -- output common mode of the drawn core with bias, CMFB and DAC
.include ../../netlist/ota_core.spice
.include ../../netlist/bias.spice
.include ../../netlist/cmfb.spice
.include ../../netlist/trim_dac.spice

.param vicm=0.15
vdd   vdd 0 {vdd}
vocm  vocm 0 {vdd/2}
vcm   vicm 0 {vicm}
iref  vdd ibias 10u
riref ibias 0 100meg

* clocks, 1.9 MHz non-overlapping
vph1  ph1s 0 pulse(0 {vdd} 0 2n 2n 236n 520n)
vph2  ph2s 0 pulse(0 {vdd} 260n 2n 2n 236n 520n)
rph1  ph1s phi1 1k
rph2  ph2s phi2 1k

Xcore vdd 0 inp inn outp outn n1a n1b n2a n2b n3a n3b vbp vbpc ibias vbnc ota_core
Xbias vdd 0 ibias vbp vbpc vbnc idac icm bias
Xcmfb vdd 0 outp outn vocm icm n3a n3b phi1 phi2 cmc cmfb
* trim DAC at mid-scale, calibration off; its current is part of the fold balance
Xdac  vdd 0 idac n1a n1b 0 0 0 0 0 vdd 0 trim_dac

* DC feedback through large resistors, integrator loads
rfp   outp inn 10g
rgn   inn vicm 1g
rfn   outn inp 10g
rgp   inp vicm 1g
cinp  inp vicm 1p
cinn  inn vicm 1p
clp   outp 0 2p
cln   outn 0 2p

.control
save outp outn vocm
tran 1n 12u
let vocmout = (v(outp) + v(outn))/2 - v(vocm)
meas tran out_cm_error find vocmout at=11.9u
let out_cm_error_mv = out_cm_error*1000
print out_cm_error_mv
.endc
.end
