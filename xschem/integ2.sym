v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xint2"
spice_sym_def="** integ2 is defined in cells/integ2.spice"
}
V {}
S {}
E {}
L 4 -150 -100 150 -100 {}
L 4 150 -100 150 100 {}
L 4 150 100 -150 100 {}
L 4 -150 100 -150 -100 {}
L 7 -170 -80 -150 -80 {}
L 7 -170 -60 -150 -60 {}
L 7 -170 -40 -150 -40 {}
L 7 -170 -20 -150 -20 {}
L 7 -170 0 -150 0 {}
L 7 150 -40 170 -40 {}
L 7 150 -20 170 -20 {}
L 7 150 -80 170 -80 {}
L 7 -100 -120 -100 -100 {}
L 7 -120 100 -120 120 {}
L 7 -100 100 -100 120 {}
L 7 -80 100 -80 120 {}
L 7 -60 100 -60 120 {}
L 7 -40 100 -40 120 {}
L 7 -20 100 -20 120 {}
L 7 0 100 0 120 {}
L 7 20 100 20 120 {}
L 7 40 100 40 120 {}
L 7 60 100 60 120 {}
L 7 80 100 80 120 {}
L 7 100 100 100 120 {}
L 7 120 100 120 120 {}
L 7 -170 60 -150 60 {}
L 7 -170 80 -150 80 {}
B 5 -172.5 -82.5 -167.5 -77.5 {name=y1 dir=in}
B 5 -172.5 -2.5 -167.5 2.5 {name=vcm dir=in}
B 5 -172.5 -62.5 -167.5 -57.5 {name=vrefp dir=in}
B 5 -172.5 -42.5 -167.5 -37.5 {name=vrefn dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=vgnd dir=in}
B 5 167.5 -42.5 172.5 -37.5 {name=sum dir=inout}
B 5 167.5 -22.5 172.5 -17.5 {name=inn dir=inout}
B 5 167.5 -82.5 172.5 -77.5 {name=out dir=out}
B 5 -102.5 -122.5 -97.5 -117.5 {name=ib dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=p1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=p1b dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=p1e dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=p1eb dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=p2 dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=p2b dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=p2p dir=in}
B 5 17.5 117.5 22.5 122.5 {name=p2pb dir=in}
B 5 37.5 117.5 42.5 122.5 {name=p2n dir=in}
B 5 57.5 117.5 62.5 122.5 {name=p2nb dir=in}
B 5 77.5 117.5 82.5 122.5 {name=rst dir=in}
B 5 97.5 117.5 102.5 122.5 {name=rstb dir=in}
B 5 117.5 117.5 122.5 122.5 {name=en dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=vdda dir=inout}
B 5 -172.5 77.5 -167.5 82.5 {name=vssa dir=inout}
T {@symname} 0 -25 0 0 0.4 0.4 {hcenter=true}
T {@name} 150 -125 0 1 0.25 0.25 {}
T {Cs2 0.25 pF, Cd2 0.125 pF, Ci2 1 pF} 0 10 0 0 0.25 0.25 {hcenter=true}
T {y1} -145 -86 0 0 0.2 0.2 {}
T {vrefp} -145 -66 0 0 0.2 0.2 {}
T {vrefn} -145 -46 0 0 0.2 0.2 {}
T {vgnd} -145 -26 0 0 0.2 0.2 {}
T {vcm} -145 -6 0 0 0.2 0.2 {}
T {vdda} -145 54 0 0 0.2 0.2 {}
T {vssa} -145 74 0 0 0.2 0.2 {}
T {out} 145 -86 0 1 0.2 0.2 {}
T {sum} 145 -46 0 1 0.2 0.2 {}
T {inn} 145 -26 0 1 0.2 0.2 {}
T {ib} -106 -95 0 0 0.2 0.2 {}
T {p1} -126 95 3 0 0.2 0.2 {}
T {p1b} -106 95 3 0 0.2 0.2 {}
T {p1e} -86 95 3 0 0.2 0.2 {}
T {p1eb} -66 95 3 0 0.2 0.2 {}
T {p2} -46 95 3 0 0.2 0.2 {}
T {p2b} -26 95 3 0 0.2 0.2 {}
T {p2p} -6 95 3 0 0.2 0.2 {}
T {p2pb} 14 95 3 0 0.2 0.2 {}
T {p2n} 34 95 3 0 0.2 0.2 {}
T {p2nb} 54 95 3 0 0.2 0.2 {}
T {rst} 74 95 3 0 0.2 0.2 {}
T {rstb} 94 95 3 0 0.2 0.2 {}
T {en} 114 95 3 0 0.2 0.2 {}
