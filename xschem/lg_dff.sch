v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 -20 0 0 {name=p1 lab=d}
C {ipin.sym} -240 100 0 0 {name=p2 lab=ck}
C {ipin.sym} -240 140 0 0 {name=p3 lab=ckb}
C {opin.sym} 480 20 0 0 {name=p4 lab=q}
C {opin.sym} 480 -20 0 0 {name=p5 lab=qb}
C {iopin.sym} -240 -200 2 0 {name=p6 lab=vdd}
C {iopin.sym} -240 200 2 0 {name=p7 lab=vss}
N -240 -200 300 -200 {lab=vdd}
N -240 200 300 200 {lab=vss}
C {lg_latch.sym} 0 0 0 0 {name=xmaster}
C {lg_latch.sym} 300 0 0 0 {name=xslave}
N -240 -20 -80 -20 {lab=d}
N 80 20 150 20 {lab=master}
N 150 20 150 -20 {lab=master}
N 150 -20 220 -20 {lab=master}
N 380 20 480 20 {lab=q}
N 380 -20 480 -20 {lab=qb}
N -240 100 180 100 {lab=ck}
N -240 140 200 140 {lab=ckb}
N -80 20 -120 20 {lab=ckb}
N -120 20 -120 140 {lab=ckb}
N -80 40 -100 40 {lab=ck}
N -100 40 -100 100 {lab=ck}
N 220 20 180 20 {lab=ck}
N 180 20 180 100 {lab=ck}
N 220 40 200 40 {lab=ckb}
N 200 40 200 140 {lab=ckb}
N 0 -80 0 -200 {lab=vdd}
N 300 -80 300 -200 {lab=vdd}
N 0 80 0 200 {lab=vss}
N 300 80 300 200 {lab=vss}
C {lab_wire.sym} 150 0 0 0 {name=l1 lab=master}
T {master passes while ck is low, slave while it is high,} -220 -160 0 0 0.2 0.2 {}
T {so d loads on the rising edge of ck} -220 -140 0 0 0.2 0.2 {}
