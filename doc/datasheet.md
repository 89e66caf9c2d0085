# hemcurve-ref datasheet

hemcurve-ref is a 0.600 V voltage reference for on-die voltage and thermal monitors on IHP SG13G2. It runs from the
1.2 V core rail and drives a 5 pF monitor input directly, without a buffer.

The core is a current-mode (Banba) reference built from npn13G2 transistors and rppd resistors. Q1 (24 units) and Q2
(192 units) carry currents in a 3:1 ratio, and a folded-cascode amplifier with an NMOS input pair holds their two
branch nodes at one voltage through a common-centroid PMOS bank. The output is the sum of the bank, PTAT-DAC and knee
currents in one resistor. A first-order reference bows down at both ends of the temperature range, so a knee branch
adds max(0, PTAT − CTAT) to the output sum, at the typical corner soft from about 40 C and strong above 60 C, and from
lower temperatures at the fast corner (piecewise-linear curvature compensation); with comp_sign high the same current
is taken out of the sum instead. The start-up circuit senses real HBT current and, until it flows, pulls the bank gate
towards a replica of the bank's unit device that carries a resistor's current, so the bank comes up near its working
current without overshoot. It then frees the knee branch. A reset after a fast supply rise clears what a supply
dropout leaves charged, so a restart behaves as a start-up from zero. Static codes trim the part: ptat_code sets the
PTAT weight, and comp_sign with comp_code the signed knee strength.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V core rail |
| vss | supply | ground |
| vref | analog output | 0.600 V after trim, unbuffered, for a 5 pF monitor input |
| ptat_code5 .. ptat_code0 | digital input | PTAT weight, binary, ptat_code5 is the MSB, mid code 32 |
| comp_sign | digital input | knee sign: 0 adds the knee current to vref, 1 takes the same current out |
| comp_code3 .. comp_code0 | digital input | knee strength, binary, comp_code3 is the MSB, 0 turns the knee off |

The code inputs are static levels at vdd or vss. They must be settled before the output is used and must not
toggle during operation.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage (vdd) | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | 0 | 25 | 110 | C |
| Load on vref (monitor input) | | 5 | | pF |

vref is the resistor output of the core and is not buffered. It must see a capacitive load only, because any DC
load current is taken from the output resistor's current and moves the output.

## Electrical characteristics

Typ is the typical corner (tt, 1.2 V, 25 C). Min and max are taken over the three corners of the specification:
tt, slow (ss MOS, wcs passives and HBTs, 1.08 V, 0 C) and fast (ff MOS, bcs passives and HBTs, 1.32 V, 110 C).
In every run hc_core is the extracted drawn core (`make extract`) and the other blocks are schematics with
estimated wire loads. The run column names the run of the table below that made the figure; "own" marks a limit
of the project's, not of the specification.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Output voltage before trim | mid codes (ptat_code 32, comp_code +8), after power-up | 0.5967 | 0.6006 | 0.6046 | V | 0.594 to 0.606 at tt, 0.58 to 0.62 | top |
| Output error at 25 C after trim | \|vref − 0.600 V\| | 0.15 | 0.27 | 0.29 | mV | ≤ 1 | trim |
| Temperature coefficient after trim | box method, 0 to 110 C | 5.78 | 7.18 | 11.26 | ppm/C | ≤ 20 (stretch 10) | trim |
| Start-up settling time, 1 µs ramp | from all nodes at 0 V, supply at 1.08 V to vref within 1% | 18.5 | 26.0 | 38.4 | µs | ≤ 50 | startup |
| Start-up settling time, 1 ms ramp | as above | 0 | 0 | 0 | µs | ≤ 50 | startup |
| Restart settling time | supply off for 2 µs and 20 µs from the working state, back on the 1 µs ramp; from its return through 1.08 V to vref within 1% | 15.3 | 23.6 | 38.0 | µs | ≤ 50 (own) | restart |
| Peak of vref after the supply passes 1.08 V | 1 µs and 1 ms ramps, from all nodes at 0 V | 0.6007 | 0.6007 | 0.6111 | V | ≤ 0.66 (own) | startup |
| Amplifier loop phase margin | | 71.1 | 73.2 | 78.9 | deg | ≥ 55 | stability |
| Supply rejection at DC | 5 pF load | 48.3 | 74.2 | 74.2 | dB | ≥ 40 | psrr |
| Smallest supply rejection, 1 Hz to 100 MHz | 5 pF load | 40.8 | 41.9 | 41.9 | dB | ≥ 40 (own) | psrr |
| Shift of the mean output under supply ripple | 50 mV sine at 10 and 100 MHz through 10 Ω, 5 pF load | −0.034 | −0.023 | +0.036 | mV | ≤ 0.1 in magnitude (own) | ripple |
| Supply current | 0 / 25 / 110 C at each corner | 12.75 | 14.18 | 16.15 | µA | ≤ 20 | supply |
| Model output against the transistors | 0 to 110 C at the trimmed codes | | 0.034 | | mV | ≤ 0.3 at tt | model |
| ΔVBE/VT of Q1 against Q2 | hc_core alone, forced branch currents | 3.226 | | 3.258 | | 3.19 to 3.28 | hc_core |

