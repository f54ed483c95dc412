cpf_track: the servo following a VCTRL step across the control range
* VCTRL held at 0.4 V, ramped to 1.4 V by the pump, held, and back; see doc/benches.md.
* benches/start.py runs this deck, first on the schematic and then on the extracted cell from the
* schematic's operating point at the transient's start (see its opening comment).
.include design/cp_filter.params.spice
* One start: the operating point at time 0, which op finds from the sources' dc values
.param pt=0
.param start_pass=0
.csparam start_pass={start_pass}
* Hold times, past the servo's time constant of 5 to 10 ms at 15 to 35 Hz
.param tstart=0.2m thold=30m tramp={c_loop / icp}
.csparam tstart={tstart} thold={thold} tramp={tramp} tend={tstart + 2 * tramp + 2 * thold}

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vup up 0 dc 0 pwl(0 0 {tstart - 1u} 0 {tstart} {vdd} {tstart + tramp} {vdd} {tstart + tramp + 1u} 0)
vdn dn 0 dc 0 pwl(0 0 {tstart + tramp + thold - 1u} 0 {tstart + tramp + thold} {vdd}
+ {tstart + 2 * tramp + thold} {vdd} {tstart + 2 * tramp + thold + 1u} 0)
vctrl vctrl 0 dc 0.4 pwl(0 0.4 {tstart} 0.4 {tstart + tramp} 1.4 {tstart + tramp + thold} 1.4
+ {tstart + 2 * tramp + thold} 0.4)
* VMULT's operating point is started at VCTRL, TRIM at VDD - 1 V and the boost decisions off
.nodeset v(vmult)=0.4 v(xdut.trim)={vdd - 1.0} v(xdut.xds.xu)=0 v(xdut.xds.xd)={vdd} v(xdut.xds.qb)=0 v(xdut.xds.rd)={vdd}
xdut vdd 0 ibias up dn vctrl vmult cp_filter
.include benches/bench_clamp.spice
vrr rr 0 0.1
xrr rr 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={r_l} mult=1 m=1

.control
if start_pass > 0.5
  op
  print all > start_0.txt
  quit
end
let stop = tend
* Steps of at most 5 us: with 20 us and KLU, the run at ss_cold jumped to a state with VMULT held
* 0.5 V above VCTRL by the bench clamp at the first switch edge, and stayed there. The figure moves
* with the step: at tt 2.10, 3.55, 2.73 and 2.44 ms with steps of at most 20, 5, 1 and 0.5 us,
* because the servo's boost fires during the pump's ramp, and how far it moves TRIM there sets
* the current that is left to decay. Read it to about 1.5 ms.
tran 5u $&stop 0 5u
let rr_current = -i(vrr)
wrdata cpf_track.txt v(vctrl) v(vmult) rr_current
let start_s = tstart
let ramp_s = tramp
let hold_s = thold
print start_s > cpf_track_times.txt
print ramp_s >> cpf_track_times.txt
print hold_s >> cpf_track_times.txt
.endc
.end
