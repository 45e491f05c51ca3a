* Reference buffer

.subckt ref_buffer ref sample pulse pfd_ref vdd vss

* self-biased input
xcin ref in cap_cmim w=12u l=12u $ 216 fF, small drop against the inverter gate
xrfb in first vss rppd w=0.5u l=192u $ 100 kohm bias feedback, far below 200 MHz
xmin1 first in vss vss sg13_lv_nmos w=2u l=0.13u $ gain for a 0.4 V sine
xmip1 first in vdd vdd sg13_lv_pmos w=4u l=0.13u $ balanced with the NMOS
cwin in vss 2f $ wire estimate

* squaring stage
xmin2 track first vss vss sg13_lv_nmos w=2u l=0.13u $ drives the gate and the delay chain
xmip2 track first vdd vdd sg13_lv_pmos w=4u l=0.13u $ balanced with the NMOS
cwtrack track vss 3f $ wire estimate

* sample, falling edge through the track input only
xmna1 sample_b track nand_mid vss sg13_lv_nmos w=3u l=0.13u $ series pair of the NAND
xmna2 nand_mid late vss vss sg13_lv_nmos w=3u l=0.13u $ series pair of the NAND
xmpa1 sample_b track vdd vdd sg13_lv_pmos w=6u l=0.13u $ the sampling edge pulls up here
xmpa2 sample_b late vdd vdd sg13_lv_pmos w=2u l=0.13u $ only the slow rising edge of sample
xmns sample sample_b vss vss sg13_lv_nmos w=10u l=0.13u $ under 30 ps fall into 35 fF of switch gates
xmps sample sample_b vdd vdd sg13_lv_pmos w=6u l=0.13u $ rising edge is not critical
cwsb sample_b vss 2f $ wire estimate
cwsample sample vss 5f $ wire estimate

* delay chain from track
xdly1 late_1 track vdd vss sg13g2_dlygate4sd1_1 $ two cells give the 0.3 ns guard
xdly2 late late_1 vdd vss sg13g2_dlygate4sd1_1 $ two cells give the 0.3 ns guard
cwlate late vss 2f $ wire estimate
xdly3 tap0 late vdd vss sg13g2_dlygate4sd1_1 $ coarse step of the pfd_ref delay
xbuf1 tap1 tap0 vdd vss sg13g2_buf_1 $ fine step, about 60 ps
xbuf2 tap2 tap1 vdd vss sg13g2_buf_1 $ fine step, about 60 ps

* pulse, high while track and late are both low
xnor pulse track late vdd vss sg13g2_nor2_1 $ drives one gate pair in sspd

* pfd_ref, pick the tap to set its delay
xpfd pfd_ref tap2 vdd vss sg13g2_inv_2 $ drives two flip-flop clocks

.ends ref_buffer
