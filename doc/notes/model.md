# Loop model

The loop model (`lorset/model.py`) steps the analog loop once per reference period of 5 ns, as the logic sees it through its ports. Between sampling instants it integrates the oscillator's phase and updates the loop filter exactly, event by event, so the helper pump's pulses and the detector's pulse act at the times they flow. The same module gives the linearised sampled loop, from which the model bench takes bandwidth, peaking and phase noise, and it reads the logic's trim table.

## State and equations

The state is the tank phase θ (in tank periods, rising crossings at whole numbers), vtune on C2, the voltage v1 on C1 behind R, the tail-mode blend w, and the PFD, helper pump and fll_flag states. Every equation below is the architecture's, in its Loop design section.

| Quantity | Model |
|---|---|
| time error | e = (θ − round θ) / f0 at the sampling instant, so a fast tank makes e grow |
| held voltage | v = A sin(2π f0 e) + v_os, with A the sampler amplitude of the tail mode and v_os the trim's offset |
| detector charge | q = −Gm(trim) τ v_lim tanh(v / v_lim), flowing as q/τ from pulse_start for τ after the sampling instant, only while ss_en |
| filter | C2 dvtune/dt = i − (vtune − v1)/R − G_preset (vtune − vpreset), C1 dv1/dt = (vtune − v1)/R, solved exactly over each interval of constant current |
| tuning | 1/f² = 1/f_ref(vtune)² + (band − band_ref) u, with f_ref the measured table of the tail mode in the reference band |
| phase | θ advances by f(mean vtune over the interval) times the interval, which gives e(k+1) = e(k) + T (f − 30 f_ref)/f0 |
| tail mode | w relaxes to tail_mode with the amplitude loop's time constant, and f and A blend between the two modes' values |
| leakage | a current into vtune, interpolated over vtune, the sum of every block's current with both pumps off |
| divider | div rises a divider delay after every 30th rising crossing and falls 12 crossings later |
| PFD | up on pfd_ref (a fixed delay after the sampling instant), dn on div, both cleared a reset delay after both are set |
| helper pump | up and dn delayed by the pump delay; in acquire every pulse is pumped, in guard only when the leading input still leads at the dead-zone edge, which also sets fll_flag until fll_clear |

Note that the model reads the detector through v_os and Gm, so the zero-charge phase is asin(−v_os/A)/(2π f0) and the gain at it is Gm τ A 2π f0 cos(2π f0 e0). The characterisation sets Gm from the slope measured at the zero, not from the large-signal fit, because the loop's gain is the local slope.

## Interface for the logic bench

| Name | Meaning |
|---|---|
| `Parameters.nominal()` | the architecture's loop, with no simulation |
| `Parameters.load(path)`, `save(path)` | JSON as the model bench writes it; a missing, unknown or garbled field raises ValueError |
| `Controls` | band, trim, tail_mode, fll_en, dz_en, ss_en, preset_en, fll_clear |
| `Plant(parameters, tail_mode=0, seed=0, band=16)` | the loop from reset: vtune and v1 at the preset, a random tank phase and divider count from the seed |
| `Plant.step(controls)` | one reference period; returns a `Cycle` whose times count from the sampling instant that starts it |
| `Cycle` | div_rising, div_falling, fll_flag, time_error_s, frequency_hz, vtune_v |
| `frequency_offset_hz`, `vtune_v`, `integrator_v`, `time_error_s` | settable parts of the state |
| `reference_delay_s` | delays every later sampling instant and pfd_ref; it can only grow |
| `align_divider(pfd_ref)` | puts the divider's count so that div next rises nearest pfd_ref |
| `read_trim_table(path)` | the `case` statement of `rtl/trim_table.svh`, one `OFFSET: trim_step = STEP;` a line |
| `read_reset_trims(path)` | the reset values of trim_switched and trim_constant in `rtl/registers.sv` |

## Linearised loop

The linear model takes the state (vtune, v1, e) from one sampling instant to the next as x(k+1) = Φ x(k) + B q(k), with Φ = exp(A T) and B the response to a unit charge spread over the pulse. The loop gain is G(z) = K C (zI − Φ)⁻¹ B, with K the detector's slope at its zero and Kvco taken at the lock vtune in the band that reaches 6.0 GHz there. The closed loop G/(1 + G) gives the −3 dB bandwidth and the peaking, over 1 kHz to 100 MHz. For the architecture's nominal loop this gives 3.32 MHz and 0.85 dB, against the plan's 3.5 MHz and 0.8 dB, because the pulse's delay of about half a period is included.

