* two-stage miller op-amp with class-ab output
.subckt ota inp inn out ib en rstb vdda vssa

* enable: en powers the op-amp, rstb then releases the output stage
xmeninvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmholdp1 hold en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdp2 hold rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn1 hold en holdn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn2 holdn rstb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunp run hold vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrunn run hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias mirror, ib sunk by the bias block; l = 4 for matching, since the top source and the bottom sink must agree
xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, 2 units
xmpb2 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtail1 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units, 4 x ib
xmtail2 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail3 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail4 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtop gatep ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating pair, 1 unit
xmrefn vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nmos stack, 1 unit
xmrefnb nbias ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink bias, 1 unit

* sinks, lvt and long for flicker, since xmnb and xmbot feed the first-stage output
xmnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbot gaten nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to the top source
xmrefp vbp nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos stack sink, wide for headroom

* input pair, 160 um2 a side; wide for gm1, which divides every load device's noise; wells on the common source
xm1a x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1c x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1d x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a gaten inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b gaten inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c gaten inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d gaten inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, lvt for its lower flicker coefficient and headroom under the input pair; l = 14 for flicker,
* and no longer, since its gate capacitance sets the mirror pole that slows settling
xm3a x1 x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3b x1 x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4a gaten x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4b gaten x1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58

* class-ab stacks, replicas at 1/5 of the output devices
xmnrep xn xn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfnrep vbn vbn xn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprep xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfprep vbp vbp xp xp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well on its source

* floating control pair
xmfn gatep vbn gaten vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the replica, at half its current
xmfp fpd vbp gatep gatep sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own well on its source
xmfcut fpd run gaten vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ normal vt to cut the leakage of xmfp in standby, minimum size for the floating pair current

* output, 5 x the replicas
xmn out gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhead ps hold vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ normal vt to cut the leakage of xmp in standby, as wide as xmp so that it drops little at peak source current
xmp out gatep ps vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation
xcc1 gaten cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz cz out vssa sky130_fd_pr__res_high_po w=0.35 l=3.5

* off state; the output gates are held off until rstb rises, so that the first stage wakes
* while the integrator is still in reset and no charge reaches the integrating capacitor
xmoffb ib en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffnb nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp gatep run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn gaten hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the floating pair is cut too, or it pulls gatep down against its clamp
xmoffvn vbn hold vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffvp vbp run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
