Prescaler and divider15 over a tank sweep at the weakest and strongest amplitude

* The tank holds f_start while the dividers start, then sweeps linearly past
* 7.3 GHz. This covers every band of every corner (5.43 to 6.55 GHz on the first
* cut). div periods are counted against the tank phase.
.param f_start=5.3e9 hold=10n rate=7e16 bank_top=6.6e9 goal=7.3e9
.csparam f_start={f_start}
.csparam hold={hold}
.csparam rate={rate}
.csparam bank_top={bank_top}
.csparam goal={goal}

* Tank halves at vdd behind 100 ohm. The prescaler draws about 30 uA from each
* half at 6 GHz, so the amplitude at the pins stays within 1% of the source.
.subckt tank_drive tank_p tank_n amp=0.4
btp src_p 0 v = {vdd} + {amp}*sin(2*pi*({f_start}*time + 0.5*{rate}*pow(max(time - {hold}, 0), 2)))
btn src_n 0 v = {vdd} - {amp}*sin(2*pi*({f_start}*time + 0.5*{rate}*pow(max(time - {hold}, 0), 2)))
rtp src_p tank_p 100
rtn src_n tank_n 100
.ends tank_drive

* supplies, one per measured block
vpre vdd_pre 0 {vdd}
vdiv vdd_div 0 {vdd}
vaux vdd_aux 0 {vdd}

* weakest tank, 0.34 V a side, with div loaded by the PFD and logic flip-flops
* D is tied high as in the PFD, because a toggling flip-flop with a static clock
* is a metastable loop at DC and stops the operating point at ss_cold.
xtank tank_p tank_n tank_drive amp=0.34
vsense_p tank_p pin_p 0
vsense_n tank_n pin_n 0
xpre pin_p pin_n div2 vdd_pre 0 prescaler
xdiv div2 div vdd_div 0 divider15
xpfd q_pfd qn_pfd div vdd_aux vdd_aux vdd_aux 0 sg13g2_dfrbp_1
xlogic q_logic qn_logic div vdd_aux vdd_aux vdd_aux 0 sg13g2_dfrbp_1

* strongest tank, 0.46 V a side
* The two flip-flop loads are reduced to their clock input inverters to save time.
xtank_strong strong_p strong_n tank_drive amp=0.46
xpre_strong strong_p strong_n div2_strong vdd_aux 0 prescaler
xdiv_strong div2_strong div_strong vdd_aux 0 divider15
xclkn_pfd clkneg_pfd div_strong 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xclkp_pfd clkneg_pfd div_strong vdd_aux vdd_aux sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xclkn_logic clkneg_logic div_strong 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xclkp_logic clkneg_logic div_strong vdd_aux vdd_aux sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06

.options method=trap
.tran 2.6p 45n 0 2.6p

.control
run
let supply = v(vdd_pre)[0]
let half = supply/2
let tank = v(tank_p) - v(tank_n)
let t_goal = hold + (goal - f_start)/rate

* check every div period from the second rising edge until one would centre above
* the goal, taking its middle as 15 tank periods after its start, so that a long
* wrong period is still counted. A missing edge leaves its time at zero, fails the
* check and ends the count. The fmax figures give the frequency up to which every
* period was right: the start of the first wrong period, or the end of the last one
* checked.
let ok_bank = 1
let ok_goal = 1
foreach out div div_strong
  let f_bad = 0
  let f_good = 0
  let k = 2
  let counting = 1
  while counting > 0
    let k1 = k + 1
    let edge_a = 0
    let edge_b = 0
    meas tran edge_a when v($out)=$&half rise=$&k
    let ramp_a = (edge_a - hold + abs(edge_a - hold))/2
    let middle = edge_a + 15/(f_start + rate*ramp_a)
    if middle > t_goal
      break
    end
    let ramp_m = (middle - hold + abs(middle - hold))/2
    let f_mid = f_start + rate*ramp_m
    meas tran edge_b when v($out)=$&half rise=$&k1
    if edge_b <= edge_a
      echo "$out: rising edge $&k1 is missing"
      let f_bad = f_start + rate*(edge_a - hold + abs(edge_a - hold))/2
      let counting = 0
    else
      let ramp_b = (edge_b - hold + abs(edge_b - hold))/2
      let cycles = f_start*(edge_b - edge_a) + 0.5*rate*(ramp_b^2 - ramp_a^2)
      if abs(cycles - 30) > 0.5
        echo "$out: period $&k around $&f_mid Hz spans $&cycles tank periods"
        if f_bad = 0
          let f_bad = f_start + rate*ramp_a
        end
      else
        if f_bad = 0
          let f_good = f_start + rate*ramp_b
        end
      end
    end
    let k = k + 1
  end
  if f_bad > 0
    let ok_goal = 0
    if f_bad <= bank_top
      let ok_bank = 0
    end
    let fmax_$out = f_bad/1e9
  else
    let fmax_$out = f_good/1e9
  end
