* cmloop -- common-mode loop gain through the frozen CMFB
.include include/macro_open.inc
.include include/loop_probe.inc

* symmetric probes
vzp    yp outp dc 0 ac 1
vzn    yn outn dc 0 ac 1
izp    0 outp dc 0 ac 0
izn    0 outn dc 0 ac 0

.control
op
let shift = v(vocm) - v(icm)
alter vsh dc = $&shift
ac dec 20 1k 1g
let tv = -(v(yp) + v(yn)) / (v(outp) + v(outn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 1k 1g
let iy = (i(vzp) + i(vzn)) / 2
let ti = -iy / (iy + 1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
let f = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata cmloop.dat f t_re t_im
.endc
.end
