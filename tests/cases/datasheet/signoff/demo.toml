include = "signoff/demo.limits.toml"

[[spec]]
name = "window"
figure = "vga_dc.vcmi_v"
min = 1.1
max = 1.2
unit = "V"
stretch = true
about = "stretch: vcmi"

[[spec]]
name = "offset"
figure = "mc.offset_a_mv"
statistic = "sigma"
samples = 20
max = 3
unit = "mV"

[[spec]]
name = "nosig"
figure = "nosig.nosig_abs_v"
samples = 3
max = 0.1
unit = "V"
