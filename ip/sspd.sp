* Sub-sampling detector and pump

.subckt sspd tank_p tank_n sample pulse trim3 trim2 trim1 trim0 ss_en ibias vtune vdd vss

* bias from ibias
xmbias ibias ibias vss vss sg13_lv_nmos w=1u l=1u m=40 $ takes the 10 uA bias, 40 units of 0.25 uA
xmbmir pbias ibias vss vss sg13_lv_nmos w=1u l=1u m=40 $ returns 10 uA to the PMOS diode
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u m=4 $ 2.5 uA a unit, long for matching

* sampler common mode
* The switches pump charge into vcm every cycle. A stiff vcm keeps the shift
* this causes to a few mV and settles it within a few ns, where 22 kohm let
* it drift by 12 mV with a 20 ns time constant after every start.
xmpcm vcm pbias vdd vdd sg13_lv_pmos w=20u l=1u $ about 25 uA, the gate area of the first cut on the pbias line
xrcm vcm vss vss rppd w=0.5u l=11.5u $ 6 kohm, sets vcm near 0.15 V
xccm vcm vss cap_cmim w=14u l=14u $ 0.3 pF holds vcm against switch kicks

* tank coupling and input bias
xccp tank_p in_p cap_cmim w=6.6u l=6.6u $ 65 fF keeps the tank load under 40 fF
xccn tank_n in_n cap_cmim w=6.6u l=6.6u $ matches the p side
xrbp in_p vcm vss rppd w=0.5u l=19.2u $ 10 kohm restores the input level within the track phase
xrbn in_n vcm vss rppd w=0.5u l=19.2u $ matches the p side
cwinp in_p vss 1f $ wire estimate
cwinn in_n vss 1f $ wire estimate

* main samplers, track while sample is high
xmsp in_p sample hold_p vss sg13_lv_nmos w=8u l=0.13u $ tracking time constant of a few ps
xmsn in_n sample hold_n vss sg13_lv_nmos w=8u l=0.13u $ matches the p side
xchp hold_p vss cap_cmim w=5.77u l=5.77u $ 50 fF hold capacitor
xchn hold_n vss cap_cmim w=5.77u l=5.77u $ 50 fF hold capacitor
cwhp hold_p vss 1f $ wire estimate
cwhn hold_n vss 1f $ wire estimate

* dummy samplers, on while the main ones hold
xmdp in_p sample_b dummy_p vss sg13_lv_nmos w=8u l=0.13u $ same as the main switch
xmdn in_n sample_b dummy_n vss sg13_lv_nmos w=8u l=0.13u $ same as the main switch
xcdp dummy_p vss cap_cmim w=5.77u l=5.77u $ same as the hold capacitor
xcdn dummy_n vss cap_cmim w=5.77u l=5.77u $ same as the hold capacitor
cwdp dummy_p vss 1f $ wire estimate
cwdn dummy_n vss 1f $ wire estimate
xmgdp vdd dummy_p vdd vdd sg13_lv_pmos w=4u l=0.3u $ two thirds of the pair width, as the pair is saturated
xmgdn vdd dummy_n vdd vdd sg13_lv_pmos w=4u l=0.3u $ two thirds of the pair width, as the pair is saturated
* Reset the dummies to the input bias while the main samplers track, so
* they join the inputs at the sampling instant at the inputs' own voltage.
xmrp dummy_p sample vcm vss sg13_lv_nmos w=0.5u l=0.5u $ 5 kohm resets 50 fF well within the track phase
xmrn dummy_n sample vcm vss sg13_lv_nmos w=0.5u l=0.5u $ matches xmrp

* dummy clock
* Close the dummies as the main switches open. The first cut closed them
* 50 ps later, when the tank had moved a third of a period from its zero
* crossing, and the charge they shared with the inputs was a differential
* kick of over 10 fC into the tank once a cycle. The high trip point turns
* the dummies on before the main switches are fully off.
xmsbn sample_b sample vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak, so the output rises early on a falling sample
xmsbp sample_b sample vdd vdd sg13_lv_pmos w=4u l=0.13u $ strong, trips near 0.7 V and drives both dummy gates

