v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 -240 0 0 {name=p1 lab=a}
C {ipin.sym} -240 -140 0 0 {name=p2 lab=b}
C {ipin.sym} -240 -40 0 0 {name=p3 lab=c}
C {opin.sym} 360 20 0 0 {name=p4 lab=y}
C {iopin.sym} -240 -300 2 0 {name=p5 lab=vdd}
C {iopin.sym} -240 200 2 0 {name=p6 lab=vss}
N -240 -300 60 -300 {lab=vdd}
N -240 200 300 200 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MPA w=3u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MPB w=3u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MPC w=3u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNA w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 80 0 0 {name=MNB w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=MNC w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 20 -140 40 -140 {lab=vdd}
N 20 -40 40 -40 {lab=vdd}
N 40 -40 40 -300 {lab=vdd}
N 20 -210 20 -170 {lab=stack1}
N 20 -110 20 -70 {lab=stack2}
N 20 -10 20 50 {lab=y}
N 140 50 140 20 {lab=y}
N 260 50 260 20 {lab=y}
N 20 20 360 20 {lab=y}
N 20 110 20 200 {lab=vss}
N 140 110 140 200 {lab=vss}
N 260 110 260 200 {lab=vss}
N 20 80 40 80 {lab=vss}
N 40 80 40 200 {lab=vss}
N 140 80 160 80 {lab=vss}
N 160 80 160 200 {lab=vss}
N 260 80 280 80 {lab=vss}
N 280 80 280 200 {lab=vss}
N -240 -240 -20 -240 {lab=a}
N -60 -240 -60 80 {lab=a}
N -60 80 -20 80 {lab=a}
N -240 -140 -20 -140 {lab=b}
N -100 -140 -100 130 {lab=b}
N -100 130 80 130 {lab=b}
N 80 130 80 80 {lab=b}
N 80 80 100 80 {lab=b}
N -240 -40 -20 -40 {lab=c}
N -140 -40 -140 160 {lab=c}
N -140 160 200 160 {lab=c}
N 200 160 200 80 {lab=c}
N 200 80 220 80 {lab=c}
C {lab_wire.sym} 20 -190 0 0 {name=l1 lab=stack1}
C {lab_wire.sym} 20 -90 0 0 {name=l2 lab=stack2}
T {small p, eq drives one 2 um switch gate; three high, a sits next to vdd} 140 -260 0 0 0.2 0.2 {}
T {n as the unit inverter} 400 60 0 0 0.2 0.2 {}
