v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 760 0 0 {name=p1 lab=p1}
C {ipin.sym} -400 1980 0 0 {name=p2 lab=p1e}
C {ipin.sym} -400 800 0 0 {name=p3 lab=p2}
C {ipin.sym} -400 380 0 0 {name=p4 lab=p2e}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=trk}
C {ipin.sym} -400 420 0 0 {name=p6 lab=trke}
C {ipin.sym} -400 0 0 0 {name=p7 lab=tmh}
C {opin.sym} 760 3280 0 0 {name=p8 lab=ph1}
C {opin.sym} 760 3200 0 0 {name=p9 lab=ph1b}
C {opin.sym} 760 3680 0 0 {name=p10 lab=ph2}
C {opin.sym} 760 3600 0 0 {name=p11 lab=ph2b}
C {opin.sym} 760 480 0 0 {name=p12 lab=a_ts}
C {opin.sym} 760 400 0 0 {name=p13 lab=a_tsb}
C {opin.sym} 760 880 0 0 {name=p14 lab=a_cfo}
C {opin.sym} 760 800 0 0 {name=p15 lab=a_cfob}
C {opin.sym} 760 1280 0 0 {name=p16 lab=a_cc}
C {opin.sym} 760 1200 0 0 {name=p17 lab=a_ccb}
C {opin.sym} 760 1680 0 0 {name=p18 lab=a_on}
C {opin.sym} 760 1600 0 0 {name=p19 lab=a_onb}
C {opin.sym} 760 2080 0 0 {name=p20 lab=b_ts}
C {opin.sym} 760 2000 0 0 {name=p21 lab=b_tsb}
C {opin.sym} 760 2480 0 0 {name=p22 lab=b_cfo}
C {opin.sym} 760 2400 0 0 {name=p23 lab=b_cfob}
C {opin.sym} 760 2880 0 0 {name=p24 lab=b_cso}
C {opin.sym} 760 2800 0 0 {name=p25 lab=b_csob}
C {opin.sym} 760 4080 0 0 {name=p26 lab=rst}
C {opin.sym} 760 4000 0 0 {name=p27 lab=rstb}
C {opin.sym} 1540 4380 0 0 {name=p28 lab=cmpclk}
C {opin.sym} 1160 4800 0 0 {name=p29 lab=sel}
C {opin.sym} 1160 4880 0 0 {name=p30 lab=selb}
C {opin.sym} 360 5200 0 0 {name=p33 lab=eq}
C {iopin.sym} -400 -240 2 0 {name=p31 lab=vdd}
C {iopin.sym} -400 5440 2 0 {name=p32 lab=vss}
T {p1 and p2 are the amplify phases of sets a and b, p1e and p2e their early phases, trk and trke the tracking phases} -400 -360 0 0 0.2 0.2 {}

N -400 -240 -200 -240 {lab=vdd}
N -200 -240 -200 5040 {lab=vdd}
N -400 5440 -180 5440 {lab=vss}
N -180 5440 -180 160 {lab=vss}

T {test mode qualifiers} 1100 0 0 0 0.2 0.2 {}
N -200 -160 800 -160 {lab=vdd}
N -180 160 800 160 {lab=vss}
C {lg_inv_1.sym} 200 0 0 0 {name=xtmb}
N -400 0 140 0 {lab=tmh}
N 200 -60 200 -160 {lab=vdd}
N 200 60 200 160 {lab=vss}
N 260 0 340 0 {lab=tmb}
C {lab_pin.sym} 340 0 0 1 {name=l1 lab=tmb}
C {lg_nand2_1.sym} 600 0 0 0 {name=xtmtrkb}
N 100 0 100 100 {lab=tmh}
N 100 100 500 100 {lab=tmh}
N 500 100 500 20 {lab=tmh}
N 500 20 540 20 {lab=tmh}
N -400 -100 500 -100 {lab=trk}
N 500 -100 500 -20 {lab=trk}
N 500 -20 540 -20 {lab=trk}
N 600 -60 600 -160 {lab=vdd}
N 600 60 600 160 {lab=vss}
C {lg_inv_1.sym} 800 0 0 0 {name=xtmtrk}
N 660 0 740 0 {lab=tm_trk_b}
C {lab_wire.sym} 700 0 0 0 {name=l2 lab=tm_trk_b}
N 860 0 940 0 {lab=tm_trk}
C {lab_pin.sym} 940 0 0 1 {name=l3 lab=tm_trk}
N 800 -60 800 -160 {lab=vdd}
N 800 60 800 160 {lab=vss}

