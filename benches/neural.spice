neural: seeded synthetic neural record through the electrodes
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss and 0 C, where the input
* nodes float on their junction currents.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
AEMF %vd([emfp emfn]) record
.model record filesource (file="neural.pwl" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
XEP emfp elec electrode
XEN emfn elref electrode
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
shell PYTHONPATH=$ROOT python3 -m mbf.stimulus neural neural.pwl --seed 7 --duration 0.3 --step 10e-6
save v(out) v(vcm) v(emfp) v(emfn)
tran 10u 0.3 0 10u
linearize v(out) v(vcm) v(emfp) v(emfn)
let vout = v(out)
let vcm = v(vcm)
let vemf = v(emfp) - v(emfn)
wrdata neural.dat vout vcm vemf
.endc
.end
