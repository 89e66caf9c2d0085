.subckt hemcurve_ref vdd vss vref ptat_code5 ptat_code4 ptat_code3 ptat_code2 ptat_code1 ptat_code0
+ comp_sign comp_code3 comp_code2 comp_code1 comp_code0
Xcore vdd vss vgp na nb vref pt khold comp_sign comp_code3 comp_code2 comp_code1 comp_code0 hc_core
Xmirror vdd vss vgp na nb vref ibias hc_mirror
Xamp vdd vss nb na vgp ibias hc_amp
Xdac vdd vss pt vref ptat_code5 ptat_code4 ptat_code3 ptat_code2 ptat_code1 ptat_code0 hc_ptat_dac
Xstartup vdd vss vgp pt khold hc_startup
.ends
