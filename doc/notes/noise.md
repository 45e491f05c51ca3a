# Oscillator noise estimate

ngspice has no periodic noise analysis, so the oscillator's phase noise is an estimate built on the linear time-variant model of Hajimiri and Lee. The `vco_noise` bench simulates the oscillator with the bias cell, the bench coil, the other blocks' 130 fF of tank load and the loop filter's capacitors on vtune, at band 16 and vtune 0.6 V. From transistor runs it takes the impulse sensitivity function (ISF) of the tank, the device noise spectra at the bias points of one period, the signed transfer of each low-frequency source to the tank, and the closed-loop gain of the amplitude loop. Every figure in this note is an estimate on the schematic, never on an extracted layout, and none of them is a random jitter read from a noiseless transient.

## How the estimate is made

A fine transient, stepped at 1/200 of the period, starts from a preset state near the settled oscillation (see Start states below), checks over 2.5 to 4.9 ns that frequency and amplitude have stopped moving, and then applies 20 triangular charge kicks of 1.5% of q_max from tank_n into tank_p. The kicks are spaced by whole periods plus 1/20 of a period, so their phases step evenly around the cycle. For each kick the excess phase of the tank's zero crossings is fitted by a line over 0.65 ns before the kick and over 0.65 ns that starts 1.5 ns after it. The shift between the two lines at the kick time, scaled by q_max over the kick charge, is the ISF at that phase. The 1.5 ns lets the amplitude relax, so the phase that the amplitude pulls through the varactor and pair capacitance (AM-PM) is part of the ISF. q_max is the differential amplitude times the capacitance that tunes the 0.7 nH coil to the measured frequency, and a Fourier series of six harmonics is fitted to the 20 points.

In the same run every node of the oscillator is read at 24 equally spaced points of the period before the first kick. A second deck pins each node at those voltages through a 1 MH choke, which holds the operating point but is open at every analysis frequency, holds the tank nodes with DC sources, and runs `.noise` of the differential current into those sources, 0.5 (i(tank_p) − i(tank_n)), at the carrier and from 1 kHz to 100 MHz. The device spectra are grouped by source:

| Source | Devices |
|---|---|
| tank | coil loss, bank switches and pull-ups, varactors, fixed and bank capacitors |
| pair | the cross-coupled pair |
| tail | tail transistors, their gate resistors and coupling capacitors, the source network |
| loop | peak detector, integrator, mode switches and the bias cell |
| varactor bias | a buffer or bias network that drives the varactor, through Kvco (none in the first cut) |

The loop filter's resistor and capacitors belong to the bench and are left out, because the loop model counts the filter's noise.

A voltage on the varactor's bias modulates the frequency rather than injecting charge, so the pinned deck cannot see it as a tank current. Each such node is listed in the bench's `FREQUENCY_SOURCES` with the devices that drive it, and its noise voltage, from `.noise` at that node averaged over the bias points, gives L = Kvco² S_v / (2 f²). The first-cut oscillator drives its varactor straight from vtune, so the list is empty until the redesign adds a buffer.

The white part of each source uses its spectrum at the carrier, S(x), through the effective ISF, the ISF times the noise-modulating function sqrt(S(x)/S_max):

    L_white(f) = rms(Γ_eff)² · S_max / (2 q_max² (2π f)²)

The low-frequency part converts only through the mean of the effective ISF, so its sign over the cycle matters. Each pair and tail transistor has a test current source from drain to source, and a small-signal run at each bias point gives the sign of its transfer to the tank current. Devices on the tank take one sign over the whole cycle, and the other tail devices take the sign of the amplitude loop's output node, through which they reach the tank. Then

    L_flicker(f) = mean(Γ · s(x) · sqrt(S(x, f)))² / (2 q_max² (2π f)²)

The switched tail's noise-modulating function is also read from its own drain current over the period, the sum of both tail transistors. It gives the share of the period in which the tail carries less than 10% of its peak current.

