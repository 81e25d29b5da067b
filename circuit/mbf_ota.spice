.subckt mbf_ota VDD VSS INPN INPP INNN INNP OUT VS VCM VBN VBP VB4 R CMF CMT

* TRANSCONDUCTOR A, PMOS PAIR
XMPA1 GAP GAP VDD INPP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58  ; 270 nA, VSG under 0.35 V at ss_cold with the body at VDD
XMPA2 XA GAP VDD INNP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58  ; L=1 for area, the input nodes carry its depletion capacitance
XMNA3 GAP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=51.3 L=4 nf=6 AS=14.877 AD=14.877 PS=103.18 PD=103.18  ; 2.7 times XMB1

* TRANSCONDUCTOR A, NMOS PAIR
XMNA1 GAN GAN VSS INPN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58  ; deep n-well, 700 nA for thermal noise, VGS under 0.35 V at ss_cold
XMNA2 XA GAN VSS INNN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58  ; deep n-well, body INNN
XMPA3 GAN VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=420 L=2 nf=42 AS=121.8 AD=121.8 PS=840.58 PD=840.58  ; 7 times XMB2, body on VBP like its reference
XMPA4 XA VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=290 L=4 nf=40 AS=84.1 AD=84.1 PS=580.58 PD=580.58  ; bleed, supplies In + I4 + Itrim - Ip - Is so that MNA4 is not a difference of large currents

* TRANSCONDUCTOR B, INPUTS SWAPPED
XMPB1 GBP GBP VDD INNP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58
XMPB2 XB GBP VDD INPP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58
XMNB3 GBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=51.3 L=4 nf=6 AS=14.877 AD=14.877 PS=103.18 PD=103.18
XMNB1 GBN GBN VSS INNN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58
XMNB2 XB GBN VSS INPN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58
XMPB3 GBN VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=420 L=2 nf=42 AS=121.8 AD=121.8 PS=840.58 PD=840.58
XMPB4 XB VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=290 L=4 nf=40 AS=84.1 AD=84.1 PS=580.58 PD=580.58

* BODY-DIODE LOADS
XMNA4 XA VB4 VSS XA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58  ; deep n-well, set by the XMB9 replica, 20 nA by design and 23.5 nA at tt
XMNB4 XB VB4 VSS XB sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* OFFSET STEERING
* The servo drives the body of XMSB. VS rests at VCM, where the servo integrator starts, and the
* junction between VDD and that body loads VS with about 4 nA at ff_hot (0.3 nA extracted).
XMSR VSP VSP VDD VCM sky130_fd_pr__pfet_01v8_lvt W=256 L=4 nf=32 AS=74.24 AD=74.24 PS=512.58 PD=512.58  ; replica of the steering pair, 100 nA with its body on VCM
XMSN VSP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 nf=2 AS=5.51 AD=5.51 PS=38.58 PD=38.58  ; copy of XMB1
XMSA XA VSP VDD VCM sky130_fd_pr__pfet_01v8_lvt W=512 L=4 nf=64 AS=148.48 AD=148.48 PS=1024.58 PD=1024.58  ; 200 nA at VS = VCM, the body takes the servo
XMSB XB VSP VDD VS sky130_fd_pr__pfet_01v8_lvt W=512 L=4 nf=64 AS=148.48 AD=148.48 PS=1024.58 PD=1024.58

* COMMON-MODE LOOP
* XMC1 and XMC2 sense XA and XB against XMC5 and XMC6 on R, and the trims pull XA and XB back until
* their mean sits at R. CMF and CMT are joined in mbf_channel; the loop testbench opens them.
XMC1 P XA VSS XA sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58  ; gate and body on XA, like MN5
XMC2 P XB VSS XB sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMC5 CMF R VSS R sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58  ; compares XA and XB with R
XMC6 CMF R VSS R sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
* The lvt PMOS is faster at fs than at ff (its vth0 moves by 0.155 V against 0.09 V). With 10 um
* fingers XMC3 fell to 10 mV at fs and 70 C, XMC4 ran at four times its ratio and XA and XB sat
* 30 to 100 mV below R, so the mirror runs at the densest point that ss_cold allows.
XMC3 P P VDD P sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2 AS=2.32 AD=2.32 PS=16.58 PD=16.58  ; gate and body on P, 5.5 nA per square
XMC4 CMF P VDD P sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XMC7 XA CMT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=4 nf=12 AS=34.8 AD=34.8 PS=240.58 PD=240.58  ; trim sinks, about 50 nA at tt and ss_cold, 330 nA at ff_hot
XMC8 XB CMT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=4 nf=12 AS=34.8 AD=34.8 PS=240.58 PD=240.58
XRCM CMT CMZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=70  ; 0.52 MOhm, zero near 30 kHz against XCCM. At 1 MOhm the trim gates' pole cost 25 degrees at fs, 70 C
* Four units, because a MIM side over 40 um breaks the kit's capm.6 rule
XCCM1 CMZ VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5  ; 10 pF in all, dominant pole of the common-mode loop
XCCM2 CMZ VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5
XCCM3 CMZ VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5
XCCM4 CMZ VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5

* CLASS-AB OUTPUT
XMN5 Y XA VSS XA sky130_fd_pr__nfet_01v8_lvt W=60 L=4 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58  ; gate and body on XA, copied by XMB7 in mbf_bias
XMN6 OUT XB VSS XB sky130_fd_pr__nfet_01v8_lvt W=60 L=4 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58
XMYR VBY VBY VDD VCM sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58  ; replica of MP7, sized for 44 nA, 36 nA at tt from XMYN, body on VCM
XMYN VBY VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8.4 L=4 nf=2 AS=2.436 AD=2.436 PS=17.38 PD=17.38  ; 0.44 of XMB1
XMP7 Y VBY VDD Y sky130_fd_pr__pfet_01v8_lvt W=300 L=2 nf=30 AS=87 AD=87 PS=600.58 PD=600.58  ; 5 times XMYR, so Y sits below VCM and MP7 keeps 4 UT where XMYR falls under 1 UT (fs, 70 C)
XMP8 OUT VBY VDD Y sky130_fd_pr__pfet_01v8_lvt W=300 L=2 nf=30 AS=87 AD=87 PS=600.58 PD=600.58

* OUTPUT POLE
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6  ; 2 pF, sets the crossover well below the XA and Y poles
.ends mbf_ota
