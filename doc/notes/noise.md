# Oscillator noise estimate

ngspice has no periodic noise analysis, so the oscillator's phase noise is an estimate built from the linear time-variant model of Hajimiri and Lee. The `vco_noise` bench simulates the oscillator with the bias cell, the bench coil and the loop filter's capacitors on vtune, and takes three things from transistor runs: the impulse sensitivity function (ISF) of the tank, the device noise spectra at the bias points of one period, and the signed transfer of each low-frequency source to the tank. Every figure below is an estimate from the schematic, never from an extracted layout, and none is a measured random jitter.

## How the estimate is made

A fine transient (0.8 ps steps, under 1/200 of the period) starts from a preset state near the settled oscillation, checks that frequency and amplitude have stopped moving, and then applies 20 triangular charge kicks of 1.5% of q_max between tank_n and tank_p. The kicks are spaced by a whole number of periods plus 1/20 of a period, so their phases step evenly around the cycle. For each kick, the excess phase of the tank's zero crossings is fitted by a line over 1 ns before the kick and over 1 ns that starts 1.5 ns after it, and the shift between the lines at the kick time, scaled by q_max over the kick charge, is the ISF at that phase. The 1.5 ns lets the amplitude relax, so the phase that the amplitude pulls through the varactor and pair capacitance (AM-PM) is part of the ISF. q_max is the tank charge swing, the differential amplitude times the capacitance that tunes the 0.7 nH coil to the measured frequency. A Fourier series of six harmonics is fitted to the 20 points.

In the same run, every node of the oscillator is read at 24 equally spaced points of the period before the first kick. A second deck then pins each node at those voltages through a 1 MH choke, which holds the operating point but is open at every analysis frequency, holds the tank nodes with DC sources, and runs `.noise` of the differential current into those sources, 0.5 (i(tank_p) − i(tank_n)), at the carrier and from 1 kHz to 100 MHz. The device spectra are grouped by source: the tank (coil loss, bank switches, varactors and fixed capacitors), the pair, the tail (tail transistors, their gate resistors and the source network), and the amplitude loop with the bias cell. The loop filter's resistor and capacitors belong to the bench and are left out, because the loop model counts the filter's noise.

The white part of each source uses its spectrum at the carrier, S(x), through the effective ISF, the ISF times the noise-modulating function sqrt(S(x)/S_max):

    L_white(f) = rms(Γ_eff)² · S_max / (2 q_max² (2π f)²)

The low-frequency part converts only through the mean of the effective ISF, so its sign over the cycle matters. Each pair and tail transistor has a test current source from drain to source, the amplitude loop's output node has one into it, and a small-signal run at each bias point gives the sign of the transfer to the tank current. Devices on the tank take one sign over the whole cycle, and every other device takes the sign of the control node, because it reaches the tank through the tail's bias. Then

    L_flicker(f) = mean(Γ · s(x) · sqrt(S(x, f)))² / (2 q_max² (2π f)²)

The switched tail's noise-modulating function is also taken from its own drain current over the period (the sum of both tail transistors), which gives the share of the period in which the tail carries less than 10% of its peak current.

A voltage on the varactor, such as the output noise of a buffer that drives it, modulates the frequency, so its phase noise is L = Kvco² S_v / (2 f²). The first-cut oscillator has no varactor buffer, so this source is absent until the redesign adds one.

Note that the amplitude loop is open in the pinned `.noise` deck. Its integrator's noise is therefore not suppressed by the loop gain, and its share is overstated at offsets inside the loop's bandwidth of a few MHz.

## Supply pushing and Kvco

Two coarse runs (3.2 ps steps, 1/50 of the period) at vdd + 10 mV and vdd − 10 mV, with vtune held only by the filter capacitors (0.8 pF, and 20 kΩ with 27 pF), give the frequency over 17 to 25 ns after a preset start. A run whose frequency moves more than 0.1 MHz between 9 to 17 ns and 17 to 25 ns is refused. The second run then lifts vtune and the filter node together by 20 mV with two charge pulses, so no current flows in the filter resistor, and Kvco is the frequency step over the measured vtune step.

## Start states

The amplitude loop takes over 100 ns to settle from a cold start, which the CPU budget does not allow in every run. Each run therefore starts from a state taken from an earlier run of the same bench, kept in the bench's start table: the mean of every oscillator node over whole periods of a settled run, less the jump that node takes in the first nanosecond as the tank is kicked from rest to its amplitude. The jump correction matters most for vtune, which the varactors lift by about 9 mV at tt as the swing starts, and for the tail gates. When a state is missing, has other nodes than the netlist, or its run drifts, the bench settles it afresh for 200 ns, measures the jumps, continues, and writes the new states to `start_state.json` in its run folder.

## Interface for the loop model

`bench/vco_noise.py` provides `estimate(environment, folder, modes=("switched", "constant"))`. `environment` is a dict with `corner`, `header` and `netlist` (the sign-off header and netlist) and `vdd`, as the bench's own `environment()` builds from `SIGNOFF_*`, and `folder` receives the decks and logs. It returns a dict keyed by mode, each with:

| Key | Meaning |
|---|---|
| offsets_hz | offsets of the spectrum, 1 kHz to 100 MHz, two a decade |
| level_dbc_hz | total phase noise at those offsets (estimate) |
| sources_dbc_hz | phase noise of each source (tank, pair, tail, loop) at those offsets |
| shares | each source's share of the total at 1 MHz |
| pn_1mhz_dbc | total at 1 MHz |
| frequency_hz, amplitude_v, power_mw, q_max_c | operating point of the kicked run |
| isf | phases and values of the measured ISF |
| tail_current_a | tail drain current over one period, 200 points |
| pushing_hz_per_v, kvco_hz_per_v | from the two supply runs |

`lorset.noise.integrated_jitter(offsets_hz, level_dbc_hz, low_hz, high_hz, carrier_hz)` returns the rms jitter in seconds of a single-sideband spectrum over a band. It integrates each segment as a power law between its points and counts both sidebands, and it refuses a band that the spectrum does not cover.
