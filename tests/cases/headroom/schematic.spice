* integrator and op-amp written for the current-source finder: a tail of two devices, a top
* source, a sink, a diode that shares the sink's gate, and a switch
.subckt amp inp out ib vdda vssa
xmd ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode
xmtail1 tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail2 tail ib vdda vdda sky130_fd_pr__pfet_01v8
+ w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtop gatep ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin out inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmbot gatep nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc gatep out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends amp

.subckt integ1 vin out ib en vdda vssa
xota vin out ib vdda vssa amp
xsw vin en out vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends integ1
