# Oscillator design notes

The oscillator is an NMOS cross-coupled pair on the off-chip coil, with two tail devices whose gates are AC-coupled to the tank and a third tail device for the constant mode. This note records what did not work on the way to the present circuit and why. The runs named here are at tt unless a corner is given.

## Measured figures

vamp is 0.71 of vdd (0.852 V at 1.2 V) in every run. The band figures come from vco_bands (64 settings, switched mode, schematic) and the start-up figures from vco_startup (band 16, vtune 0.6 V).

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 5.594 | 5.428 | 5.727 |
| f_high_ghz | 6.469 | 6.360 | 6.545 |
| overlap_mhz | 56.9 | 77.2 | 53.8 |
| step_mhz | 24.8 | 26.6 | 23.0 |
| least_span_steps | 3.32 | 3.76 | 3.25 |
| max_device_v (band sweep) | 1.28 | 1.20 | 1.36 |
| amplitude_switched_v | 0.70 | 0.54 | 0.83 |
| power_switched_mw | 4.77 | 3.97 | 5.73 |
| start_switched_ns | 4.3 | 6.5 | 3.0 |
| amplitude_constant_v | 0.64 | 0.49 | 0.74 |
| power_constant_mw | 4.69 | 3.81 | 5.64 |
| start_constant_ns | 3.8 | 6.2 | 2.6 |
| largest tank voltage in the start-up (V) | 1.59 | 1.42 | 1.80 |

Note that the start-up overshoot (up to 1.15 V differential at ff) lifts the tank to 1.80 V above vss for a few nanoseconds. The pairs that vco_bands probes stay under 1.5 V, but the pair and varactor gates see that voltage against the substrate.

## Grounded switched tail has no stable amplitude

What failed: with the two switched-tail sources on vss, the integrator pulled the tail bias down from the rail, the amplitude fell to about 0.4 V and then the oscillation collapsed to zero within 10 ns. It restarted only after the bias had climbed back, so the loop would have settled into a relaxation cycle.

Cause: a tail gated by the tank draws more average current as the amplitude grows, faster than the amplitude itself, so at a fixed bias the oscillator has a stable state at zero and another near the voltage limit and none in between. An amplitude loop of a few MHz cannot hold an equilibrium that is unstable on the nanosecond scale of the tank envelope.

Fix: the tail sources meet on node vsrc, which has 3.75 pF to vss and 100 ohm (xrsrc) to vss. The average tail current is then vsrc / 100 ohm, and vsrc can only follow the tail-gate peaks, so the current rises with the amplitude by k/100 ohm at most. The equilibrium is stable while the vsrc drop exceeds k times the single-ended amplitude (0.45 V against 0.3 V).

Run: first closed-loop transient of the grounded version (400 ns, tail bias at 0.55 V when the oscillation stopped).

## Varactor Q with rfmode=1

What failed: one 10 um by 0.5 um device with five fingers had a Q of 5 to 7 at 6 GHz.

Cause: the rf model puts a fixed gate resistance (rgo = 40 ohm) in every instance, whatever its width.

Fix: 18 instances of 1 um by 0.3 um in parallel through the multiplier, which divides that resistance. The Q is then 8 at the steepest bias and 15 to 45 elsewhere.

Run: small-signal sweep of the varactor alone over vtune 0 to 1.2 V.

## Two-stage integrator stuck at the rail

What failed: a Miller two-stage integrator held the tail bias at vdd for more than 300 ns after the tank had started, with the tank at 0.96 V differential and 7.3 mW.

Cause: at start-up the output stage sits in triode at the rail and the first-stage output has to slew across the whole Miller capacitor before the output moves.

Fix: a single-stage integrator (5-transistor OTA on 1.5 pF). Its output range of about 0.4 to 1.15 V covers the tail bias in both modes.

Run: closed-loop transients of both modes, 300 ns.

## Hard pull-down of the switched-tail gates in the constant mode

What failed: in the constant mode the amplitude settled at 0.6 V and the tank lost 0.3 mS.

Cause: a 4 um pull-down shorted each 1.2 pF coupling capacitor through about 160 ohm, a lossy branch across the tank.

Fix: a 0.5 um by 2 um pull-down, which is open at 6 GHz and still holds the gate DC at vss. The ungated tail then sees the swing around 0 V and conducts only tens of microamps at the peaks.

Run: closed-loop transient of the constant mode, 600 ns.

## Efficiency of the switched tail

What failed: the switched tail was expected to deliver close to twice its average current at the fundamental, like a class-C stage, which would give about 3 mW.

Cause: the tail gate swing is only about 0.28 V, comparable to the gate voltage range over which the devices go from off to the pulse current, and the gate capacitance of the conducting tail compresses the top of its own drive. The tail conducts over most of the cycle, with the current two to five times higher at the peaks than at the zero crossings. The fundamental of the tank current is then about 1.35 times the average, close to the 4/pi of a constant tail.

Fix: none within the topology. The pair and tail are made wide (128 um and 256 um) so that they steer the current with little overdrive, and the amplitude target is kept near the bottom of its range.

Run: probed transients with fixed tail bias and current monitors on the pair and tail.

## Amplitude jump across the bank in the bands bench

What failed: the bands bench reported negative spans for the top bands at vtune 0.9 V (overlap -24.6 MHz at tt).

Cause: the bench stepped from band 31 straight to band 0 at the start of the high-vtune half. The coil's parallel resistance grows with the square of frequency, so the amplitude jumped from 0.67 V to 1.0 V, and the integrator needs about 200 ns to bring it back. The frequency falls by about 0.35 GHz per volt of differential amplitude (the varactor and the pair capacitance depend on the swing), so the top bands read 80 MHz low.

Fix: the bench sweeps the high-vtune half from band 31 down to band 0, so no setting starts with a jump across the bank, and the integrator tail current was doubled to 20 uA for a faster loop.

Run: vco_bands at tt before and after the change.

## Bank steps at the major carries

What failed: the steps at codes 8, 16 and 24 were 35 to 53 MHz against 23 MHz elsewhere.

Cause: at a carry the lower bits open, and their middle nodes must charge from 0 V to vbank through the pull-up devices before their junction capacitance drops to its reverse-biased value. With 0.3 um pull-ups this took longer than the 3 ns the bench allowed.

Fix: pull-ups scaled with the bit (0.4 um to 1.8 um), a 4 um source follower for vbank and 4 ns of settling per setting in the bench. The carries are still about 5 MHz larger than the mean step because the fixed parts of each bit do not scale.

Run: vco_bands at tt, band table in vco_bands.csv.

## Amplitude spread over corners

What failed: with the same vamp fraction of vdd, the loop held about 0.58 V differential at ss and 0.87 V at ff, against 0.76 V at tt (band 16). At ff the switched tail then draws more than 6 mW.

Cause: the loop balances the detector followers (xmd1, xmd2), which conduct only near the peaks, against the replica xmr, which conducts all the time at a higher current density. The difference of their gate-source voltages moves by about 50 mV between ss at 125 C and ff at -40 C, several times the thermal-voltage term expected of devices in weak inversion. The vdd-referenced target (vdd - vamp) adds another 5% each way.

Fix: not found. A replica at 12 times, rather than 16 times, the detector density and a detector that sees only the differential swing (each follower's source coupled to the other tank side) both left the ratio of the ff and ss amplitudes near 1.4. The vamp fraction is set to 0.71 of vdd, which keeps ff under 6 mW and leaves ss near 0.55 V.

Run: 150 ns closed-loop checks at band 9, vtune 0.3 V, at ss and ff, and vco_bands at all three corners.
