ac: closed-loop response of the channel
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss and 0 C, where the input
* nodes float on their junction currents.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
VED emfp emfn 0 ac 1
XEP emfp elec electrode
XEN emfn elref electrode
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(emfp) v(emfn)
ac dec 20 1m 1meg
let vout = v(out)
let vemf = v(emfp) - v(emfn)
wrdata ac.dat vout vemf
.endc
.end
