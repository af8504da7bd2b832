* cal -- wake-up calibration, residual offset after trim, and offset with the code held at the other end of the temperature range
* ==============================================================================
* cal.sp -- calibration at the corner, then the held code read at the far temperature
* ==============================================================================
.include include/cal_bench.inc

* ------------------------------------------------------------------------------
* Code hold
* ------------------------------------------------------------------------------
* While hold is 0 the SAR drives the macro. For the read at the other
* temperature, hold is 1 and each logic input sits on its own source through
* 1 ohm, against the SAR's 1 k, so the code found at the corner stays and cal
* and zero_en stay low. The read runs at the other end of -40 and 105 C
* (105 C after a calibration at 27 C).
.param hold=0
.param h0=0 h1=0 h2=0 h3=0 h4=0 h5=0
.param rhold={hold > 0.5 ? 1 : 1e12}

vh0    hs0 0 {h0}
vh1    hs1 0 {h1}
vh2    hs2 0 {h2}
vh3    hs3 0 {h3}
vh4    hs4 0 {h4}
vh5    hs5 0 {h5}
rh0    hs0 trim0   {rhold}
rh1    hs1 trim1   {rhold}
rh2    hs2 trim2   {rhold}
rh3    hs3 trim3   {rhold}
rh4    hs4 trim4   {rhold}
rh5    hs5 trim5   {rhold}
rhcal  cal     0   {rhold}
rhzen  zero_en 0   {rhold}

* the simulator's temperature as a voltage
btemp  tnow  0 v=temper
rtemp  tnow  0 1meg

.control
* The SAR is an XSPICE device, and with one in the circuit ngspice cuts trtol
* from its default of 7 to 1 for the whole analog circuit. xtrtol keeps the
* default time-step control of the benches without XSPICE devices; reltol stays
* at the project's 1e-4.
set xtrtol=7
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(cal_en) v(cal_done) v(tnow)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* ------------------------------------------------------------------------------
* Calibration at the corner
* ------------------------------------------------------------------------------
tran 20n 56u 0 20n
meas tran vsupply find v(vdd) at=1u
meas tran temp_cal find v(tnow) at=1u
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

* ------------------------------------------------------------------------------
* Read at the other temperature
* ------------------------------------------------------------------------------
let temp_read = 105
if temp_cal > 32.5
  let temp_read = -40
end
let level0 = (b0 gt half)*vsupply
let level1 = (b1 gt half)*vsupply
let level2 = (b2 gt half)*vsupply
let level3 = (b3 gt half)*vsupply
let level4 = (b4 gt half)*vsupply
let level5 = (b5 gt half)*vsupply

* Vectors stay in the plot of the first run, so the figures move in variables.
set half_value = $&half
set code_value = $&final_code
set temp_read_value = $&temp_read
alterparam hold=1
alterparam tmeas=1e-6
alterparam h0=$&level0
alterparam h1=$&level1
alterparam h2=$&level2
alterparam h3=$&level3
alterparam h4=$&level4
alterparam h5=$&level5
reset
option temp=$temp_read_value

* The feedback closes at 1 us and the read starts 7.4 us later, as after the
* closing at 47 us above.
tran 20n 10u 0 20n
let half = $half_value
let final_code = $code_value
let temp_read = $temp_read_value
let vid = v(inn) - v(inp)
meas tran temp_check find v(tnow) at=1u
meas tran c0 find v(trim0) at=8u
meas tran c1 find v(trim1) at=8u
meas tran c2 find v(trim2) at=8u
meas tran c3 find v(trim3) at=8u
meas tran c4 find v(trim4) at=8u
meas tran c5 find v(trim5) at=8u
meas tran vos_read avg vid from=8.42u to=9.998u
let read_code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half) + 16*(c4 gt half) + 32*(c5 gt half)
if read_code ne final_code
  echo "ERROR: the held code $&read_code differs from the calibrated code $&final_code"
  quit 1
end
if abs(temp_check - temp_read) > 0.5
  echo "ERROR: the read ran at $&temp_check C, not at $&temp_read C"
  quit 1
end
let vos_drift_mv = vos_read*1000
print temp_read vos_drift_mv
.endc
.end
