.subckt top in clk q vdd vss
xamp in net1 net1 vdd vss amp
xlatch net1 clk q vdd vss latch
cwire1 net1 vss 10f m=1
.ends
