* Lorset switched-tail oscillator

* One bank bit: differential cap, switch, cap
.subckt vco_bank_bit tank_p tank_n b vbank vdd vss wc=3.74u lc=3.74u ws=9u ng=2 wp=0.3u
xca tank_p na cap_cmim w={wc} l={lc} $ 20 fF per unit, about 24 MHz a step
xcb tank_n nb cap_cmim w={wc} l={lc} $ same as xca
xsw na b nb vss sg13_lv_nmos w={ws} l=0.13u ng={ng} $ 9 um per unit, 73 ohm on, unit Q about 35
xpd na b vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC only, the switch carries nb
* Hold an open unit at vbank, not vdd, so the switch stays under 1.5 V at ff
xpua na b vbank vdd sg13_lv_pmos w={wp} l=0.13u $ charges na within a few ns of opening
xpub nb b vbank vdd sg13_lv_pmos w={wp} l=0.13u $ same as xpua
cwa na vss 2f $ wire estimate
cwb nb vss 2f $ wire estimate
.ends vco_bank_bit

.subckt vco tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias vdd vss

* Cross-coupled pair
xm1 tank_p tank_n vs vss sg13_lv_nmos w=128u l=0.13u ng=32 $ steers 10 mA pulses with 0.7 V differential
xm2 tank_n tank_p vs vss sg13_lv_nmos w=128u l=0.13u ng=32 $ same as xm1

* Switched tail, gates AC-coupled to the tank
xt1 vs gt1 vsrc vss sg13_lv_nmos w=256u l=0.13u ng=64 $ 6 mA peaks at low overdrive, so it conducts near the peak
xt2 vs gt2 vsrc vss sg13_lv_nmos w=256u l=0.13u ng=64 $ same as xt1
xct1 tank_p gt1 cap_cmim w=28.3u l=28.3u $ 1.2 pF, 0.8 of the swing reaches the gate
xct2 tank_n gt2 cap_cmim w=28.3u l=28.3u $ same as xct1
xrt1 gt1 vbsw vss rppd w=0.5u l=9.5u $ 5 kohm, 8 ns with the gate, far above the period
xrt2 gt2 vbsw vss rppd w=0.5u l=9.5u $ same as xrt1
* Pull an unselected gate down weakly, because a hard short would load the tank through xct1
xs1 gt1 tail_mode vss vss sg13_lv_nmos w=0.5u l=2u $ tens of kohm, open at 6 GHz
xs2 gt2 tail_mode vss vss sg13_lv_nmos w=0.5u l=2u $ same as xs1

* Tail source node
* The tail current is set by vsrc across xrsrc, so the switched tail cannot run away with the amplitude
xcsrc vsrc vss cap_cmim w=50u l=50u $ 3.75 pF holds vsrc within 50 mV between pulses
xrsrc vsrc vss vss rppd w=10u l=3.6u $ 100 ohm, 4 mA at 0.4 V
cw3 vsrc vss 5f $ wire estimate

* Constant tail
xt3 vs gt3 ndeg vss sg13_lv_nmos w=100u l=0.2u ng=20 $ 4 mA near 0.8 V on the gate
xrdeg ndeg vss vss rppd w=10u l=2.6u $ 75 ohm, limits the start-up current
xrt3 gt3 vbc vss rppd w=0.5u l=38u $ 20 kohm, filters vctl with the gate
xs3 gt3 mode_bar vss vss sg13_lv_nmos w=2u l=0.13u $ holds xt3 off in the switched mode

* Mode selection
xtn1 vbsw mode_bar vctl vss sg13_lv_nmos w=1u l=0.13u $ passes vctl to the switched tail, no DC load
xtp1 vbsw tail_mode vctl vdd sg13_lv_pmos w=2u l=0.13u $ covers vctl above 0.8 V
xtn2 vbc tail_mode vctl vss sg13_lv_nmos w=1u l=0.13u $ passes vctl to the constant tail
xtp2 vbc mode_bar vctl vdd sg13_lv_pmos w=2u l=0.13u $ same as xtp1
xip mode_bar tail_mode vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives six small gates
xin mode_bar tail_mode vss vss sg13_lv_nmos w=0.5u l=0.13u $ same as xip

