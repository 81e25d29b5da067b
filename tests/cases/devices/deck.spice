devices: two cells with a long instance path
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt pair a b vdd
XMDIODE a a 0 b sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMOUT1 b a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMOUT2 b a 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMLOAD a a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AS=0.58 AD=0.58 PS=4.58 PD=4.58
.ends pair

.subckt channelcell a b vdd
XDEEP a b vdd pair
.ends channelcell

V1 vdd 0 0.5
R1 vdd n1 1meg
R2 vdd n2 1meg
X1 n1 n2 vdd channelcell
X2 n1 n2 vdd pair

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
listing e > listing.txt
show m : id ibs gbs > show.txt
let i_out = @m.x2.xmout1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x2.xmout2.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata reference.dat i_out
.endc
.end
