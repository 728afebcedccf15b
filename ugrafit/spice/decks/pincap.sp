* ugra-fit pin capacitance deck: {driver} driving {load}, corner {corner}
.include "{models}"
.include "{subckts}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* load on the driver output
{load_lines}

* driver, its input the library edge at {slew} ps falling and then rising, {cycles} times
vin drive 0 pwl({ramp})
xdriver {ports} {driver}
{start}
.optran 1 1 1 1p 1n 0
.end
