v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 320 0 0 0 {name=p2 lab=out}
C {iopin.sym} -120 -120 2 0 {name=p3 lab=vddd}
C {iopin.sym} -120 120 2 0 {name=p4 lab=vss}
N -120 -120 260 -120 {lab=vddd}
N -120 120 260 120 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=MPH w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MNH w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 20 -120 20 -80 {lab=vddd}
N 20 -50 60 -50 {lab=vddd}
N 60 -50 60 -120 {lab=vddd}
N 20 -20 20 20 {lab=mid}
N 20 80 20 120 {lab=vss}
N 20 50 60 50 {lab=vss}
N 60 50 60 120 {lab=vss}
N -120 0 -40 0 {lab=in}
N -40 -50 -40 50 {lab=in}
N -40 -50 -20 -50 {lab=in}
N -40 50 -20 50 {lab=in}
N 20 0 140 0 {lab=mid}
C {lab_wire.sym} 100 0 0 0 {name=l1 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=MPL w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MNL w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 140 -50 140 50 {lab=mid}
N 140 -50 180 -50 {lab=mid}
N 140 50 180 50 {lab=mid}
N 220 -120 220 -80 {lab=vddd}
N 220 -50 260 -50 {lab=vddd}
N 260 -50 260 -120 {lab=vddd}
N 220 -20 220 20 {lab=out}
N 220 80 220 120 {lab=vss}
N 220 50 260 50 {lab=vss}
N 260 50 260 120 {lab=vss}
N 220 0 320 0 {lab=out}
T {hv inverter on vddd takes the 3.3 V swing on its gates} -100 -160 0 0 0.2 0.2 {}
T {lv pin driver} 280 -160 0 0 0.2 0.2 {}
