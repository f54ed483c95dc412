# DC servo layout

# Library, which reads the parameters
set cell_name dc_servo
source layout/library.tcl

# The integrating capacitor is split into units of five fingers, so that it packs into rows
lassign [split_into_units $ds_instances $ds_device {CI} 5] instances sizes

# Device classes
# The devices have no tap rings of their own; the guard rings and the tap rows tie their bodies.
puts "dc_servo: generating transistor units"
set class_unit [unit_classes $sizes 0]

# Order nets
# Ports first, then the bias and the transconductors' inner nets.
set net_order [order_nets [concat $ds_ports {BP BN TN TP LP1 LP2 GP1 GP2 NF LN1 LN2 PF}] $instances]

# List the devices by kind, in the design point's order
lassign [devices_by_kind $instances $sizes] devices_n devices_p

# Rows, rings, routing and ports
draw_row_cell $cell_name $ds_ports $devices_n $devices_p

# Where the integrating capacitor's units lie, for the top cell's MiM (layout/cp_filter.tcl)
write_unit_box $mag_dir/dc_servo.capacitor [dict get $class_unit CI_unit cell]
quit -noprompt