T {set a top plates on vcm: follow p2e and trke, so they open as the early phase falls} 1100 400 0 0 0.2 0.2 {}
N -200 240 600 240 {lab=vdd}
N -180 560 600 560 {lab=vss}
C {lg_nor2_1.sym} 200 400 0 0 {name=xatsg}
N -400 380 140 380 {lab=p2e}
N -400 420 140 420 {lab=trke}
N 200 340 200 240 {lab=vdd}
N 200 460 200 560 {lab=vss}
C {lg_inv_2.sym} 400 400 0 0 {name=xats}
N 260 400 340 400 {lab=a_ts_g}
C {lab_wire.sym} 300 400 0 0 {name=l4 lab=a_ts_g}
N 400 340 400 240 {lab=vdd}
N 400 460 400 560 {lab=vss}
C {lg_inv_2.sym} 600 400 0 0 {name=xatsb}
N 460 400 540 400 {lab=a_ts}
N 500 400 500 480 {lab=a_ts}
N 500 480 760 480 {lab=a_ts}
N 660 400 760 400 {lab=a_tsb}
N 600 340 600 240 {lab=vdd}
N 600 460 600 560 {lab=vss}

T {set a flip-around plates on the ota output in both phases, and in test mode while tracking} 1100 800 0 0 0.2 0.2 {}
N -200 640 600 640 {lab=vdd}
N -180 960 600 960 {lab=vss}
C {lg_nor3_1.sym} 200 800 0 0 {name=xacfog}
N -400 760 140 760 {lab=p1}
N -400 800 140 800 {lab=p2}
C {lab_pin.sym} 140 840 0 0 {name=l5 lab=tm_trk}
N 200 740 200 640 {lab=vdd}
N 200 860 200 960 {lab=vss}
C {lg_inv_2.sym} 400 800 0 0 {name=xacfo}
N 260 800 340 800 {lab=a_cfo_g}
C {lab_wire.sym} 300 800 0 0 {name=l6 lab=a_cfo_g}
N 400 740 400 640 {lab=vdd}
N 400 860 400 960 {lab=vss}
C {lg_inv_2.sym} 600 800 0 0 {name=xacfob}
N 460 800 540 800 {lab=a_cfo}
N 500 800 500 880 {lab=a_cfo}
N 500 880 760 880 {lab=a_cfo}
N 660 800 760 800 {lab=a_cfob}
N 600 740 600 640 {lab=vdd}
N 600 860 600 960 {lab=vss}

T {set a cs joined to cf while tracking, except in test mode} 1100 1200 0 0 0.2 0.2 {}
N -200 1040 600 1040 {lab=vdd}
N -180 1360 600 1360 {lab=vss}
C {lg_nand2_1.sym} 200 1200 0 0 {name=xaccg}
C {lab_pin.sym} 140 1180 0 0 {name=l7 lab=trk}
C {lab_pin.sym} 140 1220 0 0 {name=l8 lab=tmb}
N 200 1140 200 1040 {lab=vdd}
N 200 1260 200 1360 {lab=vss}
C {lg_inv_2.sym} 400 1200 0 0 {name=xacc}
N 260 1200 340 1200 {lab=a_cc_g}
C {lab_wire.sym} 300 1200 0 0 {name=l9 lab=a_cc_g}
N 400 1140 400 1040 {lab=vdd}
N 400 1260 400 1360 {lab=vss}
C {lg_inv_2.sym} 600 1200 0 0 {name=xaccb}
N 460 1200 540 1200 {lab=a_cc}
N 500 1200 500 1280 {lab=a_cc}
N 500 1280 760 1280 {lab=a_cc}
N 660 1200 760 1200 {lab=a_ccb}
N 600 1140 600 1040 {lab=vdd}
N 600 1260 600 1360 {lab=vss}

T {set a input switch, from the same gate} 1100 1600 0 0 0.2 0.2 {}
N -200 1440 600 1440 {lab=vdd}
N -180 1760 600 1760 {lab=vss}
C {lg_inv_2.sym} 400 1600 0 0 {name=xaon}
C {lab_pin.sym} 340 1600 0 0 {name=l10 lab=a_cc_g}
N 400 1540 400 1440 {lab=vdd}
N 400 1660 400 1760 {lab=vss}
C {lg_inv_2.sym} 600 1600 0 0 {name=xaonb}
N 460 1600 540 1600 {lab=a_on}
N 500 1600 500 1680 {lab=a_on}
N 500 1680 760 1680 {lab=a_on}
N 660 1600 760 1600 {lab=a_onb}
N 600 1540 600 1440 {lab=vdd}
N 600 1660 600 1760 {lab=vss}

