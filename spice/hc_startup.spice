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
XMkickonp kick_on khold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMkickonn kick_on khold vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* KICK
* While khold is low, Rkick pulls vgp towards g, where a replica of the bank's unit device carries the current that
* Rrep draws. The bank then comes up near its working current at every corner without a clamp to tune, and once the
* HBTs conduct the amplifier can pull vgp up to 50 mV away from g against Rkick. The replica's current follows the
* supply, so the bank starts a little below its working current at 1.08 V and a little above it at 1.32 V. Once
* khold rises every switch opens and Mtie holds g, Rrep and Rkick at vss. Left floating there, those nodes stopped
* Newton in the trim search's temperature sweeps.
XMrepsw rep_top khold vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 $ wide, so its drop leaves the replica near the bank
XMrep g g rep_top rep_top sg13_lv_pmos w=20u l=6u ng=4 $ four bank units at the bank's W/L
XRrep g rep_low vss rppd w=1u l=360u b=0 $ rppd as the core, so the kick current tracks the working current
XMrepoff rep_low kick_on vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XMkick kick_r khold vgp vgp sg13_lv_pmos w=2u l=0.3u ng=1 $ own well on vgp, so no body effect and no source junction
XRkick kick_r g vss rppd w=0.5u l=190u b=0 $ 100 kohm, so 0.5 uA of the amplifier moves vgp by 50 mV
XMtie g khold vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ weak, so it cannot pull vgp down through the switch while khold rises

* RESTART RESET
* A supply that drops out for microseconds and returns finds pt still a PMOS threshold below it, so the sense
* reads current that Qt does not carry, khold rises and the kick stays off. For about a microsecond after a fast
* rise, the reset pulls pt to the supply and khold to vss. On a slow ramp por follows the supply.
XRpor vdd por vss rppd w=0.5u l=960u b=0 $ 0.5 Mohm with 2 pF, about 1 us
XCpor por vss cap_cmim w=36.5u l=36.5u
XMporinvp porn por vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMporinvn porn por vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMresetinvp reset_b porn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMresetinvn reset_b porn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMresetpt pt reset_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 $ thick oxide, pA into pt while off
XMresetkh khold porn vss vss sg13_lv_nmos w=1u l=1u ng=1

* WIRE LOADS
Xwire_khold khold vss cparasitic c=30f $ runs to the knee hold switch in the core
Xwire_lp lp vss cparasitic c=5f
Xwire_ln ln vss cparasitic c=5f
Xwire_kick_r kick_r vss cparasitic c=5f
Xwire_g g vss cparasitic c=10f
Xwire_por por vss cparasitic c=5f
Xwire_porn porn vss cparasitic c=5f
Xwire_reset_b reset_b vss cparasitic c=10f $ runs to the pt reset beside the DAC diode
.ends
