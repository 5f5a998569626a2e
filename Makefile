# ==============================================================================
# Makefile: build and test targets of wetbridge
# ==============================================================================

PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
PYTHON_EXE  ?= /opt/eda/bin/python3
SIGNOFF     ?= signoff
CONFIG      := signoff/wetbridge.toml
# each drawn block alone, then the channel on the four extracted blocks
CONFIGS      = $(LAYOUT_CELLS:%=signoff/%.toml) $(CONFIG)

export PDK_ROOT

.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Main job and CI
# ------------------------------------------------------------------------------

.PHONY: all wakeup test signoff pending

all: wakeup

# whole IP waking up at gain 100, +5 mV, typical corner, extracted op-amp
wakeup: sequencer layout
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt

# Every configuration runs whatever the others give, and the pending list is
# printed whatever the verdicts.
test: test-sequencer test-benches test-model test-flow test-datasheet test-layout test-doc sequencer layout
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: sequencer layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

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
SEQUENCER_PORTS   := CLK EN GAIN CHOP BIASOK PULL PULL_N CONNECT CONNECT_N G100 G100_N CHOPQ CHOPQ_N READY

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

# ------------------------------------------------------------------------------
# Bench measurements
# ------------------------------------------------------------------------------

.PHONY: test-benches test-model test-doc results-table

# known answers of the shared settling, overshoot and phase-margin measurements,
# and of the sampled noise figures
test-benches:
	$(PYTHON) tests/benches/test_measurements.py
	$(PYTHON) tests/benches/test_noise_bands.py

# known answers of the model bench's measurements and parameters
test-model:
	$(PYTHON) tests/model/test_model_bench.py

# known answers of the results-table writer
test-doc:
	$(PYTHON) tests/doc/test_results_table.py
	$(PYTHON) tests/doc/test_crossings_table.py

# the README's results table, from the schematic runs and the extracted runs
# of the channel and of each drawn block
RESULTS_SCHEMATIC ?= build/signoff/schematic/spec/values.csv $(LAYOUT_CELLS:%=build/signoff/schematic_%/spec/values.csv)
RESULTS_EXTRACTED ?= build/signoff/wetbridge/spec/values.csv $(LAYOUT_CELLS:%=build/signoff/%/spec/values.csv)
results-table:
	$(PYTHON) scripts/results_table.py --spec signoff/wetbridge.limits.toml signoff/wetbridge.toml \
	    $(LAYOUT_CELLS:%=signoff/%.limits.toml) \
	    --schematic $(RESULTS_SCHEMATIC) --extracted $(RESULTS_EXTRACTED) --readme README.md \
	    --view "model=model against extracted" --view "sequencer=RTL with the model, gates" \
	    --view "flow=routed sequencer" --view "follower=op-amp alone" --view "divider=gain network alone" \
	    --view "hold=hold alone"

# ------------------------------------------------------------------------------
# Layout matching and picture
# ------------------------------------------------------------------------------

LAYOUT_GDS    ?= build/layout/wb_mdoa.gds
LAYOUT_CELL   ?= wb_mdoa
STRING_GDS    ?= build/layout/wb_feedback.gds

.PHONY: test-layout check-matching check-string layout-picture

# the drawn cells must exist, so a missing layout fails here
test-layout: layout
	$(PYTHON_EXE) tests/layout/test_check_matching.py
	$(PYTHON_EXE) tests/layout/test_check_string.py
	$(PYTHON_EXE) tests/layout/test_plot_layout.py
	@test -f $(LAYOUT_GDS) || { echo "test-layout: $(LAYOUT_GDS) is not built"; exit 1; }
	$(PYTHON_EXE) tests/layout/check_matching.py $(LAYOUT_GDS) --top $(LAYOUT_CELL)
	@test -f $(STRING_GDS) || { echo "test-layout: $(STRING_GDS) is not built"; exit 1; }
	$(PYTHON_EXE) tests/layout/check_string.py $(STRING_GDS)

