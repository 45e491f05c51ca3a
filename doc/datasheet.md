# Lorset datasheet

Lorset multiplies a 200 MHz reference by 30 to a 6.0 GHz sampling clock for a high-speed ADC. It runs from 1.2 V (±5%) over −40 to 125 °C on IHP SG13G2. A sub-sampling detector samples the oscillator's tank on the reference edge, so no divider sits in the locked path, and a pulsed transconductance pump drives a passive second-order filter. A helper frequency-locked loop pulls the oscillator in and then stands guard, and the control logic calibrates the band and the pump trim, hands over and watches lock.

Every analog block is a hand-written SPICE subcircuit in `ip/` on sg13_lv devices, rppd resistors and cap_cmim capacitors, with estimated wire loads. The control logic is synthesisable SystemVerilog in `rtl/`. The loop model is `lorset/model.py`. No block is drawn yet, so no figure in this sheet comes from an extracted layout.

## Operation

### Oscillator

The oscillator is an NMOS cross-coupled pair on the off-chip coil, whose centre tap is tied to vdd. With `tail_mode` low, two tail devices with their gates AC-coupled to the tank conduct only around the peaks of their own side, so the tail current and its noise flow while the tank is least sensitive. With `tail_mode` high a cascode tail with a constant bias takes over. An amplitude loop holds the tank at 0.8 V differential peak in both modes, from a reference held against vdd. A 5-bit binary bank sets the band, and an AC-coupled varactor, driven from vtune through a unity-gain buffer, tunes within it. Band code b adds b units to the bank, so a higher code gives a lower frequency, and raising vtune raises the frequency.

### Sub-sampling detector and pump

The detector samples tank_p − tank_n on the falling edge of `sample`. The time error e is the sampling instant minus the nearest rising zero crossing, so the held voltage is A·sin(2π·f0·e). During each hold phase the pulsed transconductor turns the held voltage into charge on vtune through the loop filter. A fast oscillator makes e grow, and the pump then sinks charge from vtune. The loop settles at the detector's zero-charge phase, a few ps after the tank crossing. A 4-bit trim sets the pump's gain.

### Helper loop

The prescaler (TSPC ÷2, clocked straight from the tank) and divider15 give `div`. The PFD compares `div` with `pfd_ref`. In acquire (`fll_en` high, `dz_en` low) the 100 µA helper pump follows every PFD pulse. In guard (`dz_en` high) it stays quiet inside a dead zone of about 2.5 oscillator periods and pumps a whole pulse beyond it, and `fll_flag` is set until `fll_clear`.

### Control logic

`lorset_ctrl` runs on clk_logic, the reference halved to 100 MHz. From reset it starts the oscillator on the constant tail, switches to the tail mode in CTRL, searches the band by counting div with vtune held at the preset, adds the pump trim step for the final count, runs the helper loop in acquire, hands over to the detector with the helper in guard and watches lock. It sets locked only after fll_flag has stayed clear for 1024 reference cycles and the last two counts lie within 2 of 512. A change of tail mode restarts the calibration. A search that cannot reach 6.0 GHz sets cal_fail and leaves the helper pump off.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 200 MHz reference, square or sine, 0.4 to 1.2 V peak to peak |
| clk_p, clk_n | out | 6.0 GHz clock to the converter, 150 fF differential load |
| tank_p, tank_n | inout | tank nodes to the off-IP coil, whose centre tap is tied to vdd |
| rst_n | in | logic reset, asserted low |
| addr, wdata, write, rdata | in, in, in, out | register port on clk_logic (3, 8, 1 and 8 bits) |
| div | out | tank divided by 30, 40% duty |
| clk_logic | out | reference halved, 100 MHz |
| vdd, vss | supply | 1.2 V |

