.subckt hc_mirror vdd vgp na nb vref ibias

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
Xwire_na na vdd cparasitic c=40f
Xwire_nb nb vdd cparasitic c=40f
Xwire_vgp vgp vdd cparasitic c=60f $ bank gate line and the route to the knee source
Xwire_vref vref vdd cparasitic c=30f
.ends