# the check alone, for the layout fault of signoff/wb_mdoa.toml; the layout is
# rebuilt first when its script has changed
check-matching: layout
	$(PYTHON_EXE) tests/layout/check_matching.py $(LAYOUT_GDS) --top $(LAYOUT_CELL)

check-string: $(STRING_GDS)
	$(PYTHON_EXE) tests/layout/check_string.py $(STRING_GDS)

layout-picture: layout
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) scripts/layout/plot_layout.py $(LAYOUT_BUILD)/$$cell.gds --top $$cell \
	        --output doc/$${cell}_layout.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC          ?= magic
LAYOUT_BUILD   := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS   := wb_mdoa wb_feedback wb_hold wb_bias

.PHONY: layout
.SECONDARY: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%_devices.gds)

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

# Magic draws each cell's kit devices with the kit's generators
$(LAYOUT_BUILD)/%_devices.gds: scripts/layout/%_devices.tcl scripts/layout/switch_device.tcl
	mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && LAYOUT_DEVICES=$*_devices.gds $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
	    $(CURDIR)/$< > $*_devices.log 2>&1
	test -s $@ || { echo "Magic wrote no $@; see $(LAYOUT_BUILD)/$*_devices.log"; exit 1; }

$(LAYOUT_BUILD)/%.gds: scripts/layout/%.py scripts/layout/drawing.py $(LAYOUT_BUILD)/%_devices.gds
	$(PYTHON_EXE) scripts/layout/$*.py $(LAYOUT_BUILD)/$*_devices.gds $@

# ------------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/
# ------------------------------------------------------------------------------

CROSSINGS         := ss_hot,ff_hot_low,ff_cold_low,ss_passives_low,ff_passives_high,sf_hot_low,fs_cold_low
CROSSINGS_BENCHES := gain startup stability swing noise supply wakeup_g10 wakeup

.PHONY: crossings gain-rc crossings-table

# each block's shortest bench at the crossings of the ranges, four blocks
# extracted; the divider's row is a worst over mismatch samples, so it keeps them
crossings: sequencer layout
	status=0; \
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossings || status=1; \
	$(SIGNOFF) sim sweeps/crossings_mdoa.toml follower --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossings_mdoa || status=1; \
	$(SIGNOFF) sim sweeps/crossings_feedback.toml divider --corner $(CROSSINGS) --samples 30 \
	    --out build/signoff/crossings_feedback || status=1; \
	$(SIGNOFF) sim sweeps/crossings_hold.toml hold --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossings_hold || status=1; \
	$(SIGNOFF) sim sweeps/crossings_bias.toml startup --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossings_bias || status=1; \
	$(MAKE) crossings-table || status=1; \
	exit $$status

# doc/crossings.rst from the runs of make crossings
crossings-table:
	$(PYTHON) scripts/crossings_table.py --corners sweeps/corners.toml \
	    --part channel signoff/wetbridge.limits.toml,signoff/wetbridge.toml build/signoff/crossings/spec/values.csv \
	    --part op-amp signoff/wb_mdoa.limits.toml build/signoff/crossings_mdoa/spec/values.csv \
	    --part "gain network" signoff/wb_feedback.limits.toml build/signoff/crossings_feedback/spec/values.csv \
	    --part hold signoff/wb_hold.limits.toml build/signoff/crossings_hold/spec/values.csv \
	    --part reference signoff/wb_bias.limits.toml build/signoff/crossings_bias/spec/values.csv \
	    --command "make crossings" --output doc/crossings.rst \
	    --listed "supply_active=the specification sets this limit at tt alone; the current at every corner is for the datasheet (design review L3)"

# gain with the op-amp and the string extracted with wire resistance as well as capacitance
gain-rc: layout
	$(SIGNOFF) sim sweeps/gain_rc.toml gain --corner tt,ss,ff --samples 0 --out build/signoff/gain_rc

