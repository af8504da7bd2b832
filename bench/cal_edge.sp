* cal_edge -- calibration with an offset of four sigma injected at the folding nodes
* ==============================================================================
* cal_edge.sp -- calibration at +/-4 sigma and supply current during zero
* ==============================================================================
.include include/cal_bench.inc

.param tremove=56u
.param inject=48

* ------------------------------------------------------------------------------
* Injected offset
* ------------------------------------------------------------------------------
* Copies of the trim DAC unit (design/trim_dac_gen.py) with their gates on the
* DAC's own reference, so the injected current follows the unit over corners.
* One copy on one folding node is half a step. inject is a signed count of
* copies, on xdut.n1a when positive and on xdut.n1b when negative. 48 copies
* are 16.6 mV at tt on the schematic, six times the 2.67 mV sigma of the
* untrimmed offset. The copies are wired in binary groups. At tremove every
* group moves to a dump source that keeps it saturated.
* All 63 copies hang on the DAC's reference node (xdut.xdac.nref) whatever the
* count, so it carries the same extra gate load in every case.

* group selects
.param bit0={floor(abs(inject)/1) - 2*floor(abs(inject)/2)}
.param bit1={floor(abs(inject)/2) - 2*floor(abs(inject)/4)}
.param bit2={floor(abs(inject)/4) - 2*floor(abs(inject)/8)}
.param bit3={floor(abs(inject)/8) - 2*floor(abs(inject)/16)}
.param bit4={floor(abs(inject)/16) - 2*floor(abs(inject)/32)}
.param bit5={floor(abs(inject)/32) - 2*floor(abs(inject)/64)}
.param on0a={inject > 0 ? bit0 : 0} on0b={inject < 0 ? bit0 : 0}
.param on1a={inject > 0 ? bit1 : 0} on1b={inject < 0 ? bit1 : 0}
.param on2a={inject > 0 ? bit2 : 0} on2b={inject < 0 ? bit2 : 0}
.param on3a={inject > 0 ? bit3 : 0} on3b={inject < 0 ? bit3 : 0}
.param on4a={inject > 0 ? bit4 : 0} on4b={inject < 0 ? bit4 : 0}
.param on5a={inject > 0 ? bit5 : 0} on5b={inject < 0 ? bit5 : 0}

* groups of 1 to 32 copies
XJ0_00  gj0  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ1_00  gj1  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ1_01  gj1  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ2_00  gj2  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ2_01  gj2  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ2_02  gj2  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ2_03  gj2  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_00  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_01  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_02  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_03  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_04  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_05  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_06  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ3_07  gj3  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_00  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_01  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_02  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_03  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_04  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_05  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_06  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_07  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_08  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_09  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_10  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_11  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_12  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_13  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_14  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ4_15  gj4  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_00  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_01  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_02  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_03  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_04  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_05  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_06  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_07  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_08  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_09  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_10  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_11  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_12  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_13  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_14  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_15  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_16  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_17  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_18  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_19  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_20  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_21  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_22  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_23  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_24  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_25  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_26  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_27  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_28  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_29  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_30  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XJ5_31  gj5  xdut.xdac.nref 0 0 sky130_fd_pr__nfet_01v8 L=11.85 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28

