* Tank prescaler, TSPC divide-by-2

.subckt prescaler tank_p tank_n div2 vdd vss

* couple tank_n, self-biased inverter
xcn tank_n in_n cap_cmim w=8.5u l=8.5u $ 108 fF, several times the inverter input so little swing is lost
xrn in_n amp_n vss rppd w=0.5u l=60u $ 31 kohm keeps the bias corner far below the tank
xm1 amp_n in_n vss vss sg13_lv_nmos w=1u l=0.13u m=4 $ gain stage, unit fingers match the next trip point
xm2 amp_n in_n vdd vdd sg13_lv_pmos w=2u l=0.13u m=4 $ ratio puts the trip near vdd/2

* couple tank_p, same load on the tank
xcp tank_p in_p cap_cmim w=8.5u l=8.5u $ same as xcn
xrp in_p amp_p vss rppd w=0.5u l=60u $ same as xrn
xm3 amp_p in_p vss vss sg13_lv_nmos w=1u l=0.13u m=4 $ same as xm1
xm4 amp_p in_p vdd vdd sg13_lv_pmos w=2u l=0.13u m=4 $ same as xm2

* square both sides
xm5 sharp_n amp_n vss vss sg13_lv_nmos w=1u l=0.13u m=2 $ fanout below one keeps the first stage gain
xm6 sharp_n amp_n vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 $ same ratio as xm2
xm7 sharp_p amp_p vss vss sg13_lv_nmos w=1u l=0.13u m=2 $ same as xm5
xm8 sharp_p amp_p vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 $ same as xm6

* drive the clock from tank_n, dummy on tank_p
xm9 clk sharp_n vss vss sg13_lv_nmos w=1.79u l=0.13u $ drives the TSPC clock gates with full swing
xm10 clk sharp_n vdd vdd sg13_lv_pmos w=3.58u l=0.13u $ same ratio as xm2
xm11 clk_dummy sharp_p vss vss sg13_lv_nmos w=1.79u l=0.13u $ same as xm9
xm12 clk_dummy sharp_p vdd vdd sg13_lv_pmos w=3.58u l=0.13u $ same as xm10

* TSPC toggle, input stage
xm13 first_top state vdd vdd sg13_lv_pmos w=1.66u l=0.13u $ series pair charges first within the clk low half
xm14 first clk first_top vdd sg13_lv_pmos w=1.66u l=0.13u $ same as xm13
xm15 first state vss vss sg13_lv_nmos w=0.34u l=0.13u $ kept small so first falls after second has evaluated

* TSPC toggle, clocked stages
xm16 second clk vdd vdd sg13_lv_pmos w=2.13u l=0.13u $ precharges second in the clk low half
xm17 second first second_mid vss sg13_lv_nmos w=1.55u l=0.13u $ evaluates in the clk high half
xm18 second_mid clk vss vss sg13_lv_nmos w=2.12u l=0.13u $ clock device wider, its gate swings fastest
xm19 state second vdd vdd sg13_lv_pmos w=3.11u l=0.13u $ pulls state up early in the clk high half
xm20 state second state_mid vss sg13_lv_nmos w=0.73u l=0.13u $ pull-down has the whole clk high half
xm21 state_mid clk vss vss sg13_lv_nmos w=1.77u l=0.13u $ clock device wider, as xm18

* buffer div2
xm22 div2 state vss vss sg13_lv_nmos w=0.59u l=0.13u $ small load on state, drives divider15 clock
xm23 div2 state vdd vdd sg13_lv_pmos w=1.18u l=0.13u $ 2x nmos for equal edges

* wire estimate
c1 clk vss 2f
c2 clk_dummy vss 2f
c3 div2 vss 3f

.ends prescaler
