model ota: OTA open loop with the channel's loads, differential, common-mode, steering and noise
.include circuit/mbf_bias.spice
.include circuit/mbf_vcm.spice
.include circuit/mbf_feedback.spice
.include circuit/mbf_servo.spice
.include circuit/mbf_hold.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss_cold, where the input
* nodes float on their junction currents.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm

* INPUT NETWORKS, LOOP OPENED AT CF
* The inputs are driven without the electrodes, whose divider and noise the model adds itself.
VINN inn 0 0 ac 1
VINP inp 0 0 ac 0
XFNN inn innn vcm vnb 0 0 mbf_feedback
XFNP inn innp vcm vpb 0 0 mbf_feedback
XFPN inp inpn vcm vnb 0 0 mbf_feedback
XFPP inp inpp vcm vpb 0 0 mbf_feedback

* OUTPUT LOADS
XLN 0 loadn out vnb 0 0 mbf_feedback
XLP 0 loadp out vpb 0 0 mbf_feedback
CLOAD out 0 1p
XSERVO vdd 0 out vcm vsload vbs 0 mbf_servo

* BENCH DC LOOP
* A lossy ideal integrator holds OUT at VCM through VS, crossing over near 0.1 mHz. VSAC adds the
* steering drive in series with it.
GINT vsi vcm out vcm 1u
RINT vsi vcm 1g
CINT vsi vcm 1
VSAC vs vsi 0 ac 0
XOTA vdd 0 inpn inpp innn innp out vs vcm vbn vbp vb4 r cm cm mbf_ota

.control
set wr_singlescale
set wr_vecnames

* INPUT JUNCTIONS
op
listing e > listing.txt
show m : ibs ibd gbs gbd > show.txt

* NOISE
noise v(out) vinn dec 20 1 100k
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise
setplot const

save v(out) v(innn) v(inpn) v(innp) v(inpp) v(vs)

* DIFFERENTIAL
ac dec 20 10m 10meg
let vout = v(out)
let vid = (v(innn) - v(inpn) + v(innp) - v(inpp)) / 2
wrdata differential.dat vout vid

* COMMON MODE
alter @vinp[acmag] = 1
ac dec 20 10m 10meg
let vout = v(out)
let vid = (v(innn) - v(inpn) + v(innp) - v(inpp)) / 2
let vic = (v(innn) + v(inpn) + v(innp) + v(inpp)) / 4
wrdata common.dat vout vid vic

* STEERING
alter @vinn[acmag] = 0
alter @vinp[acmag] = 0
alter @vsac[acmag] = 1
ac dec 20 10m 10meg
let vout = v(out)
let vsteer = v(vs)
wrdata steering.dat vout vsteer

.endc
.end
