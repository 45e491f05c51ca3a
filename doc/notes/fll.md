# Helper loop and bias: design notes

## Design

The helper loop compares pfd_ref with div in a flip-flop phase-frequency detector and drives vtune through a 100 µA charge pump. The detector is two kit flip-flops (sg13g2_dfrbp_1) with D tied high. An AND gate, a delay cell and an inverter clear both once both are set, 0.26 ns after the later edge at tt, so the shortest up or dn pulse is about 0.54 ns and the detector has no dead zone of its own.

The pump mirrors the 10 µA ibias tenfold for the sink and, through a PMOS reference leg, for the source. Both current devices share one output node. Switches at their source ends start and stop the current, so the large drains share no charge at turn-on. The output node reaches vtune only through a transmission gate (NMOS 2 µm, PMOS 2 µm) that is closed while a pulse is pumped. The rest of the time a second gate holds the output node on a dump, which two complementary followers with cascoded mirrors hold within about 10 mV of vtune. The n-wells of both PMOS gates sit on the dump. On vtune itself there remain one NMOS diffusion, reverse biased by vtune, one PMOS diffusion whose n-well is within the follower offset of it, and the gates of the two follower inputs. The preset switch of the loop filter is a single 2 µm NMOS for the same reason.

The up and dn pulses reach the current switches through five delay cells, about 1.8 ns at tt, 2.5 ns at ss and 1.3 ns at ff. The steering gate closes one cell ahead of the current, so no part of the pulse goes into the dump.

In guard mode the pump works only past the dead zone. The dead zone is set by an rppd resistor (about 20 kΩ) charging the gate of an NMOS capacitor (2 µm by 1.5 µm) from the first of up and dn, against the lead signal (up still ahead of dn, or dn of up) delayed by a delay cell and a buffer. Two flip-flops sample the lead signals when the ramp trips an inverter. The resistor follows the res corner and the NMOS charge follows the threshold, and the gate delays on both sides largely cancel, so the dead zone moves much less than a chain of gates does. The ramp is driven by an a21o latch that stays set until the ramp trips, so the flip-flops are clocked every cycle, even when a PFD pulse is shorter than the ramp. Either flip-flop enables the pump for the delayed pulses of that cycle, so the charge is the whole pulse. The same cycle clocks fll_flag, which stays set until fll_clear is asserted. With fll_en low the switches never close and the flag is never clocked.

The bias block is a beta multiplier (xn2 four times xn1, rppd source resistor) with a start-up device that pushes current from the PMOS gate line into the NMOS gate line while the core is off. Four PMOS copies source 10 µA each. A ladder of 24 rppd segments of 3.25 kΩ gives vpreset at tap 12. vamp is taken from a tap through 1 kΩ and 150 fF, and you move it by changing the first node of xamp.

| Block | Port | Meaning |
|---|---|---|
| pfd | pfd_ref, div | rising edges compared |
| pfd | up, dn | up is set when pfd_ref leads (oscillator slow) |
| fll_pump | fll_en, dz_en | off; acquire (dz_en = 0); guard (dz_en = 1) |
| fll_pump | fll_clear | clears fll_flag and holds it clear while asserted |
| fll_pump | ibias | 10 µA in, diode to vss |
| loop_filter | preset_en | closes the NMOS preset switch from vpreset to vtune |
| bias | ibias_vco, ibias_sspd, ibias_fll, ibias_cml | 10 µA sourced from vdd |
| bias | vpreset, vamp | vdd/2 and the selected ladder tap |

## Results

