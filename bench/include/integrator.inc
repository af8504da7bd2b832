* ==============================================================================
* integrator.inc -- sampling and integrating network around the macro
* ==============================================================================
* Needs nodes p1 and p2 (switch gates), va and vb (signal), vicm, and the
* macro's inp, inn, outp and outn.

* sampling capacitors and their switches
XCsp   spl spr sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCsn   snl snr sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XS1    spl p1 va   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2    spl p2 vb   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3    snl p1 vb   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4    snl p2 va   0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5    spr p1 vicm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6    spr p2 inp  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS7    snr p1 vicm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS8    snr p2 inn  0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors (two units of the sampling capacitor) and next-stage load
XCipa inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCipb inp outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCina inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCinb inn outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XClp   outp 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCln   outn 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
