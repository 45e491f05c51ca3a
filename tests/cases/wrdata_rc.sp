RC ladder for the wrdata reader test
* Run in this folder with: ngspice -b wrdata_rc.sp
v1 in 0 pulse(0 1.2 0.1n 30p 30p 0.5n 1n)
r1 in a 1k
c1 a 0 0.2p
r2 a b 1k
c2 b 0 0.2p
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 50p 1.5n 0 50p
let vd = v(a) - v(b)
let branch_current_of_v1 = i(v1)
wrdata wrdata_rc.txt vd v(a) branch_current_of_v1 v(a) - v(b)
.endc
.end
