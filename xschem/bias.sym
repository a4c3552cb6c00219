v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
spice_sym_def="** bias is defined in cells/bias.spice"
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
L 7 60 -20 80 -20 {}
L 7 60 -40 80 -40 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=ib1 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=ib2 dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdda dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vssa dir=inout}
T {@symname} 0 -5 0 0 0.4 0.4 {hcenter=true}
T {@name} 60 65 0 1 0.25 0.25 {}
T {ibias} -55 -46 0 0 0.2 0.2 {}
T {en} -55 -26 0 0 0.2 0.2 {}
T {vdda} -55 14 0 0 0.2 0.2 {}
T {vssa} -55 34 0 0 0.2 0.2 {}
T {ib2} 55 -46 0 1 0.2 0.2 {}
T {ib1} 55 -26 0 1 0.2 0.2 {}
