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
L 4 30 0 60 0 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
L 4 -30 -20 30 20 {}
L 4 -30 20 30 -20 {}
L 4 0 -10 0 -60 {}
L 4 0 20 0 50 {}
L 4 40 -60 40 -30 {}
L 4 40 30 40 60 {}
A 4 0 15 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=en dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=enb dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=vdd dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout}
T {en} -20 -55 0 0 0.15 0.15 {}
T {enb} -25 40 0 0 0.15 0.15 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.15 0.15 {}
