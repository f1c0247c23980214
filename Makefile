# ==============================================================================
# Makefile      cirhold build and logic targets
# ==============================================================================

SEQUENCER_RTL := rtl/cirhold_sequencer.sv
COSIM_RTL     := rtl/cirhold_sequencer_cosim.sv
SEQUENCER_DIR := build/sequencer
COSIM_DIR     := build/cosim
COSIM_LIBRARY := build/cirhold_sequencer.so

.PHONY: cosim clock-to-output logic-reset

# ------------------------------------------------------------------------------
# Sequencer d_cosim library
# ------------------------------------------------------------------------------
cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first .v source and finds none among the
# .sv sources, so it writes a bare ".so", which is renamed.
$(COSIM_LIBRARY): $(SEQUENCER_RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cirhold_sequencer_cosim \
	    $(abspath $(SEQUENCER_RTL) $(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; false; }
	mv $(COSIM_DIR)/.so $@

# ------------------------------------------------------------------------------
# Synthesis and clock to output
# ------------------------------------------------------------------------------
clock-to-output: $(SEQUENCER_DIR)/clock_to_output.txt

$(SEQUENCER_DIR)/cirhold_sequencer.v: $(SEQUENCER_RTL) flow/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/synth.log -c flow/synth.tcl

$(SEQUENCER_DIR)/clock_to_output.txt: $(SEQUENCER_DIR)/cirhold_sequencer.v flow/clock_to_output.tcl
	sta -no_init -exit flow/clock_to_output.tcl > $(SEQUENCER_DIR)/clock_to_output.log
	cat $@

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
logic-reset: $(SEQUENCER_DIR)/sequencer_reset.vvp
	@vvp -n $<

$(SEQUENCER_DIR)/sequencer_reset.vvp: $(SEQUENCER_RTL) bench/sequencer_reset.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $^
