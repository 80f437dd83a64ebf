* run at tt, 1.8 V, 27 C
.include /pdk/combined/rescap/res_typical__cap_typical.spice
.param vdrv=1.8
