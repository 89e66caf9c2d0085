# hemcurve-ref

hemcurve-ref is an open 0.600 V voltage reference for on-die voltage and thermal monitors, on IHP SG13G2. It runs
from the 1.2 V core rail (1.08 to 1.32 V) over 0 to 110 C and drives a 5 pF monitor input without a buffer.

The core is a current-mode (Banba) reference on npn13G2 transistors and rppd resistors. A folded-cascode amplifier
with an NMOS input pair holds the two diode branches at one voltage through a common-centroid PMOS bank, and the
output is the sum of bank, PTAT-DAC and knee currents in one resistor. A first-order reference bows down at both ends
of the range, so a knee branch adds max(0, PTAT − CTAT) to the output sum above about 50 C at the typical corner, and
from lower temperatures at the fast corner (piecewise-linear curvature compensation); comp_sign turns the knee round,
so that it takes the same current out of the sum. The start-up senses real HBT current, pulls the bank on until it
flows, without overshoot, and then frees the knee branch. Static codes trim the part: ptat_code sets the output to
0.600 V at 25 C, then the signed knee code (comp_sign with comp_code, −15 to +15) from a reading at 100 C.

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
   hc_core ── Q1 (24) ∥ R1a at na; R0 + Q2 (192) ∥ R1b at nb; Qt → pt; Qk + knee mirror ± vref; R3 at vref
   hc_ptat_dac ◄── pt; ptat_code × I_LSB → vref; 19.9 pF to vss  comp_sign, comp_code ┘
                                                                         vref → 5 pF monitor input
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V core rail |
| vss | supply | ground |
| vref | output | 0.600 V after trim, unbuffered, for a 5 pF load |
| ptat_code[5:0] | input | PTAT weight, static, binary; mid code 32 |
| comp_sign | input | knee sign, static: 0 adds the knee current to vref, 1 takes it out |
| comp_code[3:0] | input | knee strength, static, binary; 0 turns the knee off |

## Results

