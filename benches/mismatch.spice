hemcurve-ref output before trim, mid codes
.include ../spice/hemcurve_ref.spice
.include harness.spice
.include op_guess.spice

* The op starts from op_guess's 25 C guess. Where Newton, gmin and source stepping all fail from it, ngspice falls
* back to a transient op that holds the supply at the time-0 value of its ramp, 0 V, and prints a dead output: one
* sample in 40 at slow, 1.08 V and 0 C did so. The supply ramp is therefore replaced by a flat supply, and a dead or
* wild output is tried again from guesses at 0 C and 100 C. A sample that no guess brings to the working state
* fails the run rather than entering the statistic.
.control
let supply_v = @vsupply[dc]
alter @vsupply[pwl] = [ 0 $&supply_v 1 $&supply_v ]
op
let vout_v = v(vref)
foreach guess 0 100
  if vout_v < 0.5 or vout_v > 0.7
    echo "retried the op from a guess at $guess C, vref was $&vout_v"
    alterparam guess_temp = $guess
    reset
    alter @vsupply[pwl] = [ 0 $&supply_v 1 $&supply_v ]
    op
    let vout_v = v(vref)
  end
end
if vout_v < 0.5 or vout_v > 0.7
  echo "error: no guess reaches the working state, vref = $&vout_v"
  quit 1
end
echo "vout_v = $&vout_v"
.endc
.end
