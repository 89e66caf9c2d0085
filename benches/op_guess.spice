* OPERATING POINT GUESS
* Without it the operating point falls back to source stepping, about 45 s against 2 s, and with the extracted core
* an op of the trim search once ran into the transient fallback. A nodeset also reaches the first step of a uic
* transient, so the start-up and supply benches never include this file.
* Newton fails from a guess that leaves the DAC's bit inverters out, so their logic levels follow the codes. The
* trim search sets guess_temp to the temperature of its next op, and guess_process follows the MOS corner (0 at tt,
* -1 at ss, 1 at ff). Each node is a fit in temperature, supply and process to dc temperature sweeps of the
* schematic at all three corners, within 10 mV but the DAC cells and the knee's sign nodes (30 mV).
* A node named here must exist in every netlist that includes this file: a nodeset with an expression on a missing
* node is a syntax error in ngspice, where a plain number only draws a warning.
.param guess_temp=25 guess_process=0

* CORE, AMPLIFIER AND BIAS
.nodeset v(xref.vgp)={vdd-0.552+0.24e-3*(guess_temp-25)+1.3e-6*(guess_temp-25)**2+0.039*guess_process}
.nodeset v(xref.na)={0.600-1.56e-3*(guess_temp-25)-0.45e-6*(guess_temp-25)**2-0.0047*guess_process}
.nodeset v(xref.nb)={0.600-1.56e-3*(guess_temp-25)-0.45e-6*(guess_temp-25)**2-0.0047*guess_process}
.nodeset v(xref.xcore.ne)={0.517-1.85e-3*(guess_temp-25)-0.5e-6*(guess_temp-25)**2-0.0045*guess_process}
.nodeset v(xref.ibias)={0.330-0.305e-3*(guess_temp-25)-0.43e-6*(guess_temp-25)**2-0.0243*guess_process}
.nodeset v(xref.pt)={vdd-0.338+0.534e-3*(guess_temp-25)+1.05e-6*(guess_temp-25)**2+0.047*guess_process}
.nodeset v(xref.khold)={vdd}
.nodeset v(xref.xcore.kn)={vdd-0.115-0.81e-3*(guess_temp-25)+7.1e-6*(guess_temp-25)**2+0.36e-3*guess_process*(guess_temp-25)}
.nodeset v(xref.xamp.folda)={vdd-0.261-0.563e-3*(guess_temp-25)} v(xref.xamp.foldb)={vdd-0.261-0.563e-3*(guess_temp-25)}
.nodeset v(xref.xamp.nbp)={vdd-0.537+0.21e-3*(guess_temp-25)+1.33e-6*(guess_temp-25)**2+0.034*guess_process}
.nodeset v(xref.xamp.ncp)={vdd-0.573+0.19e-3*(guess_temp-25)+1.33e-6*(guess_temp-25)**2+0.040*guess_process}
.nodeset v(xref.xamp.tail)={0.498-0.548e-3*(guess_temp-25)+0.31e-6*(guess_temp-25)**2+0.0173*guess_process}
.nodeset v(xref.xamp.mirror)={0.281-0.43e-3*(guess_temp-25)-0.49e-6*(guess_temp-25)**2-0.021*guess_process}
.nodeset v(xref.xamp.loada)={0.171+0.446e-3*(guess_temp-25)-1.58e-6*(guess_temp-25)**2}
.nodeset v(xref.xamp.loadb)={0.178+0.49e-3*(guess_temp-25)}


* CODE-DEPENDENT NODES
* The DAC's cell nodes sit a thick-oxide threshold above the steering gates, and that threshold rises with vdd
* through the body effect. With a fixed guess the op at ss and 1.32 V went to gmin stepping.
.nodeset v(vref)={0.6007+(ptat-32)*(0.885e-3+3.2e-6*(guess_temp-25))-0.0043*guess_process}
.nodeset v(xref.xdac.inverted5)={vdd*(1-floor(ptat/32)+2*floor(ptat/64))} v(xref.xdac.buffered5)={vdd*(floor(ptat/32)-2*floor(ptat/64))}
.nodeset v(xref.xdac.inverted4)={vdd*(1-floor(ptat/16)+2*floor(ptat/32))} v(xref.xdac.buffered4)={vdd*(floor(ptat/16)-2*floor(ptat/32))}
.nodeset v(xref.xdac.inverted3)={vdd*(1-floor(ptat/8)+2*floor(ptat/16))} v(xref.xdac.buffered3)={vdd*(floor(ptat/8)-2*floor(ptat/16))}
.nodeset v(xref.xdac.inverted2)={vdd*(1-floor(ptat/4)+2*floor(ptat/8))} v(xref.xdac.buffered2)={vdd*(floor(ptat/4)-2*floor(ptat/8))}
.nodeset v(xref.xdac.inverted1)={vdd*(1-floor(ptat/2)+2*floor(ptat/4))} v(xref.xdac.buffered1)={vdd*(floor(ptat/2)-2*floor(ptat/4))}
.nodeset v(xref.xdac.inverted0)={vdd*(1-floor(ptat/1)+2*floor(ptat/2))} v(xref.xdac.buffered0)={vdd*(floor(ptat/1)-2*floor(ptat/2))}
.nodeset v(xref.xdac.cell5)={0.692-0.872e-3*(guess_temp-25)+0.284*(vdd-1.2)-0.061*guess_process+(floor(ptat/32)-2*floor(ptat/64))*(0.013+0.25e-3*(guess_temp-25))}
.nodeset v(xref.xdac.cell4)={0.692-0.872e-3*(guess_temp-25)+0.284*(vdd-1.2)-0.061*guess_process+(floor(ptat/16)-2*floor(ptat/32))*(0.013+0.25e-3*(guess_temp-25))}
.nodeset v(xref.xdac.cell3)={0.692-0.872e-3*(guess_temp-25)+0.284*(vdd-1.2)-0.061*guess_process+(floor(ptat/8)-2*floor(ptat/16))*(0.013+0.25e-3*(guess_temp-25))}
.nodeset v(xref.xdac.cell2)={0.692-0.872e-3*(guess_temp-25)+0.284*(vdd-1.2)-0.061*guess_process+(floor(ptat/4)-2*floor(ptat/8))*(0.013+0.25e-3*(guess_temp-25))}
.nodeset v(xref.xdac.cell1)={0.692-0.872e-3*(guess_temp-25)+0.284*(vdd-1.2)-0.061*guess_process+(floor(ptat/2)-2*floor(ptat/4))*(0.013+0.25e-3*(guess_temp-25))}
.nodeset v(xref.xdac.cell0)={0.692-0.872e-3*(guess_temp-25)+0.284*(vdd-1.2)-0.061*guess_process+(floor(ptat/1)-2*floor(ptat/2))*(0.013+0.25e-3*(guess_temp-25))}

