v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 80 2 0 {name=p1 lab=inp}
C {iopin.sym} 400 80 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 2 0 {name=p3 lab=outp}
C {iopin.sym} 400 -220 0 0 {name=p4 lab=outn}
C {iopin.sym} -1300 -100 2 0 {name=p5 lab=vcm}
C {ipin.sym} -1300 300 0 0 {name=p6 lab=ck1}
C {ipin.sym} -1300 330 0 0 {name=p7 lab=ck1b}
C {ipin.sym} -1300 360 0 0 {name=p8 lab=ck2}
C {ipin.sym} -1300 390 0 0 {name=p9 lab=ck2b}
C {ipin.sym} -1300 240 0 0 {name=p10 lab=rst}
C {ipin.sym} -1300 270 0 0 {name=p11 lab=rstb}
C {iopin.sym} -1300 100 2 0 {name=p12 lab=ibias}
C {iopin.sym} -1300 -500 2 0 {name=p13 lab=vdd}
C {iopin.sym} -1300 440 2 0 {name=p14 lab=vss}
N -1300 -500 2600 -500 {lab=vdd}
N -1300 440 2600 440 {lab=vss}
T {bias: 20 ua in, cascode biases from replicas with triode devices} -1220 -600 0 0 0.3 0.3 {}
T {folded cascode} -200 -600 0 0 0.3 0.3 {}
T {switched-capacitor cmfb: bank a joins the outputs in p1, bank b in p2, the other is refreshed} 660 -600 0 0 0.3 0.3 {}
T {reset} 2340 -600 0 0 0.3 0.3 {}
N -1300 100 -1100 100 {lab=ibias}
N -1100 100 -1100 170 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 200 0 0 {name=MB1 w=12u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {reference diode, 20 ua in} -1240 260 0 0 0.2 0.2 {}
N -1140 200 -1160 200 {lab=ibias}
N -1160 200 -1160 130 {lab=ibias}
N -1160 130 -1100 130 {lab=ibias}
C {lab_pin.sym} -1100 200 2 0 {name=l1 lab=vss}
N -1100 230 -1100 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -970 -400 0 0 {name=MB3 w=9u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {1/20 of a folding source} -1060 -450 0 0 0.2 0.2 {}
N -950 -500 -950 -430 {lab=vdd}
C {lab_pin.sym} -950 -400 2 0 {name=l2 lab=vdd}
N -950 -370 -950 170 {lab=vbp}
N -990 -400 -1010 -400 {lab=vbp}
N -1010 -400 -1010 -340 {lab=vbp}
N -1010 -340 -950 -340 {lab=vbp}
C {lab_pin.sym} -950 -200 0 0 {name=l3 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} -970 200 0 0 {name=MB2 w=6u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {10 ua for the pmos diode} -1000 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -990 200 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} -950 200 2 0 {name=l5 lab=vss}
N -950 230 -950 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -400 0 0 {name=MB4 w=9u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {10 ua for the nmos cascode bias} -860 -450 0 0 0.2 0.2 {}
N -800 -500 -800 -430 {lab=vdd}
C {lab_pin.sym} -800 -400 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} -840 -400 0 0 {name=l7 lab=vbp}
N -800 -370 -800 50 {lab=vbnc}
C {lab_pin.sym} -800 -200 2 0 {name=l8 lab=vbnc}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 80 0 0 {name=MB5 w=8.4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {cascode replica, same density} -860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 80 0 0 {name=l9 lab=vbnc}
C {lab_pin.sym} -800 80 2 0 {name=l10 lab=vss}
N -800 110 -800 170 {lab=rn}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 200 0 0 {name=MB8 w=1u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {triode, sets sink vds near 0.4 v} -860 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 200 0 0 {name=l11 lab=vbnc}
C {lab_pin.sym} -800 200 2 0 {name=l12 lab=vss}
N -800 230 -800 440 {lab=vss}
C {lab_pin.sym} -800 140 2 0 {name=l13 lab=rn}
C {sg13g2_pr/sg13_hv_pmos.sym} -670 -400 0 0 {name=MB9 w=2u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {triode} -640 -420 0 0 0.2 0.2 {}
N -650 -500 -650 -430 {lab=vdd}
C {lab_pin.sym} -650 -400 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} -690 -400 0 0 {name=l15 lab=vbpc}
N -650 -370 -650 -310 {lab=rp}
C {lab_pin.sym} -650 -340 2 0 {name=l16 lab=rp}
C {sg13g2_pr/sg13_hv_pmos.sym} -670 -280 0 0 {name=MB7 w=5.3u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode replica, same density} -640 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -690 -280 0 0 {name=l17 lab=vbpc}
C {lab_pin.sym} -650 -280 2 0 {name=l18 lab=vdd}
N -650 -250 -650 170 {lab=vbpc}
C {lab_pin.sym} -650 -100 2 0 {name=l19 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} -670 200 0 0 {name=MB6 w=6u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {10 ua for the pmos cascode bias} -700 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -690 200 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} -650 200 2 0 {name=l21 lab=vss}
N -650 230 -650 440 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -400 0 0 {name=M5 w=180u l=2u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -400 0 1 {name=M6 w=180u l=2u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
T {folding sources, 200 ua: 1.25 times the tail} -60 -460 0 0 0.2 0.2 {}
N -100 -500 -100 -430 {lab=vdd}
N 100 -500 100 -430 {lab=vdd}
C {lab_pin.sym} -140 -400 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 140 -400 2 0 {name=l23 lab=vbp}
C {lab_pin.sym} -100 -400 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 100 -400 0 0 {name=l25 lab=vdd}
N -100 -370 -100 -310 {lab=fp}
N 100 -370 100 -310 {lab=fn}
C {lab_pin.sym} -100 -360 2 0 {name=l26 lab=fp}
C {lab_pin.sym} 100 -360 0 0 {name=l27 lab=fn}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -280 0 0 {name=M3 w=64u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -280 0 1 {name=M4 w=64u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
T {pmos cascodes, 120 ua} -60 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -280 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 140 -280 2 0 {name=l29 lab=vbpc}
C {lab_pin.sym} -100 -280 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 100 -280 0 0 {name=l31 lab=vdd}
N -100 -250 -100 -190 {lab=outp}
N 100 -250 100 -190 {lab=outn}
N -100 -220 -400 -220 {lab=outp}
N 100 -220 400 -220 {lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -160 0 0 {name=M7 w=100u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -160 0 1 {name=M8 w=100u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
T {nmos cascodes, 2 um for 78 db at tt} -60 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -160 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 140 -160 2 0 {name=l33 lab=vbnc}
C {lab_pin.sym} -100 -160 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 100 -160 0 0 {name=l35 lab=vss}
N -100 -130 -100 -70 {lab=sp}
N 100 -130 100 -70 {lab=sn}
C {lab_pin.sym} -100 -100 2 0 {name=l36 lab=sp}
C {lab_pin.sym} 100 -100 0 0 {name=l37 lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -40 0 0 {name=M9 w=78u l=2u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -40 0 1 {name=M10 w=78u l=2u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
T {sinks, set by the cmfb node ctl} -60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -40 0 0 {name=l38 lab=ctl}
C {lab_pin.sym} 140 -40 2 0 {name=l39 lab=ctl}
C {lab_pin.sym} -100 -40 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 100 -40 0 0 {name=l41 lab=vss}
N -100 -10 -100 440 {lab=vss}
N 100 -10 100 440 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 80 0 0 {name=M1 w=128u l=1u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 80 0 1 {name=M2 w=128u l=1u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
T {input pair, 128 um2 each, l of 1 um: short-l roll-off tripled the offset} -380 130 0 0 0.2 0.2 {}
N -400 80 -240 80 {lab=inp}
N 400 80 240 80 {lab=inn}
C {lab_pin.sym} -200 80 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 200 80 0 0 {name=l43 lab=vss}
N -200 50 -200 -340 {lab=fp}
N -200 -340 -100 -340 {lab=fp}
N 200 50 200 -340 {lab=fn}
N 200 -340 100 -340 {lab=fn}
N -200 110 -200 160 {lab=tail}
N -200 160 200 160 {lab=tail}
N 200 160 200 110 {lab=tail}
N 0 160 0 190 {lab=tail}
C {lab_pin.sym} 0 160 1 0 {name=l44 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 220 0 0 {name=M0 w=96u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
T {tail 160 ua, 8 times the reference} 20 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 220 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 0 220 2 0 {name=l46 lab=vss}
N 0 250 0 440 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -120 0 0 {name=CCp model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=CCn model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
T {59 ff sense} -380 -60 0 0 0.2 0.2 {}
N -300 -220 -300 -150 {lab=outp}
N 300 -220 300 -150 {lab=outn}
C {lab_pin.sym} -300 -90 3 0 {name=l47 lab=ctl}
C {lab_pin.sym} 300 -90 3 0 {name=l48 lab=ctl}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CAp model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {39 ff} 620 -110 0 0 0.2 0.2 {}
N 700 -130 740 -130 {lab=aop}
N 740 -400 740 -130 {lab=aop}
N 740 -400 770 -400 {lab=aop}
N 740 -280 770 -280 {lab=aop}
N 740 -160 770 -160 {lab=aop}
C {lab_pin.sym} 740 -200 0 0 {name=l49 lab=aop}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -420 1 0 {name=MAp1 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -360 3 0 {name=MAp2 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 770 -400 770 -380 {lab=aop}
N 830 -400 830 -380 {lab=outp}
C {lab_pin.sym} 830 -400 2 0 {name=l50 lab=outp}
C {lab_pin.sym} 800 -440 3 0 {name=l51 lab=ck1}
C {lab_pin.sym} 800 -340 1 0 {name=l52 lab=ck1b}
C {lab_pin.sym} 800 -400 1 0 {name=l53 lab=vss}
C {lab_pin.sym} 800 -380 3 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 1 0 {name=MAp4 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 3 0 {name=MAp5 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 770 -280 770 -260 {lab=aop}
N 830 -280 830 -260 {lab=vcm}
C {lab_pin.sym} 830 -280 2 0 {name=l55 lab=vcm}
C {lab_pin.sym} 800 -320 3 0 {name=l56 lab=ck2}
C {lab_pin.sym} 800 -220 1 0 {name=l57 lab=ck2b}
C {lab_pin.sym} 800 -280 1 0 {name=l58 lab=vss}
C {lab_pin.sym} 800 -260 3 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 1 0 {name=MAp7 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 3 0 {name=MAp8 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 770 -160 770 -140 {lab=aop}
N 830 -160 830 -140 {lab=vcm}
C {lab_pin.sym} 830 -160 2 0 {name=l60 lab=vcm}
C {lab_pin.sym} 800 -200 3 0 {name=l61 lab=rst}
C {lab_pin.sym} 800 -100 1 0 {name=l62 lab=rstb}
C {lab_pin.sym} 800 -160 1 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 -140 3 0 {name=l64 lab=vdd}
N 700 -70 740 -70 {lab=acp}
N 740 -70 740 160 {lab=acp}
N 740 -40 770 -40 {lab=acp}
N 740 60 770 60 {lab=acp}
N 740 160 770 160 {lab=acp}
C {lab_pin.sym} 740 0 0 0 {name=l65 lab=acp}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 1 0 {name=MAp3 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 830 -40 2 0 {name=l66 lab=ctl}
C {lab_pin.sym} 800 -80 3 0 {name=l67 lab=ck1}
C {lab_pin.sym} 800 -40 1 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 1 0 {name=MAp6 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 830 60 2 0 {name=l69 lab=ibias}
C {lab_pin.sym} 800 20 3 0 {name=l70 lab=ck2}
C {lab_pin.sym} 800 60 1 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 1 0 {name=MAp9 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 830 160 2 0 {name=l72 lab=ibias}
C {lab_pin.sym} 800 120 3 0 {name=l73 lab=rst}
C {lab_pin.sym} 800 160 1 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=CAn model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 1100 -130 1140 -130 {lab=aon}
N 1140 -400 1140 -130 {lab=aon}
N 1140 -400 1170 -400 {lab=aon}
N 1140 -280 1170 -280 {lab=aon}
N 1140 -160 1170 -160 {lab=aon}
C {lab_pin.sym} 1140 -200 0 0 {name=l75 lab=aon}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -420 1 0 {name=MAn1 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -360 3 0 {name=MAn2 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1170 -400 1170 -380 {lab=aon}
N 1230 -400 1230 -380 {lab=outn}
C {lab_pin.sym} 1230 -400 2 0 {name=l76 lab=outn}
C {lab_pin.sym} 1200 -440 3 0 {name=l77 lab=ck1}
C {lab_pin.sym} 1200 -340 1 0 {name=l78 lab=ck1b}
C {lab_pin.sym} 1200 -400 1 0 {name=l79 lab=vss}
C {lab_pin.sym} 1200 -380 3 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 1 0 {name=MAn4 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -240 3 0 {name=MAn5 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1170 -280 1170 -260 {lab=aon}
N 1230 -280 1230 -260 {lab=vcm}
C {lab_pin.sym} 1230 -280 2 0 {name=l81 lab=vcm}
C {lab_pin.sym} 1200 -320 3 0 {name=l82 lab=ck2}
C {lab_pin.sym} 1200 -220 1 0 {name=l83 lab=ck2b}
C {lab_pin.sym} 1200 -280 1 0 {name=l84 lab=vss}
C {lab_pin.sym} 1200 -260 3 0 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -180 1 0 {name=MAn7 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 3 0 {name=MAn8 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1170 -160 1170 -140 {lab=aon}
N 1230 -160 1230 -140 {lab=vcm}
C {lab_pin.sym} 1230 -160 2 0 {name=l86 lab=vcm}
C {lab_pin.sym} 1200 -200 3 0 {name=l87 lab=rst}
C {lab_pin.sym} 1200 -100 1 0 {name=l88 lab=rstb}
C {lab_pin.sym} 1200 -160 1 0 {name=l89 lab=vss}
C {lab_pin.sym} 1200 -140 3 0 {name=l90 lab=vdd}
N 1100 -70 1140 -70 {lab=acn}
N 1140 -70 1140 160 {lab=acn}
N 1140 -40 1170 -40 {lab=acn}
N 1140 60 1170 60 {lab=acn}
N 1140 160 1170 160 {lab=acn}
C {lab_pin.sym} 1140 0 0 0 {name=l91 lab=acn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 1 0 {name=MAn3 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1230 -40 2 0 {name=l92 lab=ctl}
C {lab_pin.sym} 1200 -80 3 0 {name=l93 lab=ck1}
C {lab_pin.sym} 1200 -40 1 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 40 1 0 {name=MAn6 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1230 60 2 0 {name=l95 lab=ibias}
C {lab_pin.sym} 1200 20 3 0 {name=l96 lab=ck2}
C {lab_pin.sym} 1200 60 1 0 {name=l97 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 1 0 {name=MAn9 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1230 160 2 0 {name=l98 lab=ibias}
C {lab_pin.sym} 1200 120 3 0 {name=l99 lab=rst}
C {lab_pin.sym} 1200 160 1 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CBp model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 1500 -130 1540 -130 {lab=bop}
N 1540 -400 1540 -130 {lab=bop}
N 1540 -400 1570 -400 {lab=bop}
N 1540 -280 1570 -280 {lab=bop}
N 1540 -160 1570 -160 {lab=bop}
C {lab_pin.sym} 1540 -200 0 0 {name=l101 lab=bop}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -420 1 0 {name=MBp1 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -360 3 0 {name=MBp2 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1570 -400 1570 -380 {lab=bop}
N 1630 -400 1630 -380 {lab=outp}
C {lab_pin.sym} 1630 -400 2 0 {name=l102 lab=outp}
C {lab_pin.sym} 1600 -440 3 0 {name=l103 lab=ck2}
C {lab_pin.sym} 1600 -340 1 0 {name=l104 lab=ck2b}
C {lab_pin.sym} 1600 -400 1 0 {name=l105 lab=vss}
C {lab_pin.sym} 1600 -380 3 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 1 0 {name=MBp4 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -240 3 0 {name=MBp5 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1570 -280 1570 -260 {lab=bop}
N 1630 -280 1630 -260 {lab=vcm}
C {lab_pin.sym} 1630 -280 2 0 {name=l107 lab=vcm}
C {lab_pin.sym} 1600 -320 3 0 {name=l108 lab=ck1}
C {lab_pin.sym} 1600 -220 1 0 {name=l109 lab=ck1b}
C {lab_pin.sym} 1600 -280 1 0 {name=l110 lab=vss}
C {lab_pin.sym} 1600 -260 3 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -180 1 0 {name=MBp7 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -120 3 0 {name=MBp8 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1570 -160 1570 -140 {lab=bop}
N 1630 -160 1630 -140 {lab=vcm}
C {lab_pin.sym} 1630 -160 2 0 {name=l112 lab=vcm}
C {lab_pin.sym} 1600 -200 3 0 {name=l113 lab=rst}
C {lab_pin.sym} 1600 -100 1 0 {name=l114 lab=rstb}
C {lab_pin.sym} 1600 -160 1 0 {name=l115 lab=vss}
C {lab_pin.sym} 1600 -140 3 0 {name=l116 lab=vdd}
N 1500 -70 1540 -70 {lab=bcp}
N 1540 -70 1540 160 {lab=bcp}
N 1540 -40 1570 -40 {lab=bcp}
N 1540 60 1570 60 {lab=bcp}
N 1540 160 1570 160 {lab=bcp}
C {lab_pin.sym} 1540 0 0 0 {name=l117 lab=bcp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -60 1 0 {name=MBp3 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1630 -40 2 0 {name=l118 lab=ctl}
C {lab_pin.sym} 1600 -80 3 0 {name=l119 lab=ck2}
C {lab_pin.sym} 1600 -40 1 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 40 1 0 {name=MBp6 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1630 60 2 0 {name=l121 lab=ibias}
C {lab_pin.sym} 1600 20 3 0 {name=l122 lab=ck1}
C {lab_pin.sym} 1600 60 1 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 140 1 0 {name=MBp9 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1630 160 2 0 {name=l124 lab=ibias}
C {lab_pin.sym} 1600 120 3 0 {name=l125 lab=rst}
C {lab_pin.sym} 1600 160 1 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -100 0 0 {name=CBn model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 1900 -130 1940 -130 {lab=bon}
N 1940 -400 1940 -130 {lab=bon}
N 1940 -400 1970 -400 {lab=bon}
N 1940 -280 1970 -280 {lab=bon}
N 1940 -160 1970 -160 {lab=bon}
C {lab_pin.sym} 1940 -200 0 0 {name=l127 lab=bon}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -420 1 0 {name=MBn1 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -360 3 0 {name=MBn2 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1970 -400 1970 -380 {lab=bon}
N 2030 -400 2030 -380 {lab=outn}
C {lab_pin.sym} 2030 -400 2 0 {name=l128 lab=outn}
C {lab_pin.sym} 2000 -440 3 0 {name=l129 lab=ck2}
C {lab_pin.sym} 2000 -340 1 0 {name=l130 lab=ck2b}
C {lab_pin.sym} 2000 -400 1 0 {name=l131 lab=vss}
C {lab_pin.sym} 2000 -380 3 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 1 0 {name=MBn4 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -240 3 0 {name=MBn5 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1970 -280 1970 -260 {lab=bon}
N 2030 -280 2030 -260 {lab=vcm}
C {lab_pin.sym} 2030 -280 2 0 {name=l133 lab=vcm}
C {lab_pin.sym} 2000 -320 3 0 {name=l134 lab=ck1}
C {lab_pin.sym} 2000 -220 1 0 {name=l135 lab=ck1b}
C {lab_pin.sym} 2000 -280 1 0 {name=l136 lab=vss}
C {lab_pin.sym} 2000 -260 3 0 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -180 1 0 {name=MBn7 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -120 3 0 {name=MBn8 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1970 -160 1970 -140 {lab=bon}
N 2030 -160 2030 -140 {lab=vcm}
C {lab_pin.sym} 2030 -160 2 0 {name=l138 lab=vcm}
C {lab_pin.sym} 2000 -200 3 0 {name=l139 lab=rst}
C {lab_pin.sym} 2000 -100 1 0 {name=l140 lab=rstb}
C {lab_pin.sym} 2000 -160 1 0 {name=l141 lab=vss}
C {lab_pin.sym} 2000 -140 3 0 {name=l142 lab=vdd}
N 1900 -70 1940 -70 {lab=bcn}
N 1940 -70 1940 160 {lab=bcn}
N 1940 -40 1970 -40 {lab=bcn}
N 1940 60 1970 60 {lab=bcn}
N 1940 160 1970 160 {lab=bcn}
C {lab_pin.sym} 1940 0 0 0 {name=l143 lab=bcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 1 0 {name=MBn3 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2030 -40 2 0 {name=l144 lab=ctl}
C {lab_pin.sym} 2000 -80 3 0 {name=l145 lab=ck2}
C {lab_pin.sym} 2000 -40 1 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 40 1 0 {name=MBn6 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2030 60 2 0 {name=l147 lab=ibias}
C {lab_pin.sym} 2000 20 3 0 {name=l148 lab=ck1}
C {lab_pin.sym} 2000 60 1 0 {name=l149 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 140 1 0 {name=MBn9 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2030 160 2 0 {name=l150 lab=ibias}
C {lab_pin.sym} 2000 120 3 0 {name=l151 lab=rst}
C {lab_pin.sym} 2000 160 1 0 {name=l152 lab=vss}
T {outputs to the inputs and to vcm, cmfb node to its reference: every frame starts from the same state} 2300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -420 1 0 {name=MR1 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -360 3 0 {name=MR2 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2370 -400 2370 -380 {lab=inp}
N 2430 -400 2430 -380 {lab=outp}
C {lab_pin.sym} 2370 -400 0 0 {name=l153 lab=inp}
C {lab_pin.sym} 2430 -400 2 0 {name=l154 lab=outp}
C {lab_pin.sym} 2400 -440 3 0 {name=l155 lab=rst}
C {lab_pin.sym} 2400 -340 1 0 {name=l156 lab=rstb}
C {lab_pin.sym} 2400 -400 1 0 {name=l157 lab=vss}
C {lab_pin.sym} 2400 -380 3 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 1 0 {name=MR3 w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -240 3 0 {name=MR4 w=1.2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2370 -280 2370 -260 {lab=inn}
N 2430 -280 2430 -260 {lab=outn}
C {lab_pin.sym} 2370 -280 0 0 {name=l159 lab=inn}
C {lab_pin.sym} 2430 -280 2 0 {name=l160 lab=outn}
C {lab_pin.sym} 2400 -320 3 0 {name=l161 lab=rst}
C {lab_pin.sym} 2400 -220 1 0 {name=l162 lab=rstb}
C {lab_pin.sym} 2400 -280 1 0 {name=l163 lab=vss}
C {lab_pin.sym} 2400 -260 3 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -180 1 0 {name=MR5 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -120 3 0 {name=MR6 w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2370 -160 2370 -140 {lab=outp}
N 2430 -160 2430 -140 {lab=vcm}
C {lab_pin.sym} 2370 -160 0 0 {name=l165 lab=outp}
C {lab_pin.sym} 2430 -160 2 0 {name=l166 lab=vcm}
C {lab_pin.sym} 2400 -200 3 0 {name=l167 lab=rst}
C {lab_pin.sym} 2400 -100 1 0 {name=l168 lab=rstb}
C {lab_pin.sym} 2400 -160 1 0 {name=l169 lab=vss}
C {lab_pin.sym} 2400 -140 3 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -60 1 0 {name=MR7 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 3 0 {name=MR8 w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2370 -40 2370 -20 {lab=outn}
N 2430 -40 2430 -20 {lab=vcm}
C {lab_pin.sym} 2370 -40 0 0 {name=l171 lab=outn}
C {lab_pin.sym} 2430 -40 2 0 {name=l172 lab=vcm}
C {lab_pin.sym} 2400 -80 3 0 {name=l173 lab=rst}
C {lab_pin.sym} 2400 20 1 0 {name=l174 lab=rstb}
C {lab_pin.sym} 2400 -40 1 0 {name=l175 lab=vss}
C {lab_pin.sym} 2400 -20 3 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 80 1 0 {name=MR9 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {cmfb node to its reference} 2460 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2370 100 0 0 {name=l177 lab=ctl}
C {lab_pin.sym} 2430 100 2 0 {name=l178 lab=ibias}
C {lab_pin.sym} 2400 60 3 0 {name=l179 lab=rst}
C {lab_pin.sym} 2400 100 1 0 {name=l180 lab=vss}
