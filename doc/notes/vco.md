# Oscillator design note

The oscillator (`vco` in `ip/vco.sp`) is an NMOS cross-coupled pair on the off-chip coil, whose centre tap holds the tank at vdd. In the switched mode two tail devices, with their gates AC-coupled to the tank, pass the tail current in pulses around the peaks of their own side. They share a source node held by 5 pF, and a current sink sets only the average of their current. In the constant mode a cascode device on the same sink carries a steady tail current. An amplitude loop (peak detector, replica, integrator) sets the sink current so that the tank holds 0.8 V differential peak at a fixed distance below vdd. The varactor is AC-coupled to the tank and biased from vss-referred nodes, with its channel driven by a unity-gain buffer from vtune, so that its gate tunnelling current does not reach vtune. A 5-bit binary bank of cap_cmim capacitors with NMOS switches sets the band.

The bias block (`bias` in `ip/bias.sp`) supplies the 10 µA `ibias` and the amplitude reference `vamp`.

## Circuit

### Pair and switched tail

The pair (`xm1`, `xm2`, 96 µm each) steers tail pulses of up to 10 mA with little overdrive. The switched-tail devices `xt1` and `xt2` (384 µm each) take their gates from the tank through 5.4 pF (`xct1`, `xct2`), which is about five times their conducting gate capacitance, so the gates follow nearly the whole single-ended swing. The gates rest at `vgt`, one threshold below the two-diode node `ng2`. Because their sources meet on `vsw`, which 5 pF holds, the sink cannot force a current shape. `vsw` settles where the devices pass the sink's average current, so the wide devices conduct only near the peaks, and the total tail current falls under 10% of its peak for about 0.3 of the period.

`xt3` is the constant tail. In the switched mode its gate is grounded (`xncg`), because with `xencon` off its source floats and it would otherwise still conduct from `vs`. The mode enables `xensw` and `xencon` turn on within 1 ns and off over about 8 ns, so both tails share the sink while the mode changes.

### Amplitude loop

The peak detector followers `xmd1` and `xmd2` see the tank through 150 fF, with their gates biased at `vamp` through 12.5 kΩ, low enough that their noise stays small and high enough to cost only 1% of the tank loss. Their common source `vpk` holds the larger peak on 100 fF. The replica `xmr` gives `vrep`, one gate-source voltage below vdd. The integrator (degenerated NMOS pair into a PMOS mirror) drives `vctl` until `vpk` equals `vrep`, so the amplitude is set by vdd − vamp and does not follow vdd. The replica runs at 1.6 times the detector's current density, which cancels most of the detector's offset over temperature. It is four units wide at 16 µA, so that its noise stays small.

The integrator capacitor (0.135 pF, `xcint`) has 20 kΩ in series (`xrz`). The zero near 60 MHz keeps the loop from ringing at ff, where its gain is highest, and the 30 µA tail (`xot`) lets `vctl` leave its rest level quickly at ss, where its gain is lowest. In the constant mode `xsoa` and `xsob` short half of the degeneration, which doubles the gain there, because the amplitude moves less per milliampere of a constant tail.

The sink reference `vmir` starts from a ceiling (`xpf`, a copy of `ibias`, 31 µA at tt, mirrored 200 times to 6.1 mA, and 2 µA more in the constant mode). As `vctl` rises, `xsteal` takes part of the ceiling away through its 14 kΩ source resistor `xrst`. At zero swing `vctl` rests low and `xsteal` is off, so the oscillator always starts from the ceiling.

The ceiling follows `ibias`, which rises 2.9 times from ss at −40 °C to ff at 1.26 V and 125 °C (18.6 to 53.6 µA of ceiling), while the tank needs a sink reference of 16 to 23 µA wherever the loop holds its set point. `xsteal` can take at most about `vmir` over `xrst` before its source meets its drain, and `vmir` is lowest with fast devices when hot (0.44 V). The steal stops near 33 µA there, short of the 37 µA that ff at 1.26 V and 125 °C needs, so at that crossing the loop runs out of range (see Open items). The figures in this paragraph come from a scratch copy of vco_startup that also reads the ceiling and steal currents, run at the eight corners and crossings on commit 53672ae, except the 37 µA, which the same deck read on commit 13ca149, whose rhigh steal resistor held the loop in range there.

In the bias block, vdd − vamp is 0.69 of the gate-source voltage of a PMOS diode (`xpr`) at 20 µA. This places 0.8 V between the ss and ff amplitudes.

### Varactor and its buffer

Each varactor (`xv1`, `xv2`, 45 NMOS devices of 1 µm × 0.15 µm, rfmode=1) has its gate AC-coupled to one tank side through 1.2 pF and biased at `vg` through 10 kΩ. `vg` is `ng2` filtered by 500 kΩ and 4 pF, with 3 MΩ (`xrx`) from vdd that lets it follow a seventh of vdd (see the pushing results). The channels sit on `vvar`, which the buffer (`xba`, `xbb`, `xbpa`, `xbpb`, `xbt`) holds at vtune. Raising vtune lowers the gate-to-channel voltage and the capacitance, so the frequency rises. The buffer's input device `xba` is 24 µm² and carries 20 µA. Its gate is the only thing of the oscillator on vtune.

### Bank

Each bank bit has a differential cap_cmim pair around an NMOS switch. An open unit is pulled up to `vbank` through two NMOS devices (`xpua`, `xpub`), which stay strong while the node starts below 0 V after the switch opens. `vbank` comes from a follower (`xfb`) off `ng2`, because an opening bit draws about 1 pC from it. One unit is about 20 fF a side, about 21 MHz a step at tt.

## Probe points

Instance and node names inside `vco`. Prefix them with the instance name of the oscillator, for example `xdut.` or `xip.xvco.`.

