* mbf_ota, extracted by Magic
.subckt cell VDD VSS IN OUT
X0 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X1 VSS IN OUT IN sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X2 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 IN OUT 0.35f
C1 OUT VSS 12.5f
.ends
