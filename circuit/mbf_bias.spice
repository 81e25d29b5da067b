.subckt mbf_bias VDD VSS IREF VBN VBP VB4 VBS

* REFERENCE MIRRORS
XMB1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58  ; VBN unit, 100 nA
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=23 L=4 AS=6.67 AD=6.67 PS=46.58 PD=46.58   ; VBP unit, 100 nA
XMB3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58
XMB4 VBS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.6 L=4 AS=0.174 AD=0.174 PS=1.78 PD=1.78    ; 2.5 nA servo bias
XMB5 VBS VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* REFERENCE FILTER
XRF IREF VBN VSS sky130_fd_pr__res_xhigh_po_0p35 L=175  ; about 1 MOhm
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30         ; about 1.8 pF, pole near 90 kHz

* OUTPUT-STAGE REPLICA
* R copies the gate of MN5 at 0.3 of its current, and the diode copy of MNA4 with its body on R
* gives VB4, so XA settles near V(R) and the output stage follows IREF without a loop.
XMB6 R VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=23 L=4 AS=6.67 AD=6.67 PS=46.58 PD=46.58      ; 100 nA into R
XMB7 R R VSS VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=4 AS=5.22 AD=5.22 PS=36.58 PD=36.58   ; about 0.3 of MN5
XMB8 VB4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7 L=4 AS=2.03 AD=2.03 PS=14.58 PD=14.58 ; MNA4 current, 0.3 of XMB2
XMB9 VB4 VB4 VSS R sky130_fd_pr__nfet_01v8_lvt W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58          ; MNA4 copy, deep n-well

* BIAS DECOUPLING
* VBP drives about 25 pF of PMOS gates, and the drain overlap of MP7 and MP8 couples the output
* swing onto it. Without this capacitor a 100 mVpp output started a 330 kHz common-mode
* oscillation of XA and XB through VBP.
XCVBP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50  ; 5 pF
XCVB4 VB4 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22  ; 1 pF
XCR R VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22      ; 1 pF

* WELL JUNCTIONS
CJR R VDD 19f   ; 40 um2, 30 um

* WIRE ESTIMATES
CWIREF IREF VSS 10f
CWVBN VBN VSS 20f
CWVBP VBP VSS 20f
CWVB4 VB4 VSS 10f
CWR R VSS 10f
.ends mbf_bias