# Every bench of the channel with CHOP = 1, at its rows' corners and samples.
# CI holds the offset, gain and gain-100 wake-up rows at CHOP = 1; the rest are
# recorded in doc/chopped_rows.md from this run.
CHOP_BENCHES := gain swing cmrr noise stability drift wakeup wakeup_g10 supply startup ready model
CHOP_RUNS    := build/signoff/chop_rows

.PHONY: chop-rows chop-rows-table chopper-switch

# A missed row is recorded as well: the table is written whatever the run's
# status, and the target then exits with that status.
chop-rows: sequencer layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CHOP_BENCHES) --at chop=1 --out $(CHOP_RUNS) || status=1; \
	$(MAKE) chop-rows-table || status=1; \
	exit $$status

chop-rows-table:
	test -s $(CHOP_RUNS)/spec/table.md || { echo "chop-rows-table: no $(CHOP_RUNS)/spec/table.md; run make chop-rows"; exit 1; }
	{ echo "# Rows of the channel with CHOP = 1"; echo; \
	  echo "Written by \`make chop-rows\` from \`$(CHOP_RUNS)/spec/table.md\`, the table of"; \
	  echo "\`signoff sim $(CONFIG) $(CHOP_BENCHES) --at chop=1\`; do not edit it by hand."; \
	  echo "The runs simulate the four extracted blocks. Each row is given at its own corners and samples,"; \
	  echo "and a row that the run missed is listed with the status missed. signoff says \"on the schematic\""; \
	  echo "for a row of a whole-IP transient because the top level is not drawn; its four blocks are extracted."; echo; \
	  cat $(CHOP_RUNS)/spec/table.md; } > doc/chopped_rows.md

# on-resistance of one CH1 gate at ss over the input common-mode range
chopper-switch:
	mkdir -p build/chopper
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' sweeps/chopper_switch.sp > build/chopper/chopper_switch.sp
	cd build/chopper && ngspice -b chopper_switch.sp > chopper_switch.log 2>&1
	grep -E '^(vin|ch1_worst_ohm) ' build/chopper/chopper_switch.log

# ------------------------------------------------------------------------------
# Sequencer benches
# ------------------------------------------------------------------------------

SEQUENCER_MODEL_FILES := model/files.f
SEQUENCER_GATES       := $(SEQUENCER_BUILD)/wb_sequencer_gates.v
SEQUENCER_CHECK       := $(SEQUENCER_BUILD)/wb_sequencer_check_tb
SEQUENCER_RESET       := $(SEQUENCER_BUILD)/wb_sequencer_reset_tb
SEQUENCER_TIMEOUT     := 600

.PHONY: sequencer-bench

