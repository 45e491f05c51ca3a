* Lorset switched-tail oscillator

* One bank bit: differential cap, switch, cap
.subckt vco_bank_bit tank_p tank_n b vbank vdd vss wc=3.74u lc=3.74u ws=18u ng=2 lp=0.5u
xca tank_p na cap_cmim w={wc} l={lc} $ 20 fF per unit, about 20 MHz a step
xcb tank_n nb cap_cmim w={wc} l={lc} $ same as xca
xsw na b nb vss sg13_lv_nmos w={ws} l=0.13u ng={ng} $ 18 um per unit, unit Q about 70
xpd na b vss vss sg13_lv_nmos w=0.5u l=0.13u $ DC only, the switch carries nb
* Pull an open unit up to vbank with NMOS devices, which stay strong while the node starts below 0 V
xpua vbank bb na vss sg13_lv_nmos w=0.3u l={lp} $ tens of kohm at rest, so the open unit adds about 1% to the tank loss
xpub vbank bb nb vss sg13_lv_nmos w=0.3u l={lp} $ same as xpua
xbip bb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives two small gates
xbin bb b vss vss sg13_lv_nmos w=0.3u l=0.13u $ same as xbip
cwa na vss 2f $ wire estimate
cwb nb vss 2f $ wire estimate
.ends vco_bank_bit

.subckt vco tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias vdd vss

* Cross-coupled pair
xm1 tank_p tank_n vs vss sg13_lv_nmos w=96u l=0.13u ng=24 $ steers 8 mA tail pulses with 0.75 V differential swing
xm2 tank_n tank_p vs vss sg13_lv_nmos w=96u l=0.13u ng=24 $ same as xm1

* Switched tail, gates AC-coupled to the tank
xt1 vs gt1 vsw vss sg13_lv_nmos w=384u l=0.13u ng=96 $ 8 mA peak at 0.25 V overdrive, so each pulse stays narrow
xt2 vs gt2 vsw vss sg13_lv_nmos w=384u l=0.13u ng=96 $ same as xt1
xct1 tank_p gt1 cap_cmim w=60u l=60u $ 5.4 pF, five times the conducting gate, so the gate follows the tank
xct2 tank_n gt2 cap_cmim w=60u l=60u $ same as xct1
xrt1 gt1 vgt vss rppd w=0.5u l=152u $ 80 kohm, 0.5% of the tank loss
xrt2 gt2 vgt vss rppd w=0.5u l=152u $ same as xrt1
* Hold vsw on a large capacitor, so the tail devices shape the current and the sink sets only its average
xcsw vsw vss cap_cmim w=58u l=58u $ 5 pF, 70 mV ripple at 12 GHz
* Bleed vsw in the constant mode, because a floating vsw creeps and moves the frequency
xbl vsw ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 20 uA settles vsw within 10 ns

* Constant tail, a cascode on the sink
xt3 vs vcg vcon vss sg13_lv_nmos w=200u l=0.3u ng=50 $ 4 mA at 0.3 V overdrive
* Hold xt3 off in the switched mode, because with vcon floating it would still conduct from vs
xpcg vcg en_sw vcas vdd sg13_lv_pmos w=1u l=0.13u $ passes vcas in the constant mode
xncg vcg en_sw vss vss sg13_lv_nmos w=1u l=0.13u $ grounds the gate in the switched mode

* Tail current sink and its enables
xsink vsink vmir vss vss sg13_lv_nmos w=300u l=0.13u ng=75 $ 200 times xsd, 0.15 V saturation at 4 mA
xsd vmir vmir vss vss sg13_lv_nmos w=1.5u l=0.13u $ mirror input, 20 uA
xensw vsw en_sw vsink vss sg13_lv_nmos w=200u l=0.13u ng=50 $ 3 ohm, 12 mV drop
xencon vcon en_con vsink vss sg13_lv_nmos w=200u l=0.13u ng=50 $ same as xensw

* Mode selection
* Turn each enable on fast and off slowly, so both tails share the sink while the mode changes
xinp mode_bar tail_mode vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives four small gates
xinn mode_bar tail_mode vss vss sg13_lv_nmos w=0.5u l=0.13u $ same as xinp
xesp en_sw tail_mode vdd vdd sg13_lv_pmos w=2u l=0.13u $ turns xensw on within 1 ns
xesn en_sw tail_mode vss vss sg13_lv_nmos w=0.3u l=1u $ turns xensw off over about 8 ns
xecp en_con mode_bar vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xesp
xecn en_con mode_bar vss vss sg13_lv_nmos w=0.3u l=1u $ as xesn