The analog core (`ip/lorset.sp`) also brings out band4 to band0, trim3 to trim0, tail_mode, fll_en, dz_en, ss_en, preset_en, fll_clear and fll_flag. The control logic drives them as the tables below describe.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 tail_mode (0 switched, 1 constant), 2 auto_relock, 3 manual | 0x05 | read and write |
| 1 | BAND_SET | 4:0 band used when manual is set | 16 | read and write |
| 2 | TRIM_SET | 3:0 trim used when manual is set | 8 | read and write |
| 3 | TRIM_SW | 3:0 pump trim for the switched tail | 8 | read and write |
| 4 | TRIM_CONST | 3:0 pump trim for the constant tail | 8 | read and write |
| 5 | STATUS | 0 locked, 1 lost, 2 cal_fail, 7:4 state | 0x00 | read; a one written to bit 1 clears lost |
| 6 | BAND | 4:0 band of the last successful calibration | 16 | read |
| 7 | TRIM | 3:0 trim of the calibration for the mode in CTRL | 8 | read |

Bits without a register read as zero. CTRL resets with enable and auto_relock set, so the logic calibrates and locks from reset without any register access. The trim registers reset to the middle code. lost stays set until it is cleared through STATUS, and a loss in the same cycle wins over the clear.

| state | Step |
|---|---|
| 0 | idle |
| 1 | start |
| 2 | mode |
| 3 | search |
| 4 | acquire |
| 5 | handover |
| 6 | track |
| 7 | fail |

## Start-up and calibration

While enable is set the logic runs through the steps below. Each output follows its step one clk_logic cycle later, because the outputs are registered. From reset, the hand-over ends 15.3 µs after the start.

| Step | Length | tail_mode | preset_en | fll_en | dz_en | ss_en | fll_clear |
|---|---|---|---|---|---|---|---|
| idle (enable clear) | | 1 | 1 | 0 | 0 | 0 | 1 |
| start | 150 cycles, 1.5 µs | 1 | 1 | 0 | 0 | 0 | 1 |
| mode | 50 cycles, 0.5 µs | CTRL | 1 | 0 | 0 | 0 | 1 |
| search | 830 cycles, 8.3 µs | CTRL | 1 | 0 | 0 | 0 | 1 |
| acquire | 200 cycles, 2.0 µs | CTRL | 0 | 1 | 0 | 0 | 1 |
| handover | 300 cycles, 3.0 µs | CTRL | 0 | 1 | 1 | 1 | pulsed |
| track | until a restart | CTRL | 0 | 1 | 1 | 1 | pulsed |
| fail | until a restart | CTRL | 1 | 0 | 0 | 0 | 1 |


## Results

Every figure below comes from a transistor schematic in ngspice with estimated wire loads, or from the loop model fed by such runs, and none from an extracted layout. Each table names the bench that made it. Unless a table says otherwise, the figures come from the sign-off run of a clean-clone `.ci/run` of commit 780d1f6. The sign-off run does not run `sspd_char`, `cml` and `bias`, which judge no row, so their figures come from their owners' runs, named in the detector, clock buffer and helper loop design notes. You can repeat any bench with `signoff sim signoff/lorset.toml BENCH --corner CORNER`. Phase noise and jitter are estimates from simulated sensitivities and device noise. The corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, wcs passives) and ff (1.26 V, −40 °C, bcs passives).

### Summary

