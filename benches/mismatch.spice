hemcurve-ref output before trim, mid codes
.include ../spice/hemcurve_ref.spice
.include harness.spice
.include op_guess.spice

* The kit's thin-oxide scale names the MOS corner of the run: 1.04 at ss, 1 at tt and 0.96 at ff.
.param guess_process={(1-sg13g2_lv_pmos_toxo)/0.04}

* The op starts from op_guess's guess at the run's own temperature and corner. From the 25 C guess at slow, 1.08 V
* and 0 C, gmin stepping met a singular matrix in three samples of 40, and ngspice fell back to a transient op, whose
* end after 10 us need not be a DC solution. The fallback is switched off, so an op that fails voids the run. The
* supply ramp is replaced by a flat supply before the op. An output outside 0.5 to 0.7 V, such as a converged
* zero-current state, is tried again from guesses at 25 C and 100 C, and a sample that no guess brings to the
* working state fails the run rather than entering the statistic.
.control
optran 1 1 1 0 10u 0
let supply_v = @vsupply[dc]
alterparam guess_temp = $temp
reset
alter @vsupply[pwl] = [ 0 $&supply_v 1 $&supply_v ]
op
let vout_v = v(vref)
foreach guess 25 100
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
