# Helper loop and bias: design notes

## Design

The helper loop compares pfd_ref with div in a flip-flop phase-frequency detector and drives vtune through a 100 µA charge pump. The detector is two kit flip-flops (sg13g2_dfrbp_1) with D tied high. An AND gate, a delay cell and an inverter clear both once both are set, 0.26 ns after the later edge at tt, so the shortest up or dn pulse is about 0.54 ns and the detector has no dead zone of its own.

The pump mirrors the 10 µA ibias tenfold for the sink and, through a PMOS reference leg, for the source. Both current devices share one output node. Switches at their source ends start and stop the current, so the large drains share no charge at turn-on. The output node reaches vtune only through a transmission gate (NMOS 1 µm, PMOS 2 µm) that is closed while a pulse is pumped. The rest of the time a second gate holds the output node on a dump, which two complementary followers with cascoded mirrors hold within about 10 mV of vtune. The n-wells of both PMOS gates sit on the dump. On vtune itself there remain one NMOS diffusion, reverse biased by vtune, one PMOS diffusion whose n-well is within the follower offset of it, and the gates of the two follower inputs (0.25 µm² each). The preset switch of the loop filter is a single 0.3 µm NMOS for the same reason.

The up and dn pulses reach the current switches through two RC ramps each, built like the dead-zone ramp (an rppd resistor into a capacitor, sensed by a gate). The first stage inverts the pulse, falls at once when the pulse starts and ramps back up through 36 kΩ into 14 fF when it ends, so it delays only the end. The second stage ramps down through 24 kΩ into 30 fF when the pulse starts and recovers at once when the delayed end arrives, so it delays only the start. Each edge therefore passes one ramp, and a pulse of any width comes through whole, where a single RC delay longer than the pulse would swallow it. A device in the start ramp's own pull-down stops it near the NMOS threshold, so the end edge leaves it from the same level at every pulse width. The switch of the leading side turns on about 1.45 ns after its PFD output rises at tt, 1.85 ns at ss and 1.15 ns at ff, and the pulse at each switch is within about 40 ps of its PFD pulse at tt.

An OAI gate closes the vtune gate as soon as either delayed pulse is enabled. The switch drives see the pulses through 8 kΩ (source) and 25 kΩ (sink), which hold the currents back behind the steering. A 15 kΩ resistor in the OAI's pull-up delays the opening until both currents have stopped, about 0.2 ns after the sink at tt, and two inverters keep pump and pump_n sharp, because a slow pump_n leaves the PMOS vtune switch conducting after the pulse.

In guard mode the pump works only past the dead zone. The first of up and dn sets an a21o latch, which charges the gate of an NMOS capacitor (2 µm by 1.5 µm) through an rppd resistor (35 µm, about 18 kΩ) until a sense inverter trips and clears the latch. The trip clocks a sampler, a clocked NAND master that reads both lead signals (up still ahead of dn, or dn still ahead of up) and a clocked inverter slave. Each lead signal passes a copy of the same delay with an 11 µm resistor. The dead zone is therefore the difference of two matched delays. Their gates, the trip of the sense inverter on a slow ramp and the NMOS charge cancel at every corner, and what is left follows the rppd resistor. The master's clock lines pass 38 kΩ resistors, so it closes about 80 ps after dz_edge at tt, as the kit flop's own clock buffers did, and that delay follows the rppd resistor too. The latch holds until the ramp trips, so the sampler is clocked every cycle, even when a PFD pulse is shorter than the ramp, and both its nodes are dynamic for at most one period. Its output enables the pump for the delayed pulses of that cycle through an AOI gate with dz_en and fll_en, at least 0.1 ns before a delayed pulse reaches the enable gates at every corner, so the charge is the whole pulse. fll_flag is a static set-reset latch (an AOI21 and a NOR2), set while the vtune gate closes in guard mode and held clear while fll_clear is high. With fll_en low the enable stays low, so neither switch nor the vtune gate closes and the flag is never set. The pump holds 149 transistors flattened, 71 of them in the analog part and the dead-zone and lead ramps.

