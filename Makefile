VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
# The locked limits file is included by a configuration and is not one itself.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv fresh-trim netlists gds extract own-drc unit-count layout-png check-netlists test trim trim-mismatch crossings ratio-sweep knee core-bias psrr-probe signoff ci clean model-test datasheet-plots

all: netlists gds

# PYTHON ENVIRONMENT
# Every target that runs Python builds or reuses this one environment, the one that .ci/run uses too.
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/installed

# GENERATED NETLISTS
netlists: venv
	$(PYTHON) scripts/gen_core.py -o spice/hc_core.spice
	$(PYTHON) scripts/gen_ptat_dac.py spice/hc_ptat_dac.spice

# LAYOUT
gds:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hc_core.py

# signoff's extraction turns npn13G2 self-heating back on and ties floating metal through 1e15 ohm, which made every
# op of the trim search fall back to slow gmin stepping. The benches simulate a copy with both changed.
extract: gds venv
	signoff extract signoff/hc_core.toml hc_core
	$(PYTHON) scripts/sim_netlist.py build/extracted/hc_core.spice build/extracted/hc_core_sim.spice

# signoff takes no own rule decks in an analog configuration, so they run here.
own-drc: gds venv
	$(PYTHON) scripts/own_drc.py build/gds/hc_core.gds --top hc_core

# LVS compares merged sizes within 1%, so every string and group is counted exactly here.
unit-count: extract
	$(PYTHON) scripts/unit_count.py --schematic spice/hc_core.spice --extracted build/extracted/hc_core.spice

layout-png: gds venv
	klayout -zz -r scripts/layout_png.py -rd input=build/gds/hc_core.gds -rd output=doc/hc_core.png

check-netlists: netlists
	git diff --exit-code -- spice/hc_core.spice spice/hc_ptat_dac.spice

# OWN TESTS
test: venv
	$(PYTHON) -m pytest -q tests

# MAIN JOB: TRIM SEARCH AND 0 TO 110 C CURVE
trim: venv
	$(PYTHON) benches/trim.py --corner $(CORNER)
	$(PYTHON) scripts/plot_curve.py build/trim/$(CORNER)/curve.csv build/trim/$(CORNER)/curve.png

# The main job from a clean clone of the last commit, with its own environment, as a new user runs it. The clone's
# environment is built once, then the three corners run side by side, and each log is printed once its run ends.
FRESH_CORNERS := tt ss ff

fresh-trim:
	rm -rf build/fresh && git clone -q . build/fresh
	$(MAKE) -C build/fresh venv PYTHON=build/venv/bin/python3
	@status=0; for corner in $(FRESH_CORNERS); do \
	  ( start=$$(date +%s); \
	    $(MAKE) -C build/fresh --no-print-directory trim CORNER=$$corner PYTHON=build/venv/bin/python3 \
	      > build/fresh/build/trim-$$corner.log 2>&1; rc=$$?; \
	    echo "fresh-trim: CORNER=$$corner exit $$rc after $$(( $$(date +%s) - start )) s" >> build/fresh/build/trim-$$corner.log; \
	    exit $$rc ) & \
	  eval "pid_$$corner=$$!"; \
	done; \
	for corner in $(FRESH_CORNERS); do \
	  eval "wait \$$pid_$$corner" || status=1; \
	  echo "== make trim CORNER=$$corner"; cat build/fresh/build/trim-$$corner.log; \
	done; exit $$status

# 300 MISMATCH SAMPLES OF THE TRIM SEARCH, TT (VIEW=--schematic for the schematic core)
trim-mismatch:
	@mkdir -p build
	signoff sim signoff/hemcurve.toml trim --corner tt --samples 300 $(VIEW) --out build/trim-mismatch > build/trim-mismatch.log 2>&1; \
	  status=$$?; cat build/trim-mismatch.log; exit $$status

# SHORTEST BENCHES AT THE CORNER CROSSINGS (OUTSIDE CI)
crossings:
	@mkdir -p build/crossings
	@status=0; for bench in top psrr stability trim startup; do \
	  at=$$( [ $$bench = startup ] && echo "--at ramp=1u,1m" ); \
	  signoff sim benches/crossings.toml $$bench $$at > build/crossings/$$bench.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.log; \
	done; exit $$status

# DESIGN RUNS
ratio-sweep: venv
	$(PYTHON) scripts/ratio_sweep.py --corner $(CORNER)

