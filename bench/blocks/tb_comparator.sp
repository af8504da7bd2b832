tb_comparator -- StrongARM comparator decision, timing, strobe gating and supply current

* ==============================================================================
* tb_comparator.sp -- comparator decision, timing, gating and current
* ==============================================================================

.param vdd=1.8
.param vstep=1m

* ------------------------------------------------------------------------------
* Supply and drivers
* ------------------------------------------------------------------------------
Vdd     vdd     0     {vdd}
Vclk    clk_src 0     pulse(0 {vdd} 5u 2n 2n 2.5u 5u)
Rclk    clk_src clk   1k

* zero_en changes 5 ns after clk rises, as the SAR's flag follows sar_clk. It
* falls after the strobe at 20 us and rises again at 30 us, so the clk edges
* from 22.5 to 30 us are disabled and the strobe at 35 us is enabled again.
Vzen    zen_src 0     pwl(0 {vdd} 20.005u {vdd} 20.006u 0 30.005u 0 30.006u {vdd})
Rzen    zen_src zero_en 1k

* Input steps during the precharge half: +, -, +, - on the four enabled strobes,
* then + held from 23.5 us, so cmp must keep the low decision until 35 us
Vcm     cm      0     {vdd/2}
Vdp     dp_src  cm    pwl(0 0 3.5u 0 3.51u {vstep/2} 8.5u {vstep/2} 8.51u {-vstep/2} 13.5u {-vstep/2} 13.51u {vstep/2} 18.5u {vstep/2} 18.51u {-vstep/2} 23.5u {-vstep/2} 23.51u {vstep/2})
Vdn     dn_src  cm    pwl(0 0 3.5u 0 3.51u {-vstep/2} 8.5u {-vstep/2} 8.51u {vstep/2} 13.5u {vstep/2} 13.51u {-vstep/2} 18.5u {-vstep/2} 18.51u {vstep/2} 23.5u {vstep/2} 23.51u {-vstep/2})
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
save v(clk) v(cmp) v(sar_clk) v(inp) v(inn) v(zero) i(Vdd) v(vdd)
save v(xdut.l_p) v(xdut.l_n) v(xdut.x_p) v(xdut.x_n)
tran 1n 42u 0 2n

* ------------------------------------------------------------------------------
* Enabled strobes
* ------------------------------------------------------------------------------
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

* zero while the strobe is enabled and sar_clk is high
meas tran vzero_cal find v(zero) at=16u
let zero_cal = vzero_cal gt half

* Average supply current over four enabled clock periods
meas tran qsup   integ i(Vdd) from=5u to=25u
let i_avg_ua = -1e6*qsup/20u

* ------------------------------------------------------------------------------
* Disabled strobes, 20 to 32.5 us
* ------------------------------------------------------------------------------
* The StrongARM holds the decision of 20 us until the precharge at 32.5 us, and
* the + input from 23.5 us must not reach cmp before the strobe at 35 us.
meas tran vhold  find v(cmp) at=34u
meas tran vback  find v(cmp) at=37u
let cmp_hold = vhold gt half
let cmp_back = vback gt half

* Latch and pair drains stay where the last decision left them
meas tran lp_pp pp v(xdut.l_p) from=20.1u to=32.4u
meas tran ln_pp pp v(xdut.l_n) from=20.1u to=32.4u
meas tran xp_pp pp v(xdut.x_p) from=20.1u to=32.4u
meas tran xn_pp pp v(xdut.x_n) from=20.1u to=32.4u
let node_move_mv = 1e3*max(max(lp_pp, ln_pp), max(xp_pp, xn_pp))

* Kick at the inputs in the 50 ns after each clk edge, enabled (15 and 17.5 us)
* against disabled (25 and 27.5 us), largest of inp and inn
let vin_p = v(inp)
let vin_n = v(inn)
meas tran p15 find vin_p at=15u
meas tran n15 find vin_n at=15u
meas tran p15_max max vin_p from=15u to=15.05u
meas tran p15_min min vin_p from=15u to=15.05u
meas tran n15_max max vin_n from=15u to=15.05u
meas tran n15_min min vin_n from=15u to=15.05u
meas tran p17 find vin_p at=17.5u
meas tran n17 find vin_n at=17.5u
meas tran p17_max max vin_p from=17.5u to=17.55u
meas tran p17_min min vin_p from=17.5u to=17.55u
meas tran n17_max max vin_n from=17.5u to=17.55u
meas tran n17_min min vin_n from=17.5u to=17.55u
meas tran p25 find vin_p at=25u
meas tran n25 find vin_n at=25u
meas tran p25_max max vin_p from=25u to=25.05u
meas tran p25_min min vin_p from=25u to=25.05u
meas tran n25_max max vin_n from=25u to=25.05u
meas tran n25_min min vin_n from=25u to=25.05u
meas tran p27 find vin_p at=27.5u
meas tran n27 find vin_n at=27.5u
meas tran p27_max max vin_p from=27.5u to=27.55u
meas tran p27_min min vin_p from=27.5u to=27.55u
meas tran n27_max max vin_n from=27.5u to=27.55u
meas tran n27_min min vin_n from=27.5u to=27.55u
let on_a = max(max(p15_max - p15, p15 - p15_min), max(n15_max - n15, n15 - n15_min))
let on_b = max(max(p17_max - p17, p17 - p17_min), max(n17_max - n17, n17 - n17_min))
let off_a = max(max(p25_max - p25, p25 - p25_min), max(n25_max - n25, n25 - n25_min))
let off_b = max(max(p27_max - p27, p27 - p27_min), max(n27_max - n27, n27 - n27_min))
let kick_on_mv = 1e3*max(on_a, on_b)
let kick_off_mv = 1e3*max(off_a, off_b)

* sar_clk follows clk, and zero stays low
meas tran tclk_r when v(clk)=$&half rise=1 td=24u
meas tran tsck_r when v(sar_clk)=$&half rise=1 td=24u
meas tran tclk_f when v(clk)=$&half fall=1 td=26u
meas tran tsck_f when v(sar_clk)=$&half fall=1 td=26u
let follow_ns = 1e9*max(tsck_r - tclk_r, tsck_f - tclk_f)
meas tran zero_idle_max max v(zero) from=20.1u to=30u
let zero_idle_pct = 100*zero_idle_max/vsup

* Current with the strobe held
meas tran qidle  integ i(Vdd) from=22.6u to=32.4u
let i_idle_ua = -1e6*qidle/9.8u

* ------------------------------------------------------------------------------
* Edge counts over the whole run
* ------------------------------------------------------------------------------
* Eight clk periods start in the run. Each must give exactly one sar_clk rise,
* also where the enable changes, so a glitch or a missing edge shows here.
let clk_hi = v(clk) gt half
let sck_hi = v(sar_clk) gt half
let points = length(clk_hi)
let clk_steps = clk_hi[1,points-1] - clk_hi[0,points-2]
let sck_steps = sck_hi[1,points-1] - sck_hi[0,points-2]
let clk_rises = mean(clk_steps gt 0)*(points-1)
let sclk_rises = mean(sck_steps gt 0)*(points-1)
let sclk_falls = mean(sck_steps lt 0)*(points-1)

print cmp_pos cmp_neg t_clk_cmp_ns margin_ns i_avg_ua zero_cal
print cmp_hold cmp_back node_move_mv kick_on_mv kick_off_mv follow_ns zero_idle_pct i_idle_ua
print clk_rises sclk_rises sclk_falls
.endc
.end
