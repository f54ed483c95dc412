# cp_filter specification: charge pump and multiplied loop filter, Release 1
kind = "analog"
kit = "nokit"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.8
temp = 125

[[corner]]
name = "ss_cold"
process = "ss"
res = "high"
cap = "high"
vdd = 1.8
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
res = "high"
cap = "high"
vdd = 1.8
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
res = "low"
cap = "low"
vdd = 1.8
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
res = "low"
cap = "low"
vdd = 1.8
temp = 125

# Binding rows
[[spec]]
name = "mismatch_0v9"
figure = "cp_dc.mismatch_0v9_pct"
max = 2
unit = "%"
about = "UP/DOWN mismatch at VCTRL = 0.9 V, as a share of Icp"
cell = "charge_pump"

[[spec]]
name = "mismatch_0v9_mc"
figure = "cp_dc.mismatch_0v9_pct"
max = 2
unit = "%"
about = "UP/DOWN mismatch at VCTRL = 0.9 V, every one of 40 mismatch samples"
cell = "charge_pump"
samples = 40

[[spec]]
name = "mismatch_range"
figure = "cp_dc.mismatch_range_pct"
max = 5
unit = "%"
about = "largest UP/DOWN mismatch over VCTRL = 0.4 to 1.4 V, as a share of Icp at 0.9 V"
cell = "charge_pump"

[[spec]]
name = "ceff_ratio"
figure = "capmult_ac.ceff_ratio_1k"
min = 16
about = "Im(Y)/(2 pi f) at VMULT at 1 kHz over the capacitance of the same MiM capacitor"
cell = "cap_multiplier"

[[spec]]
name = "ceff_ratio_mc"
figure = "capmult_ac.ceff_ratio_1k"
min = 16
about = "as ceff_ratio, every one of 40 mismatch samples"
cell = "cap_multiplier"
samples = 40

[[spec]]
name = "impedance_phase"
figure = "capmult_ac.phase_lag_min_deg"
min = 60
unit = "deg"
about = "least phase lag of the impedance at VMULT from 20 kHz to 500 kHz (phase at or below -60 deg)"
cell = "cap_multiplier"

[[spec]]
name = "supply_sensitivity"
figure = "cp_supply.supply_shift_pct"
max = 5
unit = "%"
about = "largest change of the UP or the DOWN current over VDD = 1.62 to 1.98 V, from its value at 1.8 V, at VCTRL = 0.9 V"
cell = "charge_pump"

[[spec]]
name = "supply_current"
figure = "cpf_dc.supply_current_ua"
max = 250
unit = "uA"
about = "largest VDD current plus the IBIAS current, over switch states and VCTRL = 0.4, 0.9 and 1.4 V"
cell = "cp_filter"

[[spec]]
name = "control_leak"
figure = "cpf_dc.leak_pct"
max = 10
unit = "%"
about = "largest DC current into VCTRL with both switches off and the servo closed, over VCTRL = 0.4 to 1.4 V, as a share of Icp"
cell = "cp_filter"

[[spec]]
name = "control_leak_mc"
figure = "cpf_dc.leak_pct"
max = 10
unit = "%"
about = "as control_leak, every one of 40 mismatch samples"
cell = "cp_filter"
samples = 40

[[spec]]
name = "icp_prediction"
figure = "cp_dc.icp_to_prediction"
min = 0.8
max = 1.2
about = "simulated Icp over the sizing tool's predicted Icp at the same corner"
cell = "charge_pump"

[[spec]]
name = "ceff_prediction"
figure = "capmult_ac.ceff_to_prediction"
min = 0.8
max = 1.2
about = "simulated Ceff at 1 kHz over the sizing tool's predicted Ceff at the same corner"
cell = "cap_multiplier"

[[spec]]
name = "mismatch_prediction"
figure = "cp_mc.sigma_ratio"
min = 0.8
max = 1.2
about = "sigma of the signed mismatch at 0.9 V over 400 copies of charge_pump in one deck, over the sizing tool's predicted sigma; each of two seeds"
cell = "charge_pump"
samples = 2

# Stretch rows
[[spec]]
name = "area"
figure = "cp_filter.area_um2"
max = 30000
unit = "um2"
stretch = true

[[spec]]
name = "charge_sharing_step"
figure = "cpf_tran.step_mv"
unit = "mV"
about = "step on VCTRL when a switch closes"
stretch = true
cell = "cp_filter"

[[spec]]
name = "output_noise"
figure = "cpf_noise.noise_uv"
unit = "uV"
about = "integrated noise at VCTRL from .noise, 1 kHz to 10 MHz, both switches off"
stretch = true
cell = "cp_filter"

[[spec]]
name = "supply_ripple"
figure = "cpf_ripple.ripple_mv"
unit = "mV"
about = "peak-to-peak VCTRL ripple with a 100 mV, 10 MHz square wave on VDD"
stretch = true
cell = "cp_filter"

[[spec]]
name = "ceff_ratio_range"
figure = "capmult_ac.ceff_ratio_1k"
min = 16
about = "as ceff_ratio, with VMULT at 0.4 and at 1.4 V"
stretch = true
cell = "cap_multiplier"
at = {vmult = [0.4, 1.4]}

[[spec]]
name = "impedance_phase_range"
figure = "capmult_ac.phase_lag_min_deg"
min = 60
unit = "deg"
about = "as impedance_phase, with VMULT at 0.4 and at 1.4 V"
stretch = true
cell = "cap_multiplier"
at = {vmult = [0.4, 1.4]}
