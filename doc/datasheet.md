# hemcurve-ref datasheet

hemcurve-ref is a 0.600 V voltage reference for on-die voltage and thermal monitors on IHP SG13G2. It runs from the
1.2 V core rail and drives a 5 pF monitor input directly, without a buffer.

The core is a current-mode (Banba) reference built from npn13G2 transistors and rppd resistors. Q1 (16 units) and
Q2 (128 units) carry currents in a 3:1 ratio, and a folded-cascode amplifier with an NMOS input pair holds their two
branch nodes at one voltage through a common-centroid PMOS bank. The output is the sum of the bank, PTAT-DAC and
knee currents in one resistor. A first-order reference bows down at both ends of the temperature range, so a knee
branch adds max(0, PTAT − CTAT) to the output sum, soft from about 40 C and strong above 60 C (piecewise-linear
curvature compensation). The start-up circuit senses real HBT current, pulls the bank on until that current flows
and then frees the knee branch. Two static codes trim the part: ptat_code sets the PTAT weight and comp_code the
knee strength.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V core rail |
| vss | supply | ground |
| vref | analog output | 0.600 V after trim, unbuffered, for a 5 pF monitor input |
| ptat_code5 .. ptat_code0 | digital input | PTAT weight, binary, ptat_code5 is the MSB, mid code 32 |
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
estimated wire loads. The run column names the run of the table below that made the figure.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run | View |
|---|---|---|---|---|---|---|---|---|
| Output voltage before trim | mid codes (ptat_code 32, comp_code 8), after power-up | 0.5966 | 0.6010 | 0.6051 | V | 0.594 to 0.606 at tt, 0.58 to 0.62 | hemcurve | extracted core |
| Output error at 25 C after trim | \|vref − 0.600 V\| | 0.13 | 0.22 | 0.28 | mV | ≤ 1 | hemcurve | extracted core |
| Temperature coefficient after trim | box method, 0 to 110 C | 6.8 | 7.3 | 10.6 | ppm/C | ≤ 20 (stretch 10) | hemcurve | extracted core |
| Start-up settling time, 1 µs ramp | from all nodes at 0 V, supply at 1.08 V to vref within 1% | 16.6 | 20.2 | 30.5 | µs | ≤ 50 | hemcurve | extracted core |
| Start-up settling time, 1 ms ramp | as above | 0 | 0 | 0 | µs | ≤ 50 | hemcurve | extracted core |
| Peak of vref during start-up, 1 µs ramp | from all nodes at 0 V | 0.606 | 1.04 | 1.17 | V | | hemcurve (startup.dat) | extracted core |
| Amplifier loop phase margin | | 63.7 | 66.7 | 73.9 | deg | ≥ 55 | hemcurve | extracted core |
| Supply rejection at DC | | 48.9 | 97.9 | 97.9 | dB | ≥ 40 | hemcurve | extracted core |
| Supply current | tt, 0 / 25 / 110 C | 13.74 | 13.84 | 14.15 | µA | ≤ 20 | hemcurve | extracted core |
| Model output against the transistors | 0 to 110 C at the trimmed codes | | 0.031 | | mV | ≤ 0.3 at tt | hemcurve | model against extracted core |
| ΔVBE/VT of Q1 against Q2 | hc_core alone, forced branch currents | 3.234 | 3.234 | 3.262 | | 3.19 to 3.28 | hc_core | extracted core |

On a fast supply ramp vref overshoots before it settles, to 1.04 V at tt and 1.17 V at fast, so the monitor input
must tolerate the supply voltage during start-up. The 97.9 dB at tt is a near cancellation of supply paths at that
one corner and not a margin. The fast corner sets the minimum. At the slow and fast corners the model lies 0.075 and
0.102 mV from the transistors (model-corners run); the specification compares it at tt only.

| Mismatch parameter | Conditions | Result | Unit | Limit | Run | View |
|---|---|---|---|---|---|---|
| Output spread before trim, sigma/mean | 40 samples, slow, 1.08 V, 0 C | 0.642 | % | ≤ 0.666 | hemcurve | extracted core |
| Output error at 25 C after trim | 8 samples, tt | 0.04 to 0.37 | mV | ≤ 1 | hemcurve | extracted core |
| Temperature coefficient after trim | 8 samples, tt | 5.9 to 14.2 | ppm/C | ≤ 20 | hemcurve | extracted core |
| Output error at 25 C after trim | 300 samples, tt | 0.002 to 0.447 | mV | | trim-mismatch | extracted core |
| Temperature coefficient after trim | 300 samples, tt, median / worst | 8.77 / 25.16 | ppm/C | | trim-mismatch | extracted core |
| Samples above 10 / 20 ppm/C after trim | 300 samples, tt | 83 / 1 | | | trim-mismatch | extracted core |

The figures come from these runs:

