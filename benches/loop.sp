ANSCA mdac core loop gain in the amplify phase of set a, differential and common mode
.include ../spice/mdac_core.spice
.include ../spice/subadc.spice

* supplies, references and common mode through their bench impedance
vdd vdd 0 {vdd}
vrefp refp_s 0 2.03
rrefp refp_s refp 10
crefp refp 0 100p
vrefn refn_s 0 0.97
rrefn refn_s refn 10
crefn refn 0 100p
vcm vcm_s 0 1.5
rcm vcm_s vcm 10
ccm vcm 0 100p

* amplify phase of set a: ck1 high, cmfb bank a joined, bank b refreshed
vhigh high 0 {vdd}
rck1 high ck1 50
rck1b ck1b 0 50
rck2 ck2 0 50
rck2b high ck2b 50
rrst rst 0 50
rrstb high rstb 50

* core and bias. The core's output ports are cut from the rest of the loop
* at the probes below, so op and on are the ota side.
xbias ibias vdd 0 bias
xcore sump sumn op on
+ a_topp a_topn a_csp a_csn a_cfp a_cfn b_topp b_topn b_csp b_csn b_cfp b_cfn
+ vcm ck1 ck1b ck2 ck2b rst rstb ibias vdd 0 mdac_core

* loop probes at the core outputs (voltage in series, current into the ota side)
vtp op outp dc 0 ac 0
vtn on outn dc 0 ac 0
itp 0 op dc 0 ac 0
itn 0 on dc 0 ac 0

* set a amplifies: top plates on the summing nodes, cf on the outputs, cs on vcm (code 0)
xsw_a a_topp a_topn a_csp a_csn a_cfp a_cfn sump sumn outp outn vcm refp refn
+ 0 high high 0 high 0 0 high 0 high 0 high high 0 0 high vdd 0 setsw

* set b samples the output: top plates on vcm, cs and cf on the outputs
xsw_b b_topp b_topn b_csp b_csn b_cfp b_cfn sump sumn outp outn vcm refp refn
+ high 0 0 high high 0 high 0 0 high 0 high 0 high 0 high vdd 0 setsw

* comparators through their multiplexer, reading the outputs, strobe low
xsub outp outn vcm vcm refp refn 0 high 0 gth ltl vdd 0 subadc

* dc paths for the floating nodes, open in ac. The summing nodes follow the outputs
* through 1 Gohm. The cmfb node keeps the switched-capacitor balance (output
* common mode minus cmfb node equals vcm minus the reference), through 1 Gohm.
rdcp outp sump 1e9
rdcn outn sumn 1e9
ebalance cmsense xcore.xota.ctl vcm ibias 1
rsensep outp cmsense 1e9
rsensen outn cmsense 1e9
ictl 0 xcore.xota.ctl dc 0 ac 0

.control
set num_threads=1

* differential loop gain by Tian's method: voltage, then current injection
alter @vtp[acmag]=1
alter @vtn[acmag]=1
alter @vtn[acphase]=180
ac dec 40 1k 10g
let vu = (v(op) - v(on))/2
let iu = (i(vtp) - i(vtn))/2
alter @vtp[acmag]=0
alter @vtn[acmag]=0
alter @itp[acmag]=1
alter @itn[acmag]=1
alter @itn[acphase]=180
ac dec 40 1k 10g
let vd = (v(op) - v(on))/2
let id = (i(vtp) - i(vtn))/2
let x = 2*(ac1.iu*vd - ac1.vu*id) + ac1.vu + id
let loop = -1/(1 - 1/x)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dm_dc_db find loop_db at=10k
meas ac dm_unity_hz when loop_db=0 fall=1
meas ac dm_phase find loop_phase when loop_db=0 fall=1

* cph unwraps from the first point, which can start a turn away, so the crossover phase
* is brought into (-360, 0] before the margin is taken
let dm_wrapped = dm_phase
while dm_wrapped > 0
  let dm_wrapped = dm_wrapped - 360
end
while dm_wrapped <= -360
  let dm_wrapped = dm_wrapped + 360
end
let pm_deg = 180 + dm_wrapped
print pm_deg

* common-mode loop: the cmfb node sits inside the ota, so the loop is not cut.
* Current injected into the outputs and into the cmfb node gives the two-node
* admittance matrix; its non-reciprocal part is the sinks' transconductance, and
* the return ratio of that transconductance is the common-mode loop gain.
alter @itn[acphase]=0
alter @itp[acmag]=0.5
alter @itn[acmag]=0.5
ac dec 40 1k 10g
let z11 = (v(op) + v(on))/2
let z21 = v(xcore.xota.ctl)
alter @itp[acmag]=0
alter @itn[acmag]=0
alter @ictl[acmag]=1
ac dec 40 1k 10g
let z12 = (v(op) + v(on))/2
let z22 = v(xcore.xota.ctl)
let det = ac3.z11*z22 - z12*ac3.z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -ac3.z21/det
let y22 = ac3.z11/det
let cmloop = -(y12 - y21)*y21/(y11*y22 - y21*y21)
let cmloop_db = db(cmloop)
let cmloop_phase = 180/pi*cph(cmloop)
meas ac cm_dc_db find cmloop_db at=10k
meas ac cm_unity_hz when cmloop_db=0 fall=1
meas ac cm_phase find cmloop_phase when cmloop_db=0 fall=1
let cm_wrapped = cm_phase
while cm_wrapped > 0
  let cm_wrapped = cm_wrapped - 360
end
while cm_wrapped <= -360
  let cm_wrapped = cm_wrapped + 360
end
let cm_pm_deg = 180 + cm_wrapped
print cm_pm_deg
.endc
.end
