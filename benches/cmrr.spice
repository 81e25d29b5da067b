cmrr: differential and common-mode gain at 50 Hz
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss and 0 C, where the input
* nodes float on their junction currents.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0 ac 0
VED emfp emfn 0 ac 1
XEP emfp elec electrode
XEN emfn elref electrode
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vdd)
op
let vout_dc = v(out)
let vdd = v(vdd)
wrdata op.dat vout_dc vdd
ac lin 3 40 60
let vdm = v(out)
alter @vcms[acmag] = 1
alter @ved[acmag] = 0
ac lin 3 40 60
let vcmo = v(out)
let vdm = ac1.vdm
wrdata cmrr.dat vdm vcmo
.endc
.end
