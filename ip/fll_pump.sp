* Helper charge pump with dead zone

.subckt fll_pump up dn fll_en dz_en fll_clear ibias vtune fll_flag vdd vss

* current references
xbias ibias ibias nref vss sg13_lv_nmos w=2u l=0.25u $ 10 uA at a 0.43 V gate, W/L 8 keeps the sink headroom low
xbias_sw nref vdd vss vss sg13_lv_nmos w=0.4u l=0.13u $ always on, a tenth of xsink_sw to match its drop
xpleg pbias ibias pleg vss sg13_lv_nmos w=2u l=0.25u $ copies ibias 1:1 into the PMOS reference
xpleg_sw pleg vdd vss vss sg13_lv_nmos w=0.4u l=0.13u $ always on, as xbias_sw
xpref pbias pbias pref vdd sg13_lv_pmos w=4u l=0.25u $ W/L 16 for PMOS mobility, keeps the source headroom low
xpref_sw pref vss vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ always on, a tenth of xsource_sw to match its drop
xcn ibias vss cap_cmim w=15u l=15u $ 0.34 pF holds the sink gate while its source node steps
xcp pbias vdd cap_cmim w=15u l=15u $ 0.34 pF holds the source gate while its source node steps
cwire_nbias ibias vss 20f $ wire estimate
cwire_pbias pbias vss 20f $ wire estimate

* 100 uA sink and source into a shared output node
* Switch the source ends to start and stop the current, so the large drains
* share no charge at turn-on. Keep l short, longer devices kick the bias
* gates hard enough to lose a fifth of the source current.
xsink out ibias nsink vss sg13_lv_nmos w=2u l=0.25u m=10 $ ten copies of xbias give 100 uA
xsink_sw nsink sink vss vss sg13_lv_nmos w=4u l=0.13u $ about 15 mV drop at 100 uA
xsource out pbias psource vdd sg13_lv_pmos w=4u l=0.25u m=10 $ ten copies of xpref give 100 uA
xsource_sw psource source_n vdd vdd sg13_lv_pmos w=8u l=0.13u $ about 20 mV drop at 100 uA
cwire_out out vss 5f $ wire estimate

* output steering
* Only the vtune gate sits on vtune. While idle the output node and the
* PMOS n-wells sit on the dump, which follows vtune, so no junction on vtune
* is reverse biased against a rail.
xtune_n out pump vtune vss sg13_lv_nmos w=1u l=0.13u $ sinks 98 uA at vtune 0.36 V and ss, narrow for a small junction on vtune
xtune_p out pump_n vtune dump sg13_lv_pmos w=2u l=0.13u $ 88 uA at 0.84 V and ss, narrow because its junction leaks with the follower offset
xdump_n out pump_n dump vss sg13_lv_nmos w=1u l=0.13u $ holds the idle output, carries leakage only
xdump_p out pump dump dump sg13_lv_pmos w=1u l=0.13u $ holds the idle output at high vtune
cwire_vtune vtune vss 5f $ wire estimate
cwire_dump dump vss 5f $ wire estimate

* dump follower cascode biases
xcasc_p_diode vcp vcp vdd vdd sg13_lv_pmos w=4u l=2u $ wide enough to keep the loads saturated at 1.14 V and 125 C
xcasc_p_sink vcp ibias vss vss sg13_lv_nmos w=0.5u l=0.5u $ about 1.2 uA
xcasc_n_diode vcn vcn vss vss sg13_lv_nmos w=4u l=2u $ wide, as xcasc_p_diode
xcasc_n_source vcn pbias vdd vdd sg13_lv_pmos w=1u l=0.5u $ about 1.2 uA

* dump follower, NMOS input half
* Cascode the mirrors. Without them the output-side mirror device sees a
* drain voltage that moves with vtune, and the dump trails vtune by up to
* 18 mV at 0.84 V, which forward biases the drain of xtune_p.
xfn_in fn_mirror vtune fn_tail vss sg13_lv_nmos w=0.5u l=0.5u $ only 0.25 um2 of gate on vtune, which tunnels up to 6 pA per um2 at ff and 125 C
xfn_fb dump dump fn_tail vss sg13_lv_nmos w=0.5u l=0.5u $ matches xfn_in
xfn_load_in fn_load_in fn_mirror vdd vdd sg13_lv_pmos w=6u l=1u $ wide for a low saturation voltage at vtune 0.84 V and vdd 1.14 V
xfn_casc_in fn_mirror vcp fn_load_in vdd sg13_lv_pmos w=6u l=0.5u $ holds the mirror drains equal
xfn_load_fb fn_load_fb fn_mirror vdd vdd sg13_lv_pmos w=6u l=1u $ matches xfn_load_in
xfn_casc_fb dump vcp fn_load_fb vdd sg13_lv_pmos w=6u l=0.5u $ matches xfn_casc_in
xfn_tail fn_tail ibias vss vss sg13_lv_nmos w=0.5u l=0.5u $ about 1.2 uA from the 10 uA reference

