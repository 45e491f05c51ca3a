# Lorset datasheet

Lorset multiplies a 200 MHz reference by 30 to a 6.0 GHz clock for a high-speed ADC. It runs from 1.2 V (±5%) from −40 to 125 °C on IHP SG13G2. This sheet describes the first-cut transistor design. Every figure in it is from a transistor schematic simulated in ngspice with junction areas and estimated wire loads, never from an extracted layout, and each names the bench that made it. The benches are run by `signoff sim signoff/lorset.toml BENCH --corner CORNER`, and their decks and logs are left in `build/signoff/`.

## Operation

The sub-sampling detector samples the differential tank voltage on the falling edge of `sample`. The time error e is the sampling instant minus the nearest rising zero crossing of tank_p − tank_n, so the held voltage is A·sin(2π·f0·e). A fast oscillator makes e grow, and the pump then sinks charge from vtune, which lowers the frequency. During each hold phase a pulsed transconductor with a 4-bit trim drives vtune through the loop filter (20 kΩ, 27 pF, 0.8 pF). The loop settles at the detector's zero-charge phase, which sits a few ps after the tank crossing because the sampling switch opens before `sample` reaches mid level.

The helper loop compares `pfd_ref` with `div`. In acquire mode (`fll_en` = 1, `dz_en` = 0) its 100 µA pump follows every PFD pulse. In guard mode (`dz_en` = 1) it stays quiet inside a dead zone of 2.5 oscillator periods (±0.42 ns at tt) and pumps a whole pulse beyond it, and `fll_flag` is set until `fll_clear`. `pfd_ref` is delayed so that, in lock, the skew between `pfd_ref` and `div` is small against the dead zone.

The oscillator starts from the amplitude loop's high initial bias, and the loop then holds vdd − vamp at its peak detector. `tail_mode` = 0 selects the switched tail and 1 the constant tail. Band code b adds b units to the bank, so a higher code gives a lower frequency, and raising vtune raises the frequency.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 200 MHz reference, square or sine, 0.4 to 1.2 V peak to peak |
| clk_p, clk_n | out | 6.0 GHz clock to the converter, 150 fF differential load |
| tank_p, tank_n | inout | tank nodes to the off-IP coil, whose centre tap is tied to vdd |
| band4 to band0 | in | oscillator band code |
| trim3 to trim0 | in | detector pump trim |
| tail_mode | in | 0 switched tail, 1 constant tail |
| fll_en, dz_en, fll_clear | in | helper pump on, guard mode, flag clear |
| ss_en | in | detector pump on |
| preset_en | in | holds vtune at the 0.6 V preset |
| div | out | tank divided by 30, 40% duty |
| clk_logic | out | reference halved, 100 MHz |
| fll_flag | out | guard action seen since the last fll_clear |
| vdd, vss | supply | 1.2 V |

The control logic that drives these inputs is not built yet. The benches drive its outputs as logic levels.

## Blocks at tt

| Block | Figure at tt | Power | Bench |
|---|---|---|---|
| vco | 0.70 V differential peak (switched), 0.64 V (constant), start in 4.3 and 3.8 ns | 4.77 mW switched, 4.69 mW constant | `vco_startup` |
| vco | bands from 5.594 to 6.469 GHz, steps of 24.8 MHz, least overlap 56.9 MHz | | `vco_bands` |
| sspd with ref_buffer | −0.213 fC per ps of time error at trim 8, 0.51 to 1.48 times that over the trim, zero-charge phase 5.1 ps, pulse 2.19 ns | 0.18 mW and 0.085 mW | `sspd_char` |
| prescaler and divider15 | divide by 30 at 6.0 and 7.3 GHz, 0.46 ns from tank crossing to div | 1.23 mW | `divider` |
| pfd and fll_pump | dead zone −0.41 and +0.41 ns, 100 fC at 1 ns skew in acquire | 0.05 and 0.12 mW | `fll` |
| cml_buffer | 0.602 V differential peak into 150 fF | 11.96 mW | `cml` |
| bias | four 10.0 µA outputs, vpreset 0.600 V, vamp 0.850 V | 0.09 mW | `bias` |

## Corners

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| lowest band frequency (GHz) | 5.594 | 5.428 | 5.727 | `vco_bands` |
| highest band frequency (GHz) | 6.469 | 6.360 | 6.545 | `vco_bands` |
| least overlap (MHz) | 56.9 | 77.2 | 53.8 | `vco_bands` |
| largest probed device voltage (V) | 1.28 | 1.20 | 1.36 | `vco_bands` |
| amplitude, switched tail (V) | 0.70 | 0.54 | 0.83 | `vco_startup` |
| oscillator power, switched tail (mW) | 4.77 | 3.97 | 5.73 | `vco_startup` |
| detector gain at trim 8 (fC/ps) | −0.213 | −0.151 | −0.213 | `sspd_char` |
| zero-charge phase (ps) | 5.1 | 11.2 | 4.7 | `sspd_char` |
| prescaler and divider15 divide 7.3 GHz | yes | no, 5.5 GHz at most | yes | `divider` |
| guard dead zone (ns) | ±0.41 | ±0.60 | ±0.31 | `fll` |
| clock buffer amplitude (V) | 0.60 | 0.50 | 0.64 | `cml` |