* Varactor, gate on the tank, source and drain on vtune
xv1 vtune tank_p vtune vss sg13_lv_nmos w=1u l=0.3u ng=1 m=22 rfmode=1 $ 22 small devices share the gate resistance, Q 8 to 45 over vtune
xv2 vtune tank_n vtune vss sg13_lv_nmos w=1u l=0.3u ng=1 m=22 rfmode=1 $ same as xv1

* Capacitor bank, binary weights
xb0 tank_p tank_n band0 vbank vdd vss vco_bank_bit wc=3.61u lc=3.74u ws=9u ng=2 wp=0.4u $ 1 unit, switch and pull-ups scaled with the weight
xb1 tank_p tank_n band1 vbank vdd vss vco_bank_bit wc=3.61u lc=7.48u ws=18u ng=4 wp=0.5u $ 2 units, switch and pull-ups scaled with the weight
xb2 tank_p tank_n band2 vbank vdd vss vco_bank_bit wc=7.22u lc=7.48u ws=36u ng=8 wp=0.8u $ 4 units, switch and pull-ups scaled with the weight
xb3 tank_p tank_n band3 vbank vdd vss vco_bank_bit wc=7.22u lc=14.97u ws=72u ng=16 wp=1.2u $ 8 units, switch and pull-ups scaled with the weight
xb4 tank_p tank_n band4 vbank vdd vss vco_bank_bit wc=14.45u lc=14.97u ws=144u ng=32 wp=1.8u $ 16 units, switch and pull-ups scaled with the weight
xmbk vdd vdd vbank vss sg13_lv_nmos w=4u l=0.13u $ vdd less one threshold, sources the charge of opening bits
xmk3 vbank ibias vss vss sg13_lv_nmos w=0.4u l=1u $ 1 uA
xcbk vbank vss cap_cmim w=26u l=26u $ 1 pF supplies the charge of an opening bit

* Fixed tank capacitance
xcfix tank_p tank_n cap_cmim w=16.5u l=16.5u $ centres band 16 near 6.0 GHz
cw1 tank_p vss 10f $ wire estimate
cw2 tank_n vss 10f $ wire estimate
cw4 vs vss 5f $ wire estimate
cw5 gt1 vss 3f $ wire estimate
cw6 gt2 vss 3f $ wire estimate

* Peak detector
* Its gates sit at vamp and the replica gate at vdd, so the loop holds the peak near vdd - vamp
xcd1 tank_p gd1 cap_cmim w=5.2u l=5.2u $ 40 fF, 0.85 of the swing on the gate
xcd2 tank_n gd2 cap_cmim w=5.2u l=5.2u $ same as xcd1
xrd1 gd1 vamp vss rppd w=0.4u l=77u $ 50 kohm, 2 ns with the gate
xrd2 gd2 vamp vss rppd w=0.4u l=77u $ same as xrd1
xmd1 vdd gd1 vpk vss sg13_lv_nmos w=4u l=0.13u $ wide, so it conducts only at the peak
xmd2 vdd gd2 vpk vss sg13_lv_nmos w=4u l=0.13u $ same as xmd1
xcpk vpk vss cap_cmim w=11.5u l=11.5u $ 200 fF, 10 V/us droop follows the envelope
xmk1 vpk ibias vss vss sg13_lv_nmos w=0.8u l=1u $ 2 uA
xmr vdd vdd vrep vss sg13_lv_nmos w=0.5u l=0.13u $ 16 times the detector density cancels its peak offset
xmk2 vrep ibias vss vss sg13_lv_nmos w=0.8u l=1u $ 2 uA
xcr vrep vss cap_cmim w=11.5u l=11.5u $ matches xcpk

* Integrator
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u $ takes the 10 uA bias
xma oa vrep tail1 vss sg13_lv_nmos w=8u l=0.5u $ weak inversion at 10 uA
xmbb vctl vpk tail1 vss sg13_lv_nmos w=8u l=0.5u $ same as xma
xpa oa oa vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror load
xpb vctl oa vdd vdd sg13_lv_pmos w=4u l=0.5u $ same as xpa
xmt1 tail1 ibias vss vss sg13_lv_nmos w=8u l=1u $ 20 uA, 13 V/us slew on xcint
xcint vctl vss cap_cmim w=31.6u l=31.6u $ 1.5 pF, settles the loop in about 100 ns
.ends vco
