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

Every figure below comes from the schematic (kit transistors, rppd strings, estimated wire loads, 5 pF MIM load),
from `signoff run signoff/hemcurve.toml` on the three corners of the specification: tt (1.2 V, 25 C), slow (ss,
1.08 V, 0 C) and fast (ff, 1.32 V, 110 C). The trim rows repeat the search at each corner and sweep 0 to 110 C. No
figure comes from an extracted layout or from the model yet.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output after power-up, mid codes (vout_typical, vout_corners) | 0.594 to 0.606 V at tt, 0.58 to 0.62 V | 0.6027 V | 0.6065 V | 0.5984 V |
| 25 C error after trim (vout_trimmed) | ≤ 1 mV | 0.38 mV | 0.36 mV | 0.26 mV |
| Trim codes (ptat_code, comp_code) | | 28, 3 | 22, 0 | 34, 10 |
| Box-method TC after trim, 0 to 110 C (tc_trimmed) | ≤ 20 ppm/C (stretch 10) | 6.0 ppm/C | 7.8 ppm/C | 9.6 ppm/C |
| Start-up settling, 1 µs / 1 ms ramp (startup_settle) | ≤ 50 µs | 17.7 / 0 µs | 26.3 / 0 µs | 13.5 / 0 µs |
| Amplifier loop phase margin (amp_phase_margin) | ≥ 55° | 67.8° | 65.0° | 74.3° |
| DC supply rejection (psrr_dc) | ≥ 40 dB | 122.7 dB | 64.0 dB | 48.6 dB |
| Supply current at 0 / 25 / 110 C (supply_current) | ≤ 20 µA | 14.15 / 14.26 / 14.60 µA | | |

| Mismatch row | Limit | Result |
|---|---|---|
| Untrimmed output, 40 samples, slow, 1.08 V, 0 C (vout_mismatch) | sigma/mean ≤ 0.00666 | 0.00516 (0.5973 to 0.6138 V) |
| 25 C error after trim, 8 samples, tt (vout_trimmed_mismatch) | ≤ 1 mV | 0.02 to 0.32 mV |
| TC after trim, 8 samples, tt (tc_trimmed_mismatch) | ≤ 20 ppm/C | 5.1 to 10.4 ppm/C |
| Model against transistors (model_agreement) | ≤ 0.3 mV | not built |

The 122.7 dB at tt is a near cancellation of supply paths at that one corner, not a margin. The slow and fast figures
show the real margin, and the fast one (48.6 dB) is the smallest.

![Output after trim at the typical corner](doc/curve_tt.png)

The curve is drawn by `make trim` (scripts/plot_curve.py) from the typical-corner trim run on the schematic.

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

`make ci` checks that the generated netlists match their generators, runs the tests with pytest, draws the core
(`make gds`), runs the project's own rule decks on it (`make own-drc`), extracts it and holds every string and group
to its unit count (`make unit-count`), and runs `signoff run` on every configuration in signoff/:

| Configuration | Kind | Judges |
|---|---|---|
| signoff/hemcurve.toml | models | every row of the specification, with the extracted hc_core and the other blocks as schematics |
| signoff/hc_core.toml | analog | DRC, LVS and extraction of the drawn core, one row on the core alone (core_dvbe), two layout faults |
| signoff/crossings.toml | models | the start-up row at two corner crossings where the bench once failed |

CI_TIME_SENTENCE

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
| Python 3 with the packages in requirements.txt | trim search, measurements, tests, plots |
| make, git | build and CI |

signoff is a tool this project needs. It judges every row of the specification, and its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in signoff/pending, with its
best figure and the reason it is open.

## Not built, and omissions

- The real-number SystemVerilog model, its agreement row, its planted fault and the datasheet are not built yet.
- The 300-sample trim run on the extracted core has not been run (about 20 CPU-hours). A run on the schematic was
  stopped after 79 samples.
- signoff takes no own rule decks in a configuration of kind analog, so the two decks of rules/ (wide-line spacing
  and LU.b with contacted ties) run in `make own-drc`. signoff's LVS compares merged strings within 1%, so
  `make unit-count` holds every count exactly. signoff's extraction turns HBT self-heating back on, so the benches
  simulate `make extract`'s copy. Each stands in signoff/pending under a 'tool:' row.
- A layout slip that LVS sees (an R0 unit bridged) is caught by lvs, not by vout_typical, because signoff extract
  writes no netlist for a layout that fails LVS.
- signoff/pending lists each open item.
