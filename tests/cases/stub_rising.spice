* Stand-in hemcurve_ref with a closed-form output, rising with the PTAT code
* vref = 0.6 + (ptat - 37.3) * 1 mV + (ptat - 37) * 2 uV/C * (T - 25) - 2 uV/C2 * (T - 25)^2
*        + comp * 25 uV/C * max(T - 60, 0), comp negative when comp_sign is high
* Trimmed: ptat = 37 (25 C error 0.3 mV), comp = 11 (100 C error 0.25 mV).

.subckt hemcurve_ref vdd vss vref ptat_code5 ptat_code4 ptat_code3 ptat_code2 ptat_code1 ptat_code0
+ comp_sign comp_code3 comp_code2 comp_code1 comp_code0
Bptat ptat vss V = 32*u(v(ptat_code5,vss)-v(vdd,vss)/2) + 16*u(v(ptat_code4,vss)-v(vdd,vss)/2)
+ + 8*u(v(ptat_code3,vss)-v(vdd,vss)/2) + 4*u(v(ptat_code2,vss)-v(vdd,vss)/2)
+ + 2*u(v(ptat_code1,vss)-v(vdd,vss)/2) + u(v(ptat_code0,vss)-v(vdd,vss)/2)
Bcomp comp vss V = (1-2*u(v(comp_sign,vss)-v(vdd,vss)/2))*(8*u(v(comp_code3,vss)-v(vdd,vss)/2) + 4*u(v(comp_code2,vss)-v(vdd,vss)/2)
+ + 2*u(v(comp_code1,vss)-v(vdd,vss)/2) + u(v(comp_code0,vss)-v(vdd,vss)/2))
Bout out vss V = 0.6 + (v(ptat,vss)-37.3)*1m + (v(ptat,vss)-37)*2u*(temper-25) - 2u*(temper-25)^2
+ + v(comp,vss)*25u*max(temper-60, 0)
Rout out vref 100
Rload vdd vss 100k

* NODES THAT THE BENCH HARNESS GUESSES
Rvgp vgp vss 1meg
Rna na vss 1meg
Rnb nb vss 1meg
Ribias ibias vss 1meg
Rkhold khold vss 1meg
Rpt pt vss 1meg
Xcore vss guessed_core
Xamp vss guessed_amp
Xdac vss guessed_dac
Xstartup vss guessed_startup
.ends