The bias block is a beta multiplier (xn2 four times xn1, rppd source resistor) with a start-up device that pushes current from the PMOS gate line into the NMOS gate line while the core is off. Four PMOS copies source 10 µA each. A ladder of 24 rppd segments of 3.25 kΩ gives vpreset at tap 12. vamp comes from a 137.5 kΩ and 62.5 kΩ rppd divider between vdd and a diode-connected PMOS fed with 20 µA, so vdd − vamp is a fixed share of a PMOS gate-source voltage and does not follow vdd.

| Block | Port | Meaning |
|---|---|---|
| pfd | pfd_ref, div | rising edges compared |
| pfd | up, dn | up is set when pfd_ref leads (oscillator slow) |
| fll_pump | fll_en, dz_en | off; acquire (dz_en = 0); guard (dz_en = 1) |
| fll_pump | fll_clear | clears fll_flag and holds it clear while asserted |
| fll_pump | ibias | 10 µA in, diode to vss |
| loop_filter | preset_en | closes the NMOS preset switch from vpreset to vtune |
| bias | ibias_vco, ibias_sspd, ibias_fll, ibias_cml | 10 µA sourced from vdd |
| bias | vpreset | vdd/2 from the ladder |
| bias | vamp | amplitude reference, a fixed voltage under vdd |

## Results

The helper loop figures come from the fll testbench (`signoff sim signoff/lorset.toml fll`) on the schematic at commit 780d1f6, with pfd into fll_pump, vtune held at 0.6 V and an ideal 10 µA ibias. Two copies run on one reference for 10.5 cycles. Copy g stays in guard and copy a turns from guard to acquire after the search. Skew is the div edge minus the pfd_ref edge, and positive charge flows into vtune. The dead zone is searched by bisection on a 10 ps grid from 0.18 to 0.82 ns, six cycles on each side, and a cycle counts as pumped past 10 fC. The figure is the midpoint between the last quiet and the first pumped grid point, so it is known to 5 ps. A dead zone outside the grid prints no figure and fails its row.

| Figure | tt | ss | ff |
|---|---|---|---|
| dead zone, div late and early (ns) | +0.415 / −0.415 | +0.435 / −0.435 | +0.385 / −0.385 |
| acquire charge at −1.0 / −0.3 / +0.3 / +1.0 ns (fC) | −86.5 / −24.2 / +22.2 / +86.2 | −85.3 / −26.9 / +18.0 / +78.5 | −90.7 / −23.5 / +29.2 / +99.0 |
| guard charge at +0.1, +0.2 and −0.2 ns (fC) | under 0.001 | under 0.005 | under 0.003 |
| guard charge at +0.5 / −0.5 ns (fC) | +35.3 / −42.7 | +30.8 / −43.3 | +41.4 / −43.2 |
| guard charge at −0.7 ns (fC) | −61.8 | −61.7 | −63.6 |
| fll_flag sets past the dead zone, stays clear inside, clears | yes | yes | yes |
| pfd power at 200 MHz (mW) | 0.057 | 0.050 | 0.065 |
| pump power in guard, no pumping (mW) | 0.147 | 0.128 | 0.175 |
| pump static power (mW) | 0.041 | 0.036 | 0.050 |
| testbench wall time, six runs side by side (min) | 0.65 | 0.66 | 0.48 |

The rows dead_zone_plus and dead_zone_minus hold each side to 0.336 to 0.504 ns (0.42 ns within 20%), and both are met at every corner. The nearest margin is 49 ps at ff. The five-cell pump of commit 9438b3a gave 0.415, 0.465 and 0.385 ns at tt, ss and ff, with 39 ps at ss, so the spread over the corners fell from 80 to 50 ps. Against that pump the acquire charges moved by at most 7.8 fC (−0.3 ns at ss) and the guard charges by at most 2.7 fC (+0.5 ns at ff). When a lead signal ends within the sampler's window, about 20 ps wide, the enable settles late and cuts the front of the delayed pulse (−0.65 fC at +0.41 ns in the tt search).