* dump follower, PMOS input half
xfp_in fp_mirror vtune fp_tail vdd sg13_lv_pmos w=0.5u l=0.5u $ small gate area on vtune, as xfn_in
xfp_fb dump dump fp_tail vdd sg13_lv_pmos w=0.5u l=0.5u $ matches xfp_in
xfp_load_in fp_load_in fp_mirror vss vss sg13_lv_nmos w=3u l=1u $ wide for a low saturation voltage at vtune 0.36 V
xfp_casc_in fp_mirror vcn fp_load_in vss sg13_lv_nmos w=3u l=0.5u $ holds the mirror drains equal
xfp_load_fb fp_load_fb fp_mirror vss vss sg13_lv_nmos w=3u l=1u $ matches xfp_load_in
xfp_casc_fb dump vcn fp_load_fb vss sg13_lv_nmos w=3u l=0.5u $ matches xfp_casc_in
xfp_tail fp_tail pbias vdd vdd sg13_lv_pmos w=1u l=0.5u $ about 1.2 uA from the PMOS reference
xcdump dump vss cap_cmim w=8u l=8u $ 100 fF steadies the follower against the switch kicks

* pulse delays
* Each pulse passes two RC ramps built like the dead-zone ramp, one on each
* edge. The first stage discharges fast when the pulse starts and ramps up
* through its resistor when it ends, so it delays only the end. The second
* stage does the reverse for the start. A single RC delay would swallow PFD
* pulses shorter than itself, while these stages pass any width. The start
* ramp runs to ground. A device that stopped it near the NMOS threshold held
* it above the trip of xup_late at ss and -40 C.
xup_end_n up_n up vss vss sg13_lv_nmos w=2u l=0.13u $ falls in 30 ps, so first and the lead see up at once
xup_end_p up_end_top up vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, the resistor sets the rise
xup_end_r up_end_top up_n vss rppd w=0.5u l=70u $ about 36 kohm, with xup_end_c the end of up waits as long as its start
xup_end_c up_n vss cap_cmim w=3.06u l=3.06u $ 14 fF, sets the end delay to match the start delay
xup_end_sense_n up_end up_n vss vss sg13_lv_nmos w=0.74u l=0.13u $ with the PMOS trips near vdd/2 on the ramp
xup_end_sense_p up_end up_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ twice the NMOS for a mid-rail trip
xup_start_p up_ramp up_end vdd vdd sg13_lv_pmos w=4u l=0.13u $ recharges the ramp in 20 ps once the pulse ends
xup_start_r up_ramp up_start_bottom vss rppd w=0.5u l=46.7u $ about 24 kohm, with xup_start_c puts the start past the enable
xup_start_n up_start_bottom up_end vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, the resistor sets the fall
xup_start_c up_ramp vss cap_cmim w=4.47u l=4.47u $ 30 fF, sets the start delay
xup_late_n up_late up_ramp vss vss sg13_lv_nmos w=1u l=0.13u $ drives the steering gate and the lead resistor
xup_late_p up_late up_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ balances xup_late_n
xdn_end_n dn_n dn vss vss sg13_lv_nmos w=2u l=0.13u $ as xup_end_n
xdn_end_p dn_end_top dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xup_end_p
xdn_end_r dn_end_top dn_n vss rppd w=0.5u l=70u $ matches xup_end_r
xdn_end_c dn_n vss cap_cmim w=3.06u l=3.06u $ matches xup_end_c
xdn_end_sense_n dn_end dn_n vss vss sg13_lv_nmos w=0.74u l=0.13u $ matches xup_end_sense_n
xdn_end_sense_p dn_end dn_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ matches xup_end_sense_p
xdn_start_p dn_ramp dn_end vdd vdd sg13_lv_pmos w=4u l=0.13u $ matches xup_start_p
xdn_start_r dn_ramp dn_start_bottom vss rppd w=0.5u l=46.7u $ matches xup_start_r
xdn_start_n dn_start_bottom dn_end vss vss sg13_lv_nmos w=0.5u l=0.13u $ matches xup_start_n
xdn_start_c dn_ramp vss cap_cmim w=4.47u l=4.47u $ matches xup_start_c
xdn_late_n dn_late dn_ramp vss vss sg13_lv_nmos w=1u l=0.13u $ matches xup_late_n
xdn_late_p dn_late dn_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ matches xup_late_p

