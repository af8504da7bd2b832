* ==============================================================================
* settle_network.inc -- clocks, signal and integrator of the step bench
* ==============================================================================
* The input common mode converges by only a third per cycle after the reset,
* because Cs returns it to vicm while Ci holds the old charge. The step is
* therefore taken in the twentieth cycle, 18 us after the reset is released.
* The amplifier between inp, inn, outp and outn comes from the including deck.

.param vicm=0.15 vsig=0.3 vstep=0.5 tstep=20.1u
.param period=1u tphase=476n

* supplies and references
vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}

* clocks, 500 ns phases, 2 ns edges, 20 ns apart
vp1    c1 0 pulse(0 {vdd} 10n 2n 2n {tphase} {period})
vp2    c2 0 pulse(0 {vdd} 510n 2n 2n {tphase} {period})
rph1   c1 phi1 1k
rph2   c2 phi2 1k
rgp1   c1 p1 1k
rgp2   c2 p2 1k

* start-up reset: inputs to vicm, outputs shorted, for the first 2 us
vrst   rs   0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vrstb  rsb  0 pwl(0 0 2u 0 2.002u {vdd})
rgrs   rs   rst  1k
rgrsb  rsb  rstb 1k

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

* signal: va and vb swap between phi1 and phi2, so a difference vd moves 2 vd on each Cs
vsa    sa 0 pwl(0 {vsig} {tstep} {vsig} {tstep+5n} {vsig+vstep/2})
vsb    sb 0 pwl(0 {vsig} {tstep} {vsig} {tstep+5n} {vsig-vstep/2})
rsa    sa va 1k
rsb    sb vb 1k

.include integrator.inc

* reset switches
XR1    inp  rst  vicm 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2    inn  rst  vicm 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3    outp rst  outn 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4    outp rstb outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
