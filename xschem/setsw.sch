v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 500 -710 0 0 {name=p1 lab=topp}
C {iopin.sym} 500 1090 0 0 {name=p2 lab=topn}
C {iopin.sym} 700 -160 0 0 {name=p3 lab=csp}
C {iopin.sym} 700 560 0 0 {name=p4 lab=csn}
C {iopin.sym} 700 -480 0 0 {name=p5 lab=cfp}
C {iopin.sym} 700 860 0 0 {name=p6 lab=cfn}
C {iopin.sym} -100 -640 2 0 {name=p7 lab=sump}
C {iopin.sym} -100 1020 2 0 {name=p8 lab=sumn}
C {iopin.sym} -100 -410 2 0 {name=p9 lab=outp}
C {iopin.sym} -100 790 2 0 {name=p10 lab=outn}
C {iopin.sym} -100 -780 2 0 {name=p11 lab=vcm}
C {iopin.sym} -100 -220 2 0 {name=p12 lab=refp}
C {iopin.sym} -100 -100 2 0 {name=p13 lab=refn}
C {ipin.sym} -400 -800 0 0 {name=p14 lab=ts}
C {ipin.sym} -400 -760 0 0 {name=p15 lab=tsb}
C {ipin.sym} -400 -720 0 0 {name=p16 lab=ta}
C {ipin.sym} -400 -680 0 0 {name=p17 lab=tab}
C {ipin.sym} -400 -600 0 0 {name=p18 lab=cfo}
C {ipin.sym} -400 -560 0 0 {name=p19 lab=cfob}
C {ipin.sym} -400 -520 0 0 {name=p20 lab=cso}
C {ipin.sym} -400 -480 0 0 {name=p21 lab=csob}
C {ipin.sym} -400 -360 0 0 {name=p22 lab=dp}
C {ipin.sym} -400 -320 0 0 {name=p23 lab=dpb}
C {ipin.sym} -400 -280 0 0 {name=p24 lab=dn}
C {ipin.sym} -400 -240 0 0 {name=p25 lab=dnb}
C {ipin.sym} -400 -160 0 0 {name=p26 lab=dm}
C {ipin.sym} -400 -120 0 0 {name=p27 lab=dmb}
C {ipin.sym} -400 -40 0 0 {name=p28 lab=cc}
C {ipin.sym} -400 0 0 0 {name=p29 lab=ccb}
C {iopin.sym} -400 100 2 0 {name=p30 lab=vdd}
C {iopin.sym} -400 140 2 0 {name=p31 lab=vss}
T {p side} 300 -900 0 0 0.3 0.3 {}
T {n side, mirrored; its dac swaps refp and refn} 300 1280 0 0 0.3 0.3 {}
N -100 -780 170 -780 {lab=vcm}
N 100 -780 100 1160 {lab=vcm}
N -100 -640 170 -640 {lab=sump}
N -100 -410 140 -410 {lab=outp}
N 140 -480 140 -340 {lab=outp}
N 140 -480 170 -480 {lab=outp}
N 140 -340 170 -340 {lab=outp}
N -100 -220 170 -220 {lab=refp}
N 60 -220 60 620 {lab=refp}
N -100 -100 170 -100 {lab=refn}
N 20 -100 20 500 {lab=refn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -800 1 0 {name=MN1 w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -740 3 0 {name=MP2 w=12u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {top plate to vcm, opened first: 885 ff settles well inside 1 ns} 250 -840 0 0 0.2 0.2 {}
N 170 -780 170 -760 {lab=vcm}
N 230 -780 230 -760 {lab=topp}
C {lab_pin.sym} 200 -820 3 0 {name=l1 lab=ts}
C {lab_pin.sym} 200 -720 1 0 {name=l2 lab=tsb}
C {lab_pin.sym} 200 -780 1 0 {name=l3 lab=vss}
C {lab_pin.sym} 200 -760 3 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -660 1 0 {name=MN3 w=8u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 3 0 {name=MP4 w=16u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {in the feedback loop, kept near 150 ohm} 250 -700 0 0 0.2 0.2 {}
N 170 -640 170 -620 {lab=sump}
N 230 -640 230 -620 {lab=topp}
C {lab_pin.sym} 200 -680 3 0 {name=l5 lab=ta}
C {lab_pin.sym} 200 -580 1 0 {name=l6 lab=tab}
C {lab_pin.sym} 200 -640 1 0 {name=l7 lab=vss}
C {lab_pin.sym} 200 -620 3 0 {name=l8 lab=vdd}
N 230 -780 400 -780 {lab=topp}
N 230 -640 400 -640 {lab=topp}
N 400 -780 400 -640 {lab=topp}
N 400 -710 500 -710 {lab=topp}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 1 0 {name=MN5 w=8u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -440 3 0 {name=MP6 w=16u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {closes the loop around cf, same size as the summing switch} 250 -540 0 0 0.2 0.2 {}
N 170 -480 170 -460 {lab=outp}
N 230 -480 230 -460 {lab=cfp}
C {lab_pin.sym} 200 -520 3 0 {name=l9 lab=cfo}
C {lab_pin.sym} 200 -420 1 0 {name=l10 lab=cfob}
C {lab_pin.sym} 200 -480 1 0 {name=l11 lab=vss}
C {lab_pin.sym} 200 -460 3 0 {name=l12 lab=vdd}
N 230 -480 700 -480 {lab=cfp}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -360 1 0 {name=MN7 w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 3 0 {name=MP8 w=12u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {samples the residue onto cs} 250 -400 0 0 0.2 0.2 {}
N 170 -340 170 -320 {lab=outp}
N 230 -340 230 -320 {lab=csp}
C {lab_pin.sym} 200 -380 3 0 {name=l13 lab=cso}
C {lab_pin.sym} 200 -280 1 0 {name=l14 lab=csob}
C {lab_pin.sym} 200 -340 1 0 {name=l15 lab=vss}
C {lab_pin.sym} 200 -320 3 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 3 0 {name=MP9 w=8u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {refp at 2.03 v passes through the pmos alone} 250 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -180 1 0 {name=l17 lab=dpb}
C {lab_pin.sym} 200 -220 3 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 1 0 {name=MN10 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {refn at 0.97 v through the nmos alone} 250 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -140 3 0 {name=l19 lab=dn}
C {lab_pin.sym} 200 -100 1 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 1 0 {name=MN11 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 3 0 {name=MP12 w=8u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {mid code, cs bottom to vcm} 250 -40 0 0 0.2 0.2 {}
N 100 0 170 0 {lab=vcm}
N 170 0 170 20 {lab=vcm}
N 230 0 230 20 {lab=csp}
C {lab_pin.sym} 200 -40 3 0 {name=l21 lab=dm}
C {lab_pin.sym} 200 60 1 0 {name=l22 lab=dmb}
C {lab_pin.sym} 200 0 1 0 {name=l23 lab=vss}
C {lab_pin.sym} 200 20 3 0 {name=l24 lab=vdd}
N 230 -340 530 -340 {lab=csp}
N 230 -220 400 -220 {lab=csp}
N 230 -100 400 -100 {lab=csp}
N 230 0 400 0 {lab=csp}
N 400 -340 400 0 {lab=csp}
N 400 -160 700 -160 {lab=csp}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -360 1 0 {name=MN13 w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 3 0 {name=MP14 w=12u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {joins cs to cf while tracking the input} 500 -420 0 0 0.2 0.2 {}
N 530 -340 530 -320 {lab=csp}
N 590 -340 590 -320 {lab=cfp}
N 590 -340 620 -340 {lab=cfp}
N 620 -340 620 -480 {lab=cfp}
C {lab_pin.sym} 560 -380 3 0 {name=l25 lab=cc}
C {lab_pin.sym} 560 -280 1 0 {name=l26 lab=ccb}
C {lab_pin.sym} 560 -340 1 0 {name=l27 lab=vss}
C {lab_pin.sym} 560 -320 3 0 {name=l28 lab=vdd}
N 100 1160 170 1160 {lab=vcm}
N -100 1020 170 1020 {lab=sumn}
N -100 790 140 790 {lab=outn}
N 140 720 140 860 {lab=outn}
N 140 860 170 860 {lab=outn}
N 140 720 170 720 {lab=outn}
N 60 620 170 620 {lab=refp}
N 20 500 170 500 {lab=refn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1140 1 0 {name=MN15 w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 3 0 {name=MP16 w=12u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 170 1160 170 1180 {lab=vcm}
N 230 1160 230 1180 {lab=topn}
C {lab_pin.sym} 200 1120 3 0 {name=l29 lab=ts}
C {lab_pin.sym} 200 1220 1 0 {name=l30 lab=tsb}
C {lab_pin.sym} 200 1160 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 200 1180 3 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 1 0 {name=MN17 w=8u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1060 3 0 {name=MP18 w=16u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 170 1020 170 1040 {lab=sumn}
N 230 1020 230 1040 {lab=topn}
C {lab_pin.sym} 200 980 3 0 {name=l33 lab=ta}
C {lab_pin.sym} 200 1080 1 0 {name=l34 lab=tab}
C {lab_pin.sym} 200 1020 1 0 {name=l35 lab=vss}
C {lab_pin.sym} 200 1040 3 0 {name=l36 lab=vdd}
N 230 1160 400 1160 {lab=topn}
N 230 1020 400 1020 {lab=topn}
N 400 1020 400 1160 {lab=topn}
N 400 1090 500 1090 {lab=topn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 840 1 0 {name=MN19 w=8u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 3 0 {name=MP20 w=16u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 170 860 170 880 {lab=outn}
N 230 860 230 880 {lab=cfn}
C {lab_pin.sym} 200 820 3 0 {name=l37 lab=cfo}
C {lab_pin.sym} 200 920 1 0 {name=l38 lab=cfob}
C {lab_pin.sym} 200 860 1 0 {name=l39 lab=vss}
C {lab_pin.sym} 200 880 3 0 {name=l40 lab=vdd}
N 230 860 700 860 {lab=cfn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 1 0 {name=MN21 w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 760 3 0 {name=MP22 w=12u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 170 720 170 740 {lab=outn}
N 230 720 230 740 {lab=csn}
C {lab_pin.sym} 200 680 3 0 {name=l41 lab=cso}
C {lab_pin.sym} 200 780 1 0 {name=l42 lab=csob}
C {lab_pin.sym} 200 720 1 0 {name=l43 lab=vss}
C {lab_pin.sym} 200 740 3 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 3 0 {name=MP23 w=8u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 200 660 1 0 {name=l45 lab=dnb}
C {lab_pin.sym} 200 620 3 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 1 0 {name=MN24 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 200 460 3 0 {name=l47 lab=dp}
C {lab_pin.sym} 200 500 1 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 1 0 {name=MN25 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 420 3 0 {name=MP26 w=8u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 100 380 170 380 {lab=vcm}
N 170 380 170 400 {lab=vcm}
N 230 380 230 400 {lab=csn}
C {lab_pin.sym} 200 340 3 0 {name=l49 lab=dm}
C {lab_pin.sym} 200 440 1 0 {name=l50 lab=dmb}
C {lab_pin.sym} 200 380 1 0 {name=l51 lab=vss}
C {lab_pin.sym} 200 400 3 0 {name=l52 lab=vdd}
N 230 720 530 720 {lab=csn}
N 230 620 400 620 {lab=csn}
N 230 500 400 500 {lab=csn}
N 230 380 400 380 {lab=csn}
N 400 380 400 720 {lab=csn}
N 400 560 700 560 {lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 700 1 0 {name=MN27 w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 760 3 0 {name=MP28 w=12u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 530 720 530 740 {lab=csn}
N 590 720 590 740 {lab=cfn}
N 590 720 620 720 {lab=cfn}
N 620 720 620 860 {lab=cfn}
C {lab_pin.sym} 560 680 3 0 {name=l53 lab=cc}
C {lab_pin.sym} 560 780 1 0 {name=l54 lab=ccb}
C {lab_pin.sym} 560 720 1 0 {name=l55 lab=vss}
C {lab_pin.sym} 560 740 3 0 {name=l56 lab=vdd}
