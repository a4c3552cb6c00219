.subckt cmp inp inn clk rstb d db vdda vssa

* preamplifier
* the latch's own offset is tens of millivolts, and a larger latch pair kicks y2 harder than vcm, so a
* continuous-time stage with equal loads on both sides sets the offset and takes the kick instead
* the tail resistor makes about 4 uA from the source voltage, and the loads at 3 times it drop 1.5 times
* that voltage, so the gain, about 10, and the output level track over corners
xpa_inp pa_n inp pa_s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17 $ 8 um2 for offset, weak inversion for gain
xpa_inn pa_p inn pa_s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=17 ps=17 $ matches xpa_inp
xpa_rlp vdda pa_n vssa sky130_fd_pr__res_high_po w=0.35 l=270 $ about 270 kohm
xpa_rln vdda pa_p vssa sky130_fd_pr__res_high_po w=0.35 l=270 $ matches xpa_rlp
xpa_rt pa_s pa_off vssa sky130_fd_pr__res_high_po w=0.35 l=90 $ about 90 kohm
xpa_off pa_off rstb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no current while the comparator is cleared

* tail and latch input pair
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow tail
xinp midp pa_p tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, offset divided by the preamplifier's gain
xinn midn pa_n tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xinp

* cross-coupled pair
xlatnp outp outn midp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, wider was slower
xlatnn outn outp midn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatnp
xlatpp outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side
xlatpn outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatpp

* precharge
xpreop outp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset lasts hundreds of ns
xpreon outn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpremp midp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpremn midn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* sr latch
* outp and outn drive the bottom device of each stack, so their load does not depend on the stored state. With outp and outn on the top device the trip point followed the last decision by about 7 mV.
* narrow pmos and wide nmos set a low nand threshold, so the dip of the losing side during a slow decision does not glitch q or qb
xqp q outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, low threshold
xqbp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xqn1 q qb qstack vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide stack, low threshold
xqn2 qstack outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide stack, low threshold
xqbp1 qb outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, low threshold
xqbp2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xqbp3 qb rstb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset pull-up
xqbn1 qb q qbstack1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide stack, low threshold
xqbn2 qbstack1 rstb qbstack2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide stack, low threshold
xqbn3 qbstack2 outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide stack, low threshold

* output buffers
xdp d qb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 fF load; hvt and half as wide again, since it sits off with the supply across it while en is low
xdn d qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 30 fF load
xdbp db q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 10 fF load
xdbn db q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 fF load

* wire estimates
cwtail tail vssa 2f
cwmidp midp vssa 1f
cwmidn midn vssa 1f
cwoutp outp vssa 2f
cwoutn outn vssa 2f
cwq q vssa 2f
cwqb qb vssa 2f
cwqstack qstack vssa 1f
cwqbstack1 qbstack1 vssa 1f
cwqbstack2 qbstack2 vssa 1f

.ends cmp
