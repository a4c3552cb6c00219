* integrators written for the capacitor ratios: integ1 with one sampling and four integrating
* units and wiring on both, integ2 with two sampling, one dac and eight integrating units
.subckt integ1 vin sum inn out vssa
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 out sum sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 plate drive sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 drive plate 2f
C1 inn out 4f
C2 sum vssa 30f
C3 plate vssa 7f
.ends integ1
.subckt integ2 y1 sum inn out vssa
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 plate sample sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 sample plate sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 plate dac sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends integ2
.subckt integ3 sum out plate sample
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 plate sample sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends integ3
