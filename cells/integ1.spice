* first integrator: 1 pF sampling, 4 pF integrating
.subckt integ1 vin vrefp vrefn vgnd vcm sum inn out ib p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb rst rstb en vdda vssa

xota vgnd inn out ib en rstb vdda vssa ota

* cs1, bottom plates on the driven side
xcs1 plate drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF units
xcs2 plate drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3 plate drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs4 plate drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ci1, top plates on the summing node
xci1 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF units
xci2 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci5 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci6 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci7 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci8 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci9 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci10 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci11 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci12 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci13 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci14 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci15 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci16 sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* driven switches, lvt transmission gates: normal-vt gates barely conduct near 0.9 V when slow and cold
xsinn vin p1 drive vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron under 10 kohm from 0.4 to 1.4 V
xsinp vin p1b drive vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpn vrefp p2p drive vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpp vrefp p2pb drive vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnn vrefn p2n drive vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnp vrefn p2nb drive vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing-node switches, normal vt for leakage
xsgnd plate p1e vgnd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens first, so the sample is taken on this plate
xssum plate p2 sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while en is low: ci1 holds vcm - vgnd when en rises
xrsum sum rst vgnd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmn out rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmp out rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends integ1
