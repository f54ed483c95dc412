cpf_loop: impedance of cp_filter at VCTRL with the servo closed, and Icp
* benches/start.py runs this deck, first on the schematic and then on the extracted cell from the
* schematic's operating point at each point (see its opening comment).
.include design/cp_filter.params.spice
* Points as cpf_dc numbers them: the state (0 both off, 1 UP on, 2 DN on) is pt / 5, and VCTRL
* steps by 0.25 V with pt modulo 5. Both off at 0.4, 0.9 and 1.4 V, each with an AC run, and UP on
* and DN on at 0.9 V for Icp.
.param pt=0
.param start_pass=0
.param state={floor(pt / 5)} held={0.4 + 0.25 * (pt - 5 * floor(pt / 5))}
.csparam start_pass={start_pass}
.nodeset v(vmult)={held} v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 {state == 1 ? vdd : 0}
vdn dn 0 {state == 2 ? vdd : 0}
* VCTRL is held at DC through a choke that leaves it open in AC: 1e9 H is 6.3e12 Ohm at 1 kHz,
* seven decades above the filter there
vctrl hold 0 {held}
lhold hold vctrl 1e9
iinj 0 vctrl dc 0 ac 1
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.include benches/bench_clamp.spice
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
foreach k 0 2 4 7 12
  alterparam pt = $k
  reset
  op
  if start_pass > 0.5
    print all > start_{$k}.txt
  else
    let point = $k
    let held_v = v(vctrl)
    let current = i(vctrl)
    let rsim = -0.1 / i(vrr)
    let through_r = (v(vmult) - v(vctrl)) / rsim
    let vmult_v = v(vmult)
    let supply = i(vdd)
    print point held_v current through_r vmult_v supply >> cpf_loop_points.txt
    print rsim >> cpf_loop_r.txt
    if $k < 5
      * 20 points a decade: the crossover and the phase there come from log interpolation
      ac dec 20 1k 10meg
      wrdata cpf_loop_ac_{$k} v(vctrl) v(vmult)
    end
  end
end
.endc
.end
