# Closed-loop integration notes

The loop was first closed on behavioural stand-ins (`bench/behavioural.sp`: an oscillator that integrates its phase, an ideal sample-and-hold with a pulsed transconductor, and the plan's 20 kΩ, 27 pF and 0.8 pF filter). From a 30 ps error it settled to 0.55 ps in 40 reference cycles with the plan's loop gain, and the sign was right. The transistor blocks were then brought into the whole deck. This note records what failed on the way and how it was mended. The runs are at tt.

## The operating point of the whole deck did not converge

What failed: ngspice's gmin and source stepping both failed on the whole deck, and its transient fallback stopped with "timestep too small" after about 4 minutes. Each block converged on its own.

Cause: several nodes have no DC path of their own. vtune and the filter capacitor are held only by leakage when both pumps are off, and the dynamic nodes of the TSPC dividers float when their clock stands still. Newton steps on the near-singular matrix went to NaN.

Fix: the bench sets ngspice's `rshunt` to 10 GΩ, which puts that resistance from every node to ground, and the operating point then converges by source stepping in about 20 s at tt, ss and ff. A weaker shunt of 100 GΩ converged only from a nodeset taken from a 10 GΩ point, and then not in every run (the bias cell's gate line was the trouble node), and 1 TΩ did not converge at all. The shunt's own cost is described below, under the 1 GΩ shunt.

Run: operating point of the whole deck with and without the shunt.

## The transient operating point lost the presets

What failed: with ngspice's transient operating point (`optran`) the deck started, but vtune began at 0.22 V instead of the 0.6 V preset and the tank was already swinging at t = 0.

Cause: the transient operating point runs a short pseudo-transient from an unsettled state and ignores `.ic`, so every slow node (the 27 pF filter capacitor, the coupling capacitors and the amplitude integrator) starts wherever that pseudo-transient left it.

Fix: the transient operating point is not used. The shunt above lets the true operating point converge, with `.ic` on vtune, the filter and the amplitude integrator.

Run: 10 ns of the whole deck with `optran 0 0 0 10p 3n 0`.

## The amplitude reference was at the wrong tap

What failed: in the first whole-deck run the amplitude integrator sat at the rail (1.2 V) and the tank swung 0.87 V differential.

Cause: the bias ladder gave vamp at its middle tap (0.6 V), while the oscillator's peak detector holds vdd − vamp and needs vamp at 0.71 of vdd.

Fix: vamp is taken from tap 17 of the 24-segment ladder (0.708 of vdd, 0.85 V at tt).

Run: 30 ns open-loop run of the whole deck, and `bias` at tt after the change.

## Tuning runs disagreed with each other

What failed: secant steps on vtune alone did not converge. At vtune 0.55, 0.562 and 0.582 V the open-loop frequency read 5.9974, 5.9944 and 5.9927 GHz, falling while vtune rose.

Cause: each run took the amplitude integrator's voltage from the end of the one before, and the integrator settles over about 100 ns, far longer than a 16 ns run. The frequency falls by about 0.35 GHz per volt of differential amplitude, so the change in amplitude outweighed the change in vtune.

Fix: Newton steps in vtune and the integrator voltage together, driving the frequency error and the integrator's slope to zero. At tt the sixth run was within 0.6 kHz of 6.0 GHz with the integrator moving by less than 0.001 mV/ns.

Run: the `loop` bench's tuning runs before and after the change.

## The helper pump emptied vtune at the start

What failed: the first closed-loop run slipped cycles from the start. vtune fell from 0.574 V to 0.19 V in the first 5 ns, and fll_flag was set from t = 0.

Cause: the PFD's kit flip-flops come out of the operating point in an arbitrary state, here with dn set. With the guard enabled from t = 0, the 100 µA pump sank current until the first pfd_ref edge reset the PFD. The flag flip-flop also came up set.

Fix: as the logic would, the bench holds both pumps off and fll_clear asserted until the hand-over. The detector pump starts 0.2 ns before the first sampling instant, and the guard starts 1 ns after the first pfd_ref edge, once the PFD has been reset.

Run: the `loop` bench's closed-loop run before and after the change.

## A 1 GΩ shunt moved the lock point by 30 ps

What failed: with the shunt at 1 GΩ the closed loop settled 30 ps before the detector's zero-charge phase and stayed there.

