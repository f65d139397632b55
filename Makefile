# ============================================================================
# Makefile    build, test and main runs of demandsteer
# ============================================================================

SIGNOFF_CONFIG := signoff/demandsteer.toml
PYTHON         ?= python3

.PHONY: all test pytest signoff phase quadrature crossings layout clean

all: logic layout

include logic/logic.mk

# ----------------------------------------------------------------------------
# Calibration loop layout
# ----------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS   := build/gds/calibration_loop.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/calibration_loop.py layout/centroid_check.py \
               circuits/integrator.spice circuits/band_bank.spice \
               circuits/detector_pair.spice circuits/error_amplifier.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/calibration_loop.py -rd out=$@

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

# ----------------------------------------------------------------------------
# Corner crossings and sub-band edges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_BENCHES := quadrature startup s11 cmfb_stability settle state0_gain \
                     adder_ports balun_gain bias_enable error_amplifier detector_offset
CROSSINGS_CORNERS := ss_hot_low,ff_cold_low,ff_hot_low,ss_bcs,ff_wcs

# The block benches run at every crossing, the quadrature bench at the eight
# sub-band edges of the two gm/C extremes, as the rows of the configuration say.
crossings: all
	signoff sim $(CROSSINGS_CONFIG) $(filter-out quadrature,$(CROSSINGS_BENCHES)) \
	    --corner $(CROSSINGS_CORNERS) --out build/crossings/blocks
	signoff sim $(CROSSINGS_CONFIG) quadrature --out build/crossings/edges

clean:
	rm -rf build
