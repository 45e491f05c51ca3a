# Oscillator noise estimate

ngspice has no periodic noise analysis, so the oscillator's phase noise is an estimate built on the linear time-variant model of Hajimiri and Lee. The `vco_noise` bench simulates the oscillator with the bias cell, the bench coil, the other blocks' 130 fF of tank load and the loop filter's capacitors on vtune, at band 16 and vtune 0.6 V. From transistor runs it takes the impulse sensitivity function (ISF) of the tank, the device noise spectra at the bias points of one period, the signed transfer of each low-frequency source to the tank, the gain from the varactors' bias to the frequency, and the closed-loop gain of the amplitude loop. Every figure in this note is an estimate on the schematic, never on an extracted layout, and none of them is a random jitter read from a noiseless transient.

## How the estimate is made

A fine transient, stepped at 1/60 of the period, starts from a preset state near the settled oscillation (see Start states below), checks over 6.0 to 9.0 ns (25 ns later at ff) that frequency and amplitude have stopped moving, and then applies 20 triangular charge kicks of 1.5% of q_max from tank_n into tank_p. The kicks are spaced by whole periods plus 1/20 of a period, so their phases step evenly around the cycle, and their signs alternate, so the amplitude that each kick pulls is undone by the next one instead of piling up. The spacing is the fewest whole periods that hold 1.5 ns and a fit window of at least 0.55 ns, which is 13 periods between 5.86 and 6.34 GHz, and the window is stretched to fill them (0.58 ns in the equal-power mode at ff, 0.71 ns at ss). For each kick the excess phase of the tank's zero crossings is fitted by a line over one window before the kick and over one window that starts 1.5 ns after it. The shift between the two lines at the kick time, scaled by q_max over the signed kick charge, is the ISF at that phase. The 1.5 ns lets most of the amplitude relax, so most of the phase that the amplitude pulls through the varactor and pair capacitance (AM-PM) is part of the ISF. q_max is the differential amplitude times the capacitance that tunes the 0.7 nH coil to the measured frequency, and a Fourier series of six harmonics is fitted to the 20 points.

In the same run every node of the oscillator is read at 24 equally spaced points of the period before the first kick. A second deck pins each node at those voltages through a 1 MH choke, which holds the operating point but is open at every analysis frequency, holds the tank nodes with DC sources, and runs `.noise` of the differential current into those sources, 0.5 (i(tank_p) − i(tank_n)), at the carrier and from 1 kHz to 100 MHz. The device spectra are grouped by source:

| Source | Instances |
|---|---|
| tank | coil loss, bank units and vbank follower, varactors and their coupling capacitors, fixed capacitors |
| pair | xm1, xm2 |
| tail | switched tail xt1, xt2 with their gate coupling and vsw capacitor, constant tail xt3 with its gate switches, sink xsink and its enables, tail-gate and cascode bias |
| sink reference | mirror input xsd, ceiling xpf, steal device xsteal and their resistors |
| varactor buffer | xba, xbb, xbpa, xbpb, xbt, xcvar |
| varactor bias | gate resistors xrgp, xrgn and the vg filter xrf, xcf |
| loop | peak detector, replica, integrator, mode logic, the oscillator's bias mirrors and the bias cell with its amplitude reference |

The loop filter's resistor and capacitors belong to the bench and are left out, because the loop model counts the filter's noise.

The white part of each source uses its spectrum at the carrier, S(x), through the effective ISF, the ISF times the noise-modulating function sqrt(S(x)/S_max):

    L_white(f) = rms(Γ_eff)² · S_max / (2 q_max² (2π f)²)

The low-frequency part converts only through the mean of the effective ISF, so its sign over the cycle matters. Each pair and tail transistor and the sink have a test current source from drain to source, and a small-signal run at each bias point gives the sign of its transfer to the tank current. Devices on the tank take one sign over the whole cycle, the tail's other parts take the sink's sign, and the rest take the sign of the amplitude loop's control node (vctl). Then

    L_flicker(f) = mean(Γ · s(x) · sqrt(S(x, f)))² / (2 q_max² (2π f)²)

The tail's noise-modulating function is read from the channel current of the switched tail devices over the period (the sum of xt1 and xt2). Its share of the period under 10% of the peak is the tail_quiet_share figure.

## Noise on the varactors

A voltage on the varactors' bias moves the frequency rather than injecting charge, so the pinned deck cannot see it as a tank current. The varactor capacitance follows its gate (vgp, vgn) less its channel (vvar), so the deck also runs `.noise` of

    v_fm = v(vvar) − (v(vgp) + v(vgn)) / 2

and every device's share of it, averaged over the bias points, gives L_fm = (Kvco / G)² S_fm / (2 f²). Kvco is measured from vtune (see below), and G is the buffer's small-signal gain from vtune to vvar at 1 MHz, from the same deck. Treating one gate as half the varactor is exact only while both halves sit on the same part of their curve, which holds at the bias points because the tank is held symmetric.

## The amplitude loop

The pinned deck cuts the amplitude loop, because the held tank cannot carry an envelope back to the peak detector. The loop's own noise is therefore referred to its reference input (vamp) and reaches the frequency through the closed loop:

    L_loop(f) = K_amp² · S_ref(f) / (2 f²) / (1 + (2π f τ)²)

