# hemcurve-ref

hemcurve-ref is an open 0.600 V voltage reference for on-die voltage and thermal monitors, on IHP SG13G2. It runs
from the 1.2 V core rail (1.08 to 1.32 V) over 0 to 110 C and drives a 5 pF monitor input without a buffer.

The core is a current-mode (Banba) reference on npn13G2 transistors and rppd resistors. A folded-cascode amplifier
with an NMOS input pair holds the two diode branches at one voltage through a common-centroid PMOS bank, and the
output is the sum of bank, PTAT-DAC and knee currents in one resistor. A first-order reference bows down at both ends
of the range, so a knee branch adds max(0, PTAT − CTAT) to the output sum above about 50 C (piecewise-linear
curvature compensation). The start-up senses real HBT current, pulls the bank on until it flows, and then frees the
knee branch. Two static codes trim the part: ptat_code sets the output to 0.600 V at 25 C, then comp_code sets the
knee strength from a reading at 100 C.

The datasheet is [doc/datasheet.md](doc/datasheet.md): pins, operating conditions, electrical characteristics over
the corners, the trim procedure and the main curves. model/hemcurve_ref.sv is the real-number SystemVerilog model
for the chip's simulations.

```
                 vdd
                  │
   hc_mirror ─────┼──────────────────────────────┐   PMOS bank on vgp: M1 ×3 → na, M2 → nb, Mo ×2 → vref, Mb → ibias
        ▲ vgp     │                              │
   hc_amp ◄── inp = nb, inn = na, bias from ibias│
        ▲ kick                     khold         │
   hc_startup ◄── pt ─────────────────────┐      │
                                          ▼      ▼
   hc_core ── Q1 (16) ∥ R1a at na; R0 + Q2 (128) ∥ R1b at nb; Qt → pt; Qk + knee mirror → vref; R3 at vref
   hc_ptat_dac ◄── pt; ptat_code × I_LSB → vref                         comp_code ┘
                                                                         vref → 5 pF monitor input
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V core rail |
| vss | supply | ground |
| vref | output | 0.600 V after trim, unbuffered, for a 5 pF load |
| ptat_code[5:0] | input | PTAT weight, static, binary; mid code 32 |
| comp_code[3:0] | input | knee strength, static, binary; 0 turns the knee off |

## Results

The figures come from `signoff run signoff/hemcurve.toml` on the three corners of the specification: tt (1.2 V,
25 C), slow (ss, 1.08 V, 0 C, wcs passives and HBTs) and fast (ff, 1.32 V, 110 C, bcs). In that run hc_core is the
drawn core, extracted (`make extract`), and the other blocks are schematics with estimated wire loads; the view
column says so for each row. The model row compares model/hemcurve_ref.sv, with parameters from block runs of the
same extracted circuit, against the transistors. The drawn core itself is judged by
`signoff run signoff/hc_core.toml` (DRC, LVS, own rules, unit counts, one row).

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| Output after power-up, mid codes (vout_typical, vout_corners) | 0.594 to 0.606 V at tt, 0.58 to 0.62 V | 0.6010 V | 0.6051 V | 0.5966 V | extracted core |
| 25 C error after trim (vout_trimmed) | ≤ 1 mV | 0.22 mV | 0.28 mV | 0.13 mV | extracted core |
| Trim codes (ptat_code, comp_code) | | 31, 4 | 25, 3 | 36, 8 | extracted core |
| Box-method TC after trim, 0 to 110 C (tc_trimmed) | ≤ 20 ppm/C (stretch 10) | 7.3 ppm/C | 6.8 ppm/C | 10.6 ppm/C | extracted core |
| Start-up settling, 1 µs / 1 ms ramp (startup_settle) | ≤ 50 µs | 20.2 / 0 µs | 30.5 / 0 µs | 16.6 / 0 µs | extracted core |
| Amplifier loop phase margin (amp_phase_margin) | ≥ 55° | 66.7° | 63.7° | 73.9° | extracted core |
| DC supply rejection (psrr_dc) | ≥ 40 dB | 97.9 dB | 64.1 dB | 48.9 dB | extracted core |
| Supply current at 0 / 25 / 110 C (supply_current) | ≤ 20 µA | 13.74 / 13.84 / 14.15 µA | | | extracted core |
| Model against transistors, 0 to 110 C at the trimmed codes (model_agreement) | ≤ 0.3 mV at tt | 0.031 mV | (0.075 mV) | (0.102 mV) | model against extracted core |

| Mismatch row | Limit | Result | View |
|---|---|---|---|
| Untrimmed output, 40 samples, slow, 1.08 V, 0 C (vout_mismatch) | sigma/mean ≤ 0.00666 | 0.00642 | extracted core |
| 25 C error after trim, 8 samples, tt (vout_trimmed_mismatch) | ≤ 1 mV | 0.04 to 0.37 mV | extracted core |
| TC after trim, 8 samples, tt (tc_trimmed_mismatch) | ≤ 20 ppm/C | 5.9 to 14.2 ppm/C | extracted core |

The model row binds at tt only; the slow and fast figures in brackets come from
`signoff sim signoff/hemcurve.toml model --corner slow` (and `fast`) and judge nothing.

| Drawn core (signoff/hc_core.toml) | Result |
|---|---|
| DRC (the kit's deck) and the own rule decks | no marker |
| LVS | 417 devices and 12 ports match |
| Unit counts (`make unit-count`) | every string and group equal to the schematic |
| core_dvbe, ΔVBE/VT of Q1 against Q2 at forced currents (3.19 to 3.28) | 3.234 / 3.258 / 3.262 at tt / slow / fast, extracted (signoff run) |
| Layout faults | R0 unit bridged caught by lvs, R1b unit bridged caught by the unit count |

The fast corner misses the stretch row (10 ppm/C), which gates nothing, by 0.6 ppm/C. The 97.9 dB at tt is a near cancellation of supply
paths at that one corner, not a margin; the fast figure (48.9 dB) is the smallest. Longer runs outside CI (300
mismatch samples of the trim search at tt and 40 at slow and fast, all on the extracted core, earlier runs on the
schematic, ten corner crossings) are in doc/design_notes.md.

![The drawn core](doc/hc_core.png)

![Output after trim at the typical corner](doc/curve_tt.png)

The curve is drawn by `make trim` (scripts/plot_curve.py) from the typical-corner trim run on the schematic
(ptat_code 31, comp_code 4, 7.3 ppm/C); the datasheet draws the extracted curves of all three corners.

## Running it

The main job is the two-step trim search at one corner, followed by the 0 to 110 C curve at the chosen codes. It
prints both codes, the 25 C error and the box-method TC, and writes the curve as a PNG:

```
make trim              # typical corner; CORNER=ss or CORNER=ff for the others
```

CI runs this, and it is the project's test command:

```
.ci/run                # or, with the tools already installed: make ci
```

`make ci` checks that the generated netlists match their generators, runs the tests with pytest and the model's
testbench (`make model-test`), draws the core (`make gds`), runs the project's own rule decks on it
(`make own-drc`), extracts it and holds every string and group to its unit count (`make unit-count`), and runs
`signoff run` on every configuration in signoff/:

| Configuration | Kind | Judges |
|---|---|---|
| signoff/hemcurve.toml | models | every row of the specification, with the extracted hc_core and the other blocks as schematics; two circuit faults (an output unit on nb, the PTAT DAC's bit weights reversed) |
| signoff/hc_core.toml | analog | DRC, LVS and extraction of the drawn core, one row on the core alone (core_dvbe), two layout faults |
| signoff/crossings.toml | models | the start-up row at two corner crossings where the bench once failed |

The real-number model runs in Icarus. `make model-test` runs its self-checking testbench and a 0 to 110 C sweep
from a parameter file. The model bench (benches/model.py, bench `model` of signoff/hemcurve.toml) simulates the
blocks at one corner with the output held at 0.600 V (the core's VBE and ΔVBE, the bank's output current, the DAC's
and the knee's full scale, one rppd unit, the supply step), fits the model's parameters to those block figures,
runs the trim search on the transistors, runs the model at the trimmed codes and prints err_mv, the largest
distance between the two curves. Its run folder holds hemcurve_ref_params.svh, parameters.csv, codes.txt,
curves.csv and knee.csv.

In a clean clone on 8 cores the whole of .ci/run took 561 s, within the 30 minutes that CI aims at. Its last
signoff verdicts are SIGNOFF PASS for hemcurve, hc_core and crossings. CI ends by printing signoff/pending, which
holds the 'tool:' rows below and the stretch row's miss at the fast corner.

Other make targets are design runs whose results are kept in doc/design_notes.md and doc/design_review.rst:
`ratio-sweep`, `knee`, `core-bias`, `crossings` (the shortest benches at ten corner crossings) and `trim-mismatch`
(300 mismatch samples of the trim search; `VIEW=--schematic` for the schematic core). `make layout-png` draws
doc/hc_core.png.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under $PDK_ROOT | device models, OSDI libraries, corner files |
| ngspice with OSDI | every simulation |
| KLayout | the core layout from the kit's PCells, the own rule decks, the layout picture |
| Magic and Netgen | extraction and LVS, run by signoff |
| signoff | the project's sign-off: corners, limits, mismatch samples, faults |
| Icarus Verilog (iverilog -g2012, vvp) | the real-number model, its testbench and the model bench |
| Python 3 with the packages in requirements.txt | trim search, model bench, measurements, tests, plots |
| make, git | build and CI |

signoff is a tool this project needs. It judges every row of the specification, and its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending, with its
best figure and the reason it is open.

## Not built, and omissions

- The 300-sample trim run on the extracted core (`make trim-mismatch`, outside CI) is recorded in
  doc/design_notes.md: median 8.8 ppm/C, one sample of 300 above 20 ppm/C (25.2 ppm/C at comp_code 0).
- signoff takes no own rule decks in a configuration of kind analog, so the two decks of rules/ (wide-line spacing
  and LU.b with contacted ties) run in `make own-drc`. signoff's LVS compares merged strings within 1%, so
  `make unit-count` holds every count exactly. signoff's extraction turns HBT self-heating back on, so the benches
  simulate `make extract`'s copy. Each stands in signoff/pending under a 'tool:' row.
- A layout slip that LVS sees (an R0 unit bridged) is caught by lvs, not by vout_typical, because signoff extract
  writes no netlist for a layout that fails LVS.
- signoff/pending lists each open item.
