v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 2 0 {name=p1 lab=vin}
C {iopin.sym} 800 100 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=on}
C {ipin.sym} -300 -90 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 -440 2 0 {name=p5 lab=vdd}
C {iopin.sym} -300 300 2 0 {name=p6 lab=vss}
N -300 -440 760 -440 {lab=vdd}
N -300 300 760 300 {lab=vss}
N -300 0 620 0 {lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 30 0 0 {name=Msw w=64u l=0.6u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
T {ron below 100 ohm at ss_cold} 640 50 0 0 0.2 0.2 {}
N 620 60 620 100 {lab=out}
N 620 100 800 100 {lab=out}
N 620 30 660 30 {lab=vss}
C {lab_pin.sym} 660 30 2 0 {name=l1 lab=vss}
N 460 30 580 30 {lab=gate}
N 460 -60 460 30 {lab=gate}
C {lab_pin.sym} 460 -60 3 0 {name=l2 lab=gate}
C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=Cwire C=20f model=cparasitic spiceprefix=X}
N 500 120 500 30 {lab=gate}
N 500 180 500 300 {lab=vss}
T {wire load estimate} 520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -350 0 0 {name=Mcharge w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {recharge in the off time} 110 -400 0 0 0.2 0.2 {}
N 100 -440 100 -380 {lab=vdd}
N 100 -320 100 -250 {lab=top}
N 100 -350 140 -350 {lab=top}
N 140 -350 140 -280 {lab=top}
N 100 -280 320 -280 {lab=top}
C {lab_pin.sym} 60 -350 0 0 {name=l3 lab=gate}
C {sg13g2_pr/cap_cmim.sym} 100 -220 0 0 {name=Cboost w=32u l=32u m=1 model=cap_cmim spiceprefix=X}
T {boost ratio about 0.88: 3.1 v at 3.6 v} -140 -230 0 0 0.2 0.2 {}
N 100 -190 100 -130 {lab=bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -60 0 0 {name=Mbottom w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {lifts the cap onto vin} 110 -40 0 0 0.2 0.2 {}
N 100 -130 100 -90 {lab=bottom}
N 100 -30 100 0 {lab=vin}
C {lab_pin.sym} 60 -60 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 100 -60 2 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -90 0 0 {name=Mreset w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {discharge in the off time} -220 -150 0 0 0.2 0.2 {}
N -60 -130 100 -130 {lab=bottom}
N -60 -130 -60 -120 {lab=bottom}
N -300 -90 -100 -90 {lab=onb}
N -60 -60 -60 300 {lab=vss}
N -60 -90 -20 -90 {lab=vss}
C {lab_pin.sym} -20 -90 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=Mconnect w=6u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {gate rise of about 1 ns} 340 -190 0 0 0.2 0.2 {}
N 320 -280 320 -230 {lab=top}
C {lab_pin.sym} 320 -200 2 0 {name=l7 lab=top}
C {lab_pin.sym} 320 -170 2 0 {name=l9 lab=gate}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=pull}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -350 0 0 {name=Mpullup w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 420 -440 420 -380 {lab=vdd}
N 420 -350 460 -350 {lab=vdd}
C {lab_pin.sym} 460 -350 2 0 {name=l11 lab=vdd}
N 420 -320 420 -290 {lab=pull}
N -300 -410 340 -410 {lab=on}
N 340 -410 340 -350 {lab=on}
N 340 -350 380 -350 {lab=on}
C {lab_pin.sym} 420 -290 2 0 {name=l12 lab=pull}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -230 0 0 {name=Mstart w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {starts the boost} 500 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -260 2 0 {name=l13 lab=pull}
C {lab_pin.sym} 520 -230 0 0 {name=l14 lab=on}
C {lab_pin.sym} 560 -200 2 0 {name=l15 lab=bottom}
C {lab_pin.sym} 560 -230 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -230 0 0 {name=Mfollow w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {holds the pmos on above vdd} 640 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -260 2 0 {name=l17 lab=pull}
C {lab_pin.sym} 660 -230 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 700 -200 2 0 {name=l19 lab=bottom}
C {lab_pin.sym} 700 -230 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 120 0 0 {name=Mrelax w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {keeps the gate pull-down within vdd} 320 110 0 0 0.2 0.2 {}
N 300 90 300 60 {lab=gate}
C {lab_pin.sym} 300 60 3 0 {name=l21 lab=gate}
C {lab_pin.sym} 260 120 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 300 120 2 0 {name=l23 lab=vss}
N 300 150 300 180 {lab=relax}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 210 0 0 {name=Moff w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 300 240 300 300 {lab=vss}
C {lab_pin.sym} 260 210 0 0 {name=l24 lab=onb}
C {lab_pin.sym} 300 210 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 320 -280 2 0 {name=l26 lab=top}
C {lab_pin.sym} -60 -130 0 0 {name=l27 lab=bottom}
