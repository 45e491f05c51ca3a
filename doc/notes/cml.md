# Output clock buffer (cml_buffer)

The buffer takes the tank through two resistor-loaded CML stages to the converter clock input (150 fF between clk_p and clk_n). Each tank node is coupled through 200 fF of cap_cmim into the first pair, whose gates sit at 0.8 vdd from a resistor divider. The first stage (3.2 mA, 334 ohm loads) drives the output pair through 860 fF coupling capacitors, so the output gates get their own bias at 0.77 vdd. The output stage draws about 7 mA into 148 ohm loads. Both tails are mirrored from the 10 uA ibias through a 20 kohm filter with its corner at 0.7 MHz.

| Port | Direction | Use |
|---|---|---|
| tank_p, tank_n | in | tank nodes, AC-coupled |
| clk_p, clk_n | out | clock to the converter, in phase with tank_p, tank_n |
| ibias | in | 10 uA sourced by the bias block into the buffer's diode |
| vdd, vss | supply | |

## Results

The testbench is `bench/cml.sp`. It drives each tank node with 0.35 V of 6.0 GHz sine around vdd through 100 ohm and 70 fF, and measures 2 to 4 ns. Figures are from the schematic with estimated wire loads.

| Corner | amplitude_v | power_mw | delay_ps | duty | swing_ok |
|---|---|---|---|---|---|
| tt | 0.602 | 11.96 | 43.7 | 0.497 | 1 |
| ss | 0.501 | 9.87 | 46.9 | 0.497 | 1 |
| ff | 0.637 | 13.49 | 41.6 | 0.497 | 1 |
| ss, -40 C | 0.585 | 9.88 | 47.6 | 0.497 | 1 |
| ff, 125 C, 1.14 V | 0.487 | 11.76 | 41.1 | 0.497 | 1 |
| ss, 125 C, bcs passives | 0.475 | 10.04 | 44.0 | 0.496 | 1 |

The buffer must give at least 0.6 V differential peak at tt within 12 mW. Both are met by a very small margin (2 mV and 0.04 mW), so any added wire capacitance on clk_p, clk_n or on the output gates will show first in amplitude_v. Each crossing keeps more than 0.3 V differential peak.

Each tank node sees 51 fF and about 2.5 kohm in parallel at 6.0 GHz in differential drive, the same on both sides (small-signal AC at tt). The highest gate voltage is 1.24 V at ff. The buffer's added phase noise has not been simulated.

Note that the output tail runs at 0.15 V on its drain at tt, below its saturation voltage. The output current is therefore set by the output gate bias and the corner more than by the mirror, which is why power moves from 9.9 mW at ss to 13.5 mW at ff.

## Design failures

### Tails starved in the first cut
The first cut coupled the stages directly and biased the input at 0.72 vdd with 12 um and 32 um pairs. It gave 0.41 V at 8.4 mW. The lv NMOS at 0.13 um carries only about 100 uA/um at 0.8 V gate-source voltage, so the pairs took most of the headroom and left 0.13 V and 0.18 V on the tails. The tails fell into triode and delivered 1.4 of 2 mA and 5.1 of 6.5 mA. The input bias was raised to 0.8 vdd, the pairs were widened and the tail length went to 0.5 um. Shown by the tt bench on the first cut.

### Direct coupling between the stages
With direct coupling the first-stage output common mode is also the output-stage gate bias. A larger first-stage swing needs a larger resistor drop, which starves the output tail, and the amplitude stayed near 0.45 V. Coupling capacitors with a separate gate bias removed the conflict. Shown by the tt bench with and without the coupling capacitors.

### Output stage short of drive
At about 0.5 V output, the output stage alone, driven by an ideal 20 ps square wave of 0.25 V per side, gave 0.64 V at 7.6 mA. The real drive was a 0.45 V differential peak sinusoid, so the first stage was the limit. Current was moved into the first stage (3.2 mA, 334 ohm), the input coupling grew to 200 fF (70 % of the tank swing reaches the gates) and the interstage coupling grew to 860 fF. The amplitude rose to 0.57 V at 11.95 mW. Shown by a standalone deck of the output stage and a sweep of the tt bench.

### Output gate bias too high
With the output gates at 0.85 vdd, the output drains reached 0.40 V while the gates were still high, so the on side went into triode and steered less current. Lowering the gate bias to 0.77 vdd gave 0.602 V, although the tail drain drops to 0.15 V. The price is that the output current tracks the corner. Shown by a sweep of the gate bias divider on the tt bench.

### Neutralizing capacitors and tail capacitors
Cross-coupled capacitors from the output gates to the opposite drains lowered the amplitude from 0.510 V to 0.494 V, because they load the output more than they unload the first stage. They were removed. Capacitors on the tail nodes changed nothing, because the large tail devices already hold those nodes. Shown by the tt bench.
