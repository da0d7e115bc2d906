v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=b}
C {opin.sym} 240 20 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -200 2 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 2 0 {name=p5 lab=vss}
N -200 -200 60 -200 {lab=vdd}
N -200 200 180 200 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MPA w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MPB w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNA w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 80 0 0 {name=MNB w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 20 -200 20 -170 {lab=vdd}
N 20 -140 40 -140 {lab=vdd}
N 20 -40 40 -40 {lab=vdd}
N 40 -40 40 -200 {lab=vdd}
N 20 -110 20 -70 {lab=stack}
N 20 -10 20 50 {lab=y}
N 140 50 140 20 {lab=y}
N 20 20 240 20 {lab=y}
N 20 110 20 200 {lab=vss}
N 140 110 140 200 {lab=vss}
N 20 80 40 80 {lab=vss}
N 40 80 40 200 {lab=vss}
N 140 80 160 80 {lab=vss}
N 160 80 160 200 {lab=vss}
N -200 -140 -20 -140 {lab=a}
N -60 -140 -60 80 {lab=a}
N -60 80 -20 80 {lab=a}
N -200 -40 -20 -40 {lab=b}
N -100 -40 -100 130 {lab=b}
N -100 130 80 130 {lab=b}
N 80 130 80 80 {lab=b}
N 80 80 100 80 {lab=b}
C {lab_wire.sym} 20 -90 0 0 {name=l1 lab=stack}
T {p doubled for the two-high stack, a sits next to vdd} 140 -160 0 0 0.2 0.2 {}
T {n as the unit inverter} 280 60 0 0 0.2 0.2 {}
