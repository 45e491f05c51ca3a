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

Every figure below comes from a transistor schematic in ngspice, with junction areas and estimated wire loads, at the typical corner (tt, 1.2 V, 27 °C). None is from an extracted layout, and no phase noise or jitter estimate has been made yet. The run that made each figure is named beside it. The `loop` figures are from its run at tt on 2026-12-20; the datasheet, in its section Closed-loop results, tells how that run was made and gives the slow and fast corners. `doc/lock_transient_tt.png` plots the lock transient and `doc/tuning_tt.png` the tuning curves.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock error, last 5 reference cycles | 1.95 ps | at most 5 ps | `loop` bench, closed loop from a 20 ps error |
| Divider count errors, last 10 cycles | 0 | 0 | `loop` bench |
| Converter clock errors, last 10 cycles | 0 | 0 | `loop` bench, ±0.3 V on clk_p − clk_n |
| Total power in lock | 19.3 mW | at most 36 mW | `loop` bench, last 10 cycles |
| Lowest frequency of the bank | 5.594 GHz | at most 5.85 GHz | `vco_bands` bench |
| Highest frequency of the bank | 6.469 GHz | at least 6.15 GHz | `vco_bands` bench |
| Least overlap of adjacent bands | 56.9 MHz | at least 1 MHz | `vco_bands` bench |
| Least band span, vtune 0.3 to 0.9 V | 3.32 band steps | | `vco_bands` bench |
| Oscillator amplitude, switched and constant tail | 0.70 and 0.64 V differential peak | | `vco_startup` bench |
| Oscillator power, switched and constant tail | 4.77 and 4.69 mW | at most 6 mW, switched | `vco_startup` bench |
| Oscillator start from zero swing, switched and constant tail | 4.3 and 3.8 ns | | `vco_startup` bench |
| Spur from the samplers pulling the tank | −45.5 dBc | at most −40 dBc | `loop` bench, open loop at the tuning point |

The oscillator power row of the specification is judged by the noise bench, which is not built yet, so the figure above is not yet signed off.

## Running it

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, GNU make and the project's sign-off command, `signoff`. The sign-off command judges every row of the specification over the corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list in `signoff/pending`.

To run the closed loop at tt and plot its lock transient into `doc/`:

    make loop

To run the tests and the whole sign-off, and print the open list:

    make check

Each command installs the Python packages it needs into `build/venv` first. `make bands` runs the tuning bench and plots the tuning curves. `CORNER=ss make loop` runs another corner.

## Status

The whole loop is built from first-cut transistors and locks at tt. It does not lock at ss, where the prescaler fails to divide at 6.0 GHz, and at ff the bench's tuning runs have not yet converged. The closed-loop bench takes about 85 CPU minutes at tt, over the 30 minutes a corner after which the specification's two runs take its place; the datasheet gives the plan for them. Still to come are the oscillator noise bench, the spur bench, the sampled loop model, the control logic with its cocotb bench and flow, the drawn and extracted detector and pump, and the four planted faults. `signoff/pending` lists each of them, and every row that is not met yet, with its reason. The design review, with the test that covers each of its findings, is in the Lorset design review document in `doc/`.
