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
| 3 | TRIM_SW | 3:0 pump trim for the switched tail | 3 | read and write |
| 4 | TRIM_CONST | 3:0 pump trim for the constant tail | 4 | read and write |
| 5 | STATUS | 0 locked, 1 lost, 2 cal_fail, 7:4 state | 0x00 | read; a one written to bit 1 clears lost |
| 6 | BAND | 4:0 band of the last successful calibration | 16 | read |
| 7 | TRIM | 3:0 trim of the calibration for the mode in CTRL | 8 | read |

Bits without a register read as zero. CTRL resets with enable and auto_relock set, so the logic calibrates and locks from reset without any register access. The trim registers reset to the values that the loop model proposes (3 for TRIM_SW, 4 for TRIM_CONST). lost stays set until it is cleared through STATUS, and a loss in the same cycle wins over the clear.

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

Every figure below comes from a transistor schematic in ngspice with estimated wire loads, or from the loop model fed by such runs, and none from an extracted layout. Each table names the bench that made it. Unless a table says otherwise, the figures come from the sign-off run (`signoff run signoff/lorset.toml`) of commit 53672ae. The sign-off run does not run `sspd_char`, `cml` and `bias`, which judge no row, so their figures come from their owners' runs, named in the detector, clock buffer and helper loop design notes. You can repeat any bench with `signoff sim signoff/lorset.toml BENCH --corner CORNER`. Phase noise and jitter are estimates from simulated sensitivities and device noise. The corners are tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, wcs passives) and ff (1.26 V, −40 °C, bcs passives).

### Summary

| Figure | tt | ss | ff | Limit | Source and run |
|---|---|---|---|---|---|
| Lowest band, band 31 at vtune 0.3 V (GHz) | 5.671 | 5.527 | 5.817 | at most 5.85 | schematic, `vco_bands` |
| Highest band, band 0 at vtune 0.9 V (GHz) | 6.385 | 6.262 | 6.501 | at least 6.15 | schematic, `vco_bands` |
| Least band overlap (MHz) | 46.3 | 28.2 | 62.8 | at least 1 | schematic, `vco_bands` |
| Phase noise at 1 MHz, switched tail (dBc/Hz, estimate) | −94.6 | −94.5 | −95.9 | at most −104, missed | schematic, `vco_noise` |
| Phase noise at 1 MHz, constant tail at equal power (dBc/Hz, estimate) | −95.1 | −94.6 | −98.3 | | schematic, `vco_noise` |
| Oscillator power, switched tail (mW) | 4.88 | 5.30 | 4.55 | at most 6 | schematic, `vco_noise` |
| Tail under 10% of its peak (share of the period) | 0.305 | 0.28 | 0.31 | at least 0.25 | schematic, `vco_noise` |
| Supply pushing, switched and constant (MHz/V) | 63.0, 36.1 | 44.7, 43.2 | 69.1, 51.2 | at most 50, missed | schematic, `vco_noise` |
| Loop bandwidth after trim over vtune 0.36 to 0.84 V, both tails (MHz) | 2.75 to 4.98 | 2.52 to 4.99 | 2.32 to 4.71 | 2 to 6 | model, `model` |
| Peaking after trim (dB) | 0.98 | 0.90 | 1.30 | at most 1.5 | model, `model` |
| Lock time from reset, switched and constant (µs) | 12.6, 12.5 | 13.3, 13.1 | 12.8, 12.5 | at most 20 | RTL against the model, `model` |
| Jitter, 10 kHz to 100 MHz, switched and constant tail (ps, estimate) | 0.54, 0.51 | 0.61, 0.59 | 0.52, 0.36 | at most 1.5 and 2.0 | model with the lean oscillator estimate, `model` |
| Lock error, settled (ps) | 3.21 | 3.51 | 3.49 | at most 5 | schematic settling run, `loop` |
| Divider count errors in the last 10 cycles | 0 | 0 | 0 | 0 | whole-IP transistor run, `loop` |
| Converter clock errors in the last 10 cycles | 0 | 0 | 0 | 0 | whole-IP transistor run, `loop` |
| Total power in lock (mW) | 18.6 | 17.4 | 19.3 | at most 36 at tt | whole-IP transistor run, `loop` |
| Transistor run against the model after a 20 ps step (%) | 0.9 | 14.5 | 7.9 | at most 20 | `loop` |
| Spur from the samplers pulling the tank (dBc) | −50.5 | −47.8 | −54.4 | at most −40 | schematic spur run, `loop` |
| Largest device voltage (V) | 1.80 | 1.72 | 1.88 | at most 1.5, missed | schematic, `vco_bands` |

