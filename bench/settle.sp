* settle -- integrator transfer of a 0.5 V differential output step
.include ../netlist/luzora.spice

.param vicm=0.15 vsig=0.3 vstep=0.5 tstep=5.1u
.param period=1u tphase=476n
.param t2=5.51u

* supplies and references
vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}
iref   0 ibias 10u
rref   ibias 0 100meg

* clocks, 500 ns phases, 2 ns edges, 20 ns apart
vp1    p1 0 pulse(0 {vdd} 10n 2n 2n {tphase} {period})
vp2    p2 0 pulse(0 {vdd} 510n 2n 2n {tphase} {period})
rph1   p1 phi1 1k
rph2   p2 phi2 1k

* start-up reset: inputs to vicm, outputs shorted, for the first 2 us
vrst   rst  0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vrstb  rstb 0 pwl(0 0 2u 0 2.002u {vdd})

* calibration logic idle, code at mid-scale
vhi    hi 0 {vdd}
rclk   clk 0 1k
rt0    trim0 0 1k
rt1    trim1 0 1k
rt2    trim2 0 1k
rt3    trim3 0 1k
rt4    trim4 0 1k
rt5    trim5 hi 1k
rcal   cal 0 1k
rzen   zero_en 0 1k

Xdut vdd 0 ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk luzora

* signal: va and vb swap between phi1 and phi2, so a difference vd moves 2 vd on each Cs
vsa    sa 0 pwl(0 {vsig} {tstep} {vsig} {tstep+5n} {vsig+vstep/2})
vsb    sb 0 pwl(0 {vsig} {tstep} {vsig} {tstep+5n} {vsig-vstep/2})
rsa    sa va 1k
rsb    sb vb 1k

* sampling capacitors and their switches
XCsp   spl spr sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCsn   snl snr sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XS1    spl p1 va   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2    spl p2 vb   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3    snl p1 vb   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4    snl p2 va   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5    spr p1 vicm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6    spr p2 inp  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS7    snr p1 vicm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS8    snr p2 inn  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors (two units of the sampling capacitor) and next-stage load
XCipa inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XClp   outp 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* reset switches
XR1    inp  rst  vicm 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2    inn  rst  vicm 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3    outp rst  outn 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4    outp rstb outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(outp) v(outn) v(inp) v(inn)
tran 0.5n 5.985u 5.4u 0.5n
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=5.98u
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod
.endc
.end