| What | Name | Meaning |
|---|---|---|
| switched-tail devices | `xt1`, `xt2` | drains on `vs`, sources on `vsw`, gates `gt1` (from tank_p) and `gt2` (from tank_n) |
| constant-tail device | `xt3` | drain on `vs`, source on `vcon`, gate `vcg` |
| tail channel current | `@n.<inst>.xt1.nsg13_lv_nmos[ids]` and likewise `xt2`, `xt3` | sum of the three is the tail current |
| pair common source | `vs` | drains of the tail devices |
| switched-tail source | `vsw` | 5 pF to vss, sink through `xensw` |
| sink | `xsink` | drain `vsink`, gate `vmir` (mirror input `xsd`) |
| tail enables | `en_sw`, `en_con` | gates of `xensw` and `xencon` |
| varactor buffer | `xba` (input, gate on vtune), `xbb`, `xbpa`, `xbpb`, `xbt` | unity-gain buffer from vtune to `vvar` |
| varactor buffer output | `vvar` | channel node of the varactors `xv1`, `xv2` |
| varactor gate bias | `vg`, and the gates `vgp`, `vgn` | vss-referred |
| amplitude loop control | `vctl` | integrator output, the sink current falls as vctl rises |
| integrator zero | `vcz` | between `xrz` and `xcint` |
| peak detector | `vpk` (detector), `vrep` (replica) | the loop holds vpk at vrep |
| tail-gate bias | `vgt` | DC level of `gt1` and `gt2` |

Read the channel current of a PSP device with `save @n.<inst>.xt1.nsg13_lv_nmos[ids]` before the run. The drain terminal current is not the channel current, because it carries the displacement current of the drain junction and of the overlap (about 1 mA at 12 GHz).

## Testbenches

`vco_startup` (`bench/vco_startup.sp`) starts the oscillator twice from zero swing at band 16 and vtune 0.6 V on the filter's capacitors (20 kΩ, 27 pF and 0.8 pF), with the bias block, first with the switched tail and then with the constant tail. Each run lasts 90 ns at a 3.2 ps step, 1/50 of the shortest period it meets. It prints, for each mode, the start time (first crossing of 90% of the final amplitude), amplitude, power, frequency, the frequency drift between the last two 10 ns windows, the start-up peak and the share of the last 2 ns with the tail current under 10% of its peak. `drift_mhz` is the larger drift of the two modes.

`vco_bands` (`bench/vco_bands.py`) first measures the load that the reading blocks put on the tank at its corner: the clock buffer into 150 fF differential, the detector with its reference buffer sampling a 200 MHz reference, and the prescaler with divider15, all on the bias block, with the tank driven at 6.0 GHz and 0.8 V differential peak. Each side's capacitance and parallel resistance come from the fundamental of the drive current over one reference period. The oscillator then runs on the bias block, which gives vamp and ibias, with the bench coil and that load, in two runs side by side.

The sweep starts on the constant tail as the logic does, switches to the switched tail at 25 ns and steps all 32 bands at vtune 0.3 V and then back down at 0.9 V in one transient at a 3 ps step. Each setting is read over 8 periods in a 1.7 ns window, 1 ns after the switch, and longer where a large bit opens (4, 8 and 18 ns more for bits 2, 3 and 4). vtune moves 30 ns before the second half. The sweep gives the highest band, the overlap, the step and the spans, and it records the largest voltage across every probed terminal pair over the whole run.

The second run holds band 31 at vtune 0.3 V at a 1 ps step and reads the lowest band over two windows of 30 periods from 55 ns, which must agree within 0.2 MHz. The trapezoidal rule reads a 6 GHz tank about 6 MHz low at 3 ps and under 1 MHz at 1 ps, so the sweep's highest band errs on the safe side of its row, and the lowest band needs the fine run. The bench stops if the sweep's lowest setting is not band 31 at 0.3 V.

## Results

All figures are from the schematic. Each row names its run (bench and corner), made on the netlists of this note.

| Row | Limit | Worst figure | Run | Status |
|---|---|---|---|---|
| start_switched | at most 1500 ns | 6.40 ns | vco_startup, ss | met |
| start_constant | at most 1500 ns | 4.44 ns | vco_startup, ss | met |
| start_drift | at most 0.1 MHz | 0.021 MHz | vco_startup, ff | met |
| start_power | at most 6 mW | 5.33 mW | vco_startup, ss | met |
| band_low (f_low_ghz) | at most 5.85 GHz | 5.817 GHz | vco_bands, ff | met |
| band_high (f_high_ghz) | at least 6.15 GHz | 6.262 GHz | vco_bands, ss | met |
| band_overlap | at least 1 MHz | 28.2 MHz | vco_bands, ss | met |
| device_voltage | at most 1.5 V | 1.88 V | vco_bands, ff | missed |

The tail share (at least 0.25), pushing (at most 50 MHz/V), power (at most 6 mW) and phase-noise rows are judged by the vco_noise bench. The figures below for the same quantities come from vco_startup and from scratch decks. No row holds the amplitude window (0.68 to 0.92 V differential peak), so this note reports it from vco_startup.

### Start-up and amplitude (vco_startup)

| Figure | tt | ss | ff |
|---|---|---|---|
| start_switched_ns | 4.78 | 6.40 | 4.04 |
| start_constant_ns | 3.71 | 4.44 | 3.30 |
| amplitude, switched (V, differential peak) | 0.806 | 0.849 | 0.742 |
| amplitude, constant (V) | 0.808 | 0.852 | 0.745 |
| power, switched (mW) | 4.95 | 5.33 | 4.58 |
| power, constant (mW) | 5.41 | 5.89 | 4.95 |
| frequency, switched (GHz) | 5.9513 | 5.8204 | 6.0810 |
| frequency, constant (GHz) | 6.0487 | 5.9101 | 6.1835 |
| drift over the last 10 ns, switched (MHz) | −0.004 | +0.008 | +0.021 |
| drift over the last 10 ns, constant (MHz) | −0.020 | +0.013 | −0.012 |
| start-up peak, switched (V) | 1.49 | 1.38 | 1.61 |
| start-up peak, constant (V) | 1.17 | 1.14 | 1.22 |
| tail share under 10% of peak, switched | 0.312 | 0.277 | 0.304 |
| tail current peak, switched (mA) | 9.34 | 10.20 | 8.22 |

These come from the sign-off run of commit 53672ae. The bench's lumped 130 fF a side is heavier than the 105 to 107 fF that the reading blocks put on the tank, so its band 16 runs about 45 MHz below the IP's. The CPU time of the bench is in the Lorset datasheet, section Run time. At ff the switched frequency moves by about ±0.05 MHz from one 5 ns window to the next after 70 ns, with no trend. A scratch copy of the run extended to 110 ns shows the same ripple around a constant mean.

### Crossings (vco_startup)

