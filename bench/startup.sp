* startup -- wake-up from a supply ramp and from outputs forced to a rail
.include ../netlist/luzora.spice

.param vicm=0.15 vsig=0.3 ramp=1u
.param period={1/1.9meg} tphase=248n
.param sense=0 on=0 clamp=0
.param trelease0=100u thold1=100u trelease1=100u

* supply, reference current and references ramp together, unless on=1 starts them at full value
vdd    vdd  0 pwl(0 {on*vdd} {ramp} {vdd})
vocm   vocm 0 pwl(0 {on*vdd/2} {ramp} {vdd/2})
vcm    vicm 0 pwl(0 {on*vicm} {ramp} {vicm})
iref   vdd ibias pwl(0 {on*10u} {ramp} 10u)
rref   ibias 0 100meg

* clocks at the 1.9 MHz wake-up rate, 250 ns phases, 2 ns edges
* The clock swing follows the supply ramp, as from logic on the same supply.
vc1    c1 0 pulse(0 1 10n 2n 2n {tphase} {period})
vc2    c2 0 pulse(0 1 {10n + period/2} 2n 2n {tphase} {period})
bp1    d1 0 v = v(c1) * v(vdd)
bp2    d2 0 v = v(c2) * v(vdd)
rph1   d1 phi1 1k
rph2   d2 phi2 1k
rgp1   d1 p1 1k
rgp2   d2 p2 1k

* calibration logic idle, code at mid-scale
rclk   clk 0 1k
rt0    trim0 0 1k
rt1    trim1 0 1k
rt2    trim2 0 1k
rt3    trim3 0 1k
rt4    trim4 0 1k
rt5    trim5 vdd 1k
rcal   cal 0 1k
rzen   zero_en 0 1k

Xdut vdd 0 ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk luzora

* signal held at its common mode, no step
vsa    sa 0 pwl(0 {on*vsig} {ramp} {vsig})
rsa    sa va 1k
rsb    sa vb 1k

.include include/integrator.inc

* output clamps: both outputs to ground, then both to vdd
vlo    lo  0 pwl(0 {clamp*vdd} {trelease0} {clamp*vdd} {trelease0+2n} 0)
vhb    hib 0 pwl(0 {on*vdd} {ramp} {vdd} {thold1} {vdd} {thold1+2n} 0 {trelease1} 0 {trelease1+2n} {vdd})
rlo    lo  glo 1k
rhb    hib ghi 1k
XF1    outp glo 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XF2    outn glo 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XF3    outp ghi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XF4    outn ghi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=1 ad=58 as=58 pd=400.58 ps=400.58

* voltage on the CMFB sense capacitors at the start of the ramp
.ic v(xdut.cmc)={sense}

.control
save v(outp) v(outn) v(vocm) v(ibias) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc)
set wr_singlescale
set wr_vecnames

* Supply ramp, with the sense capacitors at 0 V and at +/-0.5 V. Each record
* runs 15 us past the end of the ramp.
foreach level 0 0.5 -0.5
  alterparam sense = $level
  reset
  tran 10n 16u
  let vcm = (v(outp) + v(outn)) / 2
  let half = v(vocm)
  let vbp = v(xdut.vbp)
  let vbpc = v(xdut.vbpc)
  let vbnc = v(xdut.vbnc)
  let vbn = v(ibias)
  wrdata startup_ramp{$level}.dat vcm half vbp vbpc vbnc vbn
  destroy
end

* From the operating point at full supply: outputs held at 0 V from 0 to 2 us,
* then at vdd from 17 to 19 us, each followed by a 15 us record.
alterparam sense = 0
alterparam on = 1
alterparam clamp = 1
alterparam trelease0 = 2u
alterparam thold1 = 17u
alterparam trelease1 = 19u
reset
tran 10n 34u
let vcm = (v(outp) + v(outn)) / 2
let half = v(vocm)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vbnc = v(xdut.vbnc)
let vbn = v(ibias)
wrdata startup_rail.dat vcm half vbp vbpc vbnc vbn
.endc
.end
