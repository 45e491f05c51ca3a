# Prescaler and divider15 design notes

The prescaler clocks a TSPC divide-by-2 straight from the tank. tank_p is coupled through two 150 fF cap_cmim capacitors onto the NMOS and PMOS clock gates of the TSPC, and each gate net is biased through 30 kohm from its own bias node. About 0.93 of the tank swing reaches the gates, which is more than any clock amplifier on the budget delivered at ss (see the design failures below). tank_n carries the same capacitors into dummy gates, so both tank halves see the same load. The NMOS gates sit near 0.92 V, taken from a narrow diode-connected NMOS fed by 10 kohm, and the PMOS gates at 0.275 vdd from an rppd ladder. With 0.34 V of tank swing the NMOS clock gates therefore run from about 0.6 V to 1.25 V and the PMOS gates from about 0 V to 0.6 V. Neither clock device turns fully off, and the three TSPC stages behave as a ring that the clock pulls into division by 2. The NMOS bias drops at ff, where the ring would otherwise run fast enough to divide by 1.5 at the bottom of the band, and rises at ss.

The TSPC state node drives three inverter stages (fanout two each), so div2 is the inverse of state and can drive the 3 GHz flip-flops of divider15. divider15 is the first cut's. It divides div2 by 3 in two TSPC flip-flops and then by 5 in three TSPC flip-flops clocked at about 1 GHz.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| prescaler | tank_p, tank_n | in | tank nodes, common mode at vdd |
| prescaler | div2 | out | tank divided by 2, full swing |
| divider15 | div2 | in | from the prescaler |
| divider15 | div | out | tank divided by 30, full swing, high for 2 of 5 periods of the 1 GHz stage |

## Operating point

Because the clocked devices never turn off, the DC point of the TSPC is the metastable middle of a three-stage ring. ngspice does not solve it at ss, and the failed iterations end in NaN inside the rppd model. The prescaler therefore carries `.ic v(state)=0` inside its subcircuit, which holds state low for the initial operating point of every transient that instantiates it. divider15 carries `.ic` on its five counter outputs, which starts both counters inside their cycles (x1 x2 = 11, y1 y2 y3 = 111). Its dynamic nodes float at DC, and without these conditions the testbench's operating point failed at ss_cold whenever divider15 was resized. A deck that runs `.op` alone on these blocks will not converge. The flip-flops that load div in the testbench have D tied high, as in the PFD, because a toggling flip-flop with a static clock is another metastable loop and stops the operating point at ss_cold.

## State machines

The TSPC flip-flops invert, so the states of divider15 are listed by their inverted outputs. The divide-by-3 steps through (x1, x2) = 11, 01, 10, and the unused state 00 goes to 10 on the next edge. The divide-by-5 steps through (y1, y2, y3) = 111, 011, 001, 100, 110. Its unused states 101, 010 and 000 reach the cycle within two edges. Neither counter has a lock-up state. This was checked on the first cut by forcing every state of both counters at tt (run `lockup.sp`), and the counters have not changed since.

The prescaler has no static states while the tank swings, because its ring always runs. All eight combinations of first, second and state forced at t = 0, with the bias nodes at their operating point and 0.34 V of tank swing at 6.0 GHz, divide by exactly 2 from 1.5 ns on at tt, ss and ff (scratch run `lockup.sp`). Started from zero on every node, including the coupling capacitors and the bias nodes, the same eight instances divide by exactly 2 after 13.5 ns at ss and 3.7 ns at ff (scratch run `powerup.sp`). The first nanoseconds are the bias nodes charging.

## Testbench

`bench/divider.sp` drives two prescaler and divider15 chains from sinusoidal tank halves behind 100 ohm, one with 0.34 V a side and one with 0.46 V a side. The 0.34 V chain loads div with two sg13g2_dfrbp_1 flip-flops, standing for the PFD and the logic. The 0.46 V chain carries only their clock input inverters, to save CPU time. The tank holds 5.3 GHz for 10 ns while the dividers start and then sweeps at 70 MHz/ns past 7.3 GHz, so one run covers every band of every corner (5.43 to 6.55 GHz on the first cut) and the 1.15 margin. The time step is at most 2.6 ps, 1/50 of a tank period at 7.6 GHz. The run lasts 45 ns and took 50 to 115 s of CPU time on the shared machine, depending on its load.

