* OPERATING POINT GUESS
* Without it the operating point falls back to source stepping, about 45 s against 2 s. A nodeset also reaches the
* first step of a uic transient, so the start-up and supply benches never include this file.
.nodeset v(xref.vgp)={vdd-0.55} v(xref.na)=0.61 v(xref.nb)=0.61 v(vref)=0.6
