# ============================================================================
# Makefile    build, test and main runs of demandsteer
# ============================================================================

SIGNOFF_CONFIG := signoff/demandsteer.toml
PYTHON         ?= python3

.PHONY: all test pytest signoff phase quadrature clean

all: logic

include logic/logic.mk

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF_CONFIG)

# ----------------------------------------------------------------------------
# Main job at the typical corner
# ----------------------------------------------------------------------------

# 64 states at 3 GHz, tt: RMS phase and amplitude error and the state table
phase: all
	signoff sim $(SIGNOFF_CONFIG) phase_3g --corner tt
	$(PYTHON) scripts/phase_error.py --table \
	    build/signoff/demandsteer.sim.phase_3g/spec/phase_3g/tt/gains.txt

quadrature: all
	signoff sim $(SIGNOFF_CONFIG) quadrature --corner tt

clean:
	rm -rf build