Every div period from the second rising edge on is counted against the tank phase and must span 30 tank periods within 0.5. The count goes on while a period is expected to centre below 7.3 GHz, its middle taken as 15 tank periods after its start, so a long wrong period is still counted. A missing edge leaves its time at zero, fails the check and ends the count. ratio_ok needs every period that starts below 6.6 GHz right in both chains, and fmax_ratio_ok every period counted. weak_fmax_ghz and strong_fmax_ghz give the frequency up to which every period was right: the start of the first wrong period, or the end of the last period counted (7.38 to 7.41 GHz when none was wrong). Because one div period spans about 0.29 GHz of the sweep, a failure is located only to within that span. A divider that stops was checked to print ratio_ok = 0 and name the missing edge (scratch run `bench_stuck.sp ff`).

The delay, duty cycle, power and tank load are read on the 0.34 V chain at 6.0 GHz. The delay is traced back edge by edge (div, ck5, div2, the falling edge of state, the rising tank crossing), so it is the causal delay and not the delay modulo a tank period. The tank load is the fundamental of the current into each tank pin over six tank periods, divided by the fundamental of the pin voltage. The bench also prints the 0.46 V chain's delay and the tank amplitude at the pins (weak_tank_v).

## Results

All figures come from the schematic, from the divider bench at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| ratio_ok (up to 6.6 GHz, 0.34 and 0.46 V) | 1 | 1 | 1 |
| fmax_ratio_ok (up to 7.3 GHz, 0.34 and 0.46 V) | 1 | 0 | 1 |
| weak_fmax_ghz (0.34 V) | 7.40, end of count | 7.13 | 7.40, end of count |
| strong_fmax_ghz (0.46 V) | 7.40, end of count | 7.41, end of count | 7.40, end of count |
| div_delay_ns (0.34 V) | 0.365 | 0.504 | 0.269 |
| div_delay_strong_ns (0.46 V) | 0.370 | 0.500 | 0.275 |
| div_duty | 0.410 | 0.411 | 0.409 |
| prescaler_mw | 0.546 | 0.436 | 0.659 |
| divider15_mw | 0.160 | 0.138 | 0.183 |
| power_mw | 0.705 | 0.573 | 0.842 |
| CPU time of the bench | 63 to 106 s | 69 to 104 s | 52 to 114 s |

The tank load at 6.0 GHz with 0.34 V a side is a capacitance in parallel with a resistance, on each tank half.

| Tank half | tt | ss | ff |
|---|---|---|---|
| tank_p | 20.3 fF, 9.1 kohm | 19.8 fF, 9.6 kohm | 21.0 fF, 8.7 kohm |
| tank_n (dummy gates) | 19.8 fF, 15.8 kohm | 19.4 fF, 17.4 kohm | 20.3 fF, 14.4 kohm |

The resistive part on tank_p comes from the switching TSPC acting back through the gate capacitance of its clock devices. The dummy gates on tank_n do not switch, so that half sees less loss.

The delay falls from 0.461 ns in the first cut to 0.365 ns at tt, because the TSPC is clocked directly from the tank. pfd_ref in the reference buffer is matched to the divider delay at tt, so it must move to 0.365 ns. Across the corners the delay spans 0.269 to 0.504 ns, which is −0.096 to +0.139 ns about tt. Between 0.34 and 0.46 V of tank swing it moves by no more than 7 ps.

At ss the chain with 0.34 V of tank swing miscounts in the period that starts at 7.13 GHz (51.8 tank periods), so the 7.3 GHz goal is missed there. In that run the TSPC state divides correctly to 7.43 GHz, div2 to 7.36 GHz and the divide-by-3 output x1 to 7.27 GHz, so the prescaler, its buffer and the first stage of divider15 all run out of speed within 0.2 GHz of each other (scratch run `bench_dbg.sp ss`). Every band of the corner, up to 6.36 GHz on the first cut, is divided correctly with both amplitudes.

## Crossings

The divider bench ran once at each crossing of the ranges (`bench/crossings.toml`), from the schematic.

