tb_comparator -- StrongARM comparator decision, timing and supply current

* ==============================================================================
* tb_comparator.sp -- comparator decision, timing and current
* ==============================================================================

.param vdd=1.8
.param vstep=1m

* ------------------------------------------------------------------------------
* Supply and drivers
* ------------------------------------------------------------------------------
Vdd     vdd     0     {vdd}
Vclk    clk_src 0     pulse(0 {vdd} 5u 2n 2n 2.5u 5u)
Rclk    clk_src clk   1k
Vzen    zen_src 0     {vdd}
Rzen    zen_src zero_en 1k

* Input steps during the precharge half: +, -, +, - on the four strobes
Vcm     cm      0     {vdd/2}
Vdp     dp_src  cm    pwl(0 0 3.5u 0 3.51u {vstep/2} 8.5u {vstep/2} 8.51u {-vstep/2} 13.5u {-vstep/2} 13.51u {vstep/2} 18.5u {vstep/2} 18.51u {-vstep/2})
Vdn     dn_src  cm    pwl(0 0 3.5u 0 3.51u {-vstep/2} 8.5u {-vstep/2} 8.51u {vstep/2} 13.5u {vstep/2} 13.51u {-vstep/2} 18.5u {-vstep/2} 18.51u {vstep/2})
Rinp    dp_src  inp   4.7k
Rinn    dn_src  inn   4.7k
XCp     inp     0     sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCn     inn     0     sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* ------------------------------------------------------------------------------
* Comparator and its next stages
* ------------------------------------------------------------------------------
Xdut    vdd 0 inp inn clk zero_en cmp sar_clk zero zero_b comparator

* SAR inputs, one inverter each
XLcn    cmp_l    cmp     0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLcp    cmp_l    cmp     vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLsn    sclk_l   sar_clk 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLsp    sclk_l   sar_clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output and N2 short gates of the calibration switches
XLzn    cm       zero    cm  0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLzp    cm       zero_b  cm  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(clk) v(cmp) v(sar_clk) v(inp) v(inn) i(Vdd) v(vdd)
tran 1n 25u 0 2n

* Decisions late in the third and fourth strobes
meas tran vsup   find v(vdd) at=1u
meas tran vpos   find v(cmp) at=17u
meas tran vneg   find v(cmp) at=22u
let cmp_pos = vpos gt vsup/2
let cmp_neg = vneg gt vsup/2

* clk to cmp, worst of a rising and a falling decision
let half = vsup/2
let high = 0.9*vsup
let low  = 0.1*vsup
meas tran tclk3  when v(clk)=$&half rise=1 td=14u
meas tran tclk4  when v(clk)=$&half rise=1 td=19u
meas tran tcmp3  when v(cmp)=$&half rise=1 td=14u
meas tran tcmp4  when v(cmp)=$&half fall=1 td=19u
let delay_rise = tcmp3 - tclk3
let delay_fall = tcmp4 - tclk4
let t_clk_cmp_ns = 1e9*max(delay_rise, delay_fall)

* cmp valid (90 % or 10 %) to sar_clk at half supply
meas tran tval3  when v(cmp)=$&high rise=1 td=14u
meas tran tval4  when v(cmp)=$&low  fall=1 td=19u
meas tran tsck3  when v(sar_clk)=$&half rise=1 td=14u
meas tran tsck4  when v(sar_clk)=$&half rise=1 td=19u
let margin_rise = tsck3 - tval3
let margin_fall = tsck4 - tval4
let margin_ns = 1e9*min(margin_rise, margin_fall)

* Average supply current over four full clock periods
meas tran qsup   integ i(Vdd) from=5u to=25u
let i_avg_ua = -1e6*qsup/20u

print cmp_pos cmp_neg t_clk_cmp_ns margin_ns i_avg_ua
.endc
.end
