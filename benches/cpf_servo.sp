cpf_servo: the DC servo's loop gain in cp_filter, over VCTRL
* VCTRL held at each 0.2 V step from 0.4 to 1.4 V and an AC current into VMULT; the servo's loop
* gain R / (w L) is the imaginary part of Y R below the zero (see doc/benches.md).
* benches/start.py runs this deck, first on the schematic and then on the extracted cell from the
* schematic's operating point at each step (see its opening comment).
.include design/cp_filter.params.spice
* Step pt holds VCTRL at 0.4 V + pt x 0.2 V; VMULT floats, so each step's operating point is the
* servo's balance there. Near its largest the unity gain over VCTRL is flat: on the extracted cell
* at every corner and supply point, the largest over 0.1 V steps lay within 0.4 % of that over
* 50 mV steps (signoff sim of cpf_servo with C3 at its first place, before 21f8fd2), and the
* largest over 0.2 V steps within 1.35 % of that over 0.1 V steps (the 2-core CI run at 21f8fd2)
.param pt=0
.param start_pass=0
.param held={0.4 + 0.2 * pt}
.csparam start_pass={start_pass}
.nodeset v(vmult)={held} v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 0
vdn dn 0 0
vctrl vctrl 0 {held}
iinj 0 vmult dc 0 ac 1u
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.include benches/bench_clamp.spice
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
* Each step is a fresh operating point from the start that its pt selects, then the AC run
foreach v 0.40 0.60 0.80 1.00 1.20 1.40
  let step = floor(($v - 0.4) / 0.2 + 0.5)
  set k = "$&step"
  alterparam pt = $k
  reset
  op
  if start_pass > 0.5
    print all > start_{$k}.txt
  else
    let rsim = -0.1 / i(vrr)
    set keep = $curplot
    wrdata servo_op_$v v(vmult) v(vctrl)
    * Five points a decade from 5 to 500 Hz: below the filter's zero, near 30 kHz, |T| falls as
    * 1 / f, which the post script's log-log interpolation follows exactly; on the schematic every
    * corner crossed 1 between 20 and 100 Hz
    ac dec 5 5 500
    let y = 1e-6 / v(vmult)
    let t = abs(imag(y * {$keep}.rsim))
    wrdata servo_$v t
  end
end
.endc
.end
