# Made-up corner table with a supply of zero

[tt]
models = "models/tt.pm"
osdi = "models/device.osdi"
vdd = 0.0
temperature = 40
kit_tag = "TT"
