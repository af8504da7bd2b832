* settle -- integrator transfer of a 0.5 V differential output step
.include include/settle_step.inc

.control
save v(outp) v(outn) v(inp) v(inn) v(vocm) v(vicm)
tran 0.5n 20.985u 19.4u 0.5n

* common modes just before the transfer phase that carries the step
let vin_cm = (v(inp) + v(inn)) / 2 - v(vicm)
let vout_cm = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran vin_cm_v find vin_cm at=20.5u
meas tran vin_cm_before find vin_cm at=19.5u
meas tran vout_cm_v find vout_cm at=20.5u
let vicm_error_mv = vin_cm_v * 1000
let vicm_drift_mv = (vin_cm_v - vin_cm_before) * 1000
let vocm_error_mv = vout_cm_v * 1000
print vicm_error_mv vicm_drift_mv vocm_error_mv

let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod
.endc
.end
