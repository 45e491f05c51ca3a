Lorset oscillator start-up, constant tail then switched tail
.include $ROOT/bench/coil.sp

* supplies, the oscillator's own apart from the bias block
vdd_osc vdd 0 {vdd}
vdd_bias vddb 0 {vdd}

* coil and the other blocks' tank load
xcoil tank_p tank_n vdd 0 coil
cload_p tank_p 0 130f
cload_n tank_n 0 130f

* bias block with its other outputs loaded as mirrors
xbias ibias ib_sspd ib_fll ib_cml vpreset vamp vddb 0 bias
xload_sspd ib_sspd ib_sspd 0 0 sg13_lv_nmos w=2u l=1u
xload_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u
xload_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=1u

* band 16, vtune 0.6 V held by the filter's capacitance
vband4 band4 0 {vdd}
vtune_source vtune_in 0 0.6
rtune vtune_in vtune 1k
ctune vtune 0 27p

* Start on the constant tail from zero swing and switch the selected tail in, as the logic does
.param tswitch=90n tstop=160n
vmode mode_in 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+100p} 0)
rmode mode_in tail_mode 1k

xdut tank_p tank_n vtune band4 0 0 0 0 tail_mode vamp ibias vdd 0 vco

* 1 uA nudge on the tank, otherwise the start is from the operating point
inudge tank_p tank_n pulse(0 1u 1n 50p 50p 100p 1)

.save all @n.xdut.xt1.nsg13_lv_nmos[ids] @n.xdut.xt2.nsg13_lv_nmos[ids] @n.xdut.xt3.nsg13_lv_nmos[ids]
.options method=trap
.tran 3p {tstop} 0 3p

.control
run
let vd = v(tank_p)-v(tank_n)

* amplitude, power and frequency drift of each tail at the end of its step
meas tran amplitude_constant_v max vd from=80n to=90n
meas tran amplitude_switched_v max vd from=150n to=160n
meas tran supply_c avg i(vdd_osc) from=80n to=90n
meas tran supply_s avg i(vdd_osc) from=150n to=160n
meas tran supply_v avg v(vdd) from=150n to=160n
let power_constant_mw = -supply_c*supply_v*1e3
let power_switched_mw = -supply_s*supply_v*1e3
meas tran pc1 trig vd val=0 td=70.5n rise=1 targ vd val=0 td=70.5n rise=51
meas tran pc2 trig vd val=0 td=80.5n rise=1 targ vd val=0 td=80.5n rise=51
meas tran ps1 trig vd val=0 td=140.5n rise=1 targ vd val=0 td=140.5n rise=51
meas tran ps2 trig vd val=0 td=150.5n rise=1 targ vd val=0 td=150.5n rise=51
let frequency_constant_ghz = 50/pc2*1e-9
let frequency_switched_ghz = 50/ps2*1e-9
let drift_constant_mhz = (50/pc2-50/pc1)*1e-6
let drift_switched_mhz = (50/ps2-50/ps1)*1e-6

* first time the tank reaches 90% of each final amplitude, from zero swing
let level_c = 0.9*amplitude_constant_v
let level_s = 0.9*amplitude_switched_v
meas tran start_c when vd=$&level_c rise=1
meas tran start_s when vd=$&level_s rise=1
let start_constant_ns = start_c*1e9
let start_switched_ns = start_s*1e9

* overshoot of the start and of the mode change
meas tran start_peak_v max vd from=0 to=90n
meas tran handover_peak_v max vd from=90n to=160n


* largest voltage across each terminal pair over the whole run
* A gate above its inverted channel is shielded from the bulk, so gate to bulk counts only below 0.3 V of drive
let p_pair_gd = abs(v(tank_p)-v(tank_n))
let p_pair_ds = v(tank_p)-v(xdut.vs)
let p_pair_gs = abs(v(tank_n)-v(xdut.vs))
let p_pair_gb = v(tank_n)*((v(tank_n)-v(xdut.vs)) lt 0.3)
let p_tail_ds = v(xdut.vs)-v(xdut.vsw)
let p_tail_gs = abs(v(xdut.gt1)-v(xdut.vsw))
let p_tail_gd = abs(v(xdut.vs)-v(xdut.gt1))
let p_const_ds = v(xdut.vs)-v(xdut.vcon)
let p_var_gc = abs(v(xdut.vgp)-v(xdut.vvar))
let p_var_gb = v(xdut.vgp)*((v(xdut.vgp)-v(xdut.vvar)) lt 0.3)
let p_bank_gd = abs(v(xdut.xb4.na)-v(band4))
let p_bank_ds = abs(v(xdut.xb0.na)-v(xdut.xb0.nb))
let p_bank_gd0 = abs(v(xdut.xb0.na))
let p_det_gd = abs(v(vdd)-v(xdut.gd1))
let p_det_gs = abs(v(xdut.gd1)-v(xdut.vpk))
let max_device_v = 0
foreach probe p_pair_gd p_pair_ds p_pair_gs p_pair_gb p_tail_ds p_tail_gs p_tail_gd p_const_ds p_var_gc p_var_gb p_bank_gd p_bank_ds p_bank_gd0 p_det_gd p_det_gs
  let peak = vecmax($probe)
  if peak gt max_device_v
    let max_device_v = peak
    set worst_probe = $probe
  end
end
* The pair's drain junction sits on the tank, which the coil's centre tap holds at vdd
let junction_v = vecmax(v(tank_p))

echo "start_constant_ns = $&start_constant_ns"
echo "amplitude_constant_v = $&amplitude_constant_v"
echo "power_constant_mw = $&power_constant_mw"
echo "frequency_constant_ghz = $&frequency_constant_ghz"
echo "drift_constant_mhz = $&drift_constant_mhz"
echo "start_switched_ns = $&start_switched_ns"
echo "amplitude_switched_v = $&amplitude_switched_v"
echo "power_switched_mw = $&power_switched_mw"
echo "frequency_switched_ghz = $&frequency_switched_ghz"
echo "drift_switched_mhz = $&drift_switched_mhz"
echo "start_peak_v = $&start_peak_v"
echo "handover_peak_v = $&handover_peak_v"
echo "max_device_v = $&max_device_v"
echo "junction_v = $&junction_v"
echo "vco_startup: largest device voltage across $worst_probe"

* share of the period with the summed tail current under 10% of its peak, last 2 ns
let itail = @n.xdut.xt1.nsg13_lv_nmos[ids]+@n.xdut.xt2.nsg13_lv_nmos[ids]+@n.xdut.xt3.nsg13_lv_nmos[ids]
linearize itail
let count = length(itail)
let window = floor(2e-9/3e-12)
let segment = itail[count-window,count-1]
let tail_peak_ma = vecmax(segment)*1e3
let tail_share = mean(segment lt 0.1*vecmax(segment))
echo "tail_share = $&tail_share"
echo "tail_peak_ma = $&tail_peak_ma"
.endc
.end
