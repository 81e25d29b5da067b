.subckt cell VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 AS=0.725 AD=0.725 PS=5.58 PD=5.58  ; W=2.5 in a comment only
.ends cell
