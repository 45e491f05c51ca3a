# Lorset

Lorset is a 6.0 GHz sub-sampling PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V (±5%) from −40 to 125 °C. It multiplies a 200 MHz reference by 30. A differential sample-and-hold samples the oscillator tank on the reference edge, so no divider sits in the locked path, and a pulsed transconductor turns the held voltage into charge on a passive second-order filter. A helper frequency-locked loop (TSPC divide-by-2, divide-by-15, PFD and a dead-zone pump) pulls the oscillator in and then stands guard.

The oscillator gates its own tail transistors with its swing. Each tail gate is AC-coupled to one tank side, so tail current and its noise flow only near the output peaks, where the impulse sensitivity is smallest. An amplitude loop sets the tail bias, and the `tail_mode` input selects a constant-bias tail as a fallback. Every block is hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, in `ip/`.

## Block diagram

```
 ref ─► ref_buffer ──sample, pulse──► sspd (samplers, pulsed Gm pump) ──┐
            │    └─pfd_ref─► pfd ─up, dn─► fll_pump (acquire, guard) ───┼─► loop_filter ─► vtune
            └─► ref_halver ─► clk_logic (100 MHz)                       │
                                                                        ▼
 coil (off the IP) ═ tank_p, tank_n ═ vco (switched tail, amplitude loop, 5-bit bank, varactor)
                          ║      ╚═► cml_buffer ─► clk_p, clk_n (150 fF to the converter)
                          ╚═► prescaler (TSPC ÷2) ─► divider15 ─► div (200 MHz) ─► pfd
 bias (constant gm, reference ladder) ─► every analog block
```

## Results

Every figure below is from a transistor schematic in ngspice with estimated wire loads, or from the sampled loop model fed by such runs at the same corner; none is from an extracted layout. Phase noise and jitter are estimates from simulated sensitivities and device noise. The Lorset datasheet gives every figure with the bench that made it, the crossings of the ranges and the CPU time of each bench.

| Figure | tt | ss | ff | Limit | Source and run |
|---|---|---|---|---|---|
| Band range, vtune 0.3 to 0.9 V (GHz) | 5.671 to 6.385 | 5.527 to 6.262 | 5.817 to 6.501 | 5.85 to 6.15 covered | schematic, `vco_bands` |
| Phase noise at 1 MHz, switched / constant tail (dBc/Hz, estimate) | −94.6 / −95.1 | −94.5 / −94.6 | −95.9 / −98.3 | at most −104 | schematic, `vco_noise` |
| Oscillator power, switched tail (mW) | 4.88 | 5.30 | 4.55 | at most 6 | schematic, `vco_noise` |
| Amplitude, switched / constant (V differential peak) | 0.806 / 0.808 | 0.849 / 0.852 | 0.742 / 0.745 | 0.8 within 15% | schematic, `vco_startup` |
| Supply pushing, switched / constant (MHz/V) | 63.0 / 36.1 | 44.7 / 43.2 | 69.1 / 51.2 | at most 50 | schematic, `vco_noise` |
| Bandwidth after trim (MHz), both tails | 2.75 to 4.98 | 2.52 to 4.99 | 2.32 to 4.71 | 2 to 6 | model, `model` |
| Peaking after trim (dB) | 0.98 | 0.90 | 1.30 | at most 1.5 | model, `model` |
| Lock time, switched / constant (µs) | 12.6 / 12.5 | 13.3 / 13.1 | 12.8 / 12.5 | at most 20 | RTL against the model, `model` |
| Jitter, 10 kHz to 100 MHz, switched and constant tail (ps, estimate) | 0.54, 0.51 | 0.61, 0.59 | 0.52, 0.36 | at most 1.5 and 2.0 | model with the lean oscillator estimate, `model` |
| Lock error, settled (ps) | 3.21 | 3.51 | 3.49 | at most 5 | schematic settling run, `loop` |
| Divider count and clock errors, last 10 cycles | 0, 0 | 0, 0 | 0, 0 | 0 | whole-IP transistor run, `loop` |
| Transistor run against the model after a 20 ps step (%) | 0.9 | 14.5 | 7.9 | at most 20 | whole-IP transistor run and model, `loop` |
| Spur from the samplers pulling the tank (dBc) | −50.5 | −47.8 | −54.4 | at most −40 | schematic spur run, `loop` |
| Total power in lock (mW) | 18.6 | 17.4 | 19.3 | at most 36 at tt | whole-IP transistor run, `loop` |

Every figure comes from the sign-off run (`signoff run signoff/lorset.toml`) of commit 53672ae. The band bench loads the tank with what the clock buffer, detector and prescaler measure at each corner, and reads the lowest band at a 1 ps step. `doc/tuning_tt.png` plots the tuning curves, `doc/lock_transient_tt.png` the lock transient and `doc/phase_noise_tt.png` the phase noise by source.

## Running it

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, GNU make and the project's sign-off command, `signoff`. The sign-off command judges every row of the specification over the corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list in `signoff/pending`.

To run the closed loop at tt and plot its lock transient into `doc/`:

    make loop

To run the tests and the whole sign-off, and print the open list:

    make check

Each command installs the Python packages it needs into `build/venv` first. `make bands` runs the tuning bench and plots the tuning curves, `make noise` the oscillator's phase-noise estimate with its plot by source, and `make logic` lints and synthesises the control logic (Verilator and Yosys) and runs its cocotb bench in Icarus. `CORNER=ss make loop` runs another corner.

## Status

The oscillator's switched tail now pulses, and its bands, amplitude, start-up, power and vtune leakage meet their rows at every corner. The control logic calibrates the band and the pump trim, hands over and watches lock, and passes its cocotb bench against the loop model. The sampled loop model gives jitter, bandwidth, peaking and lock time within their rows at every corner, and the `loop` bench's settling run and whole-IP transistor run meet the lock, count, clock, power, agreement and sampler-spur rows at tt, ss and ff. Still open are the oscillator's phase noise and supply pushing (three recorded attempts each in the oscillator design note), its power at the crossing of ff devices with 1.26 V and 125 °C, where the amplitude loop runs out of range (three recorded attempts), the device voltage of the pair's drain junctions, the divider's 7.3 GHz margin at ss, the lowest band at the crossing of ss devices with bcs passives at 125 °C, the correction after the transistor run's reference step at ss, which the tank's drift before the step outruns for ten cycles, the drawn and extracted detector and pump with the spur bench, and the logic's flow. The whole sign-off run now fits CI's budget (the Lorset datasheet, section Run time). `signoff/pending` lists each open row with its best figure and reason. The Lorset design review document in `doc/` gives the test or run that covers each review finding.
