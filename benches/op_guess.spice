* OPERATING POINT GUESS
* Without it the operating point falls back to source stepping, about 45 s against 2 s, and with the extracted core
* an op of the trim search once ran into the transient fallback. A nodeset also reaches the first step of a uic
* transient, so the start-up and supply benches never include this file.
* Newton fails from a guess that leaves the DAC's bit inverters out, so their logic levels follow the codes. The
* trim search sets guess_temp to the temperature of its next op; the slopes are from a typical-corner sweep.
.param guess_temp=25
.nodeset v(xref.vgp)={vdd-0.55+0.33e-3*(guess_temp-25)}
.nodeset v(xref.na)={0.6-1.55e-3*(guess_temp-25)} v(xref.nb)={0.6-1.55e-3*(guess_temp-25)}
.nodeset v(xref.xcore.ne)={0.516-1.85e-3*(guess_temp-25)} v(vref)=0.6
.nodeset v(xref.ibias)={0.33-0.34e-3*(guess_temp-25)} v(xref.pt)={vdd-0.339+0.5e-3*(guess_temp-25)}
.nodeset v(xref.khold)={vdd} v(xref.xcore.kn)={vdd-0.1}
.nodeset v(xref.xamp.folda)={vdd-0.26-0.56e-3*(guess_temp-25)} v(xref.xamp.foldb)={vdd-0.26-0.56e-3*(guess_temp-25)}
.nodeset v(xref.xamp.nbp)={vdd-0.54+0.29e-3*(guess_temp-25)} v(xref.xamp.ncp)={vdd-0.57+0.27e-3*(guess_temp-25)}
.nodeset v(xref.xamp.tail)={0.52-0.5e-3*(guess_temp-25)} v(xref.xamp.mirror)={0.26-0.45e-3*(guess_temp-25)}
.nodeset v(xref.xamp.loada)={0.17+0.3e-3*(guess_temp-25)} v(xref.xamp.loadb)={0.17+0.3e-3*(guess_temp-25)}

* CODE-DEPENDENT NODES
* The DAC's cell nodes sit a thick-oxide threshold above the steering gates, and that threshold rises with vdd
* through the body effect. With a fixed guess the op at ss and 1.32 V went to gmin stepping.
.nodeset v(xref.xdac.inverted5)={vdd*(1-floor(ptat/32)+2*floor(ptat/64))} v(xref.xdac.buffered5)={vdd*(floor(ptat/32)-2*floor(ptat/64))}
.nodeset v(xref.xdac.inverted4)={vdd*(1-floor(ptat/16)+2*floor(ptat/32))} v(xref.xdac.buffered4)={vdd*(floor(ptat/16)-2*floor(ptat/32))}
.nodeset v(xref.xdac.inverted3)={vdd*(1-floor(ptat/8)+2*floor(ptat/16))} v(xref.xdac.buffered3)={vdd*(floor(ptat/8)-2*floor(ptat/16))}
.nodeset v(xref.xdac.inverted2)={vdd*(1-floor(ptat/4)+2*floor(ptat/8))} v(xref.xdac.buffered2)={vdd*(floor(ptat/4)-2*floor(ptat/8))}
.nodeset v(xref.xdac.inverted1)={vdd*(1-floor(ptat/2)+2*floor(ptat/4))} v(xref.xdac.buffered1)={vdd*(floor(ptat/2)-2*floor(ptat/4))}
.nodeset v(xref.xdac.inverted0)={vdd*(1-floor(ptat/1)+2*floor(ptat/2))} v(xref.xdac.buffered0)={vdd*(floor(ptat/1)-2*floor(ptat/2))}
.nodeset v(xref.xdac.cell5)={0.69+0.3*(vdd-1.2)} v(xref.xdac.cell4)={0.69+0.3*(vdd-1.2)} v(xref.xdac.cell3)={0.69+0.3*(vdd-1.2)}
.nodeset v(xref.xdac.cell2)={0.69+0.3*(vdd-1.2)}
.nodeset v(xref.xdac.cell1)={0.69+0.3*(vdd-1.2)} v(xref.xdac.cell0)={0.69+0.3*(vdd-1.2)}
.nodeset v(xref.xcore.kc3)={0.25+0.35*(floor(abs(comp)/8)-2*floor(abs(comp)/16))} v(xref.xcore.kc2)={0.25+0.35*(floor(abs(comp)/4)-2*floor(abs(comp)/8))}
.nodeset v(xref.xcore.kc1)={0.25+0.35*(floor(abs(comp)/2)-2*floor(abs(comp)/4))} v(xref.xcore.kc0)={0.25+0.35*(floor(abs(comp)/1)-2*floor(abs(comp)/2))}
.nodeset v(xref.xcore.ks)={0.6-0.3*max(0, -sgn(comp))} v(xref.xcore.knd)={0.3*max(0, -sgn(comp))}
.nodeset v(xref.xcore.sign_b)={vdd*(1-max(0, -sgn(comp)))}

* START-UP NODES
* With khold high the kick's nodes carry no current and float about 0.15 V below the supply on junction leakage,
* and the reset's RC node sits at the supply. Left at the bank's gate voltage, the kick's nodes stopped Newton at tt.
.nodeset v(xref.xstartup.g)={vdd-0.15} v(xref.xstartup.kick_r)={vdd-0.15} v(xref.xstartup.rep_low)={vdd-0.15}
.nodeset v(xref.xstartup.rep_top)={vdd-0.14} v(xref.xstartup.por)={vdd} v(xref.xstartup.porn)=0
.nodeset v(xref.xstartup.reset_b)={vdd} v(xref.xstartup.kick_on)=0
