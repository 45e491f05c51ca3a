# Closed-loop integration notes

The loop was first closed on behavioural stand-ins (`bench/behavioural.sp`: an oscillator that integrates its phase, an ideal sample-and-hold with a pulsed transconductor, and the plan's 20 kΩ, 27 pF and 0.8 pF filter). From a 30 ps error it settled to 0.55 ps in 40 reference cycles with the plan's loop gain, and the sign was right. The transistor blocks were then brought into the whole deck. This note records what failed on the way and how it was mended. The runs are at tt.

## The operating point of the whole deck did not converge

What failed: ngspice's gmin and source stepping both failed on the whole deck, and its transient fallback stopped with "timestep too small" after about 4 minutes. Each block converged on its own.

Cause: several nodes have no DC path of their own. vtune and the filter capacitor are held only by leakage when both pumps are off, and the dynamic nodes of the TSPC dividers float when their clock stands still. Newton steps on the near-singular matrix went to NaN.

Fix: the bench sets `rshunt=1e9`, which puts 1 GΩ from every node to ground. The operating point then converges by source stepping in about 20 s. At 1.26 V the shunt leaks at most 1.3 nA, against about 45 nA of average pump current per ps of time error. A shunt of 1 TΩ was not enough.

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
