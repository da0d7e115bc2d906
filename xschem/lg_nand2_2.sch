v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=a}
C {ipin.sym} -200 140 0 0 {name=p2 lab=b}
C {opin.sym} 240 -30 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -160 2 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 2 0 {name=p5 lab=vss}
N -200 -160 160 -160 {lab=vdd}
N -200 200 60 200 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPA w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=MPB w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNA w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MNB w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 20 -160 20 -130 {lab=vdd}
N 140 -160 140 -130 {lab=vdd}
N 20 -100 40 -100 {lab=vdd}
N 40 -100 40 -160 {lab=vdd}
N 140 -100 160 -100 {lab=vdd}
N 160 -100 160 -160 {lab=vdd}
N 20 -70 20 10 {lab=y}
N 140 -70 140 -30 {lab=y}
N 20 -30 240 -30 {lab=y}
N 20 70 20 110 {lab=stack}
N 20 170 20 200 {lab=vss}
N 20 40 40 40 {lab=vss}
N 20 140 40 140 {lab=vss}
N 40 40 40 200 {lab=vss}
N -200 40 -20 40 {lab=a}
N -60 40 -60 -100 {lab=a}
N -60 -100 -20 -100 {lab=a}
N -200 140 -20 140 {lab=b}
N -100 140 -100 -50 {lab=b}
N -100 -50 80 -50 {lab=b}
N 80 -50 80 -100 {lab=b}
N 80 -100 100 -100 {lab=b}
C {lab_wire.sym} 20 90 0 0 {name=l1 lab=stack}
T {p as inv_2, the output also drives pmos switch gates} 280 -120 0 0 0.2 0.2 {}
T {n doubled for the two-high stack,} 140 60 0 0 0.2 0.2 {}
T {a sits next to the output} 140 80 0 0 0.2 0.2 {}
