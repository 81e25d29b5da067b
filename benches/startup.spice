startup: supply and reference ramp from zero, 1 kHz gain from 0.4 s to 0.5 s
.include circuit/mbf_channel.spice
.include benches/electrode.spice

VDD vdd 0 pwl(0 0 100u {vdd})
XREF vdd iref reference_ramp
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
tran 10u 0.5 0.4 10u uic
linearize v(out) v(vcm) v(emfp) v(emfn)
let vout = v(out)
let vcm = v(vcm)
let vemf = v(emfp) - v(emfn)
wrdata startup.dat vout vcm vemf
.endc
.end
