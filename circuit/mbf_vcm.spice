.subckt mbf_vcm VDD VSS VNB VCM VPB

* DIVIDER
XR1 VDD VPB VSS sky130_fd_pr__res_xhigh_po_0p35 L=130   ; 0.15 of VDD per end segment
XR2 VPB VCM VSS sky130_fd_pr__res_xhigh_po_0p35 L=303   ; 0.35 of VDD per middle segment
XR3 VCM VNB VSS sky130_fd_pr__res_xhigh_po_0p35 L=303
XR4 VNB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=130

* DECOUPLING
XCP VPB VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50          ; about 5 pF, VCM carries the output reference
XCN VNB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* WIRE ESTIMATES
CWVCM VCM VSS 20f
CWVNB VNB VSS 10f
CWVPB VPB VSS 10f
.ends mbf_vcm
