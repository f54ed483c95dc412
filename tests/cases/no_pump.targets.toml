# Targets without the charge pump's section, for tests/test_inputs.py

[cap_multiplier]
# Mirror ratio M; the MiM capacitance C comes from the loop step's values in the design point
ratio = 19

# Bench conditions of rows 3 and 4
vmult = 0.9
vmult_range = [0.4, 1.4]
ceff_frequency_khz = 1
band_khz = [20, 500]

# One budget of lost phase shared by the two ends of the band
lag_budget_deg = 30

# Unit devices
unit_length_um = 0.5
unit_widths_um = [4, 5, 6, 8, 10, 12, 14, 16, 20]
# I0 on a grid of the charge pump's reference finger (IBIAS over 20), which mirrors it
current_range_ua = [2.0, 12.0]
current_step_ua = 0.5
finger_max_um = 5.0
width_grid_um = 0.5

# Low-voltage cascode of the nfet mirror: drop across each unit device, and the cascodes' headroom
drain_v = 0.15
cascode_length_um = 0.5
cascode_vdsat_max_v = 0.15

# Pfet source units, uncascoded (Design review findings, finding 20): the least gate area of these
# lengths and W/L that holds the supply rows' lag, with this margin for the extracted wiring
pfet_unit_lengths_um = [1.0, 2.0, 4.0]
pfet_unit_aspects = [10, 15, 20, 25, 30, 40, 50, 60, 80]
supply_lag_margin_deg = 1.5

# The regulated cascode that the tool checks before it takes the uncascoded source: its amplifier's
# nfet input device and bias (a fifth of I0), with its source about 0.8 V above VSS
regulated_cascode_amplifier = {kind = "nfet", w = 4.0, l = 2.0, share = 0.2, vds = 0.3, vsb = 0.8}

# Cascode bias branches, each carrying this fraction of I0
bias_fraction = 0.25
bias_lengths_um = [1.0, 2.0, 4.0, 8.0]
bias_width_min_um = 0.5
bias_width_grid_um = 0.05

# Wiring on node A, and the plates' coupling outside the kit's MiM model (VMULT to A),
# both set from the extracted layout of cap_multiplier (152 fF and 5.0 % of C at C = 12.2 pF)
wiring_ff = 150
plate_parasitic_percent = 5

# Trim range in sigmas of the DC error current
trim_sigmas = 4

# MiM units and the mirror pattern
mim_unit_max_um = 30
pattern_ring = 1

[loop]
# Divider, and the crossover at the nominal Kvco; the Kvco and reference ranges and the
# margins come from the locked rows loop_margin and loop_margin_nominal
divide_ratio = 16
crossover_khz = [100, 200]
crossover_step_khz = 5
spread_step = 0.01

# Charge-pump current grid
icp_range_ua = [4, 10]
icp_step_ua = 0.5

# Supply of the cells that are not sized yet, from the plan's budget: IBIAS 10 uA, buffer
# 40 uA and servo 1 uA, and the charge pump's branches and bias at 6 times Icp (30 uA at 5 uA)
supply_fixed_ua = 51
supply_per_icp = 6

# Room kept under the supply row for what the plan's figures leave out
supply_margin_ua = 15
