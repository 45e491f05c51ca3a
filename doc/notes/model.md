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

Phase noise is an estimate on the same transfer functions. The oscillator and the voltage sources on the varactor (the filter resistor's 4kTR through the capacitor divider, and the varactor buffer) see 1/(1 + G). The reference (times 30²), the samplers' 2kT/C and the pump's current noise over its pulse enter at the detector, are referred to the time error through the detector's slope and see G/(1 + G). The output buffer's floor adds unshaped. The integrated jitter over 10 kHz to 100 MHz is left to `lorset.noise.integrated_jitter`.

## Pump trim

The logic loads TRIM_SW or TRIM_CONST for its tail mode and adds a step from one table indexed by the final band's count offset from 512 at the 0.6 V preset. That offset tells where vtune will sit at lock, and so which part of the varactor's curve sets Kvco. `propose_trim` scores each trim at each lock vtune by the larger of its bandwidth's log distance from the middle of 2 to 6 MHz and its gain's log distance from the middle of 0.6 to 1.65 of nominal, each as a share of the window's half width. Because the band search's count can fall one either side of the exact offset, each table entry takes the step whose worst score over every vtune that can give that offset, in both modes, is least.

## The model bench

`bench/loop.py model` characterises the blocks at its corner and writes the parameters to `parameters.json` in its run folder. Every figure below comes from transistor schematics with estimated wire loads, none from an extracted layout.

| Run | Blocks | Parameters |
|---|---|---|
| tank_load | bias, sspd, prescaler, cml_buffer, AC at 6.0 GHz | the lumped load a side on the oscillator's tank in the runs below |
| vco_settle, vco_table | bias, vco, coil, lumped loads | band 16 over vtune 0.2 to 1.0 V, bands 14 and 18 at 0.6 V, the switched tail's amplitude |
| vco_mode, vco_constant | the same, switched to the constant tail | the constant tail's shift over vtune, its amplitude, and the amplitude loop's settling |
| detector, detector_trim | bias, ref_buffer, sspd on a sinusoidal tank | zero-charge phase and slope at trims 0, 8 and 15, the pulse, the pfd_ref delay |
| helper | bias, pfd, fll_pump from 50 Ω edges | pump currents, PFD reset overlap, pump delay, both dead-zone edges, fll_flag |
| divider | bias, prescaler, divider15 on a sinusoidal tank | the divider's delay modulo a tank period, and div's high time |
| static | every block on vtune, DC and AC | the current into vtune with both pumps off, the preset switch, R, C1 and C2 |

The oscillator's amplitude loop takes about 300 ns to settle from a cold start, its frequency rising by 90 MHz at tt, so the bench first lets it settle for 200 ns on a 5 ps step and reads every frequency afterwards on the 3.33 ps step of the loop's runs. The trapezoidal step moves the transistor tank's frequency: the same state reads 5.9944 GHz on the 5 ps step and 6.0035 GHz on 3.33 ps at tt. The oscillator's phase noise is still the architecture's estimate, and the oscillator has no varactor buffer yet, so its noise is zero.

Results of the model bench at tt (1.2 V, 27 °C):

| Figure | Value |
|---|---|
| tank load a side | 108.3 fF and 1143 Ω |
| band 16 at 0.6 V, switched | 6.0043 GHz, 0.695 V peak |
| Kvco, switched, at 0.36, 0.6 and 0.84 V | 84, 202 and 226 MHz/V |
| band step at 0.6 V | 23.7 MHz |
| constant tail against switched | +45.3 MHz, 0.635 V peak |
| detector slope at trims 0, 8 and 15 | −0.072, −0.214 and −0.287 fC/ps |
| zero-charge phase at trims 0, 8 and 15 | 7.17, 7.11 and 6.74 ps |
| detector pulse, pfd_ref after the sampling instant | 2.19 ns, 0.53 ns |
| helper pump up and down, dead zone | 96 µA and 108 µA, ±0.42 ns |
| current into vtune from the oscillator and fll_pump, 0.36 and 0.6 V | 845 and 70 pA, 135 and 56 pA |
| R, C1, C2, preset switch | 19.6 kΩ, 27.0 pF, 0.811 pF, 2.86 kΩ |
| lock time against the logic, switched and constant | 12.7 and 12.6 µs |
| CPU for the characterisation | 5.4 minutes |

Note that a detector slope of 0.214 fC/ps is an average current of 43 nA for each ps of error, so the 190 pA that flows into vtune at the lock point moves the lock by only 0.005 ps.

## Trim table

The Kvco of this oscillator runs from 84 MHz/V at 0.36 V to 226 MHz/V at 0.84 V at tt, a ratio of 2.7, against the architecture's 100 to 170 MHz/V. Because Kvco is low where vtune is low, the count offsets +1 to +3 each cover a wide range of vtune, and a table entry has to serve all of it. The table that `propose_trim` gives at tt is:

| Count offset | −8, −7 | −6 to −2 | −1, 0 | +1 | +2 | +3 | +4 | +5 to +8 |
|---|---|---|---|---|---|---|---|---|
| trim step | 0 | −1 | 0 | +4 | +6 | +11 | +12 | 0 |

with reset trims of 2 (TRIM_SW) and 3 (TRIM_CONST). Over vtune 0.36 to 0.84 V at tt it keeps the switched tail at 2.88 to 5.82 MHz with at most 0.95 dB of peaking and gain 0.88 to 1.66 of nominal, and the constant tail at 2.08 to 4.75 MHz, 1.19 dB and gain 0.64 to 1.38. The switched tail's gain of 1.66 at 0.52 V, where the search may read offset +2, is just over the architecture's 1.65; a step of +5 there would bring it to 1.55 but drop the constant tail to 1.96 MHz at 0.36 V, so no single entry meets both windows in both modes at tt.

## Design failures

**The varactor's gain spans more than a count-indexed trim can absorb.** With the logic's first table (every step 0, both reset trims 8) the model bench at tt gave 2.55 to 7.81 MHz in the switched tail and 1.96 to 7.46 MHz in the constant tail, because Kvco at 0.84 V is 2.7 times that at 0.36 V. The table above brings both within 2 to 6 MHz at tt, but the +2 entry cannot also hold the gain within 0.6 to 1.65 in both modes. The cure lies in the oscillator: a flatter varactor curve over the lock window. Run: model bench at tt.

**A single sine fit understated the detector's gain.** The detector's charge over a whole tank period is not a pure sine; a fit of Gm, offset and limit to all 12 cycles at trim 8 gave a slope at the zero 14% below the slope between the two cycles that bracket it. The model takes Gm from that local slope, because the loop's gain is the slope at its lock point, and uses the fit only for the limit. Run: detector at tt.

**The tail-mode switch is not a single exponential.** The frequency dips by 10 MHz, overshoots and then settles over about 80 ns when the tail switches to constant, so a one-exponential fit failed to converge. The model's time constant is now the time to stay within 10% of the step, over ln 10 (44 ns at ss). Run: model bench at tt, vco_mode.

**The first detector limit saturated the model.** With the architecture's held-voltage limit of 0.3 V the model's detector saturated at 30 ps of error and the settling plan's response took 25 cycles to cross zero. The measured limit is over 1.7 V at tt, so the bench now takes it from the fit. Run: settling plan at tt.

**A coarse tuning table moved the model's lock point.** Linear interpolation of the fitted cubic on a 50 mV grid put the model's lock vtune about 1 mV from the cubic's, enough to leave a 2.6 ps slow tail in the settling run where the model expected none. The settling run's table is now on a 10 mV grid. Run: loop bench at tt, first settling run.
