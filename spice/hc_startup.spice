.subckt hc_startup vdd vss vgp pt khold

* LEAK REFERENCE
XMlp lp lp vdd vdd sg13_lv_pmos w=1u l=100u ng=1 $ three diodes in series, a few nA at 1.08 V, 55 nA at ff and 1.32 V
XMln1 lp lp ln vss sg13_lv_nmos w=1u l=100u ng=1
XMln2 ln ln vss vss sg13_lv_nmos w=1u l=100u ng=1

* HBT CURRENT SENSE
* The sense must beat the pull at ff, 1.32 V and 0 C, where the leak current is as large as 16 DAC units. There a
* half-released khold left the kick leaking 12 nA into vgp in one mismatch sample.
XMsense khold pt vdd vdd sg13_lv_pmos w=32u l=20u ng=32 $ 32 DAC units, about 110 nA once Qt conducts
XMpull khold ln vss vss sg13_lv_nmos w=1u l=100u ng=1 $ copies the leak current

* KICK CLAMP
* While the kick is on, the pull current runs through these diodes, so khold sits about 1 V below the supply and
* not at vss. The kick then fades as vgp comes within a bank threshold of the supply, and the bank reaches its
* working current from below. At 1.08 V and 0 C the diodes need more than the supply and khold falls to vss.
XMclamp1 clamp1 clamp1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMclamp2 clamp2 clamp2 clamp1 vdd sg13_lv_pmos w=1u l=1u ng=1
XMclamp3 clamp2 clamp2 khold vss sg13_lv_nmos w=1u l=2u ng=1 $ raises the clamp at ss and in the cold, where vgp sits lower

* KICK
* A PMOS pull-down stops near its threshold, and once khold is high its gate sits far above its source, so it
* leaks far less into vgp. An NMOS kick leaked nanoamps there at 110 C, which bent the output up by 0.8 mV.
* The kick's well sits on vgp and its drain would leak 70 pA out of vgp at ff and 110 C, so a thick-oxide switch
* opens the drain once khold rises and the drain floats up to vgp.
XMkick kick_drain khold vgp vgp sg13_lv_pmos w=2u l=1u ng=1 $ own well on vgp, so no body effect and no source junction
XMkickoff kick_drain kick_on vss vss sg13_hv_nmos w=1u l=1u ng=1
XMkickonp kick_on khold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ small gates on khold, which only the pull discharges
XMkickonn kick_on khold vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak, so kick_on stays high with khold clamped at 0.7 V

* WIRE LOADS
Xwire_khold khold vss cparasitic c=30f $ runs to the knee hold switch in the core
Xwire_lp lp vss cparasitic c=5f
Xwire_ln ln vss cparasitic c=5f
.ends