The sampler serves both sides, so the decision of the cycle before biases it within that window, whichever side it came from. The testbench's swap of sides between the copies no longer clears it before each test. The effect was seen once, in the fault run below, where the div early edge at ss came out at −0.415 instead of −0.435 ns after a pumped cycle.

The planted fault of `tests/faults/lead_cap_length.patch` still applies to the redesigned pump. On a patched copy the fll testbench gave +0.575 ns for div late at ss, outside dead_zone_plus, and −0.415 ns for div early (commit ea23a61 plus the patch, scratch copy).

The pump draws 0.145 mW in guard at tt, within its 0.2 mW budget at tt in Lorset architecture, Blocks, and 0.174 mW at ff. The ramps and their inverters take less than the ten delay cells did.

Pump currents held on in DC (scratch run with the bias block, which gives 12 µA at ss) fall from 122 µA to 95 µA (source) and rise from 94 µA to 122 µA (sink) as vtune goes from 0.3 to 0.84 V at ss. The NMOS vtune switch is 1 µm wide to keep its junction small. Against the 2 µm switch it costs 9% of the sink charge at 0.6 V (−83.5 against −91.6 fC at −1.0 ns and tt) and 11% of the sink current at 0.36 V and ss, for 3 pA less leakage at ff hot and 1.14 V.

### Bias

The bias figures come from the bias testbench on the first cut, each output into a diode-connected NMOS of w = 2 µm, l = 1 µm. They were not rerun after vamp moved from the ladder to its own divider, so the vamp row holds for the first cut only.

| Figure | tt | ss | ff |
|---|---|---|---|
| each ibias output (µA) | 10.0 | 12.0 | 9.2 |
| vpreset = vamp (V) | 0.600 | 0.570 | 0.630 |
| ladder current (µA) | 16.2 | 13.6 | 19.1 |
| power with loads (mW) | 0.091 | 0.097 | 0.094 |
| starts from the operating point, DC sweep and 1 µs ramp | yes | yes | yes |

## Crossings

The fll testbench ran once at each crossing of the ranges (`signoff sim bench/crossings.toml fll`), on the schematic at commit 780d1f6.

| Figure | ss cold | ff hot, 1.14 V | ss hot, bcs passives |
|---|---|---|---|
| dead zone, div late and early (ns) | +0.425 / −0.425 | +0.425 / −0.425 | +0.375 / −0.375 |
| acquire charge at −1.0 / −0.3 / +0.3 / +1.0 ns (fC) | −73.9 / −20.2 / +13.7 / +66.0 | −96.6 / −25.9 / +28.4 / +100.9 | −84.0 / −25.9 / +16.9 / +76.2 |
| guard charge at +0.5 / −0.5 ns (fC) | +25.8 / −31.1 | +38.0 / −46.9 | +17.0 / −33.8 |
| guard charge at −0.7 ns (fC) | −47.7 | −66.9 | −50.8 |
| fll_flag sets, stays clear inside, clears | yes | yes | yes |
| pump power in guard, no pumping (mW) | 0.123 | 0.157 | 0.125 |

The dead zone spans 0.375 to 0.435 ns over the three corners and the three crossings, within both rows everywhere. The five-cell pump of commit 977f6a0 gave 0.455, 0.415 and 0.405 ns at these crossings. At ss cold the guard charge at −0.7 ns is 47.7 fC, the lowest of the six.

## vtune leakage

The leakage of the pump and the filter into vtune comes from the leakage testbench, which the design note on the detector describes together with the total of every block on vtune. With the pump off and the preset open, at commit 977f6a0, in pA (positive into the block):

| Corner | pump at 0.36 / 0.6 / 0.84 V | filter at 0.36 / 0.6 / 0.84 V |
|---|---|---|
| tt | −1.3 / −0.4 / +0.4 | 0.00 / 0.03 / 0.08 |
| ss | −2.0 / −0.3 / +2.6 | 0.11 / 0.17 / 0.24 |
| ff | −2.6 / −1.1 / +0.5 | 0.01 / 0.05 / 0.16 |
| ss cold | −0.2 / 0.0 / +0.1 | 0.00 / 0.00 / 0.00 |
| ff hot, 1.14 V | −9.3 / −2.5 / +9.2 | 0.07 / 0.45 / 1.01 |
| ss hot, bcs | −2.1 / −0.3 / +2.9 | 0.11 / 0.17 / 0.24 |

