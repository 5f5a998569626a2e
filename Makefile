# ==============================================================================
# Makefile: build and test targets of wetbridge
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/wetbridge.toml

export PDK_ROOT

.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Main job and CI
# ------------------------------------------------------------------------------

.PHONY: all wakeup test signoff pending

all: wakeup

# whole IP waking up at gain 100, +5 mV, typical corner
wakeup: sequencer
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt

# the pending list is printed whatever the verdict
test: test-sequencer sequencer
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: sequencer
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

SEQUENCER_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_LIBERTY := $(SEQUENCER_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_CELLS   := $(SEQUENCER_KIT)/spice/sky130_fd_sc_hd.spice
SEQUENCER_MODELS  := $(SEQUENCER_KIT)/verilog/primitives.v $(SEQUENCER_KIT)/verilog/sky130_fd_sc_hd.v
SEQUENCER_RTL     := rtl/wb_sequencer.sv
SEQUENCER_BUILD   := build/sequencer
SEQUENCER_PORTS   := CLK EN GAIN BIASOK PULL PULL_N CONNECT CONNECT_N G100 G100_N READY

.PHONY: sequencer test-rtl test-gates test-sequencer clean-sequencer

sequencer: $(SEQUENCER_BUILD)/wb_sequencer.spice

$(SEQUENCER_BUILD)/wb_sequencer.json: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	mkdir -p $(SEQUENCER_BUILD)
	SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_RTL=$(SEQUENCER_RTL) SEQUENCER_OUT=$(SEQUENCER_BUILD) \
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_BUILD)/yosys.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_BUILD)/wb_sequencer.spice: $(SEQUENCER_BUILD)/wb_sequencer.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(SEQUENCER_CELLS) $@ \
	    --top wb_sequencer --ports "$(SEQUENCER_PORTS)" --power DVDD --ground VSS

# Icarus smoke test on the kit's functional cell models
test-rtl: $(SEQUENCER_RTL) tests/rtl/wb_sequencer_tb.sv
	mkdir -p $(SEQUENCER_BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wb_sequencer_tb -o $(SEQUENCER_BUILD)/wb_sequencer_tb.vvp \
	    $(SEQUENCER_MODELS) $(SEQUENCER_RTL) tests/rtl/wb_sequencer_tb.sv
	vvp -n $(SEQUENCER_BUILD)/wb_sequencer_tb.vvp

# Same test on the synthesised gate netlist
test-gates: $(SEQUENCER_BUILD)/wb_sequencer.json tests/rtl/wb_sequencer_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wb_sequencer_tb -o $(SEQUENCER_BUILD)/wb_sequencer_gates_tb.vvp \
	    $(SEQUENCER_MODELS) $(SEQUENCER_BUILD)/wb_sequencer.v tests/rtl/wb_sequencer_tb.sv
	vvp -n $(SEQUENCER_BUILD)/wb_sequencer_gates_tb.vvp

test-sequencer: test-rtl test-gates
	$(PYTHON) tests/sequencer/test_gates_to_spice.py

clean-sequencer:
	rm -rf $(SEQUENCER_BUILD)
