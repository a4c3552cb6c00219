v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdsm"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 80 0 100 0 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vin dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vrefp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vrefn dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vgnd dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=bs dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
T {@symname} 0 -45 0 0 0.4 0.4 {hcenter=true}
T {@name} 80 -125 0 1 0.25 0.25 {}
T {vin} -75 -86 0 0 0.2 0.2 {}
T {vrefp} -75 -66 0 0 0.2 0.2 {}
T {vrefn} -75 -46 0 0 0.2 0.2 {}
T {vcm} -75 -26 0 0 0.2 0.2 {}
T {vgnd} -75 -6 0 0 0.2 0.2 {}
T {ibias} -75 14 0 0 0.2 0.2 {}
T {clk} -75 34 0 0 0.2 0.2 {}
T {en} -75 54 0 0 0.2 0.2 {}
T {bs} 75 -6 0 1 0.2 0.2 {}
T {vdda} 5 -95 0 0 0.2 0.2 {}
T {vssa} 5 80 0 0 0.2 0.2 {}
