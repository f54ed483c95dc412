cpf_dc: supply current and error current into VCTRL of cp_filter with the servo closed
* VCTRL is held at 0.4, 0.9 and 1.4 V and VMULT floats behind R, so the servo finds its balance in
* each operating point. At each VCTRL: both switches off, UP on, DN on. A replica of R in the same
* run gives the simulated R; the post script scales the current through R by the card's
* temperature factor, which ngspice 45 drops (finding 17).
.include design/cp_filter.params.spice
.param vc=0.9
* VMULT floats behind R, so its DC solution is started at VCTRL (see cpf_servo)
.nodeset v(vmult)={vc} v(xdut.trim)={vdd - 1.0} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vupon upon 0 0
vdnon dnon 0 0
bup up 0 v = v(vdd) * v(upon)
bdn dn 0 v = v(vdd) * v(dnon)
vctrl vctrl 0 {vc}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
* A bench diode keeps VMULT from below VSS while the operating point is sought: without it,
* one step at ff_cold settled with VMULT at -3.7 V, a state with no physical meaning. It is
* reverse biased, with 1e-20 A of saturation current, wherever VMULT is at or above VSS.
dfloor 0 vmult dfloor
.model dfloor d is=1e-20
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
* op1 to op9: VCTRL 0.4, 0.9 and 1.4 V, each with both off, UP on and DN on
foreach v 0.4 0.9 1.4
  alterparam vc = $v
  reset
  alter vupon dc = 0
  alter vdnon dc = 0
  op
  alter vupon dc = 1
  op
  alter vupon dc = 0
  alter vdnon dc = 1
  op
end

* Supply: VDD, which also feeds the IBIAS source, the largest over the nine points
let s1 = -1e6 * op1.i(vdd)
let s2 = -1e6 * op2.i(vdd)
let s3 = -1e6 * op3.i(vdd)
let s4 = -1e6 * op4.i(vdd)
let s5 = -1e6 * op5.i(vdd)
let s6 = -1e6 * op6.i(vdd)
let s7 = -1e6 * op7.i(vdd)
let s8 = -1e6 * op8.i(vdd)
let s9 = -1e6 * op9.i(vdd)
let supply_current_ua = max(max(max(s1, s2), max(s3, s4)), max(max(s5, s6), max(max(s7, s8), s9)))
print supply_current_ua

* Icp at 0.9 V: the current into the held VCTRL with UP on and with DN on
let icp = (op5.i(vctrl) - op6.i(vctrl)) / 2
let rsim = -0.1 / op1.i(vrr)
* For the post script, not figures: Icp, R, and at each VCTRL the current into VCTRL with both
* off and the part of it that comes through R from VMULT
let leak_0v4 = op1.i(vctrl)
let through_r_0v4 = (op1.v(vmult) - op1.v(vctrl)) / rsim
let leak_0v9 = op4.i(vctrl)
let through_r_0v9 = (op4.v(vmult) - op4.v(vctrl)) / rsim
let leak_1v4 = op7.i(vctrl)
let through_r_1v4 = (op7.v(vmult) - op7.v(vctrl)) / rsim
print icp > cpf_dc.txt
print rsim >> cpf_dc.txt
print leak_0v4 >> cpf_dc.txt
print through_r_0v4 >> cpf_dc.txt
print leak_0v9 >> cpf_dc.txt
print through_r_0v9 >> cpf_dc.txt
print leak_1v4 >> cpf_dc.txt
print through_r_1v4 >> cpf_dc.txt
.endc
.end
