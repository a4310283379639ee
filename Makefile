# ----------------------------------------------------------------------------
# Makefile  railclamp build, simulation and sign-off
# ----------------------------------------------------------------------------

SHELL         := /bin/bash
PYTHON        ?= python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CONFIG        := signoff/railclamp.toml
BLOCK_CONFIGS  = $(DRAWN:%=signoff/%.toml) signoff/railclamp_macro.toml signoff/function_hv.toml
BENCHES       := idd pulse_1a pulse_vf pulse_powered pulse_hv ontime release second_pulse ramp_fast glitch model ramp_std

.PHONY: all setup netlists layout lef layout-plots rules sim crossings test pytest verilog signoff pending datasheet char set-trip coupling hold leakage profile clean

all: netlists

# ============================================================================
# Python environment
# ============================================================================

# Every script, and every python3 that signoff starts for a bench, runs in the
# project's own environment, so the system Python is left alone.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ============================================================================
# Generated netlists
# ============================================================================

netlists: netlist/clamp_array.spice netlist/clamp_array_devices.spice

netlist/clamp_array.spice: scripts/gen_clamp_array.py layout/bus.txt | setup
	$(PY) scripts/gen_clamp_array.py $@

# the array of the macro's LVS schematic, without bus wiring
netlist/clamp_array_devices.spice: scripts/gen_clamp_array.py layout/bus.txt | setup
	$(PY) scripts/gen_clamp_array.py --devices $@

# ============================================================================
# Layout
# ============================================================================

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(PY)
DRAWN      := clamp_unit detector driver restorer mode_switch
RES_BLOCKS := detector restorer driver
GDS        := $(DRAWN:%=build/layout/%.gds)

layout: $(GDS) $(DRAWN:%=build/merged/%.spice) build/layout/railclamp.gds

# Magic leaves the resistor marker layers out of its GDS, so they are added after.
build/layout/%.gds: layout/%.tcl layout/rows.tcl | setup
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }
	$(if $(filter $*,$(RES_BLOCKS)),$(KLAYOUT_PY) layout/res_layers.py $@)

# The macro reads the blocks' GDS back unchanged, resistor layers included.
build/layout/railclamp.gds: layout/railclamp.tcl layout/bus.txt $(GDS)

# Magic's extraction with the fingers of each transistor joined, for speed
build/merged/%.spice: build/layout/%.gds signoff/%.toml netlist/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PY) scripts/merge_fingers.py build/extracted/$*.spice $@

# LEF abstract of the macro, written by Magic from the macro's GDS
lef: build/lef/railclamp.lef

build/lef/railclamp.lef: build/layout/railclamp.gds layout/lef.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# LU.b and the wide-metal spacing rules, measured by the project itself
rules: $(GDS) build/layout/railclamp.gds
	$(KLAYOUT_PY) layout/rules.py $^

layout-plots: $(DRAWN:%=doc/plots/layout_%.png) doc/plots/layout_railclamp.png

doc/plots/layout_%.png: build/layout/%.gds layout/plot_layout.py | setup
	$(KLAYOUT_PY) layout/plot_layout.py $< $@

# signoff/railclamp.toml is the model configuration, so the macro names its own.
doc/plots/layout_railclamp.png: build/layout/railclamp.gds layout/plot_layout.py | setup
	$(KLAYOUT_PY) layout/plot_layout.py --config signoff/railclamp_macro.toml $< $@

# ============================================================================
# Simulation at tt
# ============================================================================

# One call of signoff sim runs every bench at once, and exits non-zero when a
# bench fails or a row is missed or left without a figure.
sim: setup netlists layout
	@set -o pipefail; signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/sim \
	    2>&1 | grep -v '^Not a sign-off'

# The crossings of the ranges, outside CI; doc/crossings.rst keeps the figures.
CROSSINGS := sf_cold fs_cold fs_hot ff_hot_lv ss_cold_rcmin ss_hot_hv ss_cold_hv

crossings: setup netlists layout
	@set -e; for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $(filter-out pulse_vf,$(BENCHES)) \
	        --corner $$corner --samples 0 --out build/crossings/$$corner | grep -v '^Not a sign-off'; \
	done

# ============================================================================
# Tests and sign-off
# ============================================================================

# The open items are printed whatever the verdict, then the verdict's status is kept.
test: setup netlists layout lef pytest rules verilog
	@status=0; for config in $(BLOCK_CONFIGS) $(CONFIG); do \
	    signoff run $$config || status=1; \
	done; \
	$(PY) scripts/datasheet.py --check build/signoff/railclamp || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: setup
	$(PY) -m pytest -q tests

# The blackbox for a digital top level, elaborated with one clamp in each mode
verilog:
	@mkdir -p build
	iverilog -g2012 -Wall -s railclamp_top -o build/railclamp_top.vvp netlist/railclamp.v tests/cases/railclamp_top.v

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ============================================================================
# Datasheet
# ============================================================================

# Tables and plots of doc/datasheet.rst from the last whole sign-off run
datasheet: setup layout-plots
	$(PY) scripts/datasheet.py build/signoff/railclamp

# ============================================================================
# Device and trip characterisation
# ============================================================================

# signoff sim empties its output folder first, so every corner goes in one
# call, one at a time.
char: setup layout
	signoff sim signoff/char.toml devices -j 1 --out build/char
	$(PY) char/characterise.py gather build/char

# Sweep of the coupling capacitor, each candidate with no boost and the thick
# last pull-up, on the extracted blocks; doc/stretch.rst keeps the figures.
coupling: netlists layout
	signoff sim signoff/char.toml coupling --corner ff_hot_rcmax,ss_hot,ss_cold,sf_hot -j 2 --out build/coupling
	$(PY) char/coupling.py gather build/coupling

# Sweep of the restorer's gate pull-down and of an edge release for it, on
# the extracted blocks; doc/stretch.rst keeps the figures.
hold: netlists layout
	signoff sim signoff/char.toml hold --corner ss_cold,ss_hot,ff_hot_rcmax,sf_hot -j 2 --out build/hold
	$(PY) char/hold.py gather build/hold

# Settled supply current of each block in both modes, on the extracted blocks,
# as an RST table beside the standby budget
leakage: netlists layout
	signoff sim signoff/char.toml leakage --corner ff_hot_rcmax,tt -j 1 --out build/leakage
	$(PY) char/leakage.py gather build/leakage

set-trip: netlists layout
	signoff sim signoff/char.toml set_trip --corner ff_hot,ff_hot_rcmax -j 1 --out build/set_trip
	$(PY) char/set_trip.py gather build/set_trip

# Run time of every simulation and tool run of the last make sim and make test
profile: setup
	$(PY) scripts/cpu_profile.py build/sim build/signoff

clean:
	rm -rf build
