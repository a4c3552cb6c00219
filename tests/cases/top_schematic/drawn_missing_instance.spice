.subckt top in clk q vdd vss
xamp in bias mid vdd vss amp
cwire1 mid vss 10f m=1
.ends