| Figure | tt | ss | ff | Limit | Source and run |
|---|---|---|---|---|---|
| Lowest band (GHz) | 5.677 | 5.543 | 5.812 | at most 5.85 | schematic, `vco_bands` |
| Highest band (GHz) | 6.401 | 6.296 | 6.498 | at least 6.15 | schematic, `vco_bands` |
| Least band overlap (MHz) | 46.0 | 29.8 | 59.8 | at least 1 | schematic, `vco_bands` |
| Phase noise at 1 MHz, switched tail (dBc/Hz, estimate) | −94.1 | −94.0 | −95.4 | at most −104, missed | schematic, `vco_noise` |
| Phase noise at 1 MHz, constant tail at equal power (dBc/Hz, estimate) | −98.2 | −93.6 | −98.0 | | schematic, `vco_noise` |
| Oscillator power, switched tail (mW) | 4.82 | 5.24 | 4.51 | at most 6 | schematic, `vco_noise` |
| Tail under 10% of its peak (share of the period) | 0.31 | 0.28 | 0.31 | at least 0.25 | schematic, `vco_noise` |
| Supply pushing, switched and constant (MHz/V) | 62.1, 46.7 | 44.0, 42.8 | 69.8, 52.3 | at most 50, missed | schematic, `vco_noise` |
| Loop bandwidth after trim over vtune 0.36 to 0.84 V, both tails (MHz) | 2.75 to 5.01 | 2.49 to 4.99 | 2.32 to 4.77 | 2 to 6 | model, `model` |
| Peaking after trim (dB) | 0.98 | 0.90 | 1.30 | at most 1.5 | model, `model` |
| Lock time from reset, switched and constant (µs) | 12.4, 12.6 | 13.2, 13.2 | 13.2, 12.5 | at most 20 | RTL against the model, `model` |
| Jitter, 10 kHz to 100 MHz, switched and constant tail (ps, estimate) | 0.56, 0.36 | 0.65, 0.65 | 0.54, 0.37 | at most 1.5 and 2.0 | model with the lean oscillator estimate, `model` |
| Lock error, settled (ps) | 2.94 | 3.10 | 3.45 | at most 5 | schematic settling run, `loop` |
| Divider count errors in the last 10 cycles | 0 | 0 | 0 | 0 | whole-IP transistor run, `loop` |
| Converter clock errors in the last 10 cycles | 0 | 0 | 0 | 0 | whole-IP transistor run, `loop` |
| Total power in lock (mW) | 18.6 | 17.4 | 19.3 | at most 36 at tt | whole-IP transistor run, `loop` |
| Transistor run against the model after a 20 ps step (%) | 7.6 | 11.4 | 14.2 | at most 20 | `loop` |
| Spur from the samplers pulling the tank (dBc) | −50.1 | −48.0 | −54.7 | at most −40 | schematic spur run, `loop` |
| Largest device voltage (V) | 1.81 | 1.70 | 1.91 | at most 1.5, missed | schematic, `vco_bands` |

The `loop` bench first runs the start sequence on its own (the preset for one cycle, then the helper pump in acquire for two), which logs the preset and the acquire pump. The settling run then starts at the hand-over from a 20 ps error, with vtune and the filter's integrator at the model's steady state, and runs until the error has moved less than 0.05 ps in each of five cycles: 54, 50 and 52 cycles after the hand-over at tt, ss and ff. The whole IP then starts from that state with its varactor buffer solved at the start's vtune, and a two-cycle tune run moves vtune to where the whole IP's tank runs at 6.0 GHz. The model, started with the drift measured before the 20 ps reference step (+11.2 MHz at ff), stays within 14.2% of the step of the transistor run. The settling run's error ends 2 to 4 ps below the model's, because its detector gives 8% (tt) to 25% (ff) more charge in the closed loop than the detector run to which the model is fitted.

### Oscillator

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| amplitude, switched and constant (V, differential peak) | 0.807, 0.809 | 0.850, 0.854 | 0.743, 0.746 | `vco_startup` |
| start from zero swing, switched and constant (ns) | 4.7, 3.7 | 6.2, 4.4 | 4.0, 3.4 | `vco_startup` |
| frequency drift over the last 10 ns of the start step (MHz) | 0.012 | 0.014 | 0.012 | `vco_startup` |
| power, switched and constant (mW) | 4.89, 5.34 | 5.27, 5.81 | 4.53, 4.88 | `vco_startup` |
| Kvco over vtune 0.36 to 0.84 V (MHz/V) | 108 to 163 | 87 to 150 | 127 to 193 | oscillator scratch runs (oscillator design note) |
| band step at 0.6 V (MHz) | 20.8 | 22.2 | 19.2 | `vco_bands` |
| least band span, vtune 0.3 to 0.9 V (band steps) | 3.30 | 2.60 | 3.92 | `vco_bands` |
| tail gain at equal power (dB, estimate) | −4.1 | +0.4 | −2.6 | `vco_noise` |

