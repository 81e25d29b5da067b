.subckt mbf_servo VDD VSS OUT VCM VS VBS

* INTEGRATOR AMPLIFIER
XMS0 T VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58          ; 2.5 nA tail
XMS1 D1 VCM T VSS sky130_fd_pr__nfet_01v8_lvt W=43 L=1 AS=12.47 AD=12.47 PS=86.58 PD=86.58        ; wide, so T keeps 0.1 V of headroom
XMS2 VS N T VSS sky130_fd_pr__nfet_01v8_lvt W=43 L=1 AS=12.47 AD=12.47 PS=86.58 PD=86.58
XMS3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMS4 VS D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* INTEGRATOR RESISTOR
* Two back-to-back lvt pairs give about 0.5 TOhm at 27 C. The value moves about 100 times from
* 0 C to 70 C, so the lower band edge does too.
XMR1 OUT M1 M1 M1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR2 K M1 M1 M1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR3 K M2 M2 M2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR4 N M2 M2 M2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* INTEGRATOR CAPACITOR
XCS N VS sky130_fd_pr__cap_mim_m3_1 W=100 L=100   ; 20 pF

* OUTPUT LOAD
* The amplifier's noise reaches VS with unity gain above the integrator corner, and VS reaches the
* input through the steering pair. This load sets the amplifier's bandwidth to about 150 Hz, which
* keeps that noise to a few uVrms at the input.
XCL VS VSS sky130_fd_pr__cap_mim_m3_1 W=141 L=141  ; 40 pF

* WIRE ESTIMATES
CWN N VSS 10f
CWVS VS VSS 10f
CWD1 D1 VSS 5f
.ends mbf_servo
