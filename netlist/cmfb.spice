* ==============================================================================
* cmfb.spice -- switched-capacitor CMFB with current into N3
* ==============================================================================

.subckt cmfb vdd vss outp outn vocm icm n3a n3b phi1 phi2 cmc

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
XI1n   p1b  phi1 vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter
XI1p   p1b  phi1 vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2n   p1   p1b  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2p   p1   p1b  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3n   p2b  phi2 vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3p   p2b  phi2 vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI4n   p2   p2b  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4p   p2   p2b  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Reference and sense capacitors
* ------------------------------------------------------------------------------
XMR    icm icm vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ 1 uA diode, one fifth of the CMFB device
XCcp   cmc  outp sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66  $ Cc 0.15 pF, a small share of the 2 pF load
XCcn   cmc  outn sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66  $ Cc 0.15 pF
XCrp   crpt crpb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5  $ Cr 0.15 pF, Cr/Cc of 1 for start-up within 4 us at ff_cold
XCrn   crnt crnb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5  $ Cr 0.15 pF

* ------------------------------------------------------------------------------
* Refresh switches, phi1
* ------------------------------------------------------------------------------
* Transmission gates with minimum-length devices. At ss_cold neither half conducts
* well at vdd/2 (the PMOS threshold with body effect is near 1.06 V), so the NMOS
* is wide enough to refresh Cr within a phase on its own.
XS1n   crpt p1   vocm vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ wide NMOS: at ss_cold it alone conducts at vdd/2, 0.15 pF in a 250 ns phase
XS1p   crpt p1b  vocm vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS2n   crpb p1   icm vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS2p   crpb p1b  icm vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS3n   crnt p1   vocm vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS3p   crnt p1b  vocm vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS4n   crnb p1   icm vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS4p   crnb p1b  icm vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Transfer switches, phi2
* ------------------------------------------------------------------------------
XS5n   crpt p2   outp vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ same size as the refresh side
XS5p   crpt p2b  outp vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS6n   crpb p2   cmc  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS6p   crpb p2b  cmc  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS7n   crnt p2   outn vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS7p   crnt p2b  outn vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS8n   crnb p2   cmc  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
XS8p   crnb p2b  cmc  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Control current into N3
* ------------------------------------------------------------------------------
* A rising output common mode raises cmc, adds current at N3 and so raises N2,
* which turns the class-AB stage down: the loop's one inversion.
XMC1   pd   cmc  vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ five copies of the reference, 5 uA
XMC2   pd   cmc  vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3   pd   cmc  vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4   pd   cmc  vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC5   pd   cmc  vss  vss  sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD   pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=7.33 nf=1 ad=2.126 as=2.126 pd=15.24 ps=15.24 $ 5 uA at the density of the bias PMOS unit
XMPA   n3a  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=12.9  nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38     $ 8.8 uA into N3a, the fold balance's share with the DAC counted
XMPB   n3b  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=12.9  nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38     $ 8.8 uA into N3b

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwcmc  cmc  vss 5f
Cwpd   pd   vss 5f

.ends cmfb