| Figure | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|
| ratio_ok | 1 | 1 | 1 |
| fmax_ratio_ok | 0 | 1 | 0 |
| weak_fmax_ghz | 6.82 | 7.38, end of count | 7.13 |
| strong_fmax_ghz | 6.82 | 7.38, end of count | 7.41, end of count |
| div_delay_ns | 0.527 | 0.323 | 0.503 |
| div_duty | 0.408 | 0.410 | 0.411 |
| prescaler_mw | 0.419 | 0.537 | 0.449 |
| divider15_mw | 0.136 | 0.154 | 0.138 |
| tank_p load | 20.1 fF, 8.8 kohm | 20.2 fF, 9.6 kohm | 19.5 fF, 9.1 kohm |
| CPU time of the bench | 51 to 115 s | 51 to 100 s | 51 to 102 s |

Every crossing divides every frequency up to 6.6 GHz with both amplitudes. At ss_cold both chains miscount in the period that starts at 6.82 GHz, and the 7.3 GHz goal is missed there. The prescaler itself divides to 7.54 GHz at ss_cold, and divider15's divide-by-3 output is the first to fail, at 6.97 GHz (scratch run `bench_dbg3.sp ss_cold`). At ss_hot_bcs the result matches ss.

## Design failures

### TSPC divided by 3 with one buffer stage

The first prescaler had one self-biased inverter and one buffer per side. At 6 GHz and tt the TSPC clock swung only from 0.14 V to 0.89 V, and div2 came out at 2 GHz instead of 3 GHz. A self-biased inverter near vdd/2 works with little overdrive (about 45 uA per micron of nmos at tt), so its gain at 6 GHz is only about 2 even at fanout one. The clock then came from three inverter stages with a fanout below one after the first, and the first stage was four unit fingers wide (run `pre_tt.sp`).

### Trip points of the inverter stages differed

With different finger widths in each stage, the second stage tripped 20 mV to 30 mV away from the first, which the next stage amplified into a duty-cycle error at the TSPC clock. Every inverter stage was then built from the same unit fingers (nmos 1 um, pmos 2 um) with a multiplier, so their trip points matched (run `ac_tt.sp`).

### Cross-coupled latch between the two sides stuck at ss

A weak cross-coupled inverter pair between the two second-stage outputs was tried to force complementary clocks. At ss and 7.3 GHz the second stages could not flip it, and the pair stayed latched with the clock stuck. It was removed (run `sweep_pre.py ss 7.3`).

### Timing of the divide-by-15 path

The divide-by-5 was first clocked through two inverters after the divide-by-3 output, and its output inverter was three times the unit size on the dynamic y1 node. The delay from the tank to div was 0.543 ns at tt. Clocking the divide-by-5 from one inverter after x1 and halving the output inverter brought it to 0.461 ns (runs `run_divider_tt.log` before and after).

### TSPC failed at ss with the inverter chain

At ss (1.14 V, 125 C) the first-cut prescaler divided correctly up to 5.5 GHz and divided by 3 at 6.0 GHz. In the failing cycles the state node stalled near 0.3 V instead of reaching vss. Widening its series pull-down and narrowing its pull-up did not raise the ss limit (run `grid.py`). With an ideal 20 ps clock, sized searches of the TSPC at ss reached 7.0 GHz, but with the inverter chain in front none passed 5.75 GHz (runs `tspc_opt.py`, `opt5.py`, `direct.py`, `chain.py ss`). The same chain measured again with separately biased, capacitively coupled TSPC gates delivered only 0.32 V to 0.79 V at 7 GHz at ss, less swing than the tank itself, and the prescaler then divided to 6.9 GHz at most (scratch run `pre15_chirp.sp ss`).

### Resistively loaded clock amplifier gave no gain at ss

A differential pair with rppd loads and an rppd tail, biased from a replica, was placed between the coupled tank and the TSPC clock gates. With 0.9 to 1.15 mA of tail current and the four TSPC clock gates as load (about 20 fF on each output), its output at 7.3 GHz and ss swung only 0.56 V to 0.60 V peak to peak for 0.34 V a side at the tank, because the output pole sits near 9 GHz and the 1.2 V supply leaves no room for more than about 0.8 V of swing at low frequency. The TSPC gates then saw about 0.28 V, less than the 0.32 V that the tank delivers through a coupling capacitor (scratch runs `amp4.sp`, `amp6.sp ss`). A self-biased inverter after the amplifier had about 1.5 GHz of bandwidth at ss into the same load (scratch run `amp5.sp ss`). The amplifier was dropped and the tank drives the gates directly.

### Separate clock biases that switch the clock devices off were too slow

