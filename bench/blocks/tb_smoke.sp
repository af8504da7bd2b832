smoke test of one nfet
vd d 0 {vdd}
vg g 0 0.9
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
op
let id = -i(vd)
print id
.endc
.end