The `loop` bench first runs the start sequence on its own (the preset for one cycle, then the helper pump in acquire for two), which logs the preset and the acquire pump. The settling run then starts at the hand-over from a 20 ps error, with vtune and the filter's integrator at the model's steady state, and runs until the error has moved less than 0.05 ps in each of five cycles: 51, 56 and 59 cycles after the hand-over at tt, ss and ff. The whole IP then starts from that state with its varactor buffer solved at the start's vtune, and a two-cycle tune run moves vtune to where the whole IP's tank runs at 6.0 GHz. The model, started with the drift measured before the 20 ps reference step (+8.1 to +11.3 MHz), stays within 14.5% of the step of the transistor run. At tt and ff the error falls within ten cycles of the step (from +18.2 to +12.5 ps at tt). At ss the error was still rising by 0.7 ps a cycle before the step, and after it the error goes on rising, from +19.6 to +23.9 ps, although vtune is kicked 1.8 mV down against its trend and the rise slows from 0.90 to 0.16 ps a cycle, so the bench's correction_sign is 0 at ss and stands on `signoff/pending` (the ss figures in this sentence are from the sign-off run of commit 939b46f; correction_sign is 0 at ss again in that of commit 53672ae). The settling run's error ends 3 to 5 ps below the model's, because its detector gives more charge in the closed loop than the detector run to which the model is fitted (8% at tt to 25% at ff in the loop design note's runs).

### Oscillator

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| amplitude, switched and constant (V, differential peak) | 0.806, 0.808 | 0.849, 0.852 | 0.742, 0.745 | `vco_startup` |
| start from zero swing, switched and constant (ns) | 4.8, 3.7 | 6.4, 4.4 | 4.0, 3.3 | `vco_startup` |
| frequency drift over the last 10 ns of the start step (MHz) | 0.020 | 0.013 | 0.021 | `vco_startup` |
| power, switched and constant (mW) | 4.95, 5.41 | 5.33, 5.89 | 4.58, 4.95 | `vco_startup` |
| Kvco over vtune 0.36 to 0.84 V (MHz/V) | 108 to 163 | 87 to 150 | 127 to 193 | oscillator scratch runs on the earlier bank (oscillator design note) |
| band step, mean over the bank (MHz) | 20.7 | 21.8 | 19.2 | `vco_bands` |
| least band span, vtune 0.3 to 0.9 V (band steps) | 3.34 | 2.57 | 4.26 | `vco_bands` |
| tank load of the clock buffer, detector and prescaler (fF a side) | 105.9 | 106.8 | 104.6 | `vco_bands` |
| tail gain at equal power (dB, estimate) | −0.5 | −0.2 | −2.5 | `vco_noise` |

The band figures come from the oscillator on the bias block with the bench coil and, on each tank side, the capacitance and resistance that the clock buffer, detector and prescaler present at that corner, measured with the tank driven at 6.0 GHz. The bank is read at vtune 0.3 and 0.9 V, the lowest band at a 1 ps step and the rest at 3 ps, which reads the highest band a few MHz low. With those loads 6.0 GHz lies in band 16 at tt (5.941 to 6.016 GHz).

