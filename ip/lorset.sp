* Lorset top level
.subckt lorset ref clk_p clk_n tank_p tank_n band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ tail_mode fll_en dz_en ss_en preset_en fll_clear div clk_logic fll_flag vdd vss

* bias and references
xbias ibias_vco ibias_sspd ibias_fll ibias_cml vpreset vamp vdd vss bias

* oscillator and output
xvco tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias_vco vdd vss vco
xcml tank_p tank_n clk_p clk_n ibias_cml vdd vss cml_buffer

* sub-sampling path
xref ref sample pulse pfd_ref vdd vss ref_buffer
xsspd tank_p tank_n sample pulse trim3 trim2 trim1 trim0 ss_en ibias_sspd vtune vdd vss sspd
xfilter vtune preset_en vpreset vdd vss loop_filter

* helper loop
xpre tank_p tank_n div2 vdd vss prescaler
xdiv div2 div vdd vss divider15
xpfd pfd_ref div up dn vdd vss pfd
xfll up dn fll_en dz_en fll_clear ibias_fll vtune fll_flag vdd vss fll_pump

* logic clock
xhalf pfd_ref clk_logic vdd vss ref_halver
.ends lorset
