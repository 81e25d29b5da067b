power: idle supply current from a transient
.include circuit/mbf_channel.spice
.include benches/electrode.spice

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
save i(vdd) v(vdd) @m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10u 20m 0 10u
linearize i(vdd) v(vdd) @m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
let ivdd = i(vdd)
let vdd = v(vdd)
let iout = @m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata power.dat ivdd vdd iout
.endc
.end
