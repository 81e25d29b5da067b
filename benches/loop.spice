loop: main, servo and common-mode loop gains by Middlebrook injection
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss_cold, where the input
* nodes float on their junction currents. It moves the input nodes by 2.5 mV at ss_cold.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
VED emfp emfn 0
XEP emfp elec electrode
XEN emfn elref electrode
CLOAD out 0 1p

* CHANNEL, OPENED AT OUT, VS AND THE COMMON-MODE NODE
* The blocks are placed as in mbf_channel with a zero-volt source at each break.
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm
XFNN elec innn out vnb 0 0 mbf_feedback
XFNP elec innp out vpb 0 0 mbf_feedback
XFPN elref inpn vcm vnb 0 0 mbf_feedback
XFPP elref inpp vcm vpb 0 0 mbf_feedback
XOTA vdd 0 inpn inpp innn innp outa vs vcm vbn vbp vb4 r cmf cmt mbf_ota
XSERVO vdd 0 out vcm vsa vbs 0 mbf_servo

* INJECTION
VIM outa out 0 ac 0
IIM 0 out 0 ac 0
VIS vsa vs 0 ac 0
IIS 0 vs 0 ac 0
VIC cmf cmt 0 ac 0
IIC 0 cmt 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(outa) v(vs) v(vsa) v(cmf) v(cmt) i(vim) i(vis) i(vic)

alter @vim[acmag] = 1
ac dec 20 1m 10meg
let va = v(out)
let vb = v(outa)
wrdata loop_v.dat va vb

alter @vim[acmag] = 0
alter @iim[acmag] = 1
ac dec 20 1m 10meg
let ia = i(vim) + 1
let ib = i(vim)
wrdata loop_i.dat ia ib

alter @iim[acmag] = 0
alter @vis[acmag] = 1
ac dec 20 1m 10meg
let va = v(vs)
let vb = v(vsa)
wrdata servo_v.dat va vb

alter @vis[acmag] = 0
alter @iis[acmag] = 1
ac dec 20 1m 10meg
let ia = i(vis) + 1
let ib = i(vis)
wrdata servo_i.dat ia ib

alter @iis[acmag] = 0
alter @vic[acmag] = 1
ac dec 20 1m 10meg
let va = v(cmt)
let vb = v(cmf)
wrdata cm_v.dat va vb

alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 20 1m 10meg
let ia = i(vic) + 1
let ib = i(vic)
wrdata cm_i.dat ia ib
.endc
.end
