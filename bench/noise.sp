* noise -- input-referred voltage noise of Luzora in its transfer phase
.include include/macro_open.inc
.include include/loop_probe.inc

* ngspice has no periodic noise analysis. This .noise run is an estimate of the
* amplifier alone around one frozen phase (phi2), not of the switched integrator.
.options sparse

* core outputs closed onto the network
vzp    yp outp dc 0
vzn    yn outn dc 0

.control
op
let shift = v(vocm) - v(icm)
alter vsh dc = $&shift
alter @vnin[acmag] = 1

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
