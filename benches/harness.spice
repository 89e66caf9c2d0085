* comp is the signed knee code, -15 to 15: its sign drives comp_sign and its magnitude comp_code.
.param ptat=32 comp=8
.param rsupply=10 rcode=1k ramp=10u

* SUPPLY
Vsupply vsrc 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Rsupply vsrc vdd {rsupply}

* CODE PINS
Vptat5 p5 0 {vdd*(floor(ptat/32)-2*floor(ptat/64))}
Vptat4 p4 0 {vdd*(floor(ptat/16)-2*floor(ptat/32))}
Vptat3 p3 0 {vdd*(floor(ptat/8)-2*floor(ptat/16))}
Vptat2 p2 0 {vdd*(floor(ptat/4)-2*floor(ptat/8))}
Vptat1 p1 0 {vdd*(floor(ptat/2)-2*floor(ptat/4))}
Vptat0 p0 0 {vdd*(floor(ptat/1)-2*floor(ptat/2))}
Vcomp3 c3 0 {vdd*(floor(abs(comp)/8)-2*floor(abs(comp)/16))}
Vcomp2 c2 0 {vdd*(floor(abs(comp)/4)-2*floor(abs(comp)/8))}
Vcomp1 c1 0 {vdd*(floor(abs(comp)/2)-2*floor(abs(comp)/4))}
Vcomp0 c0 0 {vdd*(floor(abs(comp)/1)-2*floor(abs(comp)/2))}
Vsign cs 0 {vdd*max(0, -sgn(comp))}
Rp5 p5 ptat_code5 {rcode}
Rp4 p4 ptat_code4 {rcode}
Rp3 p3 ptat_code3 {rcode}
Rp2 p2 ptat_code2 {rcode}
Rp1 p1 ptat_code1 {rcode}
Rp0 p0 ptat_code0 {rcode}
Rsign cs comp_sign {rcode}
Rc3 c3 comp_code3 {rcode}
Rc2 c2 comp_code2 {rcode}
Rc1 c1 comp_code1 {rcode}
Rc0 c0 comp_code0 {rcode}

* DUT
Xref vdd 0 vref ptat_code5 ptat_code4 ptat_code3 ptat_code2 ptat_code1 ptat_code0
+ comp_sign comp_code3 comp_code2 comp_code1 comp_code0 hemcurve_ref

* MONITOR INPUT, 5 PF
Xload vref 0 cap_cmim w=57.5u l=57.5u
