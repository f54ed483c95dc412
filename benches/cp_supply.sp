cp_supply: UP and DOWN currents of charge_pump over the supply range at VCTRL = 0.9 V
* SEL picks the input that is high, at the swept VDD: UP with SEL at 1, DN with SEL at 0.

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsel sel 0 1
bup up 0 v = v(vdd) * v(sel)
bdn dn 0 v = v(vdd) * (1 - v(sel))
vctrl vctrl 0 0.9
vimult imult 0 1.2
xdut vdd 0 ibias up dn vctrl imult charge_pump
* 1e12 Ohm from every node to ground, under 2 pA a node: with the charge pump extracted with wire
* resistance, KLU failed gmin stepping at every VDD point and fell back to source stepping, 57.7 s
* against 1.9 s with the shunts at tt; the shunts move supply_shift_pct from 0.05162 to 0.05174 %
.option rshunt=1e12

.control
* VDD from 1.62 to 1.98 V in 60 mV steps; 1.8 V is step 3
dc vdd 1.62 1.98 0.06
let iup = i(vctrl)
alter vsel dc = 0
dc vdd 1.62 1.98 0.06
let idn = -i(vctrl)
let shift_up = vecmax(abs(dc1.iup / dc1.iup[3] - 1))
let shift_dn = vecmax(abs(idn / idn[3] - 1))
let supply_shift_pct = 100 * max(shift_up, shift_dn)
print supply_shift_pct
.endc
.end
