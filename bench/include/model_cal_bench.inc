* ==============================================================================
* model_cal_bench.inc -- calibration bench around the amplifier model
* ==============================================================================
* The including deck loads the compiled model, supplies the .model card
* luzora_amp, and defines three sources: voffset (offp to vicm, the offset in
* series with inp), vrst (rst_n) and ven (cal_en). sar_link.inc names $ROOT,
* which the including script must fill in.
.include sar_link.inc

.param vicm=0.15

* supplies and references
vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}

* calibration clock and comparator strobe
vclk   ck 0 pulse(0 {vdd} 1u 2n 2n 2.5u 5u)
rclk   ck clk 1k

* Breakpoints after each strobe, every 0.25 ns for 3 ns while the latch
* resolves and every 0.75 ns up to 12 ns while sar_clk closes the shorts and
* the code moves. With the loose tolerances of the calibration records one
* step can otherwise cross the evaluation, and the latch settles on the wrong
* side, or cross the closing of the shorts, where the model fails to converge.
vtick0 tick0 0 pulse(0 1 1u     0.25n 0.25n 0.25n 5u)
vtick1 tick1 0 pulse(0 1 1.001u 0.25n 0.25n 0.25n 5u)
vtick2 tick2 0 pulse(0 1 1.002u 0.25n 0.25n 0.25n 5u)
vtick3 tick3 0 pulse(0 1 1.003u 0.75n 0.75n 0.75n 5u)
vtick4 tick4 0 pulse(0 1 1.006u 0.75n 0.75n 0.75n 5u)
vtick5 tick5 0 pulse(0 1 1.009u 0.75n 0.75n 0.75n 5u)
rtick0 tick0 0 1meg
rtick1 tick1 0 1meg
rtick2 tick2 0 1meg
rtick3 tick3 0 1meg
rtick4 tick4 0 1meg
rtick5 tick5 0 1meg

* input shorts to vicm, with the bench's offset in series with inp
rinp   inp  offp 1k
rinn   inn  vicm 1k

* amplifier model and the macro's comparator
Namp   inp inn outp outn vocm vdd 0 zero trim5 trim4 trim3 trim2 trim1 trim0 luzora_amp
Xcmp   vdd 0 outp outn clk zero_en cmp sar_clk zero zero_b comparator

* integrating capacitors and next-stage load
XCipa  inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb  inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina  inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb  inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XClp   outp 0   sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0   sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
