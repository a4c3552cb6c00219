* clock phases, dac selects and the wake sequence

* gates used below; the first input of a stack sits next to the output
.subckt phases_inv in out vdda vssa wp=0.84 wn=0.42 l=0.15
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends phases_inv

.subckt phases_nand2 a b out vdda vssa wp=0.42 wn=0.42
xpa out a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a stack vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb stack b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwstack stack vssa 1f
.ends phases_nand2

.subckt phases_nor2 a b out vdda vssa wp=0.84 wn=0.42
xpa out a stack vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb stack b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwstack stack vssa 1f
.ends phases_nor2

* p2 cores: a nor2 whose pull-up stack is hvt and half as wide again, since it sits off with the
* whole supply across it while en is low
.subckt phases_core a b out vdda vssa wp=1.68 wn=0.6
xpa out a stack vdda sky130_fd_pr__pfet_01v8_hvt w={1.5*wp} l=0.15 ad={0.435*wp} as={0.435*wp} pd={3*wp+0.58} ps={3*wp+0.58}
xpb stack b vdda vdda sky130_fd_pr__pfet_01v8_hvt w={1.5*wp} l=0.15 ad={0.435*wp} as={0.435*wp} pd={3*wp+0.58} ps={3*wp+0.58}
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwstack stack vssa 1f
.ends phases_core

* wake flag: set while clockb and datab are both low, cleared only by clear. The clock device
* sits next to q, so that its edges share no charge into q while the flag waits.
.subckt phases_flag clockb datab clear q qb vdda vssa
xsd stack datab vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsc q clockb stack vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclr q clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so set and clear win
xkn q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, and holds q low while vdda ramps
xop qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwstack stack vssa 1f
.ends phases_flag

* output pair: the complement goes through a pass gate where the true output has an inverter,
* so that both edges line up. The output pull-ups are hvt and half as wide again: one of them
* sits off with the whole supply across it while en is low, and a normal-Vt one leaks 60 to
* 120 nA there at ff_hot.
.subckt phases_driver in out outb vdda vssa wp=1 wn=0.42
xinv in inverted vdda vssa phases_inv
xpassn passed vdda in vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp passed vssa in vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp out inverted vdda vdda sky130_fd_pr__pfet_01v8_hvt w={1.5*wp} l=0.15 ad={0.435*wp} as={0.435*wp} pd={3*wp+0.58} ps={3*wp+0.58}
xoutn out inverted vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xoutbp outb passed vdda vdda sky130_fd_pr__pfet_01v8_hvt w={1.5*wp} l=0.15 ad={0.435*wp} as={0.435*wp} pd={3*wp+0.58} ps={3*wp+0.58}
xoutbn outb passed vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwinverted inverted vssa 1f
cwpassed passed vssa 1f
.ends phases_driver

.subckt phases clk en d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb cmp_rstb vdda vssa

* clock and enable inputs
xck clk clkb vdda vssa phases_inv wp=1.2 wn=0.6 $ small for the 50 ohm source
xen en en_b vdda vssa phases_inv

* clear latch: set by en low, and released once en is high and its own delayed copy has risen.
* A runt on en either sets it or does not, and once set it holds every flag clear for the whole
* delay, so that no flag is left half cleared.
xclrs en_b clear clearb vdda vssa phases_nor2
xclrr reset clearb clear vdda vssa phases_nor2 wp=1.68 wn=0.84 $ drives every flag and both clock halves
xclrd1 clear clear_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=5
xclrd2 clear_1 clear_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=5
xclrd3 clear_2 clear_lateb vdda vssa phases_inv l=0.5
xclrrel en_b clear_lateb reset vdda vssa phases_nor2

* clock halves, both held low while the flags are clear, so that phase1 and phase2 stop and each
* set stack turns off once the flag before it is clear
xhigh clkb clear clk_high vdda vssa phases_nor2
xlow clk clear clk_low vdda vssa phases_nor2

* free-running non-overlapping phases, each waits for the other to be done
xg1 clk_high done2 phase1b vdda vssa phases_nand2
xg2 clk_low done1 phase2b vdda vssa phases_nand2
xph1 phase1b phase1 vdda vssa phases_inv
xph2 phase2b phase2 vdda vssa phases_inv

* phase 1 late: l=4 sets the p1e lead
xlead1 phase1b lead_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=4
xlead2 lead_1 lead_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=4
xlead3 lead_2 late1 vdda vssa phases_inv l=0.5
xlead4 late1 late1b vdda vssa phases_inv

* phase 1 held on through its late copy
xext phase1 late1 extb vdda vssa phases_nor2

