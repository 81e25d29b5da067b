headroom: drain-source voltage of every source and gate-source voltage of every diode at the operating point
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
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
op

* DEVICES
* The post script finds each device by its nets, because an extracted OTA renumbers them.
listing e > listing.txt
show m : vds vgs vbs id gm gds > show.txt
let vdd = v(vdd)
let vs_dc = v(xdut.vs)
let vcm_dc = v(vcm)
wrdata headroom.dat vdd vs_dc vcm_dc
.endc
.end
