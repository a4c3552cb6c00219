* fully differential first integrator: a side of integ1's switches and capacitors each way
.subckt integ1fd vinp vinn vrefp vrefn vgnd vcm sump sumn inp inn outp outn ib p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb ch chb cmr cmrb rst rstb en vdda vssa

xota inp inn outp outn vcm ib ch chb cmr cmrb rst rstb en vdda vssa otafd

* side n takes the references crossed
xsidep vinp vrefp vrefn vgnd vcm sump outp p1 p1b p1e p2 p2p p2pb p2n p2nb rst rstb vdda vssa integ1fd_side
xsiden vinn vrefn vrefp vgnd vcm sumn outn p1 p1b p1e p2 p2p p2pb p2n p2nb rst rstb vdda vssa integ1fd_side
.ends integ1fd

.subckt integ1fd_side vin vrefp vrefn vgnd vcm sum out p1 p1b p1e p2 p2p p2pb p2n p2nb rst rstb vdda vssa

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

* driven switches, lvt transmission gates
xsinn vin p1 drive vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinp vin p1b drive vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpn vrefp p2p drive vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpp vrefp p2pb drive vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnn vrefn p2n drive vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnp vrefn p2nb drive vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing-node switches, normal vt
xsgnd plate p1e vgnd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssum plate p2 sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while en is low
xrsum sum rst vgnd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmn out rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmp out rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cwire1 plate vssa 3f
cwire2 drive vssa 5f
cwire3 sum vssa 3f
cwire4 out vssa 10f
.ends integ1fd_side
