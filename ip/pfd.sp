* Phase-frequency detector

.subckt pfd pfd_ref div up dn vdd vss

* edge flip-flops
xref up up_n pfd_ref vdd reset_n vdd vss sg13g2_dfrbp_1 $ smallest flop, output drives only the pump logic
xdiv dn dn_n div vdd reset_n vdd vss sg13g2_dfrbp_1 $ same cell as xref so both paths match

* reset after both are set
xboth both up dn vdd vss sg13g2_and2_1 $ minimum size, one delay-cell load
xdelay both_late both vdd vss sg13g2_dlygate4sd1_1 $ 0.11 ns, the reset path from both set to reset_n is 0.26 ns at tt
xreset reset_n both_late vdd vss sg13g2_inv_1 $ minimum size, two reset pins of load

* wire estimate
cwire_ref pfd_ref vss 5f
cwire_div div vss 5f
cwire_up up vss 3f
cwire_dn dn vss 3f
cwire_reset reset_n vss 2f

.ends pfd
