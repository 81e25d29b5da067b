RC low-pass for the wrdata reader tests
Vdd vdd 0 dc 0.5 ac 1
R1 vdd out 1k
C1 out 0 159n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1 10k
let vout = v(out)
let vin = v(vdd)
wrdata rc_ac.dat vout vin
op
let vout_dc = v(out)
wrdata rc_op.dat vout_dc vdd
setplot new
let ij_inpn = 1.5e-12
let cin = 6e-12
wrdata rc_new.dat ij_inpn cin
.endc
.end