| Figure | ss_cold | ff_hot_low | ss_hot_bcs | ff_hot | ff_cold_low |
|---|---|---|---|---|---|
| amplitude, switched (V) | 0.707 | 0.835 | 0.912 | 0.908 | 0.739 |
| amplitude, constant (V) | 0.726 | 0.848 | 0.916 | 0.915 | 0.741 |
| power, switched (mW) | 4.08 | 5.23 | 5.28 | 6.31 | 4.12 |
| power, constant (mW) | 4.46 | 5.98 | 5.82 | 7.26 | 4.43 |
| drift_mhz | 0.090 | 0.070 | 0.003 | 0.143 | 0.008 |
| start_switched_ns | 12.7 | 3.8 | 5.1 | 3.7 | 4.5 |
| tail share, switched | 0.312 | 0.261 | 0.301 | 0.274 | 0.309 |

These come from `signoff sim bench/crossings.toml vco_startup` on commit 53672ae, where ff_hot is ff devices with bcs passives at 1.26 V and 125 °C, and ff_cold_low the same at 1.14 V and −40 °C. The amplitude stays inside 0.68 to 0.92 V at every crossing, with 8 mV to spare at ss_hot_bcs. At ss_cold the sink sits at its ceiling (`vctl` at rest), so the amplitude there is the ceiling's and not the set point's. At ff_hot, and in part at ff_hot_low and ss_hot_bcs, the steal runs out of range, so the amplitude stands above its set point, and at ff_hot the power and the drift miss their rows (see Power at ff, 1.26 V and 125 °C).

Note that the switched start from zero swing overshoots to 1.62 V at ff, because the sink starts from its ceiling and a pulsed tail delivers more fundamental current per milliampere. The logic always starts the oscillator on the constant tail, where the peak is 1.23 V.

### Bands (vco_bands)

| Figure | tt | ss | ff |
|---|---|---|---|
| tank load of the reading blocks, mean of the two sides (fF) | 105.9 | 106.8 | 104.6 |
| f_low_ghz, band 31 at vtune 0.3 V, 1 ps | 5.671 | 5.527 | 5.817 |
| band 31 at vtune 0.3 V in the sweep, 3 ps (GHz) | 5.666 | 5.523 | 5.812 |
| f_high_ghz, band 0 at vtune 0.9 V | 6.385 | 6.262 | 6.501 |
| overlap_mhz | 46.3 | 28.2 | 62.8 |
| step_mhz | 20.7 | 21.8 | 19.2 |
| least_span_steps | 3.34 | 2.57 | 4.26 |
| amplitude at the band nearest 6 GHz (V) | 0.820 | 0.863 | 0.750 |
| max_device_v | 1.80 | 1.72 | 1.88 |

These come from the sign-off run of commit 53672ae, except the band 31 sweep reading, which comes from `signoff sim bench/crossings.toml vco_bands` on commit 7d3cd11. At tt the IP's band 16 runs from 5.941 GHz at vtune 0.3 V to 6.016 GHz at 0.9 V.

| Figure | ss_cold | ff_hot_low | ss_hot_bcs | ff_hot | ff_cold_low |
|---|---|---|---|---|---|
| f_low_ghz | 5.511 | 5.817 | 5.890 | 5.817 | 5.815 |
| f_high_ghz | 6.273 | 6.462 | 6.568 | 6.446 | 6.495 |
| overlap_mhz | 42.0 | 44.7 | 40.2 | 45.4 | 59.4 |
| max_device_v | 1.68 | 1.78 | 1.77 | 1.96 | 1.70 |

ff_hot_low, ss_hot_bcs and ff_hot come from commit 53672ae, and ss_cold and ff_cold_low from commit 7d3cd11, whose oscillator is the same. The lowest band misses its row at ss_hot_bcs, where ss devices at 125 °C with bcs passives put the whole bank 1.3% above ff. Another 1.2% off every band would meet it with about 30 MHz to spare and leave about 6.20 GHz at the top of ss, but it would also move 6.0 GHz out of band 16, where the noise, start-up and model benches run, so it is left open on `signoff/pending`.

