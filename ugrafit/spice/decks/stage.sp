* ugra-fit stage deck: {cell} {input} to {output} of {instance}, {design} {flavour} at {corner}, {case}
.include "{models}"
.include "{subckts}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* side inputs held at their levels
{sides}

* driven input
vin in 0 pwl({wave})

* stage and its load
{stage}
{load}
.end
