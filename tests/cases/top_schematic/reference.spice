* two blocks and a wire estimate
.subckt top in clk q vdd vss
xamp in bias mid vdd vss amp
xlatch mid clk q vdd vss latch
cwire1 mid vss 10f
.ends top