T {set b top plates on vcm: follow p1e and trke} 1100 2000 0 0 0.2 0.2 {}
N -200 1840 600 1840 {lab=vdd}
N -180 2160 600 2160 {lab=vss}
C {lg_nor2_1.sym} 200 2000 0 0 {name=xbtsg}
N -400 1980 140 1980 {lab=p1e}
C {lab_pin.sym} 140 2020 0 0 {name=l11 lab=trke}
N 200 1940 200 1840 {lab=vdd}
N 200 2060 200 2160 {lab=vss}
C {lg_inv_2.sym} 400 2000 0 0 {name=xbts}
N 260 2000 340 2000 {lab=b_ts_g}
C {lab_wire.sym} 300 2000 0 0 {name=l12 lab=b_ts_g}
N 400 1940 400 1840 {lab=vdd}
N 400 2060 400 2160 {lab=vss}
C {lg_inv_2.sym} 600 2000 0 0 {name=xbtsb}
N 460 2000 540 2000 {lab=b_ts}
N 500 2000 500 2080 {lab=b_ts}
N 500 2080 760 2080 {lab=b_ts}
N 660 2000 760 2000 {lab=b_tsb}
N 600 1940 600 1840 {lab=vdd}
N 600 2060 600 2160 {lab=vss}

T {set b flip-around plates on the ota output in both phases and while tracking} 1100 2400 0 0 0.2 0.2 {}
N -200 2240 600 2240 {lab=vdd}
N -180 2560 600 2560 {lab=vss}
C {lg_nor3_1.sym} 200 2400 0 0 {name=xbcfog}
C {lab_pin.sym} 140 2360 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 140 2400 0 0 {name=l14 lab=p2}
C {lab_pin.sym} 140 2440 0 0 {name=l15 lab=trk}
N 200 2340 200 2240 {lab=vdd}
N 200 2460 200 2560 {lab=vss}
C {lg_inv_2.sym} 400 2400 0 0 {name=xbcfo}
N 260 2400 340 2400 {lab=b_cfo_g}
C {lab_wire.sym} 300 2400 0 0 {name=l16 lab=b_cfo_g}
N 400 2340 400 2240 {lab=vdd}
N 400 2460 400 2560 {lab=vss}
C {lg_inv_2.sym} 600 2400 0 0 {name=xbcfob}
N 460 2400 540 2400 {lab=b_cfo}
N 500 2400 500 2480 {lab=b_cfo}
N 500 2480 760 2480 {lab=b_cfo}
N 660 2400 760 2400 {lab=b_cfob}
N 600 2340 600 2240 {lab=vdd}
N 600 2460 600 2560 {lab=vss}

T {set b cs on the ota output while p1 or trk is high} 1100 2800 0 0 0.2 0.2 {}
N -200 2640 600 2640 {lab=vdd}
N -180 2960 600 2960 {lab=vss}
C {lg_nor2_1.sym} 200 2800 0 0 {name=xbcsog}
C {lab_pin.sym} 140 2780 0 0 {name=l17 lab=p1}
C {lab_pin.sym} 140 2820 0 0 {name=l18 lab=trk}
N 200 2740 200 2640 {lab=vdd}
N 200 2860 200 2960 {lab=vss}
C {lg_inv_2.sym} 400 2800 0 0 {name=xbcso}
N 260 2800 340 2800 {lab=b_cso_g}
C {lab_wire.sym} 300 2800 0 0 {name=l19 lab=b_cso_g}
N 400 2740 400 2640 {lab=vdd}
N 400 2860 400 2960 {lab=vss}
C {lg_inv_2.sym} 600 2800 0 0 {name=xbcsob}
N 460 2800 540 2800 {lab=b_cso}
N 500 2800 500 2880 {lab=b_cso}
N 500 2880 760 2880 {lab=b_cso}
N 660 2800 760 2800 {lab=b_csob}
N 600 2740 600 2640 {lab=vdd}
N 600 2860 600 2960 {lab=vss}

