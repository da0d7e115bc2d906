ANSCA zero-input residue of set a: ota offset and sampling pedestal
.include ../spice/mdac.spice
* set a samples vcm on its top plates and the reset ota output on its bottom plates, as in test mode,
* then amplifies with code 0 while set b samples. A 1 mV source in series with one input of the drawn
* core gave 3.52, 3.60 and 3.73 mV of r1 at ss_hot, tt and ff_cold (one run each), so r1/3.5 is the ota
* offset plus sampling pedestal that the calibration frames must keep below 6 mV.
.param t1=100n early=2n gap=4n half=83.333n edge=0.5n
.param tamp={t1+gap}

vvdd vdd 0 {vdd}
vrefp refp_s 0 2.03
rrefp refp_s refp 10
crefp refp 0 100p
vrefn refn_s 0 0.97
rrefn refn_s refn 10
crefn refn 0 100p
vvcm vcm_s 0 1.5
rvcm vcm_s vcm 10
cvcm vcm 0 100p
vvin vin 0 1.5
rvinp vin vinp 50
rvinn vin vinn 50

* control levels: tracking until t1 (top plates open first), amplify from t1 + 4 ns
vhigh high 0 {vdd}
vtrke trke_s 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0)
vtrkeb trkeb_s 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vtrk trk_s 0 pwl(0 {vdd} {t1+early} {vdd} {t1+early+edge} 0)
vtrkb trkb_s 0 pwl(0 0 {t1+early} 0 {t1+early+edge} {vdd})
vamp amp_s 0 pwl(0 0 {tamp} 0 {tamp+edge} {vdd})
vampb ampb_s 0 pwl(0 {vdd} {tamp} {vdd} {tamp+edge} 0)
rtrke trke_s trke 100
rtrkeb trkeb_s trkeb 100
rtrk trk_s trk 100
rtrkb trkb_s trkb 100
ramp amp_s amp 100
rampb ampb_s ampb 100
* the summing-node short is open while trk is high and closes in the gap after it, then opens 0.2 ns
* before set a's top plates close, as phasebuf's nor leads ph1
veq eq_s 0 pwl(0 0 {t1+early} 0 {t1+early+edge} {vdd} {tamp-0.2n} {vdd} {tamp-0.2n+edge} 0)
req eq_s eq 100

* set a as in test mode: top plates on vcm while tracking, cs on vcm through its dac switch,
* cf on the reset output and then on the amplifying output; set b samples the output throughout
xmdac vinp vinn outp outn vcm refp refn
+ trke trkeb amp ampb high 0 0 high 0 high 0 high
+ high 0 0 high high 0 high 0
+ 0 high 0 high high 0 0 high 0 high 0 high
+ amp ampb 0 high trk trkb eq ibias vdd 0 mdac
xbias ibias vdd 0 bias

.control
set num_threads=1
option rshunt=1e12
save outp outn
* the amplify phase ends 2 ns before its early edge at 100 + 4 + 83.3 - 6 ns
tran 1n 185n
let residue = v(outp) - v(outn)
meas tran r1 find residue at=181.33n
let residue_mv = 1000*r1
let offset_mv = residue_mv/3.5
print residue_mv offset_mv
.endc
.end
