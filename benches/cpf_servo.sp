cpf_servo: the DC servo's loop gain in cp_filter, over VCTRL
* VCTRL is held at each 50 mV step from 0.4 to 1.4 V, and an AC current goes into VMULT, which
* floats at DC so that the servo finds its balance. Below the filter's zero the admittance at VMULT
* is Y = 1/R + 1/(s L) + s Ceff, where the servo acts as the inductance L = C_int / (gm_s g_t);
* its loop gain is T = (Y - 1/R) R less the s Ceff R term, which is under 1 % of T near the
* crossing. The deck writes |T| from 0.1 Hz to 1 kHz for each VCTRL, with R from a replica in the
* same run, and the post script finds where |T| crosses 1.
.include design/cp_filter.params.spice
.param vc=0.9
* VMULT floats, so its operating point is started at VCTRL, with TRIM at VDD - 1 V and the
* boost decisions off
.nodeset v(vmult)={vc} v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 0
vdn dn 0 0
vctrl vctrl 0 {vc}
iinj 0 vmult dc 0 ac 1u
xdut vdd 0 ibias up dn vctrl vmult cp_filter
* The bench clamp of cpf_dc, dead within 0.5 V across R, where its conductance is zero in AC too
bclamp vmult vctrl i = 1 * (max(v(vmult, vctrl) - 0.5, 0) + min(v(vmult, vctrl) + 0.5, 0))
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
op
let rsim = -0.1 / i(vrr)
foreach v 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
  alterparam vc = $v
  reset
  * Seek the operating point again with another iteration limit while it has VMULT far from VCTRL;
  * the AC run repeats the last search, and the post script checks the state that it wrote
  foreach limit 100 40 200 70
    option itl1=$limit
    op
    let gap = abs(v(vmult) - v(vctrl))
    if gap < 0.4
      break
    end
  end
  wrdata servo_op_$v v(vmult) v(vctrl)
  ac dec 20 0.1 1k
  let y = 1e-6 / v(vmult)
  let t = mag(y * op1.rsim - 1)
  wrdata servo_$v t
end
.endc
.end
