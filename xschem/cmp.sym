v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcmp"
spice_sym_def="** cmp is defined in cells/cmp.spice"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -20 60 -20 80 {}
L 7 20 60 20 80 {}
L 7 60 -40 80 -40 {}
L 7 60 -20 80 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=clk dir=in}
B 5 17.5 77.5 22.5 82.5 {name=rstb dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=db dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdda dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vssa dir=inout}
T {@symname} 0 -5 0 0 0.4 0.4 {hcenter=true}
T {@name} 60 -85 0 1 0.25 0.25 {}
T {inp} -55 -46 0 0 0.2 0.2 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
T {vdda} -55 14 0 0 0.2 0.2 {}
T {vssa} -55 34 0 0 0.2 0.2 {}
T {d} 55 -46 0 1 0.2 0.2 {}
T {db} 55 -26 0 1 0.2 0.2 {}
T {clk} -26 55 3 0 0.2 0.2 {}
T {rstb} 14 55 3 0 0.2 0.2 {}