K_amp is the frequency change per volt on vamp with the loop closed, and τ its time constant, both from a 5 mV step of vamp in a coarse run of the switched and the constant mode. A response that settles within the run gives its final value and the time to 63% of it, and a slower one is fitted by one exponential from where it has covered half of its change. A response that still creeps and fits no time constant up to 1 µs is taken as it stands at the end of the run, with the time to 63% of that change, so the part of the creep seen in the run counts at full weight at 1 MHz. The equal-power mode uses the constant mode's K_amp and τ, because only its reference differs, and that saves a run.

S_ref is the noise of the loop's devices at vamp. The peak detector's followers conduct only near the peaks, so its output is a switched node. A device whose noise reaches the integrator through the detector is taken as a Norton current into the detector's output, averaged over the cycle, into the cycle's mean admittance there. A device after the detector is referred back through the integrator's gain, and the detector's output follows vamp one for one. The sink's reference devices act after the integrator, so their noise at the sink mirror (vmir) is referred back through the gain from the detector's output to vmir and reaches the frequency through the same closed loop.

The upconversion of the pair's and tail's own low-frequency noise, xsink included, is still computed with the loop open. The loop would take out the part of it that acts through the amplitude, so those terms are upper bounds at offsets inside its bandwidth.

## Supply pushing and Kvco

Two coarse runs, stepped at 1/50 of the period, at vdd + 10 mV and vdd − 10 mV with vtune held only by the filter capacitors (0.8 pF, and 20 kΩ with 27 pF), give the frequency over 19 to 25 ns after a preset start. A run whose frequency moves more than 0.1 MHz from the window 13 to 19 ns is refused. Both runs start the same way, so what is left of their start transients cancels in the difference. After its windows the plus run steps vamp for the amplitude loop. In both modes the minus run then lifts vtune and the filter node together by 20 mV with two charge pulses, so no current flows in the filter resistor, and Kvco is the frequency step over the measured vtune step.

Note that the coarse runs read about 2 MHz lower than the fine runs, because the trapezoidal rule lengthens the period by about (ωh)²/12, which is 0.13% at 1/50 of the period and 0.09% at 1/60. Pushing and Kvco are differences within one step size, so they are not affected, and the operating frequency is taken from the fine run.

## Start states

The amplitude loop settles over 50 to 100 ns, which the CPU budget does not allow in every run. Each run therefore starts from a state kept in `bench/vco_noise_start.json`: the mean of every oscillator node over whole periods of a settled run, less the jump that node takes in the first nanosecond after the tank is started at its settled charge, and that charge, C·A of the settled amplitude. The jump correction matters most for the AC-coupled tail gates and varactor gates, whose mean shifts as the swing starts and then relaxes over hundreds of nanoseconds. The fine runs start from the mean of the plus and minus states.

When a state is missing, names other nodes than the netlist, or its run drifts, the bench settles it afresh in runs of 120 ns, measures the jumps in a 6 ns run, carries on, and writes the new states to `start_state.json` in its run folder. Such a refresh costs about 90 s of CPU for each state, and you must then copy that file into the start table. After any change to ip/vco.sp or ip/bias.sp, empty the corner's entry in the table and run the bench once to refresh it.

The equal-power mode shifts vamp until the constant tail draws the switched tail's power within 1.5% in the settling runs, and the bench refuses a final mismatch above 3%.

## Lean estimate for the loop model

The model bench needs both modes' spectra within its own CPU budget, so `estimate(environment, folder, modes=("switched", "constant"), lean=True)` gives a cheaper estimate. Each mode has one coarse run, which is the full bench's plus run with the same supply, start state and amplitude step, and which reads 12 bias points. When the caller gives `kvco`, as the model bench does from its own tuning table (band 16 at 0.6 V), every mode takes it and no run steps vtune. Otherwise the first mode's run steps vtune at 85.5 ns, and its Kvco is lent to the other mode. No mode is kicked. The lean estimate uses the ideal tank's ISF, cos of the phase from the rising zero crossing, at each mode's own q_max. The lean estimate gives no pushing, and its frequency is the coarse run's.

The amplitude loop's fit is the input that matters most, and it moved by 16% between the plus run and a run at the nominal supply from the mean start state (full bench and lean estimate at tt). Repeating the plus run makes the lean loop agree with the full bench's. The ideal ISF leaves out the AM-PM part that the kicks catch, which carries most of the switched tail's upconverted noise, so the lean totals lie 0.1 to 0.5 dB under the full bench. Lending one mode's kicked ISF to the other did worse, and is kept in the design failures below.

Note that the model bench's jitter follows the amplitude loop's gain almost one for one, because the loop makes about 91% of the oscillator's noise and the oscillator about 99% of the jitter. A gain 2% higher raised jitter_ps by 1.9% and jitter_fallback_ps by 1.9%, and a time constant 2% longer lowered them by 0.3% and 0.2% (the lean estimate of the model bench at tt, recomputed from its stored runs). The step response creeps after its fast part, and its fit moves by 10% and more when the run's step size or the length of its response changes (attempts 9 and 10 below). The lean runs therefore stay exact repeats of the plus runs, and the lean estimate costs about 2.4 CPU minutes at tt.

## Results

