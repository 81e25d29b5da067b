.subckt mbf_bias VDD VSS IREF VBN VBP VB4 VBS R

* REFERENCE MIRRORS
XMB1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 nf=1 AS=5.51 AD=5.51 PS=38.58 PD=38.58
XMB2 VBP VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58
XMB3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 nf=1 AS=5.51 AD=5.51 PS=38.58 PD=38.58
XMB4 VBS VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=1.5 L=2 nf=1 AS=0.435 AD=0.435 PS=3.58 PD=3.58
XMB5 VBS VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* REFERENCE FILTER
XRF IREF VBN VSS sky130_fd_pr__res_xhigh_po_0p35 L=175
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* OUTPUT-STAGE REPLICA
XMB6 R VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58
XMB7 R R VSS R sky130_fd_pr__nfet_01v8_lvt W=18 L=4 nf=2 AS=5.22 AD=5.22 PS=36.58 PD=36.58
XMB8 VB4 VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=2 AS=3.48 AD=3.48 PS=24.58 PD=24.58
XMB9 VB4 VB4 VSS R sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* BIAS DECOUPLING
XCVBP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCVB4 VB4 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCR R VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* WELL JUNCTIONS
CJR R VDD 19f
CJVBP VBP VSS 60f

* WIRE ESTIMATES
CWIREF IREF VSS 10f
CWVBN VBN VSS 20f
CWVBP VBP VSS 20f
CWVB4 VB4 VSS 10f
CWR R VSS 10f
.ends mbf_bias
