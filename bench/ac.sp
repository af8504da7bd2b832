* ac -- differential loop gain and open-loop gain of Luzora
.include include/macro_open.inc
.include include/loop_probe.inc

* antisymmetric probes
vzp    yp outp dc 0 ac 1
vzn    yn outn dc 0 ac 1 180
izp    0 outp dc 0 ac 0
izn    0 outn dc 0 ac 0 180

.control
op
let shift = v(vocm) - v(icm)
alter vsh dc = $&shift

* phi2 network, voltage then current injection
ac dec 20 0.1 1g
let a = (v(yp) - v(yn)) / (v(inpin) - v(inn))
let tv = -(v(yp) - v(yn)) / (v(outp) - v(outn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 0.1 1g
let iy = (i(vzp) - i(vzn)) / 2
let ti = -iy / (iy + 1)
let t2 = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* phi1 network: the sampling capacitors leave the inputs
alter rsgn = 1e15
alter rsgp = 1e15
ac dec 20 0.1 1g
let iy1 = (i(vzp) - i(vzn)) / 2
let ti1 = -iy1 / (iy1 + 1)
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @izp[acmag] = 0
alter @izn[acmag] = 0
ac dec 20 0.1 1g
let tv1 = -(v(yp) - v(yn)) / (v(outp) - v(outn))
let t1 = (tv1 * ac3.ti1 - 1) / (tv1 + ac3.ti1 + 2)

let a_re = real(ac1.a)
let a_im = imag(ac1.a)
let t2_re = real(ac2.t2)
let t2_im = imag(ac2.t2)
let t1_re = real(t1)
let t1_im = imag(t1)
let f = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata ac.dat f a_re a_im t2_re t2_im t1_re t1_im
.endc
.end
