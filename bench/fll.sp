Helper loop testbench: pfd into fll_pump

* Two copies run side by side on one reference. Copy g stays in guard and
* copy a starts in guard and turns to acquire at 31.6 ns. Skew is the div
* edge less the pfd_ref edge, one value per 5 ns cycle:
*   cycles 0 to 5   dead-zone search on both sides, g +0.5 ns and a -0.5 ns
*                   first, then the copies take turns on each side
*   cycles 6 to 9   g +0.1, +0.2, -0.2, -0.7 ns after fll_clear
*                   a +0.3, +1.0, -0.3, -1.0 ns in acquire
.csparam supply={vdd}

* supplies, one per block for power
vpfd_a vdd_pfd_a 0 {vdd}
vpfd_g vdd_pfd_g 0 {vdd}
vpump_a vdd_pump_a 0 {vdd}
vpump_g vdd_pump_g 0 {vdd}
vss vss 0 0

* reference from 50 ohm
vref ref_src 0 pulse(0 {vdd} 2.5n 30p 30p {2.5n-30p} 5n)
rref ref_src pfd_ref 50

* Place each div edge where a shared ramp (1 V/ns from 1.0 ns into every
* cycle) crosses a level, so the control section can move the next edge
* while the run is paused. The edge starts 1.5 ns + skew into the cycle
* and takes 30 ps, as pfd_ref does at 2.5 ns, and the gate ends every div
* pulse at 5.0 ns. Its corners get breakpoints from vmark.
vramp ramp 0 pulse(0 4 1n 4n 300p 100p 5n)
vgate gate 0 pulse(0 1 0.9n 30p 30p 4.07n 5n)
vedge_g edge_g 0 2.0
vedge_a edge_a 0 1.0
bdiv_g div_src_g 0 v = {vdd}*v(gate)*min(max((v(ramp) - v(edge_g))/0.03, 0), 1)
bdiv_a div_src_a 0 v = {vdd}*v(gate)*min(max((v(ramp) - v(edge_a))/0.03, 0), 1)
vmark mark 0 pwl(0 0 1n 0)
rmark mark 0 1k
rdiv_g div_src_g div_g 50
rdiv_a div_src_a div_a 50

* mode inputs, fll_clear pulsed after the search
vfll_en fll_en 0 {vdd}
vdz_g dz_en_g 0 {vdd}
vdz_a dz_en_a 0 pwl(0 {vdd} 31.6n {vdd} 31.65n 0)
vclear fll_clear 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 31.6n 0 31.65n {vdd} 32.1n {vdd} 32.15n 0)

* acquire or search (a) and guard (g)
xpfd_a pfd_ref div_a up_a dn_a vdd_pfd_a vss pfd
xpump_a up_a dn_a fll_en dz_en_a fll_clear ibias_a vtune_a flag_a vdd_pump_a vss fll_pump
xpfd_g pfd_ref div_g up_g dn_g vdd_pfd_g vss pfd
xpump_g up_g dn_g fll_en dz_en_g fll_clear ibias_g vtune_g flag_g vdd_pump_g vss fll_pump

* bias currents, held vtune, flag loads
iba vdd_pump_a ibias_a 10u
ibg vdd_pump_g ibias_g 10u
vhold_a vtune_a 0 0.6
vhold_g vtune_g 0 0.6
xflag_load_a flag_load_a flag_a vdd_pump_a vss sg13g2_inv_1
xflag_load_g flag_load_g flag_g vdd_pump_g vss sg13g2_inv_1

* Start every flop and the guard sampler cleared. The reset loop of the PFD
* otherwise costs the operating point hundreds of iterations.
.nodeset v(up_a)=0 v(dn_a)=0 v(up_g)=0 v(dn_g)=0 v(flag_a)=0 v(flag_g)=0
.nodeset v(xpfd_a.reset_n)={vdd} v(xpfd_g.reset_n)={vdd}
.nodeset v(xpump_a.guard_n)={vdd} v(xpump_g.guard_n)={vdd}

.options method=trap
.control
* Search the dead zone by bisection on a 10 ps grid from 0.18 to 0.82 ns.
* The ends are never tried, so a search that stays on one of them reports
* no edge. A cycle counts as pumped past 10 fC, a quarter of the smallest
* whole guard charge, so a pulse cut at its front still counts.
set grid_start = 0.18
set grid_step = 0.01
set search_cycles = 6
set pumped_fc = 10
let low_plus = 0
let high_plus = 64
let low_minus = 0
let high_minus = 64
let plus_on_g = 1
let level_g = 2.0
let level_a = 1.0

