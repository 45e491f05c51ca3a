Helper loop testbench: pfd into fll_pump

* per-run settings
.param skew_a=0 period_a=5n dz_a=0 en_a=1
.param skew_g=0 period_g=5n
.param clear_end=1n clear_again=8n
.csparam supply={vdd}

* supplies, one per block for power
vpfd_a vdd_pfd_a 0 {vdd}
vpfd_g vdd_pfd_g 0 {vdd}
vpump_a vdd_pump_a 0 {vdd}
vpump_g vdd_pump_g 0 {vdd}
vss vss 0 0

* reference and divider edges from 50 ohm
vref ref_src 0 pulse(0 {vdd} 2.5n 30p 30p {2.5n-30p} 5n)
rref ref_src pfd_ref 50
vdiv_a div_src_a 0 pulse(0 {vdd} {2.5n+skew_a} 30p 30p {2.5n-30p} {period_a})
rdiv_a div_src_a div_a 50
vdiv_g div_src_g 0 pulse(0 {vdd} {2.5n+skew_g} 30p 30p {2.5n-30p} {period_g})
rdiv_g div_src_g div_g 50

* mode inputs
ven_a fll_en_a 0 {en_a*vdd}
ven_g fll_en_g 0 {vdd}
vdz_a dz_en_a 0 {dz_a*vdd}
vdz_g dz_en_g 0 {vdd}
vclear fll_clear 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+50p} 0 {clear_again} 0 {clear_again+50p} {vdd})

* acquire or sweep (a) and guard (g)
xpfd_a pfd_ref div_a up_a dn_a vdd_pfd_a vss pfd
xpump_a up_a dn_a fll_en_a dz_en_a fll_clear ibias_a vtune_a flag_a vdd_pump_a vss fll_pump
xpfd_g pfd_ref div_g up_g dn_g vdd_pfd_g vss pfd
xpump_g up_g dn_g fll_en_g dz_en_g fll_clear ibias_g vtune_g flag_g vdd_pump_g vss fll_pump

* bias currents, held vtune, flag loads
iba vdd_pump_a ibias_a 10u
ibg vdd_pump_g ibias_g 10u
vhold_a vtune_a 0 0.6
vhold_g vtune_g 0 0.6
xflag_load_a flag_load_a flag_a vdd_pump_a vss sg13g2_inv_1
xflag_load_g flag_load_g flag_g vdd_pump_g vss sg13g2_inv_1

* Start every flop cleared. The reset loop of the PFD otherwise costs the
* operating point hundreds of iterations.
.nodeset v(up_a)=0 v(dn_a)=0 v(up_g)=0 v(dn_g)=0 v(flag_a)=0 v(flag_g)=0
.nodeset v(xpfd_a.reset_n)={vdd} v(xpfd_g.reset_n)={vdd}
.nodeset v(xpump_a.late_up)=0 v(xpump_a.late_dn)=0 v(xpump_g.late_up)=0 v(xpump_g.late_dn)=0

.options method=trap
.tran 20p 10n
.control
set labels = ( m1p0 m0p6 m0p3 m0p1 p0p1 p0p3 p0p6 p1p0 )
set skews = ( -1.0 -0.6 -0.3 -0.1 0.1 0.3 0.6 1.0 )
set flag_set = 1
set flag_inside_clear = 1
set flag_cleared = 1

* step the skew 25 ps a cycle through each dead-zone edge
alterparam dz_a = 1
alterparam skew_a = -0.25n
alterparam period_a = 4.975n
alterparam skew_g = 0.25n
alterparam period_g = 5.025n
alterparam clear_again = 1u
alterparam clear_end = 3n
reset
echo "running dead-zone sweep"
tran 20p 88n
meas tran t_plus when i(vhold_g)=20u rise=1
meas tran t_minus when i(vhold_a)=-20u fall=1
let dz_plus_ns = 0.25 + (floor((t_plus - 2n)/5n) - 0.5)*0.025
let dz_minus_ns = -(0.25 + (floor((t_minus - 2n)/5n) - 0.5)*0.025)
set dz_plus = $&dz_plus_ns
set dz_minus = $&dz_minus_ns
let edge = max(dz_plus_ns, -dz_minus_ns) + 0.05
set beyond = $&edge
let edge = min(dz_plus_ns, -dz_minus_ns) - 0.05
set inside = $&edge

* back to fixed skews
alterparam dz_a = 0
alterparam period_a = 5n
alterparam period_g = 5n
alterparam clear_end = 1n
alterparam clear_again = 8n

* charge of the first cycle at each skew
let i = 1
foreach label $labels
  set skew = $skews[$&i]
  echo "running skew $skew ns"
  alterparam skew_a = $skew*1e-9
  alterparam skew_g = $skew*1e-9
  reset
  run
  meas tran qa integ i(vhold_a) from=0.5n to=7n
  meas tran qg integ i(vhold_g) from=0.5n to=7n
  meas tran flag_on find v(flag_g) at=7.5n
  meas tran flag_off find v(flag_g) at=9.8n
  let q_acquire = qa*1e15
  let q_guard = qg*1e15
  let flagged = flag_on gt supply/2
  let still_set = flag_off gt supply/2
  echo "q_acquire_fc_$label = $&q_acquire"
  echo "q_guard_fc_$label = $&q_guard"
  echo "flag_$label = $&flagged"
  if abs($skew) gt $beyond
    if flagged eq 0
      set flag_set = 0
    end
  end
  if abs($skew) lt $inside
    if flagged eq 1
      set flag_inside_clear = 0
    end
  end
  if still_set eq 1
    set flag_cleared = 0
  end
  if $skew eq 0.1
    meas tran ipfd avg i(vpfd_g) from=1.5n to=6.5n
    meas tran iguard avg i(vpump_g) from=1.5n to=6.5n
    let power = -ipfd*supply*1e3
    set pfd_power_mw = $&power
    let power = -iguard*supply*1e3
    set pump_guard_mw = $&power
  end
  let i = i + 1
end

* leakage and static current with the pump off
alterparam en_a = 0
alterparam skew_a = 0.6n
alterparam skew_g = 0.6n
reset
echo "running pump off"
run
meas tran leak avg i(vhold_a) from=0.5n to=7.5n
meas tran istatic avg i(vpump_a) from=0.5n to=2.4n
let value = leak*1e9
set leak_off_na = $&value
let value = -istatic*supply*1e3
set pump_static_mw = $&value

echo "dz_plus_ns = $dz_plus"
echo "dz_minus_ns = $dz_minus"
echo "flag_set = $flag_set"
echo "flag_inside_clear = $flag_inside_clear"
echo "flag_cleared = $flag_cleared"
echo "leak_off_na = $leak_off_na"
echo "pfd_power_mw = $pfd_power_mw"
echo "pump_guard_mw = $pump_guard_mw"
echo "pump_static_mw = $pump_static_mw"
.endc
.end
