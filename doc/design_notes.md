# Design notes

These notes keep the design steps of hemcurve-ref that shaped the circuit, each design failure with its cause and
fix, and each recorded attempt at a missed limit. Every figure names the run that made it. Unless a line says
otherwise, figures come from the schematic (kit transistors, rppd strings, cparasitic wire loads) at the typical
corner (tt, 1.2 V). Figures marked extracted come from the drawn hc_core (`make extract`) with the other blocks as
schematics. The tables of the first sections keep the ratios of their time (R0 27, R1b 129, R3 37). The DR-11
section below moved them to R0 28, R1a 44, R1b 132 and R3 38.

## Ratios (DR-1)

The first step was a typical-corner sweep from 0 to 110 C that fixes R1b/R0 and (Mo/M2)·R3/R1b. It ran the core
with the real HBT array and rppd strings, and with a behavioural amplifier and DAC stand-in that were used only for
this sweep (an ideal loop makes the slope a property of the ratios alone). The amplifier and DAC were on
transistors for every later figure.

| R0 / R1b / R3 (rppd units) | slope at ptat_code 0 | at 32 | at 63 | vout at 25 C, code 0 / 32 / 63 |
|---|---|---|---|---|
| 27 / 150 / 43 | +59.9 µV/K | +161.5 µV/K | +259.7 µV/K | 0.617 / 0.645 / 0.673 V |
| 28 / 129 / 37 | −103.6 µV/K | −19.2 µV/K | +62.6 µV/K | 0.5713 / 0.5948 / 0.6177 V |
| 27 / 129 / 37 (kept) | −72.6 µV/K | +14.9 µV/K | +99.6 µV/K | 0.5800 / 0.6044 / 0.6281 V |

In the stand-in loop the kept ratios put zero TC near ptat_code 26.5 at about 0.6002 V, and code 28 gives +4.0 µV/K
(6.6 ppm/C box TC before the knee). One ptat_code step moves the slope by about 2.7 µV/K and the 25 C output by about
0.76 mV. Zero TC lies about five codes below mid code, well inside the range, so we kept these ratios rather than
split a unit.

With the whole circuit on transistors (the amplifier and start-up of the sections below, `make ratio-sweep`,
comp_code 0) the kept ratios give −78.2, +9.5 and +94.4 µV/K at ptat_code 0, 32 and 63, and 0.57834, 0.60265 and
0.62620 V at 25 C. Zero TC lies near ptat_code 29, close to the code that gives 0.600 V at 25 C.

- The first set was far too PTAT. R1b was sized from the plan's first-guess currents, which assumed a steeper VBE
  than the kit's npn13G2 gives. Fix: fewer R1b units (more CTAT current) and fewer R3 units.
- The second set overshot to CTAT. R0 one unit longer lowered the PTAT current by 3.6%. Fix: R0 back to 27 units.

## Knee

`make knee` (tt, 1.2 V, ptat_code 32) compares comp_code 0 with the default comp_code 8, from an operating point
at each temperature, with the PMOS kick of the design failures below.

| Temperature | vout, comp_code 0 | vout, comp_code 8 | Added | Knee diode current | Knee current into vref |
|---|---|---|---|---|---|
| 25 C | 0.602654 V | 0.602664 V | 0.010 mV | 0.97 nA | 0.04 nA |
| 50 C | 0.602858 V | 0.602906 V | 0.048 mV | 6.27 nA | 0.24 nA |
| 80 C | 0.603049 V | 0.603307 V | 0.258 mV | 35.6 nA | 1.30 nA |
| 110 C | 0.603630 V | 0.604308 V | 0.678 mV | 92.3 nA | 3.30 nA |

At 25 C the knee adds 10 µV, about one seventieth of a ptat_code step, so the 25 C trim does not see it. The knee
current grows from about 40 C and doubles every 10 to 12 K, because Qk's PTAT current passes the knee source's
share of the bank current gradually rather than at one temperature.

### Knee mirror of one unit (DR-12)

The first knee mirror had a diode 1 µm long against outputs 20 µm long, so the two sat at different points of their
short-channel behaviour and the mirror ratio moved with process and temperature. The mirror is now built from one
1 µm × 4 µm PMOS finger, with the diode and every output bit a count of that finger in parallel. `make knee` at three
corners gives the current into vref over the knee diode current, divided by its nominal finger ratio:

| Corner | Before (1 µm diode, 20 µm outputs), 50 / 80 / 110 C | After (160-finger diode), 25 / 50 / 80 / 110 C |
|---|---|---|
| tt, 1.2 V | 1.53 / 1.46 / 1.43 | 1.90 / 1.90 / 1.89 / 1.90 |
| ss, 1.08 V, wcs | 1.34 / 1.39 / 1.35 | 2.07 / 1.87 / 1.88 / 1.89 |
| ff, 1.32 V, bcs | 1.70 / 1.62 / 1.57 | 1.90 / 1.90 / 1.91 / 1.96 |

Above 50 C, where the knee carries its current, the ratio now moves by under 4% over temperature and between
corners, against 7% to 17% before. It sits near twice its finger ratio because the outputs see about 0.6 V across
them and the diode only its own gate voltage. The comp_code trim absorbs that.

- **Series stacks stalled the cold op.** The first equal-unit mirror made each output a stack of five fingers in
  series, which saves diode area. Below the knee the stacks carry no current and their inner nodes are held only by
  leakage. The mismatch op at the slow corner failed after gmin and source stepping and the transient fallback,
  where the earlier core converged in 0.7 s. A PMOS dump on each output did not help. A global 1 TΩ shunt (rshunt)
  converged but moved vout by 0.13 mV, and gmin = 1e-10 by 3.4 mV, so neither was kept. Fix: parallel fingers only,
  so every output is one device. The dump PMOS stayed, so an idle bit steers its current to vss.

## Trim and temperature coefficient (tc_trimmed, tc_trimmed_mismatch)

Each attempt is the trim search (`benches/trim.py`, ptat_code for 0.600 V at 25 C, then comp_code from 100 C) and
its 0 to 110 C box-method TC. Mismatch figures are the 8 fixed-seed samples of `signoff sim signoff/hemcurve.toml
trim --corner tt`.

| Attempt | Change | Nominal tt | 8 samples, tt | ss / ff nominal |
|---|---|---|---|---|
| 1 | amplifier of attempt 4 above, NMOS kick | 13.5 ppm/C (ptat 28, comp 0) | 8.9 to 23.1 ppm/C, 2 above 20 | not run |
| 2 | R3 with a short extra piece of 3, 5, 7 or 9 µm | 11.6, 14.1, 15.6, 21.5 ppm/C | not run | not run |
| 3 | PMOS kick, R3 back to 37 units | 6.0 ppm/C (ptat 28, comp 3) | 5.1 to 10.4 ppm/C | 7.8 / 9.6 ppm/C |

- Attempt 2 tilted the trimmed curve down, so that the knee would have a slope to cancel. It made the TC worse,
  because the residue was an upturn above 70 C and not a tilt. The cause was the kick leakage described below.
- With attempt 3 the 8 samples needed ptat_code 24 to 34 and comp_code 0 to 13, and the 25 C error stayed between
  0.02 and 0.32 mV.

### Trim rows on the extracted core

With the fix of the design failure "Dummies and a code-blind guess on the extracted core" the trim bench simulates
the extracted core (`signoff sim signoff/hemcurve.toml trim --corner C`, the nominal and the 8 samples of the
mismatch rows at each corner; wall times with the nine searches side by side: tt 2 min 56 s, slow 5 min 46 s,
fast 6 min 21 s).

| Corner | Codes | 25 C error | TC | 8 samples: 25 C error | 8 samples: TC | 8 samples: codes |
|---|---|---|---|---|---|---|
| tt | 31, 4 | 0.223 mV | 7.26 ppm/C | 0.043 to 0.367 mV | 5.93 to 14.22 ppm/C | ptat 22 to 41, comp 1 to 13 |
| slow | 25, 3 | 0.280 mV | 6.85 ppm/C | 0.031 to 0.335 mV | 5.67 to 12.65 ppm/C | ptat 16 to 34, comp 0 to 15 |
| fast | 36, 8 | 0.127 mV | 10.56 ppm/C | 0.034 to 0.349 mV | 9.25 to 16.13 ppm/C | ptat 26 to 47, comp 6 to 13 |

The nominal codes equal the schematic core's at all three corners, and the nominal TC moves by under 0.2 ppm/C. The
samples differ from the schematic's because the extracted core draws its own mismatch (the schematic's 8 samples at
tt spread from 6.1 to 19.0 ppm/C).

### The tail of the trimmed TC (DR-11)

After the 25 C trim the knee can only add, so a sample whose residual slope is positive picks comp_code 0 and keeps
its slope. Each attempt below is a 40-sample run of the trim search at tt (`signoff sim signoff/hemcurve.toml trim
--corner tt --samples 40 --schematic`, fixed seeds 1 to 40). A change of the resistor counts redraws every sample, so
the attempts do not share samples.

| Attempt | Change | Nominal | Worst | Median | Above 10 / 20 ppm/C | comp_code 0 / 15 |
|---|---|---|---|---|---|---|
| before | knee mirror of equal units, R0 27, R1b 129, R3 37, knee diode 320 fingers | 5.2 ppm/C (ptat 28, comp 2) | 27.1 ppm/C | 6.8 ppm/C | 11 / 2 | 21 / 0 |
| 1 | R0 28, R1a 44, R1b 132, R3 38 (R3/R1b up 0.37%) | 7.8 ppm/C (ptat 31, comp 7) | 23.4 ppm/C | 8.0 ppm/C | 9 / 1 | 5 / 4 |
| 2 | attempt 1 with a 224-finger knee diode (knee step up 1.43 times) | 7.2 ppm/C | 20.8 ppm/C | 8.3 ppm/C | 9 / 1 | 5 / 2 |
| 3 (kept) | attempt 1 with a 160-finger knee diode (knee step doubled) | 7.3 ppm/C (ptat 31, comp 4) | 19.0 ppm/C | 8.3 ppm/C | 12 / 0 | 5 / 1 |

