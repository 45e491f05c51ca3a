* Test input: every kind of instance that the IP's device set allows
.subckt part a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
xp a b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=2
xr1 a b vss rppd w=0.5u l=10u
xr2 a b vss rsil w=0.5u l=10u
xc a b cap_cmim w=10u l=10u
xi b a vdd vss sg13g2_inv_1
cw a vss 10f $ wire estimate
.ends part

.subckt whole a b vdd vss
xpart a b vdd vss part
.ends whole
