hemcurve-ref start-up from all nodes at zero
.include ../spice/hemcurve_ref.spice
.include harness.spice

* The step cap follows the ramp, so both ramps resolve their edge without a million points. Gear integration and a
* cap of a 2000th of the ramp, because coarser runs stopped with a time step too small in Q1 as the core turned on
* during the 1 ms ramp (at ss, 1.08 V, 0 C with wcs and with bcs passives).
.option method=gear
.tran 50n {ramp+100u} 0 {max(ramp/2000, 10n)} uic

* No nodeset here: it would reach the transient's first step. The post step takes the working-state reference for
* the settling band from an op deck of its own (measure.py startup).
.control
run
wrdata startup.dat v(vref) v(vsrc)
wrdata nodes.dat v(vdd) v(xref.na) v(xref.vgp) v(vref)
.endc
.end
