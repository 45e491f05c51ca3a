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
xtune_n out pump vtune vss sg13_lv_nmos w=2u l=0.13u $ 100 uA at low vtune with a small drop, least junction on vtune
xtune_p out pump_n vtune dump sg13_lv_pmos w=2u l=0.13u $ 88 uA at 0.84 V and ss, narrow because its junction leaks with the follower offset
xdump_n out pump_n dump vss sg13_lv_nmos w=1u l=0.13u $ holds the idle output, carries leakage only
xdump_p out pump dump dump sg13_lv_pmos w=1u l=0.13u $ holds the idle output at high vtune
cwire_vtune vtune vss 5f $ wire estimate
cwire_dump dump vss 5f $ wire estimate

* dump follower cascode biases
xcasc_p_diode vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=2u $ long, so vcp sits a saturation voltage below the cascode gate need
xcasc_p_sink vcp ibias vss vss sg13_lv_nmos w=0.5u l=0.5u $ about 1.2 uA
xcasc_n_diode vcn vcn vss vss sg13_lv_nmos w=0.5u l=2u $ long, as xcasc_p_diode
xcasc_n_source vcn pbias vdd vdd sg13_lv_pmos w=1u l=0.5u $ about 1.2 uA

* dump follower, NMOS input half
* Cascode the mirrors. Without them the output-side mirror device sees a
* drain voltage that moves with vtune, and the dump trails vtune by up to
* 18 mV at 0.84 V, which forward biases the drain of xtune_p.
xfn_in fn_mirror vtune fn_tail vss sg13_lv_nmos w=1u l=1u $ 1 um2 of gate on vtune, long against drain-induced offset
xfn_fb dump dump fn_tail vss sg13_lv_nmos w=1u l=1u $ matches xfn_in
xfn_load_in fn_load_in fn_mirror vdd vdd sg13_lv_pmos w=2u l=1u $ weak inversion, low saturation voltage
xfn_casc_in fn_mirror vcp fn_load_in vdd sg13_lv_pmos w=2u l=0.5u $ holds the mirror drains equal
xfn_load_fb fn_load_fb fn_mirror vdd vdd sg13_lv_pmos w=2u l=1u $ matches xfn_load_in
xfn_casc_fb dump vcp fn_load_fb vdd sg13_lv_pmos w=2u l=0.5u $ matches xfn_casc_in
xfn_tail fn_tail ibias vss vss sg13_lv_nmos w=0.5u l=0.5u $ about 1.2 uA from the 10 uA reference

* dump follower, PMOS input half
xfp_in fp_mirror vtune fp_tail vdd sg13_lv_pmos w=2u l=1u $ its gate current cancels most of xfn_in
xfp_fb dump dump fp_tail vdd sg13_lv_pmos w=2u l=1u $ matches xfp_in
xfp_load_in fp_load_in fp_mirror vss vss sg13_lv_nmos w=1u l=1u $ weak inversion, low saturation voltage
xfp_casc_in fp_mirror vcn fp_load_in vss sg13_lv_nmos w=1u l=0.5u $ holds the mirror drains equal
xfp_load_fb fp_load_fb fp_mirror vss vss sg13_lv_nmos w=1u l=1u $ matches xfp_load_in
xfp_casc_fb dump vcn fp_load_fb vss sg13_lv_nmos w=1u l=0.5u $ matches xfp_casc_in
xfp_tail fp_tail pbias vdd vdd sg13_lv_pmos w=1u l=0.5u $ about 1.2 uA from the PMOS reference
xcdump dump vss cap_cmim w=8u l=8u $ 100 fF steadies the follower against the switch kicks

* leading-edge detection
xfirst first up dn vdd vss sg13g2_or2_1 $ minimum size, one gate load
xlead_up lead_up_n dn up vdd vss sg13g2_nand2b_1 $ low while up leads dn, a two-stage gate like xfirst
xlead_dn lead_dn_n up dn vdd vss sg13g2_nand2b_1 $ low while dn leads up

* dead-zone delay
* An rppd resistor into an NMOS gate capacitor, sensed by an inverter. The
* drive is a latch that stays set until the ramp trips, so every cycle
* clocks the flops, even when the PFD pulse is shorter than the ramp.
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
xlate_up late_up_n late_up dz_edge lead_up_done vdd vdd vss sg13g2_dfrbp_1 $ smallest flop, late_up set when up still leads at the edge
xlate_dn late_dn_n late_dn dz_edge lead_dn_done vdd vdd vss sg13g2_dfrbp_1 $ smallest flop, late_dn set when dn still leads at the edge

* pump enable
xguard guard late_up_n late_dn_n vdd vss sg13g2_nand2_1 $ minimum size
xdz_off dz_off dz_en vdd vss sg13g2_inv_1 $ minimum size
xenable enable_n guard dz_off fll_en vdd vss sg13g2_o21ai_1 $ low when fll_en and (guard or no dead zone)

* delay the pulses past the enable
xup_delay1 up_d1 up vdd vss sg13g2_dlygate4sd3_1 $ five cells put the pulse behind the enable at every corner
xup_delay2 up_d2 up_d1 vdd vss sg13g2_dlygate4sd3_1 $ as xup_delay1
xup_delay3 up_d3 up_d2 vdd vss sg13g2_dlygate4sd3_1 $ as xup_delay1
xup_delay4 up_d4 up_d3 vdd vss sg13g2_dlygate4sd3_1 $ as xup_delay1
xup_delay5 up_late up_d4 vdd vss sg13g2_dlygate4sd3_1 $ as xup_delay1
xdn_delay1 dn_d1 dn vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain
xdn_delay2 dn_d2 dn_d1 vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain
xdn_delay3 dn_d3 dn_d2 vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain
xdn_delay4 dn_d4 dn_d3 vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain
xdn_delay5 dn_late dn_d4 vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain

* switch drive
xsource_drive source_n enable_n up_late vdd vss sg13g2_nand2b_1 $ low while up_late and enabled
xsink_drive sink enable_n dn_late vdd vss sg13g2_nor2b_1 $ high while dn_late and enabled
xactive active up_late dn_late vdd vss sg13g2_or2_1 $ minimum size

* Close the vtune gate one delay cell ahead of the current, so the start of
* the pulse is not lost into the dump while the steering settles.
xsteer steer up_d4 up_late dn_d4 dn_late vdd vss sg13g2_or4_1 $ covers the pulse and one cell before it
xpump_drive pump enable_n steer vdd vss sg13g2_nor2b_1 $ high while either pulse is enabled
xpump_inv pump_n pump vdd vss sg13g2_inv_1 $ minimum size, two steering gates
cwire_source source_n vss 3f $ wire estimate
cwire_sink sink vss 3f $ wire estimate
cwire_pump pump vss 3f $ wire estimate
cwire_pump_n pump_n vss 3f $ wire estimate

* sticky guard flag
xflag_clock flag_clock active guard fll_en dz_en vdd vss sg13g2_and4_1 $ edges only on guard action in guard mode
xclear_n clear_n fll_clear vdd vss sg13g2_inv_1 $ minimum size
xflag fll_flag flag_n flag_clock vdd clear_n vdd vss sg13g2_dfrbp_1 $ smallest flop, drives one logic input
cwire_flag fll_flag vss 5f $ wire estimate

.ends fll_pump
