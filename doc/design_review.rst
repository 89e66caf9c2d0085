Design review
=============

The plan of hemcurve-ref was reviewed before any circuit work by reviewers who saw only the requirements and the
plan. They worked concrete cases through it by hand on the kit's model cards and reported the faults they could
show. The table keeps each fault, how the design answers it, and the run that covers it. A second reading of the
plan, a review of the first circuit and a reading of the plan for the drawn core added the cases in the later
sections.

Each run names its view: the schematic (kit transistors, rppd strings and estimated wire loads) or the extracted
hc_core (`make extract`) with the other blocks as schematics.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-1
     - high
     - The first resistor ratios assumed a VBE slope of about −1.9 mV/K. The kit's npn13G2 gives about
       −1.35 mV/K, so zero TC fell near 0.52 V, and a 25 C trim to 0.600 V would have left several hundred ppm/C.
     - A typical-corner sweep came first and set R1b/R0 and (Mo/M2)·R3/R1b (27, 129 and 37 rppd units, two
       output units against one M2 unit), later 28, 132 and 38 units for DR-11, and 27, 129 and 37 again in the
       second release, where the signed knee and the DAC diode centre the trim (DR-19).
     - ``make ratio-sweep`` (tt, comp_code 0): −78.2, +9.5 and +94.4 µV/K at ptat_code 0, 32 and 63, so zero TC
       lies near code 29. Rows vout_typical, vout_corners and tc_trimmed.
   * - DR-2
     - high
     - The kit draws HBT saturation-current mismatch per instance (10% sigma whatever the size), so a single Q1
       instance spreads the untrimmed output over about 2.2% sigma, and a one-unit Qk moves the knee by tens of
       kelvin.
     - Q1 is 16 unit instances and Q2 128, with a 3:1 branch-current ratio for a density ratio of 24. Qt and Qk
       are four instances each. No matched HBT uses m= or Nx above 1. In the second release Q1 is 24 instances,
       Q2 192, Qt and Qk six each (DR-19).
     - Row vout_mismatch (40 samples, slow, 1.08 V, 0 C) and rows vout_trimmed_mismatch and tc_trimmed_mismatch
       (trim search, 8 samples, tt), both in the runs section.
   * - DR-3
     - medium
     - The trimmed-TC budget held only the amplifier offset. The 25 C trim turns every non-PTAT error into slope
       (5.6 ppm/C per mV), so mirror and resistor mismatch at 2 sigma could trim to more than 20 ppm/C.
     - Budgets for each term: input pair 1000 µm² a side, mirror units of 480 µm² at about 0.2 V overdrive, rppd
       units 1 µm wide. The amplifier's load mirror and folding sources are sized so that their referred offset
       stays below the pair's own.
     - Row tc_trimmed_mismatch (8 samples, tt). The 300-sample trim run (``make trim-mismatch``) is a make target
       outside CI and has not been run yet.
   * - DR-4
     - medium
     - The start-up sense transistor and the knee and DAC taps drew base current from na alone, which after the
       25 C trim droops the hot end by about 0.8 mV at the slow corner.
     - No sense HBT. The start-up senses HBT current through a PMOS on the DAC gate pt, and four balance units on
       nb take the same base current as Qt and Qk on na.
     - ``make core-bias`` (ss, 1.08 V, 110 C): Q1 collector 2.082 µA, base current 4.370 nA on na and 4.140 nA
       on nb, an imbalance of 0.230 nA or 110 ppm of Q1's current.
   * - DR-5
     - medium
     - A settling time taken from the vdd pin crossing 1.08 V never finds that crossing at the slow corner (the pin
       stays below it through the source resistance), and on the 1 ms ramp the output settles before the
       crossing, so the figure turns negative.
     - The start time is ramp × 1.08/vdd, from the source's own waveform, and the figure is
       max(0, last exit from the ±1% band − start time). The measurement has its own tests.
     - startup bench, slow corner with a 1 µs ramp: 26.3 µs. Typical corner with a 1 ms ramp: 0 µs. Both finite.
       Row startup_settle.
   * - DR-6
     - medium
     - A planted comp_code bit reversal moves the model at the trimmed codes by at most 0.15 mV, under the 0.3 mV
       limit, so such a fault would pass.
     - The fault that must move the model reverses the ptat_code bit order, which moves the trimmed output by
       far more than 0.3 mV.
     - tests/faults/ptat_bits_reversed.patch (the DAC's bit weights in reverse order), a [[fault]] of
       signoff/hemcurve.toml that must fail model_agreement: the search then picks ptat_code 62 and the model lies
       30.7 mV off at tt (model bench of the patched copy, extracted core).
   * - DR-7
     - medium
     - The specification asks for a script of our own measuring LU.b and the wide-metal spacing rules. The kit's
       deck, as signoff runs it, misses two wide lines beside each other (two 1 µm Metal1 lines 12 µm long at
       0.2 µm give no marker) and takes an uncontacted pSD ring as a substrate tie (DR-15).
     - rules/wide_metal.drc and rules/latchup.drc, with tests on small drawn cases (tests/test_own_drc.py). signoff
       takes no own decks in an analog configuration, so ``make own-drc`` runs them in CI, and a 'tool:' row in
       signoff/pending says so.
     - ``make own-drc`` on build/gds/hc_core.gds: 0 markers in all six rules.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Result
     - Status
   * - Ratio sweep, tt, 0 to 110 C (``make ratio-sweep``)
     - −78.2 / +9.5 / +94.4 µV/K at ptat_code 0 / 32 / 63
     - zero TC inside the code range
   * - hc_core operating point, ss, 1.08 V, 110 C (``make core-bias``)
     - base currents 4.370 nA on na, 4.140 nA on nb
     - imbalance 110 ppm of Q1's current
   * - mismatch, 40 samples, slow, 1.08 V, 0 C (``signoff run signoff/hemcurve.toml``, extracted core)
     - sigma/mean 0.00529
     - met (0.00666, a 3-sigma of 2%)
   * - trim, 40 samples at tt, slow and fast (``signoff sim signoff/hemcurve.toml trim --samples 40 --schematic``)
     - worst 19.0 / 21.5 / 20.9 ppm/C; the binding 8-sample row at tt is met
     - three samples above 20 ppm/C at slow and fast, recorded in doc/design_notes.md
   * - startup, every corner, 1 µs and 1 ms ramps (``signoff run signoff/hemcurve.toml``, extracted core)
     - 20.2 / 30.5 / 16.6 µs on the 1 µs ramp at tt / slow / fast; 0 µs on the 1 ms ramp
     - met (50 µs)
   * - corner crossings (``make crossings``, schematic)
     - ten crossings, table in doc/design_notes.md; two start-up cases mended and kept in signoff/crossings.toml
     - met after the fixes

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-8
     - high
     - Trimmed TC, phase margin, supply rejection and model agreement are binding on extracted transistors, yet the
       plan ran those benches on the schematic only and gave the extracted core nothing but DRC, LVS and one row of
       its own. Unequal emitter straps on Q1 and Q2, or a few pF of wiring on the high-impedance node nb (about
       150 kΩ), would pass on the schematic and fail on silicon.
     - Once hc_core is drawn, the trim, stability, psrr and model benches run on the whole circuit with the
       extracted hc_core in place of its schematic, at every corner and against the same limits.
     - signoff/hemcurve.toml gives hc_core its layout and the extracted netlist of ``make extract``, so every
       bench there simulates the drawn core, the trim search and the model bench included (trim rows and
       model_agreement in the README's results table, view "extracted core").

After the first circuit
-----------------------

A review of the first landed circuit, by reading its netlists and waveforms, and a reading of the plan for the drawn
core added these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-9
     - high
     - The start-up row could pass with the core settled in a wrong state.
     - The settling band is taken around a working-state value, and a value outside 0.5 to 0.7 V fails the
       measurement.
     - tests/test_measure.py (the wrong-state cases of the settle command).
   * - DR-10
     - high
     - The harness's .nodeset reached the first step of the uic start-up transient (vref 0.18 V and na 0.33 V at
       1 ns with the supply at 0 V), so the start-up did not begin from zero. From true zero the 1 ms ramp at the
       slow corner stopped with a time step too small in Q1.
     - The nodeset moved to benches/op_guess.spice, which no transient includes. Gear integration in the
       transient benches, and a step cap of a 2000th of the ramp. The working-state value comes from an op deck of
       its own, with the guess, made from the start-up deck by ``measure.py startup``.
     - startup at every corner and both ramps (startup_settle), and at two crossings (signoff/crossings.toml). The
       first microsecond is in doc/design_notes.md.
   * - DR-11
     - high
     - Trimmed TC over mismatch: a sample with a rising residual slope picks comp_code 0 and keeps it.
     - R3/R1b raised by 0.37% (R0 28, R1a 44, R1b 132, R3 38), so every sample leaves a falling slope for the
       knee, and the knee step doubled (160-finger diode) to reach the falling tail. Three attempts are in
       doc/design_notes.md. The second release replaces the raised ratio by a knee that can also subtract
       (comp_sign) and a re-centred nominal (DR-19).
     - 40-sample trim runs at tt (worst 27.1 ppm/C before, 19.0 ppm/C after) and at slow and fast; row
       tc_trimmed_mismatch.
   * - DR-12
     - medium
     - The knee diode was 1 µm long and its outputs 20 µm, so the mirror ratio moved with process and
       temperature.
     - Diode and outputs are counts of one 1 µm × 4 µm finger, all in parallel. Series stacks of the finger were
       tried first and stalled the cold operating point.
     - ``make knee`` at tt, ss and ff, before and after (doc/design_notes.md).
   * - DR-13
     - high
     - signoff rebuilds each extracted npn13G2 with nx alone, so self-heating returns on every unit.
     - Tried first: the cold op then printed NaN temperature messages, and a trim search at the slow corner had
       not finished after 15 CPU-minutes. The benches simulate ``make extract``'s copy, with selft=0 and the
       floating-metal resistors at 1 GΩ, from tests/test_sim_netlist.py. A 'tool:' row says why.
     - startup and trim at slow on the extracted core (signoff run signoff/hemcurve.toml). The trim search also
       needed the one-net dummies left out and a code-dependent op guess (doc/design_notes.md, design failures).
   * - DR-14
     - medium
     - LVS compares merged sizes within 1%, so one unit more or less of R1b or Q2 passes it.
     - scripts/unit_count.py holds every string and group exactly against the schematic, in CI. The layout faults
       are an R0 unit bridged (caught by lvs) and an R1b unit bridged (inside the 1%, caught by the unit count).
     - ``make unit-count``; the two [[fault]] entries of signoff/hc_core.toml.
   * - DR-15
     - medium
     - The kit's LU.b takes an uncontacted pSD ring as a tie, so an NMOS beside the HBT array passes with no real
       tie.
     - rules/latchup.drc counts only pSD Activ with a Cont under Metal1, and measures every part of each N+
       area. The HBT rings carry contacts to vss.
     - tests/test_own_drc.py (a lone NMOS beside an uncontacted ring is flagged); ``make own-drc``.
   * - DR-16
     - medium
     - The extracted core redraws every fixed-seed mismatch sample.
     - DR-11 was closed on the schematic first, then the trim rows moved to the extracted core, whose 8 tt
       samples give 5.9 to 14.2 ppm/C.
     - tc_trimmed_mismatch in signoff/hemcurve.toml, on the extracted core; the 300-sample run on the extracted
       core (``make trim-mismatch``) in doc/design_notes.md.
   * - DR-17
     - medium
     - Once hc_core drops its wire loads, the routes of na, nb and vgp to the mirror and the amplifier are
       modelled nowhere.
     - hc_mirror carries the route loads of na, nb, vgp and vref, and hc_amp and hc_startup loads on their own
       long nets.
     - amp_phase_margin and startup_settle at every corner.

Second release
--------------

A review of the second-release plan (signed knee, supply rejection to 100 MHz, start-up without overshoot) added
these cases, numbered on from DR-17.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-18
     - high
     - The plan's cure for the dip in supply rejection near 200 kHz, compensation tied to the supply, is already
       there: the bank's gates hold vgp to vdd. Capacitance at vref only scales the output admittance, so 40 dB by
       capacitance alone would take about 36 pF, whose time constant loses the start-up row at slow.
     - The injection was found first (``scripts/psrr_probe.py``, ac on the supply, ripple on the bank's
       gate-source, na, nb, ne, the DAC gate, the amplifier's bias, folding and mirror nodes, at each corner) and
       cured where it enters: na, nb and vref routed over vss, shorter cascodes, a load mirror of a quarter of the
       area with its pole above the dip, then one 19.9 pF cmim at vref (20 pF in all at most).
     - psrr_min at every corner (42.00 / 41.83 / 40.98 dB at tt / slow / fast, extracted core); startup_settle and
       startup_peak with the capacitor; the probe table in doc/design_notes.md.
   * - DR-19
     - medium
     - A sign on the knee helps only the samples whose residual slope rises; the others need the nominal centred
       within 0.1%, which one rppd unit of R3 (2.6%) cannot give, and less offset-like spread.
     - Q1 on 24 HBTs (its IS spread carried about two thirds of the untrimmed variance) with Q2, Qt, Qk and the
       balance units scaled to keep every density; the DAC diode at 96 fingers as the fine knob that puts zero TC
       at code 31.5 and 0.6002 V. Larger bank units and the larger load mirror were tried and lost the start-up
       and supply-rejection rows.
     - ``make ratio-sweep`` (tt); vout_mismatch on three draws (0.00574, 0.00459, 0.00596 against 0.00666);
       ``make trim-mismatch`` (300 samples at tt) and 40-sample trims at slow and fast, in doc/design_notes.md.
   * - DR-20
     - low
     - At fast the knee moves the 25 C output; with comp_sign high the switches' gate current makes the code
       non-monotonic.
     - Datasheet: step 1 holds knee code +8; step 2 reads every code.
     - Trim search, ``benches/trim.py``.