## The amplitude loop

The pinned deck cuts the amplitude loop, because the held tank cannot carry an envelope back to the peak detector. The loop's own noise is therefore referred to its reference input (vamp) and reaches the frequency through the closed loop:

    L_loop(f) = K_amp² · S_ref(f) / (2 f²) / (1 + (2π f τ)²)

K_amp is the frequency change per volt on vamp with the loop closed, and τ its time constant, both from a 5 mV step of vamp in a coarse run of every mode. A response that settles within the run gives its final value and the time to 63% of it, and a slower one is fitted by one exponential from where it has covered half of its change. S_ref is the noise of the loop's devices at vamp. The peak detector's followers conduct only near the peaks, so its output is a switched node. A device whose noise reaches the integrator through the detector is taken as a Norton current into the detector's output, averaged over the cycle, into the cycle's mean admittance there. A device after the detector is referred back through the integrator's gain, and the detector's output follows vamp one for one.

The upconversion of the pair's and tail's own low-frequency noise is still computed with the loop open. The loop would take out the part of it that acts through the amplitude, so those terms are upper bounds at offsets inside its bandwidth.

## Supply pushing and Kvco

Two coarse runs, stepped at 1/50 of the period, at vdd + 10 mV and vdd − 10 mV with vtune held only by the filter capacitors (0.8 pF, and 20 kΩ with 27 pF), give the frequency over 25 to 33 ns after a preset start. A run whose frequency moves more than 0.1 MHz from the window 17 to 25 ns is refused. Both runs start the same way, so what is left of their start transients cancels in the difference. After its windows the plus run steps vamp for the amplitude loop. In the switched mode the minus run then lifts vtune and the filter node together by 20 mV with two charge pulses, so no current flows in the filter resistor, and Kvco is the frequency step over the measured vtune step.

## Start states

From a cold start the amplitude loop settles over 100 to 200 ns, which the CPU budget does not allow in every run. Each run therefore starts from a state taken from an earlier run of the same bench and kept in `bench/vco_noise_start.json`: the mean of every oscillator node over whole periods of a settled run, less the jump that node takes in the first nanosecond while the tank is kicked from rest to its amplitude, and the start kick's charge. The jump correction matters most for vtune, which the varactors lift by about 9 mV at tt as the swing starts, and for the tail gates. The fine runs start from the mean of the plus and minus states. When a state is missing, names other nodes than the netlist, or its run drifts, the bench settles it afresh in runs of 200 ns, measures the jumps, carries on, and writes the new states to `start_state.json` in its run folder. Such a refresh costs about 90 s of CPU for each state, and the start table must then be updated from that file.

The equal-power mode shifts vamp until the constant tail draws the switched tail's power within 1.5% in the coarse runs, and the bench refuses a final mismatch above 3%.

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| pn_1mhz_dbc, switched tail (dBc/Hz, estimate) | −95.3 | −102.1 | −90.4 | at most −104 |
| power_mw, switched tail | 4.86 | 3.91 | 5.91 | at most 6 |
| tail_gain_db (estimate) | −10.3 | 3.8 | −2.9 | at least 3 (stretch) |
| tail_quiet_share | 0 | 0 | 0 | at least 0.25 |
| pushing_mhz_per_v, larger magnitude | 238.7 | 98.3 | 315.3 | at most 50 |
| pushing, switched and constant (MHz/V) | −238.7, −175.7 | −85.6, −98.3 | −315.3, −260.0 | |
| pn_fallback_1mhz_dbc, constant tail (dBc/Hz, estimate) | −112.5 | −96.0 | −94.1 | |
| pn_equal_1mhz_dbc, constant tail at equal power (dBc/Hz, estimate) | −105.7 | −98.3 | −93.4 | |
| power, constant tail and at equal power (mW) | 4.73, 4.92 | 3.74, 3.95 | 5.73, 5.97 | |
| amplitude, switched, constant, equal power (V differential peak) | 0.708, 0.643, 0.668 | 0.523, 0.475, 0.508 | 0.841, 0.755, 0.779 | |
| frequency, switched (GHz) | 5.986 | 5.840 | 6.088 | |
| Kvco at vtune 0.6 V (MHz/V) | 214 | 244 | 193 | |
| amplitude loop gain, switched, constant, equal power (MHz/V of vamp) | 397, 30, 108 | −159, −311, −237 | 786, 499, 544 | |
| amplitude loop time constant, same order (ns) | 40, 18, 16 | 64, 31, 29 | 26, 20, 20 | |
| amplitude loop noise at its reference, 1 MHz, switched (nV/√Hz) | 62 | 71 | 55 | |
| share of the switched total at 1 MHz: loop, tank, tail, pair (%) | 98.9, 0.4, 0.5, 0.2 | 89.6, 4.3, 2.9, 3.3 | 99.4, 0.1, 0.5, 0.0 | |
| CPU time of the bench (s) | 398 | 389 | 412 | 420 |

