Prescaler and divider15 from a 6.0 GHz and a 7.3 GHz tank

* supplies, one per measured block
vpre vdd_pre 0 {vdd}
vdiv vdd_div 0 {vdd}
vaux vdd_aux 0 {vdd}

* tank at 6.0 GHz
vtp tp_src 0 sin({vdd} 0.35 6.0g)
vtn tn_src 0 sin({vdd} -0.35 6.0g)
rtp tp_src tank_p 100
rtn tn_src tank_n 100
ctp tank_p 0 100f
ctn tank_n 0 100f
xpre tank_p tank_n div2 vdd_pre 0 prescaler
xdiv div2 div vdd_div 0 divider15

* load div with the PFD and logic flip-flops
xpfd q_pfd qn_pfd div qn_pfd vdd_aux vdd_aux 0 sg13g2_dfrbp_1
xlogic q_logic qn_logic div qn_logic vdd_aux vdd_aux 0 sg13g2_dfrbp_1

* tank at 7.3 GHz for the speed check
vtp7 tp7_src 0 sin({vdd} 0.35 7.3g)
vtn7 tn7_src 0 sin({vdd} -0.35 7.3g)
rtp7 tp7_src tank7_p 100
rtn7 tn7_src tank7_n 100
ctp7 tank7_p 0 100f
ctn7 tank7_n 0 100f
xpre7 tank7_p tank7_n div2_fast vdd_aux 0 prescaler
xdiv7 div2_fast div_fast vdd_aux 0 divider15
xpfd7 q_pfd7 qn_pfd7 div_fast qn_pfd7 vdd_aux vdd_aux 0 sg13g2_dfrbp_1
xlogic7 q_logic7 qn_logic7 div_fast qn_logic7 vdd_aux vdd_aux 0 sg13g2_dfrbp_1

.options method=trap
.tran 2.5p 45n 0 2.5p

.control
run
let supply = mean(v(vdd_pre))
let half = supply/2
let tank = v(tank_p) - v(tank_n)

* check every div period from the second edge on
* A missing edge leaves the period at zero and fails the check.
let ok = 1
let ok_fast = 1
let k = 2
while k < 9
  let k1 = k + 1
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(div)=$&half rise=$&k
  meas tran edge_b when v(div)=$&half rise=$&k1
  let cycles = (edge_b - edge_a)*6.0e9
  if abs(cycles - 30) > 0.5
    let ok = 0
    echo "period $&k spans $&cycles tank periods"
  end
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(div_fast)=$&half rise=$&k
  meas tran edge_b when v(div_fast)=$&half rise=$&k1
  let cycles = (edge_b - edge_a)*7.3e9
  if abs(cycles - 30) > 0.5
    let ok_fast = 0
    echo "fast period $&k spans $&cycles tank periods"
  end
  let k = k + 1
end

* trace one div edge back to the tank crossing that caused it
meas tran div_rise when v(div)=$&half rise=6
meas tran div_fall when v(div)=$&half fall=1 from=$&div_rise
meas tran div_next when v(div)=$&half rise=7
meas tran ck5_rise when v(xdiv.ck5)=$&half rise=last to=$&div_rise
meas tran div2_rise when v(div2)=$&half rise=last to=$&ck5_rise
meas tran clk_rise when v(xpre.clk)=$&half rise=last to=$&div2_rise
meas tran tank_rise when tank=0 rise=last to=$&clk_rise

* average supply current over six div periods
meas tran ipre avg i(vpre) from=10n to=40n
meas tran idiv avg i(vdiv) from=10n to=40n

echo "ratio_ok = $&ok"
echo "fmax_ratio_ok = $&ok_fast"
let delay = (div_rise - tank_rise)*1e9
echo "div_delay_ns = $&delay"
let duty = (div_fall - div_rise)/(div_next - div_rise)
echo "div_duty = $&duty"
let prescaler_mw = -ipre*supply*1e3
let divider15_mw = -idiv*supply*1e3
let power = prescaler_mw + divider15_mw
echo "prescaler_mw = $&prescaler_mw"
echo "divider15_mw = $&divider15_mw"
echo "power_mw = $&power"
.endc

.end
