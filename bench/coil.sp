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

* The same coil restarting a saved tank. During the operating point only,
* vlp and vln hold each half's inductor voltage, so that the inductors
* start with the current that the saved node voltages imply.
.subckt coil_restart tank_p tank_n tap vss vlp=0 vln=0
blp tank_p lp_in v = time <= 0 ? {vlp} : 0
lp lp_in np 0.35n
rp np tap 1.32
bln tank_n ln_in v = time <= 0 ? {vln} : 0
ln ln_in nn 0.35n
rn nn tap 1.32
cp tank_p vss 30f
cn tank_n vss 30f
.ends coil_restart
