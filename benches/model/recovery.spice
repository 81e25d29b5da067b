model recovery: reset switches, output and servo rails, servo with FS high
.include circuit/mbf_bias.spice
.include circuit/mbf_vcm.spice
.include circuit/mbf_feedback.spice
.include circuit/mbf_ota.spice
.include circuit/mbf_servo.spice
.include circuit/mbf_hold.spice
.include circuit/mbf_settle.spice
.include benches/electrode.spice

* CONVERGENCE
.option rshunt=1e16

.param offset=0
VDD vdd 0 {vdd}
XREF vdd iref reference
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm

* RESET SWITCHES
* The reset cell boosts RH when FS rises with a 1 us edge at 0.1 ms. Each network's input node is
* held 10 mV above its reference, so the source current is the switch's conductance times 10 mV.
VFS fs 0 pwl(0 0 100u 0 101u {vdd})
XSET vdd 0 fs outset vnb vpb vbp vbs rs rh mbf_settle
COUTSET outset 0 1p
VXN xn vnb 10m
VXP xp vpb 10m
XSWN 0 xn 0 vnb rh 0 mbf_feedback
XSWP 0 xp 0 vpb rh 0 mbf_feedback

* OUTPUT RAILS
* The OTA's input nodes are driven straight from the references, offset across the pair.
VDN innn vnb {offset}
VDP innp vpb {offset}
XLN 0 loadn out vnb 0 0 mbf_feedback
XLP 0 loadp out vpb 0 0 mbf_feedback
CLOAD out 0 1p
XOTA vdd 0 vnb vpb innn innp out vcm vcm vbn vbp vb4 r cm cm mbf_ota

* SERVO RAILS
VOS outs vcm {offset}
XSV vdd 0 outs vcm vss vbs 0 mbf_servo

.control
set wr_singlescale
set wr_vecnames

* An offset of 30 mV takes OUT and VS to their low rails, and -30 mV to their high ones.
alterparam offset=30m
reset
op
let out_v = v(out) - v(vcm)
let vs_v = v(vss) - v(vcm)
wrdata rails_low.dat out_v vs_v
alterparam offset=-30m
reset
op
let out_v = v(out) - v(vcm)
let vs_v = v(vss) - v(vcm)
wrdata rails_high.dat out_v vs_v

alterparam offset=0
reset
save i(vxn) i(vxp) v(fs)
tran 2u 1.1m 0 2u
linearize i(vxn) i(vxp) v(fs)
let in = -i(vxn)
let ip = -i(vxp)
let vfs = v(fs)
wrdata switch.dat in ip vfs
.endc
.end
