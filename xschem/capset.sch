v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -60 2 0 {name=p1 lab=topp}
C {iopin.sym} -120 420 2 0 {name=p2 lab=topn}
C {iopin.sym} -120 60 2 0 {name=p3 lab=csp}
C {iopin.sym} -120 300 2 0 {name=p4 lab=csn}
C {iopin.sym} 1020 100 0 0 {name=p5 lab=cfp}
C {iopin.sym} 1020 260 0 0 {name=p6 lab=cfn}
C {iopin.sym} -120 520 2 0 {name=p7 lab=vss}
T {one instance per unit, so that every unit draws its own mismatch} 0 -160 0 0 0.2 0.2 {}
T {unit 6.2 x 6.2 um, 59 ff} 0 -130 0 0 0.2 0.2 {}
T {cs: 7 units} 120 -100 0 0 0.2 0.2 {}
T {cf: 8 units, a = 7/8 keeps forced-code residues in range} 480 -100 0 0 0.2 0.2 {}
T {vss is kept for the dummy ring of the drawn array} -100 540 0 0 0.2 0.2 {}
N -120 -60 900 -60 {lab=topp}
N -120 60 360 60 {lab=csp}
N 480 100 1020 100 {lab=cfp}
N -120 420 900 420 {lab=topn}
N -120 300 360 300 {lab=csn}
N 480 260 1020 260 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSp0 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 0 -60 0 -30 {lab=topp}
N 0 30 0 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 0 360 2 0 {name=CSn0 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 0 390 0 420 {lab=topn}
N 0 300 0 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=CSp1 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 60 -60 60 -30 {lab=topp}
N 60 30 60 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 60 360 2 0 {name=CSn1 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 60 390 60 420 {lab=topn}
N 60 300 60 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CSp2 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 120 -60 120 -30 {lab=topp}
N 120 30 120 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 120 360 2 0 {name=CSn2 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 120 390 120 420 {lab=topn}
N 120 300 120 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 180 0 0 0 {name=CSp3 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 180 -60 180 -30 {lab=topp}
N 180 30 180 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 180 360 2 0 {name=CSn3 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 180 390 180 420 {lab=topn}
N 180 300 180 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CSp4 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 240 -60 240 -30 {lab=topp}
N 240 30 240 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 240 360 2 0 {name=CSn4 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 240 390 240 420 {lab=topn}
N 240 300 240 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSp5 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 300 -60 300 -30 {lab=topp}
N 300 30 300 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 300 360 2 0 {name=CSn5 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 300 390 300 420 {lab=topn}
N 300 300 300 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CSp6 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 360 -60 360 -30 {lab=topp}
N 360 30 360 60 {lab=csp}
C {sg13g2_pr/cap_cmim.sym} 360 360 2 0 {name=CSn6 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 360 390 360 420 {lab=topn}
N 360 300 360 330 {lab=csn}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CFp0 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 480 -60 480 -30 {lab=topp}
N 480 30 480 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 480 360 2 0 {name=CFn0 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 480 390 480 420 {lab=topn}
N 480 260 480 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=CFp1 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 540 -60 540 -30 {lab=topp}
N 540 30 540 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 540 360 2 0 {name=CFn1 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 540 390 540 420 {lab=topn}
N 540 260 540 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CFp2 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 600 -60 600 -30 {lab=topp}
N 600 30 600 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 600 360 2 0 {name=CFn2 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 600 390 600 420 {lab=topn}
N 600 260 600 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=CFp3 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 660 -60 660 -30 {lab=topp}
N 660 30 660 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 660 360 2 0 {name=CFn3 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 660 390 660 420 {lab=topn}
N 660 260 660 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CFp4 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 720 -60 720 -30 {lab=topp}
N 720 30 720 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 720 360 2 0 {name=CFn4 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 720 390 720 420 {lab=topn}
N 720 260 720 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CFp5 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 780 -60 780 -30 {lab=topp}
N 780 30 780 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 780 360 2 0 {name=CFn5 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 780 390 780 420 {lab=topn}
N 780 260 780 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CFp6 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 840 -60 840 -30 {lab=topp}
N 840 30 840 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 840 360 2 0 {name=CFn6 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 840 390 840 420 {lab=topn}
N 840 260 840 330 {lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CFp7 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 900 -60 900 -30 {lab=topp}
N 900 30 900 100 {lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 900 360 2 0 {name=CFn7 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
N 900 390 900 420 {lab=topn}
N 900 260 900 330 {lab=cfn}
