# ==============================================================================
# switch_device.tcl: one kit-drawn transistor for a layout script to place
# ==============================================================================

# The device is drawn at x um without a guard ring, since the layout script
# draws the wells and their ties, and its cell is renamed to name so that the
# script finds it. Sourced by wb_hold_devices.tcl and wb_mdoa_devices.tcl.
proc device {name x generator args} {
    box ${x}um 0 ${x}um 0
    magic::gencell sky130::$generator $name {*}$args guard 0
    cellname rename [instance list celldef $name] $name
}
