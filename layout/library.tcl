# Layout library of the achene-loop cells
# Each cell script sets cell_name and then sources this file, which reads the design's layout
# parameters and clears the cell's old view.

# Paths
set parameter_file design/cp_filter.tcl
set mag_dir build/mag
set gds_file build/gds/$cell_name.gds

# Read parameters
puts "$cell_name: reading $parameter_file"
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

# Rule values, in um
# Metal and via sizes follow the kit's minimums with a margin; the gaps keep tap rings,
# wells and the MiM apart. tap_reach is the farthest a row's top may lie above the last tap
# before the row gets a tap row of its own, under the 15 um of the latch-up rules LU.2 and LU.3.
set rules [dict create \
    track_width 0.30 track_pitch 0.60 via1_size 0.26 via2_size 0.28 via_pad 0.04 \
    track_end 0.10 stub_width 0.30 trunk_width 0.60 trunk_pitch 1.40 trunk_end 0.10 \
    trunk_min_length 1.00 unit_gap 0.30 channel_margin 0.40 well_gap 1.50 leg_overlap 0.05 \
    mim_gap 1.20 mim_clearance 2.00 mim_bus_height 1.00 mim_stripe_width 2.00 mim_via_size 0.40 \
    ring_width 0.17 ring_contact_gap 0.36 ring_contact_pitch 10.00 ring_clearance 0.60 \
    ring_well_enclosure 0.40 mcon_size 0.17 tap_reach 10.00]
dict for {name value} $rules {
    set $name [to_grid $value]
}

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

# Internal units of half a lambda for each unit of a .mag file with this magscale line
proc mag_scale {path numerator denominator} {
    if {$numerator != 1 || $denominator ni {1 2}} {
        error "layout: $path uses magscale $numerator $denominator, expected 1 1 or 1 2"
    }
    return [expr {2 / $denominator}]
}

