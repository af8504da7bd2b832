* noise -- input-referred voltage noise of Luzora in its transfer phase
.include include/macro_open.inc

.param vicm=0.15 vsh=0

* ngspice has no periodic noise analysis. This .noise run is an estimate of the
* amplifier alone around one frozen phase (phi2), not of the switched integrator.
.options sparse

* supplies and references
vdd    vdd  0 {vdd}
vocm   vocm 0 {vdd/2}
vcm    vicm 0 {vicm}
iref   0 ibias 10u
rref   ibias 0 100meg

* logic held: phi2 high, code at mid-scale, calibration off
vhi    hi 0 {vdd}
rph1   phi1 0 1k
rph2   phi2 hi 1k
rclk   clk 0 1k
rt0    trim0 0 1k
rt1    trim1 0 1k
rt2    trim2 0 1k
rt3    trim3 0 1k
rt4    trim4 0 1k
rt5    trim5 hi 1k
rcal   cal 0 1k
rzen   zero_en 0 1k

Xdut vdd 0 ibias vocm vicm inp inn yp yn outp outn phi1 phi2 clk
+ trim0 trim1 trim2 trim3 trim4 trim5 cal zero_en cmc icm luzora_open

* core outputs closed onto the network
vzp    yp outp dc 0
vzn    yn outn dc 0

* noise input, between the network and the inp pin
vnin   np inp dc 0 ac 1

* integrating, sampling and load capacitors as in the loop-gain benches
XCipa inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina np outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb np outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCsp   inn  sgn  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCsn   np   sgp  sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
rsgn   sgn  0 1
rsgp   sgp  0 1
XClp   outp 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* DC paths of the switches' resets
rfp    outp inn  10g
rgn    inn  vicm 1g
rfn    outn np   10g
rgp    np   vicm 1g

* Frozen CMFB battery. 1 G rather than 1 T, because about 1 pA of junction
* leakage leaves cmc and would drop 0.4 V across 1 T.
rcmp   outp cmx  1g
rcmn   outn cmx  1g
vsh    cmx  cmc  {vsh}

.control
op
let shift = v(vocm) - v(icm)
alter vsh dc = $&shift

noise v(outp, outn) vnin dec 20 10k 10meg

* Points fall exactly on 100 kHz (20) and 1 MHz (40). A grid that misses them
* prints no figure, so the run fails instead of reading a neighbour.
let f100k = noise1.frequency[20]
let f1meg = noise1.frequency[40]
if abs(f1meg / 1e6 - 1) < 1e-6
  let vn_1mhz_nv = noise1.inoise_spectrum[40] * 1e9
  print vn_1mhz_nv
end
if abs(f100k / 1e5 - 1) < 1e-6
  let vn_100khz_nv = noise1.inoise_spectrum[20] * 1e9
  print vn_100khz_nv
end
.endc
.end
