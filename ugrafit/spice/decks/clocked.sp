* ugra-fit clocked deck: {cell} {clock} to {output}, corner {corner}
.include "{models}"
.include "{subckt}"
.temp {temperature}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Clock and data, each the library edge at the clock slew. The clock takes one source for each
* capture, stacked in series, because ngspice reads at most 1024 characters of an alter command.
{clocks}
vdata {data} 0 pwl({data_wave})

* Breakpoints every fraction of a ps from each measured clock rise to the next clock fall, which hold
* the time points there as close as the output edge needs while the rest of the run takes long steps
vdense1 dense1 0 pulse(0 1 1 1p 1p 1p 4p 1)
rdense1 dense1 0 1meg
vdense2 dense2 0 pulse(0 1 1 1p 1p 1p 4p 1)
rdense2 dense2 0 1meg

xdut {ports} {cell}
cload {output} 0 {load}f
.end
