# ============================================================================
# Makefile    build, test and main runs of demandsteer
# ============================================================================

SIGNOFF_CONFIG := signoff/demandsteer.toml
PYTHON         ?= python3

.PHONY: all test pytest signoff phase quadrature crossings layout extract extract-rc wire-lead layout-png clean

all: logic layout extract

include logic/logic.mk

# ----------------------------------------------------------------------------
# Calibration loop layout
# ----------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS   := build/gds/calibration_loop.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/calibration_loop.py layout/centroid_check.py \
               circuits/calibration_loop.spice \
               circuits/integrator.spice circuits/band_bank.spice \
               circuits/detector_pair.spice circuits/error_amplifier.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/calibration_loop.py -rd out=$@

# doc/calibration_loop.png and doc/q_core.png, committed, are made by this target
layout-png: $(LAYOUT_GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/render_layout.py \
	    -rd gds=$(LAYOUT_GDS) -rd png=doc/calibration_loop.png -rd core_png=doc/q_core.png

# Capacitance-only extraction with the fingers merged, which the drawn
# loop's configuration simulates
EXTRACTED := build/extracted/calibration_loop_merged.spice

extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) layout/merge_fingers.py
	signoff extract signoff/calibration_loop.toml -D merged= --to build/extracted/magic calibration_loop
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/calibration_loop.spice $@

# Extraction with wire resistance, finger by finger, for the wire_lead bench;
# its subcircuit is renamed, so that one deck holds it beside the other
EXTRACTED_RC := build/extracted/calibration_loop_rc.spice

extract-rc: $(EXTRACTED_RC)

$(EXTRACTED_RC): $(LAYOUT_GDS)
	signoff extract signoff/calibration_loop.toml -D merged= -D parasitics=rc --to build/extracted/magic_rc calibration_loop
	sed 's/^\.subckt calibration_loop /.subckt calibration_loop_rc /; s/^\.ends calibration_loop$$/.ends calibration_loop_rc/' \
	    build/extracted/magic_rc/calibration_loop.spice > $@

# The quadrature lead that the wire resistance adds, at the three corners.
# A corner took 17 minutes at ff_hot and over 40 at ss_cold, so this is not a
# row of CI; its results are recorded with their run in the design notes
# (section 10.3).
wire-lead: $(EXTRACTED) $(EXTRACTED_RC)
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/calibration_loop.toml wire_lead --corner $$corner \
	        --out build/signoff/wire_lead_$$corner > build/wire_lead_$$corner.log 2>&1 & \
	done; wait
	grep -h "^at \|wire_lead" build/wire_lead_tt.log build/wire_lead_ss_cold.log build/wire_lead_ff_hot.log

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, because the drawn loop's runs fill
# the cores that the whole circuit's last long run leaves idle. Each log is
# printed whole once both have ended.
signoff: all
	signoff run $(SIGNOFF_CONFIG) > build/signoff_demandsteer.log 2>&1 & \
	signoff run signoff/calibration_loop.toml > build/signoff_calibration_loop.log 2>&1; \
	loop=$$?; wait $$!; whole=$$?; \
	cat build/signoff_demandsteer.log build/signoff_calibration_loop.log; \
	[ $$whole -eq 0 ] && [ $$loop -eq 0 ]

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
# Both parts run even when the first misses a row, and the target fails if
# either does.
crossings: all
	signoff sim $(CROSSINGS_CONFIG) $(filter-out quadrature,$(CROSSINGS_BENCHES)) \
	    --corner $(CROSSINGS_CORNERS) --out build/crossings/blocks; \
	blocks=$$?; \
	signoff sim $(CROSSINGS_CONFIG) quadrature --out build/crossings/edges; \
	edges=$$?; \
	[ $$blocks -eq 0 ] && [ $$edges -eq 0 ]

clean:
	rm -rf build
