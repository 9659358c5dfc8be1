include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "headroom_top"
about = "Least vdd - s over the input range"
figure = "range.vdd_minus_s_min_v"
unit = "V"
stretch = true

[[spec]]
name = "model_second_pole"
about = "Second pole of the model"
figure = "model.second_pole_hz"
unit = "Hz"
stretch = true

[[spec]]
name = "model_gain_error"
figure = "model.gain_error_db"
min = -1
max = 1
unit = "dB"
stretch = true
