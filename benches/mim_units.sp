mim unit of each integrator, for the capacitor ratios
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.param unit1_w=11.03 unit2_w=7.76

* one unit of each integrator, driven for its capacitance
vunit1 unit1 0 0 ac 1
xunit1 unit1 0 sky130_fd_pr__cap_mim_m3_1 w={unit1_w} l={unit1_w}
vunit2 unit2 0 0 ac 1
xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w={unit2_w} l={unit2_w}

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit1_ff = 1e15 * imag(-i(vunit1)) / (2 * pi * 1e6)
let unit2_ff = 1e15 * imag(-i(vunit2)) / (2 * pi * 1e6)
print unit1_ff unit2_ff
.endc
.end
