tb_sar_cosim -- comparator on transistors with the SAR through d_cosim

* ==============================================================================
* tb_sar_cosim.sp -- comparator and SAR calibration loop
* ==============================================================================

.param vdd=1.8
.param offset_code=41.3
.param lsb=5m

* ------------------------------------------------------------------------------
* Supply and drivers
* ------------------------------------------------------------------------------
Vdd     vdd      0    {vdd}
Vclk    clk_src  0    pulse(0 {vdd} 1u 2n 2n 2.5u 5u)
Rclk    clk_src  clk  1k
Vrst    rst_src  0    pwl(0 0 2u 0 2.002u {vdd})
Vcal    cal_src  0    pwl(0 0 5u 0 5.002u {vdd})
Vcm     cm       0    {vdd/2}

* ------------------------------------------------------------------------------
* OTA stand-in
* ------------------------------------------------------------------------------
* Design bench only: inp - inn = lsb * (offset_code - trim). The SAR keeps
* the largest code below offset_code, so 41.3 must end on code 41.
Bcode   code     0    v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)
Bdp     dp_src   cm   v = 0.5*{lsb}*({offset_code} - v(code))
Bdn     dn_src   cm   v = -0.5*{lsb}*({offset_code} - v(code))
Rinp    dp_src   inp  4.7k
Rinn    dn_src   inn  4.7k
XCp     inp      0    sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCn     inn      0    sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------
Xdut    vdd 0 inp inn clk zero_en cmp sar_clk zero zero_b comparator

XLcn    cmp_l    cmp     0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLcp    cmp_l    cmp     vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLsn    sclk_l   sar_clk 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLsp    sclk_l   sar_clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLzn    cm       zero    cm  0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLzp    cm       zero_b  cm  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* SAR through d_cosim
* ------------------------------------------------------------------------------
* Input vector {cmp, cal_en, rst_n, sar_clk} and output vector {trim[5:0],
* cal, zero_en, cal_busy, cal_done}, each listed from its MSB.
Aadc    [cmp cal_src rst_src sar_clk] [d_cmp d_cal_en d_rst_n d_sar_clk] adc_sar
Asar    [d_cmp d_cal_en d_rst_n d_sar_clk]
+       [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_zero_en d_busy d_done] sar_cosim
Adac    [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_zero_en d_busy d_done]
+       [trim5 trim4 trim3 trim2 trim1 trim0 cal zen_src busy done] dac_sar
Rzen    zen_src  zero_en  1k

.model adc_sar   adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model dac_sar   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=1n t_fall=1n)
.model sar_cosim d_cosim    (simulation="$ROOT/build/sar/sar_cosim.so" delay=1n)

.control
set num_threads=1
save v(cal_src) v(done) v(busy) v(vdd) v(code) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 2n 45u 0 10n

meas tran vsup   find v(vdd) at=1u
let half = vsup/2
meas tran tcal   when v(cal_src)=$&half rise=1
meas tran tdone  when v(done)=$&half rise=1
meas tran vcode  find v(code) at=44u
meas tran vbusy  find v(busy) at=44u
let expected_code = 41
let final_code = floor(vcode + 0.5)
let t_done_us = 1e6*(tdone - tcal)
let failures = (final_code ne expected_code) + (vbusy gt half)
print final_code t_done_us failures
.endc
.end
