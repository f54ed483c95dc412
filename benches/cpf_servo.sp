cpf_servo: the DC servo's loop gain in cp_filter, over VCTRL
* VCTRL held at each 50 mV step from 0.4 to 1.4 V and an AC current into VMULT; the servo's loop
* gain R / (w L) is the imaginary part of Y R below the zero (see the README's benches)
.include design/cp_filter.params.spice
.param vc=0.9 vmult_pin=0.9 pin_ohm=1e18
* VMULT floats in AC, and at DC is pinned through 1e15 H at the state that a DC sweep found for the
* step, where the servo has balanced it; the pin carries nothing at a true balance, and is left
* open through 1e18 ohm while the sweeps seek that state
.nodeset v(vmult)={vmult_pin} v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 0
vdn dn 0 0
vctrl vctrl 0 {vc}
iinj 0 vmult dc 0 ac 1u
vpin pin 0 {vmult_pin}
lpin pin pinl 1e15
rpin pinl vmult {pin_ohm}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.include benches/bench_clamp.spice
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
op
set keep = $curplot
let rsim = -0.1 / i(vrr)
let vmult_best = vector(21) * 0 - 99

* Find each step's balance with VMULT floating: DC sweeps over the steps, each point from the
* last, up from 0.4 V and down from 1.4 V with four iteration limits. Some points of some
* corners settle at states that the kit's resistor admits with VMULT volts outside the rails, each
* way a different point, so a step keeps the first state with VMULT within 0.1 V of VCTRL.
foreach limit 20 50 100 35
  option itl2=$limit
  foreach start 0.4 1.4
    if vecmin(vmult_best) < -1
      let stop = 1.8 - $start
      let delta = (stop - $start) / 20
      dc vctrl $start $&stop $&delta
      set sweep = $curplot
      let found = v(vmult)
      let held = v(vctrl)
      setplot $keep
      foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
        let candidate = {$sweep}.found[$k]
        let step = {$sweep}.held[$k]
        let place = floor((step - 0.4) / 0.05 + 0.5)
        if abs(candidate - step) < 0.1
          if vmult_best[$&place] < -1
            let vmult_best[$&place] = candidate
          end
        end
      end
    end
  end
  if vecmin(vmult_best) > -1
    break
  end
end

* Pin VMULT at each step's balance and measure the loop gain in AC
foreach v 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
  setplot $keep
  let place = floor(($v - 0.4) / 0.05 + 0.5)
  let pin = vmult_best[$&place]
  alterparam vc = $v
  alterparam vmult_pin = $&pin
  alterparam pin_ohm = 1
  reset
  op
  wrdata servo_op_$v v(vmult) v(vctrl) i(vpin)
  ac dec 20 0.1 1k
  let y = 1e-6 / v(vmult)
  let t = abs(imag(y * {$keep}.rsim))
  wrdata servo_$v t
end
.endc
.end