At tt and slow the output rises monotonically on both ramps, and its peak is its working value. At fast, where the
start-up's replica current runs above the bank's working current, the 1 µs ramp peaks 2.4% above it before the
loop takes over. At the corner crossing ss, 1.08 V, 110 C (wcs passives and HBTs) the start-up settles in 37.2 µs on
the 1 µs ramp and before the supply reaches 1.08 V on the 1 ms ramp (startup at ss_hot_low of
signoff/crossings.toml). The tt DC rejection is where the
supply paths nearly cancel; the fast corner sets the minimum at DC. Below 100 kHz the loop holds the output; the
smallest rejection lies between 100 and 178 kHz, just above the loop's unity gain (56 to 85 kHz), and above 1 MHz the
19.9 pF on vref and the 5 pF load set it.

| Mismatch parameter | Conditions | Result | Unit | Limit | Run |
|---|---|---|---|---|---|
| Output spread before trim, sigma/mean | 40 samples, slow, 1.08 V, 0 C | 0.574 | % | ≤ 0.666 | mismatch |
| Output error at 25 C after trim | 8 samples, tt | 0.02 to 0.41 | mV | ≤ 1 | trim |
| Temperature coefficient after trim | 8 samples, tt | 6.6 to 9.9 | ppm/C | ≤ 20 | trim |
| Output error at 25 C after trim | 300 samples, tt | 0.0006 to 0.493 | mV | | trim-mismatch |
| Temperature coefficient after trim | 300 samples, tt, median / worst | 8.37 / 12.57 | ppm/C | | trim-mismatch |
| Samples above 10 / 15 / 20 ppm/C after trim | 300 samples, tt | 44 / 0 / 0 | | | trim-mismatch |

The figures come from `signoff run signoff/hemcurve.toml` in a clean clone of this circuit (CI's run), with the
bench named in the run column. The supply current at slow and fast, which the row holds at tt only, is from
`signoff sim signoff/hemcurve.toml supply --corner slow,fast` on the same circuit.

| Run | Command | Notes |
|---|---|---|
| top, trim, startup, restart, stability, psrr, ripple, supply, mismatch, model | `signoff run signoff/hemcurve.toml` (build/signoff/hemcurve) | each bench at its rows' corners; the trim at each corner's own supply |
| hc_core | `signoff run signoff/hc_core.toml` (build/signoff/hc_core/report.json) | DRC, LVS and extraction of the drawn core, and the ΔVBE row |
| trim-mismatch | `make trim-mismatch` (build/trim-mismatch) | the trim search over 300 fixed-seed mismatch samples at tt, on the second-release circuit before the present start-up |

The drawn core (hc_core) covers 46 005 µm² and passes the kit's DRC with no marker. LVS matches 498 devices and
13 ports. The amplifier, mirror, DAC and start-up blocks are not drawn yet.

### Trimmed output at three supplies

A part trimmed at its corner's supply, then run at 1.08, 1.2 and 1.32 V with the same codes (trim bench at fixed
codes, `--at vdd=1.08,1.2,1.32 --at ptat=P --at comp=C`, on this circuit):

| Corner, codes | Supply | vref at 0 C | at 25 C | at 110 C | Spread, 0 to 110 C |
|---|---|---|---|---|---|
| tt, 31, +1 | 1.08 V | 0.59970 V | 0.59966 V | 0.59998 V | 0.50 mV |
| | 1.2 V | 0.59969 V | 0.59973 V | 0.60005 V | 0.47 mV |
| | 1.32 V | 0.59965 V | 0.59970 V | 0.59976 V | 0.36 mV |
| slow, 26, −3 | 1.08 V | 0.59972 V | 0.59985 V | 0.60010 V | 0.38 mV |
| | 1.2 V | 0.59968 V | 0.59989 V | 0.60013 V | 0.45 mV |
| | 1.32 V | 0.59962 V | 0.59983 V | 0.59980 V | 0.28 mV |
| fast, 36, +6 | 1.08 V | 0.60039 V | 0.60017 V | 0.60092 V | 0.92 mV |
| | 1.2 V | 0.60042 V | 0.60028 V | 0.60108 V | 0.91 mV |
| | 1.32 V | 0.60042 V | 0.60029 V | 0.60087 V | 0.74 mV |

## Trim procedure

The part is trimmed in two steps at its operating supply. The knee code is signed: −15 to +15, where a negative
code sets comp_sign and its magnitude on comp_code. On a tie the code of smaller magnitude wins, then the lower one.