* leading-edge detection
xfirst first up_n dn_n vdd vss sg13g2_nand2_1 $ minimum size, one gate load
xlead_up lead_up_n up dn_n vdd vss sg13g2_nand2_1 $ low while up leads dn
xlead_dn lead_dn_n dn up_n vdd vss sg13g2_nand2_1 $ low while dn leads up

* dead-zone delay
* An rppd resistor into an NMOS gate capacitor, sensed by an inverter. The
* drive is a latch that stays set until the ramp trips, so every cycle
* clocks the sampler, even when the PFD pulse is shorter than the ramp.
xdz_drive dz_drive dz_drive dz_sense first vdd vss sg13g2_a21o_1 $ set by first, cleared once dz_sense falls
xdz_r dz_drive dz_ramp vss rppd w=0.5u l=35u $ about 18 kohm, 24 um longer than xlead_up_r for the dead zone
xdz_c vss dz_ramp vss vss sg13_lv_nmos w=2u l=1.5u $ about 30 fF once inverted, follows the threshold
xdz_sense dz_sense dz_ramp vdd vss sg13g2_inv_1 $ trips near vdd/2
xdz_out dz_edge dz_sense vdd vss sg13g2_inv_1 $ restores the edge for the clock pins
cwire_dz_ramp dz_ramp vss 2f $ wire estimate
cwire_dz_edge dz_edge vss 3f $ wire estimate

* Delay the end of the lead through a copy of the dead-zone delay with a
* shorter resistor. The dead zone is the difference of the two paths, so
* their gates, the trip of the sense inverter on a slow ramp and the NMOS
* charge largely cancel at every corner. A gate delay alone in this path
* tracked the clock path badly at ss and -40 C.
xlead_up_drive lead_up_drive vss vss lead_up_n vdd vss sg13g2_a21o_1 $ same gate as xdz_drive, used as a buffer
xlead_up_r lead_up_drive lead_up_ramp vss rppd w=0.5u l=11u $ about 5.7 kohm
xlead_up_c vss lead_up_ramp vss vss sg13_lv_nmos w=2u l=1.5u $ matches xdz_c
xlead_up_sense lead_up_sense lead_up_ramp vdd vss sg13g2_inv_1 $ matches xdz_sense
xlead_up_out lead_up_done lead_up_sense vdd vss sg13g2_inv_1 $ high once up no longer leads
xlead_dn_drive lead_dn_drive vss vss lead_dn_n vdd vss sg13g2_a21o_1 $ matches xlead_up_drive
xlead_dn_r lead_dn_drive lead_dn_ramp vss rppd w=0.5u l=11u $ matches xlead_up_r
xlead_dn_c vss lead_dn_ramp vss vss sg13_lv_nmos w=2u l=1.5u $ matches xdz_c
xlead_dn_sense lead_dn_sense lead_dn_ramp vdd vss sg13g2_inv_1 $ matches xdz_sense
xlead_dn_out lead_dn_done lead_dn_sense vdd vss sg13g2_inv_1 $ high once dn no longer leads
cwire_lead_up_ramp lead_up_ramp vss 2f $ wire estimate
cwire_lead_dn_ramp lead_dn_ramp vss 2f $ wire estimate


* sample the lead at the dead-zone edge
* The master closes through a resistor on each clock line. It samples about
* 80 ps after dz_edge at tt, as the kit flop did, and the rppd delay follows
* the dead-zone ramp over the corners.
xmaster_clock_r dz_edge master_clock vss rppd w=0.5u l=74u $ about 38 kohm, sets the sampling instant and so the dead zone
xmaster_clock_n_r dz_sense master_clock_n vss rppd w=0.5u l=74u $ matches xmaster_clock_r
xmaster_up_p master_top lead_up_done vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, lead_seen has only the slave gates to charge
xmaster_dn_p master_top lead_dn_done vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xmaster_up_p
xmaster_clock_p lead_seen master_clock master_top vdd sg13_lv_pmos w=0.5u l=0.13u $ as xmaster_up_p
xmaster_clock_n lead_seen master_clock_n master_mid vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, a light load on dz_sense
xmaster_up_n master_mid lead_up_done master_bottom vss sg13_lv_nmos w=0.5u l=0.13u $ as xmaster_clock_n
xmaster_dn_n master_bottom lead_dn_done vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xmaster_clock_n
xslave_p slave_top lead_seen vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, guard_n drives two gates
xslave_clock_p guard_n dz_sense slave_top vdd sg13_lv_pmos w=0.5u l=0.13u $ as xslave_p
xslave_clock_n guard_n dz_edge slave_bottom vss sg13_lv_nmos w=0.5u l=0.13u $ as xslave_p
xslave_n slave_bottom lead_seen vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xslave_p

