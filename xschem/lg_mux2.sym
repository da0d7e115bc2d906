v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -45 0 -80 {}
L 4 0 45 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=in1 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in0 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=sel dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=selb dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {1} -35 -47 0 0 0.15 0.15 {}
T {0} -35 -27 0 0 0.15 0.15 {}
T {sel} -35 13 0 0 0.15 0.15 {}
T {selb} -35 33 0 0 0.15 0.15 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {@symname} 5 60 0 0 0.15 0.15 {}
