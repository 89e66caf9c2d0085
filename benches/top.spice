hemcurve-ref output after power-up
.include ../spice/hemcurve_ref.spice
.include harness.spice

* Gear integration, as in the start-up bench, for the turn-on of the core from zero.
.option method=gear

.control
tran 0.1u 200u uic
meas tran vout_v avg v(vref) from=190u to=200u
echo "vout_v = $&vout_v"
.endc
.end