The helper loop figures come from the fll testbench (`signoff sim signoff/lorset.toml fll`) on the schematic, with pfd into fll_pump, vtune held at 0.6 V and an ideal 10 µA ibias. Two copies run on one reference for 13 cycles. Copy g stays in guard and copy a turns from guard to acquire after the sweep. Skew is the div edge minus the pfd_ref edge, and positive charge flows into vtune. The dead zone is the midpoint between the last quiet skew and the first pumped one of a sweep in 20 ps steps from 0.34 to 0.50 ns, so it is known to 10 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| dead zone, div late and early (ns) | +0.45 / −0.43 | +0.45 / −0.45 | +0.43 / −0.43 |
| acquire charge at −1.0 / −0.3 / +0.3 / +1.0 ns (fC) | −92.7 / −25.9 / +26.8 / +92.0 | −93.3 / −28.8 / +21.6 / +82.4 | −94.8 / −28.3 / +30.6 / +100.9 |
| guard charge at +0.1, +0.2 and −0.2 ns (fC) | under 0.2 | under 0.1 | under 0.2 |
| guard charge at +0.5 / −0.5 ns (fC) | +43.6 / −45.6 | +38.3 / −47.3 | +50.8 / −47.2 |
| guard charge at −0.7 ns (fC) | −65.0 | −65.6 | −65.5 |
| fll_flag sets past the dead zone, stays clear inside, clears | yes | yes | yes |
| pfd power at 200 MHz (mW) | 0.058 | 0.051 | 0.066 |
| pump power in guard, no pumping (mW) | 0.188 | 0.160 | 0.231 |
| pump static power (mW) | 0.040 | 0.036 | 0.047 |
| testbench CPU time (min) | 1.20 | 1.24 | 1.30 |

The first pumped cycle of a sweep can carry less than the whole pulse, for example +31.6 fC at +0.46 ns at tt against +39.5 fC at +0.48 ns. There the lead signal changes within the setup window of the sampling flop, whose output then arrives late and cuts the front of the delayed pulse. The band is about 20 ps wide.

Pump currents held on in DC (scratch run, 2 µm vtune PMOS) are 109 µA falling to 86 µA (source) and 89 µA rising to 110 µA (sink) as vtune goes from 0.3 to 0.85 V at ss. At 0.84 V the source gives 88 µA, so the guard charge at the dead zone edge is still about 37 fC.

The leakage of the pump and the filter into vtune comes from the leakage testbench, which the design note on the detector describes under vtune leakage. With the pump off and the preset open, in pA (positive into the block):

| vtune (V) | pump tt | pump ss | pump ff | filter tt | filter ss | filter ff |
|---|---|---|---|---|---|---|
| 0.36 | −2.9 | −2.9 | −5.4 | 0.04 | 0.50 | 0.10 |
| 0.6 | −1.3 | 0.04 | −2.4 | 0.18 | 0.80 | 0.37 |
| 0.84 | 1.1 | 5.3 | 1.4 | 0.54 | 1.21 | 1.07 |

The first cut's pump leaked −4.9 nA at ss with the pump off. Its 40 µm source device had its drain on vtune and its n-well on vdd, and both current devices leaked through their off source switches straight into vtune.

The bias figures come from the bias testbench (first cut, not rerun), each output into a diode-connected NMOS of w = 2 µm, l = 1 µm.

| Figure | tt | ss | ff |
|---|---|---|---|
| each ibias output (µA) | 10.0 | 12.0 | 9.2 |
| vpreset = vamp (V) | 0.600 | 0.570 | 0.630 |
| ladder current (µA) | 16.2 | 13.6 | 19.1 |
| power with loads (mW) | 0.091 | 0.097 | 0.094 |
| starts from the operating point, DC sweep and 1 µs ramp | yes | yes | yes |

## Crossings

The fll testbench also ran once at each crossing of the ranges (`signoff sim bench/crossings.toml fll`), on the schematic.

| Figure | ss cold | ff hot, 1.14 V | ss hot, bcs passives |
|---|---|---|---|
| dead zone, div late and early (ns) | +0.57 / −0.55 | +0.39 / −0.39 | +0.41 / −0.41 |
| acquire charge at −1.0 / +1.0 ns (fC) | −75.5 / +68.0 | −104.0 / +103.8 | −92.1 / +81.1 |
| guard charge at −0.7 ns (fC) | −53.4 | −71.6 | −65.1 |
| pump power in guard, no pumping (mW) | 0.155 | 0.190 | 0.160 |
| testbench CPU time (min) | 1.15 | 1.35 | 1.36 |

