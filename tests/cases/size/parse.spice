* Hand-written parser case.
.subckt cell VDD VSS IN OUT

* PAIR
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58  ; trailing comment, W=99
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ W=2.5 L=1
+ AS=0.725 AD=0.725 PS=5.58 PD=5.58
XMR1 OUT IN IN IN sky130_fd_pr__pfet_01v8_lvt w = 0.42 l = 8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* NOT MOS
XRF IN VSS sky130_fd_pr__res_xhigh_po_0p35 L=175  ; no W
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
CW OUT VSS 10f
.ends cell
