v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 860 -100 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -300 2 0 {name=p2 lab=vdd}
C {iopin.sym} -400 300 2 0 {name=p3 lab=vss}
N -400 -300 760 -300 {lab=vdd}
N -400 300 760 300 {lab=vss}
T {start-up} -360 -360 0 0 0.25 0.25 {}
T {constant-gm core} -40 -360 0 0 0.25 0.25 {}
T {output} 660 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -240 0 0 {name=MS1 w=0.5u l=20u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {weak pull-up, about 2 ua} -440 -200 0 0 0.2 0.2 {}
N -280 -300 -280 -270 {lab=vdd}
C {lab_pin.sym} -320 -240 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -280 -240 2 0 {name=l2 lab=vdd}
N -280 -210 -280 30 {lab=st}
C {lab_pin.sym} -280 -160 0 0 {name=l3 lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MS2 w=4u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pulls st low once the core runs} -460 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 60 0 0 {name=l4 lab=n1}
C {lab_pin.sym} -280 60 2 0 {name=l5 lab=vss}
N -280 90 -280 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -100 0 0 {name=MST w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {start-up device, off once the core runs} -240 -180 0 0 0.2 0.2 {}
N -280 -100 -160 -100 {lab=st}
C {lab_pin.sym} -120 -130 2 0 {name=l6 lab=p1}
C {lab_pin.sym} -120 -100 2 0 {name=l7 lab=vss}
N -120 -70 -120 -40 {lab=n1}
N -120 -40 -20 -40 {lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 1 {name=MP1 w=16u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {mirror, 20 ua} -100 -200 0 0 0.2 0.2 {}
N -20 -300 -20 -270 {lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l8 lab=vdd}
N -20 -210 -20 30 {lab=n1}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 1 {name=MN1 w=10u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {unit diode} -110 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=vss}
N -20 90 -20 300 {lab=vss}
N 20 60 60 60 {lab=n1}
N 60 60 60 0 {lab=n1}
N 60 0 -20 0 {lab=n1}
N 60 60 60 130 {lab=n1}
C {sg13g2_pr/cap_cmim.sym} 60 160 0 0 {name=CD2 w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
T {0.34 pf} 70 150 0 0 0.2 0.2 {}
N 60 190 60 300 {lab=vss}
T {the two capacitors hold the core at zero current on a fast supply ramp, so that start-up rests on mst} -100 340 0 0 0.2 0.2 {}
N 20 -240 180 -240 {lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MP2 w=16u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {diode, 20 ua} 240 -220 0 0 0.2 0.2 {}
N 220 -300 220 -270 {lab=vdd}
C {lab_pin.sym} 220 -240 2 0 {name=l11 lab=vdd}
N 100 -240 100 -160 {lab=p1}
N 100 -160 220 -160 {lab=p1}
N 220 -210 220 30 {lab=p1}
C {lab_pin.sym} 220 -100 2 0 {name=l12 lab=p1}
C {sg13g2_pr/cap_cmim.sym} 140 -70 0 0 {name=CD1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {0.6 pf} 150 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -100 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 140 -40 0 0 {name=l14 lab=vdd}
N 220 0 580 0 {lab=p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2a w=10u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=MN2b w=10u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 60 0 0 {name=MN2c w=10u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MN2d w=10u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {4 units, k = 4} 360 -30 0 0 0.2 0.2 {}
N 340 0 340 30 {lab=p1}
N 460 0 460 30 {lab=p1}
N 580 0 580 30 {lab=p1}
C {lab_pin.sym} 180 60 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 300 60 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 420 60 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 540 60 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 220 60 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 340 60 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 460 60 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 580 60 2 0 {name=l22 lab=vss}
N 220 90 220 120 {lab=rs}
N 340 90 340 120 {lab=rs}
N 460 90 460 120 {lab=rs}
N 580 90 580 120 {lab=rs}
N 220 120 580 120 {lab=rs}
C {lab_pin.sym} 580 120 2 0 {name=l23 lab=rs}
N 400 120 400 170 {lab=rs}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R1 w=2u l=51u m=1 b=0 model=rppd spiceprefix=X body=vss}
T {sets gm of mn1 near 1/r1} 420 190 0 0 0.2 0.2 {}
N 400 230 400 300 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -240 0 0 {name=MP3 w=16u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {20 ua into the ota reference diode} 640 -60 0 0 0.2 0.2 {}
N 720 -300 720 -270 {lab=vdd}
C {lab_pin.sym} 720 -240 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 680 -240 0 0 {name=l25 lab=p1}
N 720 -210 720 -100 {lab=ibias}
N 720 -100 860 -100 {lab=ibias}
