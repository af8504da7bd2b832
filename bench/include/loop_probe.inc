* ==============================================================================
* loop_probe.inc -- integrator around the broken-out macro, for loop gain
* ==============================================================================
* Integrator in its transfer phase (phi2 frozen high): 2 pF integrating and 1 pF
* sampling capacitors, 1 pF next-stage load a side. The probes vz and iz sit
* between the core outputs (y) and everything the core drives (x).

.param vicm=0.15 vsig=0.3 vsh=0

* supplies and references
vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}
iref   vdd ibias 10u
rref   ibias 0 100meg

* logic held: phi2 high, code at mid-scale, calibration off
vhi    hi 0 {vdd}
rph1   phi1 0 1k
rph2   phi2 hi 1k
rclk   clk 0 1k
rt0    trim0 0 1k
rt1    trim1 0 1k
rt2    trim2 0 1k
rt3    trim3 0 1k
rt4    trim4 0 1k
rt5    trim5 hi 1k
rcal   cal 0 1k
rzen   zero_en 0 1k

Xdut vdd 0 ibias vocm vicm inpin inn yp yn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmc icm luzora_open

* zero-volt source between the network and the inp pin, the noise bench's input
vnin   inp inpin dc 0 ac 0

* integrating, sampling and load capacitors
XCipa inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XClp   outp 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* Each sampling capacitor reaches its input through the two switches of the
* transfer phase and the 1 kohm signal source. rsgn and rsgp are the sources, which
* a bench opens to leave the capacitors off the inputs (the hold phase).
rgon   hi   gon  1k
XSrn   inn  gon  cnr  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCsn   cnr  cnl  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XSln   cnl  gon  sgn  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsgn   sgn  vsrc 1k
XSrp   inp  gon  cpr  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCsp   cpr  cpl  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XSlp   cpl  gon  sgp  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsgp   sgp  vsrc 1k
vsrc   vsrc 0 {vsig}

* DC paths that stand for the switches' resets; they act below 1 Hz only
rfp    outp inn  10g
rgn    inn  vicm 1g
rfn    outn inp  10g
rgp    inp  vicm 1g

* The sense node of the frozen CMFB keeps the charge that phi1 left on Cr. At DC
* that charge is a battery of vocm - v(icm) between the outputs and cmc. The
* resistors stay at 1 G because the switches' junction leakage out of cmc would
* drop a useful fraction of a volt across anything larger.
rcmp   outp cmx  1g
rcmn   outn cmx  1g
vsh    cmx  cmc  {vsh}