Cause: the shunt drew about 0.58 nA from vtune and as much from the filter capacitor. The loop can replace that charge only through the detector, whose gain is 0.213 fC per ps of time error in each 5 ns cycle, or 43 pA per ps, so 1.16 nA needs 27 ps of standing error. A type-II loop removes a frequency offset, not a standing current.

Fix: the shunt is 10 GΩ, the weakest at which the operating point converges in every run. It still draws about 116 pA, so the lock point sits about 2.7 ps before the zero-charge phase at tt. This is a cost of the simulation, not of the circuit, and it counts against the lock error. No correction is made for it.

Run: the `loop` bench's closed-loop run with the 1 GΩ shunt (error from 24 ps to -25 ps, flat after cycle 35).

## The samplers pull the tank by their switching phase

What failed: a tuning point found with the reference at an arbitrary phase did not carry over to the closed loop, where the sampling instants sit at the zero-charge phase.

Cause: when a sampler starts to track, its hold capacitor shares charge with the tank, and the kick depends on the tank voltage at that moment. The average frequency therefore depends on where in the tank's cycle the samplers switch. At tt it moved the tuning point by 2 mV of vtune, about 0.4 MHz.

Fix: every tuning run moves its reference so that the first sampling instant falls at the zero-charge phase, and the closed-loop run adds only the 20 ps initial error to that.

Run: the `loop` bench's tuning runs at tt before and after the change (vtune 0.5787 V and 0.5808 V).

## The oscillator's settling moved the lock point by 24 ps

What failed: with the tuning point found by 16 ns open-loop runs, the closed loop at tt ran from its 20 ps start through zero and settled near −24 ps from the zero-charge phase, flat over the last 8 cycles. The sign-off run of the landing before this one printed the same 24.0 ps for `lock_typical`.

Cause: the oscillator was not settled when the tuning runs measured it. A 150 ns open-loop run from the same start shows the amplitude rising from 0.692 to 0.715 V over about 70 ns, as the amplitude loop's integrator climbs from 0.910 to 0.917 V and the tail gates follow it, and the frequency falling by 3.2 MHz with it. The closed loop had to take that fall up on the filter capacitor. Its integral path has its zero at 0.3 MHz, so the charge comes in over about 100 reference cycles, and until then a standing time error of about 11 ps per MHz makes up the difference through the proportional path.

Fix: every tuning run and the closed-loop run first let the oscillator settle with both pumps off, and the tuning runs measure the frequency after that. The hand-over comes at the first sampling instant after the settling. Each tuning run also starts the integrator below its settled voltage by the kick that it got at the start of the run before, so that it settles sooner. The settling is 70 ns, which adds 14 reference cycles to every run. A trial with 40 ns was not kept: in its third tuning run at tt the frequency in the window still differed by 0.26 MHz from that of the 10 ns before it.

Run: the `loop` bench's closed-loop run at tt before the change (error −24.0 ps over the last 5 cycles), and a 150 ns open-loop run of the whole deck from its tuning point.

## The tuning runs do not converge at ff

What failed: at ff the `loop` bench's tuning runs moved to band 21 and then read −3.29, +0.31, −0.18, −0.40, −0.22 and +0.10 MHz at vtune 0.6136, 0.6381, 0.6360, 0.6367, 0.6385 and 0.6406 V. Near 0.64 V the readings scatter by about ±0.2 MHz from run to run while vtune moves by less than 1 mV, so the secant steps never came within the tolerance and the bench stopped without a closed-loop run.

Cause: the runs sampled the tank at different phases. Each run takes its reference delay from the run before, so that its first sampling instant in the measuring window falls at the zero-charge phase (4.9 ps at ff). But the new vtune changes the tank's frequency over the 70 ns before the window, which moves the tank's phase there by several ps. The last five runs sampled at 49.8, −6.9, 5.0, 8.5 and 9.0 ps. The samplers pull the tank by an amount that depends on that phase, and at ff the frequency moved by about 0.02 MHz per ps of it: tune5 and tune7, 2.5 mV of vtune apart, read −0.18 and −0.22 MHz, 15 ps apart in phase. The same effect, smaller, gives the ±50 kHz seen between the last tuning runs at tt.

Fix: not made yet. The bench should step the reference delay with vtune, from the phase change that the vtune step predicts, or treat the phase as a second unknown of the tuning. `lock_corners` stays on `signoff/pending` with this reason.

Run: the `loop` bench at ff on 2026-12-20, with the 70 ns settling.
