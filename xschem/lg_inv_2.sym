v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 40 0 60 0 {}
L 4 0 -15 0 -60 {}
L 4 0 15 0 60 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 10 -35 0 0 0.2 0.2 {}
T {@symname} 10 20 0 0 0.15 0.15 {}
