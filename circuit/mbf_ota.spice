.subckt mbf_ota VDD VSS INPN INPP INNN INNP OUT VS VCM VBN VBP VB4 R CMF CMT

* TRANSCONDUCTOR A, PMOS PAIR
XMPA1 GAP GAP VDD INPP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58
XMPA2 XA GAP VDD INNP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58
XMNA3 GAP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=51.3 L=4 nf=6 AS=14.877 AD=14.877 PS=103.18 PD=103.18

* TRANSCONDUCTOR A, NMOS PAIR
XMNA1 GAN GAN VSS INPN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58
XMNA2 XA GAN VSS INNN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58
XMPA3 GAN VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=420 L=2 nf=42 AS=121.8 AD=121.8 PS=840.58 PD=840.58
XMPA4 XA VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=588 L=4 nf=60 AS=170.52 AD=170.52 PS=1176.58 PD=1176.58

* TRANSCONDUCTOR B, INPUTS SWAPPED
XMPB1 GBP GBP VDD INNP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58
XMPB2 XB GBP VDD INPP sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=56 AS=162.4 AD=162.4 PS=1120.58 PD=1120.58
XMNB3 GBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=51.3 L=4 nf=6 AS=14.877 AD=14.877 PS=103.18 PD=103.18
XMNB1 GBN GBN VSS INNN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58
XMNB2 XB GBN VSS INPN sky130_fd_pr__nfet_01v8_lvt W=340 L=2 nf=34 AS=98.6 AD=98.6 PS=680.58 PD=680.58
XMPB3 GBN VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=420 L=2 nf=42 AS=121.8 AD=121.8 PS=840.58 PD=840.58
XMPB4 XB VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=588 L=4 nf=60 AS=170.52 AD=170.52 PS=1176.58 PD=1176.58

* BODY-DIODE LOADS
XMNA4 XA VB4 VSS XA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMNB4 XB VB4 VSS XB sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* OFFSET STEERING
XMSR VSP VSP VDD VCM sky130_fd_pr__pfet_01v8_lvt W=48 L=2 nf=6 AS=13.92 AD=13.92 PS=96.58 PD=96.58
XMSN VSP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9.5 L=4 nf=2 AS=2.755 AD=2.755 PS=19.58 PD=19.58
XMSA XA VSP VDD VCM sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=10 AS=27.84 AD=27.84 PS=192.58 PD=192.58
XMSB XB VSP VDD VS sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=10 AS=27.84 AD=27.84 PS=192.58 PD=192.58

* COMMON-MODE LOOP
XMC1 P XA VSS XA sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMC2 P XB VSS XB sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMC5 CMF R VSS R sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMC6 CMF R VSS R sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMC3 P P VDD P sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 AS=5.8 AD=5.8 PS=40.58 PD=40.58
XMC4 CMF P VDD P sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 AS=5.8 AD=5.8 PS=40.58 PD=40.58
XMC7 XA CMT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=4 nf=12 AS=34.8 AD=34.8 PS=240.58 PD=240.58
XMC8 XB CMT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=4 nf=12 AS=34.8 AD=34.8 PS=240.58 PD=240.58
XRCM CMT CMZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=175
XCCM CMZ VSS sky130_fd_pr__cap_mim_m3_1 W=71 L=71

* CLASS-AB OUTPUT
XMN5 Y XA VSS XA sky130_fd_pr__nfet_01v8_lvt W=60 L=4 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58
XMN6 OUT XB VSS XB sky130_fd_pr__nfet_01v8_lvt W=60 L=4 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58
XMP7 Y VBP VDD Y sky130_fd_pr__pfet_01v8_lvt W=190 L=2 nf=20 AS=55.1 AD=55.1 PS=380.58 PD=380.58
XMP8 OUT VBP VDD Y sky130_fd_pr__pfet_01v8_lvt W=190 L=2 nf=20 AS=55.1 AD=55.1 PS=380.58 PD=380.58

* OUTPUT POLE
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* WELL JUNCTIONS
CJINPN INPN VDD 360f
CJINNN INNN VDD 360f
CJXA XA VDD 85f
CJXB XB VDD 85f
CJR R VDD 15f
CJINPP INPP VSS 430f
CJINNP INNP VSS 430f
CJY Y VSS 220f
CJVBP VBP VSS 500f
CJP P VSS 15f

* WIRE ESTIMATES
CWXA XA VSS 20f
CWXB XB VSS 20f
CWY Y VSS 15f
CWOUT OUT VSS 15f
CWGAP GAP VSS 10f
CWGBP GBP VSS 10f
CWGAN GAN VSS 10f
CWGBN GBN VSS 10f
CWCMF CMF VSS 10f
CWCMT CMT VSS 10f
CWP P VSS 5f
.ends mbf_ota
