# Capacitance multiplier layout

# Paths
set cell_name cap_multiplier
set parameter_file design/cp_filter.tcl
set mag_dir build/mag
set gds_file build/gds/cap_multiplier.gds

# Read parameters
puts "cap_multiplier: reading $parameter_file"
source $parameter_file
file mkdir $mag_dir [file dirname $gds_file]

# Remove the old top cell
# Otherwise load reads the last run's cell back instead of starting empty.
file delete -force $mag_dir/$cell_name.mag

# Grid helpers
# Magic's internal unit for sky130A is 5 nm; every coordinate below counts those units.
proc to_grid {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc to_microns {units} {
    return [format %.2f [expr {$units / 200.0}]]
}

# Routing dimensions
set track_width [to_grid 0.30]
set track_pitch [to_grid 0.60]
set via1_size [to_grid 0.26]
set via2_size [to_grid 0.28]
set via_pad [to_grid 0.04]
set track_end [to_grid 0.10]
set stub_width [to_grid 0.30]
set trunk_width [to_grid 0.60]
set trunk_pitch [to_grid 1.40]
set trunk_end [to_grid 0.10]
set trunk_min_length [to_grid 1.00]
set unit_gap [to_grid 0.30]
set channel_margin [to_grid 0.40]
set well_gap [to_grid 1.50]
set leg_overlap [to_grid 0.05]
set mim_gap [to_grid 1.20]
set mim_clearance [to_grid 2.00]
set mim_bus_height [to_grid 1.00]
set mim_stripe_width [to_grid 2.00]
set mim_via_size [to_grid 0.40]
set port_order $cm_ports

# Box helpers
proc boxes_touch {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc boxes_overlap {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc bounding_box {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach item $boxes {
        lassign $item bx1 by1 bx2 by2
        set x1 [expr {min($x1, $bx1)}]
        set y1 [expr {min($y1, $by1)}]
        set x2 [expr {max($x2, $bx2)}]
        set y2 [expr {max($y2, $by2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Merge touching boxes
proc merge_touching {boxes} {
    set groups {}
    foreach item $boxes {
        set merged $item
        set changed 1
        while {$changed} {
            set changed 0
            set remaining {}
            foreach group $groups {
                if {[boxes_touch $group $merged]} {
                    set merged [bounding_box [list $group $merged]]
                    set changed 1
                } else {
                    lappend remaining $group
                }
            }
            set groups $remaining
        }
        lappend groups $merged
    }
    return $groups
}

# Drawing helpers
proc draw_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc draw_square {layer x y size} {
    set half [expr {$size / 2}]
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a padded via1
# Both Magic (directional surround) and the KLayout deck (via.5a corners) want this extra metal1.
proc draw_via1 {x y} {
    global via1_size via_pad
    set half [expr {$via1_size / 2}]
    draw_rect metal1 [expr {$x - $half}] [expr {$y - $half - $via_pad}] \
        [expr {$x + $half}] [expr {$y + $half + $via_pad}]
    draw_square via1 $x $y $via1_size
}

proc place_cell {cell x y} {
    box values $x $y $x $y
    return [getcell $cell child 0 0]
}

# Read rectangles by layer
proc read_mag_rects {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set rects [dict create]
    set layer ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            if {$numerator != 1 || $denominator != 2} {
                error "cap_multiplier: $path uses magscale $numerator $denominator, expected 1 2"
            }
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc layer_rects {rects layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend found {*}[dict get $rects $layer]
        }
    }
    return $found
}

proc touches_layer {group rects layers} {
    foreach item [layer_rects $rects $layers] {
        if {[boxes_overlap $group $item]} {
            return 1
        }
    }
    return 0
}

proc cell_extent {rects} {
    set shapes {}
    dict for {layer items} $rects {
        if {$layer ne "checkpaint"} {
            lappend shapes {*}$items
        }
    }
    return [bounding_box $shapes]
}

# Save into the mag folder
# Magic 8.3 renames a cell saved as folder/name to that whole path, so save from inside the folder.
proc save_cell {cell} {
    global mag_dir
    set here [pwd]
    cd $mag_dir
    save $cell
    cd $here
}

# Save and read a generated cell
# Batch Magic wrote gencell cells as empty files under writeall, so each is saved on its own.
proc save_generated {cell} {
    global mag_dir
    load $cell
    save_cell $cell
    return [read_mag_rects $mag_dir/$cell.mag]
}

# Transistor units
set transistor_cache [dict create]

proc transistor_unit {model width length fingers} {
    global transistor_cache

    # Split the width per finger
    # The schematic's W is the total over nf fingers, while the generator's w is per finger.
    set finger_width [expr {round($width / double($fingers) * 100.0) / 100.0}]
    set key [list $model $finger_width $length $fingers]
    if {[dict exists $transistor_cache $key]} {
        return [dict get $transistor_cache $key]
    }
    if {$fingers > 1 && $length < 0.26} {
        error "cap_multiplier: $model l $length with nf $fingers puts gate contacts on both sides"
    }
    set cell [magic::gencell_makecell sky130::$model \
        w $finger_width l $length nf $fingers m 1 \
        guard 1 topc 1 botc 0 full_metal 1 viagl 100 \
        viasrc 100 viadrn 100 viagate 100]
    set rects [save_generated $cell]

    # Sort metal1 by contact
    set strips {}
    set gates {}
    set rings {}
    foreach group [merge_touching [layer_rects $rects {metal1 viali}]] {
        if {[touches_layer $group $rects {ndiffc pdiffc}]} {
            lappend strips $group
        } elseif {[touches_layer $group $rects {polycont}]} {
            lappend gates $group
        } elseif {[touches_layer $group $rects {psubdiffcont nsubdiffcont}]} {
            lappend rings $group
        }
    }
    if {[llength $strips] != $fingers + 1 || [llength $gates] == 0 || [llength $rings] != 1} {
        error "cap_multiplier: unexpected terminals in $cell"
    }

    # Split strips into drains and sources
    # The generator draws the first finger's drain on the left, then alternates.
    set drains {}
    set sources {}
    set index 0
    foreach strip [lsort -integer -index 0 $strips] {
        if {$index % 2 == 0} {
            lappend drains $strip
        } else {
            lappend sources $strip
        }
        incr index
    }
    set unit [dict create cell $cell extent [cell_extent $rects] \
        drains $drains sources $sources gate [bounding_box $gates] \
        ring [lindex $rings 0] kind [expr {[string match *pfet* $model] ? "p" : "n"}]]
    dict set transistor_cache $key $unit
    return $unit
}

# Device classes
puts "cap_multiplier: generating transistor units"
set class_unit [dict create]
dict for {class size} $cm_device {
    dict set class_unit $class [transistor_unit sky130_fd_pr__[dict get $size kind]_01v8 \
        [dict get $size w] [dict get $size l] [dict get $size nf]]
}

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

# Unit records
proc device {class gate drain source bulk} {
    global class_unit
    return [dict create geometry [dict get $class_unit $class] \
        gate $gate drain $drain source $source bulk $bulk]
}

proc repeat_device {count class gate drain source bulk} {
    set devices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend devices [device $class $gate $drain $source $bulk]
    }
    return $devices
}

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
set other_n {}
set other_p {}
foreach instance $cm_instances {
    set name [dict get $instance name]
    if {$name in {MN0 MN1}} {
        continue
    }
    set class [dict get $instance class]
    set units [repeat_device [dict get $instance m] $class [dict get $instance gate] \
        [dict get $instance drain] [dict get $instance source] [dict get $instance bulk]]
    if {[dict get $cm_device $class kind] eq "nfet"} {
        lappend other_n {*}$units
    } else {
        lappend other_p {*}$units
    }
}

# Order nets
# VMULT leads so that the MiM bottom plate reaches its trunk on metal3 without crossing another.
set net_order {VMULT A VSS VDD IREF TRIM VCASN VCASP}
foreach instance $cm_instances {
    foreach role {drain gate source bulk} {
        if {[dict get $instance $role] ni $net_order} {
            lappend net_order [dict get $instance $role]
        }
    }
}

proc ordered_nets {nets} {
    global net_order
    set ordered {}
    foreach net $net_order {
        if {[lsearch -exact $nets $net] >= 0} {
            lappend ordered $net
        }
    }
    return $ordered
}

proc unit_width {device} {
    lassign [dict get $device geometry extent] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc unit_height {device} {
    lassign [dict get $device geometry extent] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Rows
# A row holds its devices with their x offsets, and the nets of its gate and diffusion tracks.
proc make_row {devices offsets} {
    set gate_nets {}
    set diffusion_nets {}
    set height 0
    foreach item $devices {
        lappend gate_nets [dict get $item gate]
        lappend diffusion_nets [dict get $item drain] [dict get $item source] [dict get $item bulk]
        set height [expr {max($height, [unit_height $item])}]
    }
    return [dict create devices $devices offsets $offsets \
        kind [dict get [lindex $devices 0] geometry kind] height $height \
        gate_nets [ordered_nets $gate_nets] diffusion_nets [ordered_nets $diffusion_nets]]
}

# Pack devices into rows
proc pack_rows {devices limit} {
    global unit_gap
    set rows {}
    set current {}
    set offsets {}
    set cursor 0
    foreach item $devices {
        set width [unit_width $item]
        if {[llength $current] > 0 && $cursor + $width > $limit} {
            lappend rows [make_row $current $offsets]
            set current {}
            set offsets {}
            set cursor 0
        }
        lappend current $item
        lappend offsets $cursor
        set cursor [expr {$cursor + $width + $unit_gap}]
    }
    if {[llength $current] > 0} {
        lappend rows [make_row $current $offsets]
    }
    return $rows
}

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

# Stack rows and channels
# Each channel holds the gate tracks of the row below, then the diffusion tracks of the row above,
# so gate stubs rising and diffusion legs falling never meet on metal1.
set track_y [dict create]
set row_bottoms {}
set cursor 0
set previous_gate_nets {}
set previous_kind ""
set row_index 0
foreach row $rows {
    set cursor [expr {$cursor + $channel_margin}]
    if {$previous_kind ne "" && $previous_kind ne [dict get $row kind]} {
        set cursor [expr {$cursor + $well_gap}]
    }
    foreach net $previous_gate_nets {
        dict set track_y [list [expr {$row_index - 1}] gate $net] [expr {$cursor + $track_width / 2}]
        set cursor [expr {$cursor + $track_pitch}]
    }
    foreach net [dict get $row diffusion_nets] {
        dict set track_y [list $row_index diffusion $net] [expr {$cursor + $track_width / 2}]
        set cursor [expr {$cursor + $track_pitch}]
    }
    set cursor [expr {$cursor + $channel_margin}]
    lappend row_bottoms $cursor
    set cursor [expr {$cursor + [dict get $row height]}]
    set previous_gate_nets [dict get $row gate_nets]
    set previous_kind [dict get $row kind]
    incr row_index
}
set cursor [expr {$cursor + $channel_margin}]
foreach net $previous_gate_nets {
    dict set track_y [list [expr {$row_index - 1}] gate $net] [expr {$cursor + $track_width / 2}]
    set cursor [expr {$cursor + $track_pitch}]
}

# Start the top cell
puts "cap_multiplier: placing transistors"
load $cell_name
snap internal
set track_vias [dict create]

# Draw a diffusion leg
proc draw_leg {strip origin_x origin_y track_center} {
    global leg_overlap
    lassign $strip x1 y1 x2 y2
    draw_rect metal1 [expr {$origin_x + $x1}] $track_center \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y1 + $leg_overlap}]
    set center [expr {$origin_x + ($x1 + $x2) / 2}]
    draw_via1 $center $track_center
    return $center
}

set row_index 0
set block_right 0
foreach row $rows bottom $row_bottoms {
    foreach item [dict get $row devices] offset [dict get $row offsets] {
        set unit [dict get $item geometry]
        lassign [dict get $unit extent] ex1 ey1 ex2 ey2
        set origin_x [expr {$offset - $ex1}]
        set origin_y [expr {$bottom - $ey1}]
        place_cell [dict get $unit cell] $origin_x $origin_y
        set block_right [expr {max($block_right, $offset + $ex2 - $ex1)}]

        # Connect drains, sources, ring
        foreach role {drain source bulk} strips [list [dict get $unit drains] \
                [dict get $unit sources] [list [dict get $unit ring]]] {
            set key [list $row_index diffusion [dict get $item $role]]
            foreach strip $strips {
                dict lappend track_vias $key [draw_leg $strip $origin_x $origin_y \
                    [dict get $track_y $key]]
            }
        }

        # Join gates, rise to track
        lassign [dict get $unit gate] gx1 gy1 gx2 gy2
        draw_rect metal1 [expr {$origin_x + $gx1}] [expr {$origin_y + $gy1}] \
            [expr {$origin_x + $gx2}] [expr {$origin_y + $gy2}]
        set key [list $row_index gate [dict get $item gate]]
        set center [expr {$origin_x + ($gx1 + $gx2) / 2}]
        set track_center [dict get $track_y $key]
        draw_rect metal1 [expr {$center - $stub_width / 2}] [expr {$origin_y + $gy2 - $leg_overlap}] \
            [expr {$center + $stub_width / 2}] $track_center
        draw_via1 $center $track_center
        dict lappend track_vias $key $center
    }

    # Merge p-row n-wells
    if {[dict get $row kind] eq "p"} {
        set last_offset [lindex [dict get $row offsets] end]
        set last_width [unit_width [lindex [dict get $row devices] end]]
        draw_rect nwell [lindex [dict get $row offsets] 0] $bottom \
            [expr {$last_offset + $last_width}] [expr {$bottom + [dict get $row height]}]
    }
    incr row_index
}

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
set trunk_start [expr {max($block_right, $mim_right) + $mim_clearance + $trunk_width / 2}]
set trunk_x [dict create]
set trunk_low [dict create]
set trunk_high [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$trunk_start + $index * $trunk_pitch}]
    incr index
}

proc extend_trunk {net y} {
    global trunk_low trunk_high
    if {![dict exists $trunk_low $net] || $y < [dict get $trunk_low $net]} {
        dict set trunk_low $net $y
    }
    if {![dict exists $trunk_high $net] || $y > [dict get $trunk_high $net]} {
        dict set trunk_high $net $y
    }
}

# Draw tracks to trunks
puts "cap_multiplier: routing tracks and trunks"
dict for {key xs} $track_vias {
    set net [lindex $key 2]
    set center [dict get $track_y $key]
    set left [expr {[tcl::mathfunc::min {*}$xs] - $via1_size / 2 - $track_end}]
    set right [expr {[dict get $trunk_x $net] + $via2_size / 2 + $track_end}]
    draw_rect metal2 $left [expr {$center - $track_width / 2}] $right [expr {$center + $track_width / 2}]
    draw_square via2 [dict get $trunk_x $net] $center $via2_size
    extend_trunk $net $center
}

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
# A port with no device left, such as TRIM with no MPT units, still gets a short labelled trunk.
foreach net $trunk_nets {
    if {![dict exists $trunk_low $net]} {
        extend_trunk $net $bus_center
    }
    set center [dict get $trunk_x $net]
    set low [expr {[dict get $trunk_low $net] - $via2_size / 2 - $trunk_end}]
    set high [expr {[dict get $trunk_high $net] + $via2_size / 2 + $trunk_end}]
    if {$high - $low < $trunk_min_length} {
        set high [expr {$low + $trunk_min_length}]
    }
    dict set trunk_high $net $high
    draw_rect metal3 [expr {$center - $trunk_width / 2}] $low [expr {$center + $trunk_width / 2}] $high
}

# Label ports on trunks
puts "cap_multiplier: labelling ports"
set index 1
foreach net $port_order {
    set center [dict get $trunk_x $net]
    set high [dict get $trunk_high $net]
    box values [expr {$center - $trunk_width / 2}] [expr {$high - $trunk_width}] \
        [expr {$center + $trunk_width / 2}] $high
    label $net c metal3
    port make $index
    port class inout
    if {$net eq "VDD"} {
        port use power
    } elseif {$net eq "VSS"} {
        port use ground
    } else {
        port use signal
    }
    incr index
}

# Write the results
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "cap_multiplier: cell is [to_microns [expr {$bx2 - $bx1}]] x [to_microns [expr {$by2 - $by1}]] um"
save_cell $cell_name
gds write $gds_file
puts "cap_multiplier: wrote $gds_file"
quit -noprompt
