cpf_start: recovery of cp_filter from the servo's wound-up states
* Four 60 ms transients (doc/benches.md); benches/start.py runs the deck.
.include design/cp_filter.params.spice
* Transient pt: UP held from 0.4 V for pt 0 and 1, DN held from 1.4 V for pt 2 and 3; TRIM starts
* at its low end for even pt and at its high end for odd pt
.param pt=0
.param start_pass=0
.param upon={pt < 2 ? 1 : 0} v0={pt < 2 ? 0.4 : 1.4} trim0={pt - 2 * floor(pt / 2) < 0.5 ? 0.05 : 1.5}
.csparam start_pass={start_pass}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 {upon * vdd}
vdn dn 0 {(1 - upon) * vdd}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.ic v(vctrl)={v0} v(vmult)={v0} v(xdut.trim)={trim0}
* In the start pass op ties the three nodes to their starting values through 1 ohm, as .ic does in
* the transient's own operating point; in the transients these carry nothing
bhold1 vctrl 0 i = {start_pass} * (v(vctrl) - {v0})
bhold2 vmult 0 i = {start_pass} * (v(vmult) - {v0})
bhold3 xdut.trim 0 i = {start_pass} * (v(xdut.trim) - {trim0})

.control
if start_pass > 0.5
  foreach k 0 1 2 3
    alterparam pt = $k
    reset
    op
    print all > start_{$k}.txt
  end
  quit
end
* UP held from 0.4 V, the integrator at its low end, then at its high end. A transient that never
* reaches the far end counts as its whole 60 ms, past the row's 50 ms, never as a small number
* (Design review findings, finding 18).
tran 20u 60m 0 200u
if vecmax(v(vctrl) ge 1.4) > 0
  meas tran up_low when v(vctrl)=1.4 rise=1
else
  let up_low = 60e-3
end
alterparam pt = 1
reset
tran 20u 60m 0 200u
if vecmax(v(vctrl) ge 1.4) > 0
  meas tran up_high when v(vctrl)=1.4 rise=1
else
  let up_high = 60e-3
end
* DN held from 1.4 V, both ends again
alterparam pt = 2
reset
tran 20u 60m 0 200u
if vecmax(v(vctrl) le 0.4) > 0
  meas tran dn_low when v(vctrl)=0.4 fall=1
else
  let dn_low = 60e-3
end
alterparam pt = 3
reset
tran 20u 60m 0 200u
if vecmax(v(vctrl) le 0.4) > 0
  meas tran dn_high when v(vctrl)=0.4 fall=1
else
  let dn_high = 60e-3
end
let travel_ms = 1e3 * max(max(tran1.up_low, tran2.up_high), max(tran3.dn_low, tran4.dn_high))
print travel_ms > cpf_start_travel.txt
.endc
.end
