recovery: 20 mV electrode step with FS low, then 200 mV step with a 1 ms FS pulse
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
.option rshunt=1e16

* The first run takes these values, the second alters them.
.param step=20m fsgate=0 tstep=50m fswidth=1m

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
VSTEP emfs emfn pwl(0 0 {tstep} 0 {tstep+10u} {step})
VED emfp emfs sin(0 0.1m 1k)
XEP emfp elec electrode
XEN emfn elref electrode
VFS fs 0 pwl(0 0 {tstep} 0 {tstep+10u} {fsgate*vdd} {tstep+fswidth} {fsgate*vdd} {tstep+fswidth+10u} 0)
XDUT vdd 0 elec elref iref fs out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(emfp) v(emfs) v(fs) v(xdut.vs)

* NATURAL RECOVERY
* The detector's reset pulse ends 160 to 220 ms after the step over the corners. The first run
* goes on 0.3 s past it and the second 0.18 s, so each record shows OUT back and staying back.
tran 20u 0.6 0 20u
linearize v(out) v(vcm) v(emfp) v(emfs) v(fs) v(xdut.vs)
let vout = v(out)
let vcm = v(vcm)
let vemf = v(emfp) - v(emfs)
let vstep = v(emfs)
let vfs = v(fs)
let vs = v(xdut.vs)
wrdata recovery_natural.dat vout vcm vemf vstep vfs vs

* FAST SETTLE
alterparam step=200m
alterparam fsgate=1
reset
tran 10u 0.45 0 10u
linearize v(out) v(vcm) v(emfp) v(emfs) v(fs) v(xdut.vs)
let vout = v(out)
let vcm = v(vcm)
let vemf = v(emfp) - v(emfs)
let vstep = v(emfs)
let vfs = v(fs)
let vs = v(xdut.vs)
wrdata recovery_settle.dat vout vcm vemf vstep vfs vs
.endc
.end