* skews of the fixed cycles, set before any run so that every plot sees them
let skew_fixed_g = vector(4)
let skew_fixed_a = vector(4)
let skew_fixed_g[0] = 0.1
let skew_fixed_g[1] = 0.2
let skew_fixed_g[2] = -0.2
let skew_fixed_g[3] = -0.7
let skew_fixed_a[0] = 0.3
let skew_fixed_a[1] = 1.0
let skew_fixed_a[2] = -0.3
let skew_fixed_a[3] = -1.0

* Give vmark a corner wherever a div edge can start or end, on the 10 ps
* steps that each search cycle can try and on the fixed edges. The
* behavioural edge has no breakpoints of its own, and a time step across
* its corner moves it by up to 20 ps.
let corners = vector(2*(1 + 6*132 + 16))
let n = 2
let k = 0
let spacing = 64
while k lt $search_cycles
  * Step j of the early window (1.69 to 2.34 ns into the cycle) holds the
  * start of grid point 63 - j and the end of 66 - j, and step j of the
  * late window (2.69 to 3.34 ns) the start of j - 65 and the end of j - 68.
  let j = 0
  while j lt 132
    if j lt 66
      let start_point = 63 - j
      let end_point = 66 - j
    else
      let start_point = j - 65
      let end_point = j - 68
    end
    let hit_start = (start_point gt 0) and (start_point lt 64) and (start_point - spacing/2 eq spacing*floor(start_point/spacing))
    let hit_end = (end_point gt 0) and (end_point lt 64) and (end_point - spacing/2 eq spacing*floor(end_point/spacing))
    if hit_start or hit_end
      let corners[n] = k*5n + 1.69n + j*10p + floor(j/66)*0.34n
      let n = n + 2
    end
    let j = j + 1
  end
  let spacing = spacing/2
  let k = k + 1
end
let k = 0
while k lt 4
  let edge_g = (k + 6)*5n + 2.5n + skew_fixed_g[k]*1n
  let edge_a = (k + 6)*5n + 2.5n + skew_fixed_a[k]*1n
  let first = (edge_g lt edge_a)*edge_g + (edge_g ge edge_a)*edge_a
  let second = (edge_g lt edge_a)*edge_a + (edge_g ge edge_a)*edge_g
  let corners[n] = first
  let corners[n + 2] = first + 30p
  let corners[n + 4] = second
  let corners[n + 6] = second + 30p
  let n = n + 8
  let k = k + 1
end

* fill the unused corners past the end of the run
while n lt length(corners)
  let corners[n] = 60n + n*1p
  let n = n + 2
end
alter @vmark[pwl] = corners

* pause after each search cycle and ahead of each later fixed cycle
let k = 0
while k lt 9
  if k lt $search_cycles
    let at = k*5n + 6.6n
  else
    let at = k*5n + 5.8n
  end
  stop when time = $&at
  let k = k + 1
end

echo "running search, flag and acquire cycles"
tran 35p 52.5n

let k = 0
while k lt 9
  * stop unless the run stands at this pause
  if k lt $search_cycles
    let at = k*5n + 6.6n
  else
    let at = k*5n + 5.8n
  end
  let now = time[length(time)-1]
  if abs(now - at) gt 1p
    echo "error: the run stands at $&now s instead of the pause at $&at s"
    quit 1
  end

  * bisect both sides on the charge so far
  if k lt $search_cycles
    let from = k*5n + 2.5n
    meas tran qg_search integ i(vhold_g) from=$&from to=$&at
    meas tran qa_search integ i(vhold_a) from=$&from to=$&at
    if plus_on_g
      let charge_plus = qg_search*1e15
      let charge_minus = qa_search*1e15
    else
      let charge_plus = qa_search*1e15
      let charge_minus = qg_search*1e15
    end
    let middle_plus = floor((low_plus + high_plus)/2)
    let middle_minus = floor((low_minus + high_minus)/2)
    let skew_plus = $grid_start + middle_plus*$grid_step
    let skew_minus = -($grid_start + middle_minus*$grid_step)
    echo "search cycle $&k, div late $&skew_plus ns gives $&charge_plus fC, div early $&skew_minus ns gives $&charge_minus fC"
    if charge_plus gt $pumped_fc
      let high_plus = middle_plus
    else
      let low_plus = middle_plus
    end
    if charge_minus lt -$pumped_fc
      let high_minus = middle_minus
    else
      let low_minus = middle_minus
    end
  end

  * Swap the sides between the copies every search cycle. The guard sampler
  * holds the decision of the cycle before when the lead falls inside its
  * setup window, which narrows the dead zone by 10 to 20 ps after a
  * pumped cycle.
  if k lt $search_cycles - 1
    let plus_on_g = 1 - plus_on_g
    let level_plus = 1.5 + $grid_start + floor((low_plus + high_plus)/2)*$grid_step
    let level_minus = 1.5 - ($grid_start + floor((low_minus + high_minus)/2)*$grid_step)
    if plus_on_g
      let level_g = level_plus
      let level_a = level_minus
    else
      let level_g = level_minus
      let level_a = level_plus
    end
  end

  * skews of the fixed cycles
  if k ge $search_cycles - 1
    let index = k - $search_cycles + 1
    let level_g = 1.5 + skew_fixed_g[index]
    let level_a = 1.5 + skew_fixed_a[index]
  end
  alter vedge_g dc = $&level_g
  alter vedge_a dc = $&level_a
  resume
  let k = k + 1
