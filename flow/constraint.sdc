# ==============================================================================
# constraint.sdc: timing constraints of wb_sequencer
# ==============================================================================

current_design wb_sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clock_period 1000.0
set port_delay   [expr {0.2 * $clock_period}]

create_clock -name CLK -period $clock_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs       [get_ports {EN GAIN BIASOK}]
set outputs      [get_ports {PULL PULL_N CONNECT CONNECT_N G100 G100_N READY}]
set chop_input   [get_ports CHOP]
set chop_outputs [get_ports {CHOPQ CHOPQ_N}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {EN GAIN BIASOK CHOP}]
set_load 0.02 [all_outputs]

set_input_delay  $port_delay -clock CLK $inputs
set_output_delay $port_delay -clock CLK $outputs

# EN, BIASOK and GAIN change with no relation to CLK and each enters a
# two-register synchroniser, so their hold and removal checks are cut.
set_false_path -hold -from $inputs

# ------------------------------------------------------------------------------
# Chopper polarity latch
# ------------------------------------------------------------------------------

# The latch is opened and closed by EN alone and CLK never reaches it. CHOP is
# set by the host between bursts and CHOPQ is static through a burst, so every
# path from CHOP, and from EN through the latch, is cut rather than timed
# against CLK.
set_false_path -from $chop_input
set_false_path -to   $chop_outputs
