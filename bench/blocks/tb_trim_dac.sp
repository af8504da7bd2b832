tb_trim_dac -- trim DAC codes 0 to 63 at n1 = 0.30 V and 0.20 V
* ==============================================================================
* tb_trim_dac.sp -- trim DAC transfer, linearity and load
* ==============================================================================
* The code counts up every 2 us, 0 to 63 with n1a and n1b at 0.30 V
* and again with both at 0.20 V. Currents are read 1.8 us into each code.
* cal then rises at code 0, which adds the half-step unit to n1a, and stays
* high through a supply restart.

.param tcode=2u tedge=2n vn1hi=0.30 vn1lo=0.20

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The supply falls to zero at 259 us and ramps back over 10 us, so the
* reference must restart from no current.
vdd      vdd  0    pwl(0 {vdd} 259u {vdd} 259.1u 0 262u 0 272u {vdd})
vss      vss  0    0

* DAC reference from the bias block, which takes the 10 uA bench current
iref     vdd  ibias 10u
XBIAS    vdd  vss  ibias vbp vbpc vbnc iout icm bias
vmidac   iout idac 0
Cwidac   idac 0    5f

* CMFB reference output held near its operating point
vicm     icm  0    0.6

* own supply for the DAC's inverters
vddlogic vddl 0    pwl(0 {vdd} 259u {vdd} 259.1u 0 262u 0 272u {vdd})

* ------------------------------------------------------------------------------
* Folding nodes
* ------------------------------------------------------------------------------
vn1a     n1a  0    dc {vn1hi} ac 1 pwl(0 {vn1hi} {64*tcode} {vn1hi} {64*tcode+tedge} {vn1lo})
vn1b     n1b  0    dc {vn1hi} pwl(0 {vn1hi} {64*tcode} {vn1hi} {64*tcode+tedge} {vn1lo})

* ------------------------------------------------------------------------------
* Code counter, 2 kohm source resistance
* ------------------------------------------------------------------------------
vb0      s0   0    pulse(0 {vdd} {1*tcode}  {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vb1      s1   0    pulse(0 {vdd} {2*tcode}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vb2      s2   0    pulse(0 {vdd} {4*tcode}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vb3      s3   0    pulse(0 {vdd} {8*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vb4      s4   0    pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vb5      s5   0    pulse(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
Rb0      s0   t0   2k
Rb1      s1   t1   2k
Rb2      s2   t2   2k
Rb3      s3   t3   2k
Rb4      s4   t4   2k
Rb5      s5   t5   2k

* cal high for 1 us after the second sweep, at code 0 with n1 at 0.20 V
vcal     scal 0    pwl(0 0 {128*tcode+1u} 0 {128*tcode+1u+tedge} {vdd})
Rcal     scal cal  2k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XDAC     vddl vss idac n1a n1b t0 t1 t2 t3 t4 t5 cal trim_dac

* Gear integration, because the trapezoidal rule leaves a ringing error of tens
* of nA on the source currents after each code edge.
.option method=gear

.control
set num_threads=1

* load on n1 at code 0, where every group hangs on n1a
* The 1 MHz reading also holds the units' gate coupling through idac, whose
* pole is near 1 MHz. The 10 MHz reading is the capacitance at the loop's
* crossover.
ac dec 1 1meg 10meg
let cap = abs(imag(i(vn1a))) / (2 * pi * real(frequency))
let cap_n1a_code0 = cap[0]
let cap_n1a_code0_10meg = cap[1]
print cap_n1a_code0 cap_n1a_code0_10meg

tran 20n 280u 0 50n
let ncode = 128
let ia = vector(ncode)
let ib = vector(ncode)
let k = 0
while k < ncode
  let tsample = (k + 0.9) * 2u
  let iasample = 1
  let ibsample = 1
  meas tran iasample find i(vn1a) at=$&tsample
  meas tran ibsample find i(vn1b) at=$&tsample
  if iasample = 1 | ibsample = 1
    echo "ERROR: no sample at code $&k"
    quit 1
  end
  let ia[k] = -iasample
  let ib[k] = -ibsample
  let k = k + 1
end
let idiff = ib - ia
let isum = ib + ia

* figures at n1 = 0.30 V
let iunit = (idiff[63] - idiff[0]) / 126
let idiff_code0 = idiff[0]
let idiff_code31 = idiff[31]
let idiff_code32 = idiff[32]
let idiff_code63 = idiff[63]
let isum_code0 = isum[0]
let isum_code63 = isum[63]
let isum_change_pct = 100 * (isum[63] - isum[0]) / isum[0]
let dnl_worst = 0
let k = 0
while k < 63
  let dnl = abs((idiff[k + 1] - idiff[k]) / (2 * iunit) - 1)
  if dnl > dnl_worst
    let dnl_worst = dnl
  end
  let k = k + 1
end
print iunit idiff_code0 idiff_code31 idiff_code32 idiff_code63
print isum_code0 isum_code63 isum_change_pct dnl_worst

* figures at n1 = 0.20 V
let iunit_020 = (idiff[127] - idiff[64]) / 126
let idiff_code0_020 = idiff[64]
let idiff_code31_020 = idiff[95]
let idiff_code32_020 = idiff[96]
let idiff_code63_020 = idiff[127]
let isum_code0_020 = isum[64]
let isum_code63_020 = isum[127]
let isum_change_pct_020 = 100 * (isum[127] - isum[64]) / isum[64]
let isum_drop_pct_020 = 100 * (isum[64] - isum[0]) / isum[0]
let dnl_worst_020 = 0
let k = 64
while k < 127
  let dnl = abs((idiff[k + 1] - idiff[k]) / (2 * iunit_020) - 1)
  if dnl > dnl_worst_020
    let dnl_worst_020 = dnl
  end
  let k = k + 1
end
print iunit_020 idiff_code0_020 idiff_code31_020 idiff_code32_020 idiff_code63_020
print isum_code0_020 isum_code63_020 isum_change_pct_020 isum_drop_pct_020 dnl_worst_020

* half-step unit, against half a code step
meas tran ia_calhigh find i(vn1a) at=257.8u
meas tran ia_callow find i(vn1a) at=256.9u
let ical = ia_callow - ia_calhigh
let ical_ratio = ical / iunit_020
print ical ical_ratio

* restart after the supply ramp, the sum of both sides against that before
meas tran ia_restart find i(vn1a) at=279.8u
meas tran ib_restart find i(vn1b) at=279.8u
meas tran ib_calhigh find i(vn1b) at=257.8u
let isum_restart_pct = 100 * ((ia_restart + ib_restart) / (ia_calhigh + ib_calhigh) - 1)
print isum_restart_pct

* draw of the DAC (reference, units and inverters)
meas tran iref_in avg i(vmidac) from=65u to=65.5u
meas tran idd_logic avg i(vddlogic) from=65u to=65.5u
let idac_total = iref_in + isum[32] - idd_logic
print iref_in idd_logic idac_total
.endc
.end
