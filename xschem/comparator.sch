v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -460 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 460 0 2 0 {name=p2 lab=inn}
C {ipin.sym} 460 100 2 0 {name=p3 lab=thp}
C {ipin.sym} -460 100 0 0 {name=p4 lab=thn}
C {ipin.sym} -460 320 0 0 {name=p5 lab=clk}
C {opin.sym} -660 -150 2 0 {name=p6 lab=gt}
C {opin.sym} 660 -150 0 0 {name=p7 lab=lt}
C {iopin.sym} -660 -400 2 0 {name=p8 lab=vdd}
C {iopin.sym} -660 400 2 0 {name=p9 lab=vss}
N -660 -400 620 -400 {lab=vdd}
N -660 400 620 400 {lab=vss}
T {strongarm latch with a second input pair for the threshold; the pair whose input exceeds its threshold pulls its side low first} -420 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -320 0 1 {name=Mlatchpl w=4u l=0.6u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=Mlatchpr w=4u l=0.6u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
N -120 -400 -120 -350 {lab=vdd}
N 120 -400 120 -350 {lab=vdd}
C {lab_pin.sym} -120 -320 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -320 2 0 {name=l2 lab=vdd}
N -120 -290 -120 -190 {lab=outl}
N 120 -290 120 -190 {lab=outr}
N -80 -320 -80 -160 {lab=outr}
N 80 -320 80 -160 {lab=outl}
N -80 -250 120 -250 {lab=outr}
N -120 -230 80 -230 {lab=outl}
C {lab_pin.sym} -120 -210 0 0 {name=l3 lab=outl}
C {lab_pin.sym} 120 -210 2 0 {name=l4 lab=outr}
T {offset of the latch} -60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -160 0 1 {name=Mlatchnl w=4u l=0.6u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -160 0 0 {name=Mlatchnr w=4u l=0.6u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -120 -160 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 120 -160 2 0 {name=l6 lab=vss}
N -120 -130 -120 -30 {lab=left}
N 120 -130 120 -30 {lab=right}
C {lab_pin.sym} -120 -100 0 0 {name=l7 lab=left}
C {lab_pin.sym} 120 -100 2 0 {name=l8 lab=right}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -320 0 0 {name=Mresetol w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -320 0 1 {name=Mresetor w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -220 -400 -220 -350 {lab=vdd}
N 220 -400 220 -350 {lab=vdd}
C {lab_pin.sym} -220 -320 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -320 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -260 -320 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 260 -320 2 0 {name=l12 lab=clk}
N -220 -290 -220 -270 {lab=outl}
N -220 -270 -120 -270 {lab=outl}
N 220 -290 220 -270 {lab=outr}
N 220 -270 120 -270 {lab=outr}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -320 0 0 {name=Mresetl w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -320 0 1 {name=Mresetr w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {reset of all four nodes while clk is low} -440 -380 0 0 0.2 0.2 {}
N -360 -400 -360 -350 {lab=vdd}
N 360 -400 360 -350 {lab=vdd}
C {lab_pin.sym} -360 -320 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 360 -320 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -400 -320 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 400 -320 2 0 {name=l16 lab=clk}
C {lab_pin.sym} -360 -290 0 0 {name=l17 lab=left}
C {lab_pin.sym} 360 -290 2 0 {name=l18 lab=right}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 0 0 0 {name=Minp w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 0 0 1 {name=Minn w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {3 sigma offset near 40 mv} -100 10 0 0 0.2 0.2 {}
N -460 0 -160 0 {lab=inp}
N 460 0 160 0 {lab=inn}
C {lab_pin.sym} -120 0 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=vss}
N -120 30 -120 60 {lab=common}
N -120 60 120 60 {lab=common}
N 120 60 120 30 {lab=common}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 120 0 0 {name=Mtailin w=6u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {tail switch of the signal pair} 10 110 0 0 0.2 0.2 {}
N 0 60 0 90 {lab=common}
C {lab_pin.sym} -40 120 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 0 120 2 0 {name=l22 lab=vss}
N 0 150 0 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=Mthn w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 1 {name=Mthp w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {same as the signal pair} -340 150 0 0 0.2 0.2 {}
N -460 100 -320 100 {lab=thn}
N 460 100 320 100 {lab=thp}
C {lab_pin.sym} -280 100 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l24 lab=vss}
N -280 70 -280 -80 {lab=left}
N -280 -80 -120 -80 {lab=left}
N 280 70 280 -80 {lab=right}
N 280 -80 120 -80 {lab=right}
N -280 130 -280 200 {lab=thcommon}
N -280 200 280 200 {lab=thcommon}
N 280 200 280 130 {lab=thcommon}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 260 0 0 {name=Mtailth w=6u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {tail switch of the threshold pair} 210 250 0 0 0.2 0.2 {}
N 200 200 200 230 {lab=thcommon}
C {lab_pin.sym} 160 260 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 200 260 2 0 {name=l26 lab=vss}
N 200 290 200 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=Mkickp w=6.7u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 1 {name=Mkickn w=6.7u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {cancels the input pair's kickback behind the multiplexer} -560 -60 0 0 0.2 0.2 {}
N -440 0 -440 -100 {lab=inp}
N -440 -100 -420 -100 {lab=inp}
N 440 0 440 -100 {lab=inn}
N 440 -100 420 -100 {lab=inn}
C {lab_pin.sym} -380 -130 2 0 {name=l27 lab=clk}
C {lab_pin.sym} -380 -70 2 0 {name=l28 lab=clk}
C {lab_pin.sym} -380 -100 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 380 -130 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 380 -70 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 380 -100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -200 0 1 {name=Mgtp w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -100 0 1 {name=Mgtn w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {strong pull-down keeps gt low while undecided} -640 -40 0 0 0.2 0.2 {}
N -580 -400 -580 -230 {lab=vdd}
N -580 -170 -580 -130 {lab=gt}
N -580 -70 -580 400 {lab=vss}
N -660 -150 -580 -150 {lab=gt}
C {lab_pin.sym} -580 -200 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -580 -100 0 0 {name=l34 lab=vss}
N -540 -200 -520 -200 {lab=outl}
N -520 -200 -520 -100 {lab=outl}
N -540 -100 -520 -100 {lab=outl}
C {lab_pin.sym} -520 -150 2 0 {name=l35 lab=outl}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=Mltp w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=Mltn w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {strong pull-down keeps lt low while undecided} 480 -40 0 0 0.2 0.2 {}
N 580 -400 580 -230 {lab=vdd}
N 580 -170 580 -130 {lab=lt}
N 580 -70 580 400 {lab=vss}
N 660 -150 580 -150 {lab=lt}
C {lab_pin.sym} 580 -200 2 0 {name=l36 lab=vdd}
C {lab_pin.sym} 580 -100 2 0 {name=l37 lab=vss}
N 540 -200 520 -200 {lab=outr}
N 520 -200 520 -100 {lab=outr}
N 540 -100 520 -100 {lab=outr}
C {lab_pin.sym} 520 -150 0 0 {name=l38 lab=outr}
C {sg13g2_pr/cap_cpara.sym} -420 40 0 0 {name=Cwirep C=10f model=cparasitic spiceprefix=X}
N -420 0 -420 10 {lab=inp}
C {lab_pin.sym} -420 70 3 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 40 0 0 {name=Cwiren C=10f model=cparasitic spiceprefix=X}
N 420 0 420 10 {lab=inn}
C {lab_pin.sym} 420 70 3 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -420 140 0 0 {name=Cwirethn C=10f model=cparasitic spiceprefix=X}
N -420 100 -420 110 {lab=thn}
C {lab_pin.sym} -420 170 3 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 140 0 0 {name=Cwirethp C=10f model=cparasitic spiceprefix=X}
N 420 100 420 110 {lab=thp}
C {lab_pin.sym} 420 170 3 0 {name=l42 lab=vss}
T {wire load estimates} 320 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 60 1 0 {name=l43 lab=common}
C {lab_pin.sym} 200 200 1 0 {name=l44 lab=thcommon}