* Bias from ibias
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u $ takes the 10 uA bias, reference of every mirror
xnp pb ibias vss vss sg13_lv_nmos w=4u l=1u $ 10 uA into the PMOS reference
xpb pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ PMOS reference diode
xpc vcas pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ 10 uA into the cascode chain
xrc vcas nc vss rppd w=0.5u l=58u $ 30 kohm lifts vcas 0.3 V over the diode
xnc nc nc vss vss sg13_lv_nmos w=1u l=0.13u $ tracks the threshold of the short tail devices
xccas vcas vss cap_cmim w=26u l=26u $ 1 pF
xpg ng2 pb vdd vdd sg13_lv_pmos w=4u l=1u $ 5 uA into the two-diode stack
xng2 ng2 ng2 ng3 vss sg13_lv_nmos w=1u l=0.13u $ upper diode, two thresholds in all
xng3 ng3 ng3 vss vss sg13_lv_nmos w=1u l=0.13u $ lower diode
xfg vdd ng2 vgt vss sg13_lv_nmos w=8u l=0.13u ng=2 $ follower, one threshold below ng2
xkg vgt ibias vss vss sg13_lv_nmos w=2u l=1u $ 5 uA
xcgt vgt vss cap_cmim w=18u l=18u $ 0.5 pF
* Drive vbank from a follower, because an opening bit draws about 1 pC from it
xfb vdd ng2 vbank vss sg13_lv_nmos w=16u l=0.13u ng=4 $ weak inversion at rest, vbank one small threshold below ng2
xkb vbank ibias vss vss sg13_lv_nmos w=2u l=1u $ 5 uA
xcbk vbank vss cap_cmim w=26u l=26u $ 1 pF
* Filter the varactor gate bias heavily, because it moves the frequency directly
xrf ng2 vg vss rppd w=0.4u l=770u $ 500 kohm
xcf vg vss cap_cmim w=52u l=52u $ 4 pF, corner 80 kHz
* Let vg follow 1/7 of vdd, which cancels most of the supply pushing of the pair's drain junctions on the tank
xrx vdd vg vss rppd w=0.4u l=4615u $ 3 Mohm against xrf

* Varactor, AC-coupled, both sides biased from vss-referred nodes
xcvp tank_p vgp cap_cmim w=28u l=28u $ 1.2 pF, eight times the varactor
xcvn tank_n vgn cap_cmim w=28u l=28u $ same as xcvp
xrgp vgp vg vss rppd w=0.5u l=19u $ 10 kohm, 1% of the tank loss and 13 nV/rtHz
xrgn vgn vg vss rppd w=0.5u l=19u $ same as xrgp
xv1 vvar vgp vvar vss sg13_lv_nmos w=1u l=0.15u ng=1 m=45 rfmode=1 $ short channel for Q above 30, 45 devices for the band span
xv2 vvar vgn vvar vss sg13_lv_nmos w=1u l=0.15u ng=1 m=45 rfmode=1 $ same as xv1

* Varactor buffer, unity gain from vtune
xba bd vtune btail vss sg13_lv_nmos w=32u l=0.75u ng=8 $ 24 um2 for low flicker, under 10 pA into vtune at the corners and 31 pA at ff and 125 C
xbb vvar vvar btail vss sg13_lv_nmos w=32u l=0.75u ng=8 $ matches xba
xbpa bd bd vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ weak inversion, so vtune can reach 0.9 V
xbpb vvar bd vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ same as xbpa
xbt btail ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 $ 40 uA, 80 MHz into xcvar and 10 nV/rtHz
xcvar vvar vss cap_cmim w=26u l=26u $ 1 pF holds vvar at 12 GHz

* Capacitor bank, binary weights
xb0 tank_p tank_n band0 vbank vdd vss vco_bank_bit wc=3.61u lc=3.74u ws=18u ng=2 lp=1u $ 1 unit
xb1 tank_p tank_n band1 vbank vdd vss vco_bank_bit wc=3.61u lc=7.48u ws=36u ng=4 lp=1u $ 2 units, switch scaled with the weight
xb2 tank_p tank_n band2 vbank vdd vss vco_bank_bit wc=7.22u lc=7.48u ws=72u ng=8 lp=0.5u $ 4 units
xb3 tank_p tank_n band3 vbank vdd vss vco_bank_bit wc=7.22u lc=14.97u ws=144u ng=16 lp=0.3u $ 8 units, pull-up scaled for a 10 ns settle
xb4 tank_p tank_n band4 vbank vdd vss vco_bank_bit wc=14.45u lc=14.97u ws=288u ng=32 lp=0.2u $ 16 units

* Fixed tank capacitance, single-ended to lower the common-mode impedance at 12 GHz
xcfp tank_p vss cap_cmim w=21.7u l=21.7u $ puts 6.0 GHz inside band 16 at tt with the reading blocks on the tank
xcfn tank_n vss cap_cmim w=21.7u l=21.7u $ same as xcfp

