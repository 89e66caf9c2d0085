* hc_core stand-in with few units, written as scripts/gen_core.py writes the schematic
.subckt hc_core vdd vss vgp na nb vref pt khold comp_code3 comp_code2 comp_code1 comp_code0

* BRANCH A
Xq1_0 na na vss vss npn13G2 Nx=1 selft=0 $ one instance a unit
Xr1a_0 na r1a_1 vss rppd w=1u l=20u b=0
Xr1a_1 r1a_1 vss vss rppd w=1u l=20u b=0

* BRANCH B
Xr0_0 nb r0_1 vss rppd w=1u l=20u b=0
Xr0_1 r0_1 r0_2 vss rppd w=1u l=20u b=0
Xr0_2 r0_2 ne vss rppd w=1u l=20u b=0
Xq2_0 ne ne vss vss npn13G2 Nx=1 selft=0
Xq2_1 ne ne vss vss npn13G2
+ Nx=1 selft=0
Xr1b_0 nb r1b_1 vss rppd w=1u l=20u b=0
Xr1b_1 r1b_1 r1b_2 vss rppd w=1u l=20u b=0
Xr1b_2 r1b_2 r1b_3 vss rppd w=1u l=20u b=0
Xr1b_3 r1b_3 vss vss rppd w=1u l=20u b=0

* TAPS AND BALANCE
Xqt_0 pt na vss vss npn13G2 Nx=1 selft=0
Xqbal_0 vdd nb vss vss npn13G2 Nx=1 selft=0

* OUTPUT RESISTOR
Xr3_0 vref r3_1 vss rppd w=1u l=20u b=0
Xr3_1 r3_1 vss vss rppd w=1u l=20u b=0

* KNEE
Xqk_0 kn na vss vss npn13G2 Nx=1 selft=0
Xkdiode kn kn vdd vdd sg13_lv_pmos w=4u l=4u ng=4
Xkout0 kc0 kn vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xksw0 kc0 comp_code0 vref vss sg13_lv_nmos w=1u l=1u ng=1
Xwire_nb nb vss cparasitic c=40f
.ends
