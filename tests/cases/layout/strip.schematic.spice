* strip -- schematic of the annotation test case
.subckt strip vss g2 d s top bot
XM2   d   g2  s   vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.2 as=0.2 pd=2 ps=2
XC1   top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends strip
