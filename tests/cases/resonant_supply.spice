* Supply path with one resonant peak, for the psrr post step
* vref/vdd = Zp/(rs + Zp) with Zp = r || L || C, largest at f0 = 1/(2 pi sqrt(L C)), where Zp = r, so the
* smallest rejection is 20 log10((rs + r)/r) = 40 dB at 200 kHz.

.param rs=99k r=1k c=1n l=0.63326m

Vsupply vdd 0 dc 1.2 ac 1
Rs vdd vref {rs}
Rp vref 0 {r}
Lp vref 0 {l}
Cp vref 0 {c}

.control
ac dec 20 1 100meg
wrdata psrr.dat v(vref)
.endc
.end
