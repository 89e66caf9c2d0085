* hc_core stand-in in the form that signoff extract writes, with two dummy rppd and one dummy npn13G2
.subckt hc_core vdd vss vgp na nb vref pt khold comp_code3 comp_code2 comp_code1 comp_code0
X0 net_0_20 na vss rppd l=20u w=1u b=0
X1 vss net_0_20 vss rppd l=20u w=1u b=0
X2 vss vss vss rppd l=20u w=1u b=0
X3 nb net_4_20 vss rppd l=20u w=1u b=0
X4 net_8_n0_43 net_4_20 vss rppd l=20u w=1u b=0
X5 net_8_n0_43 ne vss rppd l=20u w=1u b=0
X6 nb net_12_20 vss rppd l=20u w=1u b=0
X7 net_16_n0_43 net_12_20 vss rppd l=20u w=1u b=0
X8 net_16_n0_43 net_20_20 vss rppd l=20u w=1u b=0
X9 vss net_20_20 vss rppd l=20u w=1u b=0
X10 vref net_24_20 vss rppd l=20u w=1u b=0
X11 vss net_24_20 vss rppd l=20u w=1u b=0
X12 vss vss vss rppd l=20u w=1u b=0
X13 vdd kn kn vdd sg13_lv_pmos ad=1.36p pd=10.72u as=1.36p ps=10.72u w=4u l=4u pre_layout=0
X14 kc0 kn vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X15 kc0 comp_code0 vref vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Xq1_0 na na vss vss npn13g2 nx=1
Xq2_0 ne ne vss vss npn13g2 nx=1
Xq2_1 ne ne vss vss npn13g2 nx=1
Xqt_0 pt na vss vss npn13g2 nx=1
Xqbal_0 vdd nb vss vss npn13g2 nx=1
Xqk_0 kn na vss vss npn13g2 nx=1
Xqd_0 vss vss vss vss npn13g2 nx=1
Cw0 na net_0_0 3.892e-17
Cw1 na vss 3.44954e-15
Cw2 nb ne 1.2e-17
Cw3 net_0_20 vss 6.1411e-16
Rfloat0 net_0_0 0 1e15
.ends hc_core