end
let now = time[length(time)-1]
if abs(now - 52.5n) gt 1p
  echo "error: the run ended at $&now s instead of 52.5 ns"
  quit 1
end

* charge of every cycle, from its reference edge to the next
let q_g = vector(10)
let q_a = vector(10)
let k = 0
while k lt 10
  let from = k*5n + 2.5n
  let to = from + 5n
  meas tran qg integ i(vhold_g) from=$&from to=$&to
  meas tran qa integ i(vhold_a) from=$&from to=$&to
  let q_g[$&k] = qg*1e15
  let q_a[$&k] = qa*1e15
  let k = k + 1
end
print q_g q_a

* dead zone, halfway between the last quiet skew and the first pumped one
let value = $grid_start + (low_plus + high_plus)/2*$grid_step
set dz_plus = $&value
let value = -($grid_start + (low_minus + high_minus)/2*$grid_step)
set dz_minus = $&value
let value = (low_plus gt 0) and (high_plus lt 64)
set dz_plus_found = $&value
let value = (low_minus gt 0) and (high_minus lt 64)
set dz_minus_found = $&value

* flag set by the search, cleared by fll_clear, quiet inside, set outside
meas tran flag_search find v(flag_g) at=31.55n
meas tran flag_clear find v(flag_g) at=32.4n
meas tran flag_inside find v(flag_g) at=46.6n
meas tran flag_outside find v(flag_g) at=52.5n
let value = (flag_search gt supply/2) and (flag_outside gt supply/2)
set flag_set = $&value
let value = flag_clear lt supply/2
set flag_cleared = $&value
let value = flag_inside lt supply/2
set flag_inside_clear = $&value

* static power at the operating point, before any edge
let supply_current = i(vpump_g)
let value = -supply_current[0]*supply*1e3
set pump_static_mw = $&value

* power over the two quiet guard cycles
meas tran ipfd avg i(vpfd_g) from=37.5n to=47.5n
meas tran iguard avg i(vpump_g) from=37.5n to=47.5n
let value = -ipfd*supply*1e3
set pfd_power_mw = $&value
let value = -iguard*supply*1e3
set pump_guard_mw = $&value

let value = q_g[0]
echo "q_guard_fc_p0p5 = $&value"
let value = q_a[0]
echo "q_guard_fc_m0p5 = $&value"
let value = q_g[6]
echo "q_guard_fc_p0p1 = $&value"
let value = q_g[7]
echo "q_guard_fc_p0p2 = $&value"
let value = q_g[8]
echo "q_guard_fc_m0p2 = $&value"
let value = q_g[9]
echo "q_guard_fc_m0p7 = $&value"
let value = q_a[9]
echo "q_acquire_fc_m1p0 = $&value"
let value = q_a[8]
echo "q_acquire_fc_m0p3 = $&value"
let value = q_a[6]
echo "q_acquire_fc_p0p3 = $&value"
let value = q_a[7]
echo "q_acquire_fc_p1p0 = $&value"
if $dz_plus_found
  echo "dz_plus_ns = $dz_plus"
else
  echo "no dead-zone edge for div late between 0.19 and 0.81 ns"
end
if $dz_minus_found
  echo "dz_minus_ns = $dz_minus"
else
  echo "no dead-zone edge for div early between -0.81 and -0.19 ns"
end
echo "flag_set = $flag_set"
echo "flag_cleared = $flag_cleared"
echo "flag_inside_clear = $flag_inside_clear"
echo "pfd_power_mw = $pfd_power_mw"
echo "pump_guard_mw = $pump_guard_mw"
echo "pump_static_mw = $pump_static_mw"
.endc
.end
