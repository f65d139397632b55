# ============================================================================
# logic.mk    decoder truth table, co-simulation, testbench and flow
# ============================================================================

LOGIC_BUILD    := build/logic
LOGIC_RTL      := logic/decoder.sv

# The RTL has no timescale of its own and takes the one of the file before it.
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: logic logic-table logic-cosim logic-sim logic-flow

logic: logic-table logic-cosim

logic-table: $(LOGIC_BUILD)/state_table.csv $(LOGIC_BUILD)/state_table.sp

logic-cosim: $(LOGIC_BUILD)/decoder_cosim.vvp

logic-sim:
	scripts/decoder_sim.sh

logic-flow:
	scripts/decoder_flow.sh

$(LOGIC_BUILD):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------------

$(LOGIC_BUILD)/state_table.vvp: logic/state_table.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -s state_table -o $@ $^

# Write to temporary names first, so a failed run leaves no table behind.
$(LOGIC_BUILD)/state_table.csv $(LOGIC_BUILD)/state_table.sp &: $(LOGIC_BUILD)/state_table.vvp
	vvp -n $< +csv=$(LOGIC_BUILD)/state_table.csv.tmp +spice=$(LOGIC_BUILD)/state_table.sp.tmp
	mv $(LOGIC_BUILD)/state_table.csv.tmp $(LOGIC_BUILD)/state_table.csv
	mv $(LOGIC_BUILD)/state_table.sp.tmp $(LOGIC_BUILD)/state_table.sp

# ----------------------------------------------------------------------------
# Co-simulation image
# ----------------------------------------------------------------------------

# The wrapper goes first, because its timescale sets the shim's tick.
$(LOGIC_BUILD)/decoder_cosim.vvp: logic/decoder_cosim.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -s decoder_cosim -o $@ $^
