* offset -- input-referred offset at the mid-scale trim code
.include include/macro_open.inc
.include include/loop_probe.inc

* core outputs closed onto the network
vzp    yp outp dc 0
vzn    yn outn dc 0

.control
* frozen CMFB battery
op
let shift = v(vocm) - v(icm)
alter vsh dc = $&shift
op

* The 10 G and 1 G paths close a loop of gain A/11, so the inputs settle at minus
* the offset, with the output A (v(inp) - v(inn) + vos).
let vos_mv = (v(inn) - v(inpin)) * 1000
let vcm_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1000
print vos_mv
echo offset: output common mode $&vcm_mv mV from vocm
.endc
.end
