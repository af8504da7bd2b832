* tb_bias -- bias network alone, with its loads held at their nodes
.include ../../netlist/bias.spice

vdd    vdd 0 {vdd}
iref   vdd ibias 10u
rref   ibias 0 100meg

* idac held at the DAC pair's common source, icm into a diode like the CMFB reference
Xbias  vdd 0 ibias vbp vbpc vbnc idac icm bias
vdac   idac dacd 0
vdacd  dacd 0 {vdd-0.7}
vcmr   icm cmd 0
XMC    cmd cmd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica of one sink unit under its cascode, and one PMOS source unit
vn1    n1 0 0.25
vsink  n1 sk 0
XMS    sk ibias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2.84 nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26 sa=17.5 sb=17.5
vn3    n3 0 {vdd-0.2}
vsrc   sr n3 0
XMP    sr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=7.33 nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3

.control
op
let i_dac_ua = i(vdac)*1e6
let i_cm_ua = i(vcmr)*1e6
let i_sink_unit_ua = i(vsink)*1e6
let i_source_unit_ua = i(vsrc)*1e6
let i_bias_ua = -i(vdd)*1e6
let v_vbn = v(ibias)
let v_vbnc = v(vbnc)
let v_vbp = v(vbp)
let v_vbpc = v(vbpc)
print i_dac_ua i_cm_ua i_sink_unit_ua i_source_unit_ua i_bias_ua v_vbn v_vbnc v_vbp v_vbpc
.endc
.end
