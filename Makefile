PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
# The locked limits file is included by a configuration and is not one itself.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists gds extract own-drc unit-count layout-png check-netlists test trim trim-mismatch crossings ratio-sweep knee core-bias signoff ci clean

all: netlists gds

# GENERATED NETLISTS
netlists:
	$(PYTHON) scripts/gen_core.py -o spice/hc_core.spice
	$(PYTHON) scripts/gen_ptat_dac.py spice/hc_ptat_dac.spice

# LAYOUT
gds:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hc_core.py

# signoff's extraction turns npn13G2 self-heating back on and ties floating metal through 1e15 ohm, which made every
# op of the trim search fall back to slow gmin stepping. The benches simulate a copy with both changed.
extract: gds
	signoff extract signoff/hc_core.toml hc_core
	$(PYTHON) scripts/sim_netlist.py build/extracted/hc_core.spice build/extracted/hc_core_sim.spice

# signoff takes no own rule decks in an analog configuration, so they run here.
own-drc: gds
	$(PYTHON) scripts/own_drc.py build/gds/hc_core.gds --top hc_core

# LVS compares merged sizes within 1%, so every string and group is counted exactly here.
unit-count: extract
	$(PYTHON) scripts/unit_count.py --schematic spice/hc_core.spice --extracted build/extracted/hc_core.spice

layout-png: gds
	klayout -zz -r scripts/layout_png.py -rd input=build/gds/hc_core.gds -rd output=doc/hc_core.png

check-netlists: netlists
	git diff --exit-code -- spice/hc_core.spice spice/hc_ptat_dac.spice

# OWN TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB: TRIM SEARCH AND 0 TO 110 C CURVE
trim:
	$(PYTHON) benches/trim.py --corner $(CORNER)
	$(PYTHON) scripts/plot_curve.py build/trim/$(CORNER)/curve.csv build/trim/$(CORNER)/curve.png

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
ratio-sweep:
	$(PYTHON) scripts/ratio_sweep.py --corner $(CORNER)

knee:
	$(PYTHON) scripts/knee.py --corner $(CORNER)

core-bias:
	$(PYTHON) scripts/core_bias.py --corner ss --temp 110

# SIGNOFF
signoff: extract
	@mkdir -p build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; rc=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  [ $$rc -eq 0 ] || status=1; \
	done; exit $$status

ci: check-netlists test own-drc unit-count signoff

clean:
	rm -rf build