* pump enable
xfll_off fll_off fll_en vdd vss sg13g2_inv_1 $ minimum size
xenable_guard_n enable guard_n enable_mid vss sg13_lv_nmos w=0.74u l=0.13u $ kit inverter strength through the stack
xenable_mode_n enable_mid dz_en vss vss sg13_lv_nmos w=0.74u l=0.13u $ as xenable_guard_n
xenable_off_n enable fll_off vss vss sg13_lv_nmos w=0.74u l=0.13u $ as xenable_guard_n
xenable_guard_p enable_top guard_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ kit inverter strength
xenable_mode_p enable_top dz_en vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ as xenable_guard_p
xenable_off_p enable fll_off enable_top vdd sg13_lv_pmos w=1.12u l=0.13u $ as xenable_guard_p

* switch drive
* The lead resistors hold the current back behind the steering, about 40 ps
* for the source and 80 ps for the sink at tt. The sink's longer delay keeps
* the up and dn currents in the same order as before, for the same charge.
xup_lead up_late up_hold vss rppd w=0.5u l=15.5u $ about 8 kohm
xdn_lead dn_late dn_hold vss rppd w=0.5u l=48.5u $ about 25 kohm
xsource_enable_n source_n enable source_mid vss sg13_lv_nmos w=1.5u l=0.13u $ drives the 8 um source switch in about 30 ps
xsource_up_n source_mid up_hold vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xsource_enable_n
xsource_enable_p source_n enable vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xsource_enable_n
xsource_up_p source_n up_hold vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xsource_enable_n
xsink_on sink_n enable dn_hold vdd vss sg13g2_nand2_1 $ minimum size
xsink_drive sink sink_n vdd vss sg13g2_inv_1 $ minimum size drives the 4 um sink switch
cwire_source source_n vss 3f $ wire estimate
cwire_sink sink vss 3f $ wire estimate

* steering drive
* Close the vtune gate as soon as either delayed pulse is enabled. The
* resistor in the pull-up delays the opening until both currents have
* stopped, and two inverters keep the gate edges sharp, because a slow pump_n
* leaves xtune_p conducting after the pulse.
xsteer_enable_n steer_n enable steer_mid vss sg13_lv_nmos w=3u l=0.13u $ wide, closes the gate ahead of the lead resistors
xsteer_up_n steer_mid up_late vss vss sg13_lv_nmos w=3u l=0.13u $ as xsteer_enable_n
xsteer_dn_n steer_mid dn_late vss vss sg13_lv_nmos w=3u l=0.13u $ as xsteer_enable_n
xsteer_enable_p steer_top enable vdd vdd sg13_lv_pmos w=1u l=0.13u $ small, the resistor sets the rise
xsteer_up_p steer_top up_late steer_pmid vdd sg13_lv_pmos w=1u l=0.13u $ as xsteer_enable_p
xsteer_dn_p steer_pmid dn_late vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xsteer_enable_p
xsteer_r steer_top steer_n vss rppd w=0.5u l=29u $ about 15 kohm, opens the gate about 180 ps after the sink stops at tt
xpump_n pump steer_n vss vss sg13_lv_nmos w=1u l=0.13u $ drives two 1 um gates and the flag
xpump_p pump steer_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xpump_n
xpump_inv_n pump_n pump vss vss sg13_lv_nmos w=1u l=0.13u $ drives xtune_p and xdump_n
xpump_inv_p pump_n pump vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xpump_inv_n
cwire_pump pump vss 3f $ wire estimate
cwire_pump_n pump_n vss 3f $ wire estimate

* sticky guard flag
* A static set-reset latch, set while the vtune gate closes in guard mode and
* held clear while fll_clear is high.
xflag_set_mode_n flag_n dz_en flag_set_mid vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, the flag is slow logic
xflag_set_pump_n flag_set_mid pump vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_hold_n flag_n fll_flag vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_set_mode_p flag_set_top dz_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_set_pump_p flag_set_top pump vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_hold_p flag_n fll_flag flag_set_top vdd sg13_lv_pmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_clear_n fll_flag fll_clear vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_out_n fll_flag flag_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xflag_set_mode_n
xflag_clear_p flag_clear_mid fll_clear vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice minimum, a stack of two drives the output
xflag_out_p fll_flag flag_n flag_clear_mid vdd sg13_lv_pmos w=1u l=0.13u $ as xflag_clear_p
cwire_flag fll_flag vss 5f $ wire estimate

.ends fll_pump