* pump enable
xmenn1 en_b pulse mid_en vss sg13_lv_nmos w=0.5u l=0.13u $ small logic load
xmenn2 mid_en ss_en vss vss sg13_lv_nmos w=0.5u l=0.13u $ small logic load
xmenp1 en_b pulse vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small logic load
xmenp2 en_b ss_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small logic load
xmeni1 en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives two switch gates
xmeni2 en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives two switch gates
cwsb sample_b vss 3f $ wire estimate
cwen en vss 2f $ wire estimate
cwenb en_b vss 2f $ wire estimate

* degenerated input pair
xmsa sa pbias vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ 25 uA side current
xmsb sb pbias vdd vdd sg13_lv_pmos w=4u l=2u m=10 $ 25 uA side current
xmpa da hold_p sa vdd sg13_lv_pmos w=6u l=0.3u $ wide for headroom, 12 fF on the hold capacitor
xmpb db hold_n sb vdd sg13_lv_pmos w=6u l=0.3u $ wide for headroom, 12 fF on the hold capacitor
xrdeg sa sb vss rppd w=0.5u l=61u $ 32 kohm sets the gain, short so its own capacitance stays small

* translinear gain cell
xmda da da floor vss sg13_lv_nmos w=8u l=0.5u $ moderate inversion at 25 uA
xmdb db db floor vss sg13_lv_nmos w=8u l=0.5u $ moderate inversion at 25 uA
xrfloor floor vss vss rppd w=1u l=8u $ 2 kohm lifts the diodes so the tail has headroom
xmga ga da tail vss sg13_lv_nmos w=16u l=0.5u $ weak inversion near 5 uA
xmgb gb db tail vss sg13_lv_nmos w=16u l=0.5u $ weak inversion near 5 uA

* binary tail trim
xmtsw8 leg8 vdd tail vss sg13_lv_nmos w=1u l=0.13u m=15 $ always on, matches the trim switches
xmtm8 leg8 ibias vss vss sg13_lv_nmos w=1u l=1u m=15 $ 3.75 uA base, small so trim 0 reaches half gain
xmts3 legt3 trim3 tail vss sg13_lv_nmos w=1u l=0.13u m=24 $ switch for 24 units
xmtm3 legt3 ibias vss vss sg13_lv_nmos w=1u l=1u m=24 $ 6 uA
xmts2 legt2 trim2 tail vss sg13_lv_nmos w=1u l=0.13u m=12 $ switch for 12 units
xmtm2 legt2 ibias vss vss sg13_lv_nmos w=1u l=1u m=12 $ 3 uA
xmts1 legt1 trim1 tail vss sg13_lv_nmos w=1u l=0.13u m=6 $ switch for 6 units
xmtm1 legt1 ibias vss vss sg13_lv_nmos w=1u l=1u m=6 $ 1.5 uA
xmts0 legt0 trim0 tail vss sg13_lv_nmos w=1u l=0.13u m=3 $ switch for 3 units
xmtm0 legt0 ibias vss vss sg13_lv_nmos w=1u l=1u m=3 $ 0.75 uA

* cascode bias
xmcpb vcp vcp vdd vdd sg13_lv_pmos w=1u l=2u $ sets the PMOS cascode gate near vdd - 0.75 V
xccasp vcp vdd cap_cmim w=10u l=10u $ 150 fF keeps mirror steps off the cascode gate
xmcpi vcp ibias vss vss sg13_lv_nmos w=1u l=1u m=10 $ 2.5 uA
xmcnb vcn vcn vss vss sg13_lv_nmos w=0.5u l=3u $ sets the NMOS cascode gate near 0.55 V
xccasn vcn vss cap_cmim w=10u l=10u $ 150 fF keeps mirror steps off the cascode gate
xmcni vcn pbias vdd vdd sg13_lv_pmos w=4u l=2u $ 2.5 uA

