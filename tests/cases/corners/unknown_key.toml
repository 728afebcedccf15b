# Made-up corner table with a key the reader does not know

[tt]
models = "models/tt.pm"
osdi = "models/device.osdi"
vdd = 0.5
temperature = 40
kit_tag = "TT"
process = 1
