hemcurve-ref output before trim, mid codes
.include ../spice/hemcurve_ref.spice
.include harness.spice
.include op_guess.spice

.control
op
let vout_v = v(vref)
echo "vout_v = $&vout_v"
.endc
.end
