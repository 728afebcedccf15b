# Made-up corner table whose ss corner names a model file that does not exist

[tt]
models = "models/tt.pm"
osdi = "models/device.osdi"
vdd = 0.5
temperature = 40
kit_tag = "TT"

[ss]
models = "models/absent.pm"
osdi = "models/device.osdi"
vdd = 0.45
temperature = 125
kit_tag = "SS"
