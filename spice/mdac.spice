* mdac: core, the switches of both sets and the input switches
.include mdac_core.spice
.subckt mdac vinp vinn outp outn vcm refp refn
+ a_ts a_tsb a_ta a_tab a_cfo a_cfob a_cso a_csob a_cc a_ccb a_on a_onb
+ b_ts b_tsb b_ta b_tab b_cfo b_cfob b_cso b_csob
+ a_dp a_dpb a_dn a_dnb a_dm a_dmb b_dp b_dpb b_dn b_dnb b_dm b_dmb
+ ck1 ck1b ck2 ck2b rst rstb eq ibias vdd vss
xcore sump sumn outp outn
+ a_topp a_topn a_csp a_csn a_cfp a_cfn b_topp b_topn b_csp b_csn b_cfp b_cfn
+ vcm ck1 ck1b ck2 ck2b rst rstb ibias vdd vss mdac_core
xsw_a a_topp a_topn a_csp a_csn a_cfp a_cfn sump sumn outp outn vcm refp refn
+ a_ts a_tsb a_ta a_tab a_cfo a_cfob a_cso a_csob a_dp a_dpb a_dn a_dnb a_dm a_dmb a_cc a_ccb vdd vss setsw
* set b never tracks the input, so its cs-cf switch stays open and only loads like set a's
xsw_b b_topp b_topn b_csp b_csn b_cfp b_cfn sump sumn outp outn vcm refp refn
+ b_ts b_tsb b_ta b_tab b_cfo b_cfob b_cso b_csob b_dp b_dpb b_dn b_dnb b_dm b_dmb vss vdd vdd vss setsw
xin_p vinp a_cfp a_on a_onb vdd vss bootsw
xin_n vinn a_cfn a_on a_onb vdd vss bootsw
* the summing nodes are shorted while neither set amplifies. Left floating, they follow the output
* through the ota's input capacitance and carry the last residue into the next set's amplification.
* 2/0.45 um joins them with a time constant under 0.5 ns at ss_cold, and its channel charge splits into
* common mode
xeq sump eq sumn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends mdac
