hemcurve-ref restart after a supply dropout
.include ../spice/hemcurve_ref.spice
.include harness.spice

* The part starts from all nodes at zero on the harness's ramp and runs until trun, so the dropout begins from the
* working state that a start-up reaches. The supply then falls in tfall, stays at 0 V for toff and returns on the
* same ramp as the start-up. No nodeset, as in the start-up bench.
.param trun=80u tfall=1u toff=2u
.csparam ramp={ramp}
.csparam vdd={vdd}
.csparam trun={trun}
.csparam tfall={tfall}
.csparam toff={toff}

.option method=gear
.tran 50n {trun+tfall+toff+ramp+80u} 0 {max(ramp/2000, 10n)} uic

.control
let t_drop = trun
let t_off = trun + tfall
let t_back = t_off + toff
let t_up = t_back + ramp
alter @vsupply[pwl] = [ 0 0 $&ramp $&vdd $&t_drop $&vdd $&t_off 0 $&t_back 0 $&t_up $&vdd ]
run
wrdata restart.dat v(vref) v(vsrc)
.endc
.end