* output mirrors, wide-swing cascodes
xmla xla ga vdd vdd sg13_lv_pmos w=3u l=0.5u $ up to 10 uA, short enough to settle in 0.3 ns
xmlac ga vcp xla vdd sg13_lv_pmos w=3u l=0.25u $ holds the mirror drains equal
xmlb xlb gb vdd vdd sg13_lv_pmos w=3u l=0.5u $ up to 10 uA, short enough to settle in 0.3 ns
xmlbc gb vcp xlb vdd sg13_lv_pmos w=3u l=0.25u $ holds the mirror drains equal
xmsrc xsrc ga vdd vdd sg13_lv_pmos w=3u l=0.5u $ sources the ga current
xmsrcc pout vcp xsrc vdd sg13_lv_pmos w=3u l=0.25u $ output resistance against vtune
xmlbm xlbm gb vdd vdd sg13_lv_pmos w=3u l=0.5u $ copies the gb current
xmlbmc gn vcp xlbm vdd sg13_lv_pmos w=3u l=0.25u $ holds the mirror drains equal
xmln yln gn vss vss sg13_lv_nmos w=1.5u l=0.5u $ up to 10 uA, short enough to settle in 0.3 ns
xmlnc gn vcn yln vss sg13_lv_nmos w=1.5u l=0.25u $ holds the mirror drains equal
xmsnk ysnk gn vss vss sg13_lv_nmos w=1.5u l=0.5u $ sinks the gb current
xmsnkc pout vcn ysnk vss sg13_lv_nmos w=1.5u l=0.25u $ output resistance against vtune
cwpout pout vss 2f $ wire estimate

* output steering
* The PMOS n-wells sit on the dump, which follows vtune. An n-well on vdd
* would leak into vtune through the drain junction at 125 C.
xmvn pout en vtune vss sg13_lv_nmos w=0.3u l=0.13u $ small to limit injected charge
xmvp pout en_b vtune dump sg13_lv_pmos w=0.6u l=0.13u $ balances the NMOS charge
xmdn2 pout en_b dump vss sg13_lv_nmos w=0.3u l=0.13u $ same as the vtune switch
xmdp2 pout en dump dump sg13_lv_pmos w=0.6u l=0.13u $ same as the vtune switch, n-well as xmvp

* dump follower cascode biases
xmfcp vfcp vfcp vdd vdd sg13_lv_pmos w=0.5u l=2u $ long, so vfcp sits a saturation voltage below the cascode gate need
xmfcpi vfcp ibias vss vss sg13_lv_nmos w=1u l=1u m=5 $ 1.25 uA
xmfcn vfcn vfcn vss vss sg13_lv_nmos w=0.5u l=2u $ long, as xmfcp
xmfcni vfcn pbias vdd vdd sg13_lv_pmos w=4u l=2u $ 2.5 uA

* dump follower, NMOS input half
* Cascode the mirrors. Without them the output-side mirror device sees a
* drain voltage that moves with vtune, and the dump trails vtune by up to
* 22 mV at 0.84 V, which forward biases the drain of xmvp.
xmfn1 fn1 vtune fnt vss sg13_lv_nmos w=1u l=1u $ 1 um2 of gate on vtune, long against drain-induced offset
xmfn2 dump dump fnt vss sg13_lv_nmos w=1u l=1u $ matches xmfn1
xmfnl1 fnl1 fn1 vdd vdd sg13_lv_pmos w=2u l=1u $ mirror load
xmfnc1 fn1 vfcp fnl1 vdd sg13_lv_pmos w=2u l=0.5u $ holds the mirror drains equal
xmfnl2 fnl2 fn1 vdd vdd sg13_lv_pmos w=2u l=1u $ mirror load
xmfnc2 dump vfcp fnl2 vdd sg13_lv_pmos w=2u l=0.5u $ holds the mirror drains equal
xmfnt fnt ibias vss vss sg13_lv_nmos w=1u l=1u m=16 $ 4 uA tail

* dump follower, PMOS input half
xmfp1 fp1 vtune fpt vdd sg13_lv_pmos w=2u l=1u $ its gate current cancels most of xmfn1
xmfp2 dump dump fpt vdd sg13_lv_pmos w=2u l=1u $ matches xmfp1
xmfpl1 fpl1 fp1 vss vss sg13_lv_nmos w=1u l=1u $ mirror load
xmfpc1 fp1 vfcn fpl1 vss sg13_lv_nmos w=1u l=0.5u $ holds the mirror drains equal
xmfpl2 fpl2 fp1 vss vss sg13_lv_nmos w=1u l=1u $ mirror load
xmfpc2 dump vfcn fpl2 vss sg13_lv_nmos w=1u l=0.5u $ holds the mirror drains equal
xmfpt fpt pbias vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ 5 uA tail
xcdump dump vss cap_cmim w=8u l=8u $ 100 fF steadies the follower

.ends sspd
