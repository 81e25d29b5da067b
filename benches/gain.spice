gain: 1 kHz, 1 mVpp differential through the electrodes
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss and 0 C, where the input
* nodes float on their junction currents.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
VED emfp emfn sin(0 0.5m 1k)
XEP emfp elec electrode
XEN emfn elref electrode
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(emfp) v(emfn)
tran 5u 40m 20m 5u
linearize v(out) v(vcm) v(emfp) v(emfn)
let vout = v(out)
let vcm = v(vcm)
let vemf = v(emfp) - v(emfn)
wrdata gain.dat vout vcm vemf
.endc
.end
