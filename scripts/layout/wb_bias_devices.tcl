# ==============================================================================
# wb_bias_devices.tcl: kit-drawn devices of wb_bias
# ==============================================================================

if {![info exists ::env(LAYOUT_DEVICES)]} {
    puts stderr "wb_bias_devices.tcl: LAYOUT_DEVICES names no output file"
    exit 1
}

load wb_bias_devices

# One instance of each size, 12 um apart. The layout script finds each by its
# instance name and places it as often as the netlist needs. The gates are
# contacted on top only, so that the drains and sources leave downwards; the
# generator still alternates the contacts of the two short gates.
set place 0
proc device {type name args} {
    global place
    box ${place}um 0 ${place}um 0
    magic::gencell sky130::$type $name {*}$args
    incr place 12
}

# NMOS switches and the start-up branch
device sky130_fd_pr__nfet_01v8 foot         w 5    l 0.5  nf 2 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 sink         w 4    l 2    nf 1 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 nbias_pull   w 4    l 0.5  nf 1 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 kick         w 0.42 l 2    nf 1 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 kick_switch  w 0.42 l 0.5  nf 1 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 biasok_pulls w 1    l 0.5  nf 2 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 ng_pull      w 1    l 0.5  nf 1 guard 0 botc 0
device sky130_fd_pr__nfet_01v8 inverter_n   w 1    l 0.15 nf 2 guard 0 botc 0

# PMOS switches, the enable inverter and the PCAS diode
device sky130_fd_pr__pfet_01v8 inverter_p   w 2    l 0.15 nf 2 guard 0 botc 0
device sky130_fd_pr__pfet_01v8 switch_wide  w 2    l 0.5  nf 1 guard 0 botc 0
device sky130_fd_pr__pfet_01v8 switch       w 1    l 0.5  nf 1 guard 0 botc 0
device sky130_fd_pr__pfet_01v8 pcas_diode   w 2    l 4    nf 1 guard 0 botc 0

# passives
device sky130_fd_pr__res_high_po_1p41 resistors l 60 nx 7 guard 0
device sky130_fd_pr__cap_mim_m3_1 capacitor w 8 l 8 nx 1 ny 1

select top cell
gds write $::env(LAYOUT_DEVICES)
quit -noprompt
