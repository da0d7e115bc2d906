v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=refp}
C {iopin.sym} 0 660 1 0 {name=p2 lab=refn}
C {iopin.sym} 320 200 0 0 {name=p3 lab=thp}
C {iopin.sym} 320 360 0 0 {name=p4 lab=thn}
C {iopin.sym} -200 720 2 0 {name=p5 lab=vss}
N 0 -100 0 -30 {lab=refp}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 30 0 50 {lab=upper1}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=R2 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 110 0 130 {lab=upper2}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R3 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 190 0 210 {lab=thp}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R4 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 270 0 290 {lab=middle}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R5 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 350 0 370 {lab=thn}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R6 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 430 0 450 {lab=lower1}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R7 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 510 0 530 {lab=lower2}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R8 w=2u l=18.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
N 0 590 0 660 {lab=refn}
T {eight 2.41 kohm units, 55 uA from refp to refn} 40 -60 0 0 0.2 0.2 {}
T {taps at vcm +- 132.5 mv (3:2:3)} 40 560 0 0 0.2 0.2 {}
N 0 200 320 200 {lab=thp}
N 0 360 320 360 {lab=thn}
N 160 200 160 230 {lab=thp}
C {sg13g2_pr/cap_cmim.sym} 160 260 0 0 {name=Cthp model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 160 290 160 330 {lab=vss}
C {lab_pin.sym} 160 330 3 0 {name=l1 sig_type=std_logic lab=vss}
N 240 360 240 390 {lab=thn}
C {sg13g2_pr/cap_cmim.sym} 240 420 0 0 {name=Cthn model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 240 450 240 720 {lab=vss}
N -200 720 240 720 {lab=vss}
T {2 pf each: the comparators' kick settles within the strobe} 180 460 0 0 0.2 0.2 {}
