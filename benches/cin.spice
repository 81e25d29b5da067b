cin: capacitance of the OTA input nodes against the input capacitor
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss_cold, where the input
* nodes float on their junction currents. It moves the input nodes by 2.5 mV at ss_cold.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
XBIAS vdd 0 iref vbn vbp vb4 vbs r mbf_bias
XVCM vdd 0 vnb vcm vpb mbf_vcm

* PROBES
* Each node is driven through a large coupling capacitor, so its DC level is still set by its own
* junctions, and the AC current gives the node's capacitance with the feedback networks removed.
VPN spn 0 0 ac 0
VPP spp 0 0 ac 0
VNN snn 0 0 ac 0
VNP snp 0 0 ac 0
CPN spn inpn 1
CPP spp inpp 1
CNN snn innn 1
CNP snp innp 1
RPN inpn vnb 1t
RPP inpp vpb 1t
RNN innn vnb 1t
RNP innp vpb 1t

* OTA WITH ITS OUTPUT LOAD
CLOAD out 0 1p
XLN 0 loadn out vnb 0 0 mbf_feedback
XLP 0 loadp out vpb 0 0 mbf_feedback
GINT vs vcm out vcm 1u
RINT vs vcm 1g
CINT vs vcm 1
XOTA vdd 0 inpn inpp innn innp out vs vcm vbn vbp vb4 r cm cm mbf_ota

.control
set wr_singlescale
set wr_vecnames
save i(vpn) i(vpp) i(vnn) i(vnp)
alter @vpn[acmag] = 1
ac lin 1 1k 1k
let c_inpn = real(-imag(i(vpn)) / (2 * pi * frequency))
alter @vpn[acmag] = 0
alter @vpp[acmag] = 1
ac lin 1 1k 1k
let c_inpp = real(-imag(i(vpp)) / (2 * pi * frequency))
alter @vpp[acmag] = 0
alter @vnn[acmag] = 1
ac lin 1 1k 1k
let c_innn = real(-imag(i(vnn)) / (2 * pi * frequency))
alter @vnn[acmag] = 0
alter @vnp[acmag] = 1
ac lin 1 1k 1k
let c_innp = real(-imag(i(vnp)) / (2 * pi * frequency))
let c_inpn = ac1.c_inpn
let c_inpp = ac2.c_inpp
let c_innn = ac3.c_innn
* Nominal input capacitor, 390 units of 5.5 um with the kit's 0.15 um edge growth
let cin = 390 * 2e-15 * 5.65 * 5.65
wrdata cin.dat c_inpn c_inpp c_innn c_innp cin
.endc
.end
