.subckt mbf_ota VDD VSS INPN INNN
XMA GA GA VSS INPN sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58  ; body INPN
XMB XB GA VSS INNN sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58
CJINNN INNN VDD 540f
.ends mbf_ota