# Read rectangles by layer, in the internal units of half a lambda
# Magic writes a cell whose coordinates are all even in lambda, with no magscale line (1 1), and
# any other with magscale 1 2; a 0.75 um by 4 um nfet came out in lambda and was read at half size.
proc read_mag_rects {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set rects [dict create]
    set layer ""
    set scale 2
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [mag_scale $path $numerator $denominator]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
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

# With guard 0 the device has no tap ring of its own, and the cell's tap rows and rings tie its body.
proc transistor_unit {model width length fingers {guard 1}} {
    global transistor_cache

    # Split the width per finger
    # The schematic's W is the total over nf fingers, while the generator's w is per finger.
    set finger_width [expr {round($width / double($fingers) * 100.0) / 100.0}]
    set key [list $model $finger_width $length $fingers $guard]
    if {[dict exists $transistor_cache $key]} {
        return [dict get $transistor_cache $key]
    }
    if {$fingers > 1 && $length < 0.26} {
        error "layout: $model l $length with nf $fingers puts gate contacts on both sides"
    }
    set cell [magic::gencell_makecell sky130::$model \
        w $finger_width l $length nf $fingers m 1 \
        guard $guard topc 1 botc 0 full_metal 1 viagl 100 \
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
    if {[llength $strips] != $fingers + 1 || [llength $gates] == 0 || [llength $rings] != $guard} {
        error "layout: unexpected terminals in $cell"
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

# Generate the unit of each device class
proc unit_classes {sizes guard} {
    set units [dict create]
    dict for {class size} $sizes {
        dict set units $class [transistor_unit sky130_fd_pr__[dict get $size kind]_01v8 \
            [dict get $size w] [dict get $size l] [dict get $size nf] $guard]
    }
    return $units
}

# Order nets
# The given nets lead, then every other net of the instances in the order met.
proc order_nets {first instances} {
    set order $first
    foreach instance $instances {
        foreach role {drain gate source bulk} {
            if {[dict get $instance $role] ni $order} {
                lappend order [dict get $instance $role]
            }
        }
    }
    return $order
}

# List the devices by kind
# Each instance becomes m unit records; returns the nfet and the pfet records, less the skipped names.
proc devices_by_kind {instances sizes {skip {}}} {
    set devices_n {}
    set devices_p {}
    foreach instance $instances {
        if {[dict get $instance name] in $skip} {
            continue
        }
        set class [dict get $instance class]
        set units [repeat_device [dict get $instance m] $class [dict get $instance gate] \
            [dict get $instance drain] [dict get $instance source] [dict get $instance bulk]]
        if {[dict get $sizes $class kind] eq "nfet"} {
            lappend devices_n {*}$units
        } else {
            lappend devices_p {*}$units
        }
    }
    return [list $devices_n $devices_p]
}

# Split mirror devices into units
# Each instance of a listed class becomes m x nf / fingers copies of a unit of the given fingers,
# of class CLASS_unit, so that the units of several mirror devices can be interleaved along the
# rows. Returns the new instance list and the sizes with the unit classes added.
proc split_into_units {instances sizes classes fingers} {
    set split {}
    foreach instance $instances {
        set class [dict get $instance class]
        if {$class ni $classes} {
            lappend split $instance
            continue
        }
        set size [dict get $sizes $class]
        set nf [dict get $size nf]
        if {$nf % $fingers != 0} {
            error "layout: $class has $nf fingers, not a multiple of $fingers"
        }
        set unit_class ${class}_unit
        dict set sizes $unit_class [dict merge $size [dict create \
            w [expr {[dict get $size w] * $fingers / double($nf)}] nf $fingers]]
        dict set instance class $unit_class
        dict set instance m [expr {[dict get $instance m] * $nf / $fingers}]
        lappend split $instance
    }
    return [list $split $sizes]
}

# The instances of the given names, in the order of the names
proc named_instances {instances names} {
    set found {}
    foreach name $names {
        set match {}
        foreach instance $instances {
            if {[dict get $instance name] eq $name} {
                set match $instance
            }
        }
        if {$match eq ""} {
            error "layout: no instance $name"
        }
        lappend found $match
    }
    return $found
}

# Interleave groups of unit records
# Unit k of a group of n goes to position (k + 1/2) / n along the run, so every group spreads
# evenly over the same span and sees the same mean drop along a supply track; ties keep the
# groups' order.
proc interleave {groups} {
    set keyed {}
    set group_index 0
    foreach group $groups {
        set count [llength $group]
        set index 0
        foreach item $group {
            lappend keyed [list [expr {($index + 0.5) / $count}] $group_index $index $item]
            incr index
        }
        incr group_index
    }
    set ordered {}
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend ordered [lindex $entry 3]
    }
    return $ordered
}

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
# A device without a ring of its own needs no track for its body.
proc make_row {devices offsets} {
    set gate_nets {}
    set diffusion_nets {}
    set height 0
    foreach item $devices {
        lappend gate_nets [dict get $item gate]
        lappend diffusion_nets [dict get $item drain] [dict get $item source]
        if {[dict get $item geometry ring] ne ""} {
            lappend diffusion_nets [dict get $item bulk]
        }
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

# Stack rows and channels
# Each channel holds the gate tracks of the row below, then the diffusion tracks of the row above,
# so gate stubs rising and diffusion legs falling never meet on metal1. Where the device kind
# changes, well_gap goes below the gate tracks and the ring_gap argument above them; between rows
# of one kind the tap_gap argument does, and tap_rows records the kind and centre of each gap.
# The last row of each kind also gets a tap row right above it, under its gate tracks (which its
# gate stubs cross on metal1), because a row with many gate tracks otherwise left its diffusion
# more than 15 um from any tap (latch-up rules LU.2 and LU.3).
proc stack_rows {rows {ring_gap 0} {tap_gap 0}} {
    global channel_margin well_gap track_pitch track_width track_y row_bottoms tap_rows tap_reach
    set track_y [dict create]
    set row_bottoms {}
    set tap_rows {}
    set cursor 0
    set previous_gate_nets {}
    set previous_kind ""
    set row_index 0
    set last_tap 0
    foreach row $rows {
        set cursor [expr {$cursor + $channel_margin}]
        set change [expr {$previous_kind ne "" && $previous_kind ne [dict get $row kind]}]
        if {$change && $tap_gap > 0} {
            lappend tap_rows [list $previous_kind [expr {$cursor + $tap_gap / 2}]]
            set cursor [expr {$cursor + $tap_gap}]
        }
        if {$change} {
            set cursor [expr {$cursor + $well_gap}]
        }
        foreach net $previous_gate_nets {
            dict set track_y [list [expr {$row_index - 1}] gate $net] [expr {$cursor + $track_width / 2}]
            set cursor [expr {$cursor + $track_pitch}]
        }
        if {$change && $ring_gap > 0} {
            set cursor [expr {$cursor + $ring_gap}]
            dict set track_y kind_change [expr {$cursor - $ring_gap}]
            set last_tap $cursor
        } elseif {$previous_kind ne "" && $tap_gap > 0} {
            lappend tap_rows [list $previous_kind [expr {$cursor + $tap_gap / 2}]]
            set cursor [expr {$cursor + $tap_gap}]
            set last_tap $cursor
        }
        foreach net [dict get $row diffusion_nets] {
            dict set track_y [list $row_index diffusion $net] [expr {$cursor + $track_width / 2}]
            set cursor [expr {$cursor + $track_pitch}]
        }
        # A row whose top would lie farther than tap_reach from the last tap gets a tap row of its
        # own right under it, which its diffusion legs cross on metal1
        if {$tap_gap > 0 && $cursor + $channel_margin + [dict get $row height] - $last_tap > $tap_reach} {
            lappend tap_rows [list [dict get $row kind] [expr {$cursor + $tap_gap / 2}]]
            set cursor [expr {$cursor + $tap_gap}]
            set last_tap $cursor
        }
        set cursor [expr {$cursor + $channel_margin}]
        lappend row_bottoms $cursor
        set cursor [expr {$cursor + [dict get $row height]}]
        set previous_gate_nets [dict get $row gate_nets]
        set previous_kind [dict get $row kind]
        incr row_index
    }
    set cursor [expr {$cursor + $channel_margin}]
    if {$tap_gap > 0} {
        lappend tap_rows [list $previous_kind [expr {$cursor + $tap_gap / 2}]]
        set cursor [expr {$cursor + $tap_gap}]
    }
    foreach net $previous_gate_nets {
        dict set track_y [list [expr {$row_index - 1}] gate $net] [expr {$cursor + $track_width / 2}]
        set cursor [expr {$cursor + $track_pitch}]
    }
    return $cursor
}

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

# Place rows and draw their legs and stubs
# Returns the right edge of the rows; track_vias collects the via x positions of every track, and
# placed_units the cell and box of every unit placed.
proc place_rows {rows} {
    global track_y row_bottoms track_vias stub_width leg_overlap placed_units
    set track_vias [dict create]
    set placed_units {}
    set row_index 0
    set block_right 0
    foreach row $rows bottom $row_bottoms {
        foreach item [dict get $row devices] offset [dict get $row offsets] {
            set unit [dict get $item geometry]
            lassign [dict get $unit extent] ex1 ey1 ex2 ey2
            set origin_x [expr {$offset - $ex1}]
            set origin_y [expr {$bottom - $ey1}]
            place_cell [dict get $unit cell] $origin_x $origin_y
            lappend placed_units [list [dict get $unit cell] $offset $bottom \
                [expr {$offset + $ex2 - $ex1}] [expr {$bottom + $ey2 - $ey1}]]
            set block_right [expr {max($block_right, $offset + $ex2 - $ex1)}]

            # Connect drains, sources, ring
            set ring [dict get $unit ring]
            foreach role {drain source bulk} strips [list [dict get $unit drains] \
                    [dict get $unit sources] [expr {$ring eq "" ? {} : [list $ring]}]] {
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
    return $block_right
}

# Trunk columns
# One metal3 column per net, in the given order, from the start x.
proc trunk_columns {nets start} {
    global trunk_x trunk_low trunk_high trunk_pitch
    set trunk_x [dict create]
    set trunk_low [dict create]
    set trunk_high [dict create]
    set index 0
    foreach net $nets {
        dict set trunk_x $net [expr {$start + $index * $trunk_pitch}]
        incr index
    }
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
proc route_tracks {} {
    global track_vias track_y trunk_x via1_size via2_size track_end track_width
    dict for {key xs} $track_vias {
        set net [lindex $key 2]
        set center [dict get $track_y $key]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $via1_size / 2 - $track_end}]
        set right [expr {[dict get $trunk_x $net] + $via2_size / 2 + $track_end}]
        draw_rect metal2 $left [expr {$center - $track_width / 2}] $right [expr {$center + $track_width / 2}]
        draw_square via2 [dict get $trunk_x $net] $center $via2_size
        extend_trunk $net $center
    }
}

# Draw the trunks
# A port with no device left still gets a short labelled trunk at the default height.
proc draw_trunks {nets default_y} {
    global trunk_x trunk_low trunk_high via2_size trunk_end trunk_min_length trunk_width
    foreach net $nets {
        if {![dict exists $trunk_low $net]} {
            extend_trunk $net $default_y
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
}

# Label ports on trunks
proc label_ports {ports} {
    global trunk_x trunk_high trunk_width
    set index 1
    foreach net $ports {
        set center [dict get $trunk_x $net]
        set high [dict get $trunk_high $net]
        box values [expr {$center - $trunk_width / 2}] [expr {$high - $trunk_width}] \
            [expr {$center + $trunk_width / 2}] $high
        label $net c metal3
        mark_port $net $index
        incr index
    }
}

# Make the label under the box port number index, of the use its net gives
proc mark_port {net index} {
    port make $index
    port class inout
    if {$net eq "VDD"} {
        port use power
    } elseif {$net eq "VSS"} {
        port use ground
    } else {
        port use signal
    }
}

# Contacts along a strip of tap
# One contact of ring_width square every ring_contact_pitch at most, spread evenly from lower + gap
# to upper - gap, so that both end contacts sit ring_contact_gap from the ends. A contact at every
# 0.34 um, as the generator draws, made each ring a chain of thousands of nodes in RC extraction.
# Returns the lower edge of each contact.
proc contact_places {lower upper} {
    global ring_width ring_contact_gap ring_contact_pitch
    set first [expr {$lower + $ring_contact_gap}]
    set last [expr {$upper - $ring_contact_gap - $ring_width}]
    if {$last < $first} {
        error "layout: a tap strip from $lower to $upper is too short for a contact"
    }
    set spaces [expr {int(ceil(($last - $first) / double($ring_contact_pitch)))}]
    if {$spaces == 0} {
        return [list $first]
    }
    set places {}
    for {set index 0} {$index <= $spaces} {incr index} {
        lappend places [expr {$first + int(round(($last - $first) * $index / double($spaces)))}]
    }
    return $places
}

# Draw contacts along a strip, horizontal from x1 to x2 at y1, or vertical from y1 to y2 at x1
proc draw_strip_contacts {contact direction x1 y1 x2 y2} {
    global ring_width
    if {$direction eq "x"} {
        foreach x [contact_places $x1 $x2] {
            draw_rect $contact $x $y1 [expr {$x + $ring_width}] [expr {$y1 + $ring_width}]
        }
    } else {
        foreach y [contact_places $y1 $y2] {
            draw_rect $contact $x1 $y [expr {$x1 + $ring_width}] [expr {$y + $ring_width}]
        }
    }
}

# Draw a tap ring
# The tap runs along the four sides under local interconnect, with contacts spread along each side
# and plain tap at the corners as in the device generator's own rings.
proc draw_ring {tap contact x1 y1 x2 y2} {
    global ring_width
    set xi1 [expr {$x1 + $ring_width}]
    set yi1 [expr {$y1 + $ring_width}]
    set xi2 [expr {$x2 - $ring_width}]
    set yi2 [expr {$y2 - $ring_width}]
    foreach side [list [list $x1 $y1 $x2 $yi1] [list $x1 $yi2 $x2 $y2] \
            [list $x1 $y1 $xi1 $y2] [list $xi2 $y1 $x2 $y2]] {
        draw_rect $tap {*}$side
        draw_rect locali {*}$side
    }
    draw_strip_contacts $contact x $x1 $y1 $x2 $yi1
    draw_strip_contacts $contact x $x1 $yi2 $x2 $y2
    draw_strip_contacts $contact y $x1 $y1 $xi1 $y2
    draw_strip_contacts $contact y $xi2 $y1 $x2 $y2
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
    global ring_width
    set y1 [expr {$y - $ring_width / 2}]
    set y2 [expr {$y1 + $ring_width}]
    draw_rect $tap $x1 $y1 $x2 $y2
    draw_rect locali $x1 $y1 $x2 $y2
    draw_strip_contacts $contact x $x1 $y1 $x2 $y2
}

# Gaps for the rings and tap rows
# The gap between the nfet and pfet rows holds the top of the substrate ring, the well gap and the
# bottom of the n-well ring; the gap between two rows of a kind holds a tap row.
proc ring_gaps {} {
    global ring_width ring_clearance ring_well_enclosure
    set ring_pitch [expr {$ring_width + $ring_clearance}]
    return [list [expr {2 * $ring_pitch + $ring_well_enclosure + $ring_clearance}] \
        [expr {$ring_width + 2 * $ring_clearance}]]
}

# Places of the two guard rings around stacked rows
# Returns the sides of the substrate ring (n) and of the n-well ring (p), and their common left and right.
proc ring_bounds {block_right top} {
    global ring_width ring_clearance ring_well_enclosure track_y
    set ring_pitch [expr {$ring_width + $ring_clearance}]
    set left [expr {-$ring_pitch}]
    set right [expr {$block_right + $ring_pitch}]
    set n_top [expr {[dict get $track_y kind_change] + $ring_pitch}]
    set p_bottom [expr {$n_top + $ring_well_enclosure + $ring_clearance}]
    return [dict create left $left right $right \
        n [list $left [expr {-$ring_pitch}] $right $n_top] \
        p [list $left $p_bottom $right [expr {$top + $ring_pitch}]]]
}

# Draw the n-well under the pfet ring and the tap rows across both rings
proc draw_well_and_tap_rows {rings} {
    global ring_well_enclosure tap_rows
    lassign [dict get $rings p] x1 y1 x2 y2
    draw_rect nwell [expr {$x1 - $ring_well_enclosure}] [expr {$y1 - $ring_well_enclosure}] \
        [expr {$x2 + $ring_well_enclosure}] [expr {$y2 + $ring_well_enclosure}]
    foreach tap_row $tap_rows {
        lassign $tap_row kind y
        if {$kind eq "n"} {
            draw_tap_row psubdiff psubdiffcont $x1 $x2 $y
        } else {
            draw_tap_row nsubdiff nsubdiffcont $x1 $x2 $y
        }
    }
}

# Tie the substrate ring to VSS and the n-well ring to VDD at their right-hand corners
proc tie_rings {rings} {
    global ring_width trunk_x
    set x [expr {[dict get $rings right] - $ring_width / 2}]
    tie_ring VSS $x [expr {[lindex [dict get $rings n] 1] + $ring_width / 2}] [dict get $trunk_x VSS]
    tie_ring VDD $x [expr {[lindex [dict get $rings p] 3] - $ring_width / 2}] [dict get $trunk_x VDD]
}

# Draw a cell of transistor rows inside the two guard rings
# The devices of each kind are packed into rows as wide as the widest device or about the square
# root of twice the devices' area, stacked with their channels, ringed, routed to one metal3 trunk
# per net at the right and labelled; the cell is then checked and written.
proc draw_row_cell {cell ports devices_n devices_p} {
    global track_vias ring_well_enclosure mim_clearance trunk_width gds_file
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
    puts "$cell: [llength $rows_n] nfet rows and [llength $rows_p] pfet rows"

    # Stack rows and channels, with room for the rings and tap rows
    set top [stack_rows $rows {*}[ring_gaps]]

    # Start the top cell
    puts "$cell: placing transistors"
    load $cell
    snap internal
    set block_right [place_rows $rows]

    # Guard rings: a p+ ring around the nfet rows and an n+ ring in the n-well around the pfet rows
    puts "$cell: drawing the guard rings and tap rows"
    set rings [ring_bounds $block_right $top]
    draw_ring psubdiff psubdiffcont {*}[dict get $rings n]
    draw_ring nsubdiff nsubdiffcont {*}[dict get $rings p]
    draw_well_and_tap_rows $rings

    # Trunk columns, tracks and trunks
    set trunk_nets $ports
    dict for {key xs} $track_vias {
        lappend trunk_nets [lindex $key 2]
    }
    set trunk_nets [ordered_nets [lsort -unique $trunk_nets]]
    set trunk_start [expr {[dict get $rings right] + $ring_well_enclosure + $mim_clearance + $trunk_width / 2}]
    trunk_columns $trunk_nets $trunk_start
    puts "$cell: routing tracks and trunks"
    route_tracks
    tie_rings $rings
    draw_trunks $trunk_nets 0

    # Ports, rules and results
    puts "$cell: labelling ports"
    label_ports $ports
    drc check
    drc catchup
    drc count total
    finish_cell $cell $gds_file
}

# Write the results
proc finish_cell {cell gds} {
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts "$cell: cell is [to_microns [expr {$bx2 - $bx1}]] x [to_microns [expr {$by2 - $by1}]] um"
    save_cell $cell
    gds write $gds
    puts "$cell: wrote $gds"
}

# MiM arrays
# Generate a MiM unit of at most 30 um by 30 um and read its extent and top-plate contact.
proc mim_unit {w l} {
    if {$w > 30.0 || $l > 30.0} {
        error "layout: MiM units are limited to 30 um, got $w x $l"
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    set rects [save_generated $cell]
    return [dict create cell $cell extent [cell_extent $rects] \
        contact [bounding_box [layer_rects $rects {mimcapcontact}]]]
}

# Pitch and size of an array of units, mim_gap apart: {pitch_x pitch_y width height}
proc mim_array_size {unit nx ny} {
    global mim_gap
    lassign [dict get $unit extent] x1 y1 x2 y2
    set pitch_x [expr {$x2 - $x1 + $mim_gap}]
    set pitch_y [expr {$y2 - $y1 + $mim_gap}]
    return [list $pitch_x $pitch_y [expr {($nx - 1) * $pitch_x + $x2 - $x1}] \
        [expr {($ny - 1) * $pitch_y + $y2 - $y1}]]
}

# Places of an array's top-plate contacts with its lower left corner at left, bottom
# Returns the centre x of each column's contacts and the centre y of each row's.
proc mim_contact_places {unit nx ny left bottom} {
    lassign [dict get $unit extent] x1 y1 x2 y2
    lassign [dict get $unit contact] cx1 cy1 cx2 cy2
    lassign [mim_array_size $unit $nx $ny] pitch_x pitch_y
    set columns {}
    for {set column 0} {$column < $nx} {incr column} {
        lappend columns [expr {$left + $column * $pitch_x - $x1 + ($cx1 + $cx2) / 2}]
    }
    set rows {}
    for {set row 0} {$row < $ny} {incr row} {
        lappend rows [expr {$bottom + $row * $pitch_y - $y1 + ($cy1 + $cy2) / 2}]
    }
    return [list $columns $rows]
}

# Place the array's units
proc place_mim_array {unit nx ny left bottom} {
    lassign [dict get $unit extent] x1 y1
    lassign [mim_array_size $unit $nx $ny] pitch_x pitch_y
    for {set column 0} {$column < $nx} {incr column} {
        for {set row 0} {$row < $ny} {incr row} {
            place_cell [dict get $unit cell] [expr {$left + $column * $pitch_x - $x1}] \
                [expr {$bottom + $row * $pitch_y - $y1}]
        }
    }
}

# Box of the placed units of one generated cell, written to a file as x1 y1 x2 y2 in internal units
proc write_unit_box {path cell} {
    global placed_units
    set boxes {}
    foreach item $placed_units {
        if {[lindex $item 0] eq $cell} {
            lappend boxes [lrange $item 1 4]
        }
    }
    if {[llength $boxes] == 0} {
        error "layout: no unit of $cell was placed"
    }
    set handle [open $path w]
    puts $handle [bounding_box $boxes]
    close $handle
}

# Read a box that write_unit_box wrote
proc read_box {path} {
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    if {![regexp {^-?\d+ -?\d+ -?\d+ -?\d+$} $text]} {
        error "layout: $path holds no box: $text"
    }
    return $text
}

# Top cell: subcells in a row and a routing channel above them
# Ports of a saved cell: each label that a port line follows, as net -> box in internal units.
proc read_mag_ports {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set ports [dict create]
    set scale 2
    set last ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [mag_scale $path $numerator $denominator]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> x1 y1 x2 y2 net] ||
                [regexp {^flabel \S+ \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) (?:\S+ ){6}(\S+)$} $line -> x1 y1 x2 y2 net]} {
            set last [list $net [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]]
        } elseif {[regexp {^port } $line]} {
            if {$last eq ""} {
                error "layout: $path has a port line without a label before it"
            }
            dict set ports {*}$last
            set last ""
        } else {
            set last ""
        }
    }
    if {[dict size $ports] == 0} {
        error "layout: $path has no ports"
    }
    return $ports
}

# Origins of cells in a row
# Given each cell's box in its own coordinates, returns the {x y} at which to place each so that
# the boxes run left to right from x = 0, gap apart, with their bottoms at y = 0.
proc row_origins {extents gap} {
    set origins {}
    set cursor 0
    foreach extent $extents {
        lassign $extent x1 y1 x2 y2
        lappend origins [list [expr {$cursor - $x1}] [expr {-$y1}]]
        set cursor [expr {$cursor + $x2 - $x1 + $gap}]
    }
    return $origins
}

# Channel tracks
# Horizontal metal2 tracks from bottom upwards, one a net in the order given, each as wide as
# widths gives (track_width by default) and space apart. Returns net -> {centre width} and sets
# channel_top to the top of the last track.
proc channel_tracks {nets widths bottom space} {
    global track_width channel_top
    set tracks [dict create]
    set cursor $bottom
    foreach net $nets {
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $track_width}]
        dict set tracks $net [list [expr {$cursor + $width / 2}] $width]
        set cursor [expr {$cursor + $width + $space}]
    }
    set channel_top [expr {$cursor - $space}]
    return $tracks
}

# Draw a channel
# pins is a list of {net x y}: a metal3 stub rises at x from y to its net's track, with a via2
# there (one for each um of the track's width). Each track runs on metal2 from its leftmost to
# its rightmost stub.
proc draw_channel {tracks pins} {
    global trunk_width via2_size track_end trunk_end
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x y
        if {![dict exists $tracks $net]} {
            error "layout: no channel track for $net"
        }
        lassign [dict get $tracks $net] center width
        if {$y > $center} {
            error "layout: a pin of $net at [to_microns $y] um lies above its track at [to_microns $center] um"
        }
        # The stub covers the track and reaches trunk_end past its outer vias
        set offsets [via_offsets $width]
        set reach [expr {[lindex $offsets end] + $via2_size / 2 + $trunk_end}]
        draw_rect metal3 [expr {$x - $trunk_width / 2}] [expr {min($y, $center - $reach)}] \
            [expr {$x + $trunk_width / 2}] [expr {max($center + $width / 2, $center + $reach)}]
        foreach offset $offsets {
            draw_square via2 $x [expr {$center + $offset}] $via2_size
        }
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        lassign [dict get $tracks $net] center width
        draw_rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $trunk_width / 2 - $track_end}] \
            [expr {$center - $width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $trunk_width / 2 + $track_end}] \
            [expr {$center + $width / 2}]
    }
}

# Offsets of the vias across a track from its centre: one via for each 1 um of width
proc via_offsets {width} {
    set count [expr {max(1, $width / [to_grid 1.0])}]
    set offsets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend offsets [expr {int(round(($index - ($count - 1) / 2.0) * [to_grid 1.0]))}]
    }
    return $offsets
}

# Label a top-cell port on a metal3 pin from its track up to the top edge
proc label_pin {net index x bottom top} {
    global trunk_width
    draw_rect metal3 [expr {$x - $trunk_width / 2}] $bottom [expr {$x + $trunk_width / 2}] $top
    box values [expr {$x - $trunk_width / 2}] [expr {$top - $trunk_width}] \
        [expr {$x + $trunk_width / 2}] $top
    label $net c metal3
    mark_port $net $index
}
