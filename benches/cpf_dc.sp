cpf_dc: supply current and error current into VCTRL of cp_filter with the servo closed
* VCTRL is held and VMULT floats behind R, so the servo finds its balance at each point. VCTRL is
* swept from 0.9 V down to 0.4 V and from 0.9 V up to 1.4 V in 0.25 V steps, each point starting
* from the last, with both switches off, with UP on and with DN on. Separate operating points
* settled, in five of 61 runs, at states with VMULT outside the rails and amperes flowing, which
* an ideal resistor in place of the kit's res_xhigh_po does not give; the post script refuses a
* point with VMULT outside the rails, so such a state fails the run. A replica of R in the same
* run gives the simulated R; the post script scales the current through R by the card's
* temperature factor, which ngspice 45 drops (finding 17).
.include design/cp_filter.params.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vupon upon 0 0
vdnon dnon 0 0
bup up 0 v = v(vdd) * v(upon)
bdn dn 0 v = v(vdd) * v(dnon)
vctrl vctrl 0 0.9
* VMULT's operating point is started at VCTRL, TRIM at VDD - 1 V and the comparators' outputs off
.nodeset v(vmult)=0.9 v(xdut.trim)={vdd - 1.0} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
* dc1 and dc2 with both off, dc3 and dc4 with UP on, dc5 and dc6 with DN on
dc vctrl 0.9 0.4 -0.25
dc vctrl 0.9 1.4 0.25
alter vupon dc = 1
dc vctrl 0.9 0.4 -0.25
dc vctrl 0.9 1.4 0.25
alter vupon dc = 0
alter vdnon dc = 1
dc vctrl 0.9 0.4 -0.25
dc vctrl 0.9 1.4 0.25

* Supply: VDD, which also feeds the IBIAS source, the largest over every point
let s1 = vecmax(-1e6 * dc1.i(vdd))
let s2 = vecmax(-1e6 * dc2.i(vdd))
let s3 = vecmax(-1e6 * dc3.i(vdd))
let s4 = vecmax(-1e6 * dc4.i(vdd))
let s5 = vecmax(-1e6 * dc5.i(vdd))
let s6 = vecmax(-1e6 * dc6.i(vdd))
let supply_current_ua = max(max(max(s1, s2), max(s3, s4)), max(s5, s6))
print supply_current_ua

* Icp at 0.9 V, the first point of dc3 and dc5: the current into the held VCTRL with UP on and DN on
let icp = (dc3.i(vctrl)[0] - dc5.i(vctrl)[0]) / 2
print icp > cpf_dc.txt
* For the post script, not figures: with both off, at each VCTRL, the current into VCTRL, the part
* of it that comes through R from VMULT (R from the replica at the same point) and VMULT
setplot dc1
let leak = i(vctrl)
let through_r = (v(vmult) - v(vctrl)) / (-0.1 / i(vrr))
wrdata cpf_dc_low.txt leak through_r v(vmult)
setplot dc2
let leak = i(vctrl)
let through_r = (v(vmult) - v(vctrl)) / (-0.1 / i(vrr))
wrdata cpf_dc_high.txt leak through_r v(vmult)
.endc
.end
