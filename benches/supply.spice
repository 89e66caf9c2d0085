hemcurve-ref supply current, settled transient
.include ../spice/hemcurve_ref.spice
.include harness.spice

* Gear integration, as in the start-up bench, for the turn-on of the core from zero.
.option method=gear

.control
tran 0.1u 150u uic
meas tran vout_end avg v(vref) from=140u to=150u
meas tran iavg avg i(Vsupply) from=140u to=150u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
