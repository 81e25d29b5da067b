aol: OTA open loop with the channel's loads
.include circuit/mbf_bias.spice
.include circuit/mbf_vcm.spice
.include circuit/mbf_feedback.spice
.include circuit/mbf_servo.spice
.include circuit/mbf_hold.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss_cold, where the input
* nodes float on their junction currents. It moves the input nodes by 2.5 mV at ss_cold.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm

* INPUT NETWORKS, LOOP OPENED AT CF
VED emfp 0 0 ac 1
XEP emfp elec electrode
XFNN elec innn vcm vnb 0 0 mbf_feedback
XFNP elec innp vcm vpb 0 0 mbf_feedback
XFPN 0 inpn vcm vnb 0 0 mbf_feedback
XFPP 0 inpp vcm vpb 0 0 mbf_feedback

* OUTPUT LOADS
XLN 0 loadn out vnb 0 0 mbf_feedback
XLP 0 loadp out vpb 0 0 mbf_feedback
CLOAD out 0 1p
XSERVO vdd 0 out vcm vsload vbs 0 mbf_servo

* BENCH DC LOOP
* A lossy ideal integrator holds OUT at VCM through VS. Its DC gain is 1000 and the loop
* crosses over near 0.1 mHz, far below the 10 Hz reading.
GINT vs vcm out vcm 1u
RINT vs vcm 1g
CINT vs vcm 1
XOTA vdd 0 inpn inpp innn innp out vs vcm vbn vbp vb4 r cm cm mbf_ota

.control
set wr_singlescale
set wr_vecnames
save v(out) v(innn) v(inpn) v(innp) v(inpp)
ac dec 20 1 100meg
let vout = v(out)
let vin = (v(innn) - v(inpn) + v(innp) - v(inpp)) / 2
wrdata aol.dat vout vin
.endc
.end