- Before the change, half the samples sat at comp_code 0, so the nominal lay at the lower edge of the knee range. A
  higher R3/R1b puts the zero-TC output about 2.2 mV above 0.600 V, so the 25 C trim picks less PTAT weight and
  every sample leaves a falling slope (about −7.5 µV/K more than before) for the knee to lift. The nominal then
  picks a mid code, at the cost of 2 ppm/C on the nominal curve, because the knee does not act below 40 C.
- With the shift the tail moved to the other end: four samples needed more knee than comp_code 15 gives. A larger
  knee step widens the range at the cost of resolution, which is why attempt 3 has more samples above 10 ppm/C but
  none above 20 ppm/C.
- What remains is set by the spread of the residual slope itself, about ±14 µV/K over 40 samples. The knee acts
  only above about 40 C, so a sample with a large slope keeps it over the cold third of the range. The offset-like
  errors (Mo/M2, amplifier offset, R3/R1b) set that spread. Reducing them needs larger bank units, which lowers the
  bank's loop pole and slows the start-up, and has not been tried.

## Real-number model (model_agreement)

model/hemcurve_ref.sv holds the first-order core, the DAC, the knee, the supply step at DC and the power-up.
benches/model.py takes its parameters from block runs at the bench's corner, never from the trimmed curve: with vref
held at 0.600 V by a source, one dc temperature sweep at codes 0/0 gives VBE and ΔVBE on nb and ne and the bank's
output current, one at ptat_code 63 the DAC's full scale, one at comp_code 15 the knee's, and two ops at 25 C the
supply step; a lone rppd unit gives RU(T). Each attempt is `signoff sim signoff/hemcurve.toml model --corner tt`
(extracted core).

| Attempt | Model | err_mv at tt | Largest fit residuals, as mV at vref |
|---|---|---|---|
| 1 | ΔVBE from nf, tnf and the density plus a line in T; DAC current K_PT IP; hard knee max(0, K_QK IP − K_SRC I) fitted above a quarter of its largest current | 0.506 (at 110 C) | ΔVBE 0.374, knee 0.319 at code 15, DAC 0.154 at code 63 |
| 2 (kept) | ΔVBE and the pt current each gain a junction-leakage term exp(EA/k (1/T25 − 1/T)), EA the best of 0.20 to 1.40 eV (0.65 eV); knee as softplus, KNEE_SOFT ln(1 + exp((K_QK IP − K_SRC I)/KNEE_SOFT)) | 0.031 (at 0 C) | ΔVBE 0.015, knee 0.016, DAC 0.022, output 0.025 |

- Attempt 1 failed on two measured facts. ΔVBE grows faster than any line above 60 C: beyond nf, tnf and the
  density it gains 10 µV at 0 C, 26 µV at 25 C and 403 µV at 110 C, about doubling every 20 C, as a junction
  leakage does. The knee is soft: its branch carries 0.9 nA at 0 C, 3.7 nA at 25 C and 140 nA at 110 C, because its
  source leaves saturation gradually.
- Two knee forms that are zero below their crossing and turn on smoothly above it, x − S(1 − exp(−x/S)) and
  x²/(x + S), left 0.061 and 0.074 mV at comp_code 15 against the softplus's 0.017 mV, and put the crossing at
  20 to 23 C. The softplus was kept, since it follows the circuit, which is not zero below its crossing either. At
  25 C it adds 0.07 mV at comp_code 15, under a tenth of an LSB.
