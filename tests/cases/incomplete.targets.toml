# Targets without the lag budget and the unit sizes
[cap_multiplier]
ratio = 19
capacitance_pf = 12.2
vmult = 0.9