| Run | Command | Notes |
|---|---|---|
| hemcurve | `signoff run signoff/hemcurve.toml` (build/signoff/hemcurve/report.json) | every row of the specification |
| hc_core | `signoff run signoff/hc_core.toml` (build/signoff/hc_core/report.json) | DRC, LVS and extraction of the drawn core, and the ΔVBE row |
| trim-mismatch | `make trim-mismatch` (build/trim-mismatch) | the trim search over 300 fixed-seed mismatch samples at tt |
| model-corners | `signoff sim signoff/hemcurve.toml model --corner slow` and `--corner fast` | the model bench at the corners where no row judges it |

The drawn core (hc_core) covers 42 629 µm² and passes the kit's DRC with no marker. LVS matches 417 devices and
12 ports. The amplifier, mirror, DAC and start-up blocks are not drawn yet.

## Trim procedure

The part is trimmed in two steps at its operating supply. Ties between two codes go to the lower code.

1. At 25 C, every ptat_code is applied and vref is read. The code whose reading is nearest 0.600 V is kept, and
   its reading is noted as V25. comp_code may be at any value in this step, because the knee adds under 0.1 mV at
   25 C (the trim search holds it at 8).
2. At 100 C, with that ptat_code, every comp_code is applied and vref is read. The code whose reading is nearest
   V25 is kept.

One ptat_code step moves the 25 C output by about 0.76 mV (`make ratio-sweep`, schematic, tt). The codes picked at
the three corners (hemcurve run) are:

| Corner | ptat_code | comp_code | Error at 25 C | TC, 0 to 110 C |
|---|---|---|---|---|
| tt | 31 | 4 | 0.22 mV | 7.3 ppm/C |
| slow | 25 | 3 | 0.28 mV | 6.8 ppm/C |
| fast | 36 | 8 | 0.13 mV | 10.6 ppm/C |

Over the 300 mismatch samples at tt (trim-mismatch run) ptat_code ranged from 16 to 44. comp_code ranged over its
whole range, with 28 samples at 0 and 2 at 15. A sample at comp_code 0 keeps the residual slope that the 25 C trim
leaves, because the knee only adds; the one sample above 20 ppm/C (25.2 ppm/C) is such a sample.

## Real-number model

model/hemcurve_ref.sv is a real-number SystemVerilog model for the chip's simulations (Icarus Verilog,
iverilog -g2012):

```
hemcurve_ref #(...) u_ref (.vdd(vdd), .temp_c(temp_c), .ptat_code(ptat_code), .comp_code(comp_code),
                           .vref(vref), .flag(flag));
```

vdd and temp_c are real inputs (V, C), vref a real output (V). The model holds the first-order core (VBE of Q1,
ΔVBE from the kit's nf and tnf with a line and a junction-leakage term, the rppd unit's temperature law and the
resistor and mirror ratios), the PTAT DAC, the knee as the smooth form of max(0, K_QK IP − K_SRC I) scaled by
comp_code, the DC supply step, and the power-up: vref is 0 V below VDD_START (0.833 V), then relaxes to its value
with TAU_START (4.39 µs), both from the startup bench at tt; it does not show the overshoot. An X or Z on a code
bit, temp_c outside 0 to 110 C, or vdd below 0, above 1.32 V or NaN sets flag and makes vref NaN.

Its parameter defaults are the typical corner's. The model bench (benches/model.py) writes each corner's into
hemcurve_ref_params.svh in its run folder, from block runs of that corner with the output held at 0.600 V, and
compares the model at the trimmed codes with the transistors: 0.031 mV at tt (hemcurve run).

## Plots

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.py) from the hemcurve run, its model
bench's knee.csv and the trim-mismatch run; the script prints the folder each one was read from.

![vref against temperature after trim](vref_trimmed.png)

vref from 0 to 110 C at the trimmed codes of each corner (hemcurve run, trim bench, extracted core).

![Knee current against temperature](knee_current.png)

Current of the knee branch from 0 to 110 C at tt, the current that comp_code scales into the output (hemcurve
run, model bench, extracted core). comp_code k passes k/160 of it into vref.

![Start-up on the 1 µs ramp](startup_1u.png)

Start-up from all nodes at 0 V on a 1 µs supply ramp at tt, with the 1% band around the working-state output. vref
peaks at 1.04 V and stays in the band from 20.2 µs after the supply passes 1.08 V (hemcurve run, extracted core).

![Start-up on the 1 ms ramp](startup_1m.png)

Start-up on a 1 ms supply ramp at tt, where the output reaches its band before the supply reaches 1.08 V (hemcurve
run, extracted core).

![Loop gain and phase](loop_gain.png)

Gain and phase of the amplifier loop at the three corners, with the phase margin and unity-gain frequency of each
(hemcurve run, extracted core).

![Supply rejection against frequency](psrr.png)

Supply rejection from 1 Hz to 100 MHz at the three corners (hemcurve run, extracted core).

![Histogram of the trimmed TC](tc_histogram.png)

Box-method TC after the two-step trim over the 300 samples at tt (trim-mismatch run, extracted core).

![The drawn core](hc_core.png)

hc_core as drawn by layout/hc_core.py (`make layout-png`).
