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

.subckt phases_nand3 a b c out vdda vssa wp=0.84 wn=1
xpa out a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a upper vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb upper b lower vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc lower c vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwupper upper vssa 1f
cwlower lower vssa 1f
.ends phases_nand3

.subckt phases_nor2 a b out vdda vssa wp=0.84 wn=0.42
xpa out a stack vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb stack b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwstack stack vssa 1f
.ends phases_nor2

* latch, transparent while pass is high: a clocked inverter, an inverter, and a keeper at half
* the p width clocked the other way, so that it never fights the input
.subckt phases_latch in q qb pass passb vdda vssa
xp1 top in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 q passb top vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 q pass bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 bottom in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv q qb vdda vssa phases_inv
xkp1 keeptop qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 q pass keeptop vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 q passb keepbottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 keepbottom qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwtop top vssa 1f
cwbottom bottom vssa 1f
cwkeeptop keeptop vssa 1f
cwkeepbottom keepbottom vssa 1f
.ends phases_latch

* output pair: the complement goes through a pass gate where the true output has an inverter,
* so that both edges line up
.subckt phases_driver in out outb vdda vssa wp=1 wn=0.42
xinv in inverted vdda vssa phases_inv
xpassn passed vdda in vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp passed vssa in vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout inverted out vdda vssa phases_inv wp={wp} wn={wn}
xoutb passed outb vdda vssa phases_inv wp={wp} wn={wn}
cwinverted inverted vssa 1f
cwpassed passed vssa 1f
.ends phases_driver

.subckt phases clk en d p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb cmp_rstb vdda vssa

* clock input, small for the 50 ohm source, p twice n for equal edges
xck1 clk ckb vdda vssa phases_inv wp=1.2 wn=0.6
xck2 ckb ck vdda vssa phases_inv wp=1.2 wn=0.6

* clock delayed by about 1 ns, l=1 sets the delay
xcd1 ck ck_db vdda vssa phases_inv wp=0.42 wn=0.42 l=1
xcd2 ck_db ck_d vdda vssa phases_inv wp=0.42 wn=0.42 l=1

* latch a shuts at the clk rise and opens 1 ns after the clk fall, when latch b has already shut
xsa1 ck ck_d open_a vdda vssa phases_nor2
xsa2 open_a shut_a vdda vssa phases_inv

* p1 clock rises 1 ns after latch a shuts, which gives an en edge close to the clk rise time to settle
xc1 ck ck_d ck1b vdda vssa phases_nand2
xc2 ck1b ck1 vdda vssa phases_inv

* enable input
xen1 en en_b vdda vssa phases_inv
xen2 en_b en_buf vdda vssa phases_inv

* wake latches: a passes en while clk is low, b passes run1 while clk is high
xla en_b run1 run1b open_a shut_a vdda vssa phases_latch
xlb run1b run2 run2b ck ckb vdda vssa phases_latch

* latches c and d hold the phases off for one more clock period, while the op-amps wake.
* run2 is delayed by about 1 ns (l=1), so that latch c has shut before run2 moves.
xrd1 run2b rd_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=1
xrd2 rd_1 rd_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=1
xlc rd_2 run3 run3b open_a shut_a vdda vssa phases_latch
xld run3b run4 run4b ck ckb vdda vssa phases_latch

* latch e passes run4 while p2 is high, so run5 rises in the first p2
xle run4b run5 run5b p2 p2b vdda vssa phases_latch

* en low clears every latch at once, so that a short low pulse on en restarts the whole wake
xclr1 run1 en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the keepers
xclr2 run2 en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr3 run3 en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr4 run4 en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr5 run5 en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rst falls with the first p1 and rises with en, whatever the clock
xrs run4 en_buf rstcore vdda vssa phases_nand2

* the comparator latch stays clear through the first p1, so that the first bit is a 0 and
* not the sign of the release glitch on y2
xcr1 run5 en_buf cmp_rstcore vdda vssa phases_nand2
xcr2 cmp_rstcore cmp_rstb vdda vssa phases_inv

* phase gates, each waits for the other phase to fall
xg1 done2 run3 ck1 gate1b vdda vssa phases_nand3
xg2 done1 run4 ckb gate2b vdda vssa phases_nand3

* non-overlap gaps: l=3.8 sets the delay, then l=0.5 sharpens the slow ramp with little crowbar current
xf2a p2 done2_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=3.8
xf2b done2_1 done2_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=3.8
xf2c done2_2 done2 vdda vssa phases_inv l=0.5
xf1a p1 done1_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=3.8
xf1b done1_1 done1_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=3.8
xf1c done1_2 done1 vdda vssa phases_inv l=0.5

