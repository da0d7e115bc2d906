v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 420 0 0 {name=p1 lab=gth}
C {ipin.sym} -400 320 0 0 {name=p2 lab=ltl}
C {ipin.sym} -400 980 0 0 {name=p3 lab=p1}
C {ipin.sym} -400 2580 0 0 {name=p4 lab=p2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=trk}
C {ipin.sym} -400 0 0 0 {name=p6 lab=tm}
C {ipin.sym} -400 800 0 0 {name=p7 lab=fa_en}
C {ipin.sym} -400 1200 0 0 {name=p8 lab=fa_up}
C {ipin.sym} -400 1600 0 0 {name=p9 lab=fa_dn}
C {ipin.sym} -400 2400 0 0 {name=p10 lab=fb_en}
C {ipin.sym} -400 2800 0 0 {name=p11 lab=fb_up}
C {ipin.sym} -400 3200 0 0 {name=p12 lab=fb_dn}
C {opin.sym} 400 20 0 0 {name=p13 lab=tmh}
C {opin.sym} 1280 1200 0 0 {name=p14 lab=a_dp}
C {opin.sym} 1280 1280 0 0 {name=p15 lab=a_dpb}
C {opin.sym} 1280 1620 0 0 {name=p16 lab=a_dn}
C {opin.sym} 1280 1700 0 0 {name=p17 lab=a_dnb}
C {opin.sym} 1480 2100 0 0 {name=p18 lab=a_dm}
C {opin.sym} 1480 2020 0 0 {name=p19 lab=a_dmb}
C {opin.sym} 1280 2800 0 0 {name=p20 lab=b_dp}
C {opin.sym} 1280 2880 0 0 {name=p21 lab=b_dpb}
C {opin.sym} 1280 3220 0 0 {name=p22 lab=b_dn}
C {opin.sym} 1280 3300 0 0 {name=p23 lab=b_dnb}
C {opin.sym} 1480 3680 0 0 {name=p24 lab=b_dm}
C {opin.sym} 1480 3600 0 0 {name=p25 lab=b_dmb}
C {opin.sym} 1760 1200 0 0 {name=p26 lab=da_up}
C {opin.sym} 1760 1600 0 0 {name=p27 lab=da_dn}
C {opin.sym} 1760 2800 0 0 {name=p28 lab=db_up}
C {opin.sym} 1760 3200 0 0 {name=p29 lab=db_dn}
C {iopin.sym} -400 -240 2 0 {name=p30 lab=vdd}
C {iopin.sym} -400 -280 2 0 {name=p31 lab=vddd}
C {iopin.sym} -400 3800 2 0 {name=p32 lab=vss}
T {the force pins and tm arrive at vddd level and are shifted to vdd; da_up to db_dn leave at vddd level} -400 -360 0 0 0.2 0.2 {}

N -400 -280 -220 -280 {lab=vddd}
N -220 -280 -220 3000 {lab=vddd}
N -400 -240 -200 -240 {lab=vdd}
N -200 -240 -200 3440 {lab=vdd}
N -400 3800 -180 3800 {lab=vss}
N -180 3800 -180 160 {lab=vss}

