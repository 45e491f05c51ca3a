* Constant-gm bias and reference ladder

.subckt bias ibias_vco ibias_sspd ibias_fll ibias_cml vpreset vamp vdd vss

* beta multiplier
xn1 nb nb vss vss sg13_lv_nmos w=2u l=2u $ unit device, long for output resistance and matching
xn2 pb nb ns vss sg13_lv_nmos w=2u l=2u m=4 $ four units against xn1, so the current is set by xr alone
xr ns vss vss rppd w=1u l=46u b=0 $ about 12 kohm sets 10 uA per branch at tt
xp3 pb pb vdd vdd sg13_lv_pmos w=4u l=2u $ diode, 10 uA at moderate overdrive, matches the outputs
xp4 nb pb vdd vdd sg13_lv_pmos w=4u l=2u $ mirrors xp3 into xn1
cwire_nb nb vss 5f $ wire estimate
cwire_pb pb vss 10f $ wire estimate
xcpb pb vdd cap_cmim w=18u l=18u $ 0.49 pF filters mirror noise before it reaches the outputs

* start-up
xs1 start vss vdd vdd sg13_lv_pmos w=0.5u l=20u $ weak pull-up, well under 1 uA
xs2 start nb vss vss sg13_lv_nmos w=1u l=0.5u $ pulls start low once nb is up, outruns xs1 by far
xs3 pb start nb vss sg13_lv_nmos w=0.5u l=0.5u $ kicks current from pb into nb while the core is off

* 10 uA outputs
xout_vco ibias_vco pb vdd vdd sg13_lv_pmos w=4u l=2u $ copy of xp3
xout_sspd ibias_sspd pb vdd vdd sg13_lv_pmos w=4u l=2u $ copy of xp3
xout_fll ibias_fll pb vdd vdd sg13_lv_pmos w=4u l=2u $ copy of xp3
xout_cml ibias_cml pb vdd vdd sg13_lv_pmos w=4u l=2u $ copy of xp3
cwire_vco ibias_vco vss 10f $ wire estimate
cwire_sspd ibias_sspd vss 10f $ wire estimate
cwire_fll ibias_fll vss 10f $ wire estimate
cwire_cml ibias_cml vss 10f $ wire estimate

* reference ladder, 24 equal segments
xl1 vss tap1 vss rppd w=1u l=12.4u b=0 $ 3.25 kohm each, 15 uA through the ladder at tt
xl2 tap1 tap2 vss rppd w=1u l=12.4u b=0 $ as xl1
xl3 tap2 tap3 vss rppd w=1u l=12.4u b=0 $ as xl1
xl4 tap3 tap4 vss rppd w=1u l=12.4u b=0 $ as xl1
xl5 tap4 tap5 vss rppd w=1u l=12.4u b=0 $ as xl1
xl6 tap5 tap6 vss rppd w=1u l=12.4u b=0 $ as xl1
xl7 tap6 tap7 vss rppd w=1u l=12.4u b=0 $ as xl1
xl8 tap7 tap8 vss rppd w=1u l=12.4u b=0 $ as xl1
xl9 tap8 tap9 vss rppd w=1u l=12.4u b=0 $ as xl1
xl10 tap9 tap10 vss rppd w=1u l=12.4u b=0 $ as xl1
xl11 tap10 tap11 vss rppd w=1u l=12.4u b=0 $ as xl1
xl12 tap11 vpreset vss rppd w=1u l=12.4u b=0 $ as xl1
xl13 vpreset tap13 vss rppd w=1u l=12.4u b=0 $ as xl1
xl14 tap13 tap14 vss rppd w=1u l=12.4u b=0 $ as xl1
xl15 tap14 tap15 vss rppd w=1u l=12.4u b=0 $ as xl1
xl16 tap15 tap16 vss rppd w=1u l=12.4u b=0 $ as xl1
xl17 tap16 tap17 vss rppd w=1u l=12.4u b=0 $ as xl1
xl18 tap17 tap18 vss rppd w=1u l=12.4u b=0 $ as xl1
xl19 tap18 tap19 vss rppd w=1u l=12.4u b=0 $ as xl1
xl20 tap19 tap20 vss rppd w=1u l=12.4u b=0 $ as xl1
xl21 tap20 tap21 vss rppd w=1u l=12.4u b=0 $ as xl1
xl22 tap21 tap22 vss rppd w=1u l=12.4u b=0 $ as xl1
xl23 tap22 tap23 vss rppd w=1u l=12.4u b=0 $ as xl1
xl24 tap23 vdd vss rppd w=1u l=12.4u b=0 $ as xl1

* amplitude reference
* Hold vdd - vamp at a fixed share of a PMOS gate-source voltage, so the oscillator amplitude does not follow vdd
xnr pref nb vss vss sg13_lv_nmos w=2u l=2u m=2 $ 20 uA, copy of xn1
xpr pref pref vdd vdd sg13_lv_pmos w=20u l=1u ng=5 $ moderate inversion, where its voltage moves least over the corners
xra vdd vamp vss rppd w=0.5u l=265u b=0 $ 137.5 kohm, upper part of the 0.69 divider, centres 0.8 V between ss and ff
xrb vamp pref vss rppd w=0.5u l=119.8u b=0 $ 62.5 kohm, lower part
xcamp vamp vss cap_cmim w=10u l=10u $ 150 fF with the divider filters the reference
cwire_amp vamp vss 10f $ wire estimate

.ends bias
