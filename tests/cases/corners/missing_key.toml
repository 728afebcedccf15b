# Made-up corner table whose tt corner lacks its temperature

[tt]
models = "models/tt.pm"
osdi = "models/device.osdi"
vdd = 0.5
kit_tag = "TT"