The figures come from `signoff run signoff/hemcurve.toml` in a clean clone of this circuit (CI's run) on the three
corners of the specification: tt (1.2 V, 25 C), slow (ss, 1.08 V, 0 C, wcs passives and HBTs) and fast (ff, 1.32
V, 110 C, bcs). The supply current at slow and fast, which the row holds at tt only, the trim codes and the signed
ripple shifts are from `signoff sim signoff/hemcurve.toml BENCH --corner C` on the same circuit. hc_core is the drawn core, extracted (`make extract`), and the other blocks are
schematics with estimated wire loads. The model row compares model/hemcurve_ref.sv, with parameters from block runs
of the same circuit, against the transistors. The drawn core itself is judged by `signoff run signoff/hc_core.toml`
(DRC, LVS, own rules, unit counts, one row). Rows marked "own" are the project's second-release rows, in
signoff/hemcurve.toml and not in the lock.

| Row | Limit | tt | slow | fast | Bench run, view |
|---|---|---|---|---|---|
| Output after power-up, mid codes (vout_typical, vout_corners) | 0.594 to 0.606 V at tt, 0.58 to 0.62 V | 0.6006 V | 0.6046 V | 0.5967 V | top, extracted core |
| 25 C error after trim (vout_trimmed) | ≤ 1 mV | 0.27 mV | 0.15 mV | 0.29 mV | trim (slow and fast at the corner supply), extracted core |
| Trim codes (ptat_code, signed knee code) | | 31, +1 | 26, −3 | 36, +6 | trim (slow and fast at the corner supply), extracted core |
| Box-method TC after trim, 0 to 110 C (tc_trimmed) | ≤ 20 ppm/C (stretch 10) | 7.18 ppm/C | 5.78 ppm/C | 11.26 ppm/C | trim (slow and fast at the corner supply), extracted core |
| Start-up settling, 1 µs / 1 ms ramp (startup_settle) | ≤ 50 µs | 26.0 / 0 µs | 38.4 / 0 µs | 18.5 / 0 µs | startup, extracted core |
| Restart after the supply is off for 2 / 20 µs, 1 µs return ramp (restart_settle, own) | ≤ 50 µs | 23.6 / 25.9 µs | 35.9 / 38.0 µs | 15.3 / 17.9 µs | restart, extracted core |
| Highest vref after the supply passes 1.08 V, both ramps (startup_peak, own) | ≤ 0.66 V | 0.6007 V | 0.6046 V | 0.6111 V | startup, extracted core |
| Amplifier loop phase margin (amp_phase_margin) | ≥ 55° | 73.2° | 71.1° | 78.9° | stability, extracted core |
| DC supply rejection (psrr_dc) | ≥ 40 dB | 74.2 dB | 74.0 dB | 48.3 dB | psrr, extracted core |
| Smallest supply rejection, 1 Hz to 100 MHz, 5 pF (psrr_min, own) | ≥ 40 dB | 41.9 dB at 178 kHz | 41.8 dB at 178 kHz | 40.8 dB at 100 kHz | psrr, extracted core |
| Shift of the mean output, 50 mV supply sine at 10 / 100 MHz (ripple_shift, own) | ≤ 0.1 mV | −0.023 / −0.029 mV | −0.028 / −0.034 mV | +0.019 / +0.036 mV | ripple, extracted core |
| Supply current at 0 / 25 / 110 C (supply_current) | ≤ 20 µA | 14.07 / 14.18 / 14.53 µA | 12.75 / 12.87 / 13.22 µA | 15.71 / 15.80 / 16.15 µA | supply, extracted core |
| Model against transistors, 0 to 110 C at the trimmed codes (model_agreement) | ≤ 0.3 mV at tt | 0.034 mV | | | model, model against extracted core |

| Mismatch row | Limit | Result | Bench run, view |
|---|---|---|---|
| Untrimmed output, 40 samples, slow, 1.08 V, 0 C (vout_mismatch) | sigma/mean ≤ 0.00666 | 0.00574 (seeds 2 and 3: 0.00459, 0.00596) | mismatch at slow, three draws, extracted core |
| 25 C error after trim, 8 samples, tt (vout_trimmed_mismatch) | ≤ 1 mV | 0.02 to 0.41 mV | trim, extracted core |
| TC after trim, 8 samples, tt (tc_trimmed_mismatch) | ≤ 20 ppm/C | 6.6 to 9.9 ppm/C | trim, extracted core |

| Drawn core (signoff/hc_core.toml) | Result |
|---|---|
| DRC (the kit's deck) and the own rule decks | no marker |
| LVS | 498 devices and 13 ports match |
| Unit counts (`make unit-count`) | every string and group equal to the schematic |
| core_dvbe, ΔVBE/VT of Q1 against Q2 at forced currents (3.19 to 3.28) | 3.226 to 3.258 over the three corners, extracted |
| Layout faults | R0 unit bridged caught by lvs, R1b unit bridged caught by the unit count |

The start-up senses real HBT current and, until it flows, pulls the bank gate through 100 kΩ towards a replica of
the bank's unit device that carries a resistor's current, so the bank comes up near its working current at every
corner. A reset pulse after a fast supply rise clears the charge that a dropout leaves on the DAC's gate, which
would otherwise read as HBT current. At the crossing ss, 1.08 V, 110 C (wcs) the 1 µs ramp settles in 37.2 µs
(startup at ss_hot_low, signoff/crossings.toml, extracted core).

The fast corner misses the stretch row (10 ppm/C), which gates nothing, by 1.3 ppm/C. A part trimmed at its
corner's supply and run at the other two keeps its 25 C output within 0.12 mV from 1.08 to 1.32 V (doc/design_notes.md,
"Operating points across supply"). The rejection curve to 100 MHz, the start-up curves and the trimmed output at
three supplies are in the datasheet; the mismatch runs of the trim search, the supply-ripple probe and every
attempt are in doc/design_notes.md.

![The drawn core](doc/hc_core.png)

![Output after trim at the typical corner](doc/curve_tt.png)

The curve is drawn by `make trim` (scripts/plot_curve.py) from the typical-corner trim run on the schematic core
(ptat_code 31, knee code +1, 7.06 ppm/C, CI's fresh-trim step); the datasheet draws the extracted curves of all three corners.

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
| signoff/crossings.toml | models | the start-up row at three corner crossings where the bench once failed (ss at 1.32 V and 0 C; ss at 1.08 V and 110 C with wcs passives; ss at 1.08 V and 0 C with bcs passives) |

The real-number model runs in Icarus. `make model-test` runs its self-checking testbench and a 0 to 110 C sweep
from a parameter file. The model bench (benches/model.py, bench `model` of signoff/hemcurve.toml) simulates the
blocks at one corner with the output held at 0.600 V (the core's VBE and ΔVBE, the bank's output current, the DAC's
and the knee's full scale, one rppd unit, the supply step), fits the model's parameters to those block figures,
runs the trim search on the transistors, runs the model at the trimmed codes and prints err_mv, the largest
distance between the two curves. Its run folder holds hemcurve_ref_params.svh, parameters.csv, codes.txt,
curves.csv and knee.csv.

.ci/run prints its own wall time as its last line (ci: N s); CI aims at 30 minutes on 8 cores. In a clean clone
of the first release it took 561 s; the second release adds the 100 MHz supply sweep, six ripple transients and a
larger HBT array, and with the restart bench and the fresh-clone trim at three corners a clean clone now takes
1421 s. The last verdicts are SIGNOFF PASS for hemcurve, hc_core and crossings; the stretch row gates
nothing, and its miss at the fast corner stands in signoff/pending. CI ends by printing signoff/pending, which holds
the 'tool:' rows below and that miss.

Other make targets are design runs whose results are kept in doc/design_notes.md and doc/design_review.rst:
`ratio-sweep`, `knee`, `core-bias`, `psrr-probe` (supply ripple on the inner nodes), `crossings` (the shortest
benches at ten corner crossings) and `trim-mismatch`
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
  doc/design_notes.md, on the second-release circuit before the present start-up: median 8.37 ppm/C, worst 12.57 ppm/C, none above 15 ppm/C, 44 of 300 above 10 ppm/C,
  every ptat_code (20 to 41) and knee code (−10 to +10) inside its range.
- Not met, and not rows: the aims of a trimmed TC at or below 5 ppm/C at every corner (7.18, 5.78 and 11.26 ppm/C
  at tt, slow and fast) and of at most 5% of 300 samples above 10 ppm/C (44 of 300, 14.7%). The hot end of every trimmed
  curve rises with the HBTs' junction leakage above about 85 C, which the knee, acting from about 50 C at tt, does not
  follow. The 40-sample trim runs at slow and fast on the second-release circuit have not been run yet.
- The power-down pin, the noise and output-impedance figures, the other four blocks drawn and the macro with its
  LEF are not built yet.
- signoff takes no own rule decks in a configuration of kind analog, so the two decks of rules/ (wide-line spacing
  and LU.b with contacted ties) run in `make own-drc`. signoff's LVS compares merged strings within 1%, so
  `make unit-count` holds every count exactly. signoff's extraction turns HBT self-heating back on, so the benches
  simulate `make extract`'s copy. Each stands in signoff/pending under a 'tool:' row.
- A layout slip that LVS sees (an R0 unit bridged) is caught by lvs, not by vout_typical, because signoff extract
  writes no netlist for a layout that fails LVS.
- signoff/pending lists each open item.