At ff hot and 1.14 V the pump's share at 0.84 V splits into the NMOS vtune switch's drain junction (3.1 pA), the PMOS vtune switch with the dump 4 mV under vtune (4.0 pA) and the gate tunnelling of the follower inputs (2.2 pA), from a DC scratch run of the pump alone. The filter's share is the drain junction of its preset switch.

On the redesigned pump (commit ea23a61) the leakage testbench gave the same pump figures at tt and ss to within 0.001 pA, and vtune_leakage_pa of 6.315 pA at tt and 7.168 pA at ss as before, because the output steering, the dump follower and the current legs are unchanged. The other corners and the crossings were not rerun.

## Run time

The redesign cut fll_pump from 331 to 149 transistors, and ngspice's time a point follows the device count. The fll testbench takes the same number of time points as before (2912 against 2903 at tt), so its CPU time roughly halves. Both columns were taken on this machine under the same load (about five other simulations), from the shell's user time of `signoff sim` (the testbench prints no time of its own):

| Corner | commit 9438b3a (s) | commit ea23a61 (s) |
|---|---|---|
| tt | 91.5 | 44.1 |
| ss | 91.7 | 37.1 |
| ff | 72.7 | 50.5 |

The runs of this section were made on commit ea23a61, before the start ramps' stop device was removed (see Failures met). The model bench at tt took 6.23 CPU minutes, of which the helper run 34 s against 60 s in the clean-clone CI run of 9438b3a (7.21 minutes in all, under heavier load). Its helper figures moved little: fll_up_a 84.0 µA against 86.6 µA, fll_down_a 79.3 µA against 81.0 µA, both dead-zone edges 0.44 ns as before, and the pump delay 1.97 ns against 2.35 ns. lock_time_us came out 12.380 and 12.595 µs against 12.380 and 12.615 µs.

The loop bench at tt (`signoff sim signoff/lorset.toml loop --corner tt`, commit ea23a61) took 17.83 CPU minutes by its own log, against 22.37 in the clean-clone CI run of 9438b3a: the settling run 5.05 against 7.12, the tune run 0.96 against 1.33 and the transistor run 5.46 against 7.90 minutes. The settling run handed over after the same 57 cycles. Its figures hardly moved: lock_error_ps 2.994 against 2.993, count_errors and clock_errors 0, step_error_pct 7.72 against 7.73, and power_mw 18.590 against 18.636, the 0.046 mW that the pump saves in guard. fll_flag stayed clear in the transistor run, and div after pfd_ref followed the same course to within 1 ps.

## Open points

