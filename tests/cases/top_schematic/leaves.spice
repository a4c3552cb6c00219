.subckt amp inp inn out vdd vss
.ends amp

.subckt latch d clk q vdd vss
.ends latch
