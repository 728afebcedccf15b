# Made-up corner table for the corner reader tests

[tt]
models = "$MODELS/tt.pm"
osdi = "${MODELS}/device.osdi"
vdd = 0.5
temperature = 40
kit_tag = "TT"

[ss]
models = "models/ss.pm"
osdi = "models/device.osdi"
vdd = 0.45
temperature = 125.5
kit_tag = "SS"
