* run at ss, 1.62 V, -20 C, res high, cap high
.include /pdk/combined/rescap/res_high__cap_high.spice
.param vdrv=1.8