At ss cold the dead zone lies beyond the testbench's sweep, so it prints none, and the flag is not set by the sweep. A scratch sweep from 0.40 to 0.70 ns gave +0.57 and −0.55 ns, outside 0.42 ns within 20%.

## Open points

The dead zone misses its window at ss cold (0.57 ns). There the sense inverter after the ramp is slowest against the gates of the lead path. A sense inverter with a higher trip point (strong PMOS) and a shorter resistor narrowed the spread from 1.44 to 1.40 (ratio of the longest to the shortest dead zone over the six corners), which is not enough to hold 0.34 to 0.50 ns everywhere, so it was not kept.

The pump takes 0.231 mW in guard at ff, over the 0.2 mW budget, which the architecture sets at tt (0.188 mW). The five delay cells of each pulse path take about 9 µW each.

The skew between div and pfd_ref at lock, plus half an oscillator period, must stay inside the dead zone, that is inside ±0.43 ns at tt, ss and ff.

## Failures met

### Helper pump leaking into vtune
- Failed: with the pump off, vtune leaked −4.9 nA at ss (125 °C), in guard mode too.
- Cause: the 40 µm source device had its drain on vtune and its n-well on vdd, and both current devices leaked through their off source switches into vtune.
- Fix: a shared output node that reaches vtune only through a transmission gate while pumping and sits on a dump held at vtune otherwise, with the PMOS n-wells on the dump.
- Run: DC operating point of the pump alone at vtune 0.36, 0.6 and 0.84 V at ss; then the leakage testbench (5.3 pA at ss, 0.84 V).

### Dump follower offset through the vtune PMOS
- Failed: the pump still leaked 14 pA at ss and 43 pA at ff hot 1.14 V, vtune 0.84 V.
- Cause: the uncascoded complementary follower let the dump trail vtune by 18 mV at 0.84 V, which forward biases the drain junction of the vtune PMOS against its n-well. At 125 °C that junction passes about 0.2 pA per µm and mV (ss) and 0.6 pA per µm and mV (ff).
- Fix: cascoded mirrors in both follower halves, long input devices, and the vtune PMOS narrowed from 4 µm to 2 µm, which costs 10% of the source current at 0.84 V. The offset is now −10 mV at 0.84 V and ss.
- Run: DC sweeps of the follower alone over vtune at tt, ss, ff, ss cold and ff hot.

### Dead zone following the gate delay
- Failed: the dead zone was 0.31 ns at ff and 0.60 ns at ss.
- Cause: it was the delay of a delay cell and a buffer.
- Fix: an rppd resistor into an NMOS gate capacitor, against a delayed lead signal. A ramp charged by the constant-gm current was rejected first, because that current runs from 6.3 µA (ss cold) to 16.6 µA (ff hot, 1.14 V), which would spread the dead zone by a factor of 3.
- Run: bias testbench deck at six corners; dead-zone sweeps of the pump at six corners.

### Guard flops reset before the delayed pulse
- Failed: with the ramp driven from the first of up and dn, and the flops reset while no pulse was in flight, the guard never pumped.
- Cause: a PFD pulse shorter than the ramp gives no clock, so the flops were held reset while idle; but the idle time between the end of the PFD pulse and the start of the delayed pulse reset them before the pump could use them.
- Fix: the ramp is driven by an a21o latch that holds until the ramp trips, so the flops are clocked every cycle and need no reset.
- Run: fll testbench at tt.

### Guard pulse cut at its front
- Failed: with three delay cells, the first pumped guard cycles carried 11 to 31 fC instead of about 40 fC.
- Cause: the enable arrived 1.34 ns after up at tt (ramp, flop and two gates), after the delayed pulse at 1.03 ns.
- Fix: five delay cells, 1.78 ns at tt and 1.30 ns at ff against an enable at 1.34 and 1.09 ns.
- Run: timing deck of the pump at six corners; fll testbench at tt.