The figures come from `signoff sim signoff/lorset.toml vco_noise --corner CORNER` on the schematic of ip/vco.sp and ip/bias.sp at commit 1acb531 (vco_noise at tt and ff). ss has the switched mode only, from `estimate(..., modes=("switched",))` on the same netlist (vco_noise estimate at ss), because the full bench at ss did not fit before the netlist froze. Every phase-noise figure is an estimate.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| pn_1mhz_dbc, switched tail (dBc/Hz) | −94.0 | −94.0 | −95.4 | at most −104 |
| power_mw, switched tail | 4.83 | 5.25 | 4.51 | at most 6 |
| tail_gain_db | −4.2 | not run | −2.6 | at least 3 (stretch) |
| tail_quiet_share | 0.31 | 0.28 | 0.315 | at least 0.25 |
| pushing_mhz_per_v, larger magnitude | 62.1 | 44.0 (switched only) | 69.8 | at most 50 |
| pushing, switched and constant (MHz/V) | +62.1, +46.7 | +44.0, not run | +69.8, +52.3 | |
| pn_fallback_1mhz_dbc, constant tail (dBc/Hz) | −98.1 | not run | −97.9 | |
| pn_equal_1mhz_dbc, constant tail at equal power (dBc/Hz) | −98.2 | not run | −98.0 | |
| power, constant tail and at equal power (mW) | 5.33, 4.92 | not run | 4.88, 4.52 | |
| amplitude, switched, constant, equal power (V differential peak) | 0.800, 0.809, 0.757 | 0.849, not run | 0.741, 0.746, 0.699 | |
| frequency, switched, fine run (GHz) | 6.007 | 5.876 | 6.136 | |
| Kvco at vtune 0.6 V, switched and constant (MHz/V) | 105, 109 | 80, not run | 162, 154 | |
| varactor buffer gain from vtune | 0.955 | | 0.967 | |
| amplitude loop gain, switched and constant (MHz/V of vamp) | 287, 191 | 249, not run | 295, 249 | |
| amplitude loop time constant, same order (ns) | 39, 19 | 32, not run | 32, 56 | |
| amplitude loop noise at its reference, 1 MHz, switched (nV/√Hz) | 96 | about 100 | 80 | |
| tail current, peak and least, switched (mA) | 9.20, 0.023 | | 8.14, 0.015 | |
| share of the switched total at 1 MHz: loop, tail, tank, pair, sink reference, varactor buffer, varactor bias (%) | 90.8, 7.5, 0.4, 0.3, 0.6, 0.2, 0.1 | 93.6, 4.3, 0.4, 0.2, 1.2, 0.2, 0.1 | 91.6, 6.6, 0.4, 0.2, 0.5, 0.4, 0.2 | |
| share of the fallback total at 1 MHz, same order (%) | 91.5, 6.3, 0.4, 0.3, 0.7, 0.6, 0.2 | not run | 93.9, 3.9, 0.4, 0.3, 0.5, 0.7, 0.3 | |
| CPU time of the bench with a full start table (s), commit 342ce39 | 377 | 365 | 346 to 428 | 480 |

The equal-power mode shifted vamp by +25.8 mV at tt and +21.8 mV at ff. The CPU times were taken with four to eight other simulations on the machine and a full start table, and at ff the lower one with a lighter load (see CPU time below). A first run that refreshes the start states spends another 500 to 700 s.

The switched tail misses the specification's −104 dBc/Hz at every corner, and the amplitude loop makes about 91% of the total everywhere. Its own noise is about 96 nV/√Hz at 1 MHz at the reference at tt, mostly the integrator's mirror load (xopa, xopb, about 15% each) and the bias cell's PMOS diode (xbias.xp3, about 12%) that sets the detector and replica currents. The oscillator turns each volt on vamp into about 290 MHz, and the loop's time constant of 30 to 40 ns keeps that gain up to well past 1 MHz. The other sources together give about −104.4 dBc/Hz at tt, so the row needs the loop's term about 20 dB lower, for example 30 nV/√Hz at the reference together with about 90 MHz/V from vamp to frequency.

The switched tail now pulses: its channel current falls to 0.02 mA against a 9.2 mA peak at tt, and it stays under 10% of its peak for 31% of the period. Even so it gives no gain over the constant tail at equal power (−4.2 dB at tt), because both modes are dominated by the same loop, and the switched mode's loop gain is the larger (287 against 191 MHz/V at tt). The tail's own share of the switched total is 7.5%.

Supply pushing meets 50 MHz/V in the constant mode at tt but not at ff, and misses in the switched mode at both corners. Note that the minus supply state is settled from the plus state, and the nodes behind slow filters (vg at 1.7 µs, the tail gates at 0.4 µs) keep the plus state's level over the 145 ns of settling and reading. The figures are therefore the pushing above about 100 kHz. The settled pushing, with vg following a seventh of vdd, is lower (see the oscillator design note).

Note that the loop gain is the least certain input. The response to the 5 mV step starts about 8 ns late and then creeps, and its fit moved by 5% between runs of the same netlist at tt. The ISF's AM-PM part is caught only in part, because the amplitude that a kick pulls relaxes with a time constant of about 1 ns and only 1.5 ns is waited, so the white terms may be somewhat low. Neither changes the conclusion, since the loop term does not use the ISF.

### Trial netlist of attempt 2

