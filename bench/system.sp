* system -- wake-up, calibration, then integration at 250 ns phases
.include ../netlist/luzora.spice
.include include/sar_link.inc

.param vicm=0.15 vsig=0.5 period=526n
.param tswap=40.9u tfirst={78*526n+400n}

* supplies and references ramp up together
vdd    vdd  0 pwl(0 0 1u {vdd})
vocm   vocm 0 pwl(0 0 1u {vdd/2})
vcm    vicm 0 pwl(0 0 1u {vicm})
iref   vdd ibias pwl(0 0 1u 10u)
rref   ibias 0 100meg

* modulator clocks, 1.9 MHz, 250 ns phases
vp1    p1 0 pulse(0 {vdd} 10n 2n 2n 250n {period})
vp2    p2 0 pulse(0 {vdd} 273n 2n 2n 250n {period})
vp1e   p1e 0 pulse(0 {vdd} 10n 2n 2n 244n {period})
rph1   p1 phi1 1k
rph2   p2 phi2 1k

* calibration clock, reset released once the supply is good, enable
* clk runs on through integration and is high for 4.5 modulator periods, so its
* first fall after calibration (43.371 us) and the next rise (46.001 us) both
* come 11 ns before an output sample. The output is read 250 ns into a period,
* while phi1 holds the last transfer.
vclk   ck 0 pulse(0 {vdd} 1u 2n 2n 2.368u 5u)
rclk   ck clk 1k
vrst   rst_n  0 pwl(0 0 3u 0 3.002u {vdd})
ven    cal_en 0 pwl(0 0 5u 0 5.002u {vdd})

Xdut vdd 0 ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk luzora

* input: 1 V differential held from power-up through calibration, then +/-0.4 V
* alternating every cycle, changing in the middle of phi2. The signal sits low
* (0.5 V common mode) because no transmission gate conducts at mid-rail at ss_cold.
vsh    s1 0 pwl(0 {vsig+0.7} {tswap} {vsig+0.7} {tswap+5n} {vsig})
vsa    s2 s1 pulse(-0.2 0.2 {tfirst} 2n 2n {period-2n} {2*period})
vnh    n1 0 pwl(0 {vsig-0.7} {tswap} {vsig-0.7} {tswap+5n} {vsig})
vna    n2 n1 pulse(0.2 -0.2 {tfirst} 2n 2n {period-2n} {2*period})
rsa    s2 va 1k
rsb    n2 vb 1k
vref   vr 0 {vsig}
rref2  vr vref 100

* modulator switch clocks, held off at once when cal_busy rises. The modulator
* takes the run enable back only at the start of a phi1, as its phase generator
* would, so the first phases after calibration are whole: cal_busy falls late
* in a phi2, and a plain AND would close the transfer switches for its last
* 20 ns only.
* The right-plate switches open on p1e, 6 ns before the left-plate switches, so the
* charge that the left-plate switches inject never reaches Cs (bottom-plate sampling).
Aclk   [p1 p2 p1e] [d_p1 d_p2 d_p1e] adc_clk
Ag1e   [d_p1e d_run] d_g1e and_clk
Anb    d_busy d_nbusy inv_clk
Arun   d_nbusy d_p1 null null d_sync null run_clk
Aen    [d_nbusy d_sync] d_run and_clk
Ag1    [d_p1 d_run] d_g1 and_clk
Ag2    [d_p2 d_run] d_g2 and_clk
Ag1b   [d_p1 d_run] d_g1b nand_clk
Ag2b   [d_p2 d_run] d_g2b nand_clk
Adrv   [d_g1 d_g2 d_g1b d_g2b d_g1e] [b_g1 b_g2 b_g1b b_g2b b_g1e] dac_clk
rg1    b_g1  g1  1k
rg2    b_g2  g2  1k
rg1b   b_g1b g1b 1k
rg2b   b_g2b g2b 1k
rg1e   b_g1e g1e 1k
.model adc_clk  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model inv_clk  d_inverter (rise_delay=1p fall_delay=1p)
.model run_clk  d_dff      (clk_delay=1p set_delay=1p reset_delay=1p ic=0)
.model and_clk  d_and      (rise_delay=1p fall_delay=1p)
.model nand_clk d_nand     (rise_delay=1p fall_delay=1p)
.model dac_clk  dac_bridge (out_low=0 out_high={vdd} out_undef=0 input_load=1p t_rise=2n t_fall=2n)

