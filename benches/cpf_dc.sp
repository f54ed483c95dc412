cpf_dc: supply current and error current into VCTRL of cp_filter with the servo closed
* VCTRL held at 0.4 to 1.4 V in 0.25 V steps with both switches off, UP on and DN on; VMULT floats
* behind R, and R's current is scaled by the card's factor in the post script. benches/start.py
* runs this deck, first on the schematic and then on the extracted cell from the schematic's
* operating point at each point (see its opening comment).
.include design/cp_filter.params.spice
* Point pt: the state (0 both off, 1 UP on, 2 DN on) is pt / 5, and VCTRL steps with pt modulo 5
.param pt=0
.param start_pass=0
.param state={floor(pt / 5)} held={0.4 + 0.25 * (pt - 5 * floor(pt / 5))}
.csparam mismatch_run={MC_MM_SWITCH} start_pass={start_pass}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 {state == 1 ? vdd : 0}
vdn dn 0 {state == 2 ? vdd : 0}
vctrl vctrl 0 {held}
* VMULT's operating point is started at VCTRL, TRIM at VDD - 1 V and the boost decisions off
.nodeset v(vmult)={held} v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.include benches/bench_clamp.spice
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
* Every point in the corners' runs; in a mismatch sample only those its rows read: both off at
* every VCTRL, and each switch on at 0.9 V for Icp
if mismatch_run > 0.5
  set points = ( 0 1 2 3 4 7 12 )
else
  set points = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
end
* Each point is a fresh operating point from the start that its pt selects
foreach k $points
  alterparam pt = $k
  reset
  op
  if start_pass > 0.5
    print all > start_{$k}.txt
  else
    let point = $k
    let held_v = v(vctrl)
    let current = i(vctrl)
    let through_r = (v(vmult) - v(vctrl)) / (-0.1 / i(vrr))
    let vmult_v = v(vmult)
    let supply = i(vdd)
    print point held_v current through_r vmult_v supply >> cpf_dc_points.txt
  end
end
let short_form = mismatch_run
print short_form > cpf_dc_form.txt
.endc
.end
