# ----------------------------------------------------------------------------
# Makefile  railclamp build, simulation and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/railclamp.toml
BENCHES := idd pulse_1a pulse_vf pulse_powered ontime ramp_fast glitch

.PHONY: all setup netlists sim test pytest signoff pending char set-trip clean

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
# Simulation at tt
# ============================================================================

sim: setup netlists
	@set -e; for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off'; \
	done

# ============================================================================
# Tests and sign-off
# ============================================================================

# The open items are printed whatever the verdict, then the verdict's status is kept.
test: setup netlists pytest
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ============================================================================
# Device and trip characterisation
# ============================================================================

char:
	$(PYTHON) char/characterise.py

set-trip: netlists
	$(PYTHON) char/set_trip.py

clean:
	rm -rf build