end

* trace the div edge after 6.0 GHz back to the tank crossing that caused it
let t_six = hold + (6.0e9 - f_start)/rate
meas tran div_rise when v(div)=$&half rise=1 from=$&t_six
meas tran div_fall when v(div)=$&half fall=1 from=$&div_rise
meas tran div_next when v(div)=$&half rise=2 from=$&t_six
meas tran ck5_rise when v(xdiv.ck5)=$&half rise=last to=$&div_rise
meas tran div2_rise when v(div2)=$&half rise=last to=$&ck5_rise
meas tran state_fall when v(xpre.state)=$&half fall=last to=$&div2_rise
meas tran tank_rise when tank=0 rise=last to=$&state_fall

meas tran div_rise_strong when v(div_strong)=$&half rise=1 from=$&t_six
meas tran ck5_rise_strong when v(xdiv_strong.ck5)=$&half rise=last to=$&div_rise_strong
meas tran div2_rise_strong when v(div2_strong)=$&half rise=last to=$&ck5_rise_strong
meas tran state_fall_strong when v(xpre_strong.state)=$&half fall=last to=$&div2_rise_strong
let tank_strong = v(strong_p) - v(strong_n)
meas tran tank_rise_strong when tank_strong=0 rise=last to=$&state_fall_strong

* average supply current over two div periods from that edge
meas tran div_after when v(div)=$&half rise=3 from=$&t_six
meas tran ipre avg i(vpre) from=$&div_rise to=$&div_after
meas tran idiv avg i(vdiv) from=$&div_rise to=$&div_after

* tank load and amplitude at 6.0 GHz from the fundamental over six tank periods
let cycle_six = f_start*t_six + 0.5*rate*(t_six - hold)^2
let n_start = floor(cycle_six) - 3
let t_load = hold + (sqrt(f_start^2 - 2*rate*(f_start*hold - n_start)) - f_start)/rate
let t_load_end = hold + (sqrt(f_start^2 - 2*rate*(f_start*hold - n_start - 6)) - f_start)/rate
let ramp = (time - hold + abs(time - hold))/2
let arg = 2*pi*(f_start*time + 0.5*rate*ramp^2)
let ref_cos = cos(arg)
let ref_sin = sin(arg)
let omega = 2*pi*6.0e9
let c_max = 0
let r_min = 1e12
foreach side p n
  let v_cos = (v(pin_$side) - supply)*ref_cos
  let v_sin = (v(pin_$side) - supply)*ref_sin
  let i_cos = i(vsense_$side)*ref_cos
  let i_sin = i(vsense_$side)*ref_sin
  meas tran vc integ v_cos from=$&t_load to=$&t_load_end
  meas tran vs integ v_sin from=$&t_load to=$&t_load_end
  meas tran ic integ i_cos from=$&t_load to=$&t_load_end
  meas tran is integ i_sin from=$&t_load to=$&t_load_end
  let v_sq = vc^2 + vs^2
  let g_side = (ic*vc + is*vs)/v_sq
  let b_side = (ic*vs - is*vc)/v_sq
  let c_side = b_side/omega
  let tank_amp = 2*sqrt(v_sq)/(t_load_end - t_load)
  echo "tank_$side load: $&c_side F, $&g_side S at $&tank_amp V"
  if c_side > c_max
    let c_max = c_side
  end
  if 1/g_side < r_min
    let r_min = 1/g_side
  end
end

echo "ratio_ok = $&ok_bank"
echo "fmax_ratio_ok = $&ok_goal"
let weak_fmax_ghz = fmax_div
let strong_fmax_ghz = fmax_div_strong
echo "weak_fmax_ghz = $&weak_fmax_ghz"
echo "strong_fmax_ghz = $&strong_fmax_ghz"
let weak_tank_v = tank_amp
echo "weak_tank_v = $&weak_tank_v"
let delay = (div_rise - tank_rise)*1e9
echo "div_delay_ns = $&delay"
let delay_strong = (div_rise_strong - tank_rise_strong)*1e9
echo "div_delay_strong_ns = $&delay_strong"
let duty = (div_fall - div_rise)/(div_next - div_rise)
echo "div_duty = $&duty"
let prescaler_mw = -ipre*supply*1e3
let divider15_mw = -idiv*supply*1e3
let power = prescaler_mw + divider15_mw
echo "prescaler_mw = $&prescaler_mw"
echo "divider15_mw = $&divider15_mw"
echo "power_mw = $&power"
let tank_load_ff = c_max*1e15
let tank_load_kohm = r_min/1e3
echo "tank_load_ff = $&tank_load_ff"
echo "tank_load_kohm = $&tank_load_kohm"
.endc

.end