# The check bench around the model and the reset test of the RTL beside the
# gates. Both run whatever the other gives, and the target fails when either
# does not compile or run, or leaves out its figure line. Failed checks are
# figures, so they do not fail the target.
sequencer-bench: $(SEQUENCER_BUILD)/wb_sequencer.json tests/rtl/wb_sequencer_check_tb.sv tests/rtl/wb_sequencer_reset_tb.sv
	@mkdir -p $(SEQUENCER_BUILD)
	@status=0; \
	rm -f $(SEQUENCER_CHECK).log $(SEQUENCER_RESET).log; \
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wb_sequencer_check_tb -o $(SEQUENCER_CHECK).vvp \
	    $(SEQUENCER_MODELS) -f $(SEQUENCER_MODEL_FILES) tests/rtl/wb_sequencer_check_tb.sv \
	    && timeout $(SEQUENCER_TIMEOUT) vvp -n $(SEQUENCER_CHECK).vvp > $(SEQUENCER_CHECK).log \
	    || { echo "sequencer-bench: the check bench did not compile or run" >&2; status=1; }; \
	sed 's/^module wb_sequencer(/module wb_sequencer_gates(/' $(SEQUENCER_BUILD)/wb_sequencer.v > $(SEQUENCER_GATES) \
	    && grep -q '^module wb_sequencer_gates(' $(SEQUENCER_GATES) \
	    && iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wb_sequencer_reset_tb -o $(SEQUENCER_RESET).vvp \
	        $(SEQUENCER_MODELS) $(SEQUENCER_RTL) $(SEQUENCER_GATES) tests/rtl/wb_sequencer_reset_tb.sv \
	    && timeout $(SEQUENCER_TIMEOUT) vvp -n $(SEQUENCER_RESET).vvp > $(SEQUENCER_RESET).log \
	    || { echo "sequencer-bench: the reset test did not compile or run" >&2; status=1; }; \
	for figure in failures:$(SEQUENCER_CHECK).log reset_unknowns:$(SEQUENCER_RESET).log; do \
	    name=$${figure%%:*}; log=$${figure#*:}; \
	    test -f $$log && grep -v '^[^ ]*: \$$finish called' $$log; \
	    test "$$(grep -Ec "^$$name = [0-9]+$$" $$log 2>/dev/null)" = 1 \
	        || { echo "sequencer-bench: $$log holds no single line '$$name = N'" >&2; status=1; }; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

FLOW_HOME    ?= /opt/orfs/flow
FLOW_BUILD   := build/flow
FLOW_SOURCES := $(SEQUENCER_RTL) $(wildcard flow/*) scripts/run_flow.sh

.PHONY: flow flow-figures test-flow

flow: $(FLOW_BUILD)/flow.done

# the whole flow runs again whenever the RTL or a setting changes
$(FLOW_BUILD)/flow.done: $(FLOW_SOURCES)
	FLOW_HOME=$(FLOW_HOME) scripts/run_flow.sh
	touch $@

flow-figures: flow
	$(PYTHON) scripts/flow_figures.py

# known answers of the flow's figure reader, with no flow run
test-flow:
	$(PYTHON) tests/flow/test_flow_figures.py

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

DATASHEET_CONFIG  := sweeps/datasheet.toml
DATASHEET_RUNS    := build/signoff/datasheet
DATASHEET_BENCHES := wakeup_trace transfer noise_density cmrr_sweep

.PHONY: datasheet test-datasheet

# No --samples here, because it would apply to every bench. The CMRR curve's
# mismatch sample is set by its row in the configuration.
datasheet: sequencer layout layout-picture
	$(SIGNOFF) sim $(DATASHEET_CONFIG) $(DATASHEET_BENCHES) --corner tt -j 2 --out $(DATASHEET_RUNS)
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_RUNS) --output doc

# readers of the curves, without matplotlib
test-datasheet:
	$(PYTHON) tests/doc/test_datasheet_plots.py

# ------------------------------------------------------------------------------
# Model outside CI
# ------------------------------------------------------------------------------

MODEL_BUILD := build/model
BURST_RATES := 10 30 100 300 1000

.PHONY: model-bursts

# average AVDD current against burst rate, the model with its tt parameters;
# each rate runs 20 bursts at gain 100 and +5 mV with CHOP alternating, and
# the offset that a host gets by averaging each pair is printed beside it
MODEL_FIGURES := average_current_ua offset_chop0_uv offset_chop1_uv chopped_offset_uv

model-bursts:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wb_model_tb -o $(MODEL_BUILD)/wb_model_tb.vvp \
	    $(SEQUENCER_MODELS) -f $(SEQUENCER_MODEL_FILES) benches/model/wb_model_tb.sv
	cd $(MODEL_BUILD) && for rate in $(BURST_RATES); do \
	    vvp -n wb_model_tb.vvp +dir=. +burst_hz=$$rate +bursts=20 > bursts_$$rate.log || exit 1; \
	    line="$$rate Hz:"; \
	    for figure in $(MODEL_FIGURES); do \
	        value=$$(grep "^$$figure = " bursts_$$rate.log) \
	            || { echo "model-bursts: no $$figure at $$rate Hz"; exit 1; }; \
	        line="$$line $$value,"; \
	    done; \
	    echo "$${line%,}"; \
	done
	@echo "the offsets are the host's arithmetic on the model's offset parameters, not a residual of the circuit"
