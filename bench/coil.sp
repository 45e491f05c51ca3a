* Off-IP tank coil
* Pi model of the 0.7 nH differential coil, Q = 10 at 6.0 GHz. Each half is
* 0.35 nH with 1.32 ohm in series, and each port has 30 fF to ground.
.subckt coil tank_p tank_n tap vss
lp tank_p np 0.35n
rp np tap 1.32
ln tank_n nn 0.35n
rn nn tap 1.32
cp tank_p vss 30f
cn tank_n vss 30f
.ends coil
