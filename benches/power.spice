power: idle supply current and output-stage currents from a transient
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss_cold, where the input
* nodes float on their junction currents. It moves the input nodes by 2.5 mV at ss_cold.
.option rshunt=1e16

* Mismatch sample 27 at tt found no operating point without a start for VBN. Every stepping
* method failed under signoff's compatibility mode, and the transient op left VBN at -2.6e12 V.
.nodeset v(xdut.vbn)=0.2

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
save i(vdd) v(vdd)
tran 10u 20m 0 10u
linearize i(vdd) v(vdd)
let ivdd = i(vdd)
let vdd = v(vdd)
wrdata power.dat ivdd vdd

* OUTPUT STAGE
* The post script finds MN5 and MN6 by their nets, because an extracted OTA renumbers them.
listing e > listing.txt
show m : id > show.txt

* SUPPLY SPLIT
* altshow prints whole device names, which the plain show cuts at 21 characters. The post script
* adds up, block by block, the current that enters each device from VDD and IREF.
set altshow
show m : id ibd ibs vds > supply_m.txt
show r : i > supply_r.txt
.endc
.end
