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
* NMOS only, so no n-well junction sits on vtune. With its gate at vss and
* both ends at 0.36 V or more it is far below threshold, and its off current
* is the drain junction alone.
xmn vtune preset_en vpreset vss sg13_lv_nmos w=2u l=0.13u $ settles as fast as the first cut's pair, the ladder dominates
cw1 vtune vss 5f $ wire estimate
.ends loop_filter
