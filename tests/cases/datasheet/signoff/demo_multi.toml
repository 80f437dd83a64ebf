[[spec]]
name = "multi_symbols"
figure = "multi.sym_min_v"
min = 0.3
unit = "V"

[[spec]]
name = "multi_sign_errors"
figure = "multi.sign_errors"
max = 0

[[spec]]
name = "multi_silent_lane"
figure = "multi.silent_abs_v"
max = 0.01
unit = "V"

[[spec]]
name = "multi_power"
figure = "multi.channel_mw"
max = 0.8
unit = "mW"

[[spec]]
name = "multi_reference_loading"
figure = "sa4.shift_mv"
max = 2
unit = "mV"

[[spec]]
name = "multi_model_agreement"
figure = "agree4.lane_diff_mv"
max = 40
unit = "mV"