The figures come from `signoff sim signoff/lorset.toml vco_noise --corner CORNER` on the schematic of the first-cut oscillator (ip/vco.sp and ip/bias.sp of this branch). The CPU times were taken while other simulations kept the machine's eight cores five to nine deep, which slows each run by about a third. `doc/phase_noise_tt.png` plots the phase noise by source for the switched tail and the constant tail at equal power at tt.

The switched tail misses the specification's −104 dBc/Hz at every corner, and the amplitude loop is the dominant source everywhere. Its detector and replica add about 60 nV/√Hz at 1 MHz at the reference (the replica follower xmr about a third, each 50 kΩ detector gate resistor a tenth), and the oscillator turns every volt on vamp into 397 MHz at tt and 786 MHz at ff. Most of that gain is the frequency's dependence on amplitude, about 0.35 GHz per volt of differential swing, times the loop's gain from vamp to the swing. Without the loop, the switched tail would sit near −115 dBc/Hz at tt, where the tank, the tail and the pair share the rest. The tail does not switch: its current only swings from 2.1 to 5.8 mA over the period at tt, so its quiet share is 0 and the switched tail gives no gain over the constant tail at tt and ff. At ss the constant tail's loop gain (−311 MHz/V) is the larger, which is why the tail gain reads 3.8 dB there.

To meet the row, the amplitude loop must move the frequency far less per volt of its own noise: a loop gain near 100 MHz/V, or a detector and replica about four times quieter, would bring the loop term to about −107 dBc/Hz at tt. A loop bandwidth well under 1 MHz would also remove it at 1 MHz, but the tail's own low-frequency noise would then reach the amplitude unchecked.

Note that the loop gain is the least certain input. At ss the switched loop settles slowly and with a lag, and the same step gave −138 MHz/V from a 97 ns run and −168 MHz/V from a 129 ns run, against −159 MHz/V from the 113 ns run used here. That spread moves the ss figure by about ±1 dB. The ISF's rms changed by 3% when the kick windows were cut from 0.8 to 0.65 ns, which moves the white terms by about 0.3 dB.

## Design failures

Each entry names the run that showed it.

**Restart from rest drifts.** A preset of the settled node means with the tank kicked from rest drifted by 3.4 MHz over the first 35 ns (trial restart at tt, coarse steps). The varactors lift vtune by about 9 mV as the swing starts, and the tail gates and vbank shift, and all of them then relax through the filter and the 8 ns tail-gate coupling. Fix: each node is preset below its settled mean by the jump it takes in the first nanosecond, which left 0.2 MHz of drift over 24 ns.

**Restart from a snapshot fails.** Starting with every node and coil current at a snapshot of the oscillation (`uic`) dropped the amplitude from 0.71 to 0.48 V within a nanosecond (trial at tt), because the kit devices' internal nodes start at 0 V. The approach was dropped.

