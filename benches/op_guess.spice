* OPERATING POINT GUESS
* Without it the operating point falls back to source stepping, about 45 s against 2 s, and with the extracted core
* an op of the trim search once ran into the transient fallback. A nodeset also reaches the first step of a uic
* transient, so the start-up and supply benches never include this file.
.nodeset v(xref.vgp)={vdd-0.55} v(xref.na)=0.61 v(xref.nb)=0.61 v(vref)=0.6
.nodeset v(xref.ibias)=0.33 v(xref.khold)={vdd} v(xref.pt)={vdd-0.33} v(xref.xcore.ne)=0.53 v(xref.xcore.kn)={vdd-0.1}
.nodeset v(xref.xamp.folda)={vdd-0.26} v(xref.xamp.foldb)={vdd-0.26} v(xref.xamp.nbp)={vdd-0.54}
.nodeset v(xref.xamp.ncp)={vdd-0.57} v(xref.xamp.tail)=0.52 v(xref.xamp.loada)=0.17 v(xref.xamp.loadb)=0.17
.nodeset v(xref.xamp.mirror)=0.26
