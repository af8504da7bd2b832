* ==============================================================================
* cal_bench.inc -- calibration bench around the macro and its residual loop
* ==============================================================================
.include ../../netlist/luzora.spice
.include sar_link.inc

.param vicm=0.15 tmeas=47u

* supplies and references
vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}
iref   vdd ibias 10u
rref   ibias 0 100meg

* modulator clocks keep the CMFB refreshed, 1.9 MHz
vp1    p1 0 pulse(0 {vdd} 10n 2n 2n 248n 526n)
vp2    p2 0 pulse(0 {vdd} 273n 2n 2n 248n 526n)
rph1   p1 phi1 1k
rph2   p2 phi2 1k

* calibration clock, reset and enable
vclk   ck 0 pulse(0 {vdd} 1u 2n 2n 2.5u 5u)
rclk   ck clk 1k
vrst   rst_n  0 pwl(0 0 2u 0 2.002u {vdd})
* cal_en falls before the residual is measured, so the code must survive it
ven    cal_en 0 pwl(0 0 5u 0 5.002u {vdd} 44u {vdd} 44.002u 0)

Xdut vdd 0 ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk luzora

* integrating capacitors and next-stage load; the sampling switches stay open
XCipa inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XClp   outp 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* residual offset: resistive feedback closed after calibration, so the input
* pins settle at minus the offset with the final code
vmeas  ms   0 pwl(0 0 {tmeas} 0 {tmeas+2n} {vdd})
vmeasb msb  0 pwl(0 {vdd} {tmeas} {vdd} {tmeas+2n} 0)
rgms   ms   meas  1k
rgmsb  msb  measb 1k
rfp    outp fpo 2meg
rfn    outn fno 2meg
XMfpn  fpo meas  inn 0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfpp  fpo measb inn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfnn  fno meas  inp 0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfnp  fno measb inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rgp    inp  gpo 200k
rgn    inn  gno 200k
XMgp   gpo meas vicm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn   gno meas vicm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
