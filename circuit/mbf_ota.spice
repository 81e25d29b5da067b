.subckt mbf_ota VDD VSS INPN INPP INNN INNP OUT VS VCM VBN VBP VB4

* TRANSCONDUCTOR A, PMOS PAIR
XMPA1 GAP GAP VDD INPP sky130_fd_pr__pfet_01v8_lvt W=247 L=4 nf=26 AS=71.63 AD=71.63 PS=494.58 PD=494.58  ; 713 nA, thermal noise sets the current
XMPA2 XA GAP VDD INNP sky130_fd_pr__pfet_01v8_lvt W=247 L=4 nf=26 AS=71.63 AD=71.63 PS=494.58 PD=494.58   ; L=4 keeps gds low at XA
XMNA3 GAP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=143 L=4 nf=20 AS=41.47 AD=41.47 PS=286.58 PD=286.58  ; 7.5 times XMB1

* TRANSCONDUCTOR A, NMOS PAIR
XMNA1 GAN GAN VSS INPN sky130_fd_pr__nfet_01v8_lvt W=296 L=4 nf=32 AS=85.84 AD=85.84 PS=592.58 PD=592.58  ; deep n-well, body INPN
XMNA2 XA GAN VSS INNN sky130_fd_pr__nfet_01v8_lvt W=296 L=4 nf=32 AS=85.84 AD=85.84 PS=592.58 PD=592.58   ; deep n-well, body INNN
XMPA3 GAN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=182 L=4 nf=20 AS=52.78 AD=52.78 PS=364.58 PD=364.58 ; In exceeds Ip so MNA4 keeps about 30 nA

* TRANSCONDUCTOR B, INPUTS SWAPPED
XMPB1 GBP GBP VDD INNP sky130_fd_pr__pfet_01v8_lvt W=247 L=4 nf=26 AS=71.63 AD=71.63 PS=494.58 PD=494.58
XMPB2 XB GBP VDD INPP sky130_fd_pr__pfet_01v8_lvt W=247 L=4 nf=26 AS=71.63 AD=71.63 PS=494.58 PD=494.58
XMNB3 GBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=143 L=4 nf=20 AS=41.47 AD=41.47 PS=286.58 PD=286.58
XMNB1 GBN GBN VSS INNN sky130_fd_pr__nfet_01v8_lvt W=296 L=4 nf=32 AS=85.84 AD=85.84 PS=592.58 PD=592.58
XMNB2 XB GBN VSS INPN sky130_fd_pr__nfet_01v8_lvt W=296 L=4 nf=32 AS=85.84 AD=85.84 PS=592.58 PD=592.58
XMPB3 GBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=182 L=4 nf=20 AS=52.78 AD=52.78 PS=364.58 PD=364.58

* BODY-DIODE LOADS
XMNA4 XA VB4 VSS XA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58  ; deep n-well, small so the first stage gains about 8
XMNB4 XB VB4 VSS XB sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* OFFSET STEERING
XMPS0 S VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=46 L=4 nf=5 AS=13.34 AD=13.34 PS=92.58 PD=92.58  ; twice XMB2, short of 200 nA at 35 mV drop
XMPSA XA VCM S S sky130_fd_pr__pfet_01v8_lvt W=99 L=1 nf=12 AS=28.71 AD=28.71 PS=198.58 PD=198.58   ; body on S for headroom
XMPSB XB VS S S sky130_fd_pr__pfet_01v8_lvt W=99 L=1 nf=12 AS=28.71 AD=28.71 PS=198.58 PD=198.58

* CLASS-AB OUTPUT
XMN5 Y XA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=61 L=4 nf=10 AS=17.69 AD=17.69 PS=122.58 PD=122.58   ; copied by XMB7 in mbf_bias
XMN6 OUT XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=61 L=4 nf=10 AS=17.69 AD=17.69 PS=122.58 PD=122.58
XMP7 Y VBP VDD Y sky130_fd_pr__pfet_01v8_lvt W=82 L=8 nf=10 AS=23.78 AD=23.78 PS=164.58 PD=164.58      ; forward body bias puts Y 0.1 V below VDD, L=8 for output resistance
XMP8 OUT VBP VDD Y sky130_fd_pr__pfet_01v8_lvt W=82 L=8 nf=10 AS=23.78 AD=23.78 PS=164.58 PD=164.58

* OUTPUT POLE
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6  ; 2 pF, sets the crossover well below the XA and Y poles
.ends mbf_ota
