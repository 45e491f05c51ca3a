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

* 100 uA sink and source
* Switch the source ends, not the drains. The large drains then stay on vtune
* and share no charge with it at each turn-on. Keep l short, longer devices
* kick the bias gates hard enough to lose a fifth of the source current.
xsink vtune ibias nsink vss sg13_lv_nmos w=2u l=0.25u m=10 $ ten copies of xbias give 100 uA
xsink_sw nsink sink vss vss sg13_lv_nmos w=4u l=0.13u $ about 15 mV drop at 100 uA
xsource vtune pbias psource vdd sg13_lv_pmos w=4u l=0.25u m=10 $ ten copies of xpref give 100 uA
xsource_sw psource source_n vdd vdd sg13_lv_pmos w=8u l=0.13u $ about 20 mV drop at 100 uA
cwire_vtune vtune vss 5f $ wire estimate

* leading-edge detection
xfirst first up dn vdd vss sg13g2_or2_1 $ minimum size, one delay-cell load
xlead_up lead_up dn up vdd vss sg13g2_nor2b_1 $ high while up leads dn
xlead_dn lead_dn up dn vdd vss sg13g2_nor2b_1 $ high while dn leads up

* dead-zone delay
xdz dz_mid first vdd vss sg13g2_dlygate4sd3_1 $ 0.34 ns, the bulk of the 0.42 ns dead zone
xdz_trim dz_edge dz_mid vdd vss sg13g2_buf_1 $ 50 ps trim, centres the dead zone at tt
cwire_dz_edge dz_edge vss 3f $ wire estimate

* sample the lead at the dead-zone edge
xlate_up late_up late_up_n dz_edge lead_up vdd vdd vss sg13g2_dfrbp_1 $ smallest flop, set when up leads past the dead zone
xlate_dn late_dn late_dn_n dz_edge lead_dn vdd vdd vss sg13g2_dfrbp_1 $ smallest flop, set when dn leads past the dead zone

* pump enable
xguard guard late_up_n late_dn_n vdd vss sg13g2_nand2_1 $ minimum size
xdz_off dz_off dz_en vdd vss sg13g2_inv_1 $ minimum size
xenable enable_n guard dz_off fll_en vdd vss sg13g2_o21ai_1 $ low when fll_en and (guard or no dead zone)

* delay the pulses past the enable
xup_delay1 up_d1 up vdd vss sg13g2_dlygate4sd3_1 $ three cells put the pulse 0.27 ns behind the enable at tt
xup_delay2 up_d2 up_d1 vdd vss sg13g2_dlygate4sd3_1 $ as xup_delay1
xup_delay3 up_late up_d2 vdd vss sg13g2_dlygate4sd3_1 $ as xup_delay1
xdn_delay1 dn_d1 dn vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain
xdn_delay2 dn_d2 dn_d1 vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain
xdn_delay3 dn_late dn_d2 vdd vss sg13g2_dlygate4sd3_1 $ matches the up chain

* switch drive
xsource_drive source_n enable_n up_late vdd vss sg13g2_nand2b_1 $ low while up_late and enabled
xsink_drive sink enable_n dn_late vdd vss sg13g2_nor2b_1 $ high while dn_late and enabled
cwire_source source_n vss 3f $ wire estimate
cwire_sink sink vss 3f $ wire estimate

* sticky guard flag
xactive active up_late dn_late vdd vss sg13g2_or2_1 $ minimum size
xflag_clock flag_clock active guard fll_en dz_en vdd vss sg13g2_and4_1 $ edges only on guard action in guard mode
xclear_n clear_n fll_clear vdd vss sg13g2_inv_1 $ minimum size
xflag fll_flag flag_n flag_clock vdd clear_n vdd vss sg13g2_dfrbp_1 $ smallest flop, drives one logic input
cwire_flag fll_flag vss 5f $ wire estimate

.ends fll_pump
