# Helper loop and bias: design notes

## Design

The helper loop compares pfd_ref with div in a flip-flop phase-frequency detector and drives vtune through a 100 µA charge pump. The detector is two kit flip-flops (sg13g2_dfrbp_1) with D tied high. An AND gate, a delay cell and an inverter clear both once both are set, 0.26 ns after the later edge at tt, so the shortest up or dn pulse is about 0.54 ns and the detector has no dead zone of its own.

The pump mirrors the 10 µA ibias tenfold for the sink and, through a PMOS reference leg, for the source. The switches sit at the source ends of the current devices, so the large drains stay on vtune. The up and dn pulses reach the switches through three delay cells (about 1.1 ns at tt), which leaves time for the enable to settle first.

In guard mode the pump works only past the dead zone. A delay of 0.42 ns after the first of up and dn, two flip-flops sample whether up still leads dn (or dn leads up). Either flop enables the pump for the delayed pulses of that cycle, so the charge is the whole pulse, never less than 42 fC. The same cycle clocks fll_flag, which stays set until fll_clear is asserted. With fll_en low the switches never close and the flag is never clocked.

The bias block is a beta multiplier (xn2 four times xn1, rppd source resistor) with a start-up device that pushes current from the PMOS gate line into the NMOS gate line while the core is off. Four PMOS copies source 10 µA each. A ladder of 24 rppd segments of 3.25 kΩ gives vpreset at tap 12. vamp is taken from a tap through 1 kΩ and 150 fF, and you move it by changing the first node of xamp.

| Block | Port | Meaning |
|---|---|---|
| pfd | pfd_ref, div | rising edges compared |
| pfd | up, dn | up is set when pfd_ref leads (oscillator slow) |
| fll_pump | fll_en, dz_en | off; acquire (dz_en = 0); guard (dz_en = 1) |
| fll_pump | fll_clear | clears fll_flag and holds it clear while asserted |
| fll_pump | ibias | 10 µA in, diode to vss |
| bias | ibias_vco, ibias_sspd, ibias_fll, ibias_cml | 10 µA sourced from vdd |
| bias | vpreset, vamp | vdd/2 and the selected ladder tap |

## Results

The helper loop figures come from the fll testbench (pfd into fll_pump, vtune held at 0.6 V). Skew is the div edge minus the pfd_ref edge, and positive charge flows into vtune. Charges are those of the first cycle.

| Figure | tt | ss | ff |
|---|---|---|---|
| acquire charge at −1.0 / −0.3 / +0.3 / +1.0 ns (fC) | −100 / −29 / +29 / +92 | −109 / −35 / +24 / +87 | −95 / −26 / +32 / +98 |
| guard charge at ±0.3 ns (fC) | 0 | 0 | 0 |
| guard charge at −0.6 / +0.6 ns (fC) | −59 / +56 | −67 / 0 (inside) | −55 / +60 |
| dead zone, minus and plus (ns) | −0.41 / +0.41 | −0.59 / +0.61 | −0.31 / +0.31 |
| fll_flag sets past the dead zone, stays clear inside, clears | yes | yes | yes |
| vtune leakage with fll_en low (nA) | 0.05 | 4.9 | 0.001 |
| pfd power at 200 MHz (mW) | 0.053 | 0.047 | 0.060 |
| pump power in guard, no pumping (mW) | 0.115 | 0.102 | 0.133 |
| pump static power (mW) | 0.036 | 0.033 | 0.039 |

The reset path measures 0.26 ns at tt, 0.37 ns at ss and 0.19 ns at ff, and the enable settles at least 0.2 ns before the delayed pulse at every corner. Pump currents held on in DC at tt are 118 to 103 µA (source) and 90 to 134 µA (sink) as vtune goes from 0.25 to 0.95 V.

The bias figures come from the bias testbench, each output into a diode-connected NMOS of w = 2 µm, l = 1 µm.

| Figure | tt | ss | ff |
|---|---|---|---|
| each ibias output (µA) | 10.0 | 12.0 | 9.2 |
| vpreset = vamp (V) | 0.600 | 0.570 | 0.630 |
| ladder current (µA) | 16.2 | 13.6 | 19.1 |
| power with loads (mW) | 0.091 | 0.097 | 0.094 |
| starts from the operating point, DC sweep and 1 µs ramp | yes | yes | yes |

## Open points

The dead zone is a gate delay, so it follows the corner. It is 0.41 ns at tt, 0.31 ns at ff and 0.59 to 0.61 ns at ss. At ff the skew between div and pfd_ref at lock, plus half an oscillator period, must therefore stay inside ±0.31 ns rather than ±0.42 ns.

The vtune leakage with the pump off rises to 4.9 nA at ss (125 °C). It flows in guard mode as well, but at 5 nA it moves the detector's zero-charge phase by well under 1 ps.

The DC operating point and the DC supply sweep of the bias block find the running state even with the start-up device removed. Only the ramped transient tells a working start-up from a missing one (without xs3 it stays off at tt and ff).

## Failures met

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
