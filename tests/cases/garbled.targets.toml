# Targets cut off in the middle of a table
[cap_multiplier]
ratio = 19
capacitance_pf = 12.2
band_khz = [20, 
