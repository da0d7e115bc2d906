v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=topp}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=topn}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=csp}
C {iopin.sym} -200 -420 0 0 {name=p4 lab=csn}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=cfp}
C {iopin.sym} -200 -500 0 0 {name=p6 lab=cfn}
C {iopin.sym} -200 -540 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSp0 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=csp}
T {unit 6.2 x 6.2 um, 59 fF, one instance each so every unit draws its own mismatch} -60 50 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSp1 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=topp}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=csp}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CSp2 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=topp}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=csp}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CSp3 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=topp}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=csp}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CSp4 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 lab=topp}
C {lab_pin.sym} 1680 30 0 1 {name=l10 lab=csp}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CSp5 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 lab=topp}
C {lab_pin.sym} 2100 30 0 1 {name=l12 lab=csp}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CSp6 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=topp}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=csp}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=CFp0 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=topp}
C {lab_pin.sym} 420 290 0 1 {name=l16 lab=cfp}
T {Cf 8 units against Cs 7, a = 7/8 keeps forced-code residues inside the range} 360 310 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=CFp1 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l17 lab=topp}
C {lab_pin.sym} 840 290 0 1 {name=l18 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=CFp2 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l19 lab=topp}
C {lab_pin.sym} 1260 290 0 1 {name=l20 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=CFp3 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l21 lab=topp}
C {lab_pin.sym} 1680 290 0 1 {name=l22 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=CFp4 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l23 lab=topp}
C {lab_pin.sym} 2100 290 0 1 {name=l24 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CFp5 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l25 lab=topp}
C {lab_pin.sym} 0 550 0 1 {name=l26 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CFp6 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l27 lab=topp}
C {lab_pin.sym} 420 550 0 1 {name=l28 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=CFp7 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l29 lab=topp}
C {lab_pin.sym} 840 550 0 1 {name=l30 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 1260 520 0 0 {name=CSn0 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l31 lab=topn}
C {lab_pin.sym} 1260 550 0 1 {name=l32 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=CSn1 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 490 0 1 {name=l33 lab=topn}
C {lab_pin.sym} 1680 550 0 1 {name=l34 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 2100 520 0 0 {name=CSn2 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l35 lab=topn}
C {lab_pin.sym} 2100 550 0 1 {name=l36 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CSn3 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l37 lab=topn}
C {lab_pin.sym} 0 810 0 1 {name=l38 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 420 780 0 0 {name=CSn4 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l39 lab=topn}
C {lab_pin.sym} 420 810 0 1 {name=l40 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=CSn5 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l41 lab=topn}
C {lab_pin.sym} 840 810 0 1 {name=l42 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=CSn6 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l43 lab=topn}
C {lab_pin.sym} 1260 810 0 1 {name=l44 lab=csn}
C {sg13g2_pr/cap_cmim.sym} 1680 780 0 0 {name=CFn0 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 750 0 1 {name=l45 lab=topn}
C {lab_pin.sym} 1680 810 0 1 {name=l46 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=CFn1 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l47 lab=topn}
C {lab_pin.sym} 2100 810 0 1 {name=l48 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CFn2 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l49 lab=topn}
C {lab_pin.sym} 0 1070 0 1 {name=l50 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=CFn3 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l51 lab=topn}
C {lab_pin.sym} 420 1070 0 1 {name=l52 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=CFn4 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1010 0 1 {name=l53 lab=topn}
C {lab_pin.sym} 840 1070 0 1 {name=l54 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=CFn5 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l55 lab=topn}
C {lab_pin.sym} 1260 1070 0 1 {name=l56 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=CFn6 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=l57 lab=topn}
C {lab_pin.sym} 1680 1070 0 1 {name=l58 lab=cfn}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=CFn7 w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l59 lab=topn}
C {lab_pin.sym} 2100 1070 0 1 {name=l60 lab=cfn}
T {drafted with tools/draft_sch.py, edited as a schematic since} -400 -500 0 0 0.2 0.2 {}
