Bias testbench: constant-gm currents, ladder and start-up

.csparam supply={vdd}

* supply ramps from zero in 1 us for the start-up run
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0

xbias ibias_vco ibias_sspd ibias_fll ibias_cml vpreset vamp vdd vss bias

* receiving diodes, each through a 0 V sense source
vsense_vco ibias_vco load_vco 0
vsense_sspd ibias_sspd load_sspd 0
vsense_fll ibias_fll load_fll 0
vsense_cml ibias_cml load_cml 0
xload_vco load_vco load_vco vss vss sg13_lv_nmos w=2u l=1u
xload_sspd load_sspd load_sspd vss vss sg13_lv_nmos w=2u l=1u
xload_fll load_fll load_fll vss vss sg13_lv_nmos w=2u l=1u
xload_cml load_cml load_cml vss vss sg13_lv_nmos w=2u l=1u

.options method=trap
.control
* operating point
op
let i_vco_ua = i(vsense_vco)*1e6
let i_sspd_ua = i(vsense_sspd)*1e6
let i_fll_ua = i(vsense_fll)*1e6
let i_cml_ua = i(vsense_cml)*1e6
let vpreset_v = v(vpreset)
let vamp_v = v(vamp)
let power_mw = -i(vsupply)*supply*1e3
* The core carries two output currents, the rest of the supply current is the ladder
let ladder_ua = -i(vsupply)*1e6 - 6*i_vco_ua
echo "i_vco_ua = $&i_vco_ua"
echo "i_sspd_ua = $&i_sspd_ua"
echo "i_fll_ua = $&i_fll_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "vpreset_v = $&vpreset_v"
echo "vamp_v = $&vamp_v"
echo "ladder_ua = $&ladder_ua"
echo "power_mw = $&power_mw"
let started = i_vco_ua gt 5
set start_op = $&started

* supply swept up from zero in DC
dc vsupply 0 $&supply 0.01
let i_dc = i(vsense_vco)*1e6
let started = i_dc[length(i_dc)-1] gt 5
set start_dc = $&started

* supply ramped up in 1 us
tran 5n 3u
meas tran i_ramp find i(vsense_vco) at=3u
* Time the start at 90% of the final current, which moves by a factor of 2 over the corners
let level = 0.9*i_ramp
meas tran t_start when i(vsense_vco)=$&level rise=1
let started = i_ramp gt 5e-6
let t_start_us = t_start*1e6
echo "start_op = $start_op"
echo "start_dc = $start_dc"
echo "start_ramp = $&started"
echo "start_time_us = $&t_start_us"
.endc
.end
