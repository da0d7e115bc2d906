v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=p1}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=p1e}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=p2}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=p2e}
C {ipin.sym} -400 -460 0 0 {name=p5 lab=trk}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=trke}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=tmh}
C {opin.sym} -200 -580 0 0 {name=p8 lab=ph1}
C {opin.sym} -200 -620 0 0 {name=p9 lab=ph1b}
C {opin.sym} -200 -660 0 0 {name=p10 lab=ph2}
C {opin.sym} -200 -700 0 0 {name=p11 lab=ph2b}
C {opin.sym} -200 -740 0 0 {name=p12 lab=a_ts}
C {opin.sym} -200 -780 0 0 {name=p13 lab=a_tsb}
C {opin.sym} -200 -820 0 0 {name=p14 lab=a_cfo}
C {opin.sym} -200 -860 0 0 {name=p15 lab=a_cfob}
C {opin.sym} -200 -900 0 0 {name=p16 lab=a_cc}
C {opin.sym} -200 -940 0 0 {name=p17 lab=a_ccb}
C {opin.sym} -200 -980 0 0 {name=p18 lab=a_on}
C {opin.sym} -200 -1020 0 0 {name=p19 lab=a_onb}
C {opin.sym} -200 -1060 0 0 {name=p20 lab=b_ts}
C {opin.sym} -200 -1100 0 0 {name=p21 lab=b_tsb}
C {opin.sym} -200 -1140 0 0 {name=p22 lab=b_cfo}
C {opin.sym} -200 -1180 0 0 {name=p23 lab=b_cfob}
C {opin.sym} -200 -1220 0 0 {name=p24 lab=b_cso}
C {opin.sym} -200 -1260 0 0 {name=p25 lab=b_csob}
C {opin.sym} -200 -1300 0 0 {name=p26 lab=rst}
C {opin.sym} -200 -1340 0 0 {name=p27 lab=rstb}
C {opin.sym} -200 -1380 0 0 {name=p28 lab=cmpclk}
C {opin.sym} -200 -1420 0 0 {name=p29 lab=sel}
C {opin.sym} -200 -1460 0 0 {name=p30 lab=selb}
C {opin.sym} -200 -1500 0 0 {name=p33 lab=eq}
C {iopin.sym} -200 -1540 0 0 {name=p31 lab=vdd}
C {iopin.sym} -200 -1580 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tmb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tmh}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN2 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=tmb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=tmh}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP3 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=tm_trk_b}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=trk}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP4 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=tm_trk_b}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=tmh}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN5 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=tm_trk_b}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=trk}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=tm_trk_b_s0}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN6 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=tm_trk_b_s0}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=tmh}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP7 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=tm_trk}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=tm_trk_b}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MN8 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=tm_trk}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=tm_trk_b}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MP9 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=a_ts_g_s0}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=p2e}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MP10 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=a_ts_g}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=trke}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=a_ts_g_s0}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MN11 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=a_ts_g}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=p2e}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MN12 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=a_ts_g}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=trke}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP13 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 550 0 1 {name=l49 lab=a_ts}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=a_ts_g}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {drives about 60 fF of switch gates in 0.3 ns} -60 570 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MN14 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 490 0 1 {name=l53 lab=a_ts}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=a_ts_g}
C {lab_pin.sym} 440 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MP15 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 550 0 1 {name=l57 lab=a_tsb}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=a_ts}
C {lab_pin.sym} 860 490 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MN16 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 490 0 1 {name=l61 lab=a_tsb}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=a_ts}
C {lab_pin.sym} 1280 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MP17 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 550 0 1 {name=l65 lab=a_cfo_g_s0}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 1700 490 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MP18 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 550 0 1 {name=l69 lab=a_cfo_g_s1}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 2120 490 0 1 {name=l71 lab=a_cfo_g_s0}
C {lab_pin.sym} 2120 520 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP19 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=a_cfo_g}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=tm_trk}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=a_cfo_g_s1}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MN20 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 750 0 1 {name=l77 lab=a_cfo_g}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 440 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MN21 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 750 0 1 {name=l81 lab=a_cfo_g}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=p2}
C {lab_pin.sym} 860 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MN22 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 750 0 1 {name=l85 lab=a_cfo_g}
C {lab_pin.sym} 1240 780 0 0 {name=l86 lab=tm_trk}
C {lab_pin.sym} 1280 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MP23 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 810 0 1 {name=l89 lab=a_cfo}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=a_cfo_g}
C {lab_pin.sym} 1700 750 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 780 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MN24 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 750 0 1 {name=l93 lab=a_cfo}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=a_cfo_g}
C {lab_pin.sym} 2120 810 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP25 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=a_cfob}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=a_cfo}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MN26 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1010 0 1 {name=l101 lab=a_cfob}
C {lab_pin.sym} 400 1040 0 0 {name=l102 lab=a_cfo}
C {lab_pin.sym} 440 1070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MP27 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1070 0 1 {name=l105 lab=a_cc_g}
C {lab_pin.sym} 820 1040 0 0 {name=l106 lab=trk}
C {lab_pin.sym} 860 1010 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 1040 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=MP28 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1070 0 1 {name=l109 lab=a_cc_g}
C {lab_pin.sym} 1240 1040 0 0 {name=l110 lab=tmb}
C {lab_pin.sym} 1280 1010 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 1040 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=MN29 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1010 0 1 {name=l113 lab=a_cc_g}
C {lab_pin.sym} 1660 1040 0 0 {name=l114 lab=trk}
C {lab_pin.sym} 1700 1070 0 1 {name=l115 lab=a_cc_g_s0}
C {lab_pin.sym} 1700 1040 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MN30 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1010 0 1 {name=l117 lab=a_cc_g_s0}
C {lab_pin.sym} 2080 1040 0 0 {name=l118 lab=tmb}
C {lab_pin.sym} 2120 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 1040 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MP31 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1330 0 1 {name=l121 lab=a_cc}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=a_cc_g}
C {lab_pin.sym} 20 1270 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MN32 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1270 0 1 {name=l125 lab=a_cc}
C {lab_pin.sym} 400 1300 0 0 {name=l126 lab=a_cc_g}
C {lab_pin.sym} 440 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MP33 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1330 0 1 {name=l129 lab=a_ccb}
C {lab_pin.sym} 820 1300 0 0 {name=l130 lab=a_cc}
C {lab_pin.sym} 860 1270 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 860 1300 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=MN34 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1270 0 1 {name=l133 lab=a_ccb}
C {lab_pin.sym} 1240 1300 0 0 {name=l134 lab=a_cc}
C {lab_pin.sym} 1280 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1280 1300 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MP35 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1330 0 1 {name=l137 lab=a_on}
C {lab_pin.sym} 1660 1300 0 0 {name=l138 lab=a_cc_g}
C {lab_pin.sym} 1700 1270 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MN36 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l141 lab=a_on}
C {lab_pin.sym} 2080 1300 0 0 {name=l142 lab=a_cc_g}
C {lab_pin.sym} 2120 1330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MP37 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=a_onb}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=a_on}
C {lab_pin.sym} 20 1530 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=MN38 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1530 0 1 {name=l149 lab=a_onb}
C {lab_pin.sym} 400 1560 0 0 {name=l150 lab=a_on}
C {lab_pin.sym} 440 1590 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 440 1560 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MP39 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1590 0 1 {name=l153 lab=b_ts_g_s0}
C {lab_pin.sym} 820 1560 0 0 {name=l154 lab=p1e}
C {lab_pin.sym} 860 1530 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 860 1560 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1560 0 0 {name=MP40 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1590 0 1 {name=l157 lab=b_ts_g}
C {lab_pin.sym} 1240 1560 0 0 {name=l158 lab=trke}
C {lab_pin.sym} 1280 1530 0 1 {name=l159 lab=b_ts_g_s0}
C {lab_pin.sym} 1280 1560 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1560 0 0 {name=MN41 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1530 0 1 {name=l161 lab=b_ts_g}
C {lab_pin.sym} 1660 1560 0 0 {name=l162 lab=p1e}
C {lab_pin.sym} 1700 1590 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1700 1560 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1560 0 0 {name=MN42 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l165 lab=b_ts_g}
C {lab_pin.sym} 2080 1560 0 0 {name=l166 lab=trke}
C {lab_pin.sym} 2120 1590 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MP43 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 1850 0 1 {name=l169 lab=b_ts}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=b_ts_g}
C {lab_pin.sym} 20 1790 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1820 0 0 {name=MN44 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 1790 0 1 {name=l173 lab=b_ts}
C {lab_pin.sym} 400 1820 0 0 {name=l174 lab=b_ts_g}
C {lab_pin.sym} 440 1850 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 1820 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1820 0 0 {name=MP45 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 1850 0 1 {name=l177 lab=b_tsb}
C {lab_pin.sym} 820 1820 0 0 {name=l178 lab=b_ts}
C {lab_pin.sym} 860 1790 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 860 1820 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1820 0 0 {name=MN46 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 1790 0 1 {name=l181 lab=b_tsb}
C {lab_pin.sym} 1240 1820 0 0 {name=l182 lab=b_ts}
C {lab_pin.sym} 1280 1850 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1280 1820 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1820 0 0 {name=MP47 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 1850 0 1 {name=l185 lab=b_cfo_g_s0}
C {lab_pin.sym} 1660 1820 0 0 {name=l186 lab=p1}
C {lab_pin.sym} 1700 1790 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1700 1820 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1820 0 0 {name=MP48 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 1850 0 1 {name=l189 lab=b_cfo_g_s1}
C {lab_pin.sym} 2080 1820 0 0 {name=l190 lab=p2}
C {lab_pin.sym} 2120 1790 0 1 {name=l191 lab=b_cfo_g_s0}
C {lab_pin.sym} 2120 1820 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MP49 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2110 0 1 {name=l193 lab=b_cfo_g}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=trk}
C {lab_pin.sym} 20 2050 0 1 {name=l195 lab=b_cfo_g_s1}
C {lab_pin.sym} 20 2080 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2080 0 0 {name=MN50 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2050 0 1 {name=l197 lab=b_cfo_g}
C {lab_pin.sym} 400 2080 0 0 {name=l198 lab=p1}
C {lab_pin.sym} 440 2110 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 440 2080 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=MN51 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2050 0 1 {name=l201 lab=b_cfo_g}
C {lab_pin.sym} 820 2080 0 0 {name=l202 lab=p2}
C {lab_pin.sym} 860 2110 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 860 2080 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2080 0 0 {name=MN52 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2050 0 1 {name=l205 lab=b_cfo_g}
C {lab_pin.sym} 1240 2080 0 0 {name=l206 lab=trk}
C {lab_pin.sym} 1280 2110 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1280 2080 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2080 0 0 {name=MP53 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2110 0 1 {name=l209 lab=b_cfo}
C {lab_pin.sym} 1660 2080 0 0 {name=l210 lab=b_cfo_g}
C {lab_pin.sym} 1700 2050 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1700 2080 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2080 0 0 {name=MN54 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2050 0 1 {name=l213 lab=b_cfo}
C {lab_pin.sym} 2080 2080 0 0 {name=l214 lab=b_cfo_g}
C {lab_pin.sym} 2120 2110 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 2080 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MP55 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2370 0 1 {name=l217 lab=b_cfob}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=b_cfo}
C {lab_pin.sym} 20 2310 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2340 0 0 {name=MN56 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2310 0 1 {name=l221 lab=b_cfob}
C {lab_pin.sym} 400 2340 0 0 {name=l222 lab=b_cfo}
C {lab_pin.sym} 440 2370 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 440 2340 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2340 0 0 {name=MP57 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2370 0 1 {name=l225 lab=b_cso_g_s0}
C {lab_pin.sym} 820 2340 0 0 {name=l226 lab=p1}
C {lab_pin.sym} 860 2310 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 860 2340 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2340 0 0 {name=MP58 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2370 0 1 {name=l229 lab=b_cso_g}
C {lab_pin.sym} 1240 2340 0 0 {name=l230 lab=trk}
C {lab_pin.sym} 1280 2310 0 1 {name=l231 lab=b_cso_g_s0}
C {lab_pin.sym} 1280 2340 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2340 0 0 {name=MN59 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2310 0 1 {name=l233 lab=b_cso_g}
C {lab_pin.sym} 1660 2340 0 0 {name=l234 lab=p1}
C {lab_pin.sym} 1700 2370 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1700 2340 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2340 0 0 {name=MN60 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2310 0 1 {name=l237 lab=b_cso_g}
C {lab_pin.sym} 2080 2340 0 0 {name=l238 lab=trk}
C {lab_pin.sym} 2120 2370 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2120 2340 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MP61 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2630 0 1 {name=l241 lab=b_cso}
C {lab_pin.sym} -20 2600 0 0 {name=l242 lab=b_cso_g}
C {lab_pin.sym} 20 2570 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=MN62 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2570 0 1 {name=l245 lab=b_cso}
C {lab_pin.sym} 400 2600 0 0 {name=l246 lab=b_cso_g}
C {lab_pin.sym} 440 2630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2600 0 0 {name=MP63 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2630 0 1 {name=l249 lab=b_csob}
C {lab_pin.sym} 820 2600 0 0 {name=l250 lab=b_cso}
C {lab_pin.sym} 860 2570 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 860 2600 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2600 0 0 {name=MN64 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2570 0 1 {name=l253 lab=b_csob}
C {lab_pin.sym} 1240 2600 0 0 {name=l254 lab=b_cso}
C {lab_pin.sym} 1280 2630 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1280 2600 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2600 0 0 {name=MP65 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2630 0 1 {name=l257 lab=ph1_g}
C {lab_pin.sym} 1660 2600 0 0 {name=l258 lab=p1}
C {lab_pin.sym} 1700 2570 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1700 2600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=MN66 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2570 0 1 {name=l261 lab=ph1_g}
C {lab_pin.sym} 2080 2600 0 0 {name=l262 lab=p1}
C {lab_pin.sym} 2120 2630 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MP67 w=10u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 2890 0 1 {name=l265 lab=ph1}
C {lab_pin.sym} -20 2860 0 0 {name=l266 lab=ph1_g}
C {lab_pin.sym} 20 2830 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2860 0 0 {name=MN68 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 2830 0 1 {name=l269 lab=ph1}
C {lab_pin.sym} 400 2860 0 0 {name=l270 lab=ph1_g}
C {lab_pin.sym} 440 2890 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 440 2860 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2860 0 0 {name=MP69 w=10u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 2890 0 1 {name=l273 lab=ph1b}
C {lab_pin.sym} 820 2860 0 0 {name=l274 lab=ph1}
C {lab_pin.sym} 860 2830 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 860 2860 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=MN70 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 2830 0 1 {name=l277 lab=ph1b}
C {lab_pin.sym} 1240 2860 0 0 {name=l278 lab=ph1}
C {lab_pin.sym} 1280 2890 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1280 2860 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2860 0 0 {name=MP71 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 2890 0 1 {name=l281 lab=ph2_g}
C {lab_pin.sym} 1660 2860 0 0 {name=l282 lab=p2}
C {lab_pin.sym} 1700 2830 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1700 2860 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2860 0 0 {name=MN72 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 2830 0 1 {name=l285 lab=ph2_g}
C {lab_pin.sym} 2080 2860 0 0 {name=l286 lab=p2}
C {lab_pin.sym} 2120 2890 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2120 2860 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3120 0 0 {name=MP73 w=10u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 3150 0 1 {name=l289 lab=ph2}
C {lab_pin.sym} -20 3120 0 0 {name=l290 lab=ph2_g}
C {lab_pin.sym} 20 3090 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3120 0 0 {name=MN74 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 3090 0 1 {name=l293 lab=ph2}
C {lab_pin.sym} 400 3120 0 0 {name=l294 lab=ph2_g}
C {lab_pin.sym} 440 3150 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 440 3120 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3120 0 0 {name=MP75 w=10u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 3150 0 1 {name=l297 lab=ph2b}
C {lab_pin.sym} 820 3120 0 0 {name=l298 lab=ph2}
C {lab_pin.sym} 860 3090 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 860 3120 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3120 0 0 {name=MN76 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 3090 0 1 {name=l301 lab=ph2b}
C {lab_pin.sym} 1240 3120 0 0 {name=l302 lab=ph2}
C {lab_pin.sym} 1280 3150 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1280 3120 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3120 0 0 {name=MP77 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 3150 0 1 {name=l305 lab=rst_g}
C {lab_pin.sym} 1660 3120 0 0 {name=l306 lab=trk}
C {lab_pin.sym} 1700 3090 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1700 3120 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3120 0 0 {name=MN78 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 3090 0 1 {name=l309 lab=rst_g}
C {lab_pin.sym} 2080 3120 0 0 {name=l310 lab=trk}
C {lab_pin.sym} 2120 3150 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2120 3120 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MP79 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 3410 0 1 {name=l313 lab=rst}
C {lab_pin.sym} -20 3380 0 0 {name=l314 lab=rst_g}
C {lab_pin.sym} 20 3350 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 20 3380 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3380 0 0 {name=MN80 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 3350 0 1 {name=l317 lab=rst}
C {lab_pin.sym} 400 3380 0 0 {name=l318 lab=rst_g}
C {lab_pin.sym} 440 3410 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 440 3380 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3380 0 0 {name=MP81 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 3410 0 1 {name=l321 lab=rstb}
C {lab_pin.sym} 820 3380 0 0 {name=l322 lab=rst}
C {lab_pin.sym} 860 3350 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 860 3380 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3380 0 0 {name=MN82 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 3350 0 1 {name=l325 lab=rstb}
C {lab_pin.sym} 1240 3380 0 0 {name=l326 lab=rst}
C {lab_pin.sym} 1280 3410 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1280 3380 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3380 0 0 {name=MP83 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 3410 0 1 {name=l329 lab=early_b_s0}
C {lab_pin.sym} 1660 3380 0 0 {name=l330 lab=p1e}
C {lab_pin.sym} 1700 3350 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1700 3380 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3380 0 0 {name=MP84 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 3410 0 1 {name=l333 lab=early_b_s1}
C {lab_pin.sym} 2080 3380 0 0 {name=l334 lab=p2e}
C {lab_pin.sym} 2120 3350 0 1 {name=l335 lab=early_b_s0}
C {lab_pin.sym} 2120 3380 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3640 0 0 {name=MP85 w=7.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 3670 0 1 {name=l337 lab=early_b}
C {lab_pin.sym} -20 3640 0 0 {name=l338 lab=trke}
C {lab_pin.sym} 20 3610 0 1 {name=l339 lab=early_b_s1}
C {lab_pin.sym} 20 3640 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3640 0 0 {name=MN86 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 3610 0 1 {name=l341 lab=early_b}
C {lab_pin.sym} 400 3640 0 0 {name=l342 lab=p1e}
C {lab_pin.sym} 440 3670 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 440 3640 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3640 0 0 {name=MN87 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 3610 0 1 {name=l345 lab=early_b}
C {lab_pin.sym} 820 3640 0 0 {name=l346 lab=p2e}
C {lab_pin.sym} 860 3670 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 860 3640 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3640 0 0 {name=MN88 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 3610 0 1 {name=l349 lab=early_b}
C {lab_pin.sym} 1240 3640 0 0 {name=l350 lab=trke}
C {lab_pin.sym} 1280 3670 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1280 3640 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3640 0 0 {name=MP89 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 3670 0 1 {name=l353 lab=early}
C {lab_pin.sym} 1660 3640 0 0 {name=l354 lab=early_b}
C {lab_pin.sym} 1700 3610 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 1700 3640 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3640 0 0 {name=MN90 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 3610 0 1 {name=l357 lab=early}
C {lab_pin.sym} 2080 3640 0 0 {name=l358 lab=early_b}
C {lab_pin.sym} 2120 3670 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2120 3640 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MP91 w=0.5u l=3u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 3930 0 1 {name=l361 lab=dly1}
C {lab_pin.sym} -20 3900 0 0 {name=l362 lab=early}
C {lab_pin.sym} 20 3870 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 20 3900 0 1 {name=l364 lab=vdd}
T {long devices set about 1.5 ns, so the registers load before the comparators reset} -60 3950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3900 0 0 {name=MN92 w=0.5u l=3u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 3870 0 1 {name=l365 lab=dly1}
C {lab_pin.sym} 400 3900 0 0 {name=l366 lab=early}
C {lab_pin.sym} 440 3930 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 440 3900 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3900 0 0 {name=MP93 w=0.5u l=3u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 3930 0 1 {name=l369 lab=dly2}
C {lab_pin.sym} 820 3900 0 0 {name=l370 lab=dly1}
C {lab_pin.sym} 860 3870 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 860 3900 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3900 0 0 {name=MN94 w=0.5u l=3u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 3870 0 1 {name=l373 lab=dly2}
C {lab_pin.sym} 1240 3900 0 0 {name=l374 lab=dly1}
C {lab_pin.sym} 1280 3930 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1280 3900 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3900 0 0 {name=MP95 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 3930 0 1 {name=l377 lab=cmp_g}
C {lab_pin.sym} 1660 3900 0 0 {name=l378 lab=early}
C {lab_pin.sym} 1700 3870 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1700 3900 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3900 0 0 {name=MP96 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 3930 0 1 {name=l381 lab=cmp_g}
C {lab_pin.sym} 2080 3900 0 0 {name=l382 lab=dly2}
C {lab_pin.sym} 2120 3870 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 2120 3900 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=MN97 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 4130 0 1 {name=l385 lab=cmp_g}
C {lab_pin.sym} -20 4160 0 0 {name=l386 lab=early}
C {lab_pin.sym} 20 4190 0 1 {name=l387 lab=cmp_g_s0}
C {lab_pin.sym} 20 4160 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4160 0 0 {name=MN98 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 4130 0 1 {name=l389 lab=cmp_g_s0}
C {lab_pin.sym} 400 4160 0 0 {name=l390 lab=dly2}
C {lab_pin.sym} 440 4190 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 440 4160 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4160 0 0 {name=MP99 w=2.5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 4190 0 1 {name=l393 lab=cmp_m}
C {lab_pin.sym} 820 4160 0 0 {name=l394 lab=cmp_g}
C {lab_pin.sym} 860 4130 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 860 4160 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4160 0 0 {name=MN100 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 4130 0 1 {name=l397 lab=cmp_m}
C {lab_pin.sym} 1240 4160 0 0 {name=l398 lab=cmp_g}
C {lab_pin.sym} 1280 4190 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 1280 4160 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4160 0 0 {name=MP101 w=10u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 4190 0 1 {name=l401 lab=cmpclk}
C {lab_pin.sym} 1660 4160 0 0 {name=l402 lab=cmp_m}
C {lab_pin.sym} 1700 4130 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 1700 4160 0 1 {name=l404 lab=vdd}
T {two comparator tails and clock devices} 1620 4210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4160 0 0 {name=MN102 w=4u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 4130 0 1 {name=l405 lab=cmpclk}
C {lab_pin.sym} 2080 4160 0 0 {name=l406 lab=cmp_m}
C {lab_pin.sym} 2120 4190 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2120 4160 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4420 0 0 {name=MP103 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 4450 0 1 {name=l409 lab=sel_q_s0}
C {lab_pin.sym} -20 4420 0 0 {name=l410 lab=p1}
C {lab_pin.sym} 20 4390 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 20 4420 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4420 0 0 {name=MP104 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 4450 0 1 {name=l413 lab=sel_q}
C {lab_pin.sym} 400 4420 0 0 {name=l414 lab=sel_qb}
C {lab_pin.sym} 440 4390 0 1 {name=l415 lab=sel_q_s0}
C {lab_pin.sym} 440 4420 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4420 0 0 {name=MN105 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 4390 0 1 {name=l417 lab=sel_q}
C {lab_pin.sym} 820 4420 0 0 {name=l418 lab=p1}
C {lab_pin.sym} 860 4450 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 860 4420 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4420 0 0 {name=MN106 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 4390 0 1 {name=l421 lab=sel_q}
C {lab_pin.sym} 1240 4420 0 0 {name=l422 lab=sel_qb}
C {lab_pin.sym} 1280 4450 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 1280 4420 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4420 0 0 {name=MP107 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 4450 0 1 {name=l425 lab=sel_qb_s0}
C {lab_pin.sym} 1660 4420 0 0 {name=l426 lab=trk}
C {lab_pin.sym} 1700 4390 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 1700 4420 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4420 0 0 {name=MP108 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 4450 0 1 {name=l429 lab=sel_qb}
C {lab_pin.sym} 2080 4420 0 0 {name=l430 lab=sel_q}
C {lab_pin.sym} 2120 4390 0 1 {name=l431 lab=sel_qb_s0}
C {lab_pin.sym} 2120 4420 0 1 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=MN109 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 20 4650 0 1 {name=l433 lab=sel_qb}
C {lab_pin.sym} -20 4680 0 0 {name=l434 lab=trk}
C {lab_pin.sym} 20 4710 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 20 4680 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4680 0 0 {name=MN110 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 440 4650 0 1 {name=l437 lab=sel_qb}
C {lab_pin.sym} 400 4680 0 0 {name=l438 lab=sel_q}
C {lab_pin.sym} 440 4710 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 440 4680 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4680 0 0 {name=MP111 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 4710 0 1 {name=l441 lab=selb}
C {lab_pin.sym} 820 4680 0 0 {name=l442 lab=sel_q}
C {lab_pin.sym} 860 4650 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 860 4680 0 1 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4680 0 0 {name=MN112 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 4650 0 1 {name=l445 lab=selb}
C {lab_pin.sym} 1240 4680 0 0 {name=l446 lab=sel_q}
C {lab_pin.sym} 1280 4710 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1280 4680 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4680 0 0 {name=MP113 w=5u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 4710 0 1 {name=l449 lab=sel}
C {lab_pin.sym} 1660 4680 0 0 {name=l450 lab=selb}
C {lab_pin.sym} 1700 4650 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 1700 4680 0 1 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4680 0 0 {name=MN114 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 4650 0 1 {name=l453 lab=sel}
C {lab_pin.sym} 2080 4680 0 0 {name=l454 lab=selb}
C {lab_pin.sym} 2120 4710 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 2120 4680 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4940 0 0 {name=MP115 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 860 4910 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 820 4940 0 0 {name=l458 lab=p1}
C {lab_pin.sym} 860 4970 0 1 {name=l459 lab=eq_s0}
C {lab_pin.sym} 860 4940 0 1 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4940 0 0 {name=MP116 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1280 4910 0 1 {name=l461 lab=eq_s0}
C {lab_pin.sym} 1240 4940 0 0 {name=l462 lab=p2}
C {lab_pin.sym} 1280 4970 0 1 {name=l463 lab=eq}
C {lab_pin.sym} 1280 4940 0 1 {name=l464 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4940 0 0 {name=MN117 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 1700 4910 0 1 {name=l465 lab=eq}
C {lab_pin.sym} 1660 4940 0 0 {name=l466 lab=p1}
C {lab_pin.sym} 1700 4970 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 1700 4940 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4940 0 0 {name=MN118 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X m=1 ng=1}
C {lab_pin.sym} 2120 4910 0 1 {name=l469 lab=eq}
C {lab_pin.sym} 2080 4940 0 0 {name=l470 lab=p2}
C {lab_pin.sym} 2120 4970 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 2120 4940 0 1 {name=l472 lab=vss}
T {eq shorts the summing nodes while neither set amplifies. one stage from p2, so it opens before ph2 closes set b's top plates} 780 4850 0 0 0.16 0.16 {}
T {devices in a grid, joined by net labels} -400 -500 0 0 0.2 0.2 {}
