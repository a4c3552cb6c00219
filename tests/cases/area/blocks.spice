.subckt unit a b vss wn=1
xn a b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends unit

.subckt pair a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=5
cw a vss 1f
.ends pair

.subckt units a b vss
xu1 a b vss unit wn=2
xu2 a b vss unit wn=2
.ends units

.subckt clamp a vss
xd vss a sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends clamp

.subckt load a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr vdd a vss sky130_fd_pr__res_high_po w=0.35 l=270
.ends load
