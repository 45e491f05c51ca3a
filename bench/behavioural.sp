* Behavioural loop blocks
* Bench-only stand-ins with the ports of the IP blocks. They close the loop
* before each block is swapped for its transistors, and never enter ip/.

* oscillator: phase integrator and differential sine
.subckt vco_model tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias vdd vss
+ params: f0=6e9 kvco=100e6 v0=0.6 amp=0.7
bfreq vss phase i = 6.283185307179586*({f0}+{kvco}*(v(vtune)-{v0}))
cphase phase vss 1
bp tank_p vss v = v(vdd) + {amp/2}*sin(v(phase))
bn tank_n vss v = v(vdd) - {amp/2}*sin(v(phase))
.ends vco_model

* detector: sample-and-hold and pulsed transconductor
.subckt sspd_model tank_p tank_n sample pulse trim3 trim2 trim1 trim0 ss_en ibias vtune vdd vss
+ params: gm=4.5u
ssp tank_p held_p sample vss track
ssn tank_n held_n sample vss track
chp held_p vss 50f
chn held_n vss 50f
bpump vtune vss i = {gm}*(v(held_p)-v(held_n))*(v(pulse) > 0.6 ? 1 : 0)*(v(ss_en) > 0.6 ? 1 : 0)
.model track sw vt=0.6 vh=0.05 ron=50 roff=1e12
.ends sspd_model

* reference buffer: ideal comparator and fixed delays
.subckt ref_buffer_model ref sample pulse pfd_ref vdd vss params: delay=30p div_delay=0.5n
bcmp sq vss v = v(ref) > 0 ? v(vdd) : 0
rsq sq sqd 1k
csq sqd vss 10f
bsample sample vss v = v(sqd) > 0.6 ? v(vdd) : 0
bpulse pulse vss v = (v(late) < 0.6 && v(early) < 0.6) ? v(vdd) : 0
bref pfd_ref vss v = v(dref) < 0.6 ? v(vdd) : 0
tlate sqd vss late vss z0=50 td=0.3n
rlate late vss 50
tearly sqd vss early vss z0=50 td=4.7n
rearly early vss 50
tref sqd vss dref vss z0=50 td={div_delay}
rdref dref vss 50
.ends ref_buffer_model
