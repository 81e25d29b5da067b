.subckt mbf_hold G H FS VBS VSS

* PULL-DOWNS
* Each is limited to one 2.5 nA unit. Pulled to VSS outright, G forward-biased the drains of XMS7
* to XMS9 in the servo into VCM, which fell by 26 mV at ff_hot.
* Two switches in series, because one lvt switch alone is not off at VGS = 0 at ff_hot. The pair
* leaks about 1 pA there, against about 1 nA into G and 0.4 nA into H.
XMH1 G FS GA VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMH2 GA FS GB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMH3 GB VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMH4 H FS HA VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMH5 HA FS HB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMH6 HB VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* WIRE ESTIMATES
CWGA GA VSS 2f
CWGB GB VSS 2f
CWHA HA VSS 2f
CWHB HB VSS 2f
.ends mbf_hold
