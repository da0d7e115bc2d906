v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 100 0 0 {name=p3 lab=clkb}
C {opin.sym} 100 -120 3 0 {name=p4 lab=q}
C {opin.sym} 320 0 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 -200 2 0 {name=p6 lab=vdd}
C {iopin.sym} -200 200 2 0 {name=p7 lab=vss}
N -200 -200 200 -200 {lab=vdd}
N -200 200 200 200 {lab=vss}
C {lg_tg.sym} 0 0 0 0 {name=xpass}
C {lg_inv_1.sym} 200 0 0 0 {name=xinv}
N -200 0 -60 0 {lab=d}
N 60 0 140 0 {lab=q}
N 100 0 100 -120 {lab=q}
N 260 0 320 0 {lab=qb}
N -200 -100 0 -100 {lab=clk}
N 0 -100 0 -60 {lab=clk}
N -200 100 0 100 {lab=clkb}
N 0 100 0 60 {lab=clkb}
N 40 -60 40 -200 {lab=vdd}
N 40 60 40 200 {lab=vss}
N 200 -60 200 -200 {lab=vdd}
N 200 60 200 200 {lab=vss}
T {dynamic: while clk is low, q is held only on the inverter's gate} 120 -150 0 0 0.2 0.2 {}
