v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -420 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ck1}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=ck1b}
C {ipin.sym} -400 -580 0 0 {name=p8 lab=ck2}
C {ipin.sym} -400 -620 0 0 {name=p9 lab=ck2b}
C {ipin.sym} -400 -660 0 0 {name=p10 lab=rst}
C {ipin.sym} -400 -700 0 0 {name=p11 lab=rstb}
C {iopin.sym} -200 -740 0 0 {name=p12 lab=ibias}
C {iopin.sym} -200 -780 0 0 {name=p13 lab=vdd}
C {iopin.sym} -200 -820 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 w=12u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 20 uA in} -60 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MB2 w=6u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {10 uA for the pmos diode} 360 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MB3 w=9u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {1/20 of a folding source} 780 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MB4 w=9u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=vbnc}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {10 uA for the nmos cascode bias} 1200 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MB5 w=8.4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vbnc}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbnc}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=rn}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {cascode replica, same density} 1620 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MB8 w=1u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=rn}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {triode, sets sink vds near 0.4 v} 2040 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MB6 w=6u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {10 uA for the pmos cascode bias} -60 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MB7 w=5.3u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=vbpc}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=rp}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=vdd}
T {cascode replica, same density} 360 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MB9 w=2u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=rp}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=vdd}
T {triode, sets source vds near 0.4 v} 780 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M0 w=96u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1280 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=vss}
T {tail 160 uA, 8x reference} 1200 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=M1 w=128u l=1u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=fp}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=vss}
T {l of 1 um: short-l roll-off tripled the offset} 1620 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=M2 w=128u l=1u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=fn}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=vss}
T {l of 1 um: short-l roll-off tripled the offset} 2040 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M5 w=180u l=2u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=fp}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {folding source 200 uA, 1.25x tail} -60 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=M6 w=180u l=2u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 550 0 1 {name=l53 lab=fn}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 440 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 520 0 1 {name=l56 lab=vdd}
T {folding source 200 uA, 1.25x tail} 360 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=M3 w=64u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 550 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=vbpc}
C {lab_pin.sym} 860 490 0 1 {name=l59 lab=fp}
C {lab_pin.sym} 860 520 0 1 {name=l60 lab=vdd}
T {pmos cascode 120 uA} 780 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=M4 w=64u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 550 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1280 490 0 1 {name=l63 lab=fn}
C {lab_pin.sym} 1280 520 0 1 {name=l64 lab=vdd}
T {pmos cascode 120 uA} 1200 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=M7 w=100u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 490 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 1700 550 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 1700 520 0 1 {name=l68 lab=vss}
T {nmos cascode 120 uA} 1620 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=M8 w=100u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 490 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=vbnc}
C {lab_pin.sym} 2120 550 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 2120 520 0 1 {name=l72 lab=vss}
T {nmos cascode 120 uA} 2040 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M9 w=78u l=2u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=sp}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=ctl}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {sink 120 uA, cmfb gate, sized to need ctl near the reference} -60 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=M10 w=78u l=2u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 750 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=ctl}
C {lab_pin.sym} 440 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l80 lab=vss}
T {sink 120 uA, cmfb gate, sized to need ctl near the reference} 360 830 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=CCp w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 840 810 0 1 {name=l82 lab=ctl}
T {59 fF} 780 830 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=CCn w=6.2u l=6.2u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 1260 810 0 1 {name=l84 lab=ctl}
T {59 fF} 1200 830 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1680 780 0 0 {name=CAp w=5u l=5u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1680 750 0 1 {name=l85 lab=aop}
C {lab_pin.sym} 1680 810 0 1 {name=l86 lab=acp}
T {39 fF} 1620 830 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=CAn w=5u l=5u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l87 lab=aon}
C {lab_pin.sym} 2100 810 0 1 {name=l88 lab=acn}
T {39 fF} 2040 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MAp1 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1010 0 1 {name=l89 lab=aop}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=ck1}
C {lab_pin.sym} 20 1070 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 20 1040 0 1 {name=l92 lab=vss}
T {join} -60 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MAp2 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1070 0 1 {name=l93 lab=aop}
C {lab_pin.sym} 400 1040 0 0 {name=l94 lab=ck1b}
C {lab_pin.sym} 440 1010 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 440 1040 0 1 {name=l96 lab=vdd}
T {join} 360 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MAp3 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1010 0 1 {name=l97 lab=acp}
C {lab_pin.sym} 820 1040 0 0 {name=l98 lab=ck1}
C {lab_pin.sym} 860 1070 0 1 {name=l99 lab=ctl}
C {lab_pin.sym} 860 1040 0 1 {name=l100 lab=vss}
T {join} 780 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MAp4 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1010 0 1 {name=l101 lab=aop}
C {lab_pin.sym} 1240 1040 0 0 {name=l102 lab=ck2}
C {lab_pin.sym} 1280 1070 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 1280 1040 0 1 {name=l104 lab=vss}
T {refresh} 1200 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1040 0 0 {name=MAp5 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1070 0 1 {name=l105 lab=aop}
C {lab_pin.sym} 1660 1040 0 0 {name=l106 lab=ck2b}
C {lab_pin.sym} 1700 1010 0 1 {name=l107 lab=vcm}
C {lab_pin.sym} 1700 1040 0 1 {name=l108 lab=vdd}
T {refresh} 1620 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MAp6 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1010 0 1 {name=l109 lab=acp}
C {lab_pin.sym} 2080 1040 0 0 {name=l110 lab=ck2}
C {lab_pin.sym} 2120 1070 0 1 {name=l111 lab=ibias}
C {lab_pin.sym} 2120 1040 0 1 {name=l112 lab=vss}
T {refresh} 2040 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MAp7 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1270 0 1 {name=l113 lab=aop}
C {lab_pin.sym} -20 1300 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 20 1330 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 20 1300 0 1 {name=l116 lab=vss}
T {refresh in reset} -60 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MAp8 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1330 0 1 {name=l117 lab=aop}
C {lab_pin.sym} 400 1300 0 0 {name=l118 lab=rstb}
C {lab_pin.sym} 440 1270 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 440 1300 0 1 {name=l120 lab=vdd}
T {refresh in reset} 360 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MAp9 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1270 0 1 {name=l121 lab=acp}
C {lab_pin.sym} 820 1300 0 0 {name=l122 lab=rst}
C {lab_pin.sym} 860 1330 0 1 {name=l123 lab=ibias}
C {lab_pin.sym} 860 1300 0 1 {name=l124 lab=vss}
T {refresh in reset} 780 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=MAn1 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1270 0 1 {name=l125 lab=aon}
C {lab_pin.sym} 1240 1300 0 0 {name=l126 lab=ck1}
C {lab_pin.sym} 1280 1330 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 1280 1300 0 1 {name=l128 lab=vss}
T {join} 1200 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MAn2 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1330 0 1 {name=l129 lab=aon}
C {lab_pin.sym} 1660 1300 0 0 {name=l130 lab=ck1b}
C {lab_pin.sym} 1700 1270 0 1 {name=l131 lab=outn}
C {lab_pin.sym} 1700 1300 0 1 {name=l132 lab=vdd}
T {join} 1620 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MAn3 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l133 lab=acn}
C {lab_pin.sym} 2080 1300 0 0 {name=l134 lab=ck1}
C {lab_pin.sym} 2120 1330 0 1 {name=l135 lab=ctl}
C {lab_pin.sym} 2120 1300 0 1 {name=l136 lab=vss}
T {join} 2040 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MAn4 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=aon}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=ck2}
C {lab_pin.sym} 20 1590 0 1 {name=l139 lab=vcm}
C {lab_pin.sym} 20 1560 0 1 {name=l140 lab=vss}
T {refresh} -60 1610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MAn5 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1590 0 1 {name=l141 lab=aon}
C {lab_pin.sym} 400 1560 0 0 {name=l142 lab=ck2b}
C {lab_pin.sym} 440 1530 0 1 {name=l143 lab=vcm}
C {lab_pin.sym} 440 1560 0 1 {name=l144 lab=vdd}
T {refresh} 360 1610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1560 0 0 {name=MAn6 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1530 0 1 {name=l145 lab=acn}
C {lab_pin.sym} 820 1560 0 0 {name=l146 lab=ck2}
C {lab_pin.sym} 860 1590 0 1 {name=l147 lab=ibias}
C {lab_pin.sym} 860 1560 0 1 {name=l148 lab=vss}
T {refresh} 780 1610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=MAn7 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1530 0 1 {name=l149 lab=aon}
C {lab_pin.sym} 1240 1560 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 1280 1590 0 1 {name=l151 lab=vcm}
C {lab_pin.sym} 1280 1560 0 1 {name=l152 lab=vss}
T {refresh in reset} 1200 1610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=MAn8 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1590 0 1 {name=l153 lab=aon}
C {lab_pin.sym} 1660 1560 0 0 {name=l154 lab=rstb}
C {lab_pin.sym} 1700 1530 0 1 {name=l155 lab=vcm}
C {lab_pin.sym} 1700 1560 0 1 {name=l156 lab=vdd}
T {refresh in reset} 1620 1610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1560 0 0 {name=MAn9 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l157 lab=acn}
C {lab_pin.sym} 2080 1560 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 2120 1590 0 1 {name=l159 lab=ibias}
C {lab_pin.sym} 2120 1560 0 1 {name=l160 lab=vss}
T {refresh in reset} 2040 1610 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CBp w=5u l=5u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l161 lab=bop}
C {lab_pin.sym} 0 1850 0 1 {name=l162 lab=bcp}
T {39 fF} -60 1870 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 420 1820 0 0 {name=CBn w=5u l=5u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l163 lab=bon}
C {lab_pin.sym} 420 1850 0 1 {name=l164 lab=bcn}
T {39 fF} 360 1870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1820 0 0 {name=MBp1 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1790 0 1 {name=l165 lab=bop}
C {lab_pin.sym} 820 1820 0 0 {name=l166 lab=ck2}
C {lab_pin.sym} 860 1850 0 1 {name=l167 lab=outp}
C {lab_pin.sym} 860 1820 0 1 {name=l168 lab=vss}
T {join} 780 1870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1820 0 0 {name=MBp2 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1850 0 1 {name=l169 lab=bop}
C {lab_pin.sym} 1240 1820 0 0 {name=l170 lab=ck2b}
C {lab_pin.sym} 1280 1790 0 1 {name=l171 lab=outp}
C {lab_pin.sym} 1280 1820 0 1 {name=l172 lab=vdd}
T {join} 1200 1870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1820 0 0 {name=MBp3 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1790 0 1 {name=l173 lab=bcp}
C {lab_pin.sym} 1660 1820 0 0 {name=l174 lab=ck2}
C {lab_pin.sym} 1700 1850 0 1 {name=l175 lab=ctl}
C {lab_pin.sym} 1700 1820 0 1 {name=l176 lab=vss}
T {join} 1620 1870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=MBp4 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1790 0 1 {name=l177 lab=bop}
C {lab_pin.sym} 2080 1820 0 0 {name=l178 lab=ck1}
C {lab_pin.sym} 2120 1850 0 1 {name=l179 lab=vcm}
C {lab_pin.sym} 2120 1820 0 1 {name=l180 lab=vss}
T {refresh} 2040 1870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MBp5 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2110 0 1 {name=l181 lab=bop}
C {lab_pin.sym} -20 2080 0 0 {name=l182 lab=ck1b}
C {lab_pin.sym} 20 2050 0 1 {name=l183 lab=vcm}
C {lab_pin.sym} 20 2080 0 1 {name=l184 lab=vdd}
T {refresh} -60 2130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2080 0 0 {name=MBp6 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2050 0 1 {name=l185 lab=bcp}
C {lab_pin.sym} 400 2080 0 0 {name=l186 lab=ck1}
C {lab_pin.sym} 440 2110 0 1 {name=l187 lab=ibias}
C {lab_pin.sym} 440 2080 0 1 {name=l188 lab=vss}
T {refresh} 360 2130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=MBp7 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2050 0 1 {name=l189 lab=bop}
C {lab_pin.sym} 820 2080 0 0 {name=l190 lab=rst}
C {lab_pin.sym} 860 2110 0 1 {name=l191 lab=vcm}
C {lab_pin.sym} 860 2080 0 1 {name=l192 lab=vss}
T {refresh in reset} 780 2130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2080 0 0 {name=MBp8 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2110 0 1 {name=l193 lab=bop}
C {lab_pin.sym} 1240 2080 0 0 {name=l194 lab=rstb}
C {lab_pin.sym} 1280 2050 0 1 {name=l195 lab=vcm}
C {lab_pin.sym} 1280 2080 0 1 {name=l196 lab=vdd}
T {refresh in reset} 1200 2130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2080 0 0 {name=MBp9 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2050 0 1 {name=l197 lab=bcp}
C {lab_pin.sym} 1660 2080 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 1700 2110 0 1 {name=l199 lab=ibias}
C {lab_pin.sym} 1700 2080 0 1 {name=l200 lab=vss}
T {refresh in reset} 1620 2130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2080 0 0 {name=MBn1 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2050 0 1 {name=l201 lab=bon}
C {lab_pin.sym} 2080 2080 0 0 {name=l202 lab=ck2}
C {lab_pin.sym} 2120 2110 0 1 {name=l203 lab=outn}
C {lab_pin.sym} 2120 2080 0 1 {name=l204 lab=vss}
T {join} 2040 2130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MBn2 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2370 0 1 {name=l205 lab=bon}
C {lab_pin.sym} -20 2340 0 0 {name=l206 lab=ck2b}
C {lab_pin.sym} 20 2310 0 1 {name=l207 lab=outn}
C {lab_pin.sym} 20 2340 0 1 {name=l208 lab=vdd}
T {join} -60 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2340 0 0 {name=MBn3 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2310 0 1 {name=l209 lab=bcn}
C {lab_pin.sym} 400 2340 0 0 {name=l210 lab=ck2}
C {lab_pin.sym} 440 2370 0 1 {name=l211 lab=ctl}
C {lab_pin.sym} 440 2340 0 1 {name=l212 lab=vss}
T {join} 360 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2340 0 0 {name=MBn4 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2310 0 1 {name=l213 lab=bon}
C {lab_pin.sym} 820 2340 0 0 {name=l214 lab=ck1}
C {lab_pin.sym} 860 2370 0 1 {name=l215 lab=vcm}
C {lab_pin.sym} 860 2340 0 1 {name=l216 lab=vss}
T {refresh} 780 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2340 0 0 {name=MBn5 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2370 0 1 {name=l217 lab=bon}
C {lab_pin.sym} 1240 2340 0 0 {name=l218 lab=ck1b}
C {lab_pin.sym} 1280 2310 0 1 {name=l219 lab=vcm}
C {lab_pin.sym} 1280 2340 0 1 {name=l220 lab=vdd}
T {refresh} 1200 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2340 0 0 {name=MBn6 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2310 0 1 {name=l221 lab=bcn}
C {lab_pin.sym} 1660 2340 0 0 {name=l222 lab=ck1}
C {lab_pin.sym} 1700 2370 0 1 {name=l223 lab=ibias}
C {lab_pin.sym} 1700 2340 0 1 {name=l224 lab=vss}
T {refresh} 1620 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2340 0 0 {name=MBn7 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2310 0 1 {name=l225 lab=bon}
C {lab_pin.sym} 2080 2340 0 0 {name=l226 lab=rst}
C {lab_pin.sym} 2120 2370 0 1 {name=l227 lab=vcm}
C {lab_pin.sym} 2120 2340 0 1 {name=l228 lab=vss}
T {refresh in reset} 2040 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MBn8 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2630 0 1 {name=l229 lab=bon}
C {lab_pin.sym} -20 2600 0 0 {name=l230 lab=rstb}
C {lab_pin.sym} 20 2570 0 1 {name=l231 lab=vcm}
C {lab_pin.sym} 20 2600 0 1 {name=l232 lab=vdd}
T {refresh in reset} -60 2650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=MBn9 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2570 0 1 {name=l233 lab=bcn}
C {lab_pin.sym} 400 2600 0 0 {name=l234 lab=rst}
C {lab_pin.sym} 440 2630 0 1 {name=l235 lab=ibias}
C {lab_pin.sym} 440 2600 0 1 {name=l236 lab=vss}
T {refresh in reset} 360 2650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=MR1 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2570 0 1 {name=l237 lab=inp}
C {lab_pin.sym} 820 2600 0 0 {name=l238 lab=rst}
C {lab_pin.sym} 860 2630 0 1 {name=l239 lab=outp}
C {lab_pin.sym} 860 2600 0 1 {name=l240 lab=vss}
T {small, on the summing node} 780 2650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2600 0 0 {name=MR2 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2630 0 1 {name=l241 lab=inp}
C {lab_pin.sym} 1240 2600 0 0 {name=l242 lab=rstb}
C {lab_pin.sym} 1280 2570 0 1 {name=l243 lab=outp}
C {lab_pin.sym} 1280 2600 0 1 {name=l244 lab=vdd}
T {small, on the summing node} 1200 2650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2600 0 0 {name=MR3 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2570 0 1 {name=l245 lab=inn}
C {lab_pin.sym} 1660 2600 0 0 {name=l246 lab=rst}
C {lab_pin.sym} 1700 2630 0 1 {name=l247 lab=outn}
C {lab_pin.sym} 1700 2600 0 1 {name=l248 lab=vss}
T {small, on the summing node} 1620 2650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2600 0 0 {name=MR4 w=1.2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2630 0 1 {name=l249 lab=inn}
C {lab_pin.sym} 2080 2600 0 0 {name=l250 lab=rstb}
C {lab_pin.sym} 2120 2570 0 1 {name=l251 lab=outn}
C {lab_pin.sym} 2120 2600 0 1 {name=l252 lab=vdd}
T {small, on the summing node} 2040 2650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MR5 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2830 0 1 {name=l253 lab=outp}
C {lab_pin.sym} -20 2860 0 0 {name=l254 lab=rst}
C {lab_pin.sym} 20 2890 0 1 {name=l255 lab=vcm}
C {lab_pin.sym} 20 2860 0 1 {name=l256 lab=vss}
T {near 1 kohm} -60 2910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2860 0 0 {name=MR6 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2890 0 1 {name=l257 lab=outp}
C {lab_pin.sym} 400 2860 0 0 {name=l258 lab=rstb}
C {lab_pin.sym} 440 2830 0 1 {name=l259 lab=vcm}
C {lab_pin.sym} 440 2860 0 1 {name=l260 lab=vdd}
T {near 1 kohm} 360 2910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2860 0 0 {name=MR7 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2830 0 1 {name=l261 lab=outn}
C {lab_pin.sym} 820 2860 0 0 {name=l262 lab=rst}
C {lab_pin.sym} 860 2890 0 1 {name=l263 lab=vcm}
C {lab_pin.sym} 860 2860 0 1 {name=l264 lab=vss}
T {near 1 kohm} 780 2910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2860 0 0 {name=MR8 w=4u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2890 0 1 {name=l265 lab=outn}
C {lab_pin.sym} 1240 2860 0 0 {name=l266 lab=rstb}
C {lab_pin.sym} 1280 2830 0 1 {name=l267 lab=vcm}
C {lab_pin.sym} 1280 2860 0 1 {name=l268 lab=vdd}
T {near 1 kohm} 1200 2910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2860 0 0 {name=MR9 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2830 0 1 {name=l269 lab=ctl}
C {lab_pin.sym} 1660 2860 0 0 {name=l270 lab=rst}
C {lab_pin.sym} 1700 2890 0 1 {name=l271 lab=ibias}
C {lab_pin.sym} 1700 2860 0 1 {name=l272 lab=vss}
T {cmfb node to its reference} 1620 2910 0 0 0.16 0.16 {}
T {drafted with tools/draft_sch.py, edited as a schematic since} -400 -500 0 0 0.2 0.2 {}