### fll testbench over its CPU budget
- Failed: the testbench took 3.2 CPU minutes at tt.
- Cause: a sweep run and nine separate runs of 10 ns each, at a 20 ps step.
- Fix: one 67.5 ns run, the sweep and the fixed skews cycle by cycle, at a 50 ps maximum step, with the leakage left to the leakage testbench. It now takes 1.2 to 1.4 CPU minutes at every corner.
- Run: fll testbench at every corner.

### Guard never pumped
- Failed: in guard mode no skew pumped any charge, and fll_flag never set.
- Cause: the dead-zone delay cell was connected with its ports swapped (output on `first`), so the sampling flops never saw a clock edge.
- Fix: kit cells take the output first (X A), and the cell was connected that way.
- Run: first fll testbench at tt, skew ±1 ns.

### Charge sharing in a drain-switched pump
- Failed: acquire charge carried an offset of about +10 to +25 fC (for example −6 fC instead of −30 fC at −0.3 ns).
- Cause: with the switches at the drains, the drain of each 100 µA device fell to its rail while off and dumped its charge into vtune at turn-on.
- Fix: the switches were moved to the source ends, so the drains stay on vtune.
- Run: fll testbench at tt, all skews.

### Gate kick with long current devices
- Failed: after the switch move, +0.6 ns gave only 44 to 49 fC, and the source current peaked at 80 µA.
- Cause: the source node of each current device steps by about 0.2 V at each switching, and with l = 0.5 µm the large gate area kicked the bias lines by 20 to 45 mV.
- Fix: l = 0.25 µm at the same W/L, a quarter of the gate area, with 0.34 pF on each bias line. +0.6 ns then gave 57 to 60 fC.
- Run: two-pump transient at tt, skews ±0.6 ns.

### Slow bias settling in a ramped testbench
- Failed: with the supplies ramped from zero, the pump charge drifted over the first 30 ns.
- Cause: the bias lines (0.3 pF or more, plus the gates) charge from 10 µA.
- Fix: the testbench starts from the operating point. Nodesets clear every flop, which cuts the operating point from about 3000 to 360 iterations.
- Run: fll testbench at tt.

### Dead zone first too narrow
- Failed: the dead zone came out at ±0.36 ns.
- Cause: the lead signal ends one gate delay after the trailing edge, and the flop needs little setup time, so the threshold sat about 50 ps below the clock-path delay.
- Fix: a buffer (about 50 ps) after the delay cell gives ±0.41 ns at tt.
- Run: dead-zone sweep of the fll testbench at tt.

### Time step too small in the dead-zone sweep
- Failed: the sweep stopped at 37.1 ns with "timestep too small" at the end of a div edge.
- Cause: the detector inputs had only gate capacitance behind the 50 Ω sources, a sub-picosecond time constant.
- Fix: wire estimates of 5 fF on pfd_ref and div inside the detector.
- Run: dead-zone sweep of the fll testbench at tt.

### Bias current three times too high
- Failed: the first resistor (4.2 kΩ from a square-law estimate) gave 30.7 µA per output.
- Cause: the core runs in moderate inversion, where the current falls with R more slowly than 1/R².
- Fix: the resistor was swept to 46 µm (about 12 kΩ) for 10.0 µA at tt.
- Run: bias testbench at tt.

### Ladder current over 20 µA at ff
- Failed: 3 kΩ segments drew 20.7 µA at ff.
- Cause: rppd is 10% low at res_bcs and vdd is 1.26 V.
- Fix: segments of 3.25 kΩ give 19.1 µA at ff.
- Run: bias testbench at ff.

### ngspice control traps
- Failed: a comparison `let x = a > b` wrote a file named after `b`, and result vectors created after a run vanished at the next run.
- Cause: `>` is a redirection in the control language, and `let` puts a vector in the current plot.
- Fix: the testbench compares with `gt` and `lt` and keeps results in `set` variables.
- Run: fll testbench at tt.