* KNEE SWITCHES
* A switch that is on sits at ks, which is vref while the knee adds and the NMOS diode's voltage (knd) while it
* takes current out. A switch that is off is held by its dump device a PMOS threshold above vss.
.nodeset v(xref.xcore.ks)={(1-max(0, -sgn(comp)))*(0.6007+(ptat-32)*0.885e-3)+max(0, -sgn(comp))*(0.3395-0.17e-3*(guess_temp-25)+0.003*abs(comp))}
.nodeset v(xref.xcore.knd)={max(0, -sgn(comp))*(0.3395-0.17e-3*(guess_temp-25)+0.003*abs(comp))}
.nodeset v(xref.xcore.sign_b)={vdd*(1-max(0, -sgn(comp)))}
.nodeset v(xref.xcore.kc3)={(floor(abs(comp)/8)-2*floor(abs(comp)/16))*((1-max(0, -sgn(comp)))*(0.6007+(ptat-32)*0.885e-3)+max(0, -sgn(comp))*(0.3395-0.17e-3*(guess_temp-25)+0.003*abs(comp)))+(1-floor(abs(comp)/8)+2*floor(abs(comp)/16))*(0.2919+0.806e-3*(guess_temp-25)-5.35e-6*(guess_temp-25)**2+0.124*(vdd-1.2)-0.0053*guess_process-0.29e-3*guess_process*(guess_temp-25))}
.nodeset v(xref.xcore.kc2)={(floor(abs(comp)/4)-2*floor(abs(comp)/8))*((1-max(0, -sgn(comp)))*(0.6007+(ptat-32)*0.885e-3)+max(0, -sgn(comp))*(0.3395-0.17e-3*(guess_temp-25)+0.003*abs(comp)))+(1-floor(abs(comp)/4)+2*floor(abs(comp)/8))*(0.2737+0.744e-3*(guess_temp-25)-5.35e-6*(guess_temp-25)**2+0.124*(vdd-1.2)-0.0053*guess_process-0.29e-3*guess_process*(guess_temp-25))}
.nodeset v(xref.xcore.kc1)={(floor(abs(comp)/2)-2*floor(abs(comp)/4))*((1-max(0, -sgn(comp)))*(0.6007+(ptat-32)*0.885e-3)+max(0, -sgn(comp))*(0.3395-0.17e-3*(guess_temp-25)+0.003*abs(comp)))+(1-floor(abs(comp)/2)+2*floor(abs(comp)/4))*(0.2556+0.683e-3*(guess_temp-25)-5.35e-6*(guess_temp-25)**2+0.124*(vdd-1.2)-0.0053*guess_process-0.29e-3*guess_process*(guess_temp-25))}
.nodeset v(xref.xcore.kc0)={(floor(abs(comp)/1)-2*floor(abs(comp)/2))*((1-max(0, -sgn(comp)))*(0.6007+(ptat-32)*0.885e-3)+max(0, -sgn(comp))*(0.3395-0.17e-3*(guess_temp-25)+0.003*abs(comp)))+(1-floor(abs(comp)/1)+2*floor(abs(comp)/2))*(0.2374+0.623e-3*(guess_temp-25)-5.35e-6*(guess_temp-25)**2+0.124*(vdd-1.2)-0.0053*guess_process-0.29e-3*guess_process*(guess_temp-25))}

* START-UP NODES
* Once khold is high Mtie holds the kick's nodes at vss, and the reset's RC node sits at the supply.
.nodeset v(xref.xstartup.g)=0 v(xref.xstartup.kick_r)=0 v(xref.xstartup.rep_low)=0 v(xref.xstartup.rep_top)=0
.nodeset v(xref.xstartup.por)={vdd} v(xref.xstartup.porn)=0 v(xref.xstartup.reset_b)={vdd} v(xref.xstartup.kick_on)=0