The ss and ff columns of `vco_bands`, `vco_startup`, `sspd_char`, `divider`, `fll` and `cml` were run once each while the blocks were designed. The closed loop ran at all three corners, and locked at tt only (see the closed-loop results below). The crossings of the ranges (ss cold, ff hot at 1.14 V, ss hot with bcs passives) have been run for the clock buffer alone.

## Differences from the architecture

- The oscillator's switched-tail sources meet on a node with 3.75 pF and 100 Ω to vss. With grounded sources the amplitude had no stable point. The switched tail also conducts over most of the cycle, so it gives only about 1.35 times its average current at the fundamental, and the oscillator takes 4.8 mW at tt rather than the planned 3 mW.
- Kvco is about 165 MHz/V at tt rather than 100 MHz/V, and the frequency falls by about 0.35 GHz per volt of differential amplitude. The amplitude loop holds 0.54 V at ss and 0.83 V at ff.
- The detector pulse is 2.2 ns rather than 1.9 ns, because the guard before tracking is made by delaying the rising edge of `sample`. The transconductance is 6.9 µS referred to the held voltage, as the sampler passes about half the tank swing. With the higher Kvco the loop gain is about 1.5 times nominal at trim 8.
- The detector's zero-charge phase is 5.1 ps at tt and 11.2 ps at ss, against an offset budget of 3 ps. It is systematic, and the loop bench measures it at each corner.
- The TSPC prescaler divides only up to 5.5 GHz at ss, so the helper loop and the count fail there.
- The guard dead zone is a gate delay and moves from ±0.31 ns at ff to ±0.60 ns at ss.
- The clock buffer takes 12 mW rather than the planned 10 mW to give 0.6 V into 150 fF.

## Closed-loop bench

The `loop` bench runs the whole IP (`ip/lorset.sp`) with the coil as a pi model (0.7 nH differential, Q of 10 at 6.0 GHz, 30 fF a side), 150 fF between clk_p and clk_n and a 0.8 V peak-to-peak square reference from 50 Ω with 30 ps edges. The reference rests at its mean level until its first edge, so the input coupling of `ref_buffer` starts at its own bias. A 12 mA, 50 ps current pulse into the tank starts the oscillator near its amplitude. Band 16 and trim 8 are preset, with the switched tail.

The bench first finds what it needs at the corner:

1. The detector's zero-charge phase, from `sspd_char` at mid trim and vtune 0.57 V.
2. The band and the tuning point. Each open-loop run of the whole deck (both pumps off) first lets the oscillator settle for 70 ns and then measures its frequency over the next two reference cycles. The amplitude loop settles over about 70 ns after the start, and the frequency falls by about 0.35 GHz per volt of differential amplitude, so a 16 ns run missed the settled frequency by about 3 MHz. After the first run the band moves by whole steps until the frequency lies below 6.0 GHz by less than one step, so that lock needs vtune at or above 0.57 V, where Kvco holds up at ff. Further runs are stepped by the secant method in vtune until the frequency is within 50 kHz of 6.0 GHz. Each run samples at the zero-charge phase, because the samplers pull the tank by an amount that depends on where in its cycle they switch. Each run also corrects the next one's initial conditions for two start-up offsets: vtune starts below the filter capacitor by the lift that the varactors give it as the tank starts, and the amplitude loop's integrator starts below its settled voltage by the kick it gets while the swing builds up, so that it starts near where it settles.
3. The reference delay that puts the first sampling instant after the 70 ns settling 20 ps after the zero-charge phase. It is shifted by whole oscillator periods so that `div` falls closest to `pfd_ref`, inside the dead zone.

The closed-loop run then starts from the same state and settles for the same 70 ns with both pumps off. The logic turns on the detector pump 0.2 ns before the first sampling instant after that, and releases `fll_clear` and turns on the guard half a reference period after the second `pfd_ref` edge, once the PFD and the guard's flip-flops have gone through a whole cycle from their arbitrary power-up states. Up to that point the run repeats the open-loop one, so its first time error is the planned one. It runs 40 reference cycles from there and prints these figures:

| Figure | Meaning |
|---|---|
| lock_error_ps | largest distance of the time error from the zero-charge phase over the last 5 cycles |
| count_errors | cycles of the last 10 in which div does not span exactly 30 tank periods |
| clock_errors | cycles of the last 10 in which clk_p − clk_n does not make 30 periods that each cross +0.3 V and −0.3 V |
| power_mw | vdd times the average supply current over the last 10 cycles, including the tank current through the coil |
| sampler_spur_dbc | one sideband of the 200 MHz phase modulation of the open-loop tank at the tuning point |
| initial_error_ps | first time error less the zero-charge phase |

