model servo: integrator from OUT to VS
.include circuit/mbf_bias.spice
.include circuit/mbf_vcm.spice
.include circuit/mbf_servo.spice
.include circuit/mbf_hold.spice
.include benches/electrode.spice

* CONVERGENCE
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm

* BENCH DC LOOP
* OUT is driven from an ideal integrator that holds VS at VCM, crossing over far below 1 mHz, so
* the reading sees the servo's own integrator. The drive is held within 50 mV of VCM, because an
* open range let the solver settle with OUT below ground and VCM at the supply.
GCTL 0 ctl vs vcm 1u
CCTL ctl 0 1
RCTL ctl 0 1t
BCTL outdc vcm v = 0.05 * tanh(v(ctl) / 0.05)
VOUT out outdc 0 ac 1
.param fsgate=0
VFS fs 0 {fsgate*vdd}
XSERVO vdd 0 out vcm vs vbs fs mbf_servo

* The loop also has states with OUT below ground or VCM pulled off its divider, so the solver
* starts from mid-supply, with the replica gates 0.1 V above it.
.nodeset v(out)={vdd/2} v(vcm)={vdd/2} v(vs)={vdd/2} v(ctl)=0 v(xservo.n)={vdd/2}
.nodeset v(xservo.g)={vdd/2+0.1} v(xservo.h)={vdd/2+0.1}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vs) i(vout)
op
ac dec 20 1m 100k
let vout = v(out)
let vsteer = v(vs)
let iout = -i(vout)
wrdata servo.dat vout vsteer iout

* FS HIGH
* The same reading with the servo told to hold.
alterparam fsgate=1
reset
op
ac dec 20 1m 100k
let vout = v(out)
let vsteer = v(vs)
let iout = -i(vout)
wrdata servo_fs.dat vout vsteer iout
.endc
.end
