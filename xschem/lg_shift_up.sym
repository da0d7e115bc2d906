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
L 4 -80 0 -50 0 {}
L 4 50 -20 80 -20 {}
L 4 50 20 80 20 {}
L 4 -20 -50 -20 -80 {}
L 4 20 -50 20 -80 {}
L 4 0 50 0 80 {}
L 4 -10 20 -10 -10 {}
L 4 -10 -10 -17 0 {}
L 4 -10 -10 -3 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vddd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vddd} -45 -45 0 0 0.12 0.12 {}
T {vdd} 25 -45 0 0 0.12 0.12 {}
T {out} 45 -27 0 1 0.15 0.15 {}
T {outb} 45 13 0 1 0.15 0.15 {}
T {@name} 25 -75 0 0 0.2 0.2 {}
T {@symname} -30 30 0 0 0.15 0.15 {}
