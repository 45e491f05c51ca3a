Lorset oscillator start-up from zero swing in each tail mode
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

* band 16, vtune 0.6 V on the filter's capacitors
vband4 band4 0 {vdd}
vtune_source vtune_in 0 0.6
rtune vtune_in vtune 20k
ctune vtune 0 27p
ctune2 vtune 0 0.8p

* tail mode, selected before each run (0 switched, 1 constant)
vselect select 0 dc 0
bmode mode_in 0 v = v(vdd)*v(select)
rmode mode_in tail_mode 1k

xdut tank_p tank_n vtune band4 0 0 0 0 tail_mode vamp ibias vdd 0 vco

* 1 uA nudge on the tank, otherwise the start is from the operating point
inudge tank_p tank_n pulse(0 1u 1n 50p 50p 100p 1)

.save v(tank_p) v(tank_n) v(vdd) i(vdd_osc) v(xdut.vs) v(xdut.vctl)
.save @n.xdut.xt1.nsg13_lv_nmos[ids] @n.xdut.xt2.nsg13_lv_nmos[ids] @n.xdut.xt3.nsg13_lv_nmos[ids]
.options method=trap

.control
set num_threads=1
let tstop = 80e-9
let step = 3.2e-12
let early_window = tstop-19.5e-9
let late_window = tstop-9.5e-9
let final_window = tstop-10e-9
let drift_worst = 0

foreach select 0 1
  set mode = switched
  if $select eq 1
    set mode = constant
  end
  alter vselect dc = $select
  echo "vco_startup: $mode tail from zero swing"
  tran $&step $&tstop 0 $&step
  let vd = v(tank_p)-v(tank_n)

  * amplitude, power and frequency at the end of the step
  meas tran amplitude max vd from=$&final_window to=$&tstop
  meas tran supply avg i(vdd_osc) from=$&final_window to=$&tstop
  let power_mw = -supply*v(vdd)[0]*1e3
  meas tran period_late trig vd val=0 td=$&early_window rise=1 targ vd val=0 td=$&early_window rise=51
  meas tran period_last trig vd val=0 td=$&late_window rise=1 targ vd val=0 td=$&late_window rise=51
  let frequency_ghz = 50/period_last*1e-9
  let drift_mhz = (50/period_last-50/period_late)*1e-6

  * first time the tank reaches 90% of its final amplitude
  let level = 0.9*amplitude
  meas tran start when vd=$&level rise=1
  let start_ns = start*1e9
  meas tran peak max vd

  echo "start_{$mode}_ns = $&start_ns"
  echo "amplitude_{$mode}_v = $&amplitude"
  echo "power_{$mode}_mw = $&power_mw"
  echo "frequency_{$mode}_ghz = $&frequency_ghz"
  echo "drift_{$mode}_mhz = $&drift_mhz"
  echo "start_peak_{$mode}_v = $&peak"
  if abs(drift_mhz) gt const.drift_worst
    let const.drift_worst = abs(drift_mhz)
  end

  * Read the tail share last, because linearize makes a new plot current
  let itail = @n.xdut.xt1.nsg13_lv_nmos[ids]+@n.xdut.xt2.nsg13_lv_nmos[ids]+@n.xdut.xt3.nsg13_lv_nmos[ids]
  linearize itail
  let count = length(itail)
  let window = floor(2e-9/step)
  let segment = itail[count-window,count-1]
  let tail_peak_ma = vecmax(segment)*1e3
  let tail_share = mean(segment lt 0.1*vecmax(segment))

  echo "tail_share_{$mode} = $&tail_share"
  echo "tail_peak_{$mode}_ma = $&tail_peak_ma"
end

* larger frequency drift of the two modes over the last 10 ns
echo "drift_mhz = $&const.drift_worst"
.endc
.end
