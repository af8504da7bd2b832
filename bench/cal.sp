* cal -- wake-up offset calibration and the residual offset after trim
.include include/cal_bench.inc

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(cal_en) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 5n 56u 0 5n
meas tran vsupply find v(vdd) at=1u
let half = vsupply/2
let vid = v(inn) - v(inp)
meas tran t_enable when v(cal_en)=$&half rise=1
meas tran t_done   when v(cal_done)=$&half rise=1
meas tran vos_avg  avg vid from=54.42u to=55.998u
meas tran b0 find v(trim0) at=46u
meas tran b1 find v(trim1) at=46u
meas tran b2 find v(trim2) at=46u
meas tran b3 find v(trim3) at=46u
meas tran b4 find v(trim4) at=46u
meas tran b5 find v(trim5) at=46u
let final_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
let t_cal_us = (t_done - t_enable)*1e6
let vos_residual_mv = vos_avg*1000
print t_cal_us vos_residual_mv final_code

* trace for the datasheet
let vod = v(outp) - v(outn)
let code = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / vsupply
set wr_singlescale
set wr_vecnames
wrdata cal.dat vod code vid v(cal_done)
.endc
.end