- With attempt 2: slow 0.075 mV (ptat 25, comp 3), fast 0.102 mV (ptat 36, comp 8). The row binds at tt only.
- The planted fault tests/faults/ptat_bits_reversed.patch (the DAC's bit weights in reverse order) leaves the DAC's
  full scale unchanged. The trim search on the transistors then picks ptat_code 62, whose reversed weight is 31,
  and the model at code 62 lies 30.7 mV off (`signoff sim` of the patched copy, model bench, tt, extracted core).
- VDD_START and TAU_START come from the startup bench (`signoff sim signoff/hemcurve.toml startup --corner tt --at
  ramp=1u,1m`, extracted core): on the 1 ms ramp vref passes half its value at a supply of 0.833 V, and on the
  1 µs ramp it settles into 1% in 20.2 µs, ln(100) times TAU_START = 4.39 µs. The model has no overshoot.

## Design failures

- **Operating-point drift.** With ngspice's default tolerances an op at 25 C reached after the 110 C op differed
  by up to 30 µV from one reached from 20 C, enough to show a knee that took current away at 25 C. The trim and
  the design runs set reltol=1e-6 and vntol=1e-9, which changed no trim code and took no longer. In the second
  release reltol went to 1e-5 (section "Operating points across supply").
- **Self-heating stalls.** npn13G2 with its default self-heating node gave NaN temperatures and time-step stalls
  in the 0 C operating points and at zero current during power-up. The devices dissipate a few µW, so we set
  selft=0 on every unit.
- **Degenerate state.** Without the start-up circuit the core sat at zero current: below VBE-on both R1 strings act
  as plain resistors, na equals nb and the amplifier has nothing to correct. The start-up senses HBT current
  through a PMOS on the DAC gate pt and keeps the kick on until Qt conducts.
- **Amplifier polarity.** The first amplifier description had its output falling with nb, which is positive feedback
  around the PMOS bank. The loop needs vgp to rise when nb rises (more nb voltage means too much bank current), so
  inp = nb drives the side of the folded cascode that reaches the output without an inversion.

- **Start-up from the harness's nodeset.** The .nodeset of the bench harness reached the first step of the uic
  start-up transient, so the start-up did not begin at zero. The nodeset now lives in benches/op_guess.spice, which
  only the op benches include. The start-up bench takes its working-state value from an op deck of its own, built by
  `measure.py startup` from the transient deck with the guess added. An op without the guess found no solution at
  ss, 1.32 V, 0 C.
- **Start-up released late at ff, 1.32 V, 0 C.** The leak reference of the start-up carries a few nA at 1.08 V but
  55 nA at ff and 1.32 V, as much as the 16-unit sense. In sample 1 of the 40-sample trim run at the fast corner
  khold sat at 0.48 V at 0 C, the kick leaked 12 nA into vgp, and the output rose 3.9 mV at 0 C (68 ppm/C after
  the trim). Fix: a 32-unit sense. The sample then holds khold at 1.30 V and 0.6004 V at 0 C. A half-strength pull
  (two units in series) also cured it, but slowed the slow-corner start-up from 30 to 42 µs, so it was not kept.
- **Extracted core in the trim search.** signoff's extraction turns npn13G2 self-heating back on and ties 252
  floating metal pieces of the rppd array to ground through 1e15 Ω. The cold op then printed NaN temperature
  messages, and a trim search at the slow corner had not finished after 15 CPU-minutes (65 s on the schematic).
  Every op of the extracted core falls back to gmin stepping: at the slow corner, 25 C, two ops took 36 s at
  1e15 Ω and 4 s at 1 GΩ, and with the trim search's tolerances an op takes 2.4 s at 1 GΩ against 0.7 s on the
  schematic. `make extract` writes a copy with selft=0 and 1 GΩ, and the benches simulate that copy. The 1 GΩ leaves
  vref at 0.6051070 V, and selft=0 moves the slow-corner op from 0.606456 V (signoff's netlist) to 0.606459 V.

- **KLU left dead operating points.** KLU solved the extracted core's ops about three times faster than the
  default solver in a short test, but in whole trim searches it left ops in a dead state (outputs outside 0.5 to
  0.7 V) or stopped in the transient fallback, on the extracted core and on the schematic alike. Fix: the default
  solver, and a fuller working-state guess (benches/op_guess.spice), which took a short run of twelve ops at tt on
  the extracted core from 256 s with one fallback to 73 s with none.

- **Dummies and a code-blind guess on the extracted core.** Even at 1 GΩ the trim search on the extracted core had
  not finished at tt after 12 minutes or at slow after 30, so the rows stayed on the schematic core. Two causes:
  the extraction keeps 75 dummy devices whose terminals all sit on one net (56 npn13G2 on vss, 10 rppd, 9 PMOS),
  whose internal nodes left the Newton matrix singular, so every op went to gmin stepping; and the op guess held
  no levels for the DAC's bit inverters, so each new code started Newton from a wrong logic state. Fix:
  scripts/sim_netlist.py leaves the one-net dummies out (they carry no current and load no node), the guess gives
  the inverters, buffers and cell nodes from the codes and the core nodes from a temperature slope, and the sweep
  from 0 to 110 C is one dc temp sweep that starts each point from the last. A hand run of six ops on the
  extracted core then took 15 to 27 Newton iterations each and 5 s in all, and
  `signoff sim signoff/hemcurve.toml trim --corner tt` (nine searches, extracted core) 2 min 56 s.

- **A failed op read as a dead output.** In the first 300-sample run on the extracted core (`make trim-mismatch`)
  sample 281 stopped: its op at 100 C and comp_code 10 failed Newton, gmin and source stepping, and ngspice's
  transient fallback, which holds the harness's supply at its time-0 value of 0 V, returned vref = 0.33 mV with the
  supply off. The range check of the search rejected it, as it should. Neither a 200 µs fallback (0.60045 V, 75 µV
  from the neighbouring codes' step) nor the ramp started at vdd (1.036 V, mid start-up) gave the operating point.
  Fix: an op outside the working range is tried once more from a guess 5 C warmer (benches/trim.py, op_lines),
  which gave 0.60036 V there; a second failure still stops the run. The sample then trims to ptat_code 37,
  comp_code 5 and 8.63 ppm/C. In the second run, with the retry, no other sample tried an op again and the 299
  other samples printed the same figures as in the first.

## Amplifier loop (amp_phase_margin)

Each attempt below is a stability run (Tian probe at vgp, loop from 10 Hz to 10 MHz) on the whole schematic.

| Attempt | Change | Phase margin tt / slow / fast | Unity gain tt |
|---|---|---|---|
| 1 | first amplifier, load mirror 6 µm × 80 µm | 42.8° at tt (55° needed) | 67.7 kHz |
| 2 | load mirror 2 µm × 20 µm | 69.9° at tt | 83.1 kHz |
| 3 | load mirror 3 µm × 30 µm | 65.5° / 64.2° / 69.2° | 82.7 kHz |
| 4 | attempt 3 with the smaller folding sources of the start-up fix | 67.7° / 65.0° / 74.0° | 83.9 kHz |

- **Mirror pole on the crossover.** The first load mirror put 6.3 pF of gate on a node whose impedance is
  1/gm = 380 kΩ (0.2 µA a side), so its pole-zero pair sat at 66 kHz, right on the unity-gain frequency. The loop
  also has the nb pole (about 150 kΩ) a little above it. Fix: a smaller mirror. At 2 µm × 20 µm the mirror's
  offset, referred to the input through gm_load/gm_in = 0.24, reaches 0.2 mV sigma, the whole offset budget, so we
  kept 3 µm × 30 µm (0.14 mV referred).

## Start-up (startup_settle)

Each attempt is a start-up run from all nodes at zero, with the settling time measured as the startup bench does.

| Attempt | Change | settle_us, 1 µs ramp, tt / slow / fast | 1 ms ramp |
|---|---|---|---|
| 1 | first amplifier | 74.6 µs at tt (50 µs allowed) | 0 at tt |
| 2 | load mirror 3 µm × 30 µm | 55.0 µs at tt | not run |
| 3 | folding sources 9 µm × 28 µm on a 0.5 µA diode leg | 22.6 / 26.2 / 17.2 µs | 0 / 0 / 0 |

- **Dead amplifier after the kick.** The kick pulls vgp to about 0.15 V within a microsecond, so the bank runs at
  full current and the amplifier must slew vgp back up by half a volt. It could not: the folding sources' gate
  node nbp starts at the supply, carries 16 pF of gate and was pulled down by a 0.12 µA sink, so the folding
  sources stayed off for about 25 µs. The same node then gave the output a 20 µs tail while it settled. Fix:
  folding sources of a quarter of the area at the same W/L (the referred offset rises from 0.04 to 0.08 mV sigma),
  with a matching diode on a 0.5 µA leg. The bias node now settles in about 2 µs, and vgp rises at the folding
  current, about 0.5 µA into the 25 pF of the bank gates.
- **Kick leakage bent the hot end.** After the 25 C trim the output was flat within 40 µV from 0 to 60 C and then
  rose by 0.87 mV at 110 C (trim, tt, ptat_code 28, comp_code 0), so the knee, which can only add, had nothing to
  correct. The amplifier's input difference fell from 0.46 mV at 70 C to 0.27 mV at 110 C. The off NMOS kick on vgp
  (0.3 µm × 2 µm, gate at 0 V) leaked a few nA at 110 C, which the amplifier had to supply. With the kick removed
  the input difference stayed at 0.48 mV and the upturn fell to 0.03 mV. A thick-oxide NMOS kick cured the leak but
  turned on so late on the 1 ms ramp that the run stopped with a time step too small in Q1. Fix: a thin-oxide PMOS
  pull-down gated by khold itself. It stops pulling near its threshold, and when off its gate sits about 0.55 V
  above its source. Start-up after the change: 17.7, 26.3 and 13.5 µs (1 µs ramp, tt, slow, fast) and 0 on the
  1 ms ramp.
- **Bank gate current.** The seven bank gates take about 5 nA of tunnelling current at tt (casb carries 5 nA less
  than ncasb at vgp), so the loop settles with 0.42 mV between na and nb. At the fast corner this grows from
  0.67 mV at 0 C to 1.18 mV at 110 C. The part of it that is linear in temperature is removed by the trim.
- **Hot end after the trim.** At tt the trim picks comp_code 3, which makes vout(100 C) equal vout(25 C), but the
  knee current grows faster than linearly, so the output at 110 C ends 0.3 mV above its 25 C value and sets the
  box (6.0 ppm/C, `make trim`). The row is met at every corner. A 100 C target a little below the 25 C reading
  would trade that end against the dip near 80 C. We have not tried it.

### Start-up from zero (DR-10)

The start-up bench now begins with every node at 0 V and no nodeset. The first microseconds of the 1 µs ramp at the
slow corner (`signoff sim signoff/hemcurve.toml startup --corner slow --schematic`):

| Time | Supply pin | na | vgp | vref |
|---|---|---|---|---|
| 1 ns | 0.001 V | 0.000 V | 0.001 V | 0.002 V |
| 0.5 µs | 0.545 V | 0.027 V | 0.540 V | 0.007 V |
| 1 µs | 1.080 V | 0.039 V | 1.039 V | 0.011 V |
| 5 µs | 1.080 V | 0.000 V | 0.844 V | 0.000 V |
| 10 µs | 1.080 V | 0.196 V | 0.597 V | 0.077 V |
| 20 µs | 1.080 V | 0.636 V | 0.509 V | 0.437 V |
| 30 µs | 1.080 V | 0.653 V | 0.485 V | 0.588 V |

The kick pulls vgp down from about 2 µs, the HBTs conduct from about 8 µs, and the output is inside 1% of the
working-state value (0.60511 V, from the reference op) at 30.5 µs.

## Corner crossings

Each block's shortest benches ran once at ten crossings of the specification's ranges beyond its three corners
(`make crossings`, benches/crossings.toml, schematic): top (vout at mid codes), psrr, stability, the trim search
with its sweep (TC, then ptat_code and comp_code), and start-up on the 1 µs and 1 ms ramps. Passives are typical
where the row names none.

| Crossing | vout, mid codes | psrr | Phase margin | TC after trim (codes) | Start-up, 1 µs / 1 ms |
|---|---|---|---|---|---|
| ss, 1.32 V, 0 C, wcs | 0.6050 V | 62.2 dB | 64.8° | 5.3 ppm/C (25, 4) | no op before the fix, then 21.6 µs / 0 |
| ss, 1.08 V, 110 C, wcs | 0.6080 V | 54.0 dB | 73.1° | 6.7 ppm/C (25, 3) | 21.7 µs / 0 |
| ff, 1.08 V, 110 C, bcs | 0.5967 V | 52.3 dB | 74.1° | 12.6 ppm/C (36, 8) | 17.2 µs / 0 |
| ff, 1.32 V, 0 C, bcs | 0.5977 V | 63.7 dB | 65.8° | 10.5 ppm/C (36, 8) | 17.7 µs / 0 |
| sf, 1.08 V, 0 C | 0.6004 V | 66.8 dB | 65.7° | 9.8 ppm/C (32, 7) | 21.3 µs / 0 |
| sf, 1.32 V, 110 C | 0.6006 V | 48.9 dB | 74.4° | 7.7 ppm/C (32, 7) | 18.5 µs / 0 |
| fs, 1.08 V, 0 C | 0.6016 V | 64.4 dB | 64.1° | 8.8 ppm/C (30, 3) | 21.6 µs / 0 |
| fs, 1.32 V, 110 C | 0.6028 V | 47.5 dB | 72.9° | 7.2 ppm/C (30, 4) | 18.0 µs / 0 |
| ff MOS, wcs passives, 1.08 V, 110 C | 0.6054 V | 52.0 dB | 73.2° | 14.6 ppm/C (28, 5) | 20.4 µs / 0 |
| ss MOS, bcs passives, 1.08 V, 0 C | 0.5998 V | 64.6 dB | 65.4° | 8.5 ppm/C (33, 8) | 31.4 µs / stopped, 0 after the fix |

Two crossings failed and were mended, and both stay as rows of signoff/crossings.toml, which CI runs:

- At ss, 1.32 V, 0 C the start-up bench's own op, without a nodeset, found no solution after gmin and source
  stepping and the transient fallback. The reference op now runs as a deck of its own with the working-state guess.
- At ss MOS with bcs passives, 1.08 V, 0 C the 1 ms ramp stopped with a time step too small in Q1 as the core
  turned on, even with gear integration. A step cap of a 2000th of the ramp (0.5 µs) runs it through.

The table was made before the start-up sense grew to 32 units. After it, top, psrr and stability were run again at
every crossing and agree within 0.1 mV, 0.05 dB and 0.01°. The repeated trim runs were spoiled by a solver option
that was tried and dropped (KLU, which left dead operating points), so the trim column is the first run's.

## Mismatch runs of the trim search

Each run is the two-step trim search with the sweep from 0 to 110 C, over fixed-seed mismatch samples. The runs of
the table below are of the schematic (`signoff sim signoff/hemcurve.toml trim --corner C --samples N --schematic`),
made while the trim search on the extracted core was too slow. CI runs the 8-sample rows at every corner on the
extracted core (section "Trim rows on the extracted core").

**300 samples on the extracted core.** `make trim-mismatch` (`signoff sim signoff/hemcurve.toml trim --corner tt
--samples 300`, fixed seeds 1 to 300, about 70 minutes on 8 cores), second run, after the retry of the design
failure "A failed op read as a dead output"; codes counted from each sample's command.log:

| Figure | Result |
|---|---|
| Trimmed TC, worst / median | 25.16 ppm/C (sample 271) / 8.77 ppm/C |
| Samples above 10 / above 20 ppm/C | 83 (27.7%) / 1 (0.3%); 217 at or below 10 ppm/C |
| 25 C error after trim | 0.002 to 0.447 mV |
| ptat_code | 16 to 44, none at 0 or 63 |
| comp_code | 0 to 15, 28 samples at 0 and 2 at 15 |

**40 samples on the extracted core at each corner.** `signoff sim signoff/hemcurve.toml trim --corner C
--samples 40` (fixed seeds 1 to 40, after the retry fix), outside CI; the tt row is samples 1 to 40 of the
300-sample run, whose seeds are the same. Codes counted from each sample's command.log.

| Corner | Worst | Median | Above 10 / 20 ppm/C | 25 C error | ptat_code | comp_code | at comp_code 0 / 15 |
|---|---|---|---|---|---|---|---|
| tt | 14.22 ppm/C | 8.87 ppm/C | 11 / 0 | 300-sample range above | 21 to 43 | 0 to 15 | 2 / 1 |
| slow (ss, 1.08 V) | 19.43 ppm/C | 7.99 ppm/C | 12 / 0 | 0.004 to 0.383 mV | 15 to 36 | 0 to 15 | 9 / 3 |
| fast (ff, 1.32 V) | 16.86 ppm/C | 11.04 ppm/C | 29 / 0 | 0.002 to 0.403 mV | 25 to 49 | 3 to 15 | 0 / 1 |

- The trim ranges cover the pre-trim spread of ptat_code at every corner: no sample sits at 0 or 63. comp_code
  reaches both ends. At slow, three samples picked 15 with their 100 C reading still 0.18 to 0.41 mV below the
  25 C one (each read from the sample's ptat.dat and comp.dat), so a code above 15 would have matched the two
  readings better; they end at 12.6, 12.8 and 10.9 ppm/C, within 20. The fast sample at 15 (16.9 ppm/C) already
  reads 0.08 mV above its 25 C reading there, so 15 was its best code. The samples at 0 (nine at slow, the worst
  19.4 ppm/C) have a rising residual slope, which no knee code can take out, since the knee only adds.

- The one sample above 20 ppm/C, 271, picked comp_code 0 (ptat_code 44): its residual slope after the 25 C trim is
  positive, which the knee, adding only, cannot take out. That is the tail of DR-11, whose three attempts are
  recorded above on the schematic; on the extracted core its tail is one sample in 300. The next worst are
  19.1 ppm/C (comp_code 0), 18.0 ppm/C (comp_code 0) and 17.1 ppm/C (comp_code 15). The specification's row holds
  8 samples (tc_trimmed_mismatch), all of which meet it.
- The two samples at comp_code 15 would have wanted more knee; no sample needs a ptat_code beyond its range.

| Corner | Samples | Worst | Median | Above 10 / 20 ppm/C | ptat_code | comp_code 0 / 15 |
|---|---|---|---|---|---|---|
| tt | 40 | 19.0 ppm/C | 8.3 ppm/C | 12 / 0 | 24 to 45 | 5 / 1 |
| tt (`make trim-mismatch VIEW=--schematic`, stopped) | 79 of 300 | 19.0 ppm/C | 8.4 ppm/C | 21 / 0 | 21 to 45 | 6 / 1 |
| slow (ss, 1.08 V) | 40 | 21.5 ppm/C | 9.2 ppm/C | 17 / 2 | 19 to 38 | 12 / 2 |
| fast (ff, 1.32 V) | 40 | 20.9 ppm/C | 11.0 ppm/C | 26 / 1 | 29 to 51 | 0 / 1 |

- The tt runs were made before the start-up sense grew to 32 units (design failures above), which changes nothing
  at tt, where the leak reference carries a few nA. The slow and fast runs are of the final circuit. Before the
  change the fast run had one sample at 68.4 ppm/C.
- The 300-sample run on the schematic was stopped after 79 samples to free the machine; no sample of those
  exceeded 20 ppm/C. The 300-sample run on the extracted core is above.
- ptat_code never reached an end of its range (19 to 51 of 0 to 63). comp_code did: at slow 12 samples picked 0 and
  2 picked 15, at fast one picked 15. Those samples keep part of their residual slope, and the three above 20 ppm/C
  at slow and fast are among them. The binding mismatch row holds 8 samples at tt, where every sample met it.

## Drawn core

layout/hc_core.py draws hc_core from the kit's PCells (`make gds`), 287 × 160 µm (46 005 µm², `signoff run
signoff/hc_core.toml`, second release):

- **HBT array.** 18 × 17 npn13G2 units (Nx = 1), the 16 × 15 core in a dummy ring (18 × 12 and 16 Q1 units in
  the first release). Q1 sits on a 4 × 6 lattice spread through Q2, no two Q1 units touching, and Qt, Qk and the
  balance units are point-symmetric about the centre. Neighbouring units share their substrate ring, which carries contacts and Metal1 to vss. Each row's
  emitters share one Metal2 rail, so every unit reaches vss the same way.
- **Resistor array.** Three rows of rppd units (1 µm × 20 µm) at 2 µm pitch with dummies at both ends, each string
  spread evenly along every row and mirrored about its centre, every unit with the same head contacts.
- **Knee branch.** The 160 diode fingers and the 15 output fingers share three diffusion rows, bit 3 at the
  quarter points, bit 2 beside the centre, bit 1 at the centre and bit 0 on its own diffusion below it. ksrc,
  khold, the four switches and four dumps sit in a band with a contacted substrate tie.

The top level wires the three parts on Metal4 and Metal5 and labels every port at the cell edge. nb runs lowest in
the channel above the arrays, five tracks from vdd. Extracted wiring: na 114 fF, nb 35 fF (0.4 fF of it to vdd),
vref 16 fF, kn 495 fF, mostly the knee diode's own gates (figures of the earlier layout with R1b 129; the later
counts add a few resistor units).

| Check | Result (`signoff run signoff/hc_core.toml`, `make own-drc`, `make unit-count`) |
|---|---|
| DRC, the kit's deck | no marker |
| LVS | 498 devices and 13 ports match (second release; 417 and 12 in the first) |
| Own rules (wide-line spacing, LU.b with contacted ties) | no marker in six rules |
| Unit counts | R0 27, R1a 43, R1b 129, R3 37, Q1 24, Q2 192, Qt 6, Qk 6, balance 12, all equal to the schematic (second release) |
| core_dvbe (Q1 against Q2, ΔVBE/VT at forced currents) | 3.2262 to 3.2583 over tt, slow and fast (`signoff run signoff/hc_core.toml`, extracted, second release); in the first release 3.2341 / 3.2577 / 3.2618 extracted and 3.2342 / 3.2576 / 3.2618 on the schematic |

### Schematic against extracted core, row by row

Extracted: `signoff run signoff/hemcurve.toml` (make signoff), hc_core from `make extract`. Schematic: the same
benches with `signoff sim signoff/hemcurve.toml BENCH --schematic`. The other blocks are schematics in both. Figures
are tt / slow / fast unless a row says otherwise.

| Row | Schematic core | Extracted core |
|---|---|---|
| vout_typical, vout_corners (V) | 0.60099 / 0.60511 / 0.59659 | 0.60099 / 0.60511 / 0.59659 |
| vout_trimmed (mV) | 0.222 / 0.279 / 0.125 | 0.223 / 0.280 / 0.127 |
| Trim codes | 31, 4 / 25, 3 / 36, 8 | 31, 4 / 25, 3 / 36, 8 |
| tc_trimmed (ppm/C) | 7.25 / 6.75 / 10.55 | 7.26 / 6.85 / 10.56 |
| startup_settle, 1 µs ramp (µs) | 20.1 / 30.5 / 16.6 | 20.2 / 30.5 / 16.6 |
| amp_phase_margin (deg) | 67.3 / 64.4 / 74.2 | 66.7 / 63.7 / 73.9 |
| psrr_dc (dB) | 98.04 / 64.08 / 48.86 | 97.92 / 64.06 / 48.86 |
| supply_current, tt at 0 / 25 / 110 C (µA) | 13.74 / 13.84 / 14.15 | 13.74 / 13.84 / 14.15 |
| model_agreement, tt (mV) | 0.0312 | 0.0313 |
| vout_mismatch, 40 samples at slow (sigma/mean) | 0.00468 | 0.00642 |
| vout_trimmed_mismatch, 8 samples at tt (mV) | 0.038 to 0.285 | 0.043 to 0.367 |
| tc_trimmed_mismatch, 8 samples at tt (ppm/C) | 6.12 to 19.00 | 5.93 to 14.22 |

- The nominal rows move by no more than 0.1 ppm/C, 0.7° of phase margin and 0.12 dB of supply rejection; the
  drawn core's wiring costs a little phase margin and next to nothing at DC.
- The mismatch rows differ because the extracted netlist draws its own samples: its devices are numbered and
  ordered otherwise, so the same seed gives other draws. Leaving the one-net dummies out also redrew them, which
  moved vout_mismatch on the extracted core from 0.00529 to 0.00642, still inside 0.00666.

Layout faults (tests/faults):

- **R0 unit bridged.** A Metal2 stub drawn the whole length of one R0 unit. Simulated on the drawn core without
  the LVS gate (`signoff sim` of the patched copy with signoff's own extraction, tt) it moves vout at mid codes from
  0.6010 to 0.6108 V, outside vout_typical. `signoff extract` refuses a layout that fails LVS, so the netlist that
  the models configuration simulates is never written for it, and the fault is caught by lvs in
  signoff/hc_core.toml.
- **R1b unit bridged.** The same slip on R1b leaves 131 of 132 units, 0.76% short, which LVS passes. It moves vout
  at mid codes by about 4 mV at tt (schematic, one R1b unit removed), inside vout_typical. The unit count catches
  it.
- A Q2 unit left off its strap moves the untrimmed output by about 0.6 mV and the trimmed TC by under 2 ppm/C by
  the plan's estimate, so no row would catch it. It was not planted here.

## Second release: signed knee, re-centred core, supply rejection to 100 MHz, start-up without overshoot

Figures in this section are from the extracted hc_core with the other blocks as schematics, unless a line says
otherwise. Each names its run; `signoff sim signoff/hemcurve.toml BENCH --corner C` is written "BENCH at C".

### Signed knee (comp_sign)

comp_sign = 0 steers the knee current into vref through the thin-oxide PMOS adder, as in the first release.
comp_sign = 1 sends it through a thick-oxide NMOS switch into a diode of four 1 µm × 4 µm hv NMOS fingers, whose
mirror of four equal fingers takes the same current out of vref. An hv NMOS holds the mirror's gate at vss while
the knee adds. The trim search runs over the signed code −15 to +15, smaller magnitude first on a tie, and the rule
is unchanged: the code whose 100 C output lies nearest the 25 C output. The model takes the sign with K_NEG, the
current taken out over the current added at the same code (1.046 at tt, fitted by the model bench at tt).

- **Leaky thin-oxide mirror.** The first NMOS mirror was sg13_lv: with its gate at 0 V it still took 0.5 nA out of
  vref at 25 C. Fix: hv NMOS for every sign device that touches ks or knd.
- **Floating mirror stalled the cold op.** With the knee adding, the mirror's gate floated and the cold op of the
  trim search stalled. Fix: the hold NMOS (Xkndump) on knd, driven from the sign inverter.

### Re-centring (SR-4) and the spread before trim (vout_mismatch)

Every circuit change redraws the fixed-seed samples, so each change below was judged on three draws of the
mismatch bench at slow, 1.08 V, 0 C: signoff's own (seeds 1 to 40, as CI), `--seed 2` and `--seed 3`. The limit is
0.00666; the aim is 10% of margin, 0.0060 at most on each draw.

| Attempt | Change | CI draw | seed 2 | seed 3 | Other rows |
|---|---|---|---|---|---|
| start | second-release amplifier (load mirror 1.5 µm × 15 µm), Q1 16 and Q2 128 | 0.00619 | 0.00522 | not run | psrr_min 42.25 / 42.09 / 41.21 dB |
| 1 | load mirror back to 3 µm × 30 µm | 0.00586 | not run | not run | psrr_min 39.54 / 39.21 / 38.87 dB, all under 40 |
| 2 | bank units 28 µm × 34 µm (twice the area, same W/L) | 0.00602 | 0.00508 | 0.00565 | startup_settle at slow 57.0 µs, over 50 |
| 3 (kept) | Q1 on 24 HBTs, Q2 on 192, Qt and Qk on 6, 12 balance units; DAC diode of 96 fingers | 0.00574 | 0.00459 | 0.00596 | every row met (tables below) |

psrr_min is tt / slow / fast. Attempt 3 without the DAC change gave 0.00551 / 0.00438 / 0.00575.

Before attempt 3 the spread was taken apart on the CI draw by setting the kit's mm_ok = 0 on groups of HBT units in
a scratch copy of the extracted netlist (outside the project, not kept): every HBT matched, 0.00295; Q1 matched,
0.00366; Q2 matched, 0.00551; Qt matched, 0.00648. The kit gives each npn13G2 instance a 10% sigma of IS whatever
its size, so Q1's 16 units carried about two thirds of the variance. The amplifier and the bank, the levers of
attempts 1 and 2, hold about a seventh each.

Attempt 3 keeps both densities (3 bank units on 24, 1 on 192, so 24 as before) and every current ratio: Qt and Qk
keep a quarter of Q1's units, and the balance units match their base load on nb. But Q1's current density falls by
1.5, so VBE falls by VT ln 1.5, 10.5 mV at 25 C. That cost 6.0 mV at mid codes and −22 µV/K of slope (`make
ratio-sweep`, schematic core: −12.5 µV/K at ptat_code 32 against +9.5 before), which put zero TC at code 36.6 and
the mid-code output at 0.5915 V at fast, under vout_typical. The zero-TC voltage itself stayed at 0.600 V. One rppd
unit of R0 moves the slope by about 32 µV/K, too coarse; the DAC's diode is the finer knob: 96 fingers in place of
112 raise the LSB by 17% and bring zero TC back near mid code.

`make ratio-sweep` (tt, comp_code 0, schematic core) after attempt 3:

| ptat_code | Slope, 0 to 110 C | vout at 25 C |
|---|---|---|
| 0 | −100.6 µV/K | 0.57224 V |
| 32 | +1.5 µV/K | 0.60061 V |
| 63 | +100.3 µV/K | 0.62807 V |

Zero TC lies at code 31.5 (3.2 µV/K a code), where the output is 0.6002 V, within the 0.1% of SR-4. The nominal
trimmed curve at tt (trim at tt, ptat_code 31, comp_code 1) stays within 0.15 mV from 0 to 85 C (−0.310 mV at 0 C,
−0.274 mV at 25 C, −0.424 mV at 85 C, against 0.600 V) and then rises 0.45 mV to 110 C, the junction-leakage
upturn of the HBTs that the first release recorded. Before the change every trimmed curve fell 0.3 to 0.6 mV from
0 to 75 C.

### Supply rejection (SR-3, psrr_min)

**Where it enters.** `scripts/psrr_probe.py --corner C` (extracted core, 5 pF load, op at the corner's temperature)
puts 1 V ac on the supply source and prints the ripple on the inner nodes in dB. vsg_bank and vsg_dac are the
gate-source ripple of the bank and of the DAC's sources, which they turn into current; the others are against
ground. The table is of the kept circuit:

| Node | tt 1 kHz | tt 178 kHz | tt 10 MHz | tt 100 MHz | slow 178 kHz | fast 178 kHz |
|---|---|---|---|---|---|---|
| vsg_bank | −59.6 | −48.2 | −48.4 | −50.0 | −46.4 | −48.9 |
| na | −98.3 | −48.0 | −34.1 | −33.8 | −46.1 | −49.2 |
| nb | −75.1 | −33.2 | −27.8 | −27.7 | −31.8 | −34.3 |
| ne | −86.9 | −44.1 | −33.6 | −32.6 | −42.8 | −45.1 |
| vsg_dac | −74.4 | −42.6 | −46.2 | −47.8 | −42.0 | −42.9 |
| ibias | −70.5 | −47.7 | −38.1 | −32.1 | −46.5 | −46.9 |
| folda, foldb | 0.0 | −0.1 | −5.4 | −7.2 | −0.1 | −0.1 |
| mirror | −30.0 | −21.4 | −19.3 | −29.8 | −19.7 | −22.3 |
| vref | −72.8 | −42.0 | −48.7 | −56.9 | −41.8 | −41.4 |

- The folding nodes follow the supply: the folding sources hold a fixed gate-source voltage, so their drains see
  the whole ripple, on both sides alike. What reaches the output is the part that the load mirror does not
  cancel. Above its pole the mirror side lags, which is why a quarter-area mirror (1.5 µm × 15 µm, pole four times
  higher) gave 2.7 dB more at the minimum than 3 µm × 30 µm (attempt 1 above).
- nb carries the most ripple of the core nodes at 178 kHz, where the loop gain has fallen (unity gain near 80 kHz),
  and the bank's gate-source ripple stays 48 dB down: the gates hold vgp to vdd, as SR-3 said.
- Above 1 MHz vref is set by capacitance: about 0.15 pF of drains, switches and routes from the supply against the
  5 pF load and a 19.9 pF cmim to vss in hc_ptat_dac (20 pF in all at most). The 5 pF alone left 32 dB from 1 to
  100 MHz.

Cures, where it enters: the na, nb and vref routes are drawn over a vss shield (their loads in hc_mirror go to vss,
where over the supply they coupled the ripple in), the cascodes are 10 µm × 2 µm (half the drain capacitance on the
mirror node), the input pair has two fingers a side, the load mirror is a quarter of its area, hc_mirror has a vss
port, and the 19.9 pF cmim sits at vref.

| Corner | psrr_dc | psrr_min | at | Run |
|---|---|---|---|---|
| tt | 74.30 dB | 42.00 dB | 178 kHz | psrr at tt |
| slow | 74.03 dB | 41.83 dB | 158 kHz | psrr at slow |
| fast | 48.18 dB | 40.98 dB | 126 kHz | psrr at fast |

Before these changes the minimum was about 25 dB near 200 kHz. The DC figure at fast is the loop gain there; the
phase margin stays 71 to 79° (stability at tt, slow, fast: 73.2°, 71.1°, 78.9°).

### Supply ripple (ripple_shift)

benches/ripple.spice drives a 50 mV sine (amplitude) on the supply pin through the harness's 10 Ω, as a Norton
current source across it, with the 5 pF load, gear integration and 1 ns steps, starting from the working state. It
compares the mean of vref over 22 to 23 µs with the mean over the microsecond before the ripple starts.

Which nodes rectify, at tt (`signoff sim ... ripple --corner tt` of a scratch copy with one capacitor left out):

| Circuit | 10 MHz | 100 MHz |
|---|---|---|
| kept (3 pF cmim on na, 19.9 pF on vref) | +0.0043 mV | +0.0017 mV |
| without the 3 pF on na | −0.111 mV | −0.172 mV |
| without the 19.9 pF on vref | +0.0003 mV | −0.0028 mV |

The shift comes from na: Q1's exponential turns the ripple on na into a lower mean VBE, which the loop carries into
the PTAT current. The probe table puts −34.1 and −33.8 dB of the supply ripple on na at 10 and 100 MHz with the
filter, about 1 mV of the 50 mV; without it −26.7 and −24.8 dB (`scripts/psrr_probe.py --corner tt` of the same
scratch copy), and the mean shift grows as the square of the amplitude. The 3 pF on the amplifier's inn (na), a 44.5 µm square cmim, is the cure; the output capacitor
does not take part (it is there for psrr_min). The first release moved by −0.44 mV at 10 MHz and −0.72 mV at
100 MHz at tt.

| Corner | 10 MHz | 100 MHz | Run |
|---|---|---|---|
| tt | +0.0043 mV | +0.0017 mV | ripple at tt |
| slow | −0.0310 mV | −0.0328 mV | ripple at slow |
| fast | +0.0091 mV | +0.0266 mV | ripple at fast |

The worst, 0.033 mV at slow, leaves a third of the 0.1 mV row.

### Start-up without overshoot (startup_peak)

The kick used to pull vgp towards vss until Qt conducted, so the bank ran at full current and vref overshot to
1.04 V at tt and 1.17 V at fast on the 1 µs ramp. A stack of two PMOS diodes and one NMOS diode between the supply
and khold now holds the kick's gate about 1 V below the supply while it is on, so the kick fades as vgp comes
within a bank threshold of the supply and the bank reaches its working current from below. At 1.08 V and 0 C the
stack needs more than the supply and khold falls to vss, as before. The kick's well sits on vgp, and a thick-oxide
NMOS opens its drain once khold rises, so it leaks nothing out of vgp at ff and 110 C.

| Corner | peak, 1 µs ramp | peak, 1 ms ramp | startup_settle, 1 µs ramp | Run |
|---|---|---|---|---|
| tt | 0.60064 V | 0.60067 V | 33.05 µs | startup at tt |
| slow | 0.60456 V | 0.60459 V | 46.19 µs | startup at slow |
| fast | 0.59674 V | 0.59704 V | 32.93 µs | startup at fast |

The peak is the working value: the output rises monotonically. startup_settle grew from 20 to 33 µs at tt, since
the bank now approaches its current from below and vref carries 25 pF; at slow it sits 3.8 µs inside its limit.

### Operating points across supply

- **Tight tolerances failed at ss, 1.08 V, 0 C.** With reltol = 1e-6 every op of the extracted core at ss,
  1.08 V, 0 C failed Newton, gmin and source stepping from any guess, and the transient fallback returned a dead
  output (`scripts/psrr_probe.py --corner ss`; the 1.2 and 1.32 V trims at slow had not finished in 30 minutes in
  the first try). reltol = 1e-5 converges from the 25 C guess. The path drift of 30 µV seen at reltol = 1e-3 is
  then a few tenths of a µV, far under one LSB (0.88 mV).
- **The cold end of the sweep.** The sweep from 0 to 110 C began at 0 C from the guess; after a code change that op
  fell back to the transient op at some codes (ratio sweep at ptat_code 63 and 32). The curve is now two dc
  sweeps out of the 25 C op, up to 110 C and down to 0 C, each point from the last (trim.sweep_lines); the two must
  agree at 25 C. The ratio sweep uses the same two sweeps; before the change one run of it spent 19 minutes in
  fallbacks at ptat_code 32, after it the three curves take 15 s.
- **Retries.** An op outside the working range is tried again from a guess 5 C warmer and then from the 25 C guess
  (trim.op_lines). The mismatch bench tries 0 C and 100 C guesses and fails a sample that none brings up: before
  that one sample of a 40-sample draw entered the statistic as a dead output of 0 V.

Trim at the corner's process and temperature at each supply (`signoff sim signoff/hemcurve.toml trim --corner C
--samples 0 --at vdd=1.08,1.2,1.32`), every search converged:

| Corner | 1.08 V: codes, TC, 25 C error | 1.2 V | 1.32 V |
|---|---|---|---|
| tt (25 C) | 31, +2; 8.76 ppm/C; 0.332 mV | 31, +1; 6.89 ppm/C; 0.274 mV | 31, +3; 7.53 ppm/C; 0.290 mV |
| slow (ss, 0 C, wcs) | 26, −3; 5.48 ppm/C; 0.148 mV | 26, −3; 6.42 ppm/C; 0.113 mV | 26, −1; 6.22 ppm/C; 0.158 mV |
| fast (ff, 110 C, bcs) | 36, +5; 11.43 ppm/C; 0.148 mV | 36, +5; 11.20 ppm/C; 0.256 mV | 36, +6; 10.93 ppm/C; 0.289 mV |

The specification's supply of each corner is tt 1.2 V, slow 1.08 V and fast 1.32 V. ptat_code does not move with
the supply at any corner, and the knee code by at most two steps.

Fixed codes (each corner's nominal codes at its own supply) swept at the three supplies (`signoff sim
signoff/hemcurve.toml trim --corner C --samples 0 --at vdd=1.08,1.2,1.32 --at ptat=P --at comp=C`):

| Corner, codes | 1.08 V: vref at 0 / 25 / 110 C, spread | 1.2 V | 1.32 V |
|---|---|---|---|
| tt, 31, +1 | 0.59970 / 0.59966 / 0.59996 V, 0.48 mV | 0.59969 / 0.59973 / 0.60003 V, 0.45 mV | 0.59965 / 0.59970 / 0.59973 V, 0.33 mV |
| slow, 26, −3 | 0.59972 / 0.59985 / 0.60008 V, 0.36 mV | 0.59968 / 0.59989 / 0.60011 V, 0.43 mV | 0.59962 / 0.59983 / 0.59977 V, 0.30 mV |
| fast, 36, +6 | 0.60039 / 0.60017 / 0.60090 V, 0.90 mV | 0.60042 / 0.60028 / 0.60106 V, 0.89 mV | 0.60042 / 0.60029 / 0.60085 V, 0.72 mV |

Spread is the highest less the lowest output from 0 to 110 C. The codes are those of the trim at the corner's own
supply, so each row is a part trimmed there and run at the other two supplies: the 25 C output moves by at most
0.12 mV between 1.08 and 1.32 V, and every curve converged at every point. At fast the same part read at 1.08 V
spans 0.90 mV (13.7 ppm/C) against 0.72 mV (10.9 ppm/C) at its own 1.32 V: the hot end rises more at the lower
supply.

### Design failures of the second release

- **Planted faults that no longer applied.** The two circuit faults of signoff/hemcurve.toml are patches against
  spice/hc_mirror.spice and spice/hc_ptat_dac.spice. The vss port of hc_mirror and the DAC's output capacitor and
  96-finger diode moved their context lines, so neither patch applied (`git apply --check`). Fix: both patches
  written again against the current netlists, with the same slip each; `signoff run signoff/hemcurve.toml --only
  faults` then caught both (vout_typical and model_agreement), and CI's faults check passes.
- The tight op tolerance, the cold start of the temperature sweep and the dead mismatch sample are in "Operating
  points across supply"; the attempts on vout_mismatch in "Re-centring".

### Mismatch runs of the trim search, second release

These runs are of the second-release circuit with the clamped kick. The start-up of the next section added devices,
so its fixed-seed samples are drawn anew and none of these runs has been repeated on it.

**300 samples at tt.** `make trim-mismatch` (`signoff sim signoff/hemcurve.toml trim --corner tt --samples 300`,
fixed seeds 1 to 300, extracted core, 2 h 20 min on 8 cores, partly shared with other runs); codes counted from each
sample's command.log:

| Figure | Second release | First release |
|---|---|---|
| Trimmed TC, worst / median | 12.57 ppm/C (sample 249, codes 26, +9) / 8.37 ppm/C | 25.16 / 8.77 ppm/C |
| Samples above 10 / 15 / 20 ppm/C | 44 (14.7%) / 0 / 0 | 83 (27.7%) / not counted / 1 |
| 25 C error after trim | 0.0006 to 0.493 mV | 0.002 to 0.447 mV |
| ptat_code | 20 to 41 | 16 to 44 |
| Knee code | −10 to +10; 92 samples negative, 42 at 0, none at ±15 | 0 to 15; 28 at 0, 2 at 15 |

ptat_code distribution (code: samples): 20:1 21:1 22:1 23:3 24:3 25:8 26:13 27:14 28:21 29:27 30:25 31:35 32:24
33:22 34:33 35:25 36:18 37:15 38:7 39:2 40:1 41:1.

Knee code distribution: −10:1 −9:2 −7:3 −6:4 −5:12 −4:12 −3:15 −2:17 −1:26 0:42 +1:36 +2:23 +3:28 +4:20 +5:24
+6:17 +7:8 +8:3 +9:5 +10:2.

- The aim of none above 15 ppm/C is met; the aim of at most 5% above 10 ppm/C is not (14.7%), nor is 5 ppm/C: no
  sample reaches it, because the nominal curve itself, flat within 0.15 mV to 85 C, rises about 0.45 mV to 110 C
  with the HBTs' junction leakage, which sets the box of nearly every sample (6.9 ppm/C on the nominal). The worst
  five (12.3 to 12.6 ppm/C) sit at knee codes +9, +10 and −10, away from the ends of the range.
- The signed code took the tail away: 92 samples picked a negative code, since their 100 C reading lay above the
  25 C one, the case that left first-release samples at comp_code 0 with up to 25 ppm/C.

**40 samples at slow and fast.** Not run on the second-release circuit yet: each search takes about twice as long at
slow and fast as at tt, and the 300-sample run above took the machine time. The first-release runs are in the
section "Mismatch runs of the trim search".

## Start-up and restarts

Figures in this section come from the extracted hc_core with the other blocks as schematics ("BENCH at C" is
`signoff sim signoff/hemcurve.toml BENCH --corner C`, 1 µs ramp unless a line says otherwise). The crossing ss,
1.08 V, 110 C with wcs passives and HBTs is `ss_hot_low` of signoff/crossings.toml. The restart bench
(benches/restart.spice, row restart_settle) starts the part from all nodes at zero, lets it run to 80 µs, drops the
source to 0 V in 1 µs, holds it there for toff and brings it back on the 1 µs ramp. It measures from the return
through 1.08 V, against the working state of the reference op, and fails a run whose output is not within 1% of
that state when the dropout begins.

### What held the landed start-up back

The landed circuit settled in 46.2 µs at slow, 60.9 µs at ss_hot_low and, after a 2 µs dropout, in 63.1 µs at
slow. Node voltages from the same runs, read out of the transient:

| Run | Time | khold | vgp | na | pt | vref |
|---|---|---|---|---|---|---|
| startup at slow | 1 µs | 0.507 V | 1.033 V | 0.015 V | 1.072 V | 0.003 V |
| | 10 µs | 0.138 V | 0.597 V | 0.137 V | 1.071 V | 0.029 V |
| | 20 µs | 0.121 V | 0.515 V | 0.619 V | 1.043 V | 0.286 V |
| | 30 µs | 0.243 V | 0.483 V | 0.644 V | 0.731 V | 0.491 V |
| startup at ss_hot_low | 10 µs | 0.360 V | 0.694 V | 0.107 V | 1.075 V | 0.029 V |
| | 30 µs | 0.350 V | 0.586 V | 0.421 V | 1.024 V | 0.241 V |
| | 40 µs | 1.046 V | 0.528 V | 0.466 V | 0.787 V | 0.410 V |
| restart at slow, toff 2 µs (back at 84 µs) | 83 µs | 0.004 V | −0.352 V | 0.026 V | −0.355 V | 0.094 V |
| | 84 µs | 1.015 V | 0.693 V | 0.042 V | 0.723 V | 0.091 V |
| | 100 µs | 0.612 V | 0.691 V | 0.031 V | 0.783 V | 0.024 V |
| | 115 µs | 0.145 V | 0.552 V | 0.433 V | 0.803 V | 0.153 V |

Working values: vgp 0.484 V at slow and 0.519 V at ss_hot_low.

- **khold.** The ramp couples khold up to about 0.5 V through the sense's drain junction, and only the leak copy
  (a few nA at 1.08 V) pulls it down, so the kick starts several microseconds late.
- **The kick and its clamp.** The clamp stack of three diodes at the leak current has about −3 mV/K, against a
  working bank gate voltage that moves by about −0.3 mV/K. At slow the stack needs more than the supply and the
  2 µm kick, unclamped but near its threshold, takes 20 µs to bring vgp down. At ss_hot_low the clamp holds khold
  at 0.35 V, so the kick stops near vgp = 0.69 V and the amplifier brings vgp the rest of the way (40 µs).
- **The bank's approach.** Once the kick fades, vgp moves only at the amplifier's 0.5 µA into about 30 pF of bank
  gate, and less while na and nb are still settling.
- **vref.** R3 with 25 pF gives τ = 5.5 µs at slow, so even a bank current that stepped to its working value would
  need about 25 µs to bring vref within 1%.
- **Restart.** During the dropout vgp and pt follow the supply down and stop at about −0.35 V, so they return with
  their gates about 0.36 V below the supply. The sense on pt then reads tens of nA that Qt does not carry, khold
  rises to the supply and the kick stays off until pt creeps up through the DAC's 30 pF (about 20 µs).

### Attempts

startup at slow, tt and fast and at ss_hot_low, 1 µs ramp; restart at slow (toff 2 µs / 20 µs). A peak is given
where it passed 0.61 V.

| Attempt | Change | slow | ss_hot_low | tt | fast | restart at slow |
|---|---|---|---|---|---|---|
| landed | | 46.2 µs | 60.9 µs | 33.1 µs | 32.9 µs | 63.1 / 54.9 µs |
| 1 | reset: pt to the supply and khold to vss for about 1 µs after a fast rise | 40.2 µs | 52.9 µs | 29.2 µs | 30.6 µs | 35.0 / 37.7 µs |
| 2 | clamp NMOS diode 8 µm long | 39.5 µs | 50.5 µs | 27.0 µs | 27.3 µs | |
| 3 | kick 8 µm wide | 12.3 µs | 37.6 µs | 27.0 µs, 0.790 V | 21.1 µs | |
| 4 | 0.5 pF on khold in place of its reset | 18.9 µs | 31.7 µs | 27.8 µs, 0.813 V | 24.2 µs, 0.795 V | 33.0 / 22.1 µs |
| 5 | kick 4 µm | 31.4 µs | 39.4 µs | 22.8 µs, 0.666 V | 17.9 µs | |
| 6 | kick 8 µm, clamp diode 2 µm | 22.6 µs | 35.5 µs | 26.1 µs, 0.745 V | 20.2 µs, 0.660 V | |
| 7 | kick 4 µm, clamp diode 2 µm, 0.2 pF on khold | 38.5 µs | 49.6 µs | 26.3 µs | 26.3 µs | |
| 8 | replica kick, Rrep 660 µm, Rkick straight to vgp | 66.1 µs | 50.3 µs | 41.3 µs | 26.9 µs | |
| 9 | Rrep 370 µm | 34.1 µs | 35.7 µs | 23.9 µs | 19.3 µs, 0.619 V | 30.8 / 33.5 µs |
| 10 | Rkick 50 kΩ | 29.3 µs | 30.1 µs | 13.5 µs | 22.1 µs, 0.673 V | |
| 11 | Rrep 370 µm, a switch between vgp and Rkick | 41.4 µs | 38.0 µs | 28.0 µs | 19.0 µs, 0.617 V | |
| 12 | Rrep 300 µm | 36.5 µs | | 18.1 µs | 23.6 µs, 0.696 V | |
| 13 | Rrep 350 µm | 40.0 µs | 37.0 µs | 26.7 µs | 20.9 µs, 0.637 V | |
| 14 | Rrep 360 µm, the switch's well on kick_r | 40.7 µs | 37.5 µs | 27.3 µs | 20.4 µs, 0.629 V | 37.8 / 40.2 µs |
| 15 | rppd in place of rhigh for Rkick and the reset's resistor, wire loads on the new nodes | 37.9 µs | 36.7 µs | 25.6 µs | 18.9 µs, 0.613 V | 35.5 / 37.5 µs |
| 16 | Mtie (0.5 µm × 1 µm) holds the kick's nodes at vss once khold is high, switch well back on vgp | 37.9 µs | 36.8 µs | 25.6 µs | 21.5 µs, 0.635 V | 35.5 / 37.5 µs |
| 17 | Mtie 0.15 µm × 10 µm, switch 2 µm wide (kept) | 38.4 µs | 37.2 µs | 26.0 µs | 18.5 µs, 0.611 V | 35.9 / 38.0 µs |

- The clamped kick (attempts 2 to 7) could not be tuned: a kick strong enough for ss_hot_low overshot at tt, because
  the clamp tracks neither the bank's threshold nor its temperature. With the khold reset in place, the reset also
  overrode the clamp for a microsecond and let the wide kick pull vgp below its working value at tt.
- The replica kick (attempt 8 on) pulls vgp through Rkick towards a node where four bank units at the bank's W/L
  carry the current of an rppd resistor, so the bank comes up near its working current at every corner. The
  replica's current follows the supply (about ±20% over 1.08 to 1.32 V), and Rkick leaves the amplifier 50 mV of
  authority once the HBTs conduct. Rrep trades slow against the overshoot at fast, which rules Rkick below 100 kΩ
  out (attempt 10).
- **Supply rejection lost through the replica.** With Rkick wired straight to vgp (attempt 9), the replica's
  capacitance to ground hung on vgp and psrr_min at fast fell from 41.0 to 38.9 dB (psrr at fast). A thin-oxide
  switch between vgp and Rkick, opened by khold, isolates it: 41.96 / 41.80 / 41.26 dB at tt, slow and fast.
- **Forward-biased well.** Once khold opens the switch, kick_r floats up to about 1.05 V at fast while vgp sits at
  0.84 V, so a well on vgp would forward-bias the switch's drain junction into vgp. The well sits on kick_r.
- **Working-state op.** The new nodes had no guess, and the reference op at the crossings ss_cold_high and
  ss_bcs_cold_low fell back to the transient op and a dead output (the start-up post failed there). Once khold is
  high the kick's nodes carry no current and float about 0.15 V below the supply; guessed at the bank's gate
  voltage they still stopped Newton at tt (a lone op of the trim deck fell back to the transient op, 31 s, dead
  output). Guesses at the supply less 0.15 V converge in 1.5 s.
- **Floating kick nodes stopped the temperature sweeps.** With the switches open, g, kick_r and Rrep float on
  junction leakage. A lone op converged, but the trim search's dc temperature sweep at tt on the schematic core
  fell back to the transient op at its first point and then stopped with a time step too small (`make trim` at the
  trim's tt codes, 31 and +1). Mtie, a weak NMOS on khold, now holds those nodes at vss, and the same sweep runs
  through at tt, ss and ff. A wide Mtie pulled vgp down through the half-open switch while khold rose and lifted
  the fast peak from 0.613 to 0.635 V (attempt 16), so it is 0.15 µm × 10 µm.
- **The switch's well on vgp leaks at the hot end.** With kick_r at vss the switch's well must sit on vgp. Its
  junction to the substrate leaks at 110 C: against the landed circuit at the same codes (trim bench at codes 31,
  +1, tt, schematic), a 6 µm switch raised vref at 110 C by 74 µV (6.77 to 7.74 ppm/C), a 2 µm switch by 22 µV
  (7.06 ppm/C). The switch is 2 µm wide; its width barely moved the start-up at slow. The DAC's reset switch on pt
  was checked the same way and moves nothing.
- **rhigh and Newton.** With the reset's 0.5 MΩ in rhigh, the same op failed Newton, gmin and source stepping from
  the guess, where the landed circuit converged in 1.7 s. The same resistor in rppd converged. Both resistors of
  the block are rppd.

Remaining restart and start-up times are set by vref's own settling (τ = 5.5 µs at slow) once the core's nodes have
settled, at about 12 to 15 µs.

Rows on the kept circuit (attempt 17, startup and restart at tt, slow and fast, startup at ss_hot_low):

| Row | tt | slow | fast | ss_hot_low |
|---|---|---|---|---|
| startup_settle, 1 µs ramp | 26.0 µs | 38.4 µs | 18.5 µs | 37.2 µs |
| startup_peak, 1 µs ramp | 0.6006 V | 0.6046 V | 0.6111 V | 0.6084 V |
| restart_settle, 2 / 20 µs off | 23.6 / 25.9 µs | 35.9 / 38.0 µs | 15.3 / 17.9 µs | |
| psrr_min | 41.9 dB | 41.8 dB | 40.8 dB | |

psrr_min at fast fell from 41.0 to 40.8 dB with the switch's well on vgp (psrr at the three corners). The model's
start-up constants follow the kept circuit at tt: the output passes half its value at a supply of 0.756 V on the
1 ms ramp and settles in 25.95 µs on the 1 µs ramp (startup at tt, both ramps). CI's run of the kept circuit in a
clean clone gave the same figures for every start-up, restart and psrr row above.

### Operating points at every corner

`make trim` now runs through at tt, ss and ff, and no sample of the mismatch bench reaches ngspice's transient
fallback. Both failures came from the operating-point guess (benches/op_guess.spice), which had been taken at tt
and 25 C with slopes in temperature only. Its nodes are now fits to dc temperature sweeps of the schematic from 0 to
110 C at 1.08, 1.2 and 1.32 V and at all three corners, with a process term (guess_process: 0 at tt, −1 at ss, 1
at ff). The trim search reads the MOS corner from its model header, and the mismatch bench from the kit's
thin-oxide scale (sg13g2_lv_pmos_toxo: 1.04 at ss, 0.96 at ff).

We counted the trim-search ops that converge by Newton alone from each guess: single ops of the schematic top
with gmin and source stepping and the fallback switched off (`optran 1 0 0 0 10u 0`), from a scratch script
outside the project, for the 64 PTAT codes at 25 C and the 31 knee codes at 100 C at tt 1.2 V, ss 1.08 V and ff
1.32 V.

| Guess | Converged by Newton alone | Failed |
|---|---|---|
| tt and 25 C | 177 of 285 | every 100 C op at tt and ff, 29 of 31 at ss; at ss ptat_code 47 to 63 at 25 C |
| fitted, with the clamp nodes | 285 of 285 | none |
| fitted, replica-kick start-up | 270 of 285 | at ss the knee codes −15 to −1 at 100 C |

- **make trim CORNER=ss stopped at ptat_code 51.** At ss, 1.08 V and 25 C, Newton failed from the guess, dynamic
  gmin stepping met a singular matrix at xref.xcore.r1b_52, true gmin and source stepping failed, and the transient
  fallback stopped with a time step too small in Q1 after 4 min 45 s on that op alone. v(vref) was then missing and
  the search ended on `RHS "v(vref)" invalid`. Cause: at ss the guess missed the DAC cell nodes by 80 to 100 mV
  (0.654 V against 0.73 V), pt by 45 mV, vgp by 40 mV and the amplifier's cascode and tail nodes by 30 to 40 mV.
  Correcting any one group of these let Newton converge at code 51. The 100 C guess also missed the knee's off
  switches by up to 110 mV, and with comp_sign 1 it put ks and the on switches at 0.3 and 0.6 V where they sit near
  0.37 V. Fix: the fitted guess.
- **Start-up clamp nodes.** With khold high the two clamp diodes of hc_startup carry no current and sit at the
  supply. Left at 0 V they stopped Newton at ss and 100 C, and at ss, 1.08 V and 0 C, although every other node
  started from the fitted guess. Fix: both were guessed at vdd. The replica-kick start-up now in
  spice/hc_startup.spice has no clamp, and op_guess.spice guesses its own nodes instead.
- **A nodeset on a missing node.** A .nodeset whose value is an expression fails with ".nodeset syntax error" when
  the netlist lacks the node, where a plain number only draws a warning. The test stand-ins of
  tests/cases/stand_in_models.spice therefore carry the guessed start-up nodes too, and every node named by
  op_guess.spice must exist in every netlist that includes it.
- **npn13G2 above about 103 C.** One diode-connected npn13G2 (1 µA, also 100 nA and 10 µA, tt) converges by Newton in
  17 iterations at 100 C and not within the iteration limit from 104 C up, but converges from a nodeset near its
  solution. With the wcs HBT card it needs 41 iterations at 100 C and 17 at 103 C. The whole circuit at tt and 110 C did not converge by Newton even with all 1023 nodes set to the op
  that gmin stepping found. Ops at 110 C and the 100 C ops of mismatch samples therefore still go through dynamic
  gmin stepping, which converged in every run below.
- **Mismatch samples 2, 31 and 37.** `signoff sim signoff/hemcurve.toml mismatch --corner slow --samples 40`
  (seeds 1 to 40, extracted core, slow, 1.08 V, 0 C): the bench took its first op from the 25 C tt guess, so na and
  nb started 39 mV low, the DAC cells about 100 mV low and vgp and pt 40 mV off. Newton failed in 37 samples. In 34
  dynamic gmin stepping converged; in samples 2, 31 and 37 gmin stepping met singular matrices at rppd string nodes
  of the extracted R1a and R1b, source stepping failed, and the transient fallback returned a dead output
  (0.047 V). The retry from the 0 C guess then converged by gmin stepping, so no fallback value entered the landed
  statistic, but each of these logs carries the fallback. Fix: the bench guesses at the deck's own temperature
  (`$temp`) and corner, and switches the fallback off (`optran 1 1 1 0 10u 0`), so that an op that fails voids the
  run. The retries from other guesses stay for a converged dead state.
- **Ripple bench.** ripple.spice starts its transient from an op at the default tolerance, and the output then
  drifts by tens of µV while the bench compares the mean before the ripple with the mean 20 µs later. With the
  ripple amplitude set to 0 (`--at ripple=0 --at fripple=10meg`, tt) it reads +0.030 mV from the old guess and
  +0.008 mV from the new one. The rectified part, the difference, is −0.026 mV with either guess. Not changed here.

Runs after the change, on the landed start-up with the clamp (schematic core unless the row says otherwise):

| Run | tt | slow (ss) | fast (ff) |
|---|---|---|---|
| `make trim CORNER=C`: codes, 25 C error, TC | 31, +1; 0.274 mV; 6.772 ppm/C | 26, −3; 0.148 mV; 5.643 ppm/C | 36, +6; 0.287 mV; 10.915 ppm/C |
| Same, wall time, before / after | 90 s / 47 s | stopped after 483 s / 49 s | 104 s / 44 s |
| `make fresh-trim`, three corners side by side | 38 s | 38 s | 38 s |
| `signoff sim ... trim --corner C --schematic`, 8 samples: 25 C error, TC | not run | 0.042 to 0.431 mV, 5.77 to 12.47 ppm/C | 0.064 to 0.389 mV, 7.63 to 11.13 ppm/C |
| `signoff sim ... trim --corner C --samples 0`, extracted core | 31, +1; 0.274 mV; 6.892 ppm/C | 26, −3; 0.148 mV; 5.484 ppm/C | 36, +6; 0.289 mV; 10.925 ppm/C |

Every op of the nominal searches (97 a corner, both views) converged by Newton alone, with no gmin stepping and
no retry. Each of the 16 mismatch samples of the two signoff trim runs went through gmin stepping at each of its
31 ops at 100 C, with no fallback and no retry. `make fresh-trim` took 48.5 s, the clone's environment included.
The other benches that include the guess (stability, psrr and startup at the three corners, the model bench at tt
with 0.0347 mV) agree with the README's rounded figures. The frequency of the smallest rejection at slow and fast
is 178 and 100 kHz here and from the landed guess, against 158 and 126 kHz in the landed README. ripple_shift moved as explained above: −0.018 /
−0.020 mV at tt and +0.018 / +0.036 mV at fast, where the landed README had +0.004 / +0.002 and +0.009 / +0.027 mV, and
slow is unchanged. `signoff run
signoff/hemcurve.toml --only spec` then passed all 15 rows (vout_mismatch 0.005736, ripple_shift 0.0357 mV), and
none of its logs mentions a transient op.

With the replica-kick start-up, Newton alone still converges at every trim op but the negative knee codes at ss
and 100 C, which go through gmin stepping. `make trim` ran through at the three corners: 31, +1, 0.275 mV,
7.062 ppm/C at tt (38 s); 26, −3, 0.148 mV, 5.943 ppm/C at ss (81 s, 15 ops by gmin stepping); 36, +6, 0.288 mV,
11.245 ppm/C at ff (41 s). No op needed the fallback or a retry. The mismatch bench gave 0.005736 again, with
every sample by Newton on its first op.

| Mismatch bench, 40 samples at slow | Landed | Now |
|---|---|---|
| Samples whose first op failed Newton | 37 (3 of them to the transient fallback) | 0 |
| Logs that mention a transient op, gmin or source stepping | 37 | 0 |
| vout_mismatch, sigma/mean | 0.005736 | 0.005736 |
| Wall time | 593 s on one core | 58 s on one core |

Each sample's output moved by at most 1 µV between the two runs.
