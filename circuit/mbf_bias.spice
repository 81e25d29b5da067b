.subckt mbf_bias VDD VSS IREF VBN VBP VB4 VBS R

* REFERENCE MIRRORS
* XMB2 has its gate and body on VBP. The forward body bias equals its source-gate voltage, so VBP
* stays at least 0.11 V above VSS at ss_cold (0.45 V, 0 C) and XMB3 keeps its headroom.
XMB1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58  ; VBN unit, 100 nA
XMB2 VBP VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58  ; VBP unit, 100 nA, 3.3 nA per square
XMB3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=19 L=4 AS=5.51 AD=5.51 PS=38.58 PD=38.58
* The servo bias is one finger of XMB2, because a narrow PMOS passed 5.9 nA instead of 2.5 nA.
* XMB5 is 6.67 times the servo's 4 um unit, so VBS is the gate of a 2.5 nA unit at every corner.
XMB4 VBS VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AS=2.9 AD=2.9 PS=20.58 PD=20.58  ; 16.7 nA, one sixth of XMB2
XMB5 VBS VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=26.7 L=4 AS=7.743 AD=7.743 PS=53.98 PD=53.98

* REFERENCE FILTER
XRF IREF VBN VSS sky130_fd_pr__res_xhigh_po_0p35 L=175  ; about 1.3 MOhm
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30         ; about 1.8 pF, pole near 70 kHz

* OUTPUT-STAGE REPLICA
* R is the gate voltage of a copy of MN5 at 0.3 of its current. The OTA's common-mode loop holds
* the mean of XA and XB at R, and the diode copy of MNA4 with its body on R gives VB4.
XMB6 R VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=6 AS=17.4 AD=17.4 PS=120.58 PD=120.58  ; 100 nA into R
XMB7 R R VSS R sky130_fd_pr__nfet_01v8_lvt W=18 L=4 nf=2 AS=5.22 AD=5.22 PS=36.58 PD=36.58  ; deep n-well, gate and body on R like MN5
XMB8 VB4 VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=12 L=2 nf=2 AS=3.48 AD=3.48 PS=24.58 PD=24.58  ; MNA4 current, 0.2 of XMB2
XMB9 VB4 VB4 VSS R sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58  ; MNA4 copy, deep n-well

* BIAS DECOUPLING
* VBP drives about 45 pF of PMOS gates. When MP7 and MP8 still had their gates on VBP, a 100 mVpp
* output started a 330 kHz common-mode oscillation of XA and XB through it without this capacitor.
XCVBP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50  ; 5 pF
XCVB4 VB4 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22  ; 1 pF
XCR R VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22      ; 1 pF

* WELL JUNCTIONS
CJR R VDD 19f   ; p-well, 40 um2, 30 um
CJVBP VBP VSS 60f   ; n-well, 400 um2, 40 um

* WIRE ESTIMATES
CWIREF IREF VSS 10f
CWVBN VBN VSS 20f
CWVBP VBP VSS 20f
CWVB4 VB4 VSS 10f
CWR R VSS 10f
.ends mbf_bias
