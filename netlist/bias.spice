* ==============================================================================
* bias.spice -- high-swing cascode bias from the bench current
* ==============================================================================
* Reference densities follow design/size_core.py, so each replica matches its copy

.subckt bias vdd vss ibias vbp vbpc vbnc idac icm

* The unit references carry the diffusion stress of the core's drawn units, so
* that the mirror ratios hold in the extracted core. Each is to be drawn as an
* inner finger of a strip with dummies, like the units it mirrors (sinks SA and
* SB of 17.5 um, PMOS units 5.3 um, as the stress term of each group averages).

* ------------------------------------------------------------------------------
* NMOS reference, 10 uA from ibias
* ------------------------------------------------------------------------------
* The ibias pin is also vbn, the gate of every NMOS sink.
* The sink replica takes its gate from the cascode drain, so its Vds equals N1.
XMB1a  nb1  ibias vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26 sa=17.5 sb=17.5   $ two sink units, 10 uA
XMB1b  nb1  ibias vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26 sa=17.5 sb=17.5
XMB1c  ibias vbnc nb1  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=1.165 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91   $ M2 density, 10 uA

* ------------------------------------------------------------------------------
* PMOS reference, 5 uA
* ------------------------------------------------------------------------------
XMB2   nb2  ibias vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26 sa=17.5 sb=17.5   $ one sink unit, 5 uA; a single unit tracks the sinks over the corners
XMB2c  vbp  vbnc nb2  vss  sky130_fd_pr__nfet_01v8 L=0.5 W=0.58  nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74   $ cascode at M2 density
XMP1   np1  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3  $ source density, 5 uA at gm/ID 12
XMP1c  vbp  vbpc np1  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=5.8   nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18  $ M3 density, so np1 sits at N3

* ------------------------------------------------------------------------------
* Cascode gate vbnc
* ------------------------------------------------------------------------------
XMP2   vbnc vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=1.83  nf=1 ad=0.5307 as=0.5307 pd=4.24  ps=4.24   $ quarter of a source unit, 1.25 uA, to save power
XMBD   vbnc vbnc vss  vss  sky130_fd_pr__nfet_01v8 L=16  W=0.85  nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28   $ 1.25 uA, L set by simulation for sink margin over Vdsat at ss_cold

* start-up
* With vbnc at 0 V no branch conducts and ibias rises toward vdd. This device then
* lifts vbnc. In operation its gate (vbn) sits below its source (vbnc), so it is off.
XMSU   vdd  ibias vbnc vss sky130_fd_pr__nfet_01v8 L=1   W=0.42  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum width, off once biased

* ------------------------------------------------------------------------------
* Cascode gate vbpc
* ------------------------------------------------------------------------------
XMB3a  nb3a ibias vss  vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26   $ four sink units in series, 1.25 uA
XMB3b  nb3b ibias nb3a vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMB3d  nb3c ibias nb3b vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMB3e  nb3  ibias nb3c vss  sky130_fd_pr__nfet_01v8 L=4   W=2.84  nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26
XMB3c  vbpc vbnc nb3  vss  sky130_fd_pr__nfet_01v8 L=2   W=0.58  nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74   $ cascode at M2 density, a quarter of the W/L
XMPD   vbpc vbpc vdd  vdd  sky130_fd_pr__pfet_01v8 L=8   W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1.25 uA, L set by simulation for source margin over Vdsat at ss_cold

* ------------------------------------------------------------------------------
* Current outputs
* ------------------------------------------------------------------------------
XMPI1  idac vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3  $ one tail unit, 5 uA, the tail of the DAC's offset pair; no cascode, like the core's tail
* Five source units in series make the CMFB reference, a W/5L copy of the unit
* whose ratio holds over process and temperature. A single narrow device drifted
* from 1.05 to 1.23 uA over the corners with the narrow-width effect.
XMPS1  ns1  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3  $ 1 uA to the CMFB reference
XMPS2  ns2  vbp  ns1  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3
XMPS3  ns3  vbp  ns2  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3
XMPS4  ns4  vbp  ns3  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3
XMPS5  ni2  vbp  ns4  vdd  sky130_fd_pr__pfet_01v8 L=1   W=7.33  nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 sa=5.3 sb=5.3
XMPI2c icm  vbpc ni2  vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=0.58  nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74   $ cascode at M3 density

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwvbn  ibias vss 20f
Cwvbnc vbnc vss 20f
Cwvbp  vbp  vss 20f
Cwvbpc vbpc vss 20f

.ends bias
