# ==============================================================================
# synth_sequencer.tcl: Yosys synthesis of wb_sequencer to sky130_fd_sc_hd
# ==============================================================================

set liberty $::env(SEQUENCER_LIBERTY)
set rtl     $::env(SEQUENCER_RTL)
set out     $::env(SEQUENCER_OUT)
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# Read
yosys read_liberty -lib $liberty
yosys read_slang $rtl
yosys hierarchy -check -top wb_sequencer

# Generic synthesis
yosys synth -top wb_sequencer -flatten

# Kit mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_clean
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean

# Tie cells
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean

# Checks and output
yosys check -assert
yosys tee -o $out/wb_sequencer.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/wb_sequencer.v
yosys write_json $out/wb_sequencer.json
