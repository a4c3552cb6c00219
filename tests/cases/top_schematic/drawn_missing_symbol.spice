.subckt top in clk q vdd vss
*  xamp -  amp  IS MISSING !!!!
xlatch mid clk q vdd vss latch
cwire1 mid vss 10f m=1
.ends
