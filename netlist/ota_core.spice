* ==============================================================================
* ota_core.spice -- folded cascode with class-AB output, hybrid compensation
* ==============================================================================
* Sizes from design/size_core.py at tt (gm/ID tables of design/gmid.py)

.subckt ota_core vdd vss inp inn outp outn n1a n1b n2a n2b n3a n3b vbp vbpc vbn vbnc

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tail, eleven PMOS units of the bias network
XMT0   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24   $ 5 uA unit at gm/ID 12, 55 uA in all for gm1 against the sink and source noise
XMT1   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT2   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT3   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT4   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT5   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT6   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT7   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT8   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT9   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMT10  tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24

* input pair, three units a side, drawn as two strips around the tail
XM1a1  n1a  inp  tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=11.05 nf=1 ad=3.204 as=3.204 pd=22.68 ps=22.68  $ gm1 near 370 uS at 27.5 uA, own well on the tail
XM1a2  n1a  inp  tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=11.05 nf=1 ad=3.204 as=3.204 pd=22.68 ps=22.68
XM1a3  n1a  inp  tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=11.05 nf=1 ad=3.204 as=3.204 pd=22.68 ps=22.68
XM1b1  n1b  inn  tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=11.05 nf=1 ad=3.204 as=3.204 pd=22.68 ps=22.68  $ gm1 near 370 uS at 27.5 uA, own well on the tail
XM1b2  n1b  inn  tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=11.05 nf=1 ad=3.204 as=3.204 pd=22.68 ps=22.68
XM1b3  n1b  inn  tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=11.05 nf=1 ad=3.204 as=3.204 pd=22.68 ps=22.68

* NMOS sinks at the folding nodes, eleven units a side
* The sinks take half the tail and the N3 current less the trim DAC's mid-scale
* current, which also leaves the folding nodes. The CMFB then works near its own
* balance. A sink unit of W 2.84 and L 4 keeps gm/ID near 8 for the ss_cold stack
* and has a quarter of the flicker noise of the W 1.42, L 2 unit it replaces.
XMSa0  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26   $ 5 uA unit at gm/ID 8, the bias reference unit; long for offset and flicker noise
XMSa1  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa2  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa3  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa4  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa5  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa6  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa7  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa8  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa9  n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSa10 n1a  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb0  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26   $ 5 uA unit at gm/ID 8, the bias reference unit; long for offset and flicker noise
XMSb1  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb2  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb3  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb4  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb5  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb6  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb7  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb8  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb9  n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMSb10 n1b  vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26

* NMOS cascodes M2, source at N1, four units a side, L = 0.35 for the N1 pole
XM2a0  n2a  vbnc n1a  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91   $ 8.3 uA unit, vdsat near 0.15 V under N2
XM2a1  n2a  vbnc n1a  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91
XM2a2  n2a  vbnc n1a  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91
XM2a3  n2a  vbnc n1a  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91
XM2b0  n2b  vbnc n1b  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91   $ 8.3 uA unit, vdsat near 0.15 V under N2
XM2b1  n2b  vbnc n1b  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91
XM2b2  n2b  vbnc n1b  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91
XM2b3  n2b  vbnc n1b  vss  sky130_fd_pr__nfet_01v8 L=0.35 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91

* PMOS sources, drain at N3, five units a side
* N3 carries 33 uA with the CMFB's share, 0.6 of the tail. Below about 0.36 of the
* tail M3 cuts off on the falling edge, and below about 0.55 the class-AB local loop
* loses its damping once the extracted N1 and N3 loads are added.
XMPa0  n3a  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24   $ 5 uA unit, one vbp with the tail
XMPa1  n3a  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPa2  n3a  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPa3  n3a  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPa4  n3a  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPb0  n3b  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24   $ 5 uA unit, one vbp with the tail
XMPb1  n3b  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPb2  n3b  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPb3  n3b  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24
XMPb4  n3b  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24

* PMOS cascodes M3, source at N3
XM3a   n2a  vbpc n3a  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=46.45 nf=4 ad=6.735 as=10.103 pd=47.61 ps=71.42 $ 33 uA with the CMFB share, gm3 near 450 uS
XM3b   n2b  vbpc n3b  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=46.45 nf=4 ad=6.735 as=10.103 pd=47.61 ps=71.42 $ 33 uA with the CMFB share, gm3 near 450 uS

* ------------------------------------------------------------------------------
* Class-AB output stage
* ------------------------------------------------------------------------------
* output PMOS M5, gate on its own N2
XM5a   outp n2a  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=46.79 nf=4 ad=6.785 as=10.177 pd=47.95 ps=71.93   $ 16 uA at gm/ID 16, low Vsg keeps N2 high at ss_cold
XM5b   outn n2b  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=46.79 nf=4 ad=6.785 as=10.177 pd=47.95 ps=71.93   $ 16 uA at gm/ID 16, low Vsg keeps N2 high at ss_cold

* sense PMOS M6, gate on the opposite N2
XM6a   mira n2b  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=11.70 nf=1 ad=3.393 as=3.393 pd=23.98 ps=23.98   $ quarter of M5, 4 uA
XM6b   mirb n2a  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=11.70 nf=1 ad=3.393 as=3.393 pd=23.98 ps=23.98   $ quarter of M5, 4 uA

* active mirror M7 to M4, gain of two
XM7a   mira mira vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.69  nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96   $ 4 uA, L = 0.5 puts the mirror pole above the local loop
XM4a1  outp mira vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.69  nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96     $ mirror copy one
XM4a2  outp mira vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.69  nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96     $ mirror copy two
XM7b   mirb mirb vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.69  nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96   $ 4 uA, L = 0.5 puts the mirror pole above the local loop
XM4b1  outn mirb vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.69  nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96     $ mirror copy one
XM4b2  outn mirb vss  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.69  nf=1 ad=0.2001 as=0.2001 pd=1.96 ps=1.96     $ mirror copy two

* fixed NMOS share of the output current
* Half the pull-down current is fixed so that the mirrored gm is half of gm5. The stage
* then keeps a common-mode gain of gm5/2, which the CMFB into N3 needs.
XM8a   outp vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=4.54  nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66   $ 8 uA at sink density
XM8b   outn vbn  vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=4.54  nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66   $ 8 uA at sink density

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Ca to the folding node N1
XCaa   n1a  outp sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85   $ Ca 1.8 pF, gm1/Ca sets the loop crossover
XCab   n1b  outn sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85   $ Ca 1.8 pF, gm1/Ca sets the loop crossover

* Cs to the cascode source N3
XCsa   n3a  outp sky130_fd_pr__cap_mim_m3_1 W=36.59 L=36.59   $ Cs 2.7 pF, with Ca slews at half the tail current over 4.5 pF
XCsb   n3b  outn sky130_fd_pr__cap_mim_m3_1 W=36.59 L=36.59   $ Cs 2.7 pF

* C2 at N2, to vdd so that Vsg of M5 rides the supply
XC2a   n2a  vdd  sky130_fd_pr__cap_mim_m3_1 W=35.91 L=35.91   $ C2 2.6 pF, class-AB local loop damped with the extracted N1 and N3 loads
XC2b   n2b  vdd  sky130_fd_pr__cap_mim_m3_1 W=35.91 L=35.91   $ C2 2.6 pF

.ends ota_core
