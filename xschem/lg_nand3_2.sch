v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 40 0 0 {name=p1 lab=a}
C {ipin.sym} -240 140 0 0 {name=p2 lab=b}
C {ipin.sym} -240 240 0 0 {name=p3 lab=c}
C {opin.sym} 360 -30 0 0 {name=p4 lab=y}
C {iopin.sym} -240 -200 2 0 {name=p5 lab=vdd}
C {iopin.sym} -240 300 2 0 {name=p6 lab=vss}
N -240 -200 280 -200 {lab=vdd}
N -240 300 60 300 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPA w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=MPB w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=MPC w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNA w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MNB w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNC w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 20 -200 20 -130 {lab=vdd}
N 140 -200 140 -130 {lab=vdd}
N 260 -200 260 -130 {lab=vdd}
N 20 -100 40 -100 {lab=vdd}
N 40 -100 40 -200 {lab=vdd}
N 140 -100 160 -100 {lab=vdd}
N 160 -100 160 -200 {lab=vdd}
N 260 -100 280 -100 {lab=vdd}
N 280 -100 280 -200 {lab=vdd}
N 20 -70 20 10 {lab=y}
N 140 -70 140 -30 {lab=y}
N 260 -70 260 -30 {lab=y}
N 20 -30 360 -30 {lab=y}
N 20 70 20 110 {lab=stack1}
N 20 170 20 210 {lab=stack2}
N 20 270 20 300 {lab=vss}
N 20 40 40 40 {lab=vss}
N 20 140 40 140 {lab=vss}
N 20 240 40 240 {lab=vss}
N 40 40 40 300 {lab=vss}
N -240 40 -20 40 {lab=a}
N -60 40 -60 -100 {lab=a}
N -60 -100 -20 -100 {lab=a}
N -240 140 -20 140 {lab=b}
N -100 140 -100 -150 {lab=b}
N -100 -150 80 -150 {lab=b}
N 80 -150 80 -100 {lab=b}
N 80 -100 100 -100 {lab=b}
N -240 240 -20 240 {lab=c}
N -140 240 -140 -170 {lab=c}
N -140 -170 200 -170 {lab=c}
N 200 -170 200 -100 {lab=c}
N 200 -100 220 -100 {lab=c}
C {lab_wire.sym} 20 90 0 0 {name=l1 lab=stack1}
C {lab_wire.sym} 20 190 0 0 {name=l2 lab=stack2}
T {p as inv_2, the output also drives pmos switch gates} 400 -120 0 0 0.2 0.2 {}
T {n three times inv_2's for the three-high stack,} 140 100 0 0 0.2 0.2 {}
T {a sits next to the output} 140 120 0 0 0.2 0.2 {}
