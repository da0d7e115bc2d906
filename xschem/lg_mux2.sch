v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=in1}
C {ipin.sym} -240 120 0 0 {name=p2 lab=in0}
C {ipin.sym} -240 -220 0 0 {name=p3 lab=sel}
C {ipin.sym} -240 0 0 0 {name=p4 lab=selb}
C {opin.sym} 240 0 0 0 {name=p5 lab=y}
C {iopin.sym} -240 -300 2 0 {name=p6 lab=vdd}
C {iopin.sym} -240 300 2 0 {name=p7 lab=vss}
C {lg_tg.sym} 0 -120 0 0 {name=xpass1}
C {lg_tg.sym} 0 120 0 0 {name=xpass0}
N -240 -120 -60 -120 {lab=in1}
N -240 120 -60 120 {lab=in0}
N 60 -120 120 -120 {lab=y}
N 120 -120 120 120 {lab=y}
N 60 120 120 120 {lab=y}
N 120 0 240 0 {lab=y}
N -240 -220 0 -220 {lab=sel}
N 0 -220 0 -180 {lab=sel}
N -160 -220 -160 220 {lab=sel}
N -160 220 0 220 {lab=sel}
N 0 220 0 180 {lab=sel}
N -240 0 0 0 {lab=selb}
N 0 -60 0 60 {lab=selb}
C {lab_pin.sym} 40 -180 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -60 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 60 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 180 2 0 {name=l4 lab=vss}
T {in1 passes while sel is high, in0 while it is low} 140 -60 0 0 0.2 0.2 {}
T {switch sizes in lg_tg} 140 -40 0 0 0.2 0.2 {}