T {phase 1 driver} 1100 3200 0 0 0.2 0.2 {}
N -200 3040 600 3040 {lab=vdd}
N -180 3360 600 3360 {lab=vss}
C {lg_inv_1.sym} 200 3200 0 0 {name=xph1g}
C {lab_pin.sym} 140 3200 0 0 {name=l20 lab=p1}
N 200 3140 200 3040 {lab=vdd}
N 200 3260 200 3360 {lab=vss}
C {lg_inv_4.sym} 400 3200 0 0 {name=xph1}
N 260 3200 340 3200 {lab=ph1_g}
C {lab_wire.sym} 300 3200 0 0 {name=l21 lab=ph1_g}
N 400 3140 400 3040 {lab=vdd}
N 400 3260 400 3360 {lab=vss}
C {lg_inv_4.sym} 600 3200 0 0 {name=xph1b}
N 460 3200 540 3200 {lab=ph1}
N 500 3200 500 3280 {lab=ph1}
N 500 3280 760 3280 {lab=ph1}
N 660 3200 760 3200 {lab=ph1b}
N 600 3140 600 3040 {lab=vdd}
N 600 3260 600 3360 {lab=vss}

T {phase 2 driver} 1100 3600 0 0 0.2 0.2 {}
N -200 3440 600 3440 {lab=vdd}
N -180 3760 600 3760 {lab=vss}
C {lg_inv_1.sym} 200 3600 0 0 {name=xph2g}
C {lab_pin.sym} 140 3600 0 0 {name=l22 lab=p2}
N 200 3540 200 3440 {lab=vdd}
N 200 3660 200 3760 {lab=vss}
C {lg_inv_4.sym} 400 3600 0 0 {name=xph2}
N 260 3600 340 3600 {lab=ph2_g}
C {lab_wire.sym} 300 3600 0 0 {name=l23 lab=ph2_g}
N 400 3540 400 3440 {lab=vdd}
N 400 3660 400 3760 {lab=vss}
C {lg_inv_4.sym} 600 3600 0 0 {name=xph2b}
N 460 3600 540 3600 {lab=ph2}
N 500 3600 500 3680 {lab=ph2}
N 500 3680 760 3680 {lab=ph2}
N 660 3600 760 3600 {lab=ph2b}
N 600 3540 600 3440 {lab=vdd}
N 600 3660 600 3760 {lab=vss}

T {ota reset while tracking} 1100 4000 0 0 0.2 0.2 {}
N -200 3840 600 3840 {lab=vdd}
N -180 4160 600 4160 {lab=vss}
C {lg_inv_1.sym} 200 4000 0 0 {name=xrstg}
C {lab_pin.sym} 140 4000 0 0 {name=l24 lab=trk}
N 200 3940 200 3840 {lab=vdd}
N 200 4060 200 4160 {lab=vss}
C {lg_inv_2.sym} 400 4000 0 0 {name=xrst}
N 260 4000 340 4000 {lab=rst_g}
C {lab_wire.sym} 300 4000 0 0 {name=l25 lab=rst_g}
N 400 3940 400 3840 {lab=vdd}
N 400 4060 400 4160 {lab=vss}
C {lg_inv_2.sym} 600 4000 0 0 {name=xrstb}
N 460 4000 540 4000 {lab=rst}
N 500 4000 500 4080 {lab=rst}
N 500 4080 760 4080 {lab=rst}
N 660 4000 760 4000 {lab=rstb}
N 600 3940 600 3840 {lab=vdd}
N 600 4060 600 4160 {lab=vss}

