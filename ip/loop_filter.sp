* Loop filter
.subckt loop_filter vtune preset_en vpreset vdd vss

* series zero
xr1 vtune nz vss rppd w=1u l=76u b=0 $ 20 kohm sets crossover at 2.4 MHz with the 4.5 uS pump
xc1a nz vss cap_cmim w=67u l=67u $ four units of 6.7 pF give C1 = 27 pF, zero at fc/8
xc1b nz vss cap_cmim w=67u l=67u $ C1 unit
xc1c nz vss cap_cmim w=67u l=67u $ C1 unit
xc1d nz vss cap_cmim w=67u l=67u $ C1 unit

* ripple pole
xc2 vtune vss cap_cmim w=23u l=23u $ 0.8 pF puts the pole at 4 fc

* preset switch
xmn vtune preset_en vpreset vss sg13_lv_nmos w=2u l=0.5u $ long channel keeps off leakage on vtune low
xmp vtune preset_b vpreset vdd sg13_lv_pmos w=2u l=0.5u $ passes 0.6 V with the NMOS at low on-resistance
xmi preset_b preset_en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter for the switch's complement
xmj preset_b preset_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter, PMOS twice the NMOS
cw1 vtune vss 5f $ wire estimate
.ends loop_filter
