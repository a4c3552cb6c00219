* the same integrator flat, as an extraction gives it: devices renumbered, the tail in four
* fingers, two of them with drain and source swapped, and the op-amp's nets named xota_net
.subckt integ1 vin out ib en vdda vssa
X0 vdda ib xota_tail vdda sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X1 xota_gatep xota_nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X2 xota_tail ib vdda vdda sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X3 ib ib vdda vdda sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X4 vdda ib xota_gatep vdda sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X5 xota_tail ib vdda vdda sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X6 out vin xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X7 vdda ib xota_tail vdda sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4
X8 xota_nbias xota_nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X9 vin en out vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X10 xota_gatep out sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 out vssa 12f
.ends integ1