1. At 25 C, every ptat_code is applied and vref is read. The code whose reading is nearest 0.600 V is kept, and
   its reading is noted as V25. In this step the knee code is held at +8, as the trim search does, because at the
   fast corner the knee already moves the 25 C output.
2. At 100 C, with that ptat_code, every signed knee code is applied and vref is read. The code whose reading is
   nearest V25 is kept.

One ptat_code step moves the 25 C output by about 0.88 mV and the slope by 3.2 µV/K (`make ratio-sweep`,
schematic, tt). The codes picked at the three corners (trim runs above) are:

| Corner | ptat_code | Knee code (comp_sign, comp_code) | Error at 25 C | TC, 0 to 110 C |
|---|---|---|---|---|
| tt | 31 | +1 (0, 1) | 0.27 mV | 7.18 ppm/C |
| slow | 26 | −3 (1, 3) | 0.15 mV | 5.78 ppm/C |
| fast | 36 | +6 (0, 6) | 0.29 mV | 11.26 ppm/C |

Over the 300 mismatch samples at tt (trim-mismatch run) ptat_code ranged from 20 to 41 and the knee code from −10 to
+10, 92 samples negative; no sample needed an end of either range.

## Real-number model

model/hemcurve_ref.sv is a real-number SystemVerilog model for the chip's simulations (Icarus Verilog,
iverilog -g2012):

```
hemcurve_ref #(...) u_ref (.vdd(vdd), .temp_c(temp_c), .ptat_code(ptat_code), .comp_sign(comp_sign),
                           .comp_code(comp_code), .vref(vref), .flag(flag));
```

vdd and temp_c are real inputs (V, C), vref a real output (V). The model holds the first-order core (VBE of Q1,
ΔVBE from the kit's nf and tnf with a line and a junction-leakage term, the rppd unit's temperature law and the
resistor and mirror ratios), the PTAT DAC, the knee as the smooth form of max(0, K_QK IP − K_SRC I) scaled by
comp_code and added or, with comp_sign high, taken out (K_NEG times as much), the DC supply step, and the power-up:
vref is 0 V below VDD_START (0.756 V), then relaxes to its value with TAU_START (5.64 µs), both from the startup
bench at tt; the circuit, like the model, does not overshoot. An X or Z on a code
bit, temp_c outside 0 to 110 C, or vdd below 0, above 1.32 V or NaN sets flag and makes vref NaN.

Its parameter defaults are the typical corner's. The model bench (benches/model.py) writes each corner's into
hemcurve_ref_params.svh in its run folder, from block runs of that corner with the output held at 0.600 V, and
compares the model at the trimmed codes with the transistors: 0.034 mV at tt (model run).

## Plots

The plots are drawn by scripts/datasheet_plots.py from the bench runs above (each bench's corner folders gathered
under one run folder, with `--run`), the model run's knee.csv and the trim-mismatch run; the script prints the
folder each one was read from. `make datasheet-plots` draws the same plots from a whole `signoff run
signoff/hemcurve.toml`. The plots but the histogram are of CI's run on this circuit (`--no-histogram`).

![vref against temperature after trim](vref_trimmed.png)

vref from 0 to 110 C at the trimmed codes of each corner, at the corner's supply (trim runs, extracted core).

![Knee current against temperature](knee_current.png)

Current of the knee branch from 0 to 110 C at tt, the current that comp_code scales into the output (model run,
extracted core). comp_code k passes k/160 of it into vref, or takes K_NEG times that out with comp_sign high.
With comp_sign high at the fast corner the code is not monotonic, because the gate current of the code switches adds
to every enabled bit, so step 2 reads every code.

![Start-up on the 1 µs ramp](startup_1u.png)

Start-up from all nodes at 0 V on a 1 µs supply ramp at tt, with the 1% band around the working-state output. vref
rises without overshoot and stays in the band from 26.0 µs after the supply passes 1.08 V (startup run, extracted
core).

![Start-up on the 1 ms ramp](startup_1m.png)

Start-up on a 1 ms supply ramp at tt, where the output reaches its band before the supply reaches 1.08 V (startup
run, extracted core).

![Loop gain and phase](loop_gain.png)

Gain and phase of the amplifier loop at the three corners, with the phase margin and unity-gain frequency of each
(stability runs, extracted core).

![Supply rejection against frequency](psrr.png)

Supply rejection from 1 Hz to 100 MHz with the 5 pF load at the three corners (psrr runs, extracted core); the
smallest figure of each corner is the psrr_min row.

![Histogram of the trimmed TC](tc_histogram.png)

Box-method TC after the two-step trim over the 300 samples at tt (trim-mismatch run, extracted core), on the
second-release circuit before the present start-up.

![The drawn core](hc_core.png)

hc_core as drawn by layout/hc_core.py (`make layout-png`).
