# A small specification in the form of the locked limits, for the datasheet's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_1p32V_85C"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "open_loop_gain"
about = "Open-loop gain at 0.6 V input"
figure = "loop.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "unity_gain_bandwidth"
about = "Unity-gain bandwidth at 0.6 V input, 5 pF load"
figure = "loop.ugb_hz"
min = 5e6
unit = "Hz"

[[spec]]
name = "supply_current"
about = "Supply current, enabled, 0.6 V input"
figure = "supply.idd_ua"
max = 250
unit = "uA"
corners = ["tt_1p20V_27C"]
reason = "the specification sets the supply current at the typical corner"

[[spec]]
name = "model_ugb"
about = "Python model against the transistors: unity-gain bandwidth error"
figure = "model.ugb_error_pct"
max = 15
unit = "%"
