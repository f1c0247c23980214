# ==============================================================================
# Makefile      cirhold build and logic targets
# ==============================================================================

SEQUENCER_RTL    := rtl/cirhold_sequencer.sv
COSIM_RTL        := rtl/cirhold_sequencer_cosim.sv
SEQUENCER_DIR    := build/sequencer
COSIM_DIR        := build/cosim
COSIM_LIBRARY    := build/cirhold_sequencer.so

PYTHON           := python3
SIGNOFF          := signoff
CONFIG           := signoff/cirhold.toml
TILE_CONFIG      := signoff/cirhold_tile.toml
SENSE_CONFIG     := signoff/cirhold_sense.toml
COLUMN_IO_CONFIG := signoff/cirhold_column_io.toml

.PHONY: all sim test pytest signoff netlists cell cosim clock-to-output logic-reset logic-late logic-bench \
        model-figures

all: cosim clock-to-output

# ------------------------------------------------------------------------------
# Typical-corner column runs
# ------------------------------------------------------------------------------
# The column bench places the drawn tile's extraction, so the layout is built
# too. Each row keeps its own mode, so both modes run in one call. A call per
# mode would judge the fast-mode split bound on the robust run and fail.
sim: cosim clock-to-output layout
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0 -j 2 --out build/sim

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: netlists cosim clock-to-output layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Five runs at once: a whole-macro run holds 4 GB. The macro's decks place the
# extracted tile, column I/O and sense amplifier, so the layouts are built
# first. The drawn blocks' own configurations run one after another on two
# more cores beside the macro's, and their logs are printed once all have
# ended.
BLOCK_CONFIGS := $(TILE_CONFIG) $(SENSE_CONFIG) $(COLUMN_IO_CONFIG)

signoff: cosim clock-to-output layout
	@mkdir -p build
	( status=0; for config in $(BLOCK_CONFIGS); do \
	    $(SIGNOFF) run -j 2 $$config || status=1; done; exit $$status ) > build/signoff_blocks.log 2>&1 & blocks=$$!; \
	$(SIGNOFF) run -j 5 $(CONFIG); macro=$$?; \
	wait $$blocks; blocks_status=$$?; \
	echo; cat build/signoff_blocks.log; \
	test $$macro -eq 0 && test $$blocks_status -eq 0

# The instance lists and generated decks must match their scripts
netlists:
	$(PYTHON) netlist/make_netlists.py
	$(PYTHON) netlist/make_tile.py
	$(PYTHON) netlist/make_rowdec.py
	$(PYTHON) netlist/make_buffers.py
	$(PYTHON) bench/make_decks.py
	git diff --exit-code -- netlist bench

# ------------------------------------------------------------------------------
# Bit cell candidates, outside CI
# ------------------------------------------------------------------------------
cell:
	$(PYTHON) bench/cell_candidates.py --folder build/cell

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
# Synthesis, stock flow and clock to output
# ------------------------------------------------------------------------------
# The access times take the routed block's clock to output, so the flow runs
# before sign-off. Its bench prints the figures of that run while its sources
# are unchanged.
FLOW_SOURCES   := flow/sequencer_flow.py flow/config.mk flow/sequencer.sdc flow/post_cts.tcl flow/routed_timing.tcl
FLOW_FIGURES   := $(SEQUENCER_DIR)/flow_figures.txt

clock-to-output: $(SEQUENCER_DIR)/clock_to_output.txt $(SEQUENCER_DIR)/clear_to_output.txt \
                 $(SEQUENCER_DIR)/write_to_output.txt

$(SEQUENCER_DIR)/cirhold_sequencer.v: $(SEQUENCER_RTL) flow/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/synth.log -c flow/synth.tcl

$(FLOW_FIGURES): $(SEQUENCER_DIR)/cirhold_sequencer.v $(FLOW_SOURCES)
	$(PYTHON) flow/sequencer_flow.py > $@.part
	mv $@.part $@

$(SEQUENCER_DIR)/clock_to_output.txt: $(FLOW_FIGURES) flow/clock_to_output.tcl
	sta -no_init -exit flow/clock_to_output.tcl > $(SEQUENCER_DIR)/clock_to_output.log
	cat $@

# The same script writes the clear-to-output and write-to-output tables
$(SEQUENCER_DIR)/clear_to_output.txt: $(SEQUENCER_DIR)/clock_to_output.txt
	@test -s $@ || { cat $(SEQUENCER_DIR)/clock_to_output.log; false; }
	cat $@

$(SEQUENCER_DIR)/write_to_output.txt: $(SEQUENCER_DIR)/clock_to_output.txt
	@test -s $@ || { cat $(SEQUENCER_DIR)/clock_to_output.log; false; }
	cat $@

.PHONY: flow

flow: $(FLOW_FIGURES)
	@cat $<

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
logic-reset: $(SEQUENCER_DIR)/sequencer_reset.vvp
	@vvp -n $<

$(SEQUENCER_DIR)/sequencer_reset.vvp: $(SEQUENCER_RTL) bench/sequencer_reset.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Refused-access test, also run by pytest
# ------------------------------------------------------------------------------
logic-late: $(SEQUENCER_DIR)/sequencer_late.vvp
	@vvp -n $<

$(SEQUENCER_DIR)/sequencer_late.vvp: $(SEQUENCER_RTL) bench/sequencer_late.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Real-number model and the sequencer bench around it
# ------------------------------------------------------------------------------
# The sequencer carries no timescale, so it is compiled after the model and the
# bench and takes theirs.

MODEL_DIR        := build/model
MODEL_RTL        := model/cirhold_model.sv
MODEL_PARAMETERS ?= model/params/tt.params

model-figures: $(MODEL_DIR)/figures.vvp

$(MODEL_DIR)/figures.vvp: $(MODEL_RTL) model/cirhold_model_figures.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $^

logic-bench: $(MODEL_DIR)/logic_bench.vvp
	@vvp -n $< +parameters=$(MODEL_PARAMETERS)

$(MODEL_DIR)/logic_bench.vvp: $(MODEL_RTL) bench/logic_bench.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	@iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

LAYOUT_DIR := build/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := cirhold_tile cirhold_column_io cirhold_sense

.PHONY: layout

layout: $(LAYOUTS:%=$(LAYOUT_DIR)/%.gds)

# Magic waits at its prompt after a script error, so stdin is closed
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $@ < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@grep "^$*:" $(LAYOUT_DIR)/$*.log
	@test -s $@ || { cat $(LAYOUT_DIR)/$*.log; false; }

# ------------------------------------------------------------------------------
# Crossing corners, outside CI
# ------------------------------------------------------------------------------
.PHONY: crossings

crossings: cosim clock-to-output layout
	$(PYTHON) bench/crossings.py --folder build/runs/crossings

# ------------------------------------------------------------------------------
# Model parameters at the typical corner, outside CI
# ------------------------------------------------------------------------------
# The model bench writes the parameter set of its corner into its run folder
# before it runs the model, and the typical set is kept for the logic bench.

MODEL_PARAMS_DIR := build/model_params

.PHONY: model-params

model-params: cosim clock-to-output layout
	rm -rf $(MODEL_PARAMS_DIR)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_PARAMS_DIR)
	@mkdir -p model/params
	@set -- $(MODEL_PARAMS_DIR)/spec/model/tt*/tt.params; \
	test $$# -eq 1 && test -s "$$1" || { echo "model-params: no single tt.params in $(MODEL_PARAMS_DIR)"; false; }; \
	cp "$$1" model/params/tt.params
	cat model/params/tt.params