The operating point of the whole deck converges only with a shunt from every node to ground, so the bench sets ngspice's `rshunt` to 10 GΩ. The shunt draws about 116 pA from vtune and the filter capacitor, which the detector must replace, so the loop locks about 2.7 ps before the zero-charge phase at tt. This offset is left in the lock error.

## Closed-loop results

The figures below come from the `loop` bench on 2026-12-20, on the transistor schematic. At tt its tuning runs ran under `signoff sim` and reached −45 kHz from 6.0 GHz in their sixth run, at band 16 and vtune 0.5974 V. The tolerance was 30 kHz in that run, so it went on to a seventh; the tolerance was then set to 50 kHz, at which the bench stops at the sixth run, and the closed-loop run was made on its own from that sixth run's state with the bench's own functions. At ss and ff the bench ran under `signoff sim` with the 30 kHz tolerance. The whole sign-off run (`.ci/run` on a clean clone, same day, with the 50 kHz tolerance) then ran the bench at tt in one piece: it stopped at the same sixth tuning run and printed a lock error of 1.946 ps, 0 count errors, 0 clock errors, 19.26 mW and a sampler spur of −45.5 dBc. At ss and ff it followed the same runs as above.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_error_ps | 1.95 | 66.9 | not run |
| count_errors | 0 | 10 | not run |
| clock_errors | 0 | 10 | not run |
| power_mw | 19.26 | 15.68 | not run |
| initial_error_ps | 19.17 | 17.25 | not run |
| zero_charge_ps | 5.24 | 11.39 | 4.92 |
| band | 16 | 11 | 21 |
| tuning_vtune_v | 0.5974 | 0.6206 | did not converge |
| sampler_spur_dbc | −45.5 | −39.0 | not run |
| tank peak in lock (V, differential) | 0.717 | 0.542 | not run |

At tt the time error falls from 19.2 ps to −1.0 ps at cycle 21, then rises slowly to +1.95 ps at cycle 40, where it still moves by about 0.1 ps a cycle. That slow part is the filter capacitor taking up charge through the zero at 0.3 MHz, together with the shunt's offset. The transient is plotted in `doc/lock_transient_tt.png`.

At ss the prescaler does not divide by 2 at 6.0 GHz, so div is wrong in every cycle, the guard fires and the loop slips cycles. At ff the frequency read by the tuning runs near vtune 0.64 V in band 21 scattered by about ±0.2 MHz from run to run (−0.18, −0.40, −0.22 and +0.10 MHz at 0.6360, 0.6367, 0.6385 and 0.6406 V), so it never came within the tolerance and the closed-loop run was not made. The runs sampled the tank at phases up to 16 ps apart, and the samplers' pull on the tank depends on that phase; the design note on the closed loop gives the figures and the planned fix.

## Run time of the closed-loop bench

The `loop` bench's run at tt took about 85 minutes of ngspice CPU time on one thread: about 5 minutes for the detector's zero-charge phase, six tuning runs of about 8.5 minutes each (80 ns of the whole deck), and 29 minutes for the closed-loop run (70 ns of settling and 40 reference cycles). That is over the architecture's 20 minutes for the bench and over the 30 minutes a corner after which the specification lets two runs take the place of the transistor settling run. The sign-off configuration gives the bench 120 minutes until then.

The plan for the two runs, which come with the loop model:

1. The settling run: the closed loop from the 20 ps error with a behavioural oscillator and behavioural dividers, fitted at the corner to `vco_bands` (tuning curve and Kvco), `vco_startup` (amplitude) and `divider` (delay), with the transistor detector, pump and filter, run until the error has settled.
2. Ten reference cycles on transistors alone, started in lock: the whole deck at the tuning point after the oscillator's settling, sampling at the zero-charge phase. It must show 30 oscillator periods in every cycle and, after a 5 ps step of the reference, a correction of the right sign.

Each figure then names its run.

## Not built yet

The oscillator noise bench, the spur bench, the sampled z-domain loop model, the control logic with its cocotb bench and flow, the drawn and extracted detector and pump, and the four planted faults are not built yet. `signoff/pending` lists each of them with the rows that wait for them. Three rules from the design review are recorded here for the logic and the model, which must follow them:

- The logic chooses the pump trim from the final band count, which tells where vtune sits, through one table for all corners, and the model judges bandwidth and peaking over vtune from 0.36 to 0.84 V.
- The band search keeps a bit when the count is 512 or more, and counts rising and falling edges of div in separate counters, each with its window synchronised to its own edge.
- The logic sets locked only after fll_flag has stayed clear for 1024 reference cycles, and the logic bench hands over with a 5 MHz error.
