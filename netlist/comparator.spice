* ==============================================================================
* comparator.spice -- StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator vdd vss inp inn clk zero_en cmp sar_clk zero zero_b

* ------------------------------------------------------------------------------
* Clock and enable inputs
* ------------------------------------------------------------------------------
XMI1N  clk_b        clk        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input inverter, drives the strobe NAND and the clock chain
XMI1P  clk_b        clk        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ input inverter, drives the strobe NAND and the clock chain
XMI2N  clk_i        clk_b      vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ only logic gates on clk_i, minimum size
XMI2P  clk_i        clk_b      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ only logic gates on clk_i, minimum size
XMI5N  clk_d        clk_i      vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ latch clock, one stage behind clk_i
XMI5P  clk_d        clk_i      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ latch clock, one stage behind clk_i
XMI6N  clk_dd       clk_d      vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ latch clock, minimum size
XMI6P  clk_dd       clk_d      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ latch clock, minimum size
XMI3N  zero_en_b    zero_en    vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ input inverter, minimum size
XMI3P  zero_en_b    zero_en    vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ input inverter, minimum size
XMI4N  zero_en_i    zero_en_b  vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ restores polarity, minimum size
XMI4P  zero_en_i    zero_en_b  vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ restores polarity, minimum size

* ------------------------------------------------------------------------------
* Enable latches
* ------------------------------------------------------------------------------
* zero_en changes a few ns after sar_clk rises, so always while clk is high.
* The strobe's enable is taken while clk is high and held while it is low, so
* the strobe that made the last decision is never released: the StrongARM stays
* resolved and static after calibration. A precharge there would kick the
* integrator, because the tail node follows the higher of two unequal inputs.
XME1N  strobe_en    clk_i      zero_en_i    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ pass gate, minimum size
XME1P  strobe_en    clk_b      zero_en_i    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ pass gate, minimum size
XME2N  strobe_off   strobe_en  vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ latch inverter, minimum size
XME2P  strobe_off   strobe_en  vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ latch inverter, minimum size
XME3N  strobe_en    strobe_off strobe_h1    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ hold inverter, minimum size
XME4N  strobe_h1    clk_b      vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ hold inverter, minimum size
XME3P  strobe_en    strobe_off strobe_h2    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ hold inverter, minimum size
XME4P  strobe_h2    clk_i      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ hold inverter, minimum size

* sar_clk waits for ready only while ready_en is high. ready_en is taken while
* clk is low and held while it is high, so it changes only while sar_clk is
* low. The latch opens one stage after clk_i has fallen.
XML1N  ready_en     clk_d      zero_en_i    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ pass gate, minimum size
XML1P  ready_en     clk_dd     zero_en_i    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ pass gate, minimum size
XML2N  ready_en_b   ready_en   vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ latch inverter, minimum size
XML2P  ready_en_b   ready_en   vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ latch inverter, minimum size
XML3N  ready_en     ready_en_b ready_h1     vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ hold inverter, minimum size
XML4N  ready_h1     clk_dd     vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ hold inverter, minimum size
XML3P  ready_en     ready_en_b ready_h2     vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ hold inverter, minimum size
XML4P  ready_h2     clk_d      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ hold inverter, minimum size

* ------------------------------------------------------------------------------
* Gated strobe
* ------------------------------------------------------------------------------
XMS1P  strobe       clk_b      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND pull-up, starts the evaluation on tail and precharge gates
XMS2P  strobe       strobe_en  vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ NAND pull-up, only holds the strobe while disabled
XMS1N  strobe       clk_b      strobe_s1    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND series pull-down, two 2 um act as 1 um for the precharge
XMS2N  strobe_s1    strobe_en  vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND series pull-down, two 2 um act as 1 um for the precharge

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
XM1    x_p          inp        tail         vss  sky130_fd_pr__nfet_01v8 L=0.5  W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 2 um2 of offset area, small Cgd keeps kickback low
XM2    x_n          inn        tail         vss  sky130_fd_pr__nfet_01v8 L=0.5  W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 2 um2 of offset area, small Cgd keeps kickback low
XM3    l_p          l_n        x_p          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum L for fast regeneration, offset divided by the pair gain
XM4    l_n          l_p        x_n          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum L for fast regeneration, offset divided by the pair gain
XM5    l_p          l_n        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum L for fast regeneration, restores the losing side
XM6    l_n          l_p        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ minimum L for fast regeneration, restores the losing side
XM7    tail         strobe     vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ tail switch, resolves 1 mV in about 1 ns at tt
XM8    l_p          strobe     vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ precharge, 2.5 us half period needs no strength
XM9    l_n          strobe     vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ precharge, 2.5 us half period needs no strength
XM10   x_p          strobe     vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ precharge of the pair drains erases the last decision
XM11   x_n          strobe     vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ precharge of the pair drains erases the last decision

