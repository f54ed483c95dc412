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

# Rows, rings, routing and ports
draw_row_cell $cell_name $cp_ports $devices_n $devices_p
quit -noprompt