- At ff hot and 1.14 V the pump and filter leak 10.2 pA into vtune at 0.84 V, and every block on vtune together 49.4 pA, only 0.6 pA inside the row (see the detector's design note).
- The skew between div and pfd_ref at lock, plus half an oscillator period, must stay inside the dead zone, that is inside ±0.375 ns over the corners and crossings.
- No mismatch run was made, so the spread of the dead zone between the up and dn sides is not known.
- The sampler keeps the decision of the cycle before within its 20 ps window (see Results). A search that must be free of it needs a quiet cycle on the same copy before each test.
- The sampler's nodes are dynamic and refreshed every cycle. With no reference at all, guard_n drifts to its idle level (no guard), which the operating point also gives, but this was seen only in DC.

## Failures met

### Pulses swallowed by a single RC delay
- Failed: an RC delay long enough to put the pulse behind the guard's enable (about 1.3 ns) passes no 0.54 ns PFD pulse, and a chain of long-channel inverters kept pulses whole only at about 0.15 ns a stage at ff, where the PFD pulse is 0.40 ns wide, which needed seven stages a side and more transistors than the budget left.
- Cause: one node cannot hold both edges of a pulse shorter than its own delay.
- Fix: one ramp for each edge, the end ramp in the first stage and the start ramp in the second.
- Run: scratch decks of the chains alone at tt, ss and ff.

### Delayed pulse width following the ramp it left
- Failed: with inverters that carry a resistor as the receivers of the ramps, a 0.52 ns pulse came out 0.25 ns short and a 1.3 ns pulse whole. With plain receivers the spread over widths of 0.5 to 2 ns was still 45 ps.
- Cause: a stage that receives a slow ramp has little gain, so its fast edge followed the ramp. The start ramp then fell further during long pulses, and the end edge took longer to bring it back.
- Fix: a plain inverter after each ramp, and a device in the start ramp's pull-down that stops it near the NMOS threshold. The spread fell to 16 ps in the scratch deck of the chain alone. The stop device was later removed (see below).
- Run: scratch decks of the chain at tt.

### Guard pumping at +0.3 ns
- Failed: with 34 fF on the end ramp the guard pumped at +0.3 ns at tt and ff.
- Cause: the first stage fell slowly, so each lead signal ended late and its ramp ran deeper.
- Fix: 14 fF, a longer resistor and a 2 µm NMOS in the first stage, which falls in about 30 ps.
- Run: scratch timing deck of pfd and fll_pump at tt and ff.

### Dead zone 0.1 ns narrow
- Failed: the fll testbench gave ±0.305 ns at tt.
- Cause: the sampler closed at dz_sense, about 80 ps before the kit flop's internal clock had, so a lead that ended just before the edge still counted.
- Fix: 38 kΩ on each master clock line. 30 kΩ gave ±0.375 ns and 60 kΩ ±0.525 ns.
- Run: fll testbench at tt on scratch copies, then at tt, ss and ff on commit ea23a61.

### Charge after the pulse through a slow pump_n
- Failed: guard cycles after a pumped one carried 0.07 to 0.24 fC.
- Cause: the steering gate's resistor ramped pump_n itself, and the PMOS vtune switch kept conducting for about 1 ns after the pulse.
- Fix: the ramp on an inner node, and two inverters to pump and pump_n.
- Run: scratch timing deck at tt (under 0.015 fC after the fix).

### Leakage at ff, 125 C and 1.14 V
- Failed: at the ff hot, 1.14 V crossing the pump leaked +23.8 pA and −15.2 pA into vtune at 0.84 and 0.36 V, and with the detector and filter 56.8 pA in all.
- Cause: the followers' cascoded mirror loads left the saturation region with only 0.3 V above the dump, so the dump sat 9 mV under vtune at 0.84 V and 8 mV over it at 0.36 V. The PMOS vtune switch's junction passes about 0.6 pA per µm and mV there. The follower inputs (1 and 2 µm²) added up to 10 pA of gate tunnelling.
- Fix: follower inputs of 0.5 µm², mirror loads three times wider, and cascode bias diodes of 4 µm. Longer inputs and more tail current were tried and leaked more (up to 60 pA), through gate tunnelling.
- Run: DC scratch runs of the pump alone at tt, ss, ff, ss cold and ff hot, 1.14 V, with each vtune terminal on its own sense source; then the leakage testbench at every corner and crossing (12.8 pA at ff hot, 1.14 V, 0.84 V, commit d8a340f).
- Second round: with the oscillator's buffer adding 34.7 pA there, the total was 58.6 pA. The NMOS vtune switch went from 2 to 1 µm and the follower inputs to 0.25 µm², which brought the pump to 9.2 pA and the total to 49.4 pA (leakage testbench at ff hot, 1.14 V, commit 977f6a0). A 1.5 µm PMOS vtune switch saved only 0.7 pA for 11% of the source current at 0.84 V and was not kept.

### Dead zone at ss cold past its window
- Failed: the dead zone reached 0.555 ns at the ss cold crossing, over the 0.504 ns limit.
- Cause: the lead path was a delay cell and a buffer, which speed up at −40 C, while the sense inverter of the clock path slows on its ramp.
- Fix: the end of the lead now passes a copy of the dead-zone delay with a shorter resistor, and the flops sample it. An earlier attempt, a sense inverter with a strong PMOS and a shorter resistor, narrowed the spread over six corners only from 1.44 to 1.40 (longest over shortest dead zone) and was not kept.
- Run: fll testbench at the ss cold crossing (0.555 ns before, 0.455 ns after), then at every corner and crossing.

### Dead-zone search confined to the rows' window
- Failed: at ss cold the testbench printed no dead zone and never set the flag.
- Cause: the sweep covered 0.34 to 0.50 ns in 20 ps steps, the rows' own window, so a dead zone outside it gave no figure.
- Fix: a bisection over 0.18 to 0.82 ns on a 10 ps grid. The control section places each div edge between pauses of the run, and a marker source puts a breakpoint on every edge the search can choose, because a time step across a behavioural edge moved it by up to 20 ps.
- Run: fll testbench at the ss cold crossing.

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
- Fix: one 67.5 ns run, the sweep and the fixed skews cycle by cycle, at a 50 ps maximum step, with the leakage left to the leakage testbench. It took 1.2 to 1.4 CPU minutes a corner, and with the bisection search of 52.5 ns it takes 0.87 to 1.69.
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

### Coarser steps in the leakage testbench
- Failed: two coarser steps cut the time points but not the CPU time. With the reference buffer's settling run at 20 ps in place of 10 ps, the sampling period still moved by 0.729 ps a cycle after 150 ns at ss, over the 0.2 ps that the testbench allows, and the testbench stopped. With the detector runs at 6.6 ps (1/25 of the tank period) in place of 3.3 ps, the testbench took 10% fewer time points and 97, 92 and 95 CPU seconds at tt, ss and ff against 109, 88 and 99. The totals moved by under 0.01 pA, but the held voltage by up to 1.9 mV and the sampler pull by 0.05 dB.
- Cause: a larger step costs more CPU time a point, so the total hardly fell. The settling run's error at ss was not traced. At tt the 20 ps settling step gave 0.038 ps, as 10 ps does.
- Fix: both steps are kept at 10 ps and 3.3 ps.
- Run: leakage testbench at tt, ss and ff with each step (commit ca3798f and scratch variants of it).

### CPU share of the fll testbench
- Failed: the fll testbench was to take a share of 6 CPU minutes a corner for the five block benches, and it takes 1.5 to 1.8 on the loaded machine (90, 89 and 106 s at tt, ss and ff).
- Cause: it runs two copies of pfd and fll_pump, 830 devices, at 2903 time points, about 30 ms a point. Its step and its pauses are part of the dead-zone search. Saving only the vectors that the control section reads gave the same figures and 86 s against 81 s for the full deck run beside it, so the saved vectors cost nothing that shows.
- Fix: none. The testbench is unchanged.
- Run: fll testbench at tt, ss and ff on commit ca3798f, and the deck with and without a save list side by side at tt (scratch).

### Short pulses swallowed at ss cold
- Failed: at the ss cold crossing the redesigned pump gave a dead zone of +0.665 / −0.705 ns, and acquire pumped +0.6 and +1.2 fC at ±0.3 ns and −31.8 / +40.9 fC at ±1.0 ns, against about ±20 and ±80 fC elsewhere (fll testbench at ss cold, commit 8f1bf03). tt, ss and ff were within their rows.
- Cause: the device that stopped each start ramp near the NMOS threshold held the ramp above the trip of the inverter after it, because at ss, −40 °C and 1.14 V the NMOS threshold rises past that trip. Every delayed pulse then started late or not at all.
- Fix: the start ramps run to ground. The dead zone is then ±0.425 ns at ss cold and within both rows at every corner and crossing, and acquire pumps −20.2 / +13.7 fC at ±0.3 ns there (fll testbench at tt, ss, ff and the three crossings, commit 780d1f6).
- Run: fll testbench at the crossings.
