.subckt mbf_settle VDD VSS FS OUT VNB VPB VBP VBS RS RH

* LOW-SIDE DETECTOR
* XDL2 is a copy of the sense device XDL3 with its source on VNB and the same current as the
* pull-up XDL4, so DL falls once OUT is below about VNB whatever the corner and the supply.
XDL1 GL VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XDL2 GL GL VNB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XDL3 DL GL OUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XDL4 DL VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* HIGH-SIDE DETECTOR
XDH1 GH VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XDH2 GH GH VPB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XDH3 DH GH OUT VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XDH4 DH VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* TRIGGER
* S is high while OUT is past either threshold and the low-time timer has run out.
XI1P DLB DL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI1N DLB DL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI2P1 DM DLB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI2P2 DETB DH DM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI2N1 DETB DLB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI2N2 DETB DH VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
* low-time trip
XKB1 B1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XKB2 B1 VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AS=0.58 AD=0.58 PS=4.58 PD=4.58
* set
XI4P B2 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI4N B2 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI5P1 SM DETB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI5P2 S B2 SM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI5N1 S DETB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI5N2 S B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* PULSE LATCH
XL1P1 PM R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL1P2 P PB PM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL1N1 P R VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL1N2 P PB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL2P1 QM S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL2P2 PB P QM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL2N1 PB S VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XL2N2 PB P VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* PULSE TIMER
* A rests at VDD and runs down during the pulse through a stack, one series string of 20
* devices at VBS. The trip is an NMOS at VBS density against a VBP unit, so it falls
* with VBS where the stack current rises, and the pulse keeps within 160 to 220 ms. With 0.42 um
* stack devices and an inverter trip it spread by a factor of three.
* XTA3 takes AM to VSS during the pulse, so that the leakage of the off XTA1 runs out of A and
* not into it. Leakage from VDD held A above its trip at ff_hot.
XTA1 A P AM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XTA2 AM P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XTA3 AM P VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XCA1 A VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5
XCA2 A VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5
* sink
XNA1 A VBS MA1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA2 MA1 VBS MA2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA3 MA2 VBS MA3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA4 MA3 VBS MA4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA5 MA4 VBS MA5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA6 MA5 VBS MA6 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA7 MA6 VBS MA7 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA8 MA7 VBS MA8 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA9 MA8 VBS MA9 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA10 MA9 VBS MA10 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA11 MA10 VBS MA11 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA12 MA11 VBS MA12 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA13 MA12 VBS MA13 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA14 MA13 VBS MA14 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA15 MA14 VBS MA15 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA16 MA15 VBS MA16 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA17 MA16 VBS MA17 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA18 MA17 VBS MA18 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA19 MA18 VBS MA19 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNA20 MA19 VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
* trip
XKA1 A1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XKA2 A1 VBP VDD VBP sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XI7P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI7N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI8P R A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI8N R A2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* LOW-TIME TIMER
* B is charged during the pulse and runs down after it like A, so a pulse can only follow the last
* one after as long again, during which the servo runs. Its switch is built like that of A.
XTB1 B PB BM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XTB2 BM PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XTB3 BM PB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XCB1 B VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5
XCB2 B VSS sky130_fd_pr__cap_mim_m3_1 W=35.5 L=35.5
XNB1 B VBS MB1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB2 MB1 VBS MB2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB3 MB2 VBS MB3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB4 MB3 VBS MB4 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB5 MB4 VBS MB5 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB6 MB5 VBS MB6 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB7 MB6 VBS MB7 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB8 MB7 VBS MB8 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB9 MB8 VBS MB9 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB10 MB9 VBS MB10 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB11 MB10 VBS MB11 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB12 MB11 VBS MB12 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB13 MB12 VBS MB13 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB14 MB13 VBS MB14 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB15 MB14 VBS MB15 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB16 MB15 VBS MB16 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB17 MB16 VBS MB17 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB18 MB17 VBS MB18 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB19 MB18 VBS MB19 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XNB20 MB19 VBS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* INTERNAL RESET
* RS is the pulse or FS, BT drives the boost capacitor.
XI9P1 FM P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI9P2 RSB FS FM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI9N1 RSB P VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI9N2 RSB FS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI10P RS RSB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI10N RS RSB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XI11P BT RSB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XI11N BT RSB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* GATE BOOST
* T rests at VDD and BT lifts it to about twice VDD when the reset starts. XBP3 then passes T to
* RH, and XBN1 and XBN2 hold RH at VSS otherwise. Standard-Vt devices on T and RH hold the boost
* over the whole pulse at ff_hot. XBP1 and XBP2 keep their n-well on T, the highest node.
XCT T BT sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XBP1 T RH TM T sky130_fd_pr__pfet_01v8 W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XBP2 TM RH VDD T sky130_fd_pr__pfet_01v8 W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XBP3 RH RSB T T sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XBN1 RH RSB RM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XBN2 RM RSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* OUTPUT RESET
* OUT is held at VDD/2 during the reset, so that Cf holds its steady-state charge when it ends.
* The hold has its own divider, on only during the reset. Held on VCM, OUT pulled VCM and with it
* the bodies of the OTA's steering and output replicas, and the two oscillated from 0.03 to 0.3 V.
XRH1 VDD VH VSS sky130_fd_pr__res_xhigh_po_0p35 L=90   ; about 0.5 MOhm a half, 0.5 uA during the reset
XRH2 VH VHB VSS sky130_fd_pr__res_xhigh_po_0p35 L=90   ; 0.26 MOhm seen from OUT, a few mV at the OTA's offset current
XSH VHB RH VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58  ; about 2 kOhm on the boosted gate, VH about 0.5 mV above VDD/2
XSO OUT RH VH VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AS=0.29 AD=0.29 PS=2.58 PD=2.58   ; VH rests at VDD, so the off switch sees a reverse VGS

* WIRE ESTIMATES
CWGL GL VSS 2f
CWDL DL VSS 2f
CWGH GH VSS 2f
CWDH DH VSS 2f
CWDLB DLB VSS 2f
CWDETB DETB VSS 2f
CWB1 B1 VSS 2f
CWB2 B2 VSS 2f
CWS S VSS 2f
CWP P VSS 2f
CWPB PB VSS 2f
CWA A VSS 2f
CWA1 A1 VSS 2f
CWA2 A2 VSS 2f
CWR R VSS 2f
CWB B VSS 2f
CWRSB RSB VSS 2f
CWRS RS VSS 2f
CWBT BT VSS 2f
CWT T VSS 2f
CWTM TM VSS 2f
CWRM RM VSS 2f
CWRH RH VSS 20f   ; runs to the four feedback networks
CWVH VH VSS 2f
CWVHB VHB VSS 2f
CWBM BM VSS 2f
CWAM AM VSS 2f
CWXI2M DM VSS 2f
CWXI5M SM VSS 2f
CWXL1M PM VSS 2f
CWXL2M QM VSS 2f
CWXI9M FM VSS 2f
CJT T VSS 10f     ; n-well of XBP1 to XBP3
CJVBP VBP VSS 5f  ; n-well of the VBP units
.ends mbf_settle