* Peak detector and replica
xcd1 tank_p gd1 cap_cmim w=10u l=10u $ 150 fF, ten times the detector gate
xcd2 tank_n gd2 cap_cmim w=10u l=10u $ same as xcd1
xrd1 gd1 vamp vss rppd w=0.4u l=19.25u $ 12.5 kohm, low noise at the gate for 1% of the tank loss
xrd2 gd2 vamp vss rppd w=0.4u l=19.25u $ same as xrd1
xmd1 vdd gd1 vpk vss sg13_lv_nmos w=1u l=0.5u m=2 $ weak inversion at the peak
xmd2 vdd gd2 vpk vss sg13_lv_nmos w=1u l=0.5u m=2 $ same as xmd1
xcpk vpk vss cap_cmim w=8.2u l=8.2u $ 100 fF, 4 mV ripple
xmk1 vpk ibias vss vss sg13_lv_nmos w=2u l=1u $ 5 uA
* Run the replica at 1.6 times the detector's current density, which cancels the peak offset over temperature
xmr vdd vdd vrep vss sg13_lv_nmos w=1u l=0.5u m=4 $ four units of the detector device, for a quarter of the replica noise power
xmk2 vrep ibias vss vss sg13_lv_nmos w=1.6u l=1u m=4 $ 16 uA, so the replica keeps its density
xcr vrep vss cap_cmim w=8.2u l=8.2u $ matches xcpk
xcamp vamp vss cap_cmim w=12u l=12u $ 200 fF filters the reference at the detector

* Integrator, vctl rises with the amplitude
* Degenerate the input pair, so the loop gain rests on resistor ratios rather than on the slope factor
xoa oa vpk osa vss sg13_lv_nmos w=4u l=2u $ long, small offset
xob vctl vrep osb vss sg13_lv_nmos w=4u l=2u $ matches xoa
xroa osa oma vss rppd w=0.5u l=9.6u $ 5 kohm
xroa2 oma otail vss rppd w=0.5u l=9.6u $ 5 kohm, shorted in the constant mode
xrob osb omb vss rppd w=0.5u l=9.6u $ same as xroa
xrob2 omb otail vss rppd w=0.5u l=9.6u $ same as xroa2
* Double the gain in the constant mode, where the amplitude moves half as much per milliampere
xsoa oma tail_mode otail vss sg13_lv_nmos w=2u l=0.13u $ 1 kohm on
xsob omb tail_mode otail vss sg13_lv_nmos w=2u l=0.13u $ same as xsoa
xopa oa oa vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ mirror load
xopb vctl oa vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ same as xopa
xot otail ibias vss vss sg13_lv_nmos w=12u l=1u ng=4 $ 30 uA, slews vctl at 0.2 V/ns out of its rest level
* Put a zero in the integrator, because without it the loop rings at ff and crawls at ss
xcint vcz vss cap_cmim w=9.5u l=9.5u $ 0.135 pF
xrz vctl vcz vss rppd w=0.5u l=38.5u $ 20 kohm, zero near 60 MHz, settles every corner within 50 ns

* Sink reference current with a ceiling
* Start from the ceiling, because at zero swing vctl rests low and xsteal is off
xpf vmir pb vdd vdd sg13_lv_pmos w=21u l=1u ng=6 $ copies ibias, 31 uA at tt and a 6.1 mA ceiling in the switched mode
xpf2 pfc pb vdd vdd sg13_lv_pmos w=1.6u l=1u $ 2 uA more in the constant mode
xpfs vmir mode_bar pfc vdd sg13_lv_pmos w=2u l=0.13u $ enables xpf2
xsteal vmir vctl sts vss sg13_lv_nmos w=3u l=0.13u $ takes part of the ceiling away as vctl rises
xrst sts vss vss rppd w=0.5u l=26.9u $ 14 kohm sets the slope; the steal stops near 33 uA, where its source meets vmir, short of the 37 uA that ff needs at 1.26 V and 125 C

* Wire estimates
cw1 tank_p vss 10f $ wire estimate
cw2 tank_n vss 10f $ wire estimate
cw3 vs vss 5f $ wire estimate
cw4 vsw vss 5f $ wire estimate
cw5 gt1 vss 3f $ wire estimate
cw6 gt2 vss 3f $ wire estimate
cw7 vcon vss 5f $ wire estimate
cw8 vsink vss 5f $ wire estimate
cw9 vvar vss 5f $ wire estimate
cw10 vmir vss 3f $ wire estimate
cw11 vctl vss 3f $ wire estimate
.ends vco
