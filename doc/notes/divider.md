# Prescaler and divider15 design notes

The prescaler couples each tank side through a 108 fF cap_cmim into an inverter that a 31 kohm rppd biases at its own trip point. Two more inverters on the tank_n side make the clock of a TSPC toggle flip-flop, and the tank_p side carries the same stages into a dummy node so that both tank sides see the same load. divider15 divides div2 by 3 in two TSPC flip-flops at 3 GHz and then by 5 in three TSPC flip-flops at 1 GHz. Every flip-flop edge in the chain is a rising one, so the delay from the tank to div follows one path.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| prescaler | tank_p, tank_n | in | tank nodes, common mode at vdd |
| prescaler | div2 | out | tank divided by 2, full swing |
| divider15 | div2 | in | from the prescaler |
| divider15 | div | out | tank divided by 30, full swing, high for 2 of 5 periods of the 1 GHz stage |

## State machines

The TSPC flip-flops invert, so the states are listed by their inverted outputs. The divide-by-3 steps through (x1, x2) = 11, 01, 10, and the unused state 00 goes to 10 on the next edge. The divide-by-5 steps through (y1, y2, y3) = 111, 011, 001, 100, 110. Its unused states 101, 010 and 000 reach the cycle within two edges. Neither counter has a lock-up state. div is y1 inverted, so its duty cycle is 40%.

This was checked at tt by forcing, with `.ic`, all four divide-by-3 states and all eight divide-by-5 states on eight divider15 instances clocked at 3 GHz, and three states of the TSPC toggle on three prescaler and divider15 chains at 6.0 GHz. Every instance divides by 15 (or by 30) from its second div period on (run `lockup.sp`).

## Results

The testbench is `bench/divider.sp`. It drives the tank with 0.35 V per side through 100 ohm, with 100 fF per side, and loads div with two sg13g2_dfrbp_1 clock inputs. A second prescaler and divider15 run from a 7.3 GHz tank in the same transient. The 45 ns transient takes about 145 s of CPU time at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| ratio_ok at 6.0 GHz | 1 | 0 (divides by 45) | 1 |
| fmax_ratio_ok at 7.3 GHz | 1 | 0 | 1 |
| div_delay_ns | 0.461 | not measured | 0.348 |
| div_duty | 0.403 | not measured | 0.402 |
| prescaler_mw | 1.08 | 0.73 | 1.39 |
| divider15_mw | 0.14 | 0.07 | 0.17 |
| power_mw | 1.23 | 0.80 | 1.56 |
| highest tank frequency divided | 7.6 GHz | 5.5 GHz | 10.5 GHz |

The highest frequency comes from separate runs of the prescaler and divider15 with the same tank drive, stepped in 0.1 GHz to 1 GHz steps (runs `chain.py`). The next step failed at 7.8 GHz (tt), 5.75 GHz (ss) and 11.5 GHz (ff).

The delay is traced back edge by edge (div, ck5, div2, the TSPC clock, the tank crossing), so it is the causal delay and not the delay modulo a tank period. At tt it splits into 93 ps from the tank to the TSPC clock, 101 ps to div2, 138 ps to ck5 and 130 ps to div.

The small-signal load of the prescaler on each tank side is 18 fF at tt (16 fF at ss, 21 fF at ff) in parallel with 3.0 kohm (4.1 kohm at ss, 2.2 kohm at ff). The resistive part comes from the phase lag of the first inverter acting through its gate-drain capacitance. It lowers the tank Q by about 4% at tt.

## Design failures

### TSPC divided by 3 with one buffer stage

The first prescaler had one self-biased inverter and one buffer per side. At 6 GHz and tt the TSPC clock swung only from 0.14 V to 0.89 V, and div2 came out at 2 GHz instead of 3 GHz. A self-biased inverter near vdd/2 works with little overdrive (about 45 uA per micron of nmos at tt), so its gain at 6 GHz is only about 2 even at fanout one. The clock now comes from three inverter stages with a fanout below one after the first, and the first stage is four unit fingers wide (run `pre_tt.sp`).

### Trip points of the inverter stages differed

With different finger widths in each stage, the second stage tripped 20 mV to 30 mV away from the first, which the next stage amplified into a duty-cycle error at the TSPC clock. Every inverter stage is now built from the same unit fingers (nmos 1 um, pmos 2 um) with a multiplier, so their trip points match (run `ac_tt.sp`).

### Cross-coupled latch between the two sides stuck at ss

A weak cross-coupled inverter pair between the two second-stage outputs was tried to force complementary clocks. At ss and 7.3 GHz the second stages could not flip it, and the pair stayed latched with the clock stuck. It was removed (run `sweep_pre.py ss 7.3`).

### Timing of the divide-by-15 path

The divide-by-5 was first clocked through two inverters after the divide-by-3 output, and its output inverter was three times the unit size on the dynamic y1 node. The delay from the tank to div was 0.543 ns at tt. Clocking the divide-by-5 from one inverter after x1 and halving the output inverter brought it to 0.461 ns (runs `run_divider_tt.log` before and after).

### TSPC fails at ss

At ss (1.14 V, 125 C) the prescaler divides correctly up to 5.5 GHz and divides by 3 at 6.0 GHz, so it does not reach the operating frequency, let alone 1.15 times the highest tank frequency. The clock from the inverter chain is nearly full swing at 6.0 GHz, and the failure is in the TSPC itself. In the failing cycles the state node stalls near 0.3 V instead of reaching vss. Widening its series pull-down and narrowing its pull-up did not raise the ss limit (run `grid.py`). With an ideal 20 ps clock, sized searches of the TSPC at ss reached 7.0 GHz, but with the inverter chain in front none passed 5.75 GHz. A sinusoidal clock of up to 0.5 V amplitude, biased separately for the nmos and pmos clock gates, reached 6.5 GHz. This is not resolved in the TSPC topology (runs `tspc_opt.py`, `opt5.py`, `direct.py`, `chain.py ss`).

A current-mode divide-by-2 was tried as a study. Its clock devices are driven directly by the AC-coupled tank and its rppd-loaded latches feed a self-biased inverter chain at 3 GHz. In a first sizing it divided at 8.5 GHz at tt and at 6.0 GHz at ss, and failed at 7.3 GHz at ss. With a stronger output stage the operating point no longer converged, and a perfectly symmetric latch stayed metastable in simulation until a small load imbalance was added. It is not in `ip/`, because the plan specifies a TSPC prescaler.
