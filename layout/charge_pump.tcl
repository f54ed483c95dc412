# Charge pump layout

# Library, which reads the parameters
set cell_name charge_pump
source layout/library.tcl

# Mirror units
# The 8 um long mirror sources are split into units of two fingers, one share of the reference
# current each, so that the reference and its outputs can be interleaved (below).
set mirror_n {MNR MND MNP MNM MNX MNB}
set mirror_p {MPR MPU}
lassign [split_into_units $cp_instances $cp_device {NR NO NM NB PO} 2] instances sizes

# Device classes
# The devices have no tap rings of their own; the guard rings and the tap rows between the rows
# tie their bodies.
puts "charge_pump: generating transistor units"
set class_unit [unit_classes $sizes 0]

# Order nets
# Ports first, then the mirror and bias nets, so that their tracks sit low in each channel.
set net_order [order_nets [concat $cp_ports {IBIAS VCN VCP PR VDM}] $instances]

# List the devices by kind, the mirror units first and interleaved
# With the units of a mirror's reference and outputs spread over the same rows, each sees the same
# mean resistive drop along its supply track, which a run with wire resistance showed as a 1.2 %
# UP/DOWN mismatch when each mirror device was drawn in one block.
set groups_n {}
foreach item [named_instances $instances $mirror_n] {
    lappend groups_n [lindex [devices_by_kind [list $item] $sizes] 0]
}
set groups_p {}
foreach item [named_instances $instances $mirror_p] {
    lappend groups_p [lindex [devices_by_kind [list $item] $sizes] 1]
}
lassign [devices_by_kind $instances $sizes [concat $mirror_n $mirror_p]] others_n others_p
set devices_n [concat [interleave $groups_n] $others_n]
set devices_p [concat [interleave $groups_p] $others_p]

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