* p1 held on after p1e falls, l=4 sets the p1e lead
xld1 gate1b lead_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=4
xld2 lead_1 lead_2 vdda vssa phases_inv wp=0.42 wn=0.42 l=4
xld3 lead_2 lead_3 vdda vssa phases_inv l=0.5
xld4 lead_3 gate1db vdda vssa phases_inv

* p1e and p1 cores, one nand each so that both rise together. The p1e nand takes rstb as its
* second input, so p1e stays high through reset and holds the far plate of every sampling
* capacitor at vgnd. Left floating there, the plate couples about 45 fF of drawn wiring into the
* summing node, and the first p1e after a wake moved the integrator's start by several mV.
* rstb comes about 1 ns late (l=1), so that gate1b has fallen before it rises and p1e does not
* dip at the end of reset.
xpe1 rstb rstb_1 vdda vssa phases_inv wp=0.42 wn=0.42 l=1
xpe2 rstb_1 rstb_d vdda vssa phases_inv wp=0.42 wn=0.42 l=1
xk1e gate1b rstb_d core1e vdda vssa phases_nand2 wp=0.84 wn=0.84
xk1 gate1b gate1db core1 vdda vssa phases_nand2 wp=0.84 wn=0.84

* data
xd1 d d_b vdda vssa phases_inv
xd2 d_b d_buf vdda vssa phases_inv

* p2, p2p and p2n cores, one nor each so that the three edges line up. The p2 nor has its second
* input tied low to match the other two.
xk2 gate2b vssa core2 vdda vssa phases_nor2 wp=1.68 wn=0.6
xk2p gate2b d_b core2p vdda vssa phases_nor2 wp=1.68 wn=0.6
xk2n gate2b d_buf core2n vdda vssa phases_nor2 wp=1.68 wn=0.6

* drivers, sized for the loads of both integrators
xo1 core1 p1 p1b vdda vssa phases_driver wp=2.5 wn=1 $ 100 fF
xo1e core1e p1e p1eb vdda vssa phases_driver wp=1.25 wn=0.5 $ 50 fF
xo2 core2 p2 p2b vdda vssa phases_driver wp=2 wn=0.8 $ 80 fF
xo2p core2p p2p p2pb vdda vssa phases_driver wp=1.5 wn=0.6 $ 60 fF
xo2n core2n p2n p2nb vdda vssa phases_driver wp=1.5 wn=0.6 $ 60 fF
xors rstcore rst rstb vdda vssa phases_driver wp=1 wn=0.42 $ 40 fF

* wire estimates
cwckb ckb vssa 3f
cwck ck vssa 3f
cwck_db ck_db vssa 1f
cwck_d ck_d vssa 1f
cwopen_a open_a vssa 2f
cwshut_a shut_a vssa 2f
cwck1b ck1b vssa 2f
cwck1 ck1 vssa 2f
cwen_b en_b vssa 2f
cwen_buf en_buf vssa 1f
cwrun1b run1b vssa 1f
cwrun1 run1 vssa 2f
cwrun2b run2b vssa 1f
cwrun2 run2 vssa 2f
cwrd_1 rd_1 vssa 1f
cwrd_2 rd_2 vssa 1f
cwrun3b run3b vssa 1f
cwrun3 run3 vssa 2f
cwrun4b run4b vssa 1f
cwrun4 run4 vssa 2f
cwrun5b run5b vssa 1f
cwrun5 run5 vssa 2f
cwrstcore rstcore vssa 2f
cwcmp_rstcore cmp_rstcore vssa 2f
cwcmp_rstb cmp_rstb vssa 2f
cwgate1b gate1b vssa 2f
cwgate2b gate2b vssa 2f
cwdone2_1 done2_1 vssa 1f
cwdone2_2 done2_2 vssa 1f
cwdone1_1 done1_1 vssa 1f
cwdone1_2 done1_2 vssa 1f
cwdone2 done2 vssa 3f
cwdone1 done1 vssa 3f
cwlead_1 lead_1 vssa 1f
cwlead_2 lead_2 vssa 1f
cwlead_3 lead_3 vssa 1f
cwgate1db gate1db vssa 1f
cwrstb_1 rstb_1 vssa 1f
cwrstb_d rstb_d vssa 1f
cwd_b d_b vssa 1f
cwd_buf d_buf vssa 1f
cwcore1e core1e vssa 2f
cwcore1 core1 vssa 2f
cwcore2 core2 vssa 2f
cwcore2p core2p vssa 2f
cwcore2n core2n vssa 2f

.ends phases