**The open amplitude loop overstated its noise.** With the loop cut in the pinned deck, the integrator's open-loop gain carried the detector's noise to the tail, and the loop alone gave −83 dBc/Hz at 1 MHz (first vco_noise run at tt). Fix: the loop's noise is referred to vamp and applied through the closed loop's gain, measured by a step of vamp.

**Averaged frozen spectra overstated the detector.** Averaging the frozen spectra at the control node over the cycle gave 103 nV/√Hz at the reference (vco_noise at tt), because the detector's output is a high impedance for most of the period and that part dominates the mean of |Z|². Fix: a Norton current at the detector output, averaged over the cycle, into the cycle's mean admittance, which gave 62 nV/√Hz.

**Integrated plots read as spectra.** A noise analysis of one point makes no integrated plot, so the bench wrote the integrated totals of the third analysis as spectra, and the loop's share read 0.07% (vco_noise at tt). Fix: the spectra are taken from noise1, 3, 5 and 7, and the reader refuses a plot that is not a spectral density.

**Slow start at ss.** At ss the start kick overshoots to 0.60 V against 0.52 V and relaxes over 2 ns, so the settling check over 1.0 to 3.4 ns saw 2.2 MHz of drift (vco_noise at ss). Fix: the check windows run from 2.5 to 4.9 ns and the first kick is at 5 ns.

**Slow settling at ff.** At ff 200 ns of settling left 0.08 MHz of drift, and a restart from the corrected state still moved 0.12 MHz between 9 to 17 and 17 to 25 ns (vco_noise at ff). Fix: a refresh repeats its 200 ns runs until they settle, and the supply runs read their frequency from 17 to 33 ns.

**Amplitude step fits.** At ff the constant tail's loop settles within 20 ns with a small overshoot, and the exponential fit found no time constant (vco_noise at ff). A response that has settled within the run now gives its final value and its time to 63%, and only a slower one is fitted.

**CPU budget.** With its own kicks in each of the three modes the bench took 553 to 565 s at tt (vco_noise at tt). The fallback mode now reuses the equal-power mode's ISF, the kick fit windows are 0.65 ns and the amplitude steps are shorter, which brought every corner under 420 s.

**Oscillator rows missed.** The first-cut oscillator misses the phase-noise row at every corner, with the amplitude loop as the dominant source, and the project rows tail_quiet (0 at every corner) and pushing (up to 315 MHz/V at ff). The oscillator is being redesigned, and these rows stand in the pending list with their figures.

## Interface for the loop model

`bench/vco_noise.py` provides `estimate(environment, folder, modes=("switched", "constant"))`. `environment` is a dict with `corner`, `header`, `netlist` (the sign-off header and netlist) and `vdd`, as the bench's own `environment()` builds it from `SIGNOFF_*`, and `folder` receives the decks and logs. The start states come from the bench's start table for that corner. It returns a dict keyed by mode, each with:

| Key | Meaning |
|---|---|
| offsets_hz | offsets of the spectrum, 1 kHz to 100 MHz, two a decade |
| level_dbc_hz | total phase noise at those offsets (estimate) |
| sources_dbc_hz | phase noise of each source at those offsets |
| shares | each source's share of the total at 1 MHz |
| pn_1mhz_dbc | total at 1 MHz |
| frequency_hz, amplitude_v, power_mw, q_max_c | operating point of the kicked run |
| isf | phases and values of the measured ISF |
| tail_current_a | tail drain current over one period, 200 points |
| pushing_hz_per_v, kvco_hz_per_v | from the two supply runs (Kvco in the switched mode, and in every mode once the varactor has a buffer) |
| amplitude_loop | gain_hz_per_v and tau_s of the amplitude loop |

`lorset.noise.integrated_jitter(offsets_hz, level_dbc_hz, low_hz, high_hz, carrier_hz)` returns the rms jitter in seconds of a single-sideband spectrum over a band. It integrates each segment as a power law between its points, counts both sidebands, and refuses a band that the spectrum does not cover.