The amplitude loop's own noise makes about 91% of the switched tail's phase noise at 1 MHz (`vco_noise`, every corner), through the oscillator's 250 to 295 MHz per volt of amplitude reference. The switched tail therefore does not yet gain over the constant tail, and phase noise and pushing stay open on `signoff/pending`. The largest device voltage is the pair's drain junction, which sits on the tank and so reaches vdd plus half the amplitude.

### Detector, helper loop, divider and vtune

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| detector gain at trim 8 (fC per ps of time error) | −0.201 | −0.165 | −0.221 | `sspd_char` |
| detector gain at trims 0 and 15 (fC/ps) | −0.068, −0.273 | −0.045, −0.197 | −0.075, −0.301 | `sspd_char` |
| zero-charge time error (ps) | 6.7 | 14.4 | 5.5 | `sspd_char` |
| pump pulse (ns) | 2.18 | 2.06 | 2.28 | `sspd_char` |
| pfd_ref after the sampling instant (ns) | 0.529 | 0.745 | 0.379 | `sspd_char` |
| guard dead zone, div late and early (ns) | ±0.415 | ±0.435 | ±0.385 | `fll` |
| helper pump in guard, no pumping (mW) | 0.147 | 0.128 | 0.175 | `fll` |
| divides by 30 at every band, with 0.34 and 0.46 V a side | yes | yes | yes | `divider` |
| divides by 30 up to 7.3 GHz | yes | no, 7.13 GHz | yes | `divider` |
| tank crossing to div (ns) | 0.365 | 0.504 | 0.269 | `divider` |
| prescaler and divider15 (mW) | 0.705 | 0.573 | 0.842 | `divider` |
| largest total current into vtune, both pumps off (pA) | 6.3 | 7.2 | 10.8 | `leakage` |
| clock buffer into 150 fF (V, differential peak) | 0.602 | 0.501 | 0.637 | `cml` |
| clock buffer (mW) | 11.96 | 9.87 | 13.49 | `cml` |

### Loop after trim

The logic adds a step from one table to TRIM_SW or TRIM_CONST, looked up by the final band count's offset from 512. The table and the reset trims (3 and 4) were proposed by the loop model over tt, ss and ff, and the same file is read by the model.

| Corner | Tail | Bandwidth (MHz) | Peaking (dB) | Gain against nominal |
|---|---|---|---|---|
| tt | switched | 2.75 to 4.84 | 0.98 | 0.84 to 1.40 |
| tt | constant | 2.91 to 5.01 | 0.94 | 0.89 to 1.45 |
| ss | switched | 2.49 to 4.81 | 0.90 | 0.76 to 1.38 |
| ss | constant | 2.57 to 4.99 | 0.88 | 0.78 to 1.43 |
| ff | switched | 2.32 to 4.77 | 1.30 | 0.71 to 1.41 |
| ff | constant | 2.53 to 4.13 | 1.22 | 0.78 to 1.23 |

These come from the `model` bench at each corner in the sign-off run of commit 780d1f6, whose model is fed by that corner's own characterisation.

## Crossings

Each block's shortest bench ran once at the crossings of the ranges, outside CI, with `signoff sim bench/crossings.toml BENCH --corner CROSSING`: ss cold (ss, wcs, 1.14 V, −40 °C), ff hot at low supply (ff, bcs, 1.14 V, 125 °C) and ss hot with bcs passives (1.14 V, 125 °C).

