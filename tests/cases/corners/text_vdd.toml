# Made-up corner table whose supply is written as text

[tt]
models = "models/tt.pm"
osdi = "models/device.osdi"
vdd = "0.5"
temperature = 40
kit_tag = "TT"
