.subckt top in clk q vdd vss
xamp in bias mid vdd vss amp
xlatch mid clk
