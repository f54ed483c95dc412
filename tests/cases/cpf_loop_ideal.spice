* Stand-ins for cp_filter and the bench's R replica, for testing cpf_loop's post script
* R, C1 and C3 are plain elements at the values that the test passes as parameters; the pump
* sources or sinks icp_fake while UP or DN is high, and a resistor draws a supply current.

.subckt ideal_filter VDD VSS IBIAS UP DN VCTRL VMULT
r1 VCTRL VMULT {r_filter}
c1 VMULT VSS {c1_filter}
c3 VCTRL VSS {c3_filter}
bup VDD VCTRL i = v(UP) / v(VDD) * icp_fake
bdn VCTRL VSS i = v(DN) / v(VDD) * icp_fake
rload VDD VSS 20k
rbias IBIAS VSS 10k
.ends

* The replica reads R of the filter at any length
.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub L=1 mult=1
r1 r0 r1 {r_filter}
.ends
