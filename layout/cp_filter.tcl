# cp_filter layout: the charge pump, the DC servo and the capacitance multiplier as subcells in a
# row, the zero resistor R above the charge pump, the MiM units of C3 over the servo (whose
# integrating capacitor lies under them), and a routing channel above the row

# Library, which reads the parameters
set cell_name cp_filter
source layout/library.tcl
addpath $mag_dir

# Subcells from left to right: instance, cell, and the top net of each of the cell's ports
set subcells {
    {xcp charge_pump {VDD VDD VSS VSS IBIAS IBIAS UP UP DN DN VCTRL VCTRL IMULT IREF}}
    {xds dc_servo {VDD VDD VSS VSS IBIAS IBIAS VCTRL VCTRL VMULT VMULT TRIM TRIM}}
    {xcm cap_multiplier {VDD VDD VSS VSS IREF IREF TRIM TRIM VMULT VMULT}}
}

# Channel tracks from the bottom up, the supplies 2 um wide for the 0.2 mA that they carry
set track_order {IREF TRIM VMULT VCTRL DN UP IBIAS VSS VDD}
set track_widths [dict create VDD [to_grid 2.0] VSS [to_grid 2.0]]
set track_space [to_grid 0.80]
set cell_gap [to_grid 4.0]

# Read the subcells
# Each cell's box comes from Magic, its ports from its saved view; every port must have a top net.
set extents {}
set cell_ports {}
foreach item $subcells {
    lassign $item instance cell nets
    load $cell
    select top cell
    lappend extents [box values]
    set ports [read_mag_ports $mag_dir/$cell.mag]
    foreach net [dict keys $ports] {
        if {![dict exists $nets $net]} {
            error "cp_filter: port $net of $cell has no net in the top cell"
        }
    }
    foreach net [dict keys $nets] {
        if {![dict exists $ports $net]} {
            error "cp_filter: $cell has no port $net"
        }
    }
    lappend cell_ports $ports
}

# Generate C3's MiM unit and R, before the top cell is loaded for editing
puts "cp_filter: generating the MiM unit of C3 and R"
set c3_unit [mim_unit [dict get $cf_c3 w] [dict get $cf_c3 l]]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_1p41 \
    w [dict get $cf_resistor w] l [dict get $cf_resistor l] guard 0]
set resistor_rects [save_generated $resistor]

# Start the top cell
load $cell_name
snap internal