With the gate biases chosen so that each clock device turns off in its own half period (for example 0.6 V on both nets), a 0.31 V sinusoidal clock at ss divided only to 6.5 GHz, and a 0.55 V square clock only to 7.3 GHz (scratch runs `tspc_study.sp`, `tspc5.sp ss`). Biasing the NMOS gates near 0.9 V and the PMOS gates near 0.3 V, so that neither turns off, raised the limit to about 7.7 GHz with 0.31 V. Below 0.25 V on the PMOS gates the precharge device wins over the evaluation stack and the TSPC stops at ss, and above 0.95 V on the NMOS gates the ring runs free at ff and divides by 1.5 at the bottom of the band (scratch map `map_ss.txt`, `map_ff.txt`). A fixed ladder put 1.0 V on the NMOS gates at ff, so the NMOS bias now comes from a diode-connected NMOS, which moves the right way across the corners.

### Operating point failed with the ring at DC

With both clock devices biased on, the prescaler's DC point is a metastable ring, and the operating point of the prescaler with divider15 failed at ss and ff, ending in NaN inside the rppd model. With ideal resistors in place of the rppd resistors, or with the ring broken, it converged. Biasing the precharge PMOS hard on, so that second stays high at DC, made the operating point converge but stopped the TSPC at ss. The fix is the initial condition on state inside the subcircuit (scratch runs `op3.sp`, `op11.sp`, `op12.sp`, `op22.sp`).

### div2 buffer too weak for the divider15 clock

With the first cut's single inverter (0.59 um and 1.18 um) between state and divider15, div2 swung only from 0.35 V to 1.15 V at ss, and divider15 counted wrong from 5.6 GHz while state divided correctly to 7.6 GHz. Two inverters with a light first stage smeared the narrow state pulses, and skewing them to stretch the pulses stopped the buffer at ss. Loads on first or on second, to take the output from another node, stopped the ring. Three stages with a fanout of two, starting from 0.8 um and 1.6 um on state, give a full-swing div2 to 7.36 GHz at ss (scratch runs `pre13_chirp.sp`, `pre14_chirp.sp`, `bufd.sp`, `bench_dbg3.sp`).

### Toggling flip-flop loads stopped the operating point at ss_cold

The testbench's two sg13g2_dfrbp_1 loads were wired as toggles (D from QN). At ss_cold the bench's operating point failed with NaN. Tying D high, as the PFD does, made it converge at all six corners (scratch runs `bench_op.sp`).

### 7.3 GHz goal missed at ss and ss_cold

The row divider_margin (a 7.3 GHz tank divided by 30, with 0.34 V and with 0.46 V a side) stays unmet at ss, and at the ss_cold and ss_hot_bcs crossings. The attempts:

1. First cut, self-biased inverter chain and a rail-to-rail TSPC clock: 5.5 GHz at ss (divider bench, first cut).
2. A resistively loaded differential clock amplifier of about 1 mA in front of separately biased TSPC clock gates: 0.28 V at the gates at 7.3 GHz and ss, below the tank's own 0.32 V, and about 6.9 GHz with the inverter chain in the amplifier's place (see above).
3. The tank coupled directly onto separately biased gates, with a three-stage div2 buffer: 7.13 GHz at ss with 0.34 V and past 7.3 GHz with 0.46 V (divider bench, ss), 6.82 GHz at ss_cold (divider bench, ss_cold).
4. On top of 3, 294 fF coupling capacitors, divider15's divide-by-3 flip-flops enlarged (s = 2), its x1 inverter halved (s = 1.5), or x2 fed from its own small inverter on x1: at most 0.1 GHz more at ss and ss_cold (scratch runs `bench_dbg3.sp`, `bench_dbg5.sp`, ss and ss_cold).

The best figure is 7.13 GHz at ss with 0.34 V a side (divider bench, ss, schematic).

### A shorter run left the ss figure unmeasured

Stopping the run at 42 ns, 1.8 ns after the last div edge that the count reads at ss, took 7% of the time points off but no measurable CPU time on the loaded machine (97, 102 and 106 s at tt, ss and ff against 95, 82 and 106). In the sign-off run of commit 6cadfef the ss run then ended before the edge that its measure `edge_b` looks for, so the bench printed no fmax_ratio_ok at ss instead of 0. Fix: the run lasts 45 ns again. Saving only the vectors that the control section reads changed neither the figures nor the CPU time (98 against 100 s side by side at tt).
