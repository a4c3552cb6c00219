* bias mirrors for the two op-amps
.subckt bias ibias en ib1 ib2 vdda vssa

* enable
xminvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode, 4 units of 2.5 uA; lvt and l = 8 for flicker, since the mirrors carry it to both op-amps
xmd1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* op-amp 1, 5 uA
xm1a ib1 ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b ib1 ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* op-amp 2, 2.5 uA
xm2a ib2 ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off state: the pin current is dumped to vssa, which turns the mirrors off
xmoff ibias enb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwire1 ibias vssa 5f
cwire2 ib1 vssa 20f
cwire3 ib2 vssa 20f
cwire4 enb vssa 2f
.ends bias
