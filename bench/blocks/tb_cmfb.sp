* tb_cmfb -- CMFB alone: current into N3 against the output common mode
.include ../../netlist/cmfb.spice

.param vcm_offset=0
vdd    vdd 0 {vdd}
vocm   vocm 0 {vdd/2}
ivref  vdd icm 1u

* outputs from sources through 1 k, common mode stepped after the CMFB has settled
vop    op 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd/2+0.05})
von    on 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd/2+0.05})
rop    op outp 1k
ron    on outn 1k
XClp   outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* N3 held at its operating point, its current measured
vn3a   n3 0 {vdd-0.2}
vma    n3a n3 0
vmb    n3b n3 0

vph1   p1 0 pulse(0 {vdd} 10n 2n 2n 248n 526n)
vph2   p2 0 pulse(0 {vdd} 273n 2n 2n 248n 526n)
rph1   p1 phi1 1k
rph2   p2 phi2 1k

Xcmfb  vdd 0 outp outn vocm icm n3a n3b phi1 phi2 cmc cmfb

.control
tran 2n 20u
let in3 = i(vma) + i(vmb)
meas tran i_n3_nominal_ua avg in3 from=8.42u to=9.47u
meas tran i_n3_high_ua avg in3 from=18.42u to=19.47u
let i_nominal = i_n3_nominal_ua*1e6
let i_high = i_n3_high_ua*1e6
let gm_cm_us = (i_n3_high_ua - i_n3_nominal_ua)/0.05*1e6
print i_nominal i_high gm_cm_us
.endc
.end
