* ==============================================================================
* calsw.spice -- input, output and N2 calibration shorts
* ==============================================================================

.subckt calsw vdd vss inp inn vicm outp outn n2a n2b cal zero

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------
XCIN   cal_b  cal    vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter, minimum size
XCIP   cal_b  cal    vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ input inverter, minimum size
XCON   cal_on cal_b  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drives 2 fF of switch gate
XCOP   cal_on cal_b  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives 2 fF of switch gate
XZIN   zero_b zero   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives 15 fF of PMOS gates in a few ns
XZIP   zero_b zero   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives 15 fF of PMOS gates in a few ns
XZON   zero_on zero_b vss vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives 30 fF of NMOS gates in a few ns
XZOP   zero_on zero_b vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives 30 fF of NMOS gates in a few ns

* ------------------------------------------------------------------------------
* Input shorts to vicm
* ------------------------------------------------------------------------------
XSIP   inp    cal_on vicm vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1 kohm at 0.15 V, 1 pF settles in a few ns
XSIN   inn    cal_on vicm vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1 kohm at 0.15 V, 1 pF settles in a few ns

* ------------------------------------------------------------------------------
* Output short
* ------------------------------------------------------------------------------
* The NMOS carries the short near mid-rail. At ss_cold and 1.62 V a minimum-length
* pfet_01v8 with its well at vdd shows |Vth| near 1 V and is 80 times weaker.
XSON   outp   zero_on outn vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10 kohm with the PMOS at 0.81 V ss_cold, 3 fC at opening
XSOP   outp   zero_b outn vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ upper half of the swing, cancels the NMOS overlap charge

* ------------------------------------------------------------------------------
* N2 short
* ------------------------------------------------------------------------------
XSNN   n2a    zero_on n2b vss  sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 9 kohm at 0.75 V ss_cold, L=0.5 for low leakage on the gain node
XSNP   n2a    zero_b n2b vdd   sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ helps at tt and ff only, kept small for leakage

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwcb   cal_b   vss 1f
Cwco   cal_on  vss 3f
Cwzb   zero_b  vss 3f
Cwzo   zero_on vss 3f

.ends calsw
