headroom: drain-source voltage of every current source and gain device at the operating point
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
op
let mna3 = abs(@m.xdut.xota.xmna3.msky130_fd_pr__nfet_01v8_lvt[vds])
let mnb3 = abs(@m.xdut.xota.xmnb3.msky130_fd_pr__nfet_01v8_lvt[vds])
let mpa3 = abs(@m.xdut.xota.xmpa3.msky130_fd_pr__pfet_01v8_lvt[vds])
let mpb3 = abs(@m.xdut.xota.xmpb3.msky130_fd_pr__pfet_01v8_lvt[vds])
let mpa4 = abs(@m.xdut.xota.xmpa4.msky130_fd_pr__pfet_01v8_lvt[vds])
let mpb4 = abs(@m.xdut.xota.xmpb4.msky130_fd_pr__pfet_01v8_lvt[vds])
let mpa2 = abs(@m.xdut.xota.xmpa2.msky130_fd_pr__pfet_01v8_lvt[vds])
let mpb2 = abs(@m.xdut.xota.xmpb2.msky130_fd_pr__pfet_01v8_lvt[vds])
let mna2 = abs(@m.xdut.xota.xmna2.msky130_fd_pr__nfet_01v8_lvt[vds])
let mnb2 = abs(@m.xdut.xota.xmnb2.msky130_fd_pr__nfet_01v8_lvt[vds])
let mc1 = abs(@m.xdut.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds])
let mc2 = abs(@m.xdut.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds])
let mc4 = abs(@m.xdut.xota.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds])
let mc5 = abs(@m.xdut.xota.xmc5.msky130_fd_pr__nfet_01v8_lvt[vds])
let mc6 = abs(@m.xdut.xota.xmc6.msky130_fd_pr__nfet_01v8_lvt[vds])
let mc7 = abs(@m.xdut.xota.xmc7.msky130_fd_pr__nfet_01v8_lvt[vds])
let mc8 = abs(@m.xdut.xota.xmc8.msky130_fd_pr__nfet_01v8_lvt[vds])
let msa = abs(@m.xdut.xota.xmsa.msky130_fd_pr__pfet_01v8_lvt[vds])
let msb = abs(@m.xdut.xota.xmsb.msky130_fd_pr__pfet_01v8_lvt[vds])
let msn = abs(@m.xdut.xota.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds])
let myn = abs(@m.xdut.xota.xmyn.msky130_fd_pr__nfet_01v8_lvt[vds])
let mn5 = abs(@m.xdut.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[vds])
let mn6 = abs(@m.xdut.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt[vds])
let mp7 = abs(@m.xdut.xota.xmp7.msky130_fd_pr__pfet_01v8_lvt[vds])
let mp8 = abs(@m.xdut.xota.xmp8.msky130_fd_pr__pfet_01v8_lvt[vds])
let mb3 = abs(@m.xdut.xbias.xmb3.msky130_fd_pr__nfet_01v8_lvt[vds])
let mb4 = abs(@m.xdut.xbias.xmb4.msky130_fd_pr__pfet_01v8_lvt[vds])
let mb6 = abs(@m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8_lvt[vds])
let mb8 = abs(@m.xdut.xbias.xmb8.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdd = v(vdd)
let vs_dc = v(xdut.vs)
let vcm_dc = v(vcm)
wrdata headroom.dat vdd vs_dc vcm_dc mna3 mnb3 mpa3 mpb3 mpa4 mpb4 mpa2 mpb2 mna2 mnb2 mc1 mc2 mc4 mc5 mc6 mc7 mc8 msa msb msn myn mn5 mn6 mp7 mp8 mb3 mb4 mb6 mb8
.endc
.end
