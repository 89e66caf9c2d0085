hemcurve-ref supply ripple, shift of the mean output
.include ../spice/hemcurve_ref.spice
.include harness.spice
.include op_guess.spice

* A 50 mV sine on the supply through the harness's source resistance rectifies at the HBT nodes and moves the mean
* of vref. The harness's source is an ideal Vsupply behind Rsupply; a sine current of ripple/rsupply across
* Rsupply is its Norton equivalent, so the supply pin sees the same 50 mV sine behind the same resistance.
* The transient starts from the working-state op (the supply ramp is replaced by a flat supply before it runs),
* the ripple starts at ripple_start, and the mean of vref over one microsecond from ripple_start + 20 us is
* compared with its mean over the microsecond before the ripple starts.
.param fripple=10meg ripple=0.05 ripple_start=2u
Iripple vsrc vdd SIN(0 {ripple/rsupply} {fripple} {ripple_start})

.option method=gear

.control
let supply_v = @vsupply[dc]
alter @vsupply[pwl] = [ 0 $&supply_v 1 $&supply_v ]
tran 1n 23u 0 1n
meas tran vout_v find v(vref) at=0
if vout_v < 0.5 or vout_v > 0.7
  echo "error: the transient does not start from the working state, vref = $&vout_v"
  quit 1
end
meas tran before_v avg v(vref) from=1u to=2u
meas tran after_v avg v(vref) from=22u to=23u
meas tran ripple_max max v(vdd) from=22u to=23u
meas tran ripple_min min v(vdd) from=22u to=23u
let shift_mv = (after_v - before_v)*1e3
let shift_mag_mv = abs(shift_mv)
let ripple_mvpp = (ripple_max - ripple_min)*1e3
echo "shift_mv = $&shift_mv"
echo "shift_mag_mv = $&shift_mag_mv"
echo "ripple_mvpp = $&ripple_mvpp"
.endc
.end