* non-overlap gaps: the long devices set the delay, then l=0.5 sharpens the slow ramp with little
* crowbar current. The p2 to p1 path has more gates after its delay, so its devices are shorter.
xdone1a extb done1_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=5
xdone1b done1_1 done1_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=5
xdone1c done1_2 done1_3 vdda vssa phases_inv l=0.5
xdone1d done1_3 done1 vdda vssa phases_inv
xdone2a phase2 done2_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=3.8
xdone2b done2_1 done2_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=3.8
xdone2c done2_2 done2 vdda vssa phases_inv l=0.5

* wake flags, each set by the phase after the one that set the flag before it, so that its input
* is still for at least a gap on either side of its clock. release ends the reset at the second
* clk rise after en, a gap before the first p1, so that the op-amps take the charge that p1 draws.
* run is set late in that p1, so that p1e, high through reset, has long risen.
xwake1 phase2b clear clear wake1 wake1b vdda vssa phases_flag
xwake2 phase1b wake1b clear wake2 wake2b vdda vssa phases_flag
xwake3 phase2b wake2b clear wake3 wake3b vdda vssa phases_flag
xrelease clkb wake3b clear release releaseb vdda vssa phases_flag
xrun late1b releaseb clear run runb vdda vssa phases_flag
xcmprun phase2b runb clear cmp_run cmp_runb vdda vssa phases_flag

* the comparator stays clear until the first p2, so that the first bit is a 0 and not the sign
* of the release glitch on y2
xcmprstb cmp_runb cmp_rstb vdda vssa phases_inv

* p1 from the second clk rise after en. p1e is also high through reset and the first p1, so that
* the far plate of every sampling capacitor is held at vgnd, where it would otherwise float and
* couple into the summing node.
xcore1 extb wake3b core1 vdda vssa phases_nor2
xcore1e phase1b run core1e vdda vssa phases_nand2 wp=0.84 wn=0.84

* p2, p2p and p2n cores, one nor each so that the three edges line up. The p2 nor has its second
* input tied low to match the other two.
xgate2 phase2 run gate2b vdda vssa phases_nand2
xd d d_b vdda vssa phases_inv
xcore2 gate2b vssa core2 vdda vssa phases_core
xcore2p gate2b d_b core2p vdda vssa phases_core
xcore2n gate2b d core2n vdda vssa phases_core

* drivers, sized for the loads of both integrators
xo1 core1 p1 p1b vdda vssa phases_driver wp=2.5 wn=1 $ 100 fF
xo1e core1e p1e p1eb vdda vssa phases_driver wp=1.25 wn=0.5 $ 50 fF
xo2 core2 p2 p2b vdda vssa phases_driver wp=2 wn=0.8 $ 80 fF
xo2p core2p p2p p2pb vdda vssa phases_driver wp=1.5 wn=0.6 $ 60 fF
xo2n core2n p2n p2nb vdda vssa phases_driver wp=1.5 wn=0.6 $ 60 fF
xors releaseb rst rstb vdda vssa phases_driver wp=1 wn=0.42 $ 40 fF

* wire estimates
cwclkb clkb vssa 3f
cwen_b en_b vssa 2f
cwclear clear vssa 5f
cwclearb clearb vssa 1f
cwclear_1 clear_1 vssa 1f
cwclear_2 clear_2 vssa 1f
cwclear_lateb clear_lateb vssa 1f
cwreset reset vssa 1f
cwclk_high clk_high vssa 2f
cwclk_low clk_low vssa 2f
cwphase1b phase1b vssa 3f
cwphase2b phase2b vssa 3f
cwphase1 phase1 vssa 2f
cwphase2 phase2 vssa 2f
cwlead_1 lead_1 vssa 1f
cwlead_2 lead_2 vssa 1f
cwlate1 late1 vssa 2f
cwlate1b late1b vssa 1f
cwextb extb vssa 2f
cwdone1_1 done1_1 vssa 1f
cwdone1_2 done1_2 vssa 1f
cwdone1_3 done1_3 vssa 1f
cwdone1 done1 vssa 2f
cwdone2_1 done2_1 vssa 1f
cwdone2_2 done2_2 vssa 1f
cwdone2 done2 vssa 2f
cwwake1 wake1 vssa 1f
cwwake1b wake1b vssa 1f
cwwake2 wake2 vssa 1f
cwwake2b wake2b vssa 1f
cwwake3 wake3 vssa 1f
cwwake3b wake3b vssa 2f
cwrelease release vssa 1f
cwreleaseb releaseb vssa 2f
cwrun run vssa 2f
cwrunb runb vssa 1f
cwcmp_run cmp_run vssa 1f
cwcmp_runb cmp_runb vssa 1f
cwcmp_rstb cmp_rstb vssa 2f
cwgate2b gate2b vssa 2f
cwd_b d_b vssa 1f
cwcore1e core1e vssa 2f
cwcore1 core1 vssa 2f
cwcore2 core2 vssa 2f
cwcore2p core2p vssa 2f
cwcore2n core2n vssa 2f

.ends phases
