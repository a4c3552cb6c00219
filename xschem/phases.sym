v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xphases"
spice_sym_def="** phases is defined in cells/phases.spice"
}
V {}
S {}
E {}
L 4 -150 -60 150 -60 {}
L 4 150 -60 150 60 {}
L 4 150 60 -150 60 {}
L 4 -150 60 -150 -60 {}
L 7 -170 0 -150 0 {}
L 7 120 -80 120 -60 {}
L 7 150 40 170 40 {}
L 7 -120 -80 -120 -60 {}
L 7 -100 -80 -100 -60 {}
L 7 -80 -80 -80 -60 {}
L 7 -60 -80 -60 -60 {}
L 7 -40 -80 -40 -60 {}
L 7 -20 -80 -20 -60 {}
L 7 0 -80 0 -60 {}
L 7 20 -80 20 -60 {}
L 7 40 -80 40 -60 {}
L 7 60 -80 60 -60 {}
L 7 80 -80 80 -60 {}
L 7 100 -80 100 -60 {}
L 7 150 20 170 20 {}
L 7 -170 20 -150 20 {}
L 7 -170 40 -150 40 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=clk dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=en dir=in}
B 5 167.5 37.5 172.5 42.5 {name=d dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=p1 dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=p1b dir=out}
B 5 -82.5 -82.5 -77.5 -77.5 {name=p1e dir=out}
B 5 -62.5 -82.5 -57.5 -77.5 {name=p1eb dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=p2 dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=p2b dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=p2p dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=p2pb dir=out}
B 5 37.5 -82.5 42.5 -77.5 {name=p2n dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=p2nb dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=rst dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=rstb dir=out}
B 5 167.5 17.5 172.5 22.5 {name=cmp_rstb dir=out}
B 5 -172.5 17.5 -167.5 22.5 {name=vdda dir=inout}
B 5 -172.5 37.5 -167.5 42.5 {name=vssa dir=inout}
T {@symname} -40 10 0 0 0.4 0.4 {hcenter=true}
T {@name} 150 65 0 1 0.25 0.25 {}
T {clk} -145 -6 0 0 0.2 0.2 {}
T {vdda} -145 14 0 0 0.2 0.2 {}
T {vssa} -145 34 0 0 0.2 0.2 {}
T {cmp_rstb} 145 14 0 1 0.2 0.2 {}
T {d} 145 34 0 1 0.2 0.2 {}
T {p1} -126 -25 3 0 0.2 0.2 {}
T {p1b} -106 -25 3 0 0.2 0.2 {}
T {p1e} -86 -25 3 0 0.2 0.2 {}
T {p1eb} -66 -25 3 0 0.2 0.2 {}
T {p2} -46 -25 3 0 0.2 0.2 {}
T {p2b} -26 -25 3 0 0.2 0.2 {}
T {p2p} -6 -25 3 0 0.2 0.2 {}
T {p2pb} 14 -25 3 0 0.2 0.2 {}
T {p2n} 34 -25 3 0 0.2 0.2 {}
T {p2nb} 54 -25 3 0 0.2 0.2 {}
T {rst} 74 -25 3 0 0.2 0.2 {}
T {rstb} 94 -25 3 0 0.2 0.2 {}
T {en} 114 -25 3 0 0.2 0.2 {}