Phase noise is an estimate on the same transfer functions. The oscillator and the voltage sources on the varactor (the filter resistor's 4kTR through the capacitor divider, and the varactor buffer) see 1/(1 + G). The reference (times 30²), the samplers' 2kT/C and the pump's current noise over its pulse enter at the detector, are referred to the time error through the detector's slope and see G/(1 + G). The output buffer's floor adds unshaped. The oscillator's free-running noise, with the varactor buffer's noise in it, comes from the noise bench's lean estimate at the model bench's corner, so the model's own buffer term is zero. The integrated jitter over 10 kHz to 100 MHz is left to `lorset.noise.integrated_jitter`.

## Pump trim

The logic loads TRIM_SW or TRIM_CONST for its tail mode and adds a step from one table indexed by the final band's count offset from 512 at the 0.6 V preset. That offset tells where vtune will sit at lock, and so which part of the varactor's curve sets Kvco. `propose_trim` scores each trim at each lock vtune by the larger of its bandwidth's log distance from the middle of 2 to 6 MHz and its gain's log distance from the middle of 0.6 to 1.65 of nominal, each as a share of the window's half width. Because the band search's count can fall one either side of the exact offset, each table entry takes the step whose worst score over every vtune that can give that offset, in both modes, is least.

## The model bench

`bench/loop.py model` characterises the blocks at its corner and writes the parameters to `parameters.json` in its run folder. Every figure below comes from transistor schematics with estimated wire loads, none from an extracted layout.

| Run | Blocks | Parameters |
|---|---|---|
| tank_load | bias, sspd, prescaler, cml_buffer, AC at 6.0 GHz | the lumped load a side on the oscillator's tank in the runs below |
| vco_settle, vco_table | bias, vco, coil, lumped loads | band 16 over vtune 0.2 to 1.0 V, bands 14 and 18 at 0.6 V, the switched tail's amplitude |
| vco_mode, vco_constant | the same, switched to the constant tail | the constant tail's shift at vtune 0.36, 0.6 and 0.84 V, its amplitude, and the amplitude loop's settling |
| detector, detector_trim | bias, ref_buffer, sspd on a sinusoidal tank | zero-charge phase and slope at trims 0, 8 and 15, the pulse, the pfd_ref delay |
| helper | bias, pfd, fll_pump from 50 Ω edges | pump currents, PFD reset overlap, pump delay, both dead-zone edges (skews 0.32 to 0.56 ns), fll_flag |
| noise | bias, vco, coil (the noise bench's lean estimate) | the oscillator's free-running phase noise in both tail modes |
| logic | the RTL in the logic bench against this corner's model | lock time in both tail modes |
| divider | bias, prescaler, divider15 on a sinusoidal tank | the divider's delay modulo a tank period, and div's high time |
| static, static_filter | every block on vtune at DC, then the filter alone at AC | the current into vtune with both pumps off, the preset switch, R, C1 and C2 |

The helper run's charge windows start where the pump current rests in every cycle, found from the run itself, because the pump's current follows the leading PFD edge by 1.7 ns at ff, 2.3 ns at tt and 3.3 ns at ss and so may run past any fixed point of the period. The pump delay is read from the current of the leading input's own sign.

dz_en rises and fll_clear falls 4.5 ns into the zero-skew cycle after the acquire cycles, once that cycle's pulses have ended at every corner. The switch first sat 2.5 ns into the last acquire cycle (see Design failures).

vco_table and vco_mode restart the settled switched tail that an earlier run of this bench left at the same corner, kept in `bench/model_start.json`. Each entry carries a key, a hash of the vco and bias cells with the cells they place, the corner's header without its folders, the bench coil, the band, the tank step and the tank loads. The bench takes the entry only when the key of its own run matches, and otherwise vco_settle runs for 40 ns from rest. Either way the bench writes the settled state and key to `vco_start.json` in its run folder. After a change to ip/vco.sp, ip/bias.sp, bench/coil.sp, a block that loads the tank or the corner's models, copy that file's entry into the table, or every run at that corner spends 40 to 60 s of CPU more. The planted filter fault keeps the key, because the filter is in none of these runs. vco_mode runs for 50 ns from the switch of the tail mode. While the frequency still moves by more than 0.2 MHz between the last two 4 ns windows, 5 ns apart, each goes on from its own state for another 12 ns, at most three times (vco_settle_1, vco_mode_1 and so on). Both run on the 3.33 ps step of every later oscillator run. The step is not changed between runs, because the trapezoidal step moves the transistor tank's frequency and a change sets off the amplitude loop again. A restart from a saved state at the same setting reads within 0.03 MHz of the run it was taken from, so an extension adds no step of its own. The loop bench's vco_lock still settles for 60 ns in the lock band. A 20 ns restart there, with the bank and the varactor's bias solved as in vco_table and the same extensions, took 31 s instead of 59 s at ff. Together with the window to 4.8 ns below, it put band 24's 6.0 GHz at 0.558 V against 0.566 V (7 mV lower, 3 mV at tt), so neither was kept in the loop bench, which then reads its lock point within 0.2 mV of the sign-off run.

The tank stops for about 10 ns when the tail switches from switched to constant, in a single run with a 50 ps edge on tail_mode as well as in vco_mode's restart, and then grows back over 20 to 30 ns. That is why vco_mode needs 62 ns at tt, 74 ns at ff and 86 ns at ss, and why the amplitude loop's time constant is taken from the time to stay within 10% of the step.

The detector, detector_trim and divider runs of the model bench take a step of 8.33 ps, 1/20 of the tank period, because their tank is an ideal source and none of them measures a frequency. Against 3.33 ps at tt, 6.67 ps moved the zero-charge phase by at most 0.15 ps, the slope by 0.5%, the fitted limit by 3% and the divider delay by 0.4 ps. Against 6.67 ps, 8.33 ps moved the zero-charge phase by at most 0.19 ps, the slope by 0.6%, the limit by 1.9% and the divider delay by 0.4 ps at tt, ss and ff, and the bandwidth after trim by at most 0.7% (the detector and divider decks run alone, with bandwidth recomputed on each corner's saved parameters). A 10 ps step moved the slope at trim 0 by 2.6% and the lowest bandwidth by 1.2% at ff, so it was not taken. The loop bench keeps 3.33 ps in these runs, because its settling run is aimed at their zero-charge phase and started from their divider state. The model bench's detector runs end 1 ns after the reference edge of their last sampling instant, which comes 0.12 ns (ff) to 0.23 ns (ss) after that edge, where the loop bench's run goes on for one more period.

The static run sweeps vtune from 0.36 to 0.84 V in 60 mV steps and keeps the three points of the table, because each point after the first then converges from the one before. With the pumps off, the flag and late flops of fll_pump and the sampler's hold nodes have no defined state, so the first point needs gmin stepping. The model bench's deck starts the flops cleared with a nodeset, as the helper run does, and then the first point takes dynamic gmin stepping at tt, ss and ff and no point falls back on source stepping. This matters because source stepping in ngspice 45 leaves gmin (1 pS) on every node for the rest of the sweep. Before the nodeset, the first point at ss ended in source stepping, and the later points carried up to 7 pA of it into vtune (5.0 pA from the filter at 0.6 V). The loop bench's static run keeps its deck without the nodeset. With the planted filter fault at ss the first point still ends in source stepping. The filter's admittance comes from a second deck that holds the filter alone with its switch off and vpreset held at the measured preset.

The varactor hangs on a buffer from vtune and is AC-coupled to the tank through 1.2 pF and 10 kΩ, so a vtune step inside a run takes over 10 ns to settle. vco_table and vco_constant therefore restart the saved tank for every point. The state is taken at a rising zero crossing, and the operating point of each restart holds every node except the varactor's bias, the buffer and the bank, which it solves for the new vtune and band. Each point is then measured from 3.0 to 4.8 ns after the restart, which read Kvco within 1.5% and the band step within 0.5% of a window to 5.4 ns at tt and ff. The loop bench's lock point keeps the window to 5.4 ns. The amplitude loop starts where the saved state left it. At tt and 0.84 V this reads 0.65 MHz below a 80 ns run that steps vtune and waits for it.

The characterisation's CPU time by run, in seconds, was as follows. The sign-off run's figures come from the tree at commit 2bf1084, and the others from the model bench at commit 9ef93a7 on a machine with a load of about 9 on 8 cores, where the unchanged helper run took 69, 79 and 58 s against 80, 87 and 72 s.

| Run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vco_settle and its extensions | 65 | 39 | 65 | 42 | 53 | 46 |
| vco_table | 49 | 48 | 47 | 44 | 54 | 46 |
| vco_mode and its extensions | 52 | 70 | 52 | 93 | 66 | 64 |
| vco_constant | 16 | 16 | 14 | 15 | 14 | 11 |
| detector, detector_trim | 107 | 67 | 108 | 62 | 116 | 57 |
| helper | 80 | 69 | 87 | 79 | 72 | 58 |
| divider | 29 | 16 | 30 | 16 | 40 | 21 |
| static, static_filter | 62 | 8 | 90 | 33 | 17 | 11 |
| characterisation (minutes) | 7.7 | 5.6 | 8.3 | 6.5 | 7.2 | 5.3 |

The rest of the characterisation's time lies in the oscillator's amplitude loop, which sets the settling runs, and in the helper run, whose fll_pump held 337 of the deck's devices before its redesign and holds 149 now (the helper loop design note). The helper run took about 3.5 Newton iterations at each of its 5768 points of 20 ps before the redesign. A 50 ps step cut it by 30% at tt but moved both dead-zone edges from 0.44 to 0.36 ns, so the step was kept.

The whole bench took 7.5 CPU minutes at tt, 10.2 at ss and 7.7 at ff at commit 324bf8e, with one other run of this bench and the other benches' runs on the machine. Four changes, in commit 26354a7, cut its time points by 12 to 14% at every corner. Judged with tolerances of 2% for bandwidth, 0.05 dB for peaking, 3% for jitter and 0.3 µs for lock time, every figure stayed well within them (model bench at commit 324bf8e and at commit 26354a7, at each corner):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bandwidth, switched (MHz) | 2.764 to 4.868 | 2.749 to 4.840 | 2.491 to 4.818 | 2.487 to 4.815 | 2.312 to 4.766 | 2.324 to 4.771 |
| bandwidth, constant (MHz) | 2.915 to 5.035 | 2.915 to 5.005 | 2.574 to 4.986 | 2.575 to 4.993 | 2.529 to 4.129 | 2.533 to 4.128 |
| peaking, switched and constant (dB) | 0.976, 0.941 | 0.979, 0.941 | 0.903, 0.884 | 0.905, 0.884 | 1.300, 1.218 | 1.295, 1.217 |
| jitter, switched and constant (ps) | 0.555, 0.362 | 0.558, 0.364 | 0.645, 0.646 | 0.648, 0.648 | 0.542, 0.370 | 0.542, 0.372 |
| lock time, switched and constant (µs) | 12.375, 12.650 | 12.380, 12.615 | 12.395, 12.740 | 12.385, 12.735 | 13.165, 12.525 | 13.165, 12.525 |

The largest changes are 0.6% in bandwidth, 0.005 dB in peaking, 0.7% in jitter and 0.035 µs in lock time. The helper's fit, the dead-zone edges, the amplitude loop's settling time and the divider's count did not change at any corner, and the divider's delay moved by at most 0.4 ps.

| Change | Runs | Time points at tt, before and after | At ss and ff |
|---|---|---|---|
| vco_settle restarts the stored state for 12 ns | vco_settle and its extensions | 14030, 4250 | 18375, 4182 and 16625, 3886 |
| a step of 8.33 ps instead of 6.67 ps | detector, detector_trim, divider | 21144, 17102 | 21144, 17105 and 21145, 17100 |
| one cleared helper cycle at the end instead of two | helper | 6039, 5768 | 6039, 5768 and 6045, 5774 |
| the lean estimate takes Kvco from vco_table | switched_lean | 32415, 29457 | 31725, 28825 and 37617, 34917 |

To compare CPU time like with like, each corner ran the bench at both commits side by side, each in its own copy of the tree and started together, so that both met the same load (model bench at tt, ss and ff, two simulations of this bench and the other benches' runs on the machine):

| CPU minutes | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| characterisation | 5.35 | 4.36 | 5.70 | 4.58 | 5.07 | 4.35 |
| lean noise estimate | 3.07 | 3.05 | 3.01 | 3.01 | 3.42 | 3.46 |
| whole bench | 8.59 | 7.59 | 8.82 | 7.75 | 8.64 | 7.96 |

The bench saved 0.7 to 1.1 CPU minutes a corner, all of it in the characterisation. The lean estimate's 5% fewer points do not show, because the same deck took up to 70% more CPU from one run to the next on this machine (vco_table at tt took 33 s over 17764 points and 57 s over 17766), and the time points are the firmer measure. The figures of each pair's run at commit 26354a7 equal those in the table above to the last digit.

From the stored ss state, vco_table read every point within 0.08 MHz of the cold start's table and Kvco within 0.2% (vco_table run alone against the ss run of commit 324bf8e). At tt and ff the cold start repeated the earlier tables to the last digit, and those runs gave the stored states. The cleared cycle that was dropped measured nothing that the fit uses, and the helper's charges came out the same to 0.01 fC. The lean estimate's own Kvco, read 2.5 to 8.5 ns after a vtune step, was 117 MHz/V at tt and 159 MHz/V at ff against 155 and 182 MHz/V from vco_table in band 16 at 0.6 V. Its window ends before the varactor's AC coupling has settled (see above), which is the likely cause. The varactor terms are under 1% of the oscillator's noise at 1 MHz, and the table's Kvco alone moved jitter by 0.2 to 0.6% when replayed on the saved spectra of tt and ff.

The rest of the bench is set by physics that the figures need. The lean estimate takes about a third of the bench, because the amplitude loop's term makes 97 to 99% of the oscillator's phase noise at 1 MHz, so jitter scales with the loop's gain, and that gain comes from a 60 ns step response in each tail mode. vco_mode must follow the tail switch until the amplitude loop has settled, and the helper run must keep its 20 ps step for the dead zone. The target of 5 CPU minutes at every corner is therefore not met. The attempts that were not kept were as follows.

**Helper run at a 100 ps step limit.** With a 20 ps step and a 100 ps limit the helper deck took 2627 points and 46 s against 6039 points and 65 s, but both dead-zone edges moved from 0.44 to 0.36 ns, as with the 50 ps step above (helper deck at tt, run alone).

**Helper run with trapezoidal integration.** It took 5647 points and 18960 Newton iterations against 5768 and 19846 with gear, and the pump delay moved by 25 ps (helper deck at tt with one cleared cycle). It saves under 5%, so gear was kept.

**One settle cycle in the helper run.** It took 5497 points against 5768, but the first acquire cycle then still carries the start's charge. The +1 ns cycle read 82.5 fC against 86.3 fC and the up current 82.3 µA against 86.6 µA (helper deck at tt).

**Divider over four periods.** It took 3157 points against 3906 and gave the same delay (divider deck at tt), but the divider would then be judged on three periods after the first instead of four.

**Static sweep in 0.24 V steps.** The coarse sweep fell back on source stepping at its second point at ss and took 57 s against 39 s (static deck at ss, run alone).

**Lean runs at a 4.8 ps step limit.** The truncation error kept ngspice's step near 3.2 ps (29556 against 32415 points in switched_lean at tt), and the switched tail's step response no longer fitted one time constant, so the estimate stopped.

**A shorter step response in the lean runs.** Replayed on the saved lean runs of tt, ending the response 50 ns after the step put jitter_fallback_ps 43% high, because the constant tail's fit took the exponential branch and read 87 ns. Ending it after 40 or 30 ns put jitter_ps 11 to 16% low.

**The lean runs shared with the oscillator tables.** This was not tried. The lean runs repeat the noise bench's plus run (130 fF a side, vdd + 10 mV, the filter's capacitors on vtune), while vco_settle and vco_mode hold the measured tank loads at vdd. The amplitude loop's gain moved by 16% between two runs that differed in supply and start (Oscillator noise estimate, section Lean estimate for the loop model), and it sets the jitter almost alone.

The sign-off run repeats this bench at every corner for the planted filter fault, so the characterisation was cut once more. Four changes were kept. Every figure came out the same to the last printed digit at tt, ss and ff, against tolerances of 2% for bandwidth, 0.05 dB for peaking, 1% for jitter and 0.3 µs for lock time (the model bench at commit 9438b3a in the clean-clone CI run, against the model bench with these changes, at each corner). `parameters.json` matched in every field but the leakage at tt and ff, which moved by less than 0.0001 pA, and at ss in every field but the leakage, which the nodeset below moved from −9.2 and −17.9 pA to −1.4 and −7.0 pA at 0.6 and 0.84 V.

| Change | Runs | Time points at tt, before and after | At ss and ff |
|---|---|---|---|
| the stored switched tail is taken as settled, with no vco_settle run | vco_settle | 4250, 0 | 4182, 0 and 3886, 0 |
| guard skews of 0.32 to 0.56 ns instead of 0.24 to 0.64 ns | helper | 5768, 4656 | 5768, 4656 and 5774, 4662 |
| detector runs end 1 ns after their last reference edge | detector, detector_trim | 13973, 12861 | 13976, 12864 and 13971, 12859 |
| fll_pump's flops cleared by a nodeset in the static run | static | 3395, 2045 Newton iterations | 8129, 3450 and 1806, 1547 |

The stored states are the ones that vco_settle wrote in the CI run, so vco_table, vco_mode and vco_constant ran the same decks as there, point for point. Those states passed the drift limit in that run (0.06 MHz or less), and their key now covers the coil as well. A further 12 ns of vco_settle would move the tables by no more than the 0.03 to 0.08 MHz found above. The guard sweep still brackets both dead-zone edges at every corner (0.40 and 0.48 ns at tt and ss, 0.32 and 0.40 ns at ff) and spans the architecture's 0.42 ns within 20%. A dead zone outside 0.32 to 0.56 ns now stops the helper fit with its message, where the wider sweep would still have measured it.

| CPU | tt | ss | ff |
|---|---|---|---|
| characterisation before, CI run (minutes) | 4.66 | 5.33 | 3.95 |
| characterisation after, this machine (minutes) | 4.39 | 4.30 | 4.45 |
| before, scaled by each run's time points or iterations (minutes) | 4.09 | 4.60 | 3.55 |
| helper before and after (s) | 60, 57 | 71, 44 | 50, 71 |
| whole bench before and after (minutes) | 7.21, 7.10 | 7.67, 7.12 | 7.05, 7.22 |

The CI run had eight benches on eight cores, and the runs after had a load of 4 to 6 from the other work on the machine, so the measured minutes move with the load as much as with the change. The ff helper run, for example, took 71 s for 4662 points against 50 s for 5774 in the CI run, and vco_mode at tt took 51 s in the run of the table and 32 s 40 minutes earlier for the same 16872 points, when the whole characterisation took 3.43 minutes. The third row therefore scales each run of the CI run by its own change in time points (static by its Newton iterations), which gives a cut of 10 to 14% a corner. The runs after are `signoff sim signoff/lorset.toml model --corner CORNER` on the tree of commit 8395849, one corner at a time.

The characterisation stays above 2.8 CPU minutes a corner. What remains is set by what the figures need: vco_table's eleven restarts of 4.8 ns, vco_mode and its extensions, which follow the tail switch until the amplitude loop settles (63 ns at tt, 74 ns at ff and 86 ns at ss), the helper run, whose fll_pump costs about 10 ms a point, and the detector's twelve walk cycles. The attempts that were not kept were as follows.

**A shorter wait after each restart in vco_points.** Over the first 3.5 ns after a restart the frequency moves by up to 4 MHz at tt and 6 MHz at ff away from 0.6 V, and by 0.7 MHz at the state's own setting. On the CI run's saved vco_table points, windows of 1.8 ns from 2.5, 2.0 and 1.5 ns instead of 3.0 ns moved Kvco by up to 1.8, 6.4 and 7.5% at tt and up to 3.1, 7.1 and 12.6% at ff, and the band step by up to 1.9, 4.3 and 6.9%.

**Holding the varactor gates in the restarts.** At the saved zero crossing vgp and vgn sit 15 to 18 mV above vg, and the restart's operating point puts them at vg. Held at their saved values (only the buffer, vvar and the bank solved), the restart moved every point by −0.05 to −2.1 MHz and Kvco by −7.5 to +18% at tt, and the restart at 0.6 V still read 1.35 MHz below the run it came from, so the wait could not be shortened either (vco_table deck at tt by hand).

**A looser truncation tolerance.** With trtol=14, vco_constant took 4416 points and 14724 Newton iterations against 4857 and 16507, but its frequencies moved by up to 1.9 MHz (vco_constant deck at tt by hand).

**Saving only the tank in the settling runs.** 10 ns of vco_mode's deck took 5.41 s of analysis with every vector saved (an 18 MB raw file) and 5.47 s with the tank alone, and the bench reads the 98 MB raw file of vco_mode in 0.2 s of CPU, so the raw files cost nothing worth cutting (vco_mode deck at tt by hand).

**No table points at 0.2 and 1.0 V.** With those points replaced by the end segments' extension, the logic bench's lock time moved by up to 0.26 µs (ff, switched tail, 13.165 against 12.905 µs), because vtune leaves 0.3 to 0.9 V during acquisition (logic bench on the CI run's parameters at tt, ss and ff).

**Eleven walk cycles in the detector run.** The twelfth cycle repeats the first one's phase, but without it the fitted limit moved from 0.81 to 1.18 V at ff and from 0.06 to 0.65 V at ss, where the model would then take 0.65 V in place of half the amplitude (fit on the CI run's detector runs).

**No settle cycle after the trim change.** The first cycle at trim 15 gave +1.62 fC at the mid trim's zero, where the two measured cycles predict −0.02 fC (tt), and +1.75 against −0.31 fC at ss, so the trim still needs its settle cycle (CI run's detector_trim runs).

**Other stepping options in the static run.** Source stepping first (`gminsteps=0`) took 1214 iterations at tt against 3395, but left gmin on every node, which added up to 7 pA at the later points at tt and ff. `noopiter` took 2491 iterations at tt with the same results, but at ss a later point failed and fell back on source stepping (9386 iterations). `gminfactor=100` took 2367 iterations at tt and 8688 at ss against 8129 (static decks of the CI run by hand).

**The divider deck without the bias block.** The prescaler and divider15 draw no bias current, and without xbias the div edges came out the same in 9.89 s of analysis against 10.22 s (divider deck at tt by hand). The 3% was not worth a deck of its own.

**A stored constant-tail state for vco_constant.** This was not tried. vco_mode must still follow the switch until its settling can be read, which at ss changes until the run reaches 69 ns, so it would save at most one extension at ss and ff and nothing at tt.

The lean estimate runs as a process of its own (`bench/vco_noise.py --lean-kvco`), started as soon as vco_table has given the switched tail's Kvco in band 16 at 0.6 V, so it runs beside vco_mode, vco_constant, the detector, helper, divider and static runs. Its decks and log are in the run folder's `noise` subfolder, and the bench's log repeats its log once it ends. The bench then takes two cores for about three minutes and its CPU time is unchanged, but its wall time falls from about 6.5 to about 4 minutes. This matters in the sign-off run, where the planted filter fault reruns the bench at every corner on two cores after every other check has ended. With this change the bench gave the same figures to the last digit at tt and ff and took 3.9 and 4.2 minutes of wall time for 6.76 and 7.08 CPU minutes, with two other simulations on the machine (model bench at tt and ff, commit 92212a1). The Kvco handed over is the table's slope at 0.6 V, as `Parameters.kvco` gives it in band 16 (157.6 MHz/V at tt).

Results of the model bench with the redesigned oscillator (schematic, each figure from the run named in its row, all from the bench's first run after the redesign, before the trim table was written):

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| tank load a side | tank_load | 110 fF, 1656 Ω | 111 fF, 1329 Ω | 112 fF, 2282 Ω |
| band 16 at 0.6 V, switched (GHz) | vco_table | 6.0280 | 5.8936 | 6.1578 |
| Kvco at 0.36, 0.6, 0.84 V, switched (MHz/V) | vco_table | 159, 150, 72 | 144, 128, 60 | 176, 174, 71 |
| Kvco at 0.36, 0.6, 0.84 V, constant (MHz/V) | vco_constant | 152, 143, 68 | 138, 125, 59 | 166, 160, 64 |
| band step at 0.6 V (MHz) | vco_table | 22.0 | 22.5 | 21.4 |
| constant tail against switched (MHz) | vco_constant | +102.7 | +93.7 | +107.1 |
| tank amplitude, switched and constant (V peak) | vco_table, vco_constant | 0.816, 0.816 | 0.854, 0.864 | 0.754, 0.755 |
| amplitude loop's time constant (ns) | vco_mode | 16 | 20 | 12 |
| detector slope at trims 0, 8, 15 (fC/ps) | detector, detector_trim | −0.089, −0.250, −0.320 | −0.086, −0.238, −0.297 | −0.088, −0.216, −0.324 |
| zero-charge phase at trims 0, 8, 15 (ps) | detector, detector_trim | 7.0, 7.9, 6.4 | 15.9, 17.1, 15.3 | 7.3, 6.9, 5.3 |
| detector pulse, pfd_ref after the sampling instant (ns) | detector | 2.19, 0.53 | 2.06, 0.75 | 2.28, 0.38 |
| helper pump up and down (µA) | helper | 85, 86 | 6, 43 | 90, 88 |
| dead zone, div late and early (ns) | helper | 0.44, 0.44 | 0.44, 0.44 | 0.36, 0.36 |
| divider delay modulo a tank period (ps) | divider | 35 | first period 31 tank periods | 104 |
| into vtune at 0.36, 0.6, 0.84 V, every block (pA) | static | 6, 0, −8 | 4, −2, −13 | 12, 1, −13 |
| R, C1, C2 | static | 19.6 kΩ, 27.0 pF, 0.81 pF | 22.0 kΩ, 29.7 pF, 0.89 pF | 17.5 kΩ, 24.3 pF, 0.73 pF |
| preset and its switch | static | 0.600 V, 5.4 kΩ | 0.570 V, 14.1 kΩ | 0.630 V, 2.2 kΩ |
| lock time against the logic, switched and constant (µs) | logic bench | 12.4, 12.4 | not measured | 14.8, 12.5 |
| CPU of the characterisation (minutes) | | 7.7 | 7.9 | 6.6 |

The dead zone edges lie within 40 ps of the values given, the half step of the helper sweep. At ss the fit to the helper's acquire cycles (skews of ±1 ns and ±0.25 ns) gave 6 µA up against 43 µA down, a misreading of the pump that the design failures describe. The first run's ss column took the architecture's divider because of the first div period (see the design failures), and the oscillator noise estimate failed at tt and ff, so neither jitter nor the ss lock time was measured in that run.

Note that a detector slope of 0.25 fC/ps is an average current of 50 nA for each ps of error, so the 13 pA that flows into vtune at 0.84 V moves the lock by under 0.001 ps.

## Trim table

The logic loads TRIM_SW or TRIM_CONST and adds a step from one table for every corner, so one table and one pair of reset trims must serve tt, ss and ff. `propose_trim` takes the three corners' parameters from the model bench and picks each entry by its worst score over every corner, both modes and every vtune that can give that offset. `rtl/trim_table.svh` and the reset trims in `rtl/registers.sv` hold its answer:

| Count offset | −8 to −4 | −3 | −2 | −1 | 0, +1 | +2 to +4 | +5 | +6 to +8 |
|---|---|---|---|---|---|---|---|---|
| trim step | 0 | +11 | +6 | +3 | 0 | −1 | +1 | 0 |

The reset trims are 3 (TRIM_SW) and 4 (TRIM_CONST). A lock between 0.36 and 0.84 V gives offsets from −3 to +5 at tt, ss and ff, so the other entries do not matter. The negative offsets belong to a lock high on vtune, where the varactor flattens (Kvco falls to 60 to 72 MHz/V at 0.84 V) and the detector needs a higher trim.

With this table in the logic, the model bench's own runs at tt, ss and ff (schematic, after trim, over vtune 0.36 to 0.84 V) gave:

| Corner | Tail | Bandwidth (MHz) | Peaking (dB) | Gain against nominal |
|---|---|---|---|---|
| tt | switched | 2.72 to 4.94 | 0.99 | 0.83 to 1.43 |
| tt | constant | 2.68 to 5.07 | 1.00 | 0.82 to 1.46 |
| ss | switched | 2.44 to 4.90 | 0.92 | 0.74 to 1.40 |
| ss | constant | 2.57 to 5.16 | 0.89 | 0.78 to 1.47 |
| ff | switched | 2.08 to 3.92 | 1.41 | 0.64 to 1.18 |
| ff | constant | 2.00 to 3.74 | 1.45 | 0.61 to 1.13 |

The low end at ff sits on the row's 2 MHz limit, where the table's low trims meet ff's lower detector gain at high vtune. The same runs gave:

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| lock time, switched and constant (µs) | logic bench against the model | 12.4, 12.4 | no lock within 5 ps in 30 µs in either mode | 15.0, 12.5 |
| jitter, switched and constant (ps) | noise bench's lean estimate and the model | not integrated | not integrated | not integrated |
| amplitude loop's time constant (ns) | vco_mode | 14 | 16 | 12 |
| CPU of the characterisation (minutes) | | 8.4 | 7.7 | 6.2 |
| CPU of the whole bench (minutes) | | 9.9 | over 11 | 9.4 |

Jitter was not integrated at any corner, because the lean oscillator estimate stopped on the noise bench's start table (tt and ff: switched_lean drifts from its start state; ss: switched drifts by 1.34 MHz before its kicks). At ss the logic's lock case runs every step in order and on time, but the model's time error never stays within 5 ps of the zero-charge phase, so that run exited non-zero and its other ss figures were not taken. The bench now leaves out only the lock time of a corner whose model the logic cannot lock, and still prints its bandwidth and peaking, because a loop that does not lock is a miss of the lock_time row, not a failed simulation. The same holds for a noise estimate that stops: jitter is left out, with the reason in the log. The ss lock failed because the helper run misread the ss pump (see the design failures). With the helper fit mended and applied to the saved helper runs of the sign-off run of commit 2bf1084, its other parameters unchanged, `bench/logic.py --lock-time` gave:

| Corner | Helper pump up and down (µA) | Pump delay (ns) | Lock time, switched and constant (µs) | Lock error from the zero-charge phase, switched and constant (ps) |
|---|---|---|---|---|
| tt | 86.6, 81.0 | 2.35 | 12.37, 12.74 | 0.0, 0.0 |
| ss | 73.1, 105.2 | 3.27 | 13.33, 12.48 | −3.1, −2.6 |
| ff | 87.9, 81.1 | 1.71 | 12.86, 12.87 | 0.0, 0.0 |

At ss the lock sits 2.6 to 3.1 ps from the zero-charge phase because that run's static bench put −51, −113 and +196 nA into vtune at 0.36, 0.6 and 0.84 V at 125 °C, almost all of it from the filter, where tt and ff gave a few pA. The detector must then deliver 0.4 to 0.5 fC a period, which leaves about 2 ps of the 5 ps lock criterion. The helper loop pulls div within 0.2 ns of pfd_ref at most 1.5 µs into the 2 µs acquire step at any corner. The model bench at ss, rerun with the mended fit (`signoff sim signoff/lorset.toml model --corner ss` at commit 6baac9c), gave the same pump and printed lock_time_us = 13.325 (switched) and 12.48 (constant), with 2.49 to 5.01 MHz of bandwidth, 0.90 dB of peaking and 0.70 ps of jitter, in 17.2 CPU minutes.

## Planted fault

`tests/faults/filter_resistor_length.patch` draws the loop filter's series resistor 7.6 µm long instead of 76 µm, a slip of one decimal place. The resistor is then about 2 kΩ, the filter's zero moves up tenfold and the loop loses its phase margin. The fault names the peaking row, which the model bench gives at every corner. Applied to a copy of the tree, the static run fitted R at 2023 Ω and the model bench at tt printed 12.48 dB of peaking (switched) and 12.52 dB (constant) against 1.5 dB, with 1.20 to 1.61 MHz of bandwidth, and the logic no longer locked the model. In the sign-off run of commit 2bf1084 the fault rerun printed 12.41 dB at tt and 12.01 dB at ss (switched tail), with 1.21 to 1.58 MHz of bandwidth at tt. Before the oscillator's redesign the same patch gave 13.57 dB at tt with the flat trim table. With the stored oscillator start of commit 26354a7 the faulted tree kept the key of tt, vco_settle restarted the stored state, and the bench printed 12.43 dB (switched) and 12.21 dB (constant) with 1.21 to 1.60 MHz of bandwidth (model bench at tt on a copy of the tree with the patch applied). With the stored oscillator start taken as settled, the shorter guard sweep and detector runs and the static run's nodeset, the faulted tree at ss printed 12.02 dB (switched) and 11.89 dB (constant) with 1.03 to 1.44 MHz of bandwidth, and its static run still ended in source stepping (model bench at ss on the worktree with the patch applied).

## Design failures

**No trim table holds the bandwidth at every corner.** Three tables were tried. The logic's first table (every step 0, both reset trims 8) gave 2.55 to 7.81 MHz (switched) and 1.96 to 7.46 MHz (constant) at tt, 1.14 to 6.13 MHz at ss and 1.55 to 7.57 MHz at ff, with 1.60 dB of peaking at ss and 1.77 dB at ff in the constant tail. A table centred on tt kept tt within 2.08 to 5.82 MHz but gave 1.37 MHz at ss. The table above, chosen over all three corners, still spans 1.42 to 8.16 MHz. Cause: the oscillator's Kvco runs from 67 to 233 MHz/V over the lock window at ss (84 to 226 at tt, 51 to 206 at ff, constant tail), a ratio of up to 4, and its tank amplitude, which sets the detector's gain, is 0.52 V at ss against 0.84 V at ff. The logic sees the lock vtune through the count but not the corner, so the corner's factor of 1.6 in detector gain adds to the vtune's. The architecture holds the amplitude within 15% and Kvco within 100 to 170 MHz/V, which would leave room for a table; the cure lies in the oscillator. Runs: model bench at tt, ss and ff. The oscillator was then redesigned, with its varactor on a buffer and its amplitude held by a new loop. Its Kvco over the lock window runs from 59 to 176 MHz/V and its amplitude from 0.75 to 0.86 V over tt, ss and ff, and the table above then holds every corner (model bench at tt, ss and ff after the redesign).

**A single sine fit understated the detector's gain.** The detector's charge over a whole tank period is not a pure sine; a fit of Gm, offset and limit to all 12 cycles at trim 8 gave a slope at the zero 14% below the slope between the two cycles that bracket it. The model takes Gm from that local slope, because the loop's gain is the slope at its lock point, and uses the fit only for the limit. Run: detector at tt.

**The tail-mode switch is not a single exponential.** The frequency dips by 10 MHz, overshoots and then settles over about 80 ns when the tail switches to constant, so a one-exponential fit failed to converge. The model's time constant is now the time to stay within 10% of the step, over ln 10 (44 ns at ss). Run: model bench at tt, vco_mode.

**The first detector limit saturated the model.** With the architecture's held-voltage limit of 0.3 V the model's detector saturated at 30 ps of error and the settling plan's response took 25 cycles to cross zero. The measured limit is over 1.7 V at tt, so the bench now takes it from the fit. Run: settling plan at tt.

**A coarse tuning table moved the model's lock point.** Linear interpolation of the fitted cubic on a 50 mV grid put the model's lock vtune about 1 mV from the cubic's, enough to leave a 2.6 ps slow tail in the settling run where the model expected none. The settling run's table is now on a 10 mV grid. Run: loop bench at tt, first settling run.

**A vtune step inside one run misread the redesigned oscillator by up to 70 MHz.** The first model bench after the oscillator's redesign stepped vtune every 4 ns as before. At ff the three visits of 0.6 V read 6.157, 6.120 and 6.194 GHz, and the table gave a Kvco of −10 MHz/V at 0.84 V, so the loop was judged unstable at trim 8. Cause: the varactor now hangs on a buffer from vtune and is AC-coupled to the tank through 1.2 pF and 10 kΩ, and the amplitude loop follows, so a step takes over 10 ns to settle (at tt a step to 0.84 V settles within 0.1 MHz after 13 ns). Fix: every table point restarts the saved tank with the operating point solving the varactor's bias, the buffer and the bank, as described above. Run: model bench at ff, and an 80 ns step to 0.84 V at tt by hand.

**The tail switch was over before the first window.** The redesigned tail switches within 2 ns, so the first 4 ns window of vco_mode already read the constant tail, and the settling time, taken from the first window to the last, failed at ff. The step is now taken from the switched tail's frequency at 0.6 V. Run: model bench at ff.

**The helper fit misread the ss pump, and the logic then never locked the ss model.** In the sign-off run of commit 2bf1084 the logic locked the ss model only after 17.0 µs in the switched tail and never in the constant tail. There the time error held 9.2 ps from the zero-charge phase for 15 µs, div rose 0.91 ns after pfd_ref, and the guard pumped up every period, so fll_flag kept locked low. Cause: at ss the pump's current starts 3.3 ns after the leading PFD edge, so the pulse of a 1 ns skew ran past the end of the charge window, 3.5 ns after pfd_ref, and most of it was counted in the next cycle. The fit then gave 8.3 µA up and 27.9 µA down. The pump delay, the mean of the two 1 ns cycles, read 1.29 ns, because the early div edge met the previous cycle's pulse still flowing and gave a delay of 0 ns. With an 8 µA up current the model's helper loop had not brought div onto pfd_ref when the 2 µs acquire step ended, and the detector then held the loop against the guard. Fix: the windows start where the pump current rests in every cycle (0.93 ns after pfd_ref at ss, −0.09 ns at tt, −0.73 ns at ff), and the helper run goes on for half a period after its last cycle. The pump delay is taken from current of the leading input's sign, because at ss the previous pulse still flows when a leading div edge arrives. The ss cycles of ±1 ns now give +89.5 and −96.0 fC, against +86.3 and −81.9 fC at tt. A div edge 0.25 ns early gives only +1.0 fC at ss (against −19.5 fC at tt), which the linear fit takes up as 73 µA up against 105 µA down. Runs: the helper fit on the saved helper runs at tt, ss and ff, and `bench/logic.py --lock-time` on the refitted parameters.

**The divider run's first period counts 31 at ss.** With divider15 started from its initial condition, the first div period at ss spans 31 tank periods and the next three span 30, so the bench took the architecture's divider and left out lock time. The first period is now left out of the judgement, over five periods, because the closed loop never sees it (the transistor run counts its last 10 cycles). Run: model bench at ss.

**The static run at ss took a sweep that had not converged.** The first static deck swept vtune in 0.24 V steps with the filter's AC copy in the same deck, and at ss every point ended with gmin and source stepping failed. ngspice still wrote the points, so the bench took 56 to 180 nA into vtune from the filter alone and a preset switch of 92 kΩ. The deck now sweeps in 60 mV steps without the AC copy, which converges at every corner, and the run stops when source stepping, the last resort, fails. At ss the leakage is now a few pA from each block and the preset switch 165 kΩ. Runs: the model bench at ss in the sign-off run and with the new deck.

**The static sweep failed at ss with the planted filter fault.** In the sign-off run of commit 6cadfef the fault rerun of the model bench at ss stopped at the static run: the points at 0.48, 0.54, 0.66 and 0.72 V did not converge from the point before them within ngspice's 50 iterations, and their fallback from scratch failed as well. With a 20 mV step the sweep still failed at seven points. The deck now allows 400 iterations a point (`itl2`), so each point walks on from the last. Run by hand on the faulted ss deck, every point converged, and the faulted model bench at ss then printed 12.01 dB of peaking (switched) and 11.89 dB (constant) with 1.03 to 1.44 MHz of bandwidth. The clean model bench at ss gave the same figures as before the change (2.49 to 4.99 MHz, 0.90 dB, 0.645 and 0.646 ps, 12.40 and 12.74 µs) and its static run took 27 s of CPU against 70 s. Runs: `signoff sim signoff/lorset.toml model --corner ss` on main and on a copy with the fault's patch applied.

**Guard mode cut the last acquire pulse at ss.** dz_en rose and fll_clear fell 2.5 ns into the last acquire cycle (div 0.25 ns early). At ss that cycle's pump pulse starts about 3 ns after pfd_ref, so guard mode cut it to a peak of 12 µA against 69 µA in the cycle before, and the cycle gave +1.0 fC where −19.5 fC flows at tt. The fit then gave 73 µA up and 105 µA down at ss (helper run of the CI run of commit 9438b3a). A switch 2.5 ns into the zero-skew cycle that follows still cut that cycle's pulses at ss and set fll_flag before the guard cycles. Fix: the switch comes 4.5 ns into the zero-skew cycle. With the redesigned fll_pump the ss helper run then gives −26.1 fC in the last acquire cycle, 90.9 µA up and 87.7 µA down, and fll_flag clear inside the dead zone (helper run alone at ss on the model bench's ss netlist, commit 0f2da50).
