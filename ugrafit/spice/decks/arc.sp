* ugra-fit arc deck: {cell} {input} to {output}, side state {state}, corner {corner}
.include "{models}"
.include "{subckt}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* side inputs held at their state
{sides}

* switching input, the library edge rising and then falling
vin {input} 0 pwl({ramp})

xdut {ports} {cell}
cload {output} 0 {load}f
.end
