kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "gain_low"
figure = "vga_dc.gain_c0"
max = 0.4
about = "VGA gain at code 0"

[[spec]]
name = "trim_low"
figure = "trim.out_min_v"
min = 0.3
unit = "V"
about = "trim: least output | any step"