# Place the subcells in a row
puts "cp_filter: placing the subcells"
set origins [row_origins $extents $cell_gap]
set pins {}
set tops {}
set places [dict create]
foreach item $subcells extent $extents origin $origins ports $cell_ports {
    lassign $item instance cell nets
    lassign $origin ox oy
    place_cell $cell $ox $oy
    identify $instance
    lassign $extent x1 y1 x2 y2
    dict set places $instance [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    lappend tops [expr {$oy + $y2}]

    # Each port's trunk rises from its label to the channel
    dict for {net box} $ports {
        lassign $box bx1 by1 bx2 by2
        lappend pins [list [dict get $nets $net] [expr {$ox + ($bx1 + $bx2) / 2}] [expr {$oy + $by1}]]
    }
}

# C3 over the servo's capacitor
# Its bottom plates join on metal3 and go to VSS; its top plates join on metal4 stripes and a bus
# above the array, and go to VCTRL; both rise on metal3 to the channel. The servo uses metal3
# only in its trunks, at its right, so the array, its bus and the columns above them keep
# mim_clearance from the servo's metal3 and stay inside its box.
puts "cp_filter: placing C3 over the servo"
set c3_nx [dict get $cf_c3 nx]
set c3_ny [dict get $cf_c3 ny]
lassign [mim_array_size $c3_unit $c3_nx $c3_ny] c3_pitch_x c3_pitch_y c3_width c3_height
lassign [dict get $places xds] sx1 sy1 sx2 sy2
set servo_origin [lindex $origins 1]
set servo_metal3 {}
foreach rect [layer_rects [read_mag_rects $mag_dir/dc_servo.mag] {metal3 metal4 via3}] {
    lassign $rect rx1 ry1 rx2 ry2
    lappend servo_metal3 [list [expr {$rx1 + [lindex $servo_origin 0]}] [expr {$ry1 + [lindex $servo_origin 1]}] \
        [expr {$rx2 + [lindex $servo_origin 0]}] [expr {$ry2 + [lindex $servo_origin 1]}]]
}
# The array is centred on the box of the servo's capacitor units, as far as the servo's own box
# lets it and its bus above it go
lassign [read_box $mag_dir/dc_servo.capacitor] cx1 cy1 cx2 cy2
lassign $servo_origin sox soy
set c3_left [expr {$sox + ($cx1 + $cx2 - $c3_width) / 2}]
set c3_left [expr {max($sx1 + $mim_clearance, min($c3_left, $sx2 - $mim_clearance - $c3_width))}]
set c3_bottom [expr {$soy + ($cy1 + $cy2 - $c3_height) / 2}]
set c3_bottom [expr {max($sy1 + $mim_clearance, min($c3_bottom, \
    $sy2 - 2 * $mim_clearance - $mim_bus_height - $c3_height))}]
set c3_top [expr {$c3_bottom + $c3_height}]
set bus_bottom [expr {$c3_top + $mim_clearance}]
set bus_top [expr {$bus_bottom + $mim_bus_height}]
set c3_right [expr {$c3_left + $c3_width}]
set keep_out [list [expr {$c3_left - $mim_clearance}] [expr {$c3_bottom - $mim_clearance}] \
    [expr {$c3_right + $mim_clearance}] $sy2]
foreach rect $servo_metal3 {
    if {[boxes_overlap $rect $keep_out]} {
        error "cp_filter: C3 at [to_microns $c3_left] um would meet the servo's metal3 or metal4 at [to_microns [lindex $rect 0]] um"
    }
}
if {$bus_top + $mim_clearance > $sy2} {
    error "cp_filter: C3 and its bus are higher than the servo"
}
place_mim_array $c3_unit $c3_nx $c3_ny $c3_left $c3_bottom
draw_rect metal3 $c3_left $c3_bottom $c3_right $c3_top
lassign [mim_contact_places $c3_unit $c3_nx $c3_ny $c3_left $c3_bottom] c3_columns c3_rows
foreach center $c3_columns {
    draw_rect metal4 [expr {$center - $mim_stripe_width / 2}] [lindex $c3_rows 0] \
        [expr {$center + $mim_stripe_width / 2}] $bus_top
}
set vctrl_x [expr {$c3_left + $trunk_width / 2}]
draw_rect metal4 [expr {$vctrl_x - $trunk_width / 2}] $bus_bottom \
    [expr {[lindex $c3_columns end] + $mim_stripe_width / 2}] $bus_top
set bus_center [expr {($bus_bottom + $bus_top) / 2}]
draw_square via3 $vctrl_x $bus_center $mim_via_size
lappend pins [list VCTRL $vctrl_x $bus_center]
lappend pins [list VSS [expr {$c3_right - $trunk_width / 2}] [expr {$c3_top - $trunk_width}]]

# R above the charge pump
# Its ends carry metal1; each gets a via stack to a metal3 pin, the lower end's pin beside the body.
puts "cp_filter: placing R"
lassign [cell_extent $resistor_rects] rx1 ry1 rx2 ry2
lassign [dict get $places xcp] px1 py1 px2 py2
set r_x [expr {$px1 + $mim_clearance - $rx1}]
set r_y [expr {$py2 + $mim_clearance - $ry1}]
place_cell $resistor $r_x $r_y
lappend tops [expr {$r_y + $ry2}]
set ends [lsort -integer -index 1 [merge_touching [layer_rects $resistor_rects {metal1}]]]
if {[llength $ends] != 2} {
    error "cp_filter: R has [llength $ends] metal1 ends, expected 2"
}
foreach end $ends net {VMULT VCTRL} side {1 0} {
    lassign $end ex1 ey1 ex2 ey2
    set x [expr {$r_x + ($ex1 + $ex2) / 2}]
    set y [expr {$r_y + ($ey1 + $ey2) / 2}]
    set pin_x [expr {$x + $side * [to_grid 3.0]}]
    draw_via1 $x $y
    draw_rect metal2 [expr {$x - $via2_size / 2 - $track_end}] [expr {$y - $trunk_width / 2}] \
        [expr {$pin_x + $via2_size / 2 + $track_end}] [expr {$y + $trunk_width / 2}]
    draw_square via2 $pin_x $y $via2_size
    lappend pins [list $net $pin_x [expr {$y - $trunk_width / 2}]]
}

# The channel
puts "cp_filter: routing the channel"
set channel_bottom [expr {[tcl::mathfunc::max {*}$tops] + $mim_clearance}]
set tracks [channel_tracks $track_order $track_widths $channel_bottom $track_space]
set right 0
foreach extent [dict values $places] {
    set right [expr {max($right, [lindex $extent 2])}]
}

# Top ports at the right end of the channel, one metal3 pin a port rising to the top edge
set cell_top [expr {$channel_top + $mim_clearance}]
set index 1
foreach net $cf_ports {
    set x [expr {$right + $mim_clearance + ($index - 1) * $trunk_pitch}]
    lappend pins [list $net $x [lindex [dict get $tracks $net] 0]]
    dict set port_x $net $x
    incr index
}
draw_channel $tracks $pins

# Label the ports
puts "cp_filter: labelling ports"
set index 1
foreach net $cf_ports {
    label_pin $net $index [dict get $port_x $net] [lindex [dict get $tracks $net] 0] $cell_top
    incr index
}

# Write the results
finish_cell $cell_name $gds_file
quit -noprompt
