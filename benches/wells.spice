wells: channel operating point with and without the well junction diodes
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
VED emfp emfn 0
XEP emfp elec electrode
XEN emfn elref electrode
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
op
let vdd_dc = v(vdd)
let vcm_dc = v(vcm)
let vs_dc = v(xdut.vs)
let out_dc = v(out)
let innn_dc = v(xdut.innn)
let inpn_dc = v(xdut.inpn)
let innp_dc = v(xdut.innp)
let inpp_dc = v(xdut.inpp)
wrdata nodes.dat vdd_dc vcm_dc vs_dc out_dc innn_dc inpn_dc innp_dc inpp_dc
* WELL CURRENTS
.endc
.end