* ------------------------------------------------------------------------------
* Decision detectors
* ------------------------------------------------------------------------------
* The detectors switch well below mid-supply. Both latch nodes dip to about
* 1 V together early in the evaluation, and only the winning side may fire.
XM12N  r_p          l_p        vss          vss  sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long NMOS lowers the switching point
XM12P  r_p          l_p        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ wide PMOS lowers the switching point
XM13N  r_n          l_n        vss          vss  sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long NMOS lowers the switching point
XM13P  r_n          l_n        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ wide PMOS lowers the switching point

* ------------------------------------------------------------------------------
* SR latch holding cmp
* ------------------------------------------------------------------------------
XM14N  q            r_n        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR pull-down, minimum size
XM15N  q            q_b        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR pull-down, minimum size
XM14P  q_s1         q_b        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ NOR series pull-up, about twice the NMOS
XM15P  q            r_n        q_s1         vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ NOR series pull-up, about twice the NMOS
XM16N  q_b          r_p        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR pull-down, minimum size
XM17N  q_b          q          vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR pull-down, minimum size
XM16P  q_b_s1       q          vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ NOR series pull-up, about twice the NMOS
XM17P  q_b          r_p        q_b_s1       vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ NOR series pull-up, about twice the NMOS
XM18N  cmp          q_b        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ output driver, isolates the latch from the line
XM18P  cmp          q_b        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ output driver, isolates the latch from the line

* ------------------------------------------------------------------------------
* sar_clk and zero drivers
* ------------------------------------------------------------------------------
* ready rises only once cmp itself agrees with the side that fired, and three
* more stages (two of them long) delay it, so sar_clk cannot lead cmp even
* when the decision flips at the slow corner. Outside calibration sar_clk
* follows clk, because the SAR needs its edges in IDLE to see cal_en.
XM30N  cmp_b        cmp        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ senses the output line for completion
XM30P  cmp_b        cmp        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ senses the output line for completion
XM19N  ready_b      r_p        ready_s1     vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ AOI22 pull-down, series pair
XM20N  ready_s1     cmp        vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ AOI22 pull-down, series pair
XM21N  ready_b      r_n        ready_s2     vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ AOI22 pull-down, series pair
XM22N  ready_s2     cmp_b      vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ AOI22 pull-down, series pair
XM19P  ready_s3     r_p        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ AOI22 pull-up, two in series
XM20P  ready_s3     cmp        vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ AOI22 pull-up, two in series
XM21P  ready_b      r_n        ready_s3     vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ AOI22 pull-up, two in series
XM22P  ready_b      cmp_b      ready_s3     vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ AOI22 pull-up, two in series
XM23N  delay_1      ready_b    vss          vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L, delay stage for the sar_clk margin
XM23P  delay_1      ready_b    vdd          vdd  sky130_fd_pr__pfet_01v8 L=1    W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ long L, delay stage for the sar_clk margin
XM31N  delay_2      delay_1    vss          vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L, delay stage for the sar_clk margin
XM31P  delay_2      delay_1    vdd          vdd  sky130_fd_pr__pfet_01v8 L=1    W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ long L, delay stage for the sar_clk margin
XM32N  ready        delay_2    vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ restores a sharp edge
XM32P  ready        delay_2    vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ restores a sharp edge
XM24N  sar_clk_b    ready      sar_clk_s1   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ OAI21 pull-down, ready branch
XM33N  sar_clk_b    ready_en_b sar_clk_s1   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ OAI21 pull-down, lets clk through while the strobe is held
XM25N  sar_clk_s1   clk_i      vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ OAI21 pull-down, series clock device
XM24P  sar_clk_s2   ready      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ OAI21 pull-up, two in series act as one 0.84 um device
XM33P  sar_clk_b    ready_en_b sar_clk_s2   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ OAI21 pull-up, two in series act as one 0.84 um device
XM25P  sar_clk_b    clk_i      vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ OAI21 pull-up, ends sar_clk with clk
XM26N  sar_clk      sar_clk_b  vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ output driver for the SAR clock line
XM26P  sar_clk      sar_clk_b  vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ output driver for the SAR clock line
XM27N  zero_b       zero_en_i  zero_s1      vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND pull-down, drives the PMOS short gates
XM28N  zero_s1      sar_clk    vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND pull-down, drives the PMOS short gates
XM27P  zero_b       zero_en_i  vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND pull-up, drives the PMOS short gates
XM28P  zero_b       sar_clk    vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ NAND pull-up, drives the PMOS short gates
XM29N  zero         zero_b     vss          vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives the NMOS short gates
XM29P  zero         zero_b     vdd          vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ drives the NMOS short gates

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwstrb   strobe     vss   3f
Cwclki   clk_i      vss   1f
Cwsen    strobe_en  vss   1f
Cwren    ready_en   vss   1f
Cwrenb   ready_en_b vss   1f
Cwxp     x_p        vss   1f
Cwxn     x_n        vss   1f
Cwlp     l_p        vss   2f
Cwln     l_n        vss   2f
Cwq      q          vss   1f
Cwqb     q_b        vss   1f
Cwcmpb   cmp_b      vss   1f
Cwcmp    cmp        vss   3f
Cwsclk   sar_clk    vss   3f
Cwzero   zero       vss   3f
Cwzerob  zero_b     vss   3f

.ends comparator