| Figure | ss cold | ff hot, 1.14 V | ss hot, bcs | Bench |
|---|---|---|---|---|
| lowest and highest band (GHz) | 5.532, 6.290 | 5.834, 6.495 | 5.899, 6.596 | `vco_bands` |
| least overlap (MHz) | 41.5 | 41.1 | 44.2 | `vco_bands` |
| largest device voltage (V) | 1.79 | 1.67 | 1.71 | `vco_bands` |
| amplitude, switched (V) | 0.72 | 0.84 | 0.913 | `vco_startup` |
| start-step drift, worst mode (MHz) | 0.071 | 0.061 | 0.013 | `vco_startup` |
| guard dead zone (ns, commit 780d1f6) | ±0.425 | ±0.425 | ±0.375 | `fll` |
| detector gain at trim 8 (fC/ps) | −0.209 | −0.188 | −0.157 | `sspd_char` |
| zero-charge time error (ps) | 11.6 | 4.7 | 12.1 | `sspd_char` |
| largest total current into vtune (pA) | 1.9 | 49.4 | 8.2 | `leakage` |
| divides by 30 at every band | yes | yes | yes | `divider` |
| divides by 30 up to 7.3 GHz | no, 6.82 GHz | yes | no, 7.13 GHz | `divider` |
| clock buffer (V, differential peak) | 0.585 | 0.487 | 0.475 | `cml` |
| oscillator power, switched and constant (mW, commit 324bf8e) | 4.11, 4.46 | 5.21, 5.95 | 5.22, 5.75 | `vco_startup` |
| bias outputs (µA), vamp (V) | 6.31, 0.785 | 16.54, 0.831 | 14.70, 0.775 | `bias` |

Three figures miss at the crossings: the lowest band at ss hot with bcs passives (5.899 GHz against 5.85), 7.3 GHz in the divider at ss cold and ss hot, and the device voltage at all three. They are listed on `signoff/pending`. vtune leakage at ff hot and 1.14 V is met by only 0.6 pA, and 34.7 pA of it is the varactor buffer's input.

## Run time

The table gives the CPU minutes of each bench at one corner in the sign-off run of a clean-clone `.ci/run` of commit 780d1f6, alone on an 8-core machine. The command benches report their own CPU time (for `vco_noise`, ngspice's alone, about 5 s less than the bench). For the deck benches (`vco_startup`, `divider`, `fll`) and `logic`, the table gives the run's wall time, since each is a single simulation.

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 9.79 | 10.08 | 9.39 |
| `model` | 4.12 | 4.34 | 4.45 |
| `model`, rerun for the filter fault | 4.04 | 4.39 | 4.34 |
| `vco_noise` | 3.77 | 3.73 | 4.83 |
| `vco_bands` | 2.15 | 2.13 | 2.17 |
| `vco_startup` (wall) | 2.12 | 1.89 | 1.65 |
| `divider` (wall) | 0.81 | 0.83 | 0.83 |
| `fll` (wall), also rerun for the guard fault | 0.38 | 0.39 | 0.40 |
| `leakage` | 0.83 | 0.82 | 0.78 |
| `logic` (wall, once), also rerun for the logic fault | 0.62 | | |

The whole `.ci/run` took 17 min 17 s and 88 CPU minutes (GNU time, installation and tests included), within CI's 30 minutes on 8 cores and the architecture's 150 CPU minutes. Its spec check took 715 s, and its fault check 298 s. The `loop` and `model` benches run some of their simulations side by side (the loop design note, section Run time, and the model design note), so they take two cores at times. The loop bench ended 8.8 to 9.3 minutes after it started. signoff starts the benches in the order of the rows that need them, so the loop bench, whose rows come after those of the oscillator and the model in the locked limits, started 2.5 to 2.9 minutes into the spec check.

CPU time on this machine moves with its load. `vco_bands`, which did not change, took 2.15 CPU minutes here against 3.68 in the sign-off run of commit 9438b3a. At that run's pace the whole run would take about 150 CPU minutes and 30 minutes of wall time, at the edge of both budgets. The same commit's `.ci/run` on two of the machine's cores (`taskset -c 0,1`, nothing else running) took 46 min 13 s and 89 CPU minutes, within the 90 minutes that CI is given on two cores. Its spec check took 2245 s and its fault check 505 s. `sspd_char`, `cml` and `bias` judge no row, so the sign-off run does not run them.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and the run that gave it, and every part that is not built: the drawn and extracted detector and pump with the spur bench, the logic's flow, and the layout fault. The main open design items are the amplitude loop's noise (phase noise), supply pushing at tt and ff, the device voltage of the pair's drain junctions on a tank held at vdd and the divider's 7.3 GHz margin at ss. The oscillator design note records three attempts at the phase noise, of which the best trial circuit reached −103.5 dBc/Hz at tt but collapsed in its start at ff.
