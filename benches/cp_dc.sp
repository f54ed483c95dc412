cp_dc: UP and DOWN currents of charge_pump over VCTRL
* One copy, so that a mismatch sample compares its own UP and DOWN sources; UPON and DNON set the inputs.

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vupon upon 0 1
vdnon dnon 0 0
bup up 0 v = v(vdd) * v(upon)
bdn dn 0 v = v(vdd) * v(dnon)
vctrl vctrl 0 0.9
vimult imult 0 1.2
xdut vdd 0 ibias up dn vctrl imult charge_pump
.csparam mismatch_run={MC_MM_SWITCH}
* gmin of 1e-15 S in place of ngspice's 1e-12 S: with KLU on the charge pump extracted with wire
* resistance, the UP sweep at ff_hot settled at VCTRL = 0.85 V 1.4 % under its neighbours and read
* mismatch_range_pct as 1.44 % against 0.092 % with the default solver; with 1e-15 S it reads
* 0.092 %, and mismatch_0v9_pct at tt moves by 2e-4 of itself. The post script checks that each
* point of the sweeps lies on the curve of its neighbours.
.option gmin=1e-15

.control
if mismatch_run > 0
  * A mismatch sample's short form: its rows read the mismatch at 0.9 V alone (doc/layout.md, RC extraction)
  op
  let iup = i(vctrl)
  alter vupon dc = 0
  alter vdnon dc = 1
  op
  let idn = -i(vctrl)
  let icp = (op1.iup + op2.idn) / 2
  let mismatch_0v9_pct = 100 * abs(op1.iup - op2.idn) / icp
  let mismatch_signed = 100 * (op1.iup - op2.idn) / icp
  print mismatch_0v9_pct
else
  * UP on, then DN on, over the control range in 50 mV steps; 0.9 V is step 10
  dc vctrl 0.4 1.4 0.05
  let iup = i(vctrl)
  alter vupon dc = 0
  alter vdnon dc = 1
  dc vctrl 0.4 1.4 0.05
  let idn = -i(vctrl)

  * Both off, where the buffer holds the dummy node for the next switching
  alter vdnon dc = 0
  dc vctrl 0.4 1.4 0.05
  let dummy = abs(v(xdut.vdm) - v(vctrl))

  * Figures at 0.9 V and over the range, as shares of Icp at 0.9 V
  let icp = (dc1.iup[10] + dc2.idn[10]) / 2
  let mismatch_0v9_pct = 100 * abs(dc1.iup[10] - dc2.idn[10]) / icp
  let mismatch_range_pct = 100 * vecmax(abs(dc1.iup - dc2.idn)) / icp
  let mismatch_signed = 100 * (dc1.iup[10] - dc2.idn[10]) / icp
  let dummy_error_mv = 1000 * vecmax(dummy)
  print mismatch_0v9_pct mismatch_range_pct dummy_error_mv
  * Every point of the UP and DN sweeps, for the post script's check
  let up_all = dc1.iup
  let dn_all = dc2.idn
  wrdata cp_dc_sweep.txt up_all dn_all
end
* Icp, the signed mismatch and the form go to a file for the post script, so that they are not figures
let short_form = mismatch_run
print icp > cp_dc.txt
print mismatch_signed >> cp_dc.txt
print short_form >> cp_dc.txt
.endc
.end
