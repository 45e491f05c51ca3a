* Reference halver
.subckt ref_halver pfd_ref clk_logic vdd vss

* toggle flop
x1 clk_logic q_n pfd_ref q_n vdd vdd vss sg13g2_dfrbp_1 $ kit flop, reset held off, its own Q_N fed back
cw1 clk_logic vss 5f $ wire estimate
.ends ref_halver
