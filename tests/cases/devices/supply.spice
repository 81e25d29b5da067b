devices: supply current of MOS devices in both directions, with forward-biased junctions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 70

* XP2 runs with its drain on VDD above its source, so BSIM4 swaps its drain and source.
* XP1 and XN2 have forward-biased body junctions.
.subckt cell vdd nb pb
XP1 a a vdd nb sky130_fd_pr__pfet_01v8_lvt W=10 L=1 AS=2.9 AD=2.9 PS=20.58 PD=20.58
XN1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XP2 vdd 0 c c sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XN2 vdd b 0 pb sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
R1 vdd b 2meg
R2 b 0 2meg
R3 c 0 5meg
C1 vdd 0 1p
.ends cell

V1 vdd 0 0.5
VNB nb 0 0.2
VPB pb 0 0.3
XCELL vdd nb pb cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(v1)
wrdata supply.dat supply
listing e > listing.txt
set altshow
show m : id ibd ibs vds > supply_m.txt
show r : i > supply_r.txt
.endc
.end