knee: venv
	$(PYTHON) scripts/knee.py --corner $(CORNER)

core-bias: venv
	$(PYTHON) scripts/core_bias.py --corner ss --temp 110

# Supply ripple on the inner nodes at a few frequencies, extracted core (CORNER=tt, ss or ff)
psrr-probe: extract
	$(PYTHON) scripts/psrr_probe.py --corner $(CORNER)

# REAL-NUMBER MODEL
# Some vvp versions exit 0 after $fatal, so each log must also hold its pass line and no FATAL or ERROR.
MODEL_BUILD := build/model
SWEEP_ARGS := +ptat=32 +comp=8 +vdd=1.2 +out=$(MODEL_BUILD)/sweep.csv

model-test: venv
	@rm -rf $(MODEL_BUILD) && mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $(MODEL_BUILD)/hemcurve_ref_tb.vvp model/hemcurve_ref.sv model/hemcurve_ref_tb.sv
	vvp -n $(MODEL_BUILD)/hemcurve_ref_tb.vvp > $(MODEL_BUILD)/hemcurve_ref_tb.log 2>&1; status=$$?; \
	  cat $(MODEL_BUILD)/hemcurve_ref_tb.log; [ $$status -eq 0 ] \
	  && grep -q '^hemcurve_ref_tb PASS' $(MODEL_BUILD)/hemcurve_ref_tb.log \
	  && ! grep -Eq 'FATAL|ERROR' $(MODEL_BUILD)/hemcurve_ref_tb.log
	iverilog -g2012 -I tests/cases -o $(MODEL_BUILD)/hemcurve_ref_sweep.vvp model/hemcurve_ref_sweep.sv model/hemcurve_ref.sv
	vvp -n $(MODEL_BUILD)/hemcurve_ref_sweep.vvp $(SWEEP_ARGS) > $(MODEL_BUILD)/sweep.log 2>&1; status=$$?; \
	  cat $(MODEL_BUILD)/sweep.log; [ $$status -eq 0 ] \
	  && grep -q '^hemcurve_ref_sweep wrote' $(MODEL_BUILD)/sweep.log \
	  && ! grep -Eq 'FATAL|ERROR' $(MODEL_BUILD)/sweep.log
	$(PYTHON) -c 'import csv, sys; rows = list(csv.reader(open(sys.argv[1]))); \
	  assert rows[0] == ["temp_c", "vref_v"] and len(rows) == 24, "header or row count"; \
	  assert [int(row[0]) for row in rows[1:]] == list(range(0, 111, 5)), "temperatures"; \
	  assert all(0.58 <= float(row[1]) <= 0.62 for row in rows[1:]), "vref outside 0.58 to 0.62 V"; \
	  print("sweep.csv: 23 rows, 0 to 110 C")' $(MODEL_BUILD)/sweep.csv
# A missing parameter file or plusarg, or a garbled code, must stop the sweep.
	! iverilog -g2012 -o $(MODEL_BUILD)/no_params.vvp model/hemcurve_ref_sweep.sv model/hemcurve_ref.sv 2> $(MODEL_BUILD)/no_params.log
	grep -q 'hemcurve_ref_params.svh not found' $(MODEL_BUILD)/no_params.log
	vvp -n $(MODEL_BUILD)/hemcurve_ref_sweep.vvp $(filter-out +out=%,$(SWEEP_ARGS)) | grep -q 'FATAL.*missing +out='
	vvp -n $(MODEL_BUILD)/hemcurve_ref_sweep.vvp $(filter-out +ptat=%,$(SWEEP_ARGS)) +ptat=3x | grep -q 'FATAL.*+ptat=3x'
	vvp -n $(MODEL_BUILD)/hemcurve_ref_sweep.vvp $(filter-out +comp=%,$(SWEEP_ARGS)) +comp=-16 | grep -q 'FATAL.*+comp=-16'

# DATASHEET PLOTS
# DATASHEET_ARGS passes other folders and flags, see scripts/datasheet_plots.py --help.
datasheet-plots: venv
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_ARGS)

# SIGNOFF
signoff: extract
	@mkdir -p build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; rc=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  [ $$rc -eq 0 ] || status=1; \
	done; exit $$status

ci: check-netlists test model-test own-drc unit-count fresh-trim signoff

clean:
	rm -rf build
