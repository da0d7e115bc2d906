* ansca: the converter
.include mdac.spice
.include subadc.spice
.subckt ansca vinp vinn refp refn vcm p1 p1e p2 p2e trk trke
+ tm fa_en fa_up fa_dn fb_en fb_up fb_dn da_up da_dn db_up db_dn vdd vddd vss
* ph1 and ph2 close the amplify-phase switches, sample set a's residue (ph2) and clock the cmfb
xmdac vinp vinn outp outn vcm refp refn
+ a_ts a_tsb ph1 ph1b a_cfo a_cfob ph2 ph2b a_cc a_ccb a_on a_onb
+ b_ts b_tsb ph2 ph2b b_cfo b_cfob b_cso b_csob
+ a_dp a_dpb a_dn a_dnb a_dm a_dmb b_dp b_dpb b_dn b_dnb b_dm b_dmb
+ ph1 ph1b ph2 ph2b rst rstb eq ibias vdd vss mdac
xsub outp outn vinp vinn refp refn sel selb cmpclk gth ltl vdd vss subadc
xdec gth ltl p1 p2 trk tm fa_en fa_up fa_dn fb_en fb_up fb_dn
+ tmh a_dp a_dpb a_dn a_dnb a_dm a_dmb b_dp b_dpb b_dn b_dnb b_dm b_dmb
+ da_up da_dn db_up db_dn vdd vddd vss decode
xph p1 p1e p2 p2e trk trke tmh ph1 ph1b ph2 ph2b
+ a_ts a_tsb a_cfo a_cfob a_cc a_ccb a_on a_onb
+ b_ts b_tsb b_cfo b_cfob b_cso b_csob rst rstb cmpclk sel selb eq vdd vss phasebuf
xbias ibias vdd vss bias
.ends ansca
