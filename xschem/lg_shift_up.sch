v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 10 0 0 {name=p1 lab=in}
C {opin.sym} 280 -30 0 0 {name=p2 lab=out}
C {opin.sym} 280 110 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -120 2 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -200 2 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 2 0 {name=p6 lab=vss}
N -400 -200 160 -200 {lab=vdd}
N -400 -120 -160 -120 {lab=vddd}
N -400 240 160 240 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -40 0 0 {name=MPL w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=MNL w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N -200 -120 -200 -70 {lab=vddd}
N -200 -40 -180 -40 {lab=vddd}
N -180 -40 -180 -120 {lab=vddd}
N -200 -10 -200 30 {lab=inb}
N -200 90 -200 240 {lab=vss}
N -200 60 -180 60 {lab=vss}
N -180 60 -180 240 {lab=vss}
N -400 10 -260 10 {lab=in}
N -260 -40 -260 60 {lab=in}
N -260 -40 -240 -40 {lab=in}
N -260 60 -240 60 {lab=in}
N -300 10 -300 200 {lab=in}
N -300 200 -80 200 {lab=in}
N -80 200 -80 60 {lab=in}
N -80 60 -60 60 {lab=in}
N -200 10 -120 10 {lab=inb}
N -120 10 -120 160 {lab=inb}
N -120 160 80 160 {lab=inb}
N 80 160 80 60 {lab=inb}
N 80 60 100 60 {lab=inb}
C {lab_wire.sym} -160 10 0 0 {name=l1 lab=inb}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 60 0 0 {name=MNB w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 60 0 0 {name=MNO w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N -20 -70 -20 30 {lab=outb}
N -20 90 -20 240 {lab=vss}
N -20 60 0 60 {lab=vss}
N 0 60 0 240 {lab=vss}
N 140 -70 140 30 {lab=out}
N 140 90 140 240 {lab=vss}
N 140 60 160 60 {lab=vss}
N 160 60 160 240 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 1 {name=MPB w=0.5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=MPO w=0.5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -20 -200 -20 -130 {lab=vdd}
N -20 -100 -40 -100 {lab=vdd}
N -40 -100 -40 -200 {lab=vdd}
N 140 -200 140 -130 {lab=vdd}
N 140 -100 160 -100 {lab=vdd}
N 160 -100 160 -200 {lab=vdd}
N 20 -100 40 -100 {lab=out}
N 40 -100 40 -30 {lab=out}
N 40 -30 140 -30 {lab=out}
N 100 -100 80 -100 {lab=outb}
N 80 -100 80 -50 {lab=outb}
N 80 -50 -20 -50 {lab=outb}
N 140 -30 280 -30 {lab=out}
N -20 0 60 0 {lab=outb}
N 60 0 60 110 {lab=outb}
N 60 110 280 110 {lab=outb}
T {input inverter in the vddd domain} -380 -100 0 0 0.2 0.2 {}
T {wide pull-downs win against the pmos at vddd = 1.08 V, ss_cold} -60 260 0 0 0.2 0.2 {}
T {weak cross-coupled load, slow rise is fine for pins set half a clock ahead} -60 -260 0 0 0.2 0.2 {}
