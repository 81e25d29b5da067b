model feedback: input and feedback capacitors and pseudo-resistor of one network
.include circuit/mbf_feedback.spice
.option rshunt=1e16

* The node X is held by a source, so each driven plate's current gives its own capacitor.
VDD vdd 0 {vdd}
VIN in 0 0 ac 0
VX x 0 0.125
VY y 0 0.25 ac 0
VZ z 0 0.125 ac 0
XNET in x y z 0 0 mbf_feedback

.control
set wr_singlescale
set wr_vecnames
save i(vin) i(vy) i(vz)
alter @vin[acmag] = 1
ac lin 1 1k 1k
let cin = real(-imag(i(vin)) / (2 * pi * frequency))
alter @vin[acmag] = 0
alter @vy[acmag] = 1
ac lin 1 1k 1k
let cf = real(-imag(i(vy)) / (2 * pi * frequency))
alter @vy[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 1m 1m
let gpr = real(-i(vz))
let cin = ac1.cin
let cf = ac2.cf
wrdata feedback.dat cin cf gpr
.endc
.end
