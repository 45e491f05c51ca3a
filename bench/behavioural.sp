* Behavioural loop blocks
* Bench-only stand-ins for the oscillator and the dividers, fitted to a
* corner's characterisation by the loop bench. They never enter ip/.

* Oscillator: its excess phase over f0 integrates on a 1 nF capacitor, and
* its frequency is a cubic in vtune about v0. The tank is a differential
* sine about vdd behind rs, and the current that the varactor buffer draws
* from vtune is a quadratic in vtune about v0 (positive into vtune). A run
* that continues another from its saved state sets t0 to its start time.
.subckt vco_fitted tank_p tank_n vtune phase vdd vss
+ params: f0=6e9 v0=0.6 k0=0 k1=0 k2=0 k3=0 amp=0.7 rs=25 i0=0 i1=0 i2=0 t0=0
* Keep the phase integrator's current small and off vss. A 1 F capacitor on
* vss put about 10 MA through the supply source, and the rounding in its sum
* took Newton from 3 to 7 iterations a step.
bfreq 0 phase i = 6.283185307179586e-9*({k0} + {k1}*(v(vtune)-{v0}) + {k2}*(v(vtune)-{v0})^2
+ + {k3}*(v(vtune)-{v0})^3)
cphase phase 0 1n
bp p_source vss v = v(vdd) + {amp/2}*sin(6.283185307179586*{f0}*(time + {t0}) + v(phase))
bn n_source vss v = v(vdd) - {amp/2}*sin(6.283185307179586*{f0}*(time + {t0}) + v(phase))
rp p_source tank_p {rs}
rn n_source tank_n {rs}
bbuffer vss vtune i = {i0} + {i1}*(v(vtune)-{v0}) + {i2}*(v(vtune)-{v0})^2
.ends vco_fitted

* Divide-by-30: high for the first `high` of each 30 tank periods, counted
* from tank crossing `count`, and `delay` after the crossing. The edges are
* shaped by an RC of 15 ps.
.subckt divider_fitted phase div vdd vss params: f0=6e9 delay=0.45n count=0 high=12 t0=0
bcount raw vss v = v(vdd) * ((({f0}*(time + {t0} - {delay}) + v(phase)/6.283185307179586 - {count})/30
+ - floor(({f0}*(time + {t0} - {delay}) + v(phase)/6.283185307179586 - {count})/30)) < {high}/30 ? 1 : 0)
rshape raw div 1k
cshape div vss 15f
.ends divider_fitted

* Step guide: four phases of a sine at f, each on its own 1 pF, switched
* on over a window once a cycle. ngspice takes its time step from the
* truncation error, so the window runs at about 3.1 ps at 40 GHz and
* 4.2 ps at 30 GHz while the rest of the cycle runs at the deck's larger
* limit. With one phase alone the truncation error swung with the sine,
* and ngspice rejected nearly a third of its steps.
.subckt step_guide params: first=3.6n lead=0.6n after=0.1n ramp=0.15n period=5n f=40g t0=0
.param open = {first - lead - ramp}
.param width = {lead + after + 2*ramp}
.func place() {time + t0 - open - period*floor((time + t0 - open)/period)}
.func window(u) {u < ramp ? 0.5*(1 - cos(3.141592653589793*u/ramp)) : (u < width - ramp ? 1 :
+ (u < width ? 0.5*(1 + cos(3.141592653589793*(u - width + ramp)/ramp)) : 0))}
bguide0 guide0 0 v = window(place())*sin(6.283185307179586*{f}*time)
bguide1 guide1 0 v = window(place())*sin(6.283185307179586*{f}*time + 0.785398)
bguide2 guide2 0 v = window(place())*sin(6.283185307179586*{f}*time + 1.570796)
bguide3 guide3 0 v = window(place())*sin(6.283185307179586*{f}*time + 2.356194)
cguide0 guide0 0 1p
cguide1 guide1 0 1p
cguide2 guide2 0 1p
cguide3 guide3 0 1p
.ends step_guide
