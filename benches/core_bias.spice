hc_core alone, branch currents forced in the 3:1 ratio of the PMOS bank
.param ibranch=1.4u

* SUPPLY AND PINS
Vsupply vdd 0 {vdd}
Vgate vgp 0 {vdd}
Vhold khold 0 {vdd}
Rtap pt vdd 1k
Rsign comp_sign 0 1k
Rc3 comp_code3 0 1k
Rc2 comp_code2 0 1k
Rc1 comp_code1 0 1k
Rc0 comp_code0 0 1k

* BRANCH CURRENTS
Ia vdd na {3*ibranch}
Ib vdd nb {ibranch}

* DUT
Xcore vdd 0 vgp na nb vref pt khold comp_sign comp_code3 comp_code2 comp_code1 comp_code0 hc_core

* THERMAL VOLTAGE
Bthermal thermal 0 V=8.617333e-5*(temper+273.15)

.control
op
let dvbe_vt = (v(na) - v(xcore.ne)) / v(thermal)
echo "dvbe_vt = $&dvbe_vt"
.endc
.end
