# Charge pump layout

# Library, which reads the parameters
set cell_name charge_pump
source layout/library.tcl

# Device classes
# The devices have no tap rings of their own; the guard rings and the tap rows between the rows
# tie their bodies.
puts "charge_pump: generating transistor units"
set class_unit [dict create]
dict for {class size} $cp_device {
    dict set class_unit $class [transistor_unit sky130_fd_pr__[dict get $size kind]_01v8 \
        [dict get $size w] [dict get $size l] [dict get $size nf] 0]
}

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

# Stack rows and channels
# The gap between the nfet and pfet rows holds the top of the substrate ring, the well gap and the
# bottom of the n-well ring; the gap between two rows of a kind holds a tap row.
set ring_pitch [expr {$ring_width + $ring_clearance}]
set ring_gap [expr {2 * $ring_pitch + $ring_well_enclosure + $ring_clearance}]
set tap_gap [expr {$ring_width + 2 * $ring_clearance}]
set top [stack_rows $rows $ring_gap $tap_gap]
set change_y [dict get $track_y kind_change]

# Start the top cell
puts "charge_pump: placing transistors"
load $cell_name
snap internal
set block_right [place_rows $rows]

# Draw a tap ring
# The tap and its contacts run along the four sides, with plain tap at the corners as in the
# device generator's own rings; local interconnect covers it all.
proc draw_ring {tap contact x1 y1 x2 y2} {
    global ring_width ring_contact_gap
    set xi1 [expr {$x1 + $ring_width}]
    set yi1 [expr {$y1 + $ring_width}]
    set xi2 [expr {$x2 - $ring_width}]
    set yi2 [expr {$y2 - $ring_width}]
    foreach side [list [list $x1 $y1 $x2 $yi1] [list $x1 $yi2 $x2 $y2] \
            [list $x1 $y1 $xi1 $y2] [list $xi2 $y1 $x2 $y2]] {
        draw_rect $tap {*}$side
        draw_rect locali {*}$side
    }
    set gap $ring_contact_gap
    draw_rect $contact [expr {$x1 + $gap}] $y1 [expr {$x2 - $gap}] $yi1
    draw_rect $contact [expr {$x1 + $gap}] $yi2 [expr {$x2 - $gap}] $y2
    draw_rect $contact $x1 [expr {$y1 + $gap}] $xi1 [expr {$y2 - $gap}]
    draw_rect $contact $xi2 [expr {$y1 + $gap}] $x2 [expr {$y2 - $gap}]
}

# Tie a ring to its trunk
# A metal1 pad on the ring's corner side, then via1 and a metal2 strap to the trunk's column.
proc tie_ring {net x y trunk_x} {
    global mcon_size via1_size via2_size track_width track_end
    set half [expr {$track_width / 2}]
    draw_rect viali [expr {$x - $mcon_size / 2}] [expr {$y - $mcon_size / 2}] \
        [expr {$x + $mcon_size / 2}] [expr {$y + $mcon_size / 2}]
    draw_via1 $x $y
    draw_rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_rect metal2 [expr {$x - $via1_size / 2 - $track_end}] [expr {$y - $half}] \
        [expr {$trunk_x + $via2_size / 2 + $track_end}] [expr {$y + $half}]
    draw_square via2 $trunk_x $y $via2_size
    extend_trunk $net $y
}

# Draw a tap row across a ring
# Its ends join the ring's sides, so each row of devices sits in a closed ring of its own.
proc draw_tap_row {tap contact x1 x2 y} {
    global ring_width ring_contact_gap
    set y1 [expr {$y - $ring_width / 2}]
    set y2 [expr {$y1 + $ring_width}]
    draw_rect $tap $x1 $y1 $x2 $y2
    draw_rect locali $x1 $y1 $x2 $y2
    draw_rect $contact [expr {$x1 + $ring_contact_gap}] $y1 [expr {$x2 - $ring_contact_gap}] $y2
}

# Guard rings
# A p+ substrate ring around the nfet rows and an n+ ring in the n-well around the pfet rows,
# with tap rows between the rows of each.
puts "charge_pump: drawing the guard rings and tap rows"
set ring_left [expr {-$ring_pitch}]
set ring_right [expr {$block_right + $ring_pitch}]
set n_bottom [expr {-$ring_pitch}]
set n_top [expr {$change_y + $ring_pitch}]
set p_bottom [expr {$n_top + $ring_well_enclosure + $ring_clearance}]
set p_top [expr {$top + $ring_pitch}]
draw_ring psubdiff psubdiffcont $ring_left $n_bottom $ring_right $n_top
draw_ring nsubdiff nsubdiffcont $ring_left $p_bottom $ring_right $p_top
draw_rect nwell [expr {$ring_left - $ring_well_enclosure}] [expr {$p_bottom - $ring_well_enclosure}] \
    [expr {$ring_right + $ring_well_enclosure}] [expr {$p_top + $ring_well_enclosure}]
foreach tap_row $tap_rows {
    lassign $tap_row kind y
    if {$kind eq "n"} {
        draw_tap_row psubdiff psubdiffcont $ring_left $ring_right $y
    } else {
        draw_tap_row nsubdiff nsubdiffcont $ring_left $ring_right $y
    }
}

# Trunk columns
set trunk_nets $cp_ports
dict for {key xs} $track_vias {
    lappend trunk_nets [lindex $key 2]
}
set trunk_nets [ordered_nets [lsort -unique $trunk_nets]]
set trunk_start [expr {$ring_right + $ring_well_enclosure + $mim_clearance + $trunk_width / 2}]
trunk_columns $trunk_nets $trunk_start

# Draw tracks to trunks
puts "charge_pump: routing tracks and trunks"
route_tracks
set tie_x [expr {$ring_right - $ring_width / 2}]
tie_ring VSS $tie_x [expr {$n_bottom + $ring_width / 2}] [dict get $trunk_x VSS]
tie_ring VDD $tie_x [expr {$p_top - $ring_width / 2}] [dict get $trunk_x VDD]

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
