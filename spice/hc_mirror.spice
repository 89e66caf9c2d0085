.subckt hc_mirror vdd vss vgp na nb vref ibias

* BANK UNITS
XM1a na vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1 $ 480 um2 a unit for 0.1% pair matching
XM1b na vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1
XM1c na vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1
XM2 nb vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1 $ one unit, a third of branch A
XMoa vref vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1 $ two units into the output sum
XMob vref vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1
XMb ibias vgp vdd vdd sg13_lv_pmos w=20u l=24u ng=1 $ amplifier bias, tracks the core current

* WIRE LOADS
* Routes to the core and the amplifier. The core is drawn and extracted, so its own wiring is not repeated here.
* The na, nb and vref routes are to be drawn over a vss shield, so their load is to vss: over the supply they
* coupled the ripple into the HBT nodes and the output (doc/design_notes.md, supply rejection). The gate line stays
* over vdd, which it has to follow.
Xwire_na na vss cparasitic c=40f $ shielded over vss
Xwire_nb nb vss cparasitic c=40f $ shielded over vss
Xwire_vgp vgp vdd cparasitic c=60f $ bank gate line and the route to the knee source
Xwire_vref vref vss cparasitic c=30f $ shielded over vss
.ends
