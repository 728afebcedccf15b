* ugra-fit path deck: {design} {flavour} at {corner}, {toggled} toggled, vector {vector}
.include "{models}"
.include "{subckts}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* steady inputs
{steady}

* toggled input, the library edge rising and then falling
vin {input} 0 pwl({ramp})

* cells of the mapped netlist
{instances}

* output loads
{loads}
.end
