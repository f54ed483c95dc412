# Capacitance multiplier layout

# Library, which reads the parameters
set cell_name cap_multiplier
source layout/library.tcl
set port_order $cm_ports

# Device classes
# The devices have no tap rings of their own; the guard rings and the tap rows between the rows
# tie their bodies.
puts "cap_multiplier: generating transistor units"
set class_unit [unit_classes $cm_device 0]

# Generate the MiM unit
puts "cap_multiplier: generating the MiM unit"
set mim_w [dict get $cm_mim w]
set mim_l [dict get $cm_mim l]
set mim_nx [dict get $cm_mim nx]
set mim_ny [dict get $cm_mim ny]
if {$mim_w > 30.0 || $mim_l > 30.0} {
    error "cap_multiplier: MiM units are limited to 30 um, got $mim_w x $mim_l"
}
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $mim_w l $mim_l nx 1 ny 1]
set mim_rects [save_generated $mim_cell]
lassign [cell_extent $mim_rects] mx1 my1 mx2 my2
lassign [bounding_box [layer_rects $mim_rects {mimcapcontact}]] cx1 cy1 cx2 cy2
set mim_pitch_x [expr {$mx2 - $mx1 + $mim_gap}]
set mim_pitch_y [expr {$my2 - $my1 + $mim_gap}]
set mim_width [expr {($mim_nx - 1) * $mim_pitch_x + $mx2 - $mx1}]
set mim_height [expr {($mim_ny - 1) * $mim_pitch_y + $my2 - $my1}]

# Check the mirror pattern
set pattern_rows {}
foreach text $cm_pattern {
    lappend pattern_rows $text
}
set pattern_columns [string length [lindex $pattern_rows 0]]
set pattern_text [join $pattern_rows ""]
foreach text $pattern_rows {
    if {[string length $text] != $pattern_columns} {
        error "cap_multiplier: cm_pattern rows differ in length"
    }
}
if {[regexp {[^01D]} $pattern_text]} {
    error "cap_multiplier: cm_pattern may hold only 0, 1 and D"
}
if {[regexp -all {0} $pattern_text] != 1} {
    error "cap_multiplier: cm_pattern needs exactly one 0"
}
set mirror_count 0
foreach instance $cm_instances {
    if {[dict get $instance name] eq "MN1"} {
        set mirror_count [dict get $instance m]
    }
}
if {[regexp -all {1} $pattern_text] != $mirror_count} {
    error "cap_multiplier: cm_pattern holds [regexp -all {1} $pattern_text] units, MN1 has m = $mirror_count"
}

# Map pattern to devices
set mirror_rows {}
foreach text [lreverse $pattern_rows] {
    set devices {}
    foreach symbol [split $text ""] {
        switch -- $symbol {
            0 {lappend devices [device MN A D0 VSS VSS]}
            1 {lappend devices [device MN A D1 VSS VSS]}
            D {lappend devices [device MN VSS VSS VSS VSS]}
        }
    }
    lappend mirror_rows $devices
}

# List the other devices
# MN0 and MN1 are placed by the pattern; every other instance is drawn as m separate units.
lassign [devices_by_kind $cm_instances $cm_device {MN0 MN1}] other_n other_p

# Order nets
# VMULT leads so that the MiM bottom plate reaches its trunk on metal3 without crossing another.
set net_order [order_nets {VMULT A VSS VDD IREF TRIM VCASN} $cm_instances]

# Build the mirror grid rows
# Every grid row gets the same track list so that the grid pitch stays regular.
set mirror_pitch_x [expr {[unit_width [lindex $mirror_rows 0 0]] + $unit_gap}]
set mirror_gate_nets {}
set mirror_diffusion_nets {}
set grid_rows {}
foreach devices $mirror_rows {
    set offsets {}
    for {set column 0} {$column < $pattern_columns} {incr column} {
        lappend offsets [expr {$column * $mirror_pitch_x}]
    }
    set row [make_row $devices $offsets]
    lappend mirror_gate_nets {*}[dict get $row gate_nets]
    lappend mirror_diffusion_nets {*}[dict get $row diffusion_nets]
    lappend grid_rows $row
}
set rows {}
foreach row $grid_rows {
    dict set row gate_nets [ordered_nets $mirror_gate_nets]
    dict set row diffusion_nets [ordered_nets $mirror_diffusion_nets]
    lappend rows $row
}
set mirror_width [expr {$pattern_columns * $mirror_pitch_x - $unit_gap}]

