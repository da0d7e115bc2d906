v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {opin.sym} 120 0 0 0 {name=p2 lab=y}
C {iopin.sym} -120 -120 2 0 {name=p3 lab=vdd}
C {iopin.sym} -120 120 2 0 {name=p4 lab=vss}
N -120 -120 60 -120 {lab=vdd}
N -120 120 60 120 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=MP w=2.5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MN w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 20 -120 20 -80 {lab=vdd}
N 20 -50 60 -50 {lab=vdd}
N 60 -50 60 -120 {lab=vdd}
N 20 -20 20 20 {lab=y}
N 20 0 120 0 {lab=y}
N 20 80 20 120 {lab=vss}
N 20 50 60 50 {lab=vss}
N 60 50 60 120 {lab=vss}
N -120 0 -40 0 {lab=a}
N -40 -50 -40 50 {lab=a}
N -40 -50 -20 -50 {lab=a}
N -40 50 -20 50 {lab=a}
T {p 2.5 times n for about equal edges} 140 -80 0 0 0.2 0.2 {}
T {unit logic drive, 0.45 um is the hv minimum} 140 60 0 0 0.2 0.2 {}
