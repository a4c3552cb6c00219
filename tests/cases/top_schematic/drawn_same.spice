** the reference as a schematic netlister writes it, with its own name for two inner nets
.subckt top in clk q
+ vdd vss
*.PININFO in:I clk:I q:O vdd:B vss:B
xamp in net2 net1 vdd vss amp
xlatch net1 clk q vdd vss latch
cwire1 net1 vss 10f m=1
.ends

* expanding   symbol:  amp.sym # of pins=5
