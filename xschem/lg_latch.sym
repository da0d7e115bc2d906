v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 -50 20 {}
L 4 -80 40 -50 40 {}
L 4 50 -20 80 -20 {}
L 4 50 20 80 20 {}
L 4 0 -50 0 -80 {}
L 4 0 50 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clkb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -45 -27 0 0 0.15 0.15 {}
T {clk} -45 13 0 0 0.15 0.15 {}
T {clkb} -45 33 0 0 0.15 0.15 {}
T {q} 45 -27 0 1 0.15 0.15 {}
T {qb} 45 13 0 1 0.15 0.15 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {@symname} -30 -45 0 0 0.15 0.15 {}
