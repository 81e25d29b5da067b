power: idle supply current and output-stage currents from a transient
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
XDUT vdd 0 elec elref iref out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(vdd) @m.xdut.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10u 20m 0 10u
linearize i(vdd) v(vdd) @m.xdut.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
let ivdd = i(vdd)
let vdd = v(vdd)
let imn5 = @m.xdut.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[id]
let imn6 = @m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata power.dat ivdd vdd imn5 imn6
.endc
.end