The sweep steps at its 3 ps maximum for nearly all of its 109868 time points, so its length sets its CPU time. Reading each setting over 4 periods in a 1.0 ns window, in place of 8 periods in 1.7 ns, shortened it from 314 to 269 ns and to 94257 time points (169 against 205 s of analysis, run side by side by hand at tt from the bench's deck of commit 9438b3a and a copy with the shorter windows). The frequency of single settings then moved by up to ±4.3 MHz (1.5 MHz rms), because it still wanders by a few MHz from one period to the next 1 ns after a band switch, and f_high_ghz fell by 2.9 MHz and overlap_mhz by 1.7 MHz. The 8 periods stay.

### Tuning gain

Kvco comes from a scratch run at band 16 with vtune stepped from 0.3 to 0.9 V in 60 mV steps of 8 ns each, the frequency read over the last 3.3 ns of each step. These runs predate the 0.7% lower bank of commit 7d3cd11, with which the noise bench's Kvco at band 16 and 0.6 V moved from 104.9 to 104.3 MHz/V at tt.

| vtune interval (V) | tt | ss | ff |
|---|---|---|---|
| 0.36 to 0.42 | 163 | 131 | 169 |
| 0.42 to 0.48 | 161 | 150 | 180 |
| 0.48 to 0.54 | 161 | 142 | 191 |
| 0.54 to 0.60 | 160 | 132 | 193 |
| 0.60 to 0.66 | 156 | 127 | 188 |
| 0.66 to 0.72 | 147 | 118 | 177 |
| 0.72 to 0.78 | 129 | 104 | 155 |
| 0.78 to 0.84 | 108 | 87 | 127 |

Kvco is in MHz/V. Over vtune 0.36 to 0.84 V it varies by a ratio of 1.5 at tt, 1.7 at ss and 1.5 at ff, and from 87 to 193 MHz/V over the three corners. It falls at high vtune, where the varactor leaves inversion. Before `xrx` lifted `vg` by about 20 mV the ratios were 1.7, 1.8 and 1.7 (same scratch deck). A trial before `xrx`, with `vg` raised by 0.1 V through an ideal source in a scratch copy, flattened it to 133 to 161 MHz/V at tt. That bias cannot be built, because `vg` would then sit within 10 mV of vdd at ss.

### Supply pushing

Pushing comes from two scratch runs per mode at vdd ± 20 mV, each started from its own operating point and read after 80 ns, with vtune on the filter's capacitors and the bias block on the same supply.

| Mode | tt | ss | ff |
|---|---|---|---|
| switched (MHz/V) | +3.2 | −34.2 | +26.0 |
| constant (MHz/V) | −11.8 | −31.5 | +13.5 |

Two paths dominate. The pair's drain junctions sit on the tank, so their capacitance falls as vdd rises and pushes the frequency up. The varactor gate bias `vg` rises with vdd because the PMOS source `xpg` of the diode stack has little headroom, which pushes the frequency down, and by far the most at ss, where `xpg` is nearly in triode. Without `xrx`, `vg` followed vdd by 0.12 V/V at ff and 0.51 V/V at ss, and pushing was +51.8 MHz/V (switched) at ff. `xrx` makes `vg` follow a seventh of vdd at every corner (0.25 V/V at ff, 0.38 V/V at tt, 0.58 V/V at ss measured), which centres the spread.

Note that above the 80 kHz corner of the `vg` filter the tank's common mode also reaches `vg` through the varactor coupling capacitors, by about 0.37 of the ripple, so ripple at those frequencies sees a different pushing from the static figure here.

### vtune leakage

The buffer's input gate is the oscillator's only load on vtune. An operating-point run of the oscillator with the bias block gives its current.

| vtune (V) | tt, 27 C | tt, 125 C | ss, 125 C | ff, −40 C | ff, 125 C |
|---|---|---|---|---|---|
| 0.36 | 0.9 | 1.0 | 0.6 | 0.2 | −4.9 |
| 0.60 | 3.2 | 5.6 | 1.7 | 5.3 | 16.6 |
| 0.84 | 5.5 | 9.5 | 3.1 | 9.8 | 30.9 |

Currents are in pA, positive out of vtune. The largest is 30.9 pA at ff and 125 C, a crossing outside the corner set. A trial with half the input device (`xba` and `xbb` at 16 µm) changed it by less than 10%, so the input device is kept at its full size for its lower flicker noise.

## Open items

### Device voltage

The device_voltage row is missed at every corner (1.80 V at tt, 1.72 V at ss, 1.88 V at ff, vco_bands). The worst pair is the drain junction of the pair (`pair_db`), which sits on the tank. The coil's centre tap holds the tank at vdd, so a drain on the tank reaches vdd plus half the differential amplitude, 1.64 V at ff in steady state and 1.88 V during the constant-tail start. The amplitude window alone (0.68 V at the least) puts it at 1.60 V at ff, so no sizing of the oscillator can meet the rule while the tank sits at vdd. Every other probed pair stays under 1.5 V. The pair's gates against the substrate, counted only while their channel is off, reach 1.07 V at tt, 0.97 V at ss and 1.14 V at ff (`pair_gb`), and the varactor gates 1.19, 1.18 and 1.20 V (`varactor_gb`).

### Phase noise and the amplitude loop

The switched tail misses the phase-noise row at every corner on this netlist (−94.6 dBc/Hz at tt, −94.5 at ss and −95.9 at ff, vco_noise in the sign-off run of commit 53672ae). At the ff_hot crossing the bench stops before its estimate (see Power at ff, 1.26 V and 125 °C). The amplitude loop makes 91 to 94% of the total. Its noise at the reference is 96 nV/√Hz at 1 MHz at tt, mostly the bias block (`xbias.xp3`, `xp4`, `xn1`, `xr`, `xra`, `xrb` and smaller parts, together 46%), the integrator's mirror load (`xopa`, `xopb`, 34%) and the detector. The oscillator turns each volt on vamp into 265 MHz at tt. The loop cannot be slowed to filter this noise, because every bench settles the oscillator within tens of nanoseconds.

Three attempts were run on trial netlists, each with `signoff sim signoff/lorset.toml vco_noise --corner tt` on a refreshed start table, and each builds on the one before. None of them is in `ip/vco.sp`, for the reason given after the table.

| Attempt | Change | Loop noise at 1 MHz (nV/√Hz) | Loop gain (MHz/V), time constant (ns) | pn_1mhz_dbc, switched (dBc/Hz) |
|---|---|---|---|---|
| this netlist | | 96.1 | 287, 39 | −94.05 |
| 1 | integrator at 120 µA with 1.25 kΩ of degeneration a side, input pair 12 µm × 1.5 µm, load 24 µm × 1.5 µm, 0.54 pF with 5 kΩ, and 1 MΩ with 2 pF on the gates of `xnr` (bias block), `xmk1` and `xmk2` | 53.8 | 273, 31 | none, the bench stopped |
| 2 | attempt 1 with the pair at 64 µm and the fixed capacitors at 22.4 µm | 53.9 | 125, 13.7 | −103.54 |
| 3 | attempt 2 with the pair at 48 µm (fixed capacitors 23 µm), the detector at 10 µA and the replica at 32 µA, 4 pF in the sinks' filter, and the vamp divider at a quarter of its resistance (`xnr` at 27.3 µA) | not reached | 132, 11.6 | none, the bench stopped |

The integrator of attempt 1 has four times the current and a quarter of the degeneration, so its gain is unchanged and the noise of its load, referred to the input, is a quarter of the power. The filters keep the bias block's current noise out of the loop above 80 kHz. Its bench stopped at the constant mode, whose preset restart drifted by 0.128 MHz between its windows twice against the 0.1 MHz allowed. The narrower pair of attempt 2 halved the loop's gain, because the pair's gate capacitance is the main path from amplitude to frequency (see Design failures). In attempt 3 the 48 µm pair gave no further fall in the loop's gain, and the bench stopped before the kicks, because the fine run's amplitude moved by 2.6% between its check windows against the 1% allowed.

Attempt 2 gave the best figure. It gives −102.25 dBc/Hz at ss and −103.44 dBc/Hz at ff (vco_noise at ss and ff), so ss is its worst corner, where the loop makes 82% of the total. At tt the loop is 51% and the upconverted tail 40%, and at ff 61% and 31%. The tail term is an upper bound, because the bench takes it with the loop open. Its remaining loop noise is mostly the vamp divider (`xbias.xrb` 19%, `xbias.xra` 10%), the integrator's load (`xopa`, `xopb`, 10% each) and the detector (`xmk1` 8%, `xmd1` and `xmd2` 7% each). It was not committed, because its switched start from zero swing at ff collapsed to 3 mV twice and restarted before it settled near 95 ns, and vco_startup gave a drift of 11.1 MHz over its last 10 ns against the 0.1 MHz of its row (see Design failures). With the input pair at 8 µm × 1 µm, the old gate area on `vpk`, the same run gave 0.104 MHz (vco_startup at ff, trial netlist), still a miss. A repaired netlist would also need its start table refreshed at every corner, which did not fit in the time left.

The next step is attempt 2 with the 8 µm × 1 µm input pair and a loop that settles the ff start with margin, and then the parts of attempt 3 on the 64 µm pair: the vamp divider at a quarter of its resistance (29% of the loop's noise power in attempt 2), twice the detector's and replica's current and the larger capacitor in the sinks' filter. By the estimate's method these would take the loop's noise to about 43 nV/√Hz and the switched total at tt to about −104.5 dBc/Hz, if the tail term stays as it is.

### Supply pushing

The noise bench's pushing misses at tt and ff (+63.0 and +69.1 MHz/V, switched, vco_noise in the sign-off run of commit 53672ae). Its two supply runs start their slow nodes (`vg`, and the tail gates through 80 kΩ and 5.4 pF) from the same state, so the figure is the pushing above the corner of the `vg` filter, and `xrx` does not act on it. A scratch copy of its first supply run at tt, with only the coil's centre tap lowered by 20 mV, moved the frequency by +74 MHz/V. The tank's DC level is therefore the cause, and the rest of the supply takes about 12 MHz/V off, mostly through the amplitude, which rises with vdd. The pair is the only device with a DC path to the tank, but narrowing it changed the pushing little: +57.6 MHz/V at 64 µm (attempt 2, and +48.3 at ss and +65.0 at ff, while its constant mode pushed +86.0 at ss) and +60.5 MHz/V at 48 µm (attempt 3, from its supply runs). The path is therefore through the pair's common source `vs`, which follows the tank and carries the drains of 768 µm of switched tail, and it is not yet found.

A third attempt carried a sixth of vdd onto `vg` above the filter's corner, with 0.66 pF from vdd to `vg` against `xcf` as a compensated divider, so that fast ripple would reach the varactor's bias in the same share as `xrx` gives at DC. It gave +61.9 MHz/V switched and +45.4 constant at tt (vco_noise at tt, scratch worktree on commit 287d4af with the capacitor added), against +62.1 and +46.7 without it. The bench's two supply runs are separate runs at vdd + 10 mV and vdd − 10 mV from preset states that hold the slow nodes at the same voltages, so vdd never steps within a run and no capacitive path from vdd can act on the figure. A coupling capacitor can therefore not be judged by this bench, and a real supply step would couple through it. Measuring the pushing with a step of vdd inside one run, after the start state has settled, would judge every path that a fast ripple takes, and is the next step before any further circuit attempt. The capacitor is not in the netlist.

### Power at ff, 1.26 V and 125 °C

At the ff_hot crossing (ff devices, bcs passives, 1.26 V, 125 °C) the amplitude loop runs out of range. The switched tail draws 6.31 mW at 0.908 V against the 6 mW of the start_power row, and its start drifts 0.143 MHz over its last 10 ns against 0.1 MHz (vco_startup, crossings, commit 53672ae). vco_noise stops there at its equal-power search, because no shift of the amplitude reference brings the constant tail, at 7.26 mW, down to the switched tail's 6.29 mW. The cause is in the circuit paragraphs above: the ceiling copies `ibias`, and the steal stops near 33 µA, short of the 37 µA needed there. Three attempts, each left out, are under Design failures. The last of them, a ceiling from a gate-source voltage over rppd resistors, met the row with 5.17 mW, but raised the phase noise at ff. A fix must widen the steal's range at fast and hot corners without moving the operating point, and so the amplitude, at the others.

### Other margins

The switched tail stays under 10% of its peak for 0.28 of the period at ss, above the 0.25 of its row but short of 0.3 (vco_noise, sign-off run of commit 53672ae). Wider tail devices would raise it, at the cost of tank capacitance and a retuned bank. The switched tail draws 4.95 mW at tt against the 4.5 mW that the plan allots, because the amplitude was centred at 0.8 V between ss and ff, and the constant tail 5.89 mW at ss (vco_startup, sign-off run of commit 53672ae). vtune leakage is largest at ff and 125 C (30.9 pA at 0.84 V), which leaves about 19 pA for the other blocks on vtune at that crossing.

## Design failures

Each entry gives what failed, its cause, the fix and the run that showed it. The first ten come from the first cut and its review, the rest from the redesign.

### Grounded switched tail had no stable amplitude

With the two switched-tail sources on vss, the integrator pulled the tail bias down from the rail, the amplitude fell to about 0.4 V and the oscillation then collapsed within 10 ns. A tail gated by the tank draws more average current as the amplitude grows, faster than the amplitude itself, so at a fixed bias there is a stable state at zero and another near the voltage limit and none in between. The first cut put the tail sources on a node with 3.75 pF and 100 Ω to vss. The redesign holds that node (`vsw`) on 5 pF and feeds it from the sink, which fixes the average current outright. Run: first closed-loop transient of the grounded version (400 ns, scratch, tt).

### Varactor Q with rfmode=1

One 10 µm × 0.5 µm device with five fingers had a Q of 5 to 7 at 6 GHz, because the rf model puts a fixed gate resistance (rgo = 40 Ω) in every instance. The varactor is now many short instances in parallel through the multiplier (45 of 1 µm × 0.15 µm a side), which divides that resistance. Run: small-signal sweep of the varactor alone over vtune 0 to 1.2 V (scratch, tt).

### Two-stage integrator stuck at the rail

A Miller two-stage integrator held the tail bias at vdd for more than 300 ns after the tank had started, with 0.96 V differential and 7.3 mW, because the first stage had to slew across the whole Miller capacitor before the output left the rail. A single-stage integrator replaced it. Run: closed-loop transients of both modes, 300 ns (scratch, tt).

### Hard pull-down of the switched-tail gates in the constant mode

In the constant mode the amplitude settled at 0.6 V and the tank lost 0.3 mS, because a 4 µm pull-down shorted each tail coupling capacitor through about 160 Ω. The pull-down was made weak enough to be open at 6 GHz. The redesign has no pull-down there, and the tail gates rest at `vgt` through 80 kΩ in both modes. Run: closed-loop transient of the constant mode, 600 ns (scratch, tt).

### Switched tail did not switch (review finding L1)

In the first cut the summed current of the two tail devices never fell below 45% of its peak (tail share 0 at tt, ss and ff, vco_noise), because each device conducted for about 150° around a bias near threshold with only 0.28 V of gate swing. The redesign makes the tail devices wide (384 µm), couples their gates through 5.4 pF so that they see nearly the whole swing, and lets the held node `vsw` find the bias at which they pass the sink's average, so they conduct only near the peaks. The share is now 0.28 to 0.31 (vco_startup at tt, ss and ff). It rises with wider tail devices, at the cost of tank capacitance.

### Amplitude jump across the bank in the bands bench

The bands bench reported negative spans for the top bands at vtune 0.9 V (overlap −24.6 MHz at tt), because it stepped from band 31 straight to band 0. The amplitude jumped from 0.67 V to 1.0 V and the frequency falls with amplitude. The bench now sweeps the high-vtune half from band 31 down to band 0. Run: vco_bands at tt, first cut.

### Bank steps at the major carries

The steps at codes 8, 16 and 24 were 35 to 53 MHz against 23 MHz elsewhere, because the opened bits' middle nodes had not charged to `vbank` within the 3 ns that the bench allowed. The pull-ups were scaled with the bit, `vbank` got a follower, and the bench waits longer after a carry. Run: vco_bands at tt, first cut.

### Amplitude spread over corners (review finding A3)

With the first cut's vdd-proportional reference the loop held 0.58 V at ss and 0.87 V at ff, because the difference of the detector's and the replica's gate-source voltages moved by about 50 mV between ss at 125 C and ff at −40 C. The redesign runs the replica at 1.6 times the detector's current density, which cancels most of that drift, and takes vdd − vamp from a PMOS diode voltage. The ss and ff amplitudes now differ by a ratio of 1.14, against about 1.4 before (vco_startup at ss and ff).

### Supply pushing of the first cut (review findings L2 and A2)

The first cut pushed by −239 MHz/V (switched) and −176 MHz/V (constant) at tt (vco_noise), because vamp was a fraction of vdd and the varactor sat between the tank and a vss-referred vtune. The redesign refers the amplitude to vdd − vamp, AC-couples the varactor and biases both of its sides from vss-referred nodes. See the pushing table for the present figures.

### Varactor tunnelling into vtune (review finding A1)

The first cut's varactor tunnelled 0.1 to 7.2 nA from the tank into vtune (leakage bench: −2350 pA at tt and −7150 pA at ff, vtune 0.36 V). The varactor channels now sit on `vvar`, driven by a buffer whose input gate alone is on vtune. See the leakage table.

### PMOS pull-ups of the bank were too weak after a carry

With PMOS pull-ups from `vbank`, an opened large bit took tens of nanoseconds to reach `vbank`, because its middle node starts below 0 V after the switch opens and a PMOS with its source at `vbank` barely conducts there. NMOS pull-ups driven from an inverted bit (`xpua`, `xpub`, `xbip`, `xbin`) replaced them, and `vbank` is driven by a follower. Run: scratch start-up deck with a bank step at tt, before and after.

### Amplitude too high at the fast and hot crossing

At ff_hot_low the switched tail settled at 0.95 V and 6.07 mW, because the steal device could not take enough current away from the ceiling. The steal range was widened (`xrst` 14 kΩ, up to 45 µA). Run: scratch start-up deck at ff_hot_low.

### Oscillator power over 6 mW at ff, 1.26 V and 125 °C

At the ff_hot crossing (ff devices, bcs passives, 1.26 V, 125 °C) the switched tail drew 6.31 mW at 0.908 V, and its constant start drifted 0.143 MHz over its last 10 ns (vco_startup with the start_power row, commit c7bfeff). vco_noise stopped there, because no amplitude reference shift brought the constant tail down to the switched tail's 6.29 mW. The set point had not moved: vdd − vamp was 0.315 V, against 0.308 V at ff_cold_low. The loop had run out of range. The ceiling follows `ibias`, 17.6 µA there, so `xpf` gave 53.5 µA, while `xsteal` stopped at 33 µA, where 33 µA through the 14 kΩ rppd in its source brought the source up to its drain at `vmir` (0.44 V). `vpk` stood 54 mV above `vrep`. The earlier widening of the same steal (previous entry) had been sized at 1.14 V.

Attempt 1, left out: `xrst` at 8 kΩ, with `xcint` at 0.24 pF and `xrz` at 11.5 kΩ so that ff does not ring (0.21 pF and 12.9 kΩ rang, and vco_noise refused the switched tail at ff). ff_hot held 0.759 V and 5.21 mW, but vco_noise's pushing rose from 63.0 to 69.9 MHz/V at tt, from 44.7 to 52.5 at ss and from 69.1 to 78.4 at ff, beyond a tenth of the pushing miss. The supply runs alone (scratch) gave 66.5 MHz/V at tt with 10 kΩ: the steeper the steal, the less the amplitude rises with vdd, and that rise offsets part of the push. A trial with 15 kΩ between the ceiling and `vmir`, for the steal's headroom, left too little across `xpf` at 1.14 V and took ss_cold from 0.707 to 0.661 V (start-up probe deck).

Attempt 2, left out: `xrst` as an rhigh resistor (1 µm × 9.25 µm), whose value falls with temperature as `ibias` rises: 13.8 kΩ at tt, 12.1 kΩ at ff (−40 °C), 13.7 kΩ at ss and 8.3 kΩ at 125 °C with bcs passives. ff_hot held 0.769 V and 5.28 mW (vco_startup) and 5.27 mW in vco_noise, with pushing at 63.7 MHz/V at tt and 46.0 at ss (vco_noise, sign-off run of commit 13ca149). rhigh is outside the requirements' device set (sg13_lv devices, rsil or rppd resistors, cap_cmim capacitors), and `tests/test_devices.py` now fails on any such instance in `ip/`. With the 14 kΩ rppd in its place, as in this netlist, ff_hot draws 6.31 mW at 0.908 V (vco_startup, crossings, commit 53672ae).

Attempt 3, left out: a ceiling that does not copy `ibias` (commit cd41724). A follower one gate-source voltage below `ng2` drove 124 kΩ, a diode took its current and 400 kΩ from the diode's node to vss gave the ceiling the supply slope of the copy of `ibias`, and `xpf` (42 µm) mirrored it 5.25 times. The ceiling was 29 to 41 µA over the eight corners and crossings and the steal needed at most 24 µA. ff_hot then drew 5.17 mW in vco_noise and pushed 78.1 MHz/V, and pushing fell at every corner (61.1, 45.2 and 66.6 MHz/V at tt, ss and ff). But the switched tail's phase noise at ff rose from −95.8 to −91.8 dBc/Hz, the tail term from 6.6% to 50% of it, because the flicker of the `ng2` diodes now reached the sink, and at tt it rose from −94.5 to −92.4 dBc/Hz (vco_noise, sign-off run of commit cd41724). With 500 kΩ and 2 pF at the follower's gate, ff still gave −94.3 dBc/Hz: the ceiling at ff, 41 µA against 31, raised the amplitude there from 0.741 to 0.767 V, and with it the loop's gain from vamp to frequency. At ff_hot that form held the tail under 10% of its peak for only 0.245 of the period, against 0.250 with rhigh, and with 250 kΩ in place of 400 kΩ it held 0.250 and −88.7 dBc/Hz but still gave −94.3 dBc/Hz at ff (vco_noise at ff_hot and ff, scratch worktrees on commit cd41724). Each form worsened the phase-noise miss at ff by more than a tenth. Earlier scratch forms, run only with start-up probe decks, were the steal folded through two current mirrors (its loop rang at ff, 1.1 to 1.5 MHz of drift) and a ceiling of 40% `ibias` and 60% of the new reference (1.6 µA of steal left at ss_cold, 0.23 MHz of drift).

Outcome: the netlist keeps the 14 kΩ rppd resistor of commit c7bfeff, and the power at the ff_hot crossing stays on `signoff/pending` as unmet. Runs: start-up probe decks at the eight corners and crossings with each variant, vco_noise's supply runs alone at tt, ss, ff and ff_hot for the reference without and with the supply resistor, the sign-off run of commit cd41724, and vco_noise at ff_hot and ff on the filtered forms.

### Constant tail conducting in the switched mode

With `xencon` off, `vcon` floats and `xt3`, its gate still at `vcas`, charged it from `vs` and conducted on the dips of `vs`, which adds current near the zero crossings. Its gate is now grounded in the switched mode through `xncg`, with `xpcg` passing `vcas` in the constant mode. The switched tail share at tt went from 0.296 to 0.299. Run: scratch start-up deck and vco_startup at tt.

### Start-up bench did not start the switched tail from zero swing

The earlier start-up bench started the oscillator on the constant tail and switched over at 90 ns, and reported the time at which the constant start reached 90% of the switched amplitude as the switched start. It also took about 2.4 CPU minutes for 160 ns. The bench now starts each mode from zero swing in its own 90 ns run. The switched start is 4 to 6.2 ns, with a peak of 1.62 V at ff (vco_startup at tt, ss and ff).

### Amplitude loop rang at ff and crawled at ss

Started from zero swing, the loop still drifted by 0.34 MHz over the last 10 ns at 70 ns in the constant mode at ff, where it rang with a period of about 25 ns, and by 1.8 MHz in the switched mode at ss, where `vctl` took over 60 ns to climb from its rest level. The loop gain moves by several times between ss and ff. A smaller integrator capacitor alone made ff ring harder, and a series resistor alone left ss and tt drifting by 1 to 4 MHz. Together with a doubled integrator tail current (30 µA), a 0.135 pF capacitor with 20 kΩ in series settles every corner and mode within 50 ns, and the drift at 90 ns is now at most 0.014 MHz. Runs: scratch start-up decks at ss and ff with each change, then vco_startup at tt, ss and ff.

### Amplitude at the bottom of its window at ff

With vdd − vamp at 0.625 of the PMOS diode voltage, the switched amplitude was 0.686 V at ff, just over the 0.68 V limit, and 0.785 V at ss. The divider was changed to 0.69 (137.5 kΩ over 62.5 kΩ), which gave 0.755 V at ff and 0.861 V at ss (0.743 and 0.850 V after the detector's gate resistors were lowered). Runs: vco_startup at tt, ss and ff, before and after.

### Supply pushing above 50 MHz/V at ff

With the varactor bias taken from `ng2` alone, the switched tail pushed by +51.8 MHz/V at ff, +24.5 at tt and −26.2 at ss (constant: +39.0, +10.2 and −24.5). The drain junctions of the pair push up at every corner, while `vg` followed vdd by 0.12 V/V at ff but 0.51 V/V at ss, because `xpg` is nearly in triode there. `xrx` (3 MΩ from vdd to `vg`) adds a seventh of vdd at every corner, which brings the spread to +27.5 at ff and −34.5 at ss (+26.0 and −34.2 with the final detector and replica). Runs: scratch pushing decks at vdd ± 20 mV, tt, ss and ff, before and after.

### Bands bench lost its last setting at ss

With the varactor bias 20 mV higher, the last setting (band 0 at vtune 0.9 V) at ss did not reach 11 rising crossings inside its 1.7 ns window, so the bench stopped with no frequency for it. The window held 10 periods with no room for the wait before the first crossing. The bench now reads 8 periods. Run: vco_bands at ss.

### Benches close to their CPU budgets on a loaded machine

With other simulations running beside it, vco_startup took up to 172 CPU seconds at 90 ns and a 3 ps step, and vco_bands 231 CPU seconds at ss, against 180 and 240. The start-up runs were cut to 80 ns at 3.2 ps. The bands bench now saves only the nodes that it reads, which changed its CPU time little (191 to 208 CPU seconds since). The start-up runs later went back to 90 ns (see the next entry), which costs up to 3.2 CPU minutes at tt under that load. Runs: vco_startup and vco_bands at tt, ss and ff.

### Drift at the ss_cold crossing

With 80 ns start runs, the switched start at ss_cold still drifted by 0.117 MHz over its last 10 ns, and the constant start at ff_hot_low by 0.099 MHz, because the loop gain is lowest in cold slow silicon. The runs were lengthened to 90 ns, which gives 0.068 and 0.061 MHz. Runs: vco_startup at ss_cold and ff_hot_low (crossings), 80 and 90 ns.

### Large steps at the carries

At ss the steps into bands 8, 16 and 24 at vtune 0.3 V are 43 to 46 MHz, and the next steps are only 13 to 15 MHz, while the same carries at vtune 0.9 V, where the bench waits 18 ns after bit 4 opens, are 29 to 36 MHz. Part of each carry is therefore slow settling of the opened units and part is a larger weight of bits 3 and 4 than of the bits below them. Pull-ups of 0.3 µm on bits 0 to 2 changed these steps by 2 MHz at most, so they were kept at their lower-loss lengths. The logic counts over many reference cycles, far longer than this settling. Runs: vco_bands at ss with both pull-up sets (band table in vco_bands.csv).

### CPU share of the start-up and bands benches

The five block benches were to come down from about 11 CPU minutes a corner together to 6. At tt on commit ca3798f, vco_bands took 238 CPU seconds and vco_startup 176, and neither could be cut without changing what its rows read. Both already step at 1/50 of the shortest tank period they meet, the longest step that frequency work allows, and they take only 5% and 12% more time points than that step alone gives. Each point costs about 2.3 ms, which is the evaluation of the oscillator's 83 PSP devices (99 with the bias block). The KLU solver in place of Sparse gave the same CPU time within 1% on a 15 ns start-up run.

In vco_bands the largest device voltage (1.813 V at tt) falls at 3.3 ns, in the start-up, so the bench cannot start from a stored state. After the vtune step, band 31 comes within 1.3 MHz of its reading 20 ns later and within 0.3 MHz 23 ns later, against the 30 ns wait. Band 0 at vtune 0.3 V still rises by 1.4 MHz between 41 ns and its window at 46 ns. Trimming both waits to those points would save about 13 ns of the 314 ns run, or 4%, for up to 1.4 MHz on the first settings, so both were kept. vco_startup needs its 90 ns a mode for the drift at ss_cold (see above). Runs: vco_bands at tt with its waveform written (scratch copy of the deck), and the start-up deck cut to 15 ns with each solver (scratch).

### Filter after the vamp divider stalled the noise bench

With 200 kΩ and 8 pF after the bias block's divider, to keep its noise off `vamp` (first form of attempt 1), the noise bench's second supply run settled at 0.775 V against 0.818 V in the first, and did not settle in its first 120 ns (vco_noise at tt, stopped). The run starts from the first run's state, and the preset detector gates pulled `vamp` about 20 mV off its own level through 12.5 kΩ during the operating point. `vamp` then kept that error for microseconds. The filter was moved to the gates of `xnr` in the bias block and of `xmk1` and `xmk2` in the oscillator, whose nodes no preset drives. `vamp` must stay a fast node.

### Constant-mode restart drift after the integrator was scaled

With the integrator at four times its current and the 96 µm pair (attempt 1), the noise bench refused the constant mode twice, because its restart from the preset state drifted by 0.128 MHz between 13 to 19 and 19 to 25 ns against 0.1 MHz (vco_noise at tt). The constant mode's response to its start and to a vamp step creeps over about 100 ns, as it did before the change (0.094 MHz on the earlier netlist). With the 64 µm pair the same restart drifts by 0.090 and 0.092 MHz, so it passes, but with little margin.

### Amplitude-to-frequency gain of the pair

The loop's gain from vamp to frequency is 287 MHz/V at tt on this netlist. Scratch copies of the bench's first supply run (tt, 5 mV step of vamp) show where it comes from. The varactor biased into strong inversion by an ideal source took 25% off the step's frequency change, and a 72 µm pair took 28%, while half the tail coupling capacitance changed it by 2%. The pair's gate capacitance grows with the swing, and a 64 µm pair gave 125 MHz/V (vco_noise at tt, attempt 2).

### Start at ff collapsed with the larger integrator input pair

With the input pair of the integrator at 12 µm × 1.5 µm (attempt 2), the switched start from zero swing at ff overshot to 1.6 V, the loop then stole the whole sink current, and the swing fell to 3 mV at 20 ns and again near 40 ns before it settled near 95 ns. vco_startup gave a drift of 11.1 MHz over its last 10 ns (ff, trial netlist), and a scratch copy of its deck run to 140 ns showed the collapses. Part of the cause is the input pair's 18 µm² of gate on `vpk`, which only the 5 µA of `xmk1` discharges, so the detector saw the falling swing late. With the input pair at 8 µm × 1 µm the drift was 0.104 MHz (vco_startup at ff, trial netlist), still over the 0.1 MHz of the row. Twice the detector's and replica's current on top of that gave 0.51 MHz, and a load of 32 µm × 1 µm, an exact fourfold copy of the first loop's, gave 1.41 MHz at ff and 0.047 MHz at ss (vco_startup, trial netlists). The discharge of `vpk` is therefore not the whole cause, and the loop needs more damping at ff before the change can be taken.

### Lowest band above 5.85 GHz at the fast corners

vco_bands once loaded each tank side with a lumped 130 fF, drove vamp from an ideal source at its tt value and read every setting at a 3 ps step, and it gave 5.812 GHz for band 31 at vtune 0.3 V at ff. The reading blocks put only 104 to 105 fF a side on the tank there, and the 3 ps step reads about 6 MHz low, so the oscillator with its real loads ran at 5.858 GHz at ff and at 5.856 to 5.858 GHz at the three fast crossings. The bench now measures the blocks' load at its corner, takes vamp from the bias block and reads the lowest band at 1 ps. With the measured load, band 31 came within 0.5 MHz of a scratch run with the blocks themselves at ff. The fixed tank capacitors went from 21.2 to 21.7 µm a side, which lowers every band by about 0.7%, to 5.815 to 5.817 GHz at the fast corners. Units 15% larger, with band 16 held in place, reached 5.806 to 5.808 GHz but left 2.07 steps of span and 22.3 MHz of overlap at ss, so they were not taken. Runs: `signoff sim bench/crossings.toml vco_bands` at tt, ss, ff and the five crossings, on the earlier netlist, on each trial and on commit 7d3cd11.
