hemcurve-ref supply rejection, DC figure and sweep
.include ../spice/hemcurve_ref.spice
.include harness.spice
.include op_guess.spice

.control
op
let vout_v = v(vref)
if vout_v < 0.5 or vout_v > 0.7
  echo "error: the operating point is not the working state, vref = $&vout_v"
  quit 1
end
alter @Vsupply[acmag] = 1
ac lin 1 1 1
let dc_db = -db(v(vref))
echo "dc_db = $&dc_db"

* SWEEP FROM 1 HZ TO 100 MHZ, 5 PF LOAD
* The post step (measure.py psrr) reads it and prints the smallest rejection, min_db, and its frequency, fmin_hz.
* The datasheet draws it.
ac dec 20 1 100meg
wrdata psrr.dat v(vref)
.endc
.end
