tb_calsw -- calibration switch resistance, equalising, injection and leakage
* ==============================================================================
* tb_calsw.sp -- calibration shorts on resistance and settling
* ==============================================================================
* Copy A holds every switch closed and measures on resistance with 5 mV across.
* Copy B releases 1 pF outputs 0.5 V apart and 5 pF N2 nodes 0.35 V apart,
* then opens again. Copy C holds every switch open for leakage.

.param vicm=0.15 vout={vdd/2} tedge=2n

vdd      vdd  0    {vdd}
vss      vss  0    0
vvicm    vicm 0    {vicm}

* ------------------------------------------------------------------------------
* Copy A, closed, 5 mV across each switch
* ------------------------------------------------------------------------------
vacal    acal_s 0  {vdd}
vazero   azer_s 0  {vdd}
Racal    acal_s acal 2k
Razero   azer_s azer 2k
vainp    ainp 0    {vicm+0.005}
vainn    ainn 0    {vicm+0.005}
vaoutp   aop  0    {vout+0.005}
vaoutn   aon  0    {vout-0.005}
van2a    an2a 0    0.455
van2b    an2b 0    0.445
XA       vdd vss ainp ainn vicm aop aon an2a an2b acal azer calsw

* ------------------------------------------------------------------------------
* Copy B, shorts close at 20 ns and open at 600 ns
* ------------------------------------------------------------------------------
vbcal    bcal_s 0  pulse(0 {vdd} 20n {tedge} {tedge} 580n 2u)
Rbcal    bcal_s bcal 2k
Rbzero   bcal_s bzer 2k
Cbinp    binp 0    1p
Cbinn    binn 0    1p
Cboutp   bop  0    1p
Cboutn   bon  0    1p
Cbn2a    bn2a 0    5p
Cbn2b    bn2b 0    5p
XB       vdd vss binp binn vicm bop bon bn2a bn2b bcal bzer calsw
.ic v(bop)={vout+0.25} v(bon)={vout-0.25} v(bn2a)=0.75 v(bn2b)=0.40 v(binp)=0.25 v(binn)=0.05

* ------------------------------------------------------------------------------
* Copy C, open, worst voltage across each switch
* ------------------------------------------------------------------------------
vccal    ccal_s 0  0
Rccal    ccal_s ccal 2k
Rczero   ccal_s czer 2k
vcinp    cinp 0    {vicm+0.1}
vcinn    cinn 0    {vicm-0.1}
vcoutp   cop  0    {vout+0.25}
vcoutn   con  0    {vout-0.25}
vcn2a    cn2a 0    0.75
vcn2b    cn2b 0    0.40
XC       vdd vss cinp cinn vicm cop con cn2a cn2b ccal czer calsw

.option method=gear

.control
set num_threads=1

* on resistance
op
let ron_input = 0.005 / abs(i(vainp))
let ron_output = 0.01 / abs(i(vaoutp))
let ron_n2_045 = 0.01 / abs(i(van2a))
print ron_input ron_output ron_n2_045
alter van2a dc=0.705
alter van2b dc=0.695
op
let ron_n2_070 = 0.01 / abs(i(van2a))
print ron_n2_070
let leak_output = abs(i(vcoutp))
let leak_n2 = abs(i(vcn2a))
let leak_input = abs(i(vcinp))
print leak_output leak_n2 leak_input

* equalising and injection
tran 0.2n 900n 0 1n uic
meas tran tclose when v(bzer)=0.5*vdd rise=1
let dout = v(bop) - v(bon)
let dn2 = v(bn2a) - v(bn2b)
meas tran tout when dout=0.005 fall=1
meas tran tn2 when dn2=0.0035 fall=1
meas tran tinp when v(binp)=0.151 fall=1
let t_equalise_out = tout - tclose
let t_equalise_n2 = tn2 - tclose
let t_settle_input = tinp - tclose
print t_equalise_out t_equalise_n2 t_settle_input
meas tran vop_closed find v(bop) at=590n
meas tran vop_open find v(bop) at=800n
meas tran von_open find v(bon) at=800n
meas tran vinp_closed find v(binp) at=590n
meas tran vinp_open find v(binp) at=800n
let q_inject_out = 1p * (vop_open - vop_closed)
let q_inject_out_diff = 1p * (vop_open - von_open)
let q_inject_input = 1p * (vinp_open - vinp_closed)
print q_inject_out q_inject_out_diff q_inject_input

* off leakage at 105 C
option temp=105
op
let leak_output_105c = abs(i(vcoutp))
let leak_n2_105c = abs(i(vcn2a))
let leak_input_105c = abs(i(vcinp))
print leak_output_105c leak_n2_105c leak_input_105c
.endc
.end
