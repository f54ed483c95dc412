capmult_ac: admittance of cap_multiplier at VMULT
* The multiplier's bias comes from the charge pump's IMULT output, with IBIAS from an ideal source
* and both switches off. TRIM is tied to IREF, the pfet mirror's gate, which is its nominal value
* (the trim pfet then acts as its share of the 19 x I0 source).
.include design/cp_filter.params.spice
.param vmult=0.9

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcpctrl cpctrl 0 0.9
xcp vdd 0 ibias 0 0 cpctrl iref charge_pump
vmult vmult 0 dc {vmult} ac 1
xdut vdd 0 iref iref vmult cap_multiplier

* Reference MiM of the same size, bottom plate driven as in the cell
vref ref 0 dc {vmult} ac 1
xref 0 ref sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} mult={mim_units} m={mim_units}

.csparam mismatch_run={MC_MM_SWITCH}

.control
* Ceff at 1 kHz, against the reference
ac lin 1 1e3 1e3
let ceff_1k = imag(-i(vmult))/(2*pi*1e3)
let ceff_ratio_1k = ceff_1k/(imag(-i(vref))/(2*pi*1e3))
print ceff_ratio_1k
* Write Ceff to a file for the post script, so that it is not printed as a figure
print ceff_1k > ceff_1k.txt
* Lag of the impedance at 1 kHz: under 45 deg the multiplier is resistive there (stretch row
* multiplier_phase_1k; Design review findings, finding 29)
let phase_1k_deg = 180/pi*ph(-i(vmult))
print phase_1k_deg

* Least lag of the impedance over the band, both ends included, every 20 kHz
* The least lag lies at an end of the band: at ss_hot, tt_cold, and ss_hot and ff_hot at
* VDD = 1.62 V and VMULT = 1.4 V, 25 points and 481 points gave the same figure to 7 digits.
* A mismatch sample (the kit's MC_MM_SWITCH at 1) runs a short form without it: its one row,
* ceff_ratio_mc, reads Ceff at 1 kHz alone.
if mismatch_run = 0
  ac lin 25 20e3 500e3
  let lag = 180/pi*ph(-i(vmult))
  let phase_lag_min_deg = vecmin(lag)
  print phase_lag_min_deg
end
.endc
.end
