headroom: one trim sink planted at 2 UT
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt bias vdd iref vbn vbs
XMB1 iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58
RF iref vbn 1k
IBS vdd vbs 16n
XMB5 vbs vbs 0 0 sky130_fd_pr__nfet_01v8_lvt W=26.7 L=4 AS=7.743 AD=7.743 PS=53.98 PD=53.98
.ends bias

* XA is held at 2 UT of 27 C, so the trim sink XMC7 has a margin of -2 UT
.subckt ota vdd vbn vcm cm
XMPA1 gap gap vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 AS=5.8 AD=5.8 PS=40.58 PD=40.58
XMPA2 xa gap vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 AS=5.8 AD=5.8 PS=40.58 PD=40.58
XMNA3 gap vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58
XMPB1 gbp gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 AS=5.8 AD=5.8 PS=40.58 PD=40.58
XMPB2 xb gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 AS=5.8 AD=5.8 PS=40.58 PD=40.58
XMNB3 gbp vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58
XMC7 xa cm 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMYR vby vby vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMYN vby vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W=8.4 L=4 AS=2.436 AD=2.436 PS=17.38 PD=17.38
XMP7 y vby vdd y sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
VXA xa 0 0.0517307
VXB xb 0 0.25
VY y 0 0.25
.ends ota

.subckt servo vdd vbs
XMS0 t vbs 0 0 sky130_fd_pr__nfet_01v8_lvt W=32 L=4 AS=9.28 AD=9.28 PS=64.58 PD=64.58
VT t 0 0.2
.ends servo

.subckt channel vdd iref vcm
XBIAS vdd iref vbn vbs bias
XOTA vdd vbn vcm cm ota
XSERVO vdd vbs servo
VCMB cm 0 0.3
VVS vs 0 0.262
.ends channel

VDD vdd 0 0.5
VCM vcm 0 0.25
IREF vdd iref 100n
XDUT vdd iref vcm channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
listing e > listing.txt
show m : vds vgs vbs id gm gds > show.txt
let vdd = v(vdd)
let vs_dc = v(xdut.vs)
let vcm_dc = v(vcm)
wrdata headroom.dat vdd vs_dc vcm_dc
.endc
.end
