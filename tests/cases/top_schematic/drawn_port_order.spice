.subckt top clk in q vdd vss
xamp in bias mid vdd vss amp
xlatch mid clk q vdd vss latch
cwire1 mid vss 10f m=1
.ends
