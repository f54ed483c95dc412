* Stand-ins for charge_pump with known currents, for testing the measurements of cp_dc and cp_supply
* Each sources its UP current from VDD into VCTRL while UP is high and sinks its DOWN current from
* VCTRL while DN is high; the dummy node VDM sits 5 mV plus 1 % of (VCTRL - 0.4 V) above VCTRL.

* UP 6.6 uA rising 2 % a volt of VCTRL about 0.9 V, DOWN 6.4 uA
.subckt fake_up_high VDD VSS IBIAS UP DN VCTRL IMULT
bup VDD VCTRL i = v(UP) / v(VDD) * 6.6e-6 * (1 + 0.02 * (v(VCTRL) - 0.9))
bdn VCTRL VSS i = v(DN) / v(VDD) * 6.4e-6
evdm vdm VSS vol = 'v(VCTRL) + 0.005 + 0.01 * (v(VCTRL) - 0.4)'
rdm vdm VSS 1meg
rbias IBIAS VSS 10k
rmult IMULT VSS 1meg
.ends

* UP 6.4 uA, DOWN 6.6 uA falling 2 % a volt of VCTRL about 0.9 V
.subckt fake_down_high VDD VSS IBIAS UP DN VCTRL IMULT
bup VDD VCTRL i = v(UP) / v(VDD) * 6.4e-6
bdn VCTRL VSS i = v(DN) / v(VDD) * 6.6e-6 * (1 - 0.02 * (v(VCTRL) - 0.9))
evdm vdm VSS vol = 'v(VCTRL) + 0.005 + 0.01 * (v(VCTRL) - 0.4)'
rdm vdm VSS 1meg
rbias IBIAS VSS 10k
rmult IMULT VSS 1meg
.ends

* UP 6.5 uA moving 1 % a volt of VDD about 1.8 V, DOWN 6.5 uA moving -3 % a volt
.subckt fake_supply_down VDD VSS IBIAS UP DN VCTRL IMULT
bup VDD VCTRL i = v(UP) / v(VDD) * 6.5e-6 * (1 + 0.01 * (v(VDD) - 1.8))
bdn VCTRL VSS i = v(DN) / v(VDD) * 6.5e-6 * (1 - 0.03 * (v(VDD) - 1.8))
evdm vdm VSS vol = 'v(VCTRL)'
rdm vdm VSS 1meg
rbias IBIAS VSS 10k
rmult IMULT VSS 1meg
.ends

* The same with the two sources' supply dependence swapped
.subckt fake_supply_up VDD VSS IBIAS UP DN VCTRL IMULT
bup VDD VCTRL i = v(UP) / v(VDD) * 6.5e-6 * (1 - 0.03 * (v(VDD) - 1.8))
bdn VCTRL VSS i = v(DN) / v(VDD) * 6.5e-6 * (1 + 0.01 * (v(VDD) - 1.8))
evdm vdm VSS vol = 'v(VCTRL)'
rdm vdm VSS 1meg
rbias IBIAS VSS 10k
rmult IMULT VSS 1meg
.ends
