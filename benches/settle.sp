ansca residue settling after a 1 V differential step, from reset and inside a running conversion
* From reset: set a tracks 0.5333 V with d0 forced to 0, so the first amplify phase steps the
* residue from the reset level to +1.000 V while set b samples it.
* Running: set a tracks -0.0206 V with d0 forced to 0 (r1 = -0.039 V), then set b amplifies with
* d1 forced to +1, so its dac charge comes with a step to r2 = -1.000 V, the largest the range allows.
* Each conversion runs twice, with the phase under test normal (79 ns) and stretched, which gives
* the final value about 200 ns later.
.include ../spice/ansca.spice
.param t0=100n half=83.333n edge=0.5n
.param vinput=0.53333 vrun=-0.0206

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_s 0 2.03
rrefp refp_s refp 10
crefp refp 0 100p
vrefn refn_s 0 0.97
rrefn refn_s refn 10
crefn refn 0 100p
vvcm vcm_s 0 1.5
rvcm vcm_s vcm 10
cvcm vcm 0 100p
vinp vinp_s 0 {1.5 + vinput/2}
rinp vinp_s vinp 50
vinn vinn_s 0 {1.5 - vinput/2}
rinn vinn_s vinn 50
vrunp runp_s 0 {1.5 + vrun/2}
rrunp runp_s runp 50
vrunn runn_s 0 {1.5 - vrun/2}
rrunn runn_s runn 50

* tracking window, then set a's amplify phase and set b's, each normal and stretched
vtrk trk_s 0 pwl(0 {vdd} {t0+2*half-4n} {vdd} {t0+2*half-4n+edge} 0)
rtrk trk_s trk 100
vtrke trke_s 0 pwl(0 {vdd} {t0+2*half-6n} {vdd} {t0+2*half-6n+edge} 0)
rtrke trke_s trke 100
vp1 p1_s 0 pwl(0 0 {t0+2*half} 0 {t0+2*half+edge} {vdd} {t0+3*half-4n} {vdd} {t0+3*half-4n+edge} 0)
rp1 p1_s p1 100
vp1e p1e_s 0 pwl(0 0 {t0+2*half} 0 {t0+2*half+edge} {vdd} {t0+3*half-6n} {vdd} {t0+3*half-6n+edge} 0)
rp1e p1e_s p1e 100
vp1l p1l_s 0 pwl(0 0 {t0+2*half} 0 {t0+2*half+edge} {vdd})
rp1l p1l_s p1l 100
rp1el p1l_s p1el 100
vp2 p2_s 0 pwl(0 0 {t0+3*half} 0 {t0+3*half+edge} {vdd} {t0+4*half-4n} {vdd} {t0+4*half-4n+edge} 0)
rp2 p2_s p2 100
vp2e p2e_s 0 pwl(0 0 {t0+3*half} 0 {t0+3*half+edge} {vdd} {t0+4*half-6n} {vdd} {t0+4*half-6n+edge} 0)
rp2e p2e_s p2e 100
vp2l p2l_s 0 pwl(0 0 {t0+3*half} 0 {t0+3*half+edge} {vdd})
rp2l p2l_s p2l 100
rp2el p2l_s p2el 100
vp0 p0 0 0

* d0 forced to 0, and d1 forced to +1 for the running step, through the force pins
vtm tm 0 0
vfa_en fa_en_s 0 {vddd}
rfa_en fa_en_s fa_en 100
vfb fb_s 0 pwl(0 0 {t0+2*half} 0 {t0+2*half+edge} {vddd})
rfb_en fb_s fb_en 100
rfb_up fb_s fb_up 100
vzero zero 0 0

xstep vinp vinn refp refn vcm p1 p1e p0 p0 trk trke zero fa_en zero zero zero zero zero
+ o1 o2 o3 o4 vdd vddd 0 ansca
xfinal vinp vinn refp refn vcm p1l p1el p0 p0 trk trke zero fa_en zero zero zero zero zero
+ o5 o6 o7 o8 vdd vddd 0 ansca
xrun runp runn refp refn vcm p1 p1e p2 p2e trk trke zero fa_en zero zero fb_en fb_up zero
+ o9 o10 o11 o12 vdd vddd 0 ansca
xrunfinal runp runn refp refn vcm p1 p1e p2l p2el trk trke zero fa_en zero zero fb_en fb_up zero
+ o13 o14 o15 o16 vdd vddd 0 ansca
cout1 o1 0 50f
cout2 o2 0 50f
cout3 o3 0 50f
cout4 o4 0 50f
cout5 o5 0 50f
cout6 o6 0 50f
cout7 o7 0 50f
cout8 o8 0 50f
cout9 o9 0 50f
cout10 o10 0 50f
cout11 o11 0 50f
cout12 o12 0 50f
cout13 o13 0 50f
cout14 o14 0 50f
cout15 o15 0 50f
cout16 o16 0 50f

.control
set num_threads=1
* 1 Tohm from every node to ground lets the operating point converge at every corner
option rshunt=1e12
save xstep.outp xstep.outn xfinal.outp xfinal.outn xrun.outp xrun.outn xrunfinal.outp xrunfinal.outn
* largest step 0.5 ns: 2 ns read the slow corners' error a quarter low, and 0.25 ns change it by < 1 uV
tran 0.5n 560n

* from reset: 60 ns after p1 rises at 266.67 ns
let rstep = v(xstep.outp) - v(xstep.outn)
let rfinal = v(xfinal.outp) - v(xfinal.outn)
meas tran at_60ns find rstep at=326.67n
meas tran final find rfinal at=500n
let settle_reset_mv = abs(at_60ns - final) * 1000
let step_v = final

* running: 60 ns after p2 rises at 350 ns, from r1 to r2
let rrun = v(xrun.outp) - v(xrun.outn)
let rrunfinal = v(xrunfinal.outp) - v(xrunfinal.outn)
meas tran run_r1 find rrun at=345n
meas tran run_60ns find rrun at=410n
meas tran run_final find rrunfinal at=555n
let settle_run_mv = abs(run_60ns - run_final) * 1000
let run_step_v = run_final - run_r1
let settle_mv = max(settle_reset_mv, settle_run_mv)
print settle_reset_mv settle_run_mv step_v run_step_v settle_mv
.endc
.end
