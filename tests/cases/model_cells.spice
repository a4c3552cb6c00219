* integrator cells written for the model's capacitor reader: two integrating and one sampling unit
* each, with a few parasitics
.subckt integ1 vin sum inn out vssa
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 plate drive sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 inn out 10f
C1 plate out 5e-15
C2 drive plate 20f
C3 drive inn 2f
C4 sum vssa 30f
C5 plate vssa 7f
C6 drive out 50f
C7 plate sum 9f
.ends integ1
.subckt integ2 y1 sum inn out vssa
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 sum out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 plate sample sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 plate dac sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends integ2
.subckt integ3 sum out plate drive gate cz
X1 sum out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 plate drive sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X3 gate cz sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends integ3
