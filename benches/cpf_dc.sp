cpf_dc: supply current and error current into VCTRL of cp_filter with the servo closed
* VCTRL held and swept from 0.9 V down to 0.4 V and up to 1.4 V in 0.25 V steps, both off, UP on and
* DN on; VMULT floats behind R, and R's current is scaled by the card's factor in the post script
.include design/cp_filter.params.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vupon upon 0 0
vdnon dnon 0 0
bup up 0 v = v(vdd) * v(upon)
bdn dn 0 v = v(vdd) * v(dnon)
vctrl vctrl 0 0.9
* VMULT's operating point is started at VCTRL, TRIM at VDD - 1 V and the boost decisions off
.nodeset v(vmult)=0.9 v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.include benches/bench_clamp.spice
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
* Each sweep writes VCTRL, the current into VCTRL, its part through R from VMULT (R from the
* replica at the same point), VMULT and the VDD current, which also feeds IBIAS. A sweep that
* still reaches a stray state is run again with another iteration limit, and then from its far
* end back to 0.9 V, since which point strays changes with both.
* The states in order: both off, UP on, DN on; each swept from 0.9 V down to 0.4 V, then up to 1.4 V
* The loop's counters live in the const plot, since each analysis makes a new current plot
let state = 0
foreach name off up dn
  setplot const
  let upon = state eq 1
  let dnon = state eq 2
  alter vupon dc = $&upon
  alter vdnon dc = $&dnon
  let far = 0.4
  foreach side low high
    setplot const
    let delta = (far - 0.9) / 2
    let back = -delta
    foreach limit 20 50 100 35
      option itl2=$limit
      dc vctrl 0.9 $&far $&delta
      let gap = vecmax(abs(v(vmult) - v(vctrl)))
      if gap < 0.4
        break
      end
    end
    if gap >= 0.4
      foreach limit 20 50 100 35
        option itl2=$limit
        dc vctrl $&far 0.9 $&back
        let gap = vecmax(abs(v(vmult) - v(vctrl)))
        if gap < 0.4
          break
        end
      end
    end
    let through_r = (v(vmult) - v(vctrl)) / (-0.1 / i(vrr))
    wrdata cpf_dc_{$name}_{$side}.txt i(vctrl) through_r v(vmult) i(vdd)
    setplot const
    let far = 1.4
  end
  setplot const
  let state = state + 1
end
.endc
.end
