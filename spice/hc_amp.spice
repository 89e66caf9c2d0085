.subckt hc_amp vdd vss inp inn out ibias

* BIAS
Xbias ibias ibias vss vss sg13_lv_nmos w=4u l=10u ng=1 $ takes the bank unit current, about 1.5 uA
Xsinkbp nbp ibias vss vss sg13_lv_nmos w=1.5u l=10u ng=1 $ 0.5 uA, so nbp settles in a few us at power-up
Xsinkcp ncp ibias vss vss sg13_lv_nmos w=1u l=35u ng=1 $ 0.12 uA is enough for a bias that only holds gates
Xdiodebp nbp nbp vdd vdd sg13_lv_pmos w=9u l=28u ng=1 $ same unit as the folding sources
Xdiodecp ncp ncp vdd vdd sg13_lv_pmos w=2u l=40u ng=1 $ weak diode, keeps the folding sources out of triode

* INPUT PAIR
Xtail tail ibias vss vss sg13_lv_nmos w=2u l=10u ng=1 $ 0.7 uA
Xinp folda inp tail vss sg13_lv_nmos w=100u l=10u ng=2 $ 1000 um2 a side for 0.17 mV offset sigma
Xinn foldb inn tail vss sg13_lv_nmos w=100u l=10u ng=2 $ two fingers on one drain: less folding-node capacitance

* FOLDING SOURCES
Xfolda folda nbp vdd vdd sg13_lv_pmos w=9u l=28u ng=1 $ 0.52 uA, the output slews at this current
Xfoldb foldb nbp vdd vdd sg13_lv_pmos w=9u l=28u ng=1

* CASCODES
Xcasa mirror ncp folda folda sg13_lv_pmos w=10u l=2u ng=1 $ short, so the folding nodes stay fast; half the drain
Xcasb out ncp foldb foldb sg13_lv_pmos w=10u l=2u ng=1 $ capacitance of 20 um x 4 um on the mirror node, same W/L
Xncasa mirror ibias loada vss sg13_lv_nmos w=10u l=5u ng=1 $ leaves about 0.17 V across the load mirror
Xncasb out ibias loadb vss sg13_lv_nmos w=10u l=5u ng=1

* LOAD MIRROR
* The mirror pole sits above the loop's unity-gain frequency; a larger load moves it onto it. Above the pole the
* supply current that the folding nodes pass reaches the output uncancelled, so the mirror is a quarter of the
* area it was (3 um x 30 um, same W/L): supply rejection near 200 kHz rose by about 1 dB. Its offset referred to
* the input grows with 1/sqrt(area), from 0.14 to about 0.28 mV sigma.
Xloada loada mirror vss vss sg13_lv_nmos w=1.5u l=15u ng=1
Xloadb loadb mirror vss vss sg13_lv_nmos w=1.5u l=15u ng=1

* HBT NODE FILTER
* Supply ripple above a few MHz on na is rectified by Q1's exponential and moves the mean of vref (ripple_shift).
* 3 pF of MIM to vss takes the ripple at na down by about 10 dB at 100 MHz.
Xcna inn vss cap_cmim w=44.5u l=44.5u

* WIRE LOADS
Xwire_folda folda vss cparasitic c=10f
Xwire_foldb foldb vss cparasitic c=10f
Xwire_mirror mirror vss cparasitic c=10f
Xwire_nbp nbp vss cparasitic c=15f
Xwire_ncp ncp vss cparasitic c=10f
Xwire_ibias ibias vss cparasitic c=20f
.ends