The oscillator design note records three attempts at the amplitude loop. The best, attempt 2 (integrator at four times its current, RC filters on the loop's bias, pair at 64 µm), gave the figures below on a trial netlist, each from `signoff sim signoff/lorset.toml vco_noise` with a refreshed start table. It is not in ip/vco.sp, because it fails the start-up drift at ff, and its start states are not in the start table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| pn_1mhz_dbc, switched tail (dBc/Hz) | −103.54 | −102.25 | −103.44 | at most −104 |
| power_mw, switched tail | 5.03 | 5.52 | 4.69 | at most 6 |
| tail_quiet_share | 0.31 | 0.28 | 0.32 | at least 0.25 |
| pushing, switched and constant (MHz/V) | +57.6, +47.1 | +48.3, +86.0 | +65.0, +49.3 | at most 50 |
| tail_gain_db | −0.6 | +1.2 | −6.3 | at least 3 (stretch) |
| pn_fallback_1mhz_dbc and pn_equal_1mhz_dbc (dBc/Hz) | −104.1, −104.2 | −100.9, −101.0 | −109.8, −109.7 | |
| Kvco at vtune 0.6 V, switched (MHz/V) | 107.6 | 82.8 | 163.3 | |
| amplitude loop gain (MHz/V) and time constant (ns), switched | 125, 13.7 | 158, 29.6 | 165, 34.6 | |
| amplitude loop noise at its reference, 1 MHz, switched (nV/√Hz) | 53.9 | 63.8 | 46.0 | |
| share of the switched total at 1 MHz: loop, tail, tank, pair, sink reference, varactor buffer, varactor bias (%) | 51.4, 40.2, 2.8, 1.7, 1.2, 1.8, 0.8 | 82.2, 9.9, 1.6, 1.1, 3.4, 1.3, 0.4 | 61.1, 30.7, 2.1, 1.2, 0.9, 2.6, 1.3 | |
| amplitude, switched (V differential peak) | 0.808 | 0.860 | 0.748 | |
| ngspice CPU time, with the start states refreshed (s) | 1512 | 1218, after a first run stopped at 30 minutes | 1394 | |

The constant mode's response to the vamp step creeps after its fast part, and at tt the fit gave 220 MHz/V with 154 ns, which rolls off the loop term of the fallback and equal-power figures by about 3 dB at 1 MHz. Those two figures are therefore optimistic at tt. At ss the refresh of all states did not fit in the 30 minutes that the configuration allows the bench on this loaded machine, and the figures come from a second run that refreshed only the equal-power state.

### Lean estimate

The lean estimate was compared with the full bench on the same netlist at each corner (lean estimate at commit 22966c8, vco_noise at commit e71954f, whose full-bench path is the same). The earlier lean estimate, which kicked the switched tail and lent its ISF, is given for comparison (commit a60983e).

| Mode and corner | Full bench (dBc/Hz) | Lean (dBc/Hz) | Difference (dB) | Earlier lean, difference (dB) |
|---|---|---|---|---|
| switched, tt | −94.04 | −94.53 | −0.49 | −1.17 |
| constant, tt | −98.13 | −98.43 | −0.30 | +3.97 |
| switched, ss | −93.96 | −94.29 | −0.33 | +0.46 |
| constant, ss | −93.53 | −93.66 | −0.13 | −0.04 |
| switched, ff | −95.42 | −95.79 | −0.37 | +0.15 |
| constant, ff | −97.94 | −98.11 | −0.17 | +2.81 |

The lean amplitude loops equal the full bench's to the last digit, and what is left is the AM-PM part of the ISF and the 12 bias points. The lean estimate now meets its 1 dB target at every corner, and each total lies under the full bench's, so it is slightly optimistic.

### CPU time

The CPU times below are of ngspice, taken while up to eight other simulations shared the machine's eight cores. The same deck took 135 s once and 179 s in the next run (switched_kicks at tt), so a single time is good to about 30%, and the simulated lengths are the firmer measure.

| Run | Length and step at tt | CPU at tt, before and after (s) | Length and step at ff | CPU at ff, before and after (s) |
|---|---|---|---|---|
| switched_plus | 85.5 ns, 3.2 ps | 98, 97 | 110.5 ns, 3.2 ps | 114, 113 |
| switched_minus | 34 ns, 3.2 ps | 41, 40 | 59 ns, 3.2 ps | 60, 59 |
| switched_kicks | 53.4 ns, 0.82 ps | 135, 179 | 80.7 then 77.6 ns, 0.81 ps | 221, 252 |
| constant_plus | 85.5 ns, 3.2 ps | 92, 77 | 110.5 ns, 3.2 ps | 98, 101 |
| constant_minus | 34 ns, 3.2 ps | 35, 36 | 59 ns, 3.2 ps | 60, 41 |
| equal_kicks | 55.8 then 52.7 ns, 0.81 ps | 183, 157 | 79.9 then 76.9 ns, 0.79 ps | 268, 230 |
| three spectra decks | 24 bias points each | 53, 53 | 24 bias points each | 58, 55 |
| whole bench | | 640, 642 | | 883, 855 |
| lean estimate | two plus runs, 94 and 85.5 ns | 293, 187 | 119 and 110.5 ns | 350, 175 |

At ss the first run refreshed the constant and equal-power states that the table lacked, which took 655 s on top of 541 s for the other runs (vco_noise at ss, commit e71954f). Those states are now in the table, and the next run took 589 s with the same figures to the last digit (vco_noise at ss, commit 61c7b64). The lean estimate took 193 s at ss, against 251 s for the earlier one.

The full bench missed the 480 s that the architecture gives it at a corner, and the lean estimate missed its 150 s. About half of the bench was the two fine runs of kicks and 40% the four supply runs, whose lengths are set by the start transient, the amplitude loop's 20 to 56 ns time constant and, at ff, 25 ns of ringing.

**Attempt 5 at the CPU budget: the kicked runs at 1/100 of the period.** The kicked runs stepped at 1/200 of the period, four times as finely as the supply runs, although they measure only phase shifts and levels within the run. At 1/100 each kicked run has half of its time points, and the bench has 30% fewer at tt and 32% fewer at ff. The figures of the supply runs (pushing, Kvco, the amplitude loops) are unchanged to the last digit. pn_1mhz_dbc moved by at most 0.001 dB, the fallback and equal-power totals and tail_gain_db by at most 0.005 dB, power_mw by at most 0.006 mW, and tail_quiet_share by 0.005 at ff, which is one sample of the 200 (vco_noise at tt and ff, commit 324bf8e against commit c519132). The ISF's rms moved by +1.8% and +1.7% in the switched mode at tt and ff, and by +0.5% and −3.2% in the equal-power mode. The fine run's frequency reads 1.5 MHz lower, which is the trapezoidal rule's error at the coarser step. The excess phase over the first five kicks and the tail current over one period lie on those of the finer run (switched_kicks at tt). The change was kept.

| Run | Time points at tt, before and after | CPU at tt, before and after (s) | Time points at ff, before and after | CPU at ff, before and after (s) |
|---|---|---|---|---|
| switched_plus | 29457, 29457 | 52, 73 | 34917, 34917 | 60, 84 |
| switched_minus | 11756, 11756 | 22, 37 | 18681, 18681 | 34, 54 |
| switched_kicks | 64938, 32643 | 106, 83 | 96201, 48235 | 185, 105 |
| constant_plus | 29702, 29702 | 82, 71 | 34986, 34986 | 78, 86 |
| constant_minus | 11850, 11850 | 41, 35 | 18715, 18715 | 43, 52 |
| equal_kicks | 65188, 32730 | 125, 69 | 97055, 48632 | 192, 118 |
| three spectra decks | 24 bias points each | 45, 67 | 24 bias points each | 52, 61 |
| whole bench | 212891, 148138 | 475, 440 | 300555, 204166 | 646, 563 |

The runs before the change shared the machine with three or four other simulations, and the runs after it with four or five. The same supply run then took 40% longer for each time point (switched_plus at tt, 1.8 against 2.5 ms), so the CPU times of the two columns cannot be compared. Run side by side by hand, the switched kicked deck took 155 s with 64938 time points and 81 s with 32643 at tt, and 216 s with 96201 and 109 s with 48235 at ff. At ss the whole bench before and after the change ran side by side and took 603 s and 453 s (vco_noise at ss, commits 324bf8e and c519132), although the earlier bench ran its last two minutes alone. There pn_1mhz_dbc moved by +0.005 dB, power_mw by −0.007 mW and tail_gain_db by −0.003 dB, and tail_quiet_share and pushing did not move.

The bench now logs ngspice's own analysis time and accepted time points for each run, and the time points are the measure to compare across machine states. At tt and ss the bench fits its 8 minutes on a shared machine. At ff it took 563 s, and with the earlier run's cost for each time point it would take about 460 s, so it fits only while the machine is no busier than in that run. The 25 ns start delay at ff costs about 62000 of its 204000 time points, and a start state that does not ring there is the remaining way to the budget. The same start charge at 48 mA, given in 15 ps rather than 60 ps, rang more rather than less, 0.064 against 0.045 V peak to peak in amplitude between 8 and 17 ns (trial of switched_plus at ff, 45 ns).

**Attempt 7 at the CPU budget: the kicked runs at 1/60 of the period.** The supply runs show that the truncation error holds ngspice's step near 3 ps whatever the maximum step (attempt 10), so a kicked run keeps a uniform step only below that. At 1/60 of the period (2.69 to 2.81 ps) every kicked run still steps at its maximum, with one or two rejected time points as at 1/100, and has 39% fewer time points. Trials of switched_kicks at tt gave 22899 time points at 1/70 and 19815 at 1/60 against 32643, an ISF rms of 1.180 and 1.149 against 1.136, and 4.823 and 4.825 mW against 4.835 mW. The ISF's six-harmonic fit lies within 0.06 of the finer run's at tt and ss and within 0.3 at ff, where the residual ringing of the start already spreads the kicks' points. The raw points' rms moves more (−6% at ss, +11% at ff), because the kicks land at other phases when the fine run's frequency moves by 3.3 to 3.6 MHz. The zero crossings' response to the first kick lies within 0.12 ps of the finer run's at every corner, and the tail current over the period within 0.4% of its peak. The drift over the kicks was −1.32, −0.65 and −0.20 MHz at tt, ss and ff against −0.78, −0.49 and −0.53 MHz, inside the 2 MHz allowed. The change was kept.

**Attempt 8 at the CPU budget: binary spectra and faster grouping.** The spectra decks write binary raw files, the raw reader takes both forms, and the grouping finds a generator's device by the underscores in its name rather than by every character. The equal-power mode also reuses the constant mode's node list, which saves two operating points. Replaying the stored runs at tt without ngspice, the bench's own Python took 5.3 s against 11.5 s. The figures are unchanged by this part.

The figures before and after attempts 7 and 8 (vco_noise, commit 9438b3a against commit 342ce39) are below. The tolerances judged were 0.3 dB for pn_1mhz_dbc, 1% for power_mw, 0.3 dB for tail_gain_db, 0.01 for tail_quiet_share and 2 MHz/V for pushing. The supply runs, Kvco and the amplitude loops are unchanged to the last digit, and so is the model bench's jitter (jitter_ps 0.55826 and jitter_fallback_ps 0.364454 at tt, 0.541511 and 0.371911 at ff, model at tt and ff, commit 342ce39).

| Figure | tt, before and after | ss, before and after | ff, before and after |
|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −94.043, −94.056 | −93.953, −93.959 | −95.417, −95.402 |
| power_mw | 4.8352, 4.8245 | 5.2428, 5.2412 | 4.5052, 4.5072 |
| tail_gain_db | −4.165, −4.149 | +0.344, +0.351 | −2.576, −2.589 |
| tail_quiet_share | 0.310, 0.310 | 0.280, 0.280 | 0.310, 0.310 |
| pushing_mhz_per_v | 62.090, 62.090 | 43.986, 43.986 | 69.775, 69.775 |
| power_equal_mw | 4.9164, 4.8998 | 5.2591, 5.2447 | 4.5126, 4.5140 |
| frequency_ghz, fine run | 6.00563, 6.00212 | 5.87501, 5.87172 | 6.13421, 6.13063 |
| time points of the six transient runs | 148138, 122324 | 146562, 121265 | 204166, 165617 |
| CPU of the bench, side by side (s) | 418, 377 | 448, 365 | 499, 428 |
| CPU of the bench after, on a lighter load (s) | 287 | | 346 |

The CPU times are of the whole bench process, ngspice and Python, with the commit before and after run side by side on a machine that held four to eight other simulations. The pairs overlapped for most of their length, but a run of the same deck still took from 29 s to 50 s (switched_minus at ff), so only the time points compare exactly. At tt the pair's plus runs took 73 to 74 s and 92 s in both benches, and the kicked runs took 92 s against 135 s. The lean estimate is not changed by these attempts apart from its spectra files, and the model bench gave it 2.40 CPU minutes at tt against 2.43, and 3.25 at ff against 2.96 with the same time points on a busier machine (model at tt and ff, commit 342ce39, and the clean-clone CI run of commit 9438b3a).

With 42 to 48% of the time points in the plus runs, which neither the loop nor the lean estimate allows to change (attempts 9 and 10), and 25 ns of start delay in every run at ff, the bench reaches 6 CPU minutes at ff only on a lightly loaded machine.

## Design failures

Each entry names the run that showed it.

The entries up to the CPU budget were met on the first-cut oscillator, and the rest on the redesign.

**Restart from rest drifts.** A preset of the settled node means with the tank kicked from rest drifted by 3.4 MHz over the first 35 ns (trial restart at tt, coarse steps). The varactors lift vtune by about 9 mV as the swing starts, and the tail gates and vbank shift, and all of them then relax through the filter and the 8 ns tail-gate coupling. Fix: each node is preset below its settled mean by the jump it takes in the first nanosecond, which left 0.2 MHz of drift over 24 ns.

**Restart from a snapshot fails.** Starting with every node and coil current at a snapshot of the oscillation (`uic`) dropped the amplitude from 0.71 to 0.48 V within a nanosecond (trial at tt), because the kit devices' internal nodes start at 0 V. The approach was dropped.

**The open amplitude loop overstated its noise.** With the loop cut in the pinned deck, the integrator's open-loop gain carried the detector's noise to the tail, and the loop alone gave −83 dBc/Hz at 1 MHz (first vco_noise run at tt). Fix: the loop's noise is referred to vamp and applied through the closed loop's gain, measured by a step of vamp.

**Averaged frozen spectra overstated the detector.** Averaging the frozen spectra at the control node over the cycle gave 103 nV/√Hz at the reference (vco_noise at tt), because the detector's output is a high impedance for most of the period and that part dominates the mean of |Z|². Fix: a Norton current at the detector output, averaged over the cycle, into the cycle's mean admittance, which gave 62 nV/√Hz.

**Integrated plots read as spectra.** A noise analysis of one point makes no integrated plot, so the bench wrote the integrated totals of the third analysis as spectra, and the loop's share read 0.07% (vco_noise at tt). Fix: the spectra are taken from noise1, 3, 5 and 7, and the reader refuses a plot that is not a spectral density.

**Slow start at ss.** At ss the start kick overshoots to 0.60 V against 0.52 V and relaxes over 2 ns, so the settling check over 1.0 to 3.4 ns saw 2.2 MHz of drift (vco_noise at ss). Fix: the check windows run from 2.5 to 4.9 ns and the first kick is at 5 ns.

**Slow settling at ff.** At ff 200 ns of settling left 0.08 MHz of drift, and a restart from the corrected state still moved 0.12 MHz between 9 to 17 and 17 to 25 ns (vco_noise at ff). Fix: a refresh repeats its 200 ns runs until they settle, and the supply runs read their frequency from 17 to 33 ns.

**Amplitude step fits.** At ff the constant tail's loop settles within 20 ns with a small overshoot, and the exponential fit found no time constant (vco_noise at ff). A response that has settled within the run now gives its final value and its time to 63%, and only a slower one is fitted.

**CPU budget.** With its own kicks in each of the three modes the bench took 553 to 565 s at tt (vco_noise at tt). The fallback mode now reuses the equal-power mode's ISF, the kick fit windows are 0.65 ns and the amplitude steps are shorter, which brought every corner under 420 s.

**Start charge from a growing amplitude.** On the redesigned tail the amplitude was still growing 1.2 ns after the start kick, so the charge scaled from it came out 18% low. The tank started at 0.61 V, grew to 0.74 V and overshot, and the restart drifted 0.12 MHz between its windows twice in a row (vco_noise at tt). Fix: the tank starts at C·A of the settled amplitude, and the node jumps are measured from that start.

**Restart without the jump correction.** Presetting the settled means without the jump correction left every restart 0.3 to 0.4 MHz above its settled run at tt (trial restarts at tt and ss, and vco_noise at tt), because the AC-coupled tail and varactor gates shift their mean when the swing starts and relax over hundreds of nanoseconds. Fix: the jump correction was kept, with the start at the settled charge.

**Kicks of one sign moved the amplitude.** With every kick of the same sign, the amplitude that each kick pulled piled up over the train, and the run ended 1.9 MHz and more than 1% in amplitude away from its start (vco_noise at tt). Fix: the kicks alternate in sign, and each ISF point is the shift over the signed charge.

**Amplitude step read too short.** A response of 40 ns after the vamp step, of a loop whose response starts about 8 ns late and then creeps, was fitted with a 134 ns time constant and 626 MHz/V (vco_noise at tt), against 292 MHz/V from 80 ns of response in the next run. Fix: the response is read for 60 ns.

**Sink reference upconverted with the loop open.** The sink's mirror input xsd and ceiling xpf were first taken through the open-loop path of the tail, and made 77% of the switched total at ss and 92% at tt (−82.4 dBc/Hz at tt, vco_noise at ss and tt). They act after the integrator, inside the amplitude loop, which removes most of their effect at 1 MHz. Fix: their noise at vmir is referred to the loop's reference through the gain from the detector output to vmir, which made them 0.6% of the total at tt.

**Amplitude ringing at ff.** At ff the switched tail's amplitude rings at about 100 MHz for 30 to 40 ns after a preset start, so the windows at 13 to 19 and 19 to 25 ns differed by 0.89 MHz after every refresh (vco_noise at ff). A larger or rescaled start charge did not damp it (trials at ff). Fix: every window and step at ff is 25 ns later, which costs about 2.5 CPU minutes there.

**First kick too early.** Moving the first kick from 9 to 6 ns to save CPU left 4.8 MHz of drift between the check windows (vco_noise at tt). The first kick stays at 9 ns.

**Slow noise grouping.** Finding each device's generators by comparing every name with every other took 0.74 s per noise plot, about 5 CPU minutes of Python a corner (vco_noise at tt). Fix: a set lookup, 8 ms per plot.

**Lent ISF in the lean estimate.** The lean estimate kicked the switched tail with 8 kicks and lent its ISF to the constant tail, which put the constant total 4.0 dB high, because the switched ISF's AM-PM part raised the constant tail's upconverted noise from 6% to 43% of the total (lean estimate at tt). Lending the constant tail's ISF the other way would have put the switched total 0.3 dB low at tt and ff, and the ideal tank's ISF gave nearly the same (both recomputed from the spectra of vco_noise at tt and ff) without a fine run. Fix: the lean estimate takes the ideal tank's ISF in both modes.

**Lean amplitude loop off the plus run.** The lean run at the nominal supply from the mean start state read 242 MHz/V and 20 ns for the switched loop, and 237 MHz/V and 33 ns for the constant loop, against 287 MHz/V and 39 ns, and 191 MHz/V and 19 ns, in the plus runs (lean estimate and vco_noise at tt). Its switched total lay 1.2 dB low. Fix: the lean run repeats the plus run, and its loop figures now equal the full bench's.

**CPU budget of the kicks.** A fit window of 0.65 ns after 1.5 ns of settling needs 14 periods between kicks above 6.05 GHz, which the equal-power mode at tt and both kicked modes at ff exceeded. Fix: the spacing is the fewest whole periods that hold a window of at least 0.55 ns, and the window fills them. The equal-power run at tt fell from 55.8 to 52.7 ns and the two runs at ff by 3.1 ns each, and pn_1mhz_dbc moved by at most 0.03 dB (vco_noise at tt and ff).

**Attempt 1 at the CPU budget: the sparse solver.** 20 ns of the switched plus run took 22.1 s of CPU with KLU and 22.2 s with the default solver, because the PSP model evaluation takes most of each step (trial at tt). ngspice refuses a noise analysis under KLU, so the spectra decks cannot take it either (trial of switched_spectra at tt, commit 342ce39). The default solver stays.

**Attempt 2 at the CPU budget: shorter kick settling.** With 1.2 ns of settling in place of 1.5 ns the kicks could be 11 periods apart, but the switched ISF's rms fell from 1.108 to 0.943, and to 0.852 at 1.0 ns, because its AM-PM part is still relaxing (recomputed from the kicks of vco_noise at tt). pn_1mhz_dbc moved by only 0.14 dB, since the loop dominates, but 1.5 ns stays. Note that the switched ISF has not settled at 1.5 ns either, so its white and upconverted terms are lower bounds.

**Attempt 3 at the CPU budget: a coarse start for the kicked runs.** The kicked runs step at 1/200 of the period over their whole start, 9 ns at tt and 34 ns at ff, where 1/50 would do. ngspice keeps one maximum step over a transient, and a start time only holds back the output (20012 time points with and without one, trial on an LC tank). Dense breakpoints were not tried, because ngspice restarts the integration at first order after each one, which would damp the tank. The kicked runs keep the fine step from time zero.

**Attempt 4 at the CPU budget: one operating point per bias point.** Removing the explicit operating point before each bias point's noise runs saved nothing (3.65 against 3.63 s for four points), because each noise and ac analysis solves its own, and those 15 solutions of about 22 iterations each take half of the deck's time (trial at tt).

**Attempt 6 at the CPU budget: no start delay for the constant tail at ff.** Only the switched tail rings after a preset start, so the constant and equal-power runs at ff were started without the 25 ns delay, which saves about 31600 of the 204200 time points there. The constant supply runs then drifted by −0.070 and −0.049 MHz between their windows, inside the 0.1 MHz allowed, and the constant pushing moved by −0.17 MHz/V. The constant loop's step, made at 25.5 ns while the start still moved the frequency, gave 258 MHz/V and 71 ns against 249 MHz/V and 56 ns. The equal-power run read its amplitude 0.6% and its power 0.7% high, and its frequency moved by +0.23 MHz over the kicks against −0.03 MHz. tail_gain_db moved by only +0.02 dB, because the larger gain and the longer time constant nearly cancel at 1 MHz (vco_noise at ff, trial on commit 324bf8e with the kicked runs at 1/100). The delay stays for every mode at ff.

**Attempt 9 at the CPU budget: a shorter amplitude step.** The response to the vamp step takes 60 of the plus run's 85.5 ns at tt and is repeated in the lean estimate, so a shorter response would cut both. Refitted over the first 50 and 40 ns of the stored responses, the switched loop gave 278 and 237 MHz/V against 287 MHz/V at tt, and the constant loop 361 and 178 MHz/V against 191 MHz/V. At ff the constant loop gave 361 MHz/V and 117 ns over 50 ns against 249 MHz/V and 56 ns, and no single time constant over 40 ns (recomputed from the plus runs of the clean-clone CI run of commit 9438b3a at tt, ss and ff). The response creeps after its fast part, so its fit depends on how much of the creep it sees. The 60 ns stay.

**Attempt 10 at the CPU budget: a coarser step in the supply and lean runs.** With a maximum step of 4.0 ps in place of 3.2 ps the plus runs at tt took 27474 and 28160 time points against 29457 and 29702, because the truncation error already holds the step near 3 ps. The switched loop's step then read +1.293 MHz and 28.2 ns against +1.433 MHz and 39.2 ns, and the constant loop's +1.245 MHz and 36.2 ns against +0.955 MHz and 18.8 ns (trials of switched_plus and constant_plus at tt, run by hand from the decks of that CI run). The coarser step also moved the frequency by 1.4 to 1.8 MHz through the trapezoidal rule's error, which the supply runs share only while they share the step. The step stays at 3.2 ps.

**Attempt 11 at the CPU budget: a shorter Kvco window.** Reading the frequency over 28 to 31 ns in place of 28 to 34 ns would shorten each minus run by 3 ns, but Kvco then read 81.2 against 104.9 MHz/V at tt in the switched mode and 88.3 against 109.0 MHz/V in the constant mode (recomputed from the minus runs of that CI run). The frequency still rises by about 200 kHz/ns at 34 ns, 8.5 ns after the vtune step, so the bench's Kvco is the one seen over that time rather than the settled one. The window stays.

**Constant loop's step fitted no time constant.** With the fixed tank capacitors at 21.7 µm, the constant tail's response to the vamp step at tt rose by 0.75 MHz within 16 ns and then crept by another 0.4 MHz over the next 40 ns, with a dip at 20 ns after the step, and the exponential fit's best time constant lay on the 1 µs end of its range, so the bench stopped (vco_noise at tt, commit 7d3cd11, twice). Fix: such a response is taken as it stands at the end of the run, which reads a larger gain than the fast part alone and is therefore the cautious side at 1 MHz.

## Interface for the loop model

`bench/vco_noise.py` provides `estimate(environment, folder, modes=("switched", "constant"), kvco=None, lean=False)`. `environment` is a dict with `corner`, `header`, `netlist` (the sign-off header and netlist) and `vdd`, as the bench's own `environment()` builds it from `SIGNOFF_*`, and `folder` receives the decks and logs. The start states come from the bench's start table for that corner. It returns a dict keyed by mode, each with:

| Key | Meaning |
|---|---|
| offsets_hz | offsets of the spectrum, 1 kHz to 100 MHz, two a decade |
| level_dbc_hz | total phase noise at those offsets (estimate) |
| sources_dbc_hz | phase noise of each source at those offsets |
| shares | each source's share of the total at 1 MHz |
| pn_1mhz_dbc | total at 1 MHz |
| frequency_hz, amplitude_v, power_mw, q_max_c | operating point of the kicked run, or of the coarse plus run in the lean estimate |
| isf | phases and values of the measured ISF, or of the ideal tank's in the lean estimate |
| tail_current_a | tail channel current over one period, 200 points |
| pushing_hz_per_v | from the two supply runs (none in the lean estimate) |
| kvco_hz_per_v, buffer_gain | Kvco from vtune, and the buffer's gain from vtune to vvar |
| amplitude_loop | gain_hz_per_v and tau_s of the amplitude loop |

`lorset.noise.integrated_jitter(offsets_hz, level_dbc_hz, low_hz, high_hz, carrier_hz)` returns the rms jitter in seconds of a single-sideband spectrum over a band. It integrates each segment as a power law between its points, counts both sidebands, and refuses a band that the spectrum does not cover.
