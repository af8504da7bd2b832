* trim_span -- input-referred trim span, step and mid-scale carry of the offset DAC
* ==============================================================================
* trim_span.sp -- offset against trim code, macro on a DC loop
* ==============================================================================
.include include/macro_open.inc

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
.param vicm=0.15 vsh=0

vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}
iref   vdd  ibias 10u
rref   ibias 0 100meg

* ------------------------------------------------------------------------------
* Logic held, calibration off
* ------------------------------------------------------------------------------
vhi    hi 0 {vdd}
rph1   phi1 0 1k
rph2   phi2 hi 1k
rclk   clk 0 1k
rcal   cal 0 1k
rzen   zero_en 0 1k

vt0    st0 0 dc 0
vt1    st1 0 dc 0
vt2    st2 0 dc 0
vt3    st3 0 dc 0
vt4    st4 0 dc 0
vt5    st5 0 dc {vdd}
rt0    st0 trim0 1k
rt1    st1 trim1 1k
rt2    st2 trim2 1k
rt3    st3 trim3 1k
rt4    st4 trim4 1k
rt5    st5 trim5 1k

* ------------------------------------------------------------------------------
* Macro on a DC loop
* ------------------------------------------------------------------------------
* The macro itself rather than luzora_open, whose probes this bench does not
* need. The frozen CMFB battery reaches the macro's own cmc and icm nets.
Xdut vdd 0 ibias vocm vicm inp inn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmp sar_clk luzora

* The 10 G and 1 G paths close a loop of gain A/11, so the inputs settle at
* minus the offset.
rfp    outp inn  10g
rgn    inn  vicm 1g
rfn    outn inp  10g
rgp    inp  vicm 1g

* frozen CMFB charge, a battery of vocm - v(icm) at DC
rcmp   outp cmx  1g
rcmn   outn cmx  1g
vsh    cmx  xdut.cmc  {vsh}

.control
set num_threads=1
op
let shift = v(vocm) - v(xdut.icm)
alter vsh dc = $&shift

* codes 0, 31, 32 and 63, one operating point each (plots op2 to op5)

* code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
op
let vos_code0_mv = (v(inn) - v(inp)) * 1000
let high = v(vdd)

* code 31
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
alter vt4 dc = $&high
alter vt5 dc = 0
op
let vos_code31_mv = (v(inn) - v(inp)) * 1000
let high = v(vdd)

* code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&high
op
let vos_code32_mv = (v(inn) - v(inp)) * 1000
let high = v(vdd)

* code 63
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
alter vt4 dc = $&high
alter vt5 dc = $&high
op
let vos_code63_mv = (v(inn) - v(inp)) * 1000

* figures
let vos_code0_mv = op2.vos_code0_mv
let vos_code31_mv = op3.vos_code31_mv
let vos_code32_mv = op4.vos_code32_mv
let half_span_mv = abs(vos_code63_mv - vos_code0_mv) / 2
let step_mv = abs(vos_code63_mv - vos_code0_mv) / 63
let carry_step_mv = abs(vos_code32_mv - vos_code31_mv)
print vos_code0_mv vos_code31_mv vos_code32_mv vos_code63_mv
print half_span_mv step_mv carry_step_mv
.endc
.end
