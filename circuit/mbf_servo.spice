.subckt mbf_servo VDD VSS OUT VCM VS VBS FS

* INTEGRATOR AMPLIFIER
* The amplifier must sink the forward current of the XMSB source junction, which reaches about 4 nA
* on VS at ff_hot (0.3 nA extracted), where the 20 nA tail carries 23 nA.
* The load wells sit on D1. A plain lvt PMOS needs 0.45 V at ss and 0 C, which would leave the pair
* in triode at 0.45 V. Forward body bias keeps D1 near 0.11 V there.
XMS0 T VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 AS=9.28 AD=9.28 PS=64.58 PD=64.58            ; 20 nA tail, eight units
XMS1 D1 VCM T VSS sky130_fd_pr__nfet_01v8_lvt W=728 L=1 AS=211.12 AD=211.12 PS=1456.58 PD=1456.58  ; wide, so T keeps 38 mV at ss_cold
XMS2 VS N T VSS sky130_fd_pr__nfet_01v8_lvt W=728 L=1 AS=211.12 AD=211.12 PS=1456.58 PD=1456.58
XMS3 D1 D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W=7.2 L=4 AS=2.088 AD=2.088 PS=14.98 PD=14.98
XMS4 VS D1 VDD D1 sky130_fd_pr__pfet_01v8_lvt W=7.2 L=4 AS=2.088 AD=2.088 PS=14.98 PD=14.98

* RESISTOR REPLICA, VCM SIDE
* Three wide diodes with source and body on VCM carry half a unit, so G sits where one square
* carries 5 pA. XMS6 takes the same current back out of VCM.
* The feed has its own diode. As a 1:4 copy of the 7.2 um amplifier load it carried 1.7 times its
* share (width effect).
XMS17 D3 D3 VDD D3 sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 AS=0.522 AD=0.522 PS=4.18 PD=4.18
XMS18 D3 VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMS5 G D3 VDD D3 sky130_fd_pr__pfet_01v8_lvt W=1.8 L=4 AS=0.522 AD=0.522 PS=4.18 PD=4.18
XMS7 G G VCM VCM sky130_fd_pr__nfet_01v8_lvt W=336 L=4 AS=97.44 AD=97.44 PS=672.58 PD=672.58      ; deep n-well, 252 squares in all
XMS8 G G VCM VCM sky130_fd_pr__nfet_01v8_lvt W=336 L=4 AS=97.44 AD=97.44 PS=672.58 PD=672.58
XMS9 G G VCM VCM sky130_fd_pr__nfet_01v8_lvt W=336 L=4 AS=97.44 AD=97.44 PS=672.58 PD=672.58
XMS6 VCM VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* RESISTOR REPLICA, OUT SIDE
* The same density with source and body on OUT, so H follows OUT. XMS10 needs its own diode
* because two replica feeds on one well did not converge at ss_cold.
XMS15 D2 D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W=0.6 L=4 AS=0.174 AD=0.174 PS=1.78 PD=1.78
XMS16 D2 VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=4 AS=0.203 AD=0.203 PS=1.98 PD=1.98
XMS10 H D2 VDD D2 sky130_fd_pr__pfet_01v8_lvt W=0.6 L=4 AS=0.174 AD=0.174 PS=1.78 PD=1.78
XMS12 H H OUT OUT sky130_fd_pr__nfet_01v8_lvt W=336 L=4 AS=97.44 AD=97.44 PS=672.58 PD=672.58     ; deep n-well, 84 squares
XMS11 OUT VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.7 L=4 AS=0.203 AD=0.203 PS=1.98 PD=1.98

* INTEGRATOR RESISTOR
* About 0.9 TOhm per chain at 27 C. The series devices only reach a length the models cover.
* The p-well sits on OUT so that no chain junction is biased at DC. On VCM the amplifier offset
* made that leakage drive OUT to the rail at 70 C.
* The G chain barely conducts more when OUT rises above N and the H chain when OUT falls, so
* start-up needs both.
XMR1 OUT G R1 OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR2 R1 G R2 OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR3 R2 G N OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR4 OUT H P1 OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR5 P1 H P2 OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR6 P2 H N OUT sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* INTEGRATOR CAPACITOR
* At ff_hot the chain conductance is set by its junctions and by the replica near 1 UT, not by
* the feed current, so only this capacitor moves the servo corner there.
XCS N VS sky130_fd_pr__cap_mim_m3_1 W=224 L=224   ; 100 pF, about 45 s against both chains at 27 C

* OUTPUT LOAD
* The amplifier's noise reaches VS with unity gain above the integrator corner, and VS reaches the
* input through the steering pair. This load holds that noise near kT/C, a few uVrms at the input,
* with the amplifier's bandwidth near 1 kHz.
XCL VS VSS sky130_fd_pr__cap_mim_m3_1 W=141 L=141  ; 40 pF

* WELL JUNCTIONS
CJOUT OUT VDD 500f  ; p-well, 2010 um2, 690 um
CJVCM VCM VDD 950f  ; p-well, 5760 um2, 710 um
CJD1 D1 VSS 40f     ; n-well, 150 um2, 50 um
CJD2 D2 VSS 10f     ; n-well, 25 um2, 20 um
CJD3 D3 VSS 20f     ; n-well, 60 um2, 30 um

* WIRE ESTIMATES
CWN N VSS 10f
CWVS VS VSS 10f
CWD1 D1 VSS 5f
CWD2 D2 VSS 5f
CWD3 D3 VSS 5f
CWG G VSS 10f
CWH H VSS 10f

* HOLD
* FS pulls the gates of both chains low, so the integrator keeps its charge while the inputs are
* reset. The instance name is short because ngspice cuts the device names that the power and
* headroom posts read.
XH G H FS VBS VSS mbf_hold
CWFS FS VSS 5f
.ends mbf_servo
