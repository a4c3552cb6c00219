.subckt top in clk q vdd vss
xamp bias in mid vdd vss amp
xlatch mid clk q vdd vss latch
cwire1 mid vss 10f m=1
.ends
