v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=a}
C {opin.sym} 400 60 0 0 {name=p2 lab=b}
C {ipin.sym} -120 0 0 0 {name=p3 lab=en}
C {ipin.sym} 400 0 2 0 {name=p4 lab=enb}
C {iopin.sym} -120 -140 2 0 {name=p5 lab=vdd}
C {iopin.sym} -120 140 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 2 0 {name=MP w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -120 -60 260 -60 {lab=a}
N 20 -30 20 -60 {lab=a}
N 260 -30 260 -60 {lab=a}
N 20 30 20 60 {lab=b}
N 260 30 260 60 {lab=b}
N 20 60 400 60 {lab=b}
N -120 0 -20 0 {lab=en}
N 300 0 400 0 {lab=enb}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l1 lab=vss}
N 260 0 180 0 {lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vdd}
T {p twice n for about equal on-resistance over the swing} 420 -100 0 0 0.2 0.2 {}
T {smallest hv switch; it drives one latch or inverter gate} 420 90 0 0 0.2 0.2 {}
