# Made-up corner table with a '$' that names no variable

[tt]
models = "models/$/tt.pm"
osdi = "models/device.osdi"
vdd = 0.5
temperature = 40
kit_tag = "TT"