T {comparator strobe: rises as an early phase falls, falls about 1.5 ns after the next one rises} 1600 4400 0 0 0.2 0.2 {}
T {two comparator tails and clock devices} 1300 4480 0 0 0.2 0.2 {}
N -200 4240 1400 4240 {lab=vdd}
N -180 4560 1400 4560 {lab=vss}
C {lg_nor3_1.sym} 200 4400 0 0 {name=xearlyb}
C {lab_pin.sym} 140 4360 0 0 {name=l26 lab=p1e}
C {lab_pin.sym} 140 4400 0 0 {name=l27 lab=p2e}
C {lab_pin.sym} 140 4440 0 0 {name=l28 lab=trke}
N 200 4340 200 4240 {lab=vdd}
N 200 4460 200 4560 {lab=vss}
C {lg_inv_1.sym} 400 4400 0 0 {name=xearly}
N 260 4400 340 4400 {lab=early_b}
C {lab_wire.sym} 300 4400 0 0 {name=l29 lab=early_b}
N 400 4340 400 4240 {lab=vdd}
N 400 4460 400 4560 {lab=vss}
C {lg_inv_delay.sym} 600 4400 0 0 {name=xdly1}
N 460 4400 540 4400 {lab=early}
C {lab_wire.sym} 480 4400 0 0 {name=l30 lab=early}
N 600 4340 600 4240 {lab=vdd}
N 600 4460 600 4560 {lab=vss}
C {lg_inv_delay.sym} 800 4400 0 0 {name=xdly2}
N 660 4400 740 4400 {lab=dly1}
C {lab_wire.sym} 700 4400 0 0 {name=l31 lab=dly1}
N 800 4340 800 4240 {lab=vdd}
N 800 4460 800 4560 {lab=vss}
C {lg_nand2_1.sym} 1000 4380 0 0 {name=xcmpg}
N 860 4400 940 4400 {lab=dly2}
C {lab_wire.sym} 900 4400 0 0 {name=l32 lab=dly2}
N 500 4400 500 4300 {lab=early}
N 500 4300 900 4300 {lab=early}
N 900 4300 900 4360 {lab=early}
N 900 4360 940 4360 {lab=early}
N 1000 4320 1000 4240 {lab=vdd}
N 1000 4440 1000 4560 {lab=vss}
C {lg_inv_1.sym} 1200 4380 0 0 {name=xcmpm}
N 1060 4380 1140 4380 {lab=cmp_g}
C {lab_wire.sym} 1100 4380 0 0 {name=l33 lab=cmp_g}
N 1200 4320 1200 4240 {lab=vdd}
N 1200 4440 1200 4560 {lab=vss}
C {lg_inv_4.sym} 1400 4380 0 0 {name=xcmpclk}
N 1260 4380 1340 4380 {lab=cmp_m}
C {lab_wire.sym} 1300 4380 0 0 {name=l34 lab=cmp_m}
N 1460 4380 1540 4380 {lab=cmpclk}
N 1400 4320 1400 4240 {lab=vdd}
N 1400 4440 1400 4560 {lab=vss}

T {comparator input select: set by trk, cleared by the first rise of p1, so it holds through the d0 strobe} 1300 4800 0 0 0.2 0.2 {}
N -200 4640 1000 4640 {lab=vdd}
N -180 4960 1000 4960 {lab=vss}
C {lg_nor2_1.sym} 200 4800 0 0 {name=xselq}
C {lab_pin.sym} 140 4780 0 0 {name=l35 lab=p1}
N 200 4740 200 4640 {lab=vdd}
N 200 4860 200 4960 {lab=vss}
C {lg_nor2_1.sym} 500 4800 0 0 {name=xselqb}
C {lab_pin.sym} 440 4780 0 0 {name=l36 lab=trk}
N 500 4740 500 4640 {lab=vdd}
N 500 4860 500 4960 {lab=vss}
N 260 4800 300 4800 {lab=sel_q}
N 300 4800 300 4820 {lab=sel_q}
N 300 4820 440 4820 {lab=sel_q}
C {lab_wire.sym} 380 4820 0 0 {name=l37 lab=sel_q}
N 560 4800 600 4800 {lab=sel_qb}
N 600 4800 600 4900 {lab=sel_qb}
N 600 4900 100 4900 {lab=sel_qb}
N 100 4900 100 4820 {lab=sel_qb}
N 100 4820 140 4820 {lab=sel_qb}
C {lab_wire.sym} 350 4900 0 0 {name=l38 lab=sel_qb}
N 300 4800 300 4700 {lab=sel_q}
N 300 4700 700 4700 {lab=sel_q}
N 700 4700 700 4800 {lab=sel_q}
N 700 4800 740 4800 {lab=sel_q}
C {lg_inv_2.sym} 800 4800 0 0 {name=xselb}
N 800 4740 800 4640 {lab=vdd}
N 800 4860 800 4960 {lab=vss}
N 860 4800 940 4800 {lab=selb}
N 900 4800 900 4880 {lab=selb}
N 900 4880 1160 4880 {lab=selb}
C {lg_inv_2.sym} 1000 4800 0 0 {name=xsel}
N 1060 4800 1160 4800 {lab=sel}
N 1000 4740 1000 4640 {lab=vdd}
N 1000 4860 1000 4960 {lab=vss}

T {eq shorts the summing nodes while neither set amplifies and the ota is out of reset; one stage from p2, so it opens before ph2 closes set b's top plates} 500 5200 0 0 0.2 0.2 {}
N -200 5040 200 5040 {lab=vdd}
N -180 5360 200 5360 {lab=vss}
C {lg_nor3_small.sym} 200 5200 0 0 {name=xeq}
C {lab_pin.sym} 140 5160 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 140 5200 0 0 {name=l40 lab=p2}
C {lab_pin.sym} 140 5240 0 0 {name=l41 lab=trk}
N 200 5140 200 5040 {lab=vdd}
N 200 5260 200 5360 {lab=vss}
N 260 5200 360 5200 {lab=eq}
