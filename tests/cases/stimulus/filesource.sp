neural stimulus through the XSPICE filesource model
a1 %vd([emf 0]) emf_source
.model emf_source filesource (file="neural.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
R1 emf 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 20m 0 10u
linearize
let vemf = v(emf)
wrdata filesource.dat vemf
.endc
.end
