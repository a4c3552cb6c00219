.subckt cmp inp inn clk rstb d db vdda vssa

* tail and input pair
* the tail is long so that midp and midn fall over a few ns, which lets the kick on inp settle through the op-amp output before the latch decides
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow tail, kick settles before the decision
xinp midp inp tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pair, least gate charge
xinn midn inn tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xinp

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
xdp d qb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 30 fF load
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