* sampling capacitors: phi1 samples the input, phi2 returns the left plate to vref
XCsp   spl spr sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCsn   snl snr sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XS1n   spl g1  va   0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1p   spl g1b va   vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2n   spl g2  vref 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2p   spl g2b vref vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3n   snl g1  vb   0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3p   snl g1b vb   vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4n   snl g2  vref 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4p   snl g2b vref vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS5    spr g1e vicm 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6    spr g2  inp  0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS7    snr g1e vicm 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS8    snr g2  inn  0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors (two units of the sampling capacitor) and next-stage load
XCipa inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XClp   outp 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.control
* The SAR is an XSPICE device, and with one in the circuit ngspice cuts trtol
* from its default of 7 to 1 for the whole analog circuit. xtrtol keeps the
* default time-step control of the benches without XSPICE devices.
set xtrtol=7
save v(vdd) i(vdd) v(outp) v(outn) v(va) v(vb) v(inp) v(inn) v(vocm) v(vicm) v(clk) v(cal_en) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 2n 46.6u 0 2n
meas tran vsupply find v(vdd) at=2u
let half = vsupply/2
meas tran t_enable when v(cal_en)=$&half rise=1
meas tran t_done   when v(cal_done)=$&half rise=1
let t_cal_us = (t_done - t_enable)*1e6
meas tran b0 find v(trim0) at=42u
meas tran b1 find v(trim1) at=42u
meas tran b2 find v(trim2) at=42u
meas tran b3 find v(trim3) at=42u
meas tran b4 find v(trim4) at=42u
meas tran b5 find v(trim5) at=42u
let final_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
meas tran i_cal avg i(vdd) from=10u to=40u
meas tran i_int avg i(vdd) from=41.5u to=45.9u
let p_total_uw = -1e6*vsupply*i_cal
print t_cal_us final_code p_total_uw
let p_total_uw = -1e6*vsupply*i_int
print p_total_uw

* common modes at the first sample, which must already be in steady state
let vin_cm = (v(inp) + v(inn)) / 2 - v(vicm)
let vout_cm = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran vin_cm_v find vin_cm at=41.283u
meas tran vin_cm_before find vin_cm at=40.757u
meas tran vout_cm_v find vout_cm at=41.283u
let vicm_error_mv = vin_cm_v * 1000
let vicm_drift_mv = (vin_cm_v - vin_cm_before) * 1000
let vocm_error_mv = vout_cm_v * 1000
print vicm_error_mv vicm_drift_mv vocm_error_mv

* kick at the outputs in the 18 ns after the clk edges during integration,
* largest change of outp or outn and of their difference
let vod = v(outp) - v(outn)
meas tran t_fall when v(clk)=$&half fall=1 td=42u
meas tran t_rise when v(clk)=$&half rise=1 td=45u
let t_fall_end = t_fall + 18n
let t_rise_end = t_rise + 18n
meas tran pf   find v(outp) at=$&t_fall
meas tran nf   find v(outn) at=$&t_fall
meas tran df   find vod at=$&t_fall
meas tran pf_max max v(outp) from=$&t_fall to=$&t_fall_end
meas tran pf_min min v(outp) from=$&t_fall to=$&t_fall_end
meas tran nf_max max v(outn) from=$&t_fall to=$&t_fall_end
meas tran nf_min min v(outn) from=$&t_fall to=$&t_fall_end
meas tran df_max max vod from=$&t_fall to=$&t_fall_end
meas tran df_min min vod from=$&t_fall to=$&t_fall_end
meas tran pr   find v(outp) at=$&t_rise
meas tran nr   find v(outn) at=$&t_rise
meas tran dr   find vod at=$&t_rise
meas tran pr_max max v(outp) from=$&t_rise to=$&t_rise_end
meas tran pr_min min v(outp) from=$&t_rise to=$&t_rise_end
meas tran nr_max max v(outn) from=$&t_rise to=$&t_rise_end
meas tran nr_min min v(outn) from=$&t_rise to=$&t_rise_end
meas tran dr_max max vod from=$&t_rise to=$&t_rise_end
meas tran dr_min min vod from=$&t_rise to=$&t_rise_end
let kick_fall = max(max(pf_max - pf, pf - pf_min), max(nf_max - nf, nf - nf_min))
let kick_rise = max(max(pr_max - pr, pr - pr_min), max(nr_max - nr, nr - nr_min))
let kick_mv = 1000*max(kick_fall, kick_rise)
let kick_diff_mv = 1000*max(max(df_max - df, df - df_min), max(dr_max - dr, dr - dr_min))
print kick_mv kick_diff_mv

let vd = v(va) - v(vb)
set wr_singlescale
set wr_vecnames
linearize vod vd
wrdata system.dat vod vd
.endc
.end
