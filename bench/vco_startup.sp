Lorset oscillator start-up in both tail modes
.include $ROOT/bench/coil.sp

* switched tail
vdd_switched vdd_s 0 {vdd}
xcoil_s tank_ps tank_ns vdd_s 0 coil
cload_ps tank_ps 0 130f
cload_ns tank_ns 0 130f
xswitched tank_ps tank_ns vtune band4 0 0 0 0 vss_mode vamp ibias_s vdd_s 0 vco
ibias_s vdd_s ibias_s 10u

* constant tail
vdd_constant vdd_c 0 {vdd}
xcoil_c tank_pc tank_nc vdd_c 0 coil
cload_pc tank_pc 0 130f
cload_nc tank_nc 0 130f
xconstant tank_pc tank_nc vtune band4 0 0 0 0 vdd_mode vamp ibias_c vdd_c 0 vco
ibias_c vdd_c ibias_c 10u

* band 16, vtune 0.6 V and the amplitude reference
vband4 band4 0 {vdd}
vtune vtune 0 0.6
vamp vamp 0 {0.71*vdd}
vmode_low vss_mode 0 0
vmode_high vdd_mode 0 {vdd}

* 1 uA nudge on each tank, otherwise the start is from the operating point
inudge_s tank_ps tank_ns pulse(0 1u 1n 50p 50p 100p 1)
inudge_c tank_pc tank_nc pulse(0 1u 1n 50p 50p 100p 1)

.options method=trap
.tran 3p 600n 0 3p

.control
run
let vd_s = v(tank_ps)-v(tank_ns)
let vd_c = v(tank_pc)-v(tank_nc)

* final amplitude and supply power over the last 50 ns
meas tran amplitude_switched_v max vd_s from=550n to=600n
meas tran amplitude_constant_v max vd_c from=550n to=600n
meas tran supply_s avg i(vdd_switched) from=550n to=600n
meas tran supply_c avg i(vdd_constant) from=550n to=600n
meas tran supply_v avg v(vdd_s) from=550n to=600n
let power_switched_mw = -supply_s*supply_v*1e3
let power_constant_mw = -supply_c*supply_v*1e3

* first time each tank reaches 90% of its final amplitude
let level_s = 0.9*amplitude_switched_v
let level_c = 0.9*amplitude_constant_v
meas tran start_s when vd_s=$&level_s rise=1
meas tran start_c when vd_c=$&level_c rise=1
let start_switched_ns = start_s*1e9
let start_constant_ns = start_c*1e9

* largest swing and device voltages over the whole run, drain to bulk reported apart
meas tran peak_switched_v max vd_s
meas tran peak_constant_v max vd_c
meas tran tank_switched_v max v(tank_ps)
meas tran tank_constant_v max v(tank_pc)
let pair_ds = v(tank_ps) - v(xswitched.vs)
let varactor = v(tank_ps) - v(vtune)
let tail_ds = v(xswitched.vs) - v(xswitched.vsrc)
let tail_gs = v(xswitched.gt1) - v(xswitched.vsrc)
let constant_ds = v(xswitched.vs)
let bank_gd = v(xswitched.xb3.na)
meas tran m1 max pair_ds
meas tran m2 max varactor
meas tran m3 max tail_ds
meas tran m4 max tail_gs
meas tran m5 max constant_ds
meas tran m6 max bank_gd
let worst = m1
foreach probe m2 m3 m4 m5 m6
  if $probe > worst
    let worst = $probe
  end
end
let max_device_switched_v = worst

let pair_ds = v(tank_pc) - v(xconstant.vs)
let varactor = v(tank_pc) - v(vtune)
let tail_ds = v(xconstant.vs) - v(xconstant.vsrc)
let tail_gs = v(xconstant.gt1) - v(xconstant.vsrc)
let constant_ds = v(xconstant.vs)
let bank_gd = v(xconstant.xb3.na)
meas tran m1 max pair_ds
meas tran m2 max varactor
meas tran m3 max tail_ds
meas tran m4 max tail_gs
meas tran m5 max constant_ds
meas tran m6 max bank_gd
let worst = m1
foreach probe m2 m3 m4 m5 m6
  if $probe > worst
    let worst = $probe
  end
end
let max_device_constant_v = worst

echo "start_switched_ns = $&start_switched_ns"
echo "amplitude_switched_v = $&amplitude_switched_v"
echo "power_switched_mw = $&power_switched_mw"
echo "start_constant_ns = $&start_constant_ns"
echo "amplitude_constant_v = $&amplitude_constant_v"
echo "power_constant_mw = $&power_constant_mw"
echo "peak_switched_v = $&peak_switched_v"
echo "peak_constant_v = $&peak_constant_v"
echo "tank_switched_v = $&tank_switched_v"
echo "tank_constant_v = $&tank_constant_v"
echo "max_device_switched_v = $&max_device_switched_v"
echo "max_device_constant_v = $&max_device_constant_v"
.endc
.end
