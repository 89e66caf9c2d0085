hemcurve-ref amplifier loop, Tian probe at vgp
.include harness.spice
.include op_guess.spice

* DUT WITH THE LOOP BROKEN
* The harness's hemcurve_ref is replaced by the same leaves with a probe between hc_amp and vgp.
.subckt hemcurve_ref vdd vss vref ptat_code5 ptat_code4 ptat_code3 ptat_code2 ptat_code1 ptat_code0
+ comp_sign comp_code3 comp_code2 comp_code1 comp_code0
Xcore vdd vss vgp na nb vref pt khold comp_sign comp_code3 comp_code2 comp_code1 comp_code0 hc_core
Xmirror vdd vss vgp na nb vref ibias hc_mirror
Xamp vdd vss nb na loopa ibias hc_amp
Xdac vdd vss pt vref ptat_code5 ptat_code4 ptat_code3 ptat_code2 ptat_code1 ptat_code0 hc_ptat_dac
Xstartup vdd vss vgp pt khold hc_startup
Vprobe loopa vgp dc 0 ac 0
Iprobe 0 vgp dc 0 ac 0
.ends

.control
op
let vout_v = v(vref)
if vout_v < 0.5 or vout_v > 0.7
  echo "error: the operating point is not the working state, vref = $&vout_v"
  quit 1
end
alter @v.xref.vprobe[acmag] = 1
alter @i.xref.iprobe[acmag] = 0
ac dec 40 1 100meg
let tv = -v(xref.loopa)/v(xref.vgp)
set voltage_plot = $curplot
alter @v.xref.vprobe[acmag] = 0
alter @i.xref.iprobe[acmag] = 1
ac dec 40 1 100meg
let ti = -i(v.xref.vprobe)/(1 + i(v.xref.vprobe))
let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
wrdata loop.dat tloop
.endc
.end
