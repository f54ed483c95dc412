cpf_dc: supply current and error current into VCTRL of cp_filter with the servo closed
* VCTRL is held at 0.4, 0.65, 0.9, 1.15 and 1.4 V and VMULT floats behind R, so the servo finds its
* balance in each operating point: both switches off, UP on and DN on. A replica of R in the same
* run gives the simulated R; the post script scales the current through R by the card's
* temperature factor, which ngspice 45 drops (finding 17).
.include design/cp_filter.params.spice
.param vc=0.9

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vupon upon 0 0
vdnon dnon 0 0
bup up 0 v = v(vdd) * v(upon)
bdn dn 0 v = v(vdd) * v(dnon)
vctrl vctrl 0 {vc}
* VMULT's operating point is started at VCTRL, and two bench diodes, reverse biased with 1e-20 A
* of saturation current while VMULT is within the rails, keep it there while it is sought: without
* them ngspice settled in three of 40 mismatch samples at VMULT several volts outside the rails,
* which an ideal resistor in place of the kit's res_xhigh_po does not give
.nodeset v(vmult)={vc} v(xdut.trim)={vdd - 1.0} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}
dfloor 0 vmult dbench
dceiling vmult vdd dbench
.model dbench d is=1e-20
xdut vdd 0 ibias up dn vctrl vmult cp_filter
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
* op1 to op15: at each VCTRL, both off, UP on and DN on
foreach v 0.4 0.65 0.9 1.15 1.4
  alterparam vc = $v
  reset
  alter vupon dc = 0
  alter vdnon dc = 0
  op
  let leak = i(vctrl)
  let through_r = (v(vmult) - v(vctrl)) / (-0.1 / i(vrr))
  let supply = -1e6 * i(vdd)
  echo "$v $&leak $&through_r" >> cpf_dc_points.txt
  alter vupon dc = 1
  op
  let supply = -1e6 * i(vdd)
  alter vupon dc = 0
  alter vdnon dc = 1
  op
  let supply = -1e6 * i(vdd)
end

* Supply: VDD, which also feeds the IBIAS source, the largest over the 15 points
let supply_current_ua = max(max(max(op1.supply, op2.supply), max(op3.supply, op4.supply)), max(max(op5.supply, op6.supply), max(op7.supply, op8.supply)))
let supply_current_ua = max(supply_current_ua, max(max(max(op9.supply, op10.supply), max(op11.supply, op12.supply)), max(op13.supply, max(op14.supply, op15.supply))))
print supply_current_ua

* Icp at 0.9 V (op8 with UP on, op9 with DN on): the current into the held VCTRL
let icp = (op8.i(vctrl) - op9.i(vctrl)) / 2
print icp > cpf_dc.txt
.endc
.end
