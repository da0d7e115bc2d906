v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 -30 -30 -30 30 {}
L 4 -30 30 5 30 {}
L 4 -30 -30 5 -30 {}
L 4 45 0 60 0 {}
L 4 0 -30 0 -60 {}
L 4 0 30 0 60 {}
A 4 5 0 30 270 180 {}
A 4 40 0 5 0 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -55 -34 0 0 0.15 0.15 {}
T {b} -55 6 0 0 0.15 0.15 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {@symname} 10 35 0 0 0.15 0.15 {}
