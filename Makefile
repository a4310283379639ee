# ----------------------------------------------------------------------------
# Makefile  railclamp build, simulation and sign-off
# ----------------------------------------------------------------------------

PYTHON        ?= python3
CONFIG        := signoff/railclamp.toml
BLOCK_CONFIGS  = $(DRAWN:%=signoff/%.toml)
BENCHES       := idd pulse_1a pulse_vf pulse_powered ontime release second_pulse ramp_fast glitch model ramp_std

.PHONY: all setup netlists layout layout-plots rules sim crossings test pytest signoff pending datasheet char set-trip turn-on clean

all: netlists

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ============================================================================
# Generated netlists
# ============================================================================

netlists: netlist/clamp_array.spice

netlist/clamp_array.spice: scripts/gen_clamp_array.py
	$(PYTHON) scripts/gen_clamp_array.py $@

# ============================================================================
# Layout
# ============================================================================

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))
DRAWN      := clamp_unit detector driver restorer mode_switch
RES_BLOCKS := detector restorer driver
GDS        := $(DRAWN:%=build/layout/%.gds)

layout: $(GDS) $(DRAWN:%=build/merged/%.spice)

# Magic leaves the resistor marker layers out of its GDS, so they are added after.
build/layout/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }
	$(if $(filter $*,$(RES_BLOCKS)),$(KLAYOUT_PY) layout/res_layers.py $@)

# Magic's extraction with the fingers of each transistor joined, for speed
build/merged/%.spice: build/layout/%.gds signoff/%.toml netlist/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# LU.b and the wide-metal spacing rules, measured by the project itself
rules: $(GDS)
	$(KLAYOUT_PY) layout/rules.py $^

layout-plots: $(DRAWN:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< $@

# ============================================================================
# Simulation at tt
# ============================================================================

# Every bench runs, and the target fails if any of them failed or missed a row.
sim: setup netlists layout
	@mkdir -p build/sim; status=0; for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench \
	        > build/sim/$$bench.log 2>&1 || status=1; \
	    grep -v '^Not a sign-off' build/sim/$$bench.log; \
	done; exit $$status

# The crossings of the ranges, outside CI; doc/crossings.rst keeps the figures.
CROSSINGS := sf_cold fs_cold fs_hot ff_hot_lv ss_cold_rcmin

crossings: setup netlists layout
	@set -e; for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $(filter-out pulse_vf,$(BENCHES)) \
	        --corner $$corner --samples 0 --out build/crossings/$$corner | grep -v '^Not a sign-off'; \
	done

# ============================================================================
# Tests and sign-off
# ============================================================================

# The open items are printed whatever the verdict, then the verdict's status is kept.
test: setup netlists layout pytest rules
	@status=0; for config in $(BLOCK_CONFIGS) $(CONFIG); do \
	    signoff run $$config || status=1; \
	done; \
	$(PYTHON) scripts/datasheet.py --check build/signoff/railclamp || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ============================================================================
# Datasheet
# ============================================================================

# Tables and plots of doc/datasheet.rst from the last whole sign-off run
datasheet: layout-plots
	$(PYTHON) scripts/datasheet.py build/signoff/railclamp

# ============================================================================
# Device and trip characterisation
# ============================================================================

# signoff sim empties its output folder first, so every corner goes in one
# call, one at a time.
char: layout
	signoff sim signoff/char.toml devices -j 1 --out build/char
	$(PYTHON) char/characterise.py gather build/char

# Leakage and peak VDD of each turn-on path of the array gate, on the
# extracted blocks; doc/stretch.rst keeps the figures.
turn-on: netlists layout
	signoff sim signoff/char.toml turn_on --corner ff_hot_rcmax,ss_hot -j 1 --out build/turn_on
	$(PYTHON) char/turn_on.py gather build/turn_on

set-trip: netlists layout
	signoff sim signoff/char.toml set_trip --corner ff_hot,ff_hot_rcmax -j 1 --out build/set_trip
	$(PYTHON) char/set_trip.py gather build/set_trip

clean:
	rm -rf build
