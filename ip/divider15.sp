* Divide-by-15 after the prescaler

* TSPC flip-flop, q = not d at the rising clk edge
.subckt divider15_dff clk d q vdd vss s=1
xm1 first_top d vdd vdd sg13_lv_pmos w={0.8u*s} l=0.13u $ series pair charges first within the clk low half
xm2 first clk first_top vdd sg13_lv_pmos w={0.8u*s} l=0.13u $ same as xm1
xm3 first d vss vss sg13_lv_nmos w={0.4u*s} l=0.13u $ single device, small node
xm4 second clk vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u $ precharge only
xm5 second first second_mid vss sg13_lv_nmos w={0.8u*s} l=0.13u $ discharge must beat the first-stage race
xm6 second_mid clk vss vss sg13_lv_nmos w={1u*s} l=0.13u $ same as xm5
xm7 q second vdd vdd sg13_lv_pmos w={1u*s} l=0.13u $ drives the next stage and feedback
xm8 q second q_mid vss sg13_lv_nmos w={0.8u*s} l=0.13u $ series pair near one 0.45 um device
xm9 q_mid clk vss vss sg13_lv_nmos w={1u*s} l=0.13u $ same as xm8
.ends divider15_dff

* TSPC flip-flop, q = nand(a, b) at the rising clk edge
.subckt divider15_dff_nand clk a b q vdd vss s=1
xm1 first_top a vdd vdd sg13_lv_pmos w={0.8u*s} l=0.13u $ either input charges first
xm2 first_top b vdd vdd sg13_lv_pmos w={0.8u*s} l=0.13u $ same as xm1
xm3 first clk first_top vdd sg13_lv_pmos w={1u*s} l=0.13u $ carries both pull-up branches
xm4 first a first_mid vss sg13_lv_nmos w={0.6u*s} l=0.13u $ series pair near one 0.3 um device
xm5 first_mid b vss vss sg13_lv_nmos w={0.6u*s} l=0.13u $ same as xm4
xm6 second clk vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u $ precharge only
xm7 second first second_mid vss sg13_lv_nmos w={0.8u*s} l=0.13u $ discharge must beat the first-stage race
xm8 second_mid clk vss vss sg13_lv_nmos w={1u*s} l=0.13u $ same as xm7
xm9 q second vdd vdd sg13_lv_pmos w={1u*s} l=0.13u $ drives the next stage and feedback
xm10 q second q_mid vss sg13_lv_nmos w={0.8u*s} l=0.13u $ series pair near one 0.45 um device
xm11 q_mid clk vss vss sg13_lv_nmos w={1u*s} l=0.13u $ same as xm10
.ends divider15_dff_nand

* Inverter
.subckt divider15_inv a y vdd vss s=1
xm1 y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u $ unit drive, scaled by s
xm2 y a vdd vdd sg13_lv_pmos w={1u*s} l=0.13u $ 2x nmos for equal edges
.ends divider15_inv

.subckt divider15 div2 div vdd vss

* divide by 3, inverted states 11 01 10
xa3 div2 x1 x2 x1 vdd vss divider15_dff_nand s=1.5 $ 3 GHz stage, also drives xq3 and its own input
xq3 x1 ck5 vdd vss divider15_inv s=3 $ clocks all three 1 GHz flops in one edge
xb3 div2 ck5 x2 vdd vss divider15_dff s=1 $ 3 GHz stage with one gate load

* divide by 5 on the rising edge of ck5, inverted states 111 011 001 100 110
xa5 ck5 y2 y3 y1 vdd vss divider15_dff_nand s=1 $ unit size is enough at 1 GHz
xq51 y1 q51 vdd vss divider15_inv s=1 $ unit, one flop input
xb5 ck5 q51 y2 vdd vss divider15_dff s=0.6 $ small, keeps the load on ck5 low
xq52 y2 q52 vdd vss divider15_inv s=1 $ unit, one flop input
xc5 ck5 q52 y3 vdd vss divider15_dff s=0.6 $ small, keeps the load on ck5 low

* drive div
xout y1 div vdd vss divider15_inv s=2 $ small, so it loads the dynamic y1 node lightly

* wire estimate
c1 ck5 vss 3f
c2 div vss 3f

* start both counters inside their cycles
* The dynamic nodes of the flip-flops float at DC, and beside the prescaler's ring
* the operating point failed at ss_cold without this.
.ic v(x1)={vdd} v(x2)={vdd} v(y1)={vdd} v(y2)={vdd} v(y3)={vdd}

.ends divider15
