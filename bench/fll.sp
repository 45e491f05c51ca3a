Helper loop testbench: pfd into fll_pump

* Two copies run side by side on one reference. Copy g is in guard mode
* throughout and copy a starts in guard and turns to acquire at 45.8 ns.
* Skew is the div edge less the pfd_ref edge, one value per 5 ns cycle:
*   cycles 0 to 8    g +0.34 to +0.50 ns, a -0.34 to -0.50 ns, 20 ps steps
*   cycles 9 to 12   g +0.1, +0.2, -0.2, -0.7 ns after fll_clear
*                    a -1.0, -0.3, +0.3, +1.0 ns in acquire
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
vdiv_g div_src_g 0 pwl(0 0
+ 2.840n 0 2.870n {vdd} 5.340n {vdd} 5.370n 0
+ 7.860n 0 7.890n {vdd} 10.360n {vdd} 10.390n 0
+ 12.880n 0 12.910n {vdd} 15.380n {vdd} 15.410n 0
+ 17.900n 0 17.930n {vdd} 20.400n {vdd} 20.430n 0
+ 22.920n 0 22.950n {vdd} 25.420n {vdd} 25.450n 0
+ 27.940n 0 27.970n {vdd} 30.440n {vdd} 30.470n 0
+ 32.960n 0 32.990n {vdd} 35.460n {vdd} 35.490n 0
+ 37.980n 0 38.010n {vdd} 40.480n {vdd} 40.510n 0
+ 43.000n 0 43.030n {vdd} 45.500n {vdd} 45.530n 0
+ 47.600n 0 47.630n {vdd} 50.100n {vdd} 50.130n 0
+ 52.700n 0 52.730n {vdd} 55.200n {vdd} 55.230n 0
+ 57.300n 0 57.330n {vdd} 59.800n {vdd} 59.830n 0
+ 61.800n 0 61.830n {vdd} 64.300n {vdd} 64.330n 0)
rdiv_g div_src_g div_g 50
vdiv_a div_src_a 0 pwl(0 0
+ 2.160n 0 2.190n {vdd} 4.660n {vdd} 4.690n 0
+ 7.140n 0 7.170n {vdd} 9.640n {vdd} 9.670n 0
+ 12.120n 0 12.150n {vdd} 14.620n {vdd} 14.650n 0
+ 17.100n 0 17.130n {vdd} 19.600n {vdd} 19.630n 0
+ 22.080n 0 22.110n {vdd} 24.580n {vdd} 24.610n 0
+ 27.060n 0 27.090n {vdd} 29.560n {vdd} 29.590n 0
+ 32.040n 0 32.070n {vdd} 34.540n {vdd} 34.570n 0
+ 37.020n 0 37.050n {vdd} 39.520n {vdd} 39.550n 0
+ 42.000n 0 42.030n {vdd} 44.500n {vdd} 44.530n 0
+ 46.500n 0 46.530n {vdd} 49.000n {vdd} 49.030n 0
+ 52.200n 0 52.230n {vdd} 54.700n {vdd} 54.730n 0
+ 57.800n 0 57.830n {vdd} 60.300n {vdd} 60.330n 0
+ 63.500n 0 63.530n {vdd} 66.000n {vdd} 66.030n 0)
rdiv_a div_src_a div_a 50

* mode inputs, fll_clear held over the first cycle and pulsed after the sweep
vfll_en fll_en 0 {vdd}
vdz_g dz_en_g 0 {vdd}
vdz_a dz_en_a 0 pwl(0 {vdd} 45.8n {vdd} 45.85n 0)
vclear fll_clear 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 45.8n 0 45.85n {vdd} 46.3n {vdd} 46.35n 0)

* acquire or sweep (a) and guard (g)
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

* Start every flop cleared. The reset loop of the PFD otherwise costs the
* operating point hundreds of iterations.
.nodeset v(up_a)=0 v(dn_a)=0 v(up_g)=0 v(dn_g)=0 v(flag_a)=0 v(flag_g)=0
.nodeset v(xpfd_a.reset_n)={vdd} v(xpfd_g.reset_n)={vdd}
.nodeset v(xpump_a.late_up)=0 v(xpump_a.late_dn)=0 v(xpump_g.late_up)=0 v(xpump_g.late_dn)=0

.options method=trap
.control
set sweep_start = 0.34
set sweep_step = 0.02
set sweep_cycles = 9

* static power before any edge
op
let value = -i(vpump_g)*supply*1e3
set pump_static_mw = $&value

echo "running sweep, flag and acquire cycles"
tran 50p 67.5n

* charge of every cycle, from its reference edge to the next
let q_g = vector(13)
let q_a = vector(13)
let k = 0
while k lt 13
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
set dz_plus = 0
set dz_minus = 0
let k = 1
while k lt $sweep_cycles
  let skew = $sweep_start + (k - 0.5)*$sweep_step
  if q_g[k] gt 20
    if q_g[k-1] lt 5
      set dz_plus = $&skew
    end
  end
  if q_a[k] lt -20
    if q_a[k-1] gt -5
      let skew = -skew
      set dz_minus = $&skew
    end
  end
  let k = k + 1
end

* flag set by the sweep, cleared by fll_clear, quiet inside, set outside
meas tran flag_sweep find v(flag_g) at=45.7n
meas tran flag_clear find v(flag_g) at=47n
meas tran flag_inside find v(flag_g) at=61.5n
meas tran flag_outside find v(flag_g) at=67.5n
let value = (flag_sweep gt supply/2) and (flag_outside gt supply/2)
set flag_set = $&value
let value = flag_clear lt supply/2
set flag_cleared = $&value
let value = flag_inside lt supply/2
set flag_inside_clear = $&value

* power over the two quiet guard cycles
meas tran ipfd avg i(vpfd_g) from=52.5n to=62.5n
meas tran iguard avg i(vpump_g) from=52.5n to=62.5n
let value = -ipfd*supply*1e3
set pfd_power_mw = $&value
let value = -iguard*supply*1e3
set pump_guard_mw = $&value

let value = q_g[9]
echo "q_guard_fc_p0p1 = $&value"
let value = q_g[10]
echo "q_guard_fc_p0p2 = $&value"
let value = q_g[11]
echo "q_guard_fc_m0p2 = $&value"
let value = q_g[12]
echo "q_guard_fc_m0p7 = $&value"
let value = q_a[9]
echo "q_acquire_fc_m1p0 = $&value"
let value = q_a[10]
echo "q_acquire_fc_m0p3 = $&value"
let value = q_a[11]
echo "q_acquire_fc_p0p3 = $&value"
let value = q_a[12]
echo "q_acquire_fc_p1p0 = $&value"
if $dz_plus eq 0
  echo "no dead-zone edge for div late within the sweep"
else
  echo "dz_plus_ns = $dz_plus"
end
if $dz_minus eq 0
  echo "no dead-zone edge for div early within the sweep"
else
  echo "dz_minus_ns = $dz_minus"
end
echo "flag_set = $flag_set"
echo "flag_cleared = $flag_cleared"
echo "flag_inside_clear = $flag_inside_clear"
echo "pfd_power_mw = $pfd_power_mw"
echo "pump_guard_mw = $pump_guard_mw"
echo "pump_static_mw = $pump_static_mw"
.endc
.end