The amplitude loop's own noise makes 91 to 94% of the switched tail's phase noise at 1 MHz (`vco_noise`, every corner), through the oscillator's 235 to 280 MHz per volt of amplitude reference. The switched tail therefore does not yet gain over the constant tail, and phase noise and pushing stay open on `signoff/pending`. The largest device voltage is the pair's drain junction, which sits on the tank and so reaches vdd plus half the amplitude.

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

The logic adds a step from one table to TRIM_SW or TRIM_CONST, looked up by the final band count's offset from 512. The table and the reset trims were proposed by the loop model over tt, ss and ff, and the same file is read by the model.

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
| lowest and highest band, vtune 0.3 and 0.9 V (GHz; ss cold on commit 7d3cd11, the others on 53672ae) | 5.511, 6.273 | 5.817, 6.462 | 5.890, 6.568 | `vco_bands` |
| least overlap (MHz, as above) | 42.0 | 44.7 | 40.2 | `vco_bands` |
| largest device voltage (V, as above) | 1.68 | 1.78 | 1.77 | `vco_bands` |
| amplitude, switched (V, commit 53672ae) | 0.707 | 0.835 | 0.912 | `vco_startup` |
| start-step drift, worst mode (MHz, commit 53672ae) | 0.090 | 0.070 | 0.003 | `vco_startup` |
| guard dead zone (ns, commit 780d1f6) | ±0.425 | ±0.425 | ±0.375 | `fll` |
| detector gain at trim 8 (fC/ps) | −0.209 | −0.188 | −0.157 | `sspd_char` |
| zero-charge time error (ps) | 11.6 | 4.7 | 12.1 | `sspd_char` |
| largest total current into vtune (pA, commit 7d3cd11) | 1.9 | 49.4 | 8.2 | `leakage` |
| divides by 30 at every band | yes | yes | yes | `divider` |
| divides by 30 up to 7.3 GHz | no, 6.82 GHz | yes | no, 7.13 GHz | `divider` |
| clock buffer (V, differential peak) | 0.585 | 0.487 | 0.475 | `cml` |
| oscillator power, switched and constant (mW, commit 53672ae) | 4.08, 4.46 | 5.23, 5.98 | 5.28, 5.82 | `vco_startup` |
| bias outputs (µA), vamp (V) | 6.31, 0.785 | 16.54, 0.831 | 14.70, 0.775 | `bias` |

`vco_bands` and `vco_startup` also ran at ff hot (ff, bcs, 1.26 V, 125 °C) and ff cold at low supply (ff, bcs, 1.14 V, −40 °C), and `vco_noise` at ff hot.

| Figure | ff hot | ff cold, 1.14 V | Bench |
|---|---|---|---|
| lowest and highest band, vtune 0.3 and 0.9 V (GHz; ff hot on commit 53672ae, ff cold on 7d3cd11) | 5.817, 6.446 | 5.815, 6.495 | `vco_bands` |
| least overlap (MHz, as above) | 45.4 | 59.4 | `vco_bands` |
| largest device voltage (V, as above) | 1.96 | 1.70 | `vco_bands` |
| amplitude, switched (V, commit 53672ae) | 0.908 | 0.739 | `vco_startup` |
| start-step drift, worst mode (MHz, commit 53672ae) | 0.143 | 0.008 | `vco_startup` |
| oscillator power, switched and constant (mW, commit 53672ae) | 6.31, 7.26 | 4.12, 4.43 | `vco_startup` |
| oscillator power, switched (mW, commit 53672ae, from the supply runs) | 6.29 | not run | `vco_noise` |
| phase noise at 1 MHz, switched (dBc/Hz, estimate, commit 53672ae) | none, the bench stops | not run | `vco_noise` |
| tail under 10% of its peak (share of the period, commit 53672ae) | none, the bench stops | not run | `vco_noise` |
| supply pushing, switched and constant (MHz/V, commit 53672ae) | none, the bench stops | not run | `vco_noise` |