T {test mode, at vdd level for phasebuf and for set a's cs while tracking} 1900 -10 0 0 0.2 0.2 {}
N -220 -200 -20 -200 {lab=vddd}
N -200 -160 640 -160 {lab=vdd}
N -180 160 640 160 {lab=vss}
C {lg_shift_up.sym} 0 0 0 0 {name=xtm}
N -400 0 -80 0 {lab=tm}
N -20 -80 -20 -200 {lab=vddd}
N 20 -80 20 -160 {lab=vdd}
N 0 80 0 160 {lab=vss}
C {lg_inv_2.sym} 240 20 0 0 {name=xtmh}
N 80 20 180 20 {lab=tm_hb}
C {lab_wire.sym} 130 20 0 0 {name=l61 lab=tm_hb}
N 300 20 400 20 {lab=tmh}
N 240 -40 240 -160 {lab=vdd}
N 240 80 240 160 {lab=vss}
C {lg_nand2_1.sym} 640 0 0 0 {name=xtmtrk}
N 80 -20 120 -20 {lab=tm_h}
N 120 -20 120 -100 {lab=tm_h}
N 120 -100 540 -100 {lab=tm_h}
N 540 -100 540 20 {lab=tm_h}
N 540 20 580 20 {lab=tm_h}
N -400 200 500 200 {lab=trk}
N 500 200 500 -20 {lab=trk}
N 500 -20 580 -20 {lab=trk}
N 700 0 780 0 {lab=tm_trk_b}
C {lab_pin.sym} 780 0 0 1 {name=l1 lab=tm_trk_b}
N 640 -60 640 -160 {lab=vdd}
N 640 60 640 160 {lab=vss}
C {lab_wire.sym} 300 -100 0 0 {name=l2 lab=tm_h}

T {normal codes: up when above the upper threshold, down when below the lower} 1900 390 0 0 0.2 0.2 {}
N -200 240 560 240 {lab=vdd}
N -180 560 560 560 {lab=vss}
C {lg_inv_1.sym} 200 420 0 0 {name=xgthb}
N -400 420 140 420 {lab=gth}
N 200 360 200 240 {lab=vdd}
N 200 480 200 560 {lab=vss}
C {lg_nand2_1.sym} 400 400 0 0 {name=xdnrb}
N -400 320 300 320 {lab=ltl}
N 300 320 300 380 {lab=ltl}
N 300 380 340 380 {lab=ltl}
N 260 420 340 420 {lab=gthb}
C {lab_wire.sym} 300 420 0 0 {name=l62 lab=gthb}
N 400 340 400 240 {lab=vdd}
N 400 460 400 560 {lab=vss}
C {lg_inv_1.sym} 560 400 0 0 {name=xdnr}
N 460 400 500 400 {lab=dnr_b}
C {lab_wire.sym} 480 400 0 0 {name=l63 lab=dnr_b}
N 620 400 700 400 {lab=dnr}
C {lab_pin.sym} 700 400 0 1 {name=l3 lab=dnr}
N 560 340 560 240 {lab=vdd}
N 560 460 560 560 {lab=vss}

T {set a: force enable and register clock from p1} 1900 790 0 0 0.2 0.2 {}
N -220 600 -20 600 {lab=vddd}
N -200 640 600 640 {lab=vdd}
N -180 960 600 960 {lab=vss}
C {lg_shift_up.sym} 0 800 0 0 {name=xfaen}
N -400 800 -80 800 {lab=fa_en}
N -20 720 -20 600 {lab=vddd}
N 20 720 20 640 {lab=vdd}
N 0 880 0 960 {lab=vss}
N 80 780 160 780 {lab=fa_en_h}
C {lab_pin.sym} 160 780 0 1 {name=l4 lab=fa_en_h}
N 80 820 160 820 {lab=fa_en_hb}
C {lab_pin.sym} 160 820 0 1 {name=l5 lab=fa_en_hb}
C {lg_inv_1.sym} 400 800 0 0 {name=xackb}
N -400 980 300 980 {lab=p1}
N 300 980 300 800 {lab=p1}
N 300 800 340 800 {lab=p1}
N 400 740 400 640 {lab=vdd}
N 400 860 400 960 {lab=vss}
C {lg_inv_1.sym} 600 800 0 0 {name=xack}
N 460 800 540 800 {lab=a_ckb}
C {lab_wire.sym} 500 800 0 0 {name=l6 lab=a_ckb}
N 660 800 720 800 {lab=a_ck}
C {lab_pin.sym} 720 800 0 1 {name=l7 lab=a_ck}
N 600 740 600 640 {lab=vdd}
N 600 860 600 960 {lab=vss}

T {set a, up: the forced code passes while its enable is high, the register loads on the rising edge of p1} 1900 1190 0 0 0.2 0.2 {}
N -220 1000 1600 1000 {lab=vddd}
N -200 1040 1160 1040 {lab=vdd}
N -180 1360 1600 1360 {lab=vss}
C {lg_shift_up.sym} 0 1200 0 0 {name=xfaup}
N -400 1200 -80 1200 {lab=fa_up}
N -20 1120 -20 1000 {lab=vddd}
N 20 1120 20 1040 {lab=vdd}
N 0 1280 0 1360 {lab=vss}
C {lg_mux2.sym} 340 1220 0 0 {name=xmuxau}
N 80 1180 280 1180 {lab=fa_up_h}
C {lab_wire.sym} 180 1180 0 0 {name=l64 lab=fa_up_h}
C {lab_pin.sym} 280 1200 0 0 {name=l8 lab=gth}
C {lab_pin.sym} 280 1240 0 0 {name=l9 lab=fa_en_h}
C {lab_pin.sym} 280 1260 0 0 {name=l10 lab=fa_en_hb}
N 340 1140 340 1040 {lab=vdd}
N 340 1300 340 1360 {lab=vss}
C {lg_dff.sym} 600 1240 0 0 {name=xregau}
N 400 1220 520 1220 {lab=a_du}
C {lab_wire.sym} 460 1220 0 0 {name=l11 lab=a_du}
C {lab_pin.sym} 520 1260 0 0 {name=l12 lab=a_ck}
C {lab_pin.sym} 520 1280 0 0 {name=l13 lab=a_ckb}
N 600 1160 600 1040 {lab=vdd}
N 600 1320 600 1360 {lab=vss}
N 680 1260 740 1260 {lab=a_qu_s1}
C {lab_pin.sym} 740 1260 0 1 {name=l14 lab=a_qu_s1}
C {lg_nand2_2.sym} 960 1200 0 0 {name=xadpb}
N 680 1220 900 1220 {lab=a_qu}
C {lab_wire.sym} 800 1220 0 0 {name=l15 lab=a_qu}
C {lab_pin.sym} 900 1180 0 0 {name=l16 lab=p1}
N 960 1140 960 1040 {lab=vdd}
N 960 1260 960 1360 {lab=vss}
C {lg_inv_2.sym} 1160 1200 0 0 {name=xadp}
N 1020 1200 1100 1200 {lab=a_dpb}
N 1060 1200 1060 1280 {lab=a_dpb}
N 1060 1280 1280 1280 {lab=a_dpb}
N 1220 1200 1280 1200 {lab=a_dp}
N 1160 1140 1160 1040 {lab=vdd}
N 1160 1260 1160 1360 {lab=vss}
C {lg_shift_down.sym} 1600 1200 0 0 {name=xdaup}
C {lab_pin.sym} 1520 1200 0 0 {name=l17 lab=a_qu}
N 1680 1200 1760 1200 {lab=da_up}
N 1600 1120 1600 1000 {lab=vddd}
N 1600 1280 1600 1360 {lab=vss}

T {set a, down} 1900 1590 0 0 0.2 0.2 {}
N -220 1400 1600 1400 {lab=vddd}
N -200 1440 1160 1440 {lab=vdd}
N -180 1760 1600 1760 {lab=vss}
C {lg_shift_up.sym} 0 1600 0 0 {name=xfadn}
N -400 1600 -80 1600 {lab=fa_dn}
N -20 1520 -20 1400 {lab=vddd}
N 20 1520 20 1440 {lab=vdd}
N 0 1680 0 1760 {lab=vss}
C {lg_mux2.sym} 340 1620 0 0 {name=xmuxad}
N 80 1580 280 1580 {lab=fa_dn_h}
C {lab_wire.sym} 180 1580 0 0 {name=l65 lab=fa_dn_h}
C {lab_pin.sym} 280 1600 0 0 {name=l18 lab=dnr}
C {lab_pin.sym} 280 1640 0 0 {name=l19 lab=fa_en_h}
C {lab_pin.sym} 280 1660 0 0 {name=l20 lab=fa_en_hb}
N 340 1540 340 1440 {lab=vdd}
N 340 1700 340 1760 {lab=vss}
C {lg_dff.sym} 600 1640 0 0 {name=xregad}
N 400 1620 520 1620 {lab=a_dd}
C {lab_wire.sym} 460 1620 0 0 {name=l21 lab=a_dd}
C {lab_pin.sym} 520 1660 0 0 {name=l22 lab=a_ck}
C {lab_pin.sym} 520 1680 0 0 {name=l23 lab=a_ckb}
N 600 1560 600 1440 {lab=vdd}
N 600 1720 600 1760 {lab=vss}
N 680 1660 740 1660 {lab=a_qd_s1}
C {lab_pin.sym} 740 1660 0 1 {name=l24 lab=a_qd_s1}
C {lg_nand3_2.sym} 960 1620 0 0 {name=xadnb}
N 680 1620 900 1620 {lab=a_qd}
C {lab_wire.sym} 800 1620 0 0 {name=l25 lab=a_qd}
C {lab_pin.sym} 900 1580 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 900 1660 0 0 {name=l27 lab=a_qu_s1}
N 960 1560 960 1440 {lab=vdd}
N 960 1680 960 1760 {lab=vss}
C {lg_inv_2.sym} 1160 1620 0 0 {name=xadn}
N 1020 1620 1100 1620 {lab=a_dnb}
N 1060 1620 1060 1700 {lab=a_dnb}
N 1060 1700 1280 1700 {lab=a_dnb}
N 1220 1620 1280 1620 {lab=a_dn}
N 1160 1560 1160 1440 {lab=vdd}
N 1160 1680 1160 1760 {lab=vss}
C {lg_shift_down.sym} 1600 1600 0 0 {name=xdadn}
C {lab_pin.sym} 1520 1600 0 0 {name=l28 lab=a_qd}
N 1680 1600 1760 1600 {lab=da_dn}
N 1600 1520 1600 1400 {lab=vddd}
N 1600 1680 1600 1760 {lab=vss}

T {set a, middle code: cs on vcm when neither code is set; test mode also puts it there while tracking} 1900 1990 0 0 0.2 0.2 {}
N -200 1840 1360 1840 {lab=vdd}
N -180 2160 1360 2160 {lab=vss}
C {lg_nand3_2.sym} 960 2000 0 0 {name=xamidb}
C {lab_pin.sym} 900 1960 0 0 {name=l29 lab=p1}
C {lab_pin.sym} 900 2000 0 0 {name=l30 lab=a_qu_s1}
C {lab_pin.sym} 900 2040 0 0 {name=l31 lab=a_qd_s1}
N 960 1940 960 1840 {lab=vdd}
N 960 2060 960 2160 {lab=vss}
C {lg_nand2_2.sym} 1160 2020 0 0 {name=xadm}
N 1020 2000 1100 2000 {lab=a_mid_b}
C {lab_wire.sym} 1060 2000 0 0 {name=l66 lab=a_mid_b}
C {lab_pin.sym} 1100 2040 0 0 {name=l32 lab=tm_trk_b}
N 1160 1960 1160 1840 {lab=vdd}
N 1160 2080 1160 2160 {lab=vss}
C {lg_inv_2.sym} 1360 2020 0 0 {name=xadmb}
N 1220 2020 1300 2020 {lab=a_dm}
N 1260 2020 1260 2100 {lab=a_dm}
N 1260 2100 1480 2100 {lab=a_dm}
N 1420 2020 1480 2020 {lab=a_dmb}
N 1360 1960 1360 1840 {lab=vdd}
N 1360 2080 1360 2160 {lab=vss}

T {set b: force enable and register clock from p2} 1900 2390 0 0 0.2 0.2 {}
N -220 2200 -20 2200 {lab=vddd}
N -200 2240 600 2240 {lab=vdd}
N -180 2560 600 2560 {lab=vss}
C {lg_shift_up.sym} 0 2400 0 0 {name=xfben}
N -400 2400 -80 2400 {lab=fb_en}
N -20 2320 -20 2200 {lab=vddd}
N 20 2320 20 2240 {lab=vdd}
N 0 2480 0 2560 {lab=vss}
N 80 2380 160 2380 {lab=fb_en_h}
C {lab_pin.sym} 160 2380 0 1 {name=l33 lab=fb_en_h}
N 80 2420 160 2420 {lab=fb_en_hb}
C {lab_pin.sym} 160 2420 0 1 {name=l34 lab=fb_en_hb}
C {lg_inv_1.sym} 400 2400 0 0 {name=xbckb}
N -400 2580 300 2580 {lab=p2}
N 300 2580 300 2400 {lab=p2}
N 300 2400 340 2400 {lab=p2}
N 400 2340 400 2240 {lab=vdd}
N 400 2460 400 2560 {lab=vss}
C {lg_inv_1.sym} 600 2400 0 0 {name=xbck}
N 460 2400 540 2400 {lab=b_ckb}
C {lab_wire.sym} 500 2400 0 0 {name=l35 lab=b_ckb}
N 660 2400 720 2400 {lab=b_ck}
C {lab_pin.sym} 720 2400 0 1 {name=l36 lab=b_ck}
N 600 2340 600 2240 {lab=vdd}
N 600 2460 600 2560 {lab=vss}

T {set b, up: the register loads on the rising edge of p2} 1900 2790 0 0 0.2 0.2 {}
N -220 2600 1600 2600 {lab=vddd}
N -200 2640 1160 2640 {lab=vdd}
N -180 2960 1600 2960 {lab=vss}
C {lg_shift_up.sym} 0 2800 0 0 {name=xfbup}
N -400 2800 -80 2800 {lab=fb_up}
N -20 2720 -20 2600 {lab=vddd}
N 20 2720 20 2640 {lab=vdd}
N 0 2880 0 2960 {lab=vss}
C {lg_mux2.sym} 340 2820 0 0 {name=xmuxbu}
N 80 2780 280 2780 {lab=fb_up_h}
C {lab_wire.sym} 180 2780 0 0 {name=l67 lab=fb_up_h}
C {lab_pin.sym} 280 2800 0 0 {name=l37 lab=gth}
C {lab_pin.sym} 280 2840 0 0 {name=l38 lab=fb_en_h}
C {lab_pin.sym} 280 2860 0 0 {name=l39 lab=fb_en_hb}
N 340 2740 340 2640 {lab=vdd}
N 340 2900 340 2960 {lab=vss}
C {lg_dff.sym} 600 2840 0 0 {name=xregbu}
N 400 2820 520 2820 {lab=b_du}
C {lab_wire.sym} 460 2820 0 0 {name=l40 lab=b_du}
C {lab_pin.sym} 520 2860 0 0 {name=l41 lab=b_ck}
C {lab_pin.sym} 520 2880 0 0 {name=l42 lab=b_ckb}
N 600 2760 600 2640 {lab=vdd}
N 600 2920 600 2960 {lab=vss}
N 680 2860 740 2860 {lab=b_qu_s1}
C {lab_pin.sym} 740 2860 0 1 {name=l43 lab=b_qu_s1}
C {lg_nand2_2.sym} 960 2800 0 0 {name=xbdpb}
N 680 2820 900 2820 {lab=b_qu}
C {lab_wire.sym} 800 2820 0 0 {name=l44 lab=b_qu}
C {lab_pin.sym} 900 2780 0 0 {name=l45 lab=p2}
N 960 2740 960 2640 {lab=vdd}
N 960 2860 960 2960 {lab=vss}
C {lg_inv_2.sym} 1160 2800 0 0 {name=xbdp}
N 1020 2800 1100 2800 {lab=b_dpb}
N 1060 2800 1060 2880 {lab=b_dpb}
N 1060 2880 1280 2880 {lab=b_dpb}
N 1220 2800 1280 2800 {lab=b_dp}
N 1160 2740 1160 2640 {lab=vdd}
N 1160 2860 1160 2960 {lab=vss}
C {lg_shift_down.sym} 1600 2800 0 0 {name=xdbup}
C {lab_pin.sym} 1520 2800 0 0 {name=l46 lab=b_qu}
N 1680 2800 1760 2800 {lab=db_up}
N 1600 2720 1600 2600 {lab=vddd}
N 1600 2880 1600 2960 {lab=vss}

T {set b, down} 1900 3190 0 0 0.2 0.2 {}
N -220 3000 1600 3000 {lab=vddd}
N -200 3040 1160 3040 {lab=vdd}
N -180 3360 1600 3360 {lab=vss}
C {lg_shift_up.sym} 0 3200 0 0 {name=xfbdn}
N -400 3200 -80 3200 {lab=fb_dn}
N -20 3120 -20 3000 {lab=vddd}
N 20 3120 20 3040 {lab=vdd}
N 0 3280 0 3360 {lab=vss}
C {lg_mux2.sym} 340 3220 0 0 {name=xmuxbd}
N 80 3180 280 3180 {lab=fb_dn_h}
C {lab_wire.sym} 180 3180 0 0 {name=l68 lab=fb_dn_h}
C {lab_pin.sym} 280 3200 0 0 {name=l47 lab=dnr}
C {lab_pin.sym} 280 3240 0 0 {name=l48 lab=fb_en_h}
C {lab_pin.sym} 280 3260 0 0 {name=l49 lab=fb_en_hb}
N 340 3140 340 3040 {lab=vdd}
N 340 3300 340 3360 {lab=vss}
C {lg_dff.sym} 600 3240 0 0 {name=xregbd}
N 400 3220 520 3220 {lab=b_dd}
C {lab_wire.sym} 460 3220 0 0 {name=l50 lab=b_dd}
C {lab_pin.sym} 520 3260 0 0 {name=l51 lab=b_ck}
C {lab_pin.sym} 520 3280 0 0 {name=l52 lab=b_ckb}
N 600 3160 600 3040 {lab=vdd}
N 600 3320 600 3360 {lab=vss}
N 680 3260 740 3260 {lab=b_qd_s1}
C {lab_pin.sym} 740 3260 0 1 {name=l53 lab=b_qd_s1}
C {lg_nand3_2.sym} 960 3220 0 0 {name=xbdnb}
N 680 3220 900 3220 {lab=b_qd}
C {lab_wire.sym} 800 3220 0 0 {name=l54 lab=b_qd}
C {lab_pin.sym} 900 3180 0 0 {name=l55 lab=p2}
C {lab_pin.sym} 900 3260 0 0 {name=l56 lab=b_qu_s1}
N 960 3160 960 3040 {lab=vdd}
N 960 3280 960 3360 {lab=vss}
C {lg_inv_2.sym} 1160 3220 0 0 {name=xbdn}
N 1020 3220 1100 3220 {lab=b_dnb}
N 1060 3220 1060 3300 {lab=b_dnb}
N 1060 3300 1280 3300 {lab=b_dnb}
N 1220 3220 1280 3220 {lab=b_dn}
N 1160 3160 1160 3040 {lab=vdd}
N 1160 3280 1160 3360 {lab=vss}
C {lg_shift_down.sym} 1600 3200 0 0 {name=xdbdn}
C {lab_pin.sym} 1520 3200 0 0 {name=l57 lab=b_qd}
N 1680 3200 1760 3200 {lab=db_dn}
N 1600 3120 1600 3000 {lab=vddd}
N 1600 3280 1600 3360 {lab=vss}

T {set b, middle code} 1900 3590 0 0 0.2 0.2 {}
N -200 3440 1360 3440 {lab=vdd}
N -180 3760 1360 3760 {lab=vss}
C {lg_nand3_2.sym} 960 3600 0 0 {name=xbmidb}
C {lab_pin.sym} 900 3560 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 900 3600 0 0 {name=l59 lab=b_qu_s1}
C {lab_pin.sym} 900 3640 0 0 {name=l60 lab=b_qd_s1}
N 960 3540 960 3440 {lab=vdd}
N 960 3660 960 3760 {lab=vss}
C {lg_inv_2.sym} 1160 3600 0 0 {name=xbdm}
N 1020 3600 1100 3600 {lab=b_mid_b}
C {lab_wire.sym} 1060 3600 0 0 {name=l69 lab=b_mid_b}
N 1160 3540 1160 3440 {lab=vdd}
N 1160 3660 1160 3760 {lab=vss}
C {lg_inv_2.sym} 1360 3600 0 0 {name=xbdmb}
N 1220 3600 1300 3600 {lab=b_dm}
N 1260 3600 1260 3680 {lab=b_dm}
N 1260 3680 1480 3680 {lab=b_dm}
N 1420 3600 1480 3600 {lab=b_dmb}
N 1360 3540 1360 3440 {lab=vdd}
N 1360 3660 1360 3760 {lab=vss}
