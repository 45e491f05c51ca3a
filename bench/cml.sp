CML output buffer bench

* supplies and bias
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
ibias vdd ibias 10u

* tank at 6.0 GHz, 0.7 V differential peak
vtank_p source_p 0 sin({vdd} 0.35 6g 0 0 0)
vtank_n source_n 0 sin({vdd} 0.35 6g 0 0 180)
rtank_p source_p tank_p 100
rtank_n source_n tank_n 100
ctank_p tank_p 0 70f
ctank_n tank_n 0 70f

* buffer into the converter clock input
xbuffer tank_p tank_n clk_p clk_n ibias vdd_buffer 0 cml_buffer
cload clk_p clk_n 150f

.options method=trap
.tran 1p 4n 0 1p

.control
run
echo "cml: transient done, measuring 2 to 4 ns"
linearize v(clk_p) v(clk_n) v(tank_p) v(tank_n) v(vdd) i(vbuffer)
let clk = v(clk_p) - v(clk_n)
let tank = v(tank_p) - v(tank_n)
let step = time[1] - time[0]
let period = 1/6g
let first = floor(2n / step)
let last = length(time) - 1

* average buffer supply power
let power_mw = -mean(i(vbuffer)[first,last]) * mean(v(vdd)[first,last]) * 1e3
echo "power_mw = $&power_mw"

* differential peak
let amplitude_v = (vecmax(clk[first,last]) - vecmin(clk[first,last])) / 2
echo "amplitude_v = $&amplitude_v"

* delay from the tank to the clock crossing
meas tran tank_rise when tank=0 rise=1 td=2n
meas tran clk_rise when clk=0 rise=1 td=$&tank_rise
let delay_ps = (clk_rise - tank_rise) * 1e12
echo "delay_ps = $&delay_ps"

* duty of one period
meas tran clk_fall when clk=0 fall=1 td=$&clk_rise
meas tran clk_next when clk=0 rise=1 td=$&clk_fall
let duty = (clk_fall - clk_rise) / (clk_next - clk_rise)
echo "duty = $&duty"

* check that each of 12 periods crosses +0.3 V and -0.3 V
let swing_ok = 1
let k = 0
while k < 12
  let window_start = floor((2n + k * period) / step)
  let window_stop = floor((2n + (k + 1) * period) / step)
  if vecmax(clk[window_start,window_stop]) < 0.3
    let swing_ok = 0
  end
  if vecmin(clk[window_start,window_stop]) > -0.3
    let swing_ok = 0
  end
  let k = k + 1
end
echo "swing_ok = $&swing_ok"
.endc

.end
