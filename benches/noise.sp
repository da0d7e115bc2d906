ANSCA input-referred noise, estimated from .noise
.include ../spice/subadc.spice

* supplies, references and common mode through their bench impedance
vdd vdd 0 {vdd}
vrefp refp_s 0 2.03
rrefp refp_s refp 10
crefp refp 0 100p
vrefn refn_s 0 0.97
rrefn refn_s refn 10
crefn refn 0 100p
vcm vcmsrc 0 dc 1.5 ac 1
rcm vcmsrc vcm 10
ccm vcm 0 100p

* amplify phase of set a
vhigh high 0 {vdd}
rck1 high ck1 50
rck1b ck1b 0 50
rck2 ck2 0 50
rck2b high ck2b 50
rrst rst 0 50
rrstb high rstb 50

* ota and both sets as schematics, not the drawn core: this row is judged on the schematic
xbias ibias vdd 0 bias
xota inp inn outp outn vcm ck1 ck1b ck2 ck2b rst rstb ibias vdd 0 ota
xcap_a a_topp a_topn a_csp a_csn a_cfp a_cfn 0 capset
xcap_b b_topp b_topn b_csp b_csn b_cfp b_cfn 0 capset

* estimated wire loads of the core
xw1 inp 0 cparasitic c=20f
xw2 inn 0 cparasitic c=20f
xw3 outp 0 cparasitic c=30f
xw4 outn 0 cparasitic c=30f
xw5 a_topp 0 cparasitic c=25f
xw6 a_topn 0 cparasitic c=25f
xw7 b_topp 0 cparasitic c=25f
xw8 b_topn 0 cparasitic c=25f

* set a amplifies with code 0 and set b samples, through their switches
xsw_a a_topp a_topn a_csp a_csn a_cfp a_cfn inp inn outp outn vcm refp refn
+ 0 high high 0 high 0 0 high 0 high 0 high high 0 0 high vdd 0 setsw
xsw_b b_topp b_topn b_csp b_csn b_cfp b_cfn inp inn outp outn vcm refp refn
+ high 0 0 high high 0 high 0 0 high 0 high 0 high 0 high vdd 0 setsw

* comparators through their multiplexer, strobe low
xsub outp outn vcm vcm refp refn 0 high 0 gth ltl vdd 0 subadc

* dc paths for the floating nodes as in the loop bench, made noiseless so that
* they add nothing to the integral
rdcp outp inp 1e9 noisy=0
rdcn outn inn 1e9 noisy=0
ebalance cmsense xota.ctl vcm ibias 1
rsensep outp cmsense 1e9 noisy=0
rsensen outn cmsense 1e9 noisy=0

* thermometer for the sampled kT/C: a plain rc with the 885 fF of one side's
* sampling capacitors integrates to kT/C at the corner's temperature
rtrack track 0 1k
ctrack track 0 885f

.control
set num_threads=1

* sampled noise of the tracking capacitors, both sides
noise v(track) vcm dec 20 1k 1t
setplot noise2
let ktc_uv = 1e6*sqrt(2)*onoise_total

* ota and bias noise at the residue, referred to the input by the gain of 15/8
noise v(outp,outn) vcm dec 20 1k 10g
setplot noise4
let residue_uv = 1e6*onoise_total
let amplifier_uv = residue_uv/1.875

* this is an estimate: ngspice has no periodic noise analysis, so the two
* configurations are simulated separately and summed in power
echo "noise_mv is an estimate from .noise: amplify-phase output noise / (15/8) and track kT/C, summed in power"
let ktc_uv = noise2.ktc_uv
let noise_mv = 1e-3*sqrt(amplifier_uv^2 + ktc_uv^2)
print ktc_uv residue_uv amplifier_uv
print noise_mv
.endc
.end