* steering, break before make at tremove
.model swinj sw vt=0.5 vh=0.1 ron=1 roff=1e13
vdump  dump 0 0.25
va0    ca0 0 pwl(0 {on0a} {tremove} {on0a} {tremove+1n} 0)
vb0    cb0 0 pwl(0 {on0b} {tremove} {on0b} {tremove+1n} 0)
vd0    cd0 0 pwl(0 {1 - bit0} {tremove+5n} {1 - bit0} {tremove+6n} 1)
sa0    gj0 xdut.n1a ca0 0 swinj
sb0    gj0 xdut.n1b cb0 0 swinj
sd0    gj0 dump     cd0 0 swinj
va1    ca1 0 pwl(0 {on1a} {tremove} {on1a} {tremove+1n} 0)
vb1    cb1 0 pwl(0 {on1b} {tremove} {on1b} {tremove+1n} 0)
vd1    cd1 0 pwl(0 {1 - bit1} {tremove+5n} {1 - bit1} {tremove+6n} 1)
sa1    gj1 xdut.n1a ca1 0 swinj
sb1    gj1 xdut.n1b cb1 0 swinj
sd1    gj1 dump     cd1 0 swinj
va2    ca2 0 pwl(0 {on2a} {tremove} {on2a} {tremove+1n} 0)
vb2    cb2 0 pwl(0 {on2b} {tremove} {on2b} {tremove+1n} 0)
vd2    cd2 0 pwl(0 {1 - bit2} {tremove+5n} {1 - bit2} {tremove+6n} 1)
sa2    gj2 xdut.n1a ca2 0 swinj
sb2    gj2 xdut.n1b cb2 0 swinj
sd2    gj2 dump     cd2 0 swinj
va3    ca3 0 pwl(0 {on3a} {tremove} {on3a} {tremove+1n} 0)
vb3    cb3 0 pwl(0 {on3b} {tremove} {on3b} {tremove+1n} 0)
vd3    cd3 0 pwl(0 {1 - bit3} {tremove+5n} {1 - bit3} {tremove+6n} 1)
sa3    gj3 xdut.n1a ca3 0 swinj
sb3    gj3 xdut.n1b cb3 0 swinj
sd3    gj3 dump     cd3 0 swinj
va4    ca4 0 pwl(0 {on4a} {tremove} {on4a} {tremove+1n} 0)
vb4    cb4 0 pwl(0 {on4b} {tremove} {on4b} {tremove+1n} 0)
vd4    cd4 0 pwl(0 {1 - bit4} {tremove+5n} {1 - bit4} {tremove+6n} 1)
sa4    gj4 xdut.n1a ca4 0 swinj
sb4    gj4 xdut.n1b cb4 0 swinj
sd4    gj4 dump     cd4 0 swinj
va5    ca5 0 pwl(0 {on5a} {tremove} {on5a} {tremove+1n} 0)
vb5    cb5 0 pwl(0 {on5b} {tremove} {on5b} {tremove+1n} 0)
vd5    cd5 0 pwl(0 {1 - bit5} {tremove+5n} {1 - bit5} {tremove+6n} 1)
sa5    gj5 xdut.n1a ca5 0 swinj
sb5    gj5 xdut.n1b cb5 0 swinj
sd5    gj5 dump     cd5 0 swinj

.control
set num_threads=1
* The SAR is an XSPICE device, and with one in the circuit ngspice cuts trtol
* from its default of 7 to 1 for the whole analog circuit. xtrtol keeps the
* default time-step control of the benches without XSPICE devices.
set xtrtol=7
save v(vdd) i(vdd) v(inp) v(inn) v(cal_en) v(cal_done) v(xdut.zero)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 20n 66u 0 20n

* ------------------------------------------------------------------------------
* Calibration time and code
* ------------------------------------------------------------------------------
meas tran vsupply find v(vdd) at=1u
let half = vsupply/2
let vid = v(inn) - v(inp)
meas tran t_enable when v(cal_en)=$&half rise=1
meas tran t_done   when v(cal_done)=$&half rise=1
meas tran b0 find v(trim0) at=46u
meas tran b1 find v(trim1) at=46u
meas tran b2 find v(trim2) at=46u
meas tran b3 find v(trim3) at=46u
meas tran b4 find v(trim4) at=46u
meas tran b5 find v(trim5) at=46u
let final_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
let t_cal_us = (t_done - t_enable)*1e6

* ------------------------------------------------------------------------------
* Residual, then the offset with the injection removed
* ------------------------------------------------------------------------------
meas tran vos_avg      avg vid from=54.42u to=55.998u
meas tran vos_released avg vid from=64.42u to=65.998u
let vos_residual_mv = vos_avg*1000
let vos_released_mv = vos_released*1000
let vinj_mv = vos_residual_mv - vos_released_mv

* ------------------------------------------------------------------------------
* Supply current during zero against quiescent
* ------------------------------------------------------------------------------
* Each window is the high half of clk after sar_clk has risen, 0.5 us after the
* edge and 0.1 us before clk falls. The quiescent window has the same clock
* phase after calibration, with the loop closed and the outputs at vocm.
meas tran i_quiescent avg i(vdd) from=51.5u to=53.4u
let zero_low = 0
let i_zero_worst = i_quiescent
let k = 0
while k < 7
  let t_from = 6.5e-6 + k*5e-6
  let t_to = t_from + 1.9e-6
  meas tran i_window avg i(vdd) from=$&t_from to=$&t_to
  meas tran zero_min min v(xdut.zero) from=$&t_from to=$&t_to
  if zero_min < half
    let zero_low = zero_low + 1
  end
  if abs(i_window - i_quiescent) > abs(i_zero_worst - i_quiescent)
    let i_zero_worst = i_window
  end
  let k = k + 1
end
let i_quiescent_ua = -i_quiescent*1e6
let i_zero_ua = -i_zero_worst*1e6
let zero_current_pct = 100*(i_zero_worst - i_quiescent)/i_quiescent

print t_cal_us final_code vos_residual_mv vos_released_mv vinj_mv
print i_quiescent_ua i_zero_ua
if zero_low = 0
  print zero_current_pct
else
  echo "ERROR: zero was low in $&zero_low of the current windows"
end
.endc
.end
