* Tank prescaler, TSPC divide-by-2

.subckt prescaler tank_p tank_n div2 vdd vss

* nmos clock bias
xrbn vdd vbn vss rppd w=0.5u l=20u $ 10 kohm, about 27 uA into the replica
xmbn vbn vbn vss vss sg13_lv_nmos w=0.15u l=0.3u $ narrow diode sits near 0.92 V and drops at ff, where the TSPC would run free
xcbn vbn vss cap_cmim w=8u l=8u $ 96 fF holds vbn against the clock current through the bias resistors

* pmos clock bias
xrbp1 vdd vbp vss rppd w=0.5u l=58u $ 30 kohm, with xrbp2 sets vbp to 0.275 vdd
xrbp2 vbp vss vss rppd w=0.5u l=22u $ 11 kohm
xcbp vbp vss cap_cmim w=8u l=8u $ same as xcbn

* couple tank_p to the clock gates
xccn tank_p clkn cap_cmim w=10u l=10u $ 150 fF, ten times the gates, so 0.93 of the tank swing reaches them
xccp tank_p clkp cap_cmim w=10u l=10u $ same as xccn
xrcn clkn vbn vss rppd w=0.5u l=57u $ 30 kohm, corner 36 MHz, far below the tank
xrcp clkp vbp vss rppd w=0.5u l=57u $ same as xrcn

* load tank_n like tank_p
xcdn tank_n dummy_n cap_cmim w=10u l=10u $ same as xccn
xcdp tank_n dummy_p cap_cmim w=10u l=10u $ same as xccp
xrdn dummy_n vbn vss rppd w=0.5u l=57u $ same as xrcn
xrdp dummy_p vbp vss rppd w=0.5u l=57u $ same as xrcp
xmdn vss dummy_n vss vss sg13_lv_nmos w=3.89u l=0.13u $ gate area of xm18 and xm21
xmdp vdd dummy_p vdd vdd sg13_lv_pmos w=3.79u l=0.13u $ gate area of xm14 and xm16

* TSPC toggle, input stage
* The clock gates never turn fully off, so at DC the three stages form a ring. The
* initial condition gives the transient a defined start, because the DC point is metastable.
xm13 first_top state vdd vdd sg13_lv_pmos w=1.66u l=0.13u $ series pair charges first within the clock low half
xm14 first clkp first_top vdd sg13_lv_pmos w=1.66u l=0.13u $ same as xm13
xm15 first state vss vss sg13_lv_nmos w=0.24u l=0.13u $ weak, so first falls only after second has evaluated

* TSPC toggle, clocked stages
xm16 second clkp vdd vdd sg13_lv_pmos w=2.13u l=0.13u $ precharge, loses to xm17 and xm18 in the clock high half
xm17 second first second_mid vss sg13_lv_nmos w=1.55u l=0.13u $ evaluates in the clock high half
xm18 second_mid clkn vss vss sg13_lv_nmos w=2.12u l=0.13u $ clock foot, gate swings above vdd
xm19 state second vdd vdd sg13_lv_pmos w=2.6u l=0.13u $ pulls state up once second falls
xm20 state second state_mid vss sg13_lv_nmos w=1u l=0.13u $ pull-down has the next clock high half
xm21 state_mid clkn vss vss sg13_lv_nmos w=1.77u l=0.13u $ clock foot, as xm18
.ic v(state)=0

* buffer div2, three stages from a light load on state
xm22 tap state vss vss sg13_lv_nmos w=0.8u l=0.13u $ small, state is the ring node
xm23 tap state vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ 2x nmos for equal edges
xm24 tap2 tap vss vss sg13_lv_nmos w=1.6u l=0.13u $ fanout two
xm25 tap2 tap vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ 2x nmos
xm26 div2 tap2 vss vss sg13_lv_nmos w=3.2u l=0.13u $ drives the 3 GHz clock of divider15, about 30 fF
xm27 div2 tap2 vdd vdd sg13_lv_pmos w=6.4u l=0.13u $ 2x nmos

* wire estimate
c1 clkn vss 1f
c2 clkp vss 1f
c3 dummy_n vss 1f
c4 dummy_p vss 1f
c5 state vss 1f
c6 div2 vss 3f

.ends prescaler