At ff hot the amplitude loop runs out of range, because the sink's ceiling follows ibias, and the steal device cannot take the 37 µA that the ceiling holds above the tank's need there. The switched tail then draws 6.31 mW at 0.908 V and its start drifts 0.143 MHz over its last 10 ns, and `vco_noise` stops there, because no shift of the amplitude reference brings the constant tail (7.26 mW) down to the switched tail's 6.29 mW, so phase noise, pushing and the tail's quiet share have no figure at ff hot. Three figures miss at the other crossings: the lowest band at ss hot with bcs passives (5.890 GHz against 5.85), 7.3 GHz in the divider at ss cold and ss hot, and the device voltage at all five. They are listed on `signoff/pending`. vtune leakage at ff hot and 1.14 V is met by only 0.6 pA, and 34.7 pA of it is the varactor buffer's input.

## Run time

The table gives the CPU minutes of each bench at one corner in the sign-off run of commit 13ca149 (`signoff run signoff/lorset.toml`), alone on an 8-core machine. The command benches report their own CPU time (for `vco_noise`, ngspice's alone, about 5 s less than the bench). For the deck benches (`vco_startup`, `divider`, `fll`) and `logic`, the table gives the run's wall time in the clean-clone `.ci/run` of commit 780d1f6, since each is a single simulation and signoff does not report it, and the same holds for the fault reruns.

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 10.25 | 10.85 | 10.06 |
| `model` | 5.07 | 5.67 | 5.03 |
| `model`, rerun for the filter fault (commit 780d1f6) | 4.04 | 4.39 | 4.34 |
| `vco_noise` | 4.62 | 4.58 | 5.18 |
| `vco_bands` | 5.0 | 5.1 | 4.9 |
| `vco_startup` (wall, commit 780d1f6) | 2.12 | 1.89 | 1.65 |
| `divider` (wall, commit 780d1f6) | 0.81 | 0.83 | 0.83 |
| `fll` (wall, commit 780d1f6), also rerun for the guard fault | 0.38 | 0.39 | 0.40 |
| `leakage` (commit 939b46f) | 0.87 | 0.87 | 0.80 |
| `logic` (wall, once, commit 780d1f6), also rerun for the logic fault | 0.62 | | |

`vco_bands` measures the reading blocks' load (about 0.4 minutes), then runs its sweep (about 3.1 minutes) beside the 1 ps run of the lowest band (about 1.8 minutes). The spec check took 872 s and the fault check 393 s, against 715 and 298 s in the clean-clone `.ci/run` of commit 780d1f6, which took 17 min 17 s and 88 CPU minutes in all. The whole run took 21 min 6 s and 107 CPU minutes (user and system time under /usr/bin/time), within the architecture's 150, and the two checks 21.1 minutes, within CI's 30 minutes on 8 cores. The `loop` and `model` benches run some of their simulations side by side (the loop design note, section Run time, and the model design note), so they take two cores at times. signoff starts the benches in the order of the rows that need them, so the loop bench, whose rows come after those of the oscillator and the model in the locked limits, starts a few minutes into the spec check.

CPU time on this machine moves with its load. `vco_bands` took 2.15 CPU minutes in the run of commit 780d1f6 against 3.68 in the sign-off run of commit 9438b3a, with the same netlist and bench. The clean-clone `.ci/run` of commit 780d1f6 on two of the machine's cores (`taskset -c 0,1`, nothing else running) took 46 min 13 s and 89 CPU minutes, within the 90 minutes that CI is given on two cores. `sspd_char`, `cml` and `bias` judge no row, so the sign-off run does not run them.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and the run that gave it, and every part that is not built: the drawn and extracted detector and pump with the spur bench, the logic's flow, and the layout fault. The main open design items are the amplitude loop's noise (phase noise), supply pushing at tt and ff, the device voltage of the pair's drain junctions on a tank held at vdd, the divider's 7.3 GHz margin at ss, and the oscillator's power at ff, 1.26 V and 125 °C, where the amplitude loop runs out of range (6.31 mW, see Crossings). The oscillator design note records three attempts at the phase noise, of which the best trial circuit reached −103.5 dBc/Hz at tt but collapsed in its start at ff.