# Pack the other devices
# Rows are as wide as the MiM array, or, for a narrow array, about the square root of twice
# the devices' area, which leaves room for the channels.
set other_area 0
foreach item [concat $other_n $other_p] {
    set other_area [expr {$other_area + double([unit_width $item]) * [unit_height $item]}]
}
set row_limit [expr {max($mirror_width, $mim_width, int(sqrt(2.0 * $other_area)))}]
lappend rows {*}[pack_rows $other_n $row_limit] {*}[pack_rows $other_p $row_limit]
puts "cap_multiplier: [llength $rows] rows, mirror grid ${pattern_columns}x[llength $pattern_rows]"

# Stack rows and channels, with room for the rings and tap rows
set top [stack_rows $rows {*}[ring_gaps]]

# Start the top cell
puts "cap_multiplier: placing transistors"
load $cell_name
snap internal
set block_right [place_rows $rows]

# Guard rings and tap rows
set rings [ring_bounds $block_right $top]
draw_ring psubdiff psubdiffcont {*}[dict get $rings n]
draw_ring nsubdiff nsubdiffcont {*}[dict get $rings p]
draw_well_and_tap_rows $rings

# Place MiM over transistors
# Under it the block uses only metal1 and metal2; its metal3 trunks stay to the right.
puts "cap_multiplier: placing the MiM array"
set bus_bottom $channel_margin
set bus_top [expr {$bus_bottom + $mim_bus_height}]
set mim_left 0
set mim_bottom [expr {$bus_top + $mim_clearance}]
set mim_right [expr {$mim_left + $mim_width}]
set mim_top [expr {$mim_bottom + $mim_height}]
for {set column 0} {$column < $mim_nx} {incr column} {
    set origin_x [expr {$mim_left + $column * $mim_pitch_x - $mx1}]
    for {set row 0} {$row < $mim_ny} {incr row} {
        place_cell $mim_cell $origin_x [expr {$mim_bottom + $row * $mim_pitch_y - $my1}]
    }

    # Tie top plates to bus
    set center [expr {$origin_x + ($cx1 + $cx2) / 2}]
    set plate_center [expr {$mim_bottom + ($mim_ny - 1) * $mim_pitch_y - $my1 + ($cy1 + $cy2) / 2}]
    draw_rect metal4 [expr {$center - $mim_stripe_width / 2}] $bus_bottom \
        [expr {$center + $mim_stripe_width / 2}] $plate_center
}

# Join bottom plates on metal3
draw_rect metal3 $mim_left $mim_bottom $mim_right $mim_top

# Trunk columns
# VMULT comes first in net_order, so the bottom plate reaches it on metal3 without crossing
# another trunk.
set trunk_nets [concat {VMULT A} $port_order]
dict for {key xs} $track_vias {
    lappend trunk_nets [lindex $key 2]
}
set trunk_nets [ordered_nets $trunk_nets]
set trunk_start [expr {max([dict get $rings right] + $ring_well_enclosure, $mim_right) + $mim_clearance + $trunk_width / 2}]
trunk_columns $trunk_nets $trunk_start

# Draw tracks to trunks
puts "cap_multiplier: routing tracks and trunks"
route_tracks
tie_rings $rings

# Connect top plates to A
set a_x [dict get $trunk_x A]
set bus_center [expr {($bus_bottom + $bus_top) / 2}]
draw_rect metal4 $mim_left $bus_bottom [expr {$a_x + $trunk_width / 2}] $bus_top
draw_square via3 $a_x $bus_center $mim_via_size
extend_trunk A $bus_center

# Connect bottom plates to VMULT
set vmult_x [dict get $trunk_x VMULT]
set strap_bottom [expr {$mim_bottom + [to_grid 1.0]}]
set strap_top [expr {$strap_bottom + [to_grid 2.0]}]
draw_rect metal3 $mim_right $strap_bottom [expr {$vmult_x + $trunk_width / 2}] $strap_top
extend_trunk VMULT $strap_bottom
extend_trunk VMULT $strap_top

# Draw the trunks
draw_trunks $trunk_nets $bus_center

# Label ports on trunks
puts "cap_multiplier: labelling ports"
label_ports $port_order

# Write the results
finish_cell $cell_name $gds_file
quit -noprompt
