# Charge pump layout

# Library, which reads the parameters
set cell_name charge_pump
source layout/library.tcl

# Device classes
# The devices have no tap rings of their own; the guard rings and the tap rows between the rows
# tie their bodies.
puts "charge_pump: generating transistor units"
set class_unit [unit_classes $cp_device 0]

# Order nets
# Ports first, then the mirror and bias nets, so that their tracks sit low in each channel.
set net_order [order_nets [concat $cp_ports {IBIAS VCN VCP PR VDM}] $cp_instances]

# List the devices by kind
lassign [devices_by_kind $cp_instances $cp_device] devices_n devices_p

# Pack rows
# Rows are as wide as the widest device, or about the square root of twice the devices' area.
set device_area 0
set widest 0
foreach item [concat $devices_n $devices_p] {
    set device_area [expr {$device_area + double([unit_width $item]) * [unit_height $item]}]
    set widest [expr {max($widest, [unit_width $item])}]
}
set row_limit [expr {max($widest, int(sqrt(2.0 * $device_area)))}]
set rows_n [pack_rows $devices_n $row_limit]
set rows_p [pack_rows $devices_p $row_limit]
set rows [concat $rows_n $rows_p]
puts "charge_pump: [llength $rows_n] nfet rows and [llength $rows_p] pfet rows"

# Stack rows and channels, with room for the rings and tap rows
set top [stack_rows $rows {*}[ring_gaps]]

# Start the top cell
puts "charge_pump: placing transistors"
load $cell_name
snap internal
set block_right [place_rows $rows]

# Guard rings
# A p+ substrate ring around the nfet rows and an n+ ring in the n-well around the pfet rows,
# with tap rows between the rows of each.
puts "charge_pump: drawing the guard rings and tap rows"
set rings [ring_bounds $block_right $top]
draw_ring psubdiff psubdiffcont {*}[dict get $rings n]
draw_ring nsubdiff nsubdiffcont {*}[dict get $rings p]
draw_well_and_tap_rows $rings

# Trunk columns
set trunk_nets $cp_ports
dict for {key xs} $track_vias {
    lappend trunk_nets [lindex $key 2]
}
set trunk_nets [ordered_nets [lsort -unique $trunk_nets]]
set trunk_start [expr {[dict get $rings right] + $ring_well_enclosure + $mim_clearance + $trunk_width / 2}]
trunk_columns $trunk_nets $trunk_start

# Draw tracks to trunks
puts "charge_pump: routing tracks and trunks"
route_tracks
tie_rings $rings

# Draw the trunks
draw_trunks $trunk_nets 0

# Label ports on trunks
puts "charge_pump: labelling ports"
label_ports $cp_ports

# Check the rules
drc check
drc catchup
drc count total

# Write the results
finish_cell $cell_name $gds_file
quit -noprompt
