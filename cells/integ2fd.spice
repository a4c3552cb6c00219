* fully differential second integrator: a side of integ2's switches and capacitors each way
.subckt integ2fd y1p y1n vcm vrefp vrefn vgnd sump sumn inp inn outp outn ib p1 p1b p1e p1eb p2 p2b p2p p2pb p2n p2nb cmr cmrb rst rstb en vdda vssa

* unchopped, and with the smaller miller capacitors: its errors and noise are shaped by integrator 1
xota inp inn outp outn vcm ib vdda vssa cmr cmrb rst rstb en vdda vssa otafd cc=30

* side n takes the references crossed
xsidep y1p vcm vrefp vrefn vgnd sump outp p1 p1b p1e p2 p2b p2p p2pb p2n p2nb rst rstb vdda vssa integ2fd_side
xsiden y1n vcm vrefn vrefp vgnd sumn outn p1 p1b p1e p2 p2b p2p p2pb p2n p2nb rst rstb vdda vssa integ2fd_side
.ends integ2fd

.subckt integ2fd_side y1 vcm vrefp vrefn vgnd sum out p1 p1b p1e p2 p2b p2p p2pb p2n p2nb rst rstb vdda vssa

* cs2 and cd2, bottom plates on the driven side
xcs1 plate sample sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF units
xcs2 plate sample sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcd1 plate dac sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ci2, top plates on the summing node
xci1 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF units
xci2 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci3 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci4 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci5 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci6 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci7 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci8 sum out sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* driven switches, lvt transmission gates
xsyn y1 p1 sample vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsyp y1 p1b sample vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn vcm p2 sample vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscp vcm p2b sample vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcn vcm p1 dac vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcp vcm p1b dac vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrpn vrefp p2p dac vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrpp vrefp p2pb dac vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrnn vrefn p2n dac vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrnp vrefn p2nb dac vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing-node switches, normal vt
xsgnd plate p1e vgnd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssum plate p2 sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while en is low
xrsum sum rst vgnd vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmn out rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmp out rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cwire1 plate vssa 2f
cwire2 sample vssa 3f
cwire3 dac vssa 3f
cwire4 sum vssa 2f
cwire5 out vssa 8f
.ends integ2fd_side
