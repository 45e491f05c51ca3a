* Lorset CML output buffer

.subckt cml_buffer tank_p tank_n clk_p clk_n ibias vdd vss

* mirror the bias current
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u $ tail unit at 10 uA, long to keep the 320 and 800 ratios
xrfilter ibias tail_gate vss rppd w=0.5u l=38u $ 20 kohm, with the tail gates sets a 0.7 MHz noise filter
ctail_gate_wire tail_gate vss 5f $ wire estimate

* couple the tank
xcin_p tank_p in_p cap_cmim w=11.5u l=11.5u $ 200 fF passes 70 % of the tank swing
xcin_n tank_n in_n cap_cmim w=11.5u l=11.5u $ 200 fF passes 70 % of the tank swing
xrin_p in_p in_bias vss rppd w=0.5u l=38u $ 20 kohm puts the high-pass corner near 40 MHz
xrin_n in_n in_bias vss rppd w=0.5u l=38u $ 20 kohm puts the high-pass corner near 40 MHz
xrin_top vdd in_bias vss rppd w=0.5u l=14u $ 7.4 kohm over 29.7 kohm sets 0.8 vdd
xrin_bottom in_bias vss vss rppd w=0.5u l=57u $ 29.7 kohm, 32 uA divider
xcin_bias in_bias vss cap_cmim w=26u l=26u $ 1 pF shorts the bias at 6 GHz
ctank_p_wire tank_p vss 3f $ wire estimate
ctank_n_wire tank_n vss 3f $ wire estimate
cin_p_wire in_p vss 2f $ wire estimate
cin_n_wire in_n vss 2f $ wire estimate

* first stage
xm1p mid_n in_p tail1 vss sg13_lv_nmos w=30u l=0.13u ng=15 $ steers 3.2 mA with 0.25 V per side
xm1n mid_p in_n tail1 vss sg13_lv_nmos w=30u l=0.13u ng=15 $ steers 3.2 mA with 0.25 V per side
xr1p vdd mid_n vss rppd w=2u l=2.3u $ 334 ohm, the widest swing that stays fast into 0.1 pF
xr1n vdd mid_p vss rppd w=2u l=2.3u $ 334 ohm, the widest swing that stays fast into 0.1 pF
xmt1 tail1 tail_gate vss vss sg13_lv_nmos w=2u l=0.5u m=320 $ 3.2 mA tail
cmid_p_wire mid_p vss 5f $ wire estimate
cmid_n_wire mid_n vss 5f $ wire estimate

* shift the level into the second stage
xcmid_p mid_p gate_p cap_cmim w=24u l=24u $ 860 fF, ten times the output pair gate
xcmid_n mid_n gate_n cap_cmim w=24u l=24u $ 860 fF, ten times the output pair gate
xrgate_p gate_p gate_bias vss rppd w=0.5u l=19u $ 10 kohm puts the high-pass corner near 20 MHz
xrgate_n gate_n gate_bias vss rppd w=0.5u l=19u $ 10 kohm puts the high-pass corner near 20 MHz
xrgate_top vdd gate_bias vss rppd w=0.5u l=17u $ 8.9 kohm over 29.7 kohm sets 0.77 vdd
xrgate_bottom gate_bias vss vss rppd w=0.5u l=57u $ 29.7 kohm, 31 uA divider
xcgate_bias gate_bias vss cap_cmim w=26u l=26u $ 1 pF shorts the bias at 6 GHz
cgate_p_wire gate_p vss 8f $ wire and bottom plate estimate
cgate_n_wire gate_n vss 8f $ wire and bottom plate estimate

* output stage
xm2p clk_n gate_p tail2 vss sg13_lv_nmos w=40u l=0.13u ng=20 $ steers 7 mA with 0.28 V per side
xm2n clk_p gate_n tail2 vss sg13_lv_nmos w=40u l=0.13u ng=20 $ steers 7 mA with 0.28 V per side
xr2p vdd clk_n vss rppd w=4u l=2u $ 148 ohm, the most that keeps the pair out of deep triode
xr2n vdd clk_p vss rppd w=4u l=2u $ 148 ohm, the most that keeps the pair out of deep triode
xmt2 tail2 tail_gate vss vss sg13_lv_nmos w=2u l=0.5u m=800 $ 8 mA nominal, near 7 mA at 0.15 V
cclk_p_wire clk_p vss 5f $ wire estimate
cclk_n_wire clk_n vss 5f $ wire estimate

.ends cml_buffer
