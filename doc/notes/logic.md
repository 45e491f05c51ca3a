# Control logic

The control logic, `lorset_ctrl`, starts the oscillator, picks its band by counting div, hands the loop over from the helper pump to the sub-sampling detector and watches lock. It runs on clk_logic, the reference halved to 100 MHz, and every output to the analog side comes straight from a flip-flop. The RTL is synthesisable SystemVerilog in `rtl/`, one module a file.

| Module | Contents |
|---|---|
| lorset_ctrl | top level: reset and flag synchronisers, trim sum, output registers |
| sequencer | the steps of calibration and lock, with their timers |
| freq_counter | counts both edges of div over a window of 128 clk_logic cycles |
| band_search | successive approximation over the band code, the final pick and the trim table |
| lock_monitor | lock and loss of lock, fll_clear pulses |
| registers | the register port |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_logic | in | 1 | 100 MHz, the reference halved |
| rst_n | in | 1 | reset, asserted asynchronously and released on clk_logic through two flip-flops |
| div | in | 1 | tank divided by 30, clocks the frequency counters |
| fll_flag | in | 1 | guard action since the last fll_clear, synchronised by two flip-flops |
| addr, wdata, write | in | 3, 8, 1 | register port, sampled on the rising edge of clk_logic |
| rdata | out | 8 | registered read data of the address given in the previous cycle |
| band | out | 5 | oscillator band code |
| trim | out | 4 | detector pump trim |
| tail_mode | out | 1 | 0 switched tail, 1 constant tail |
| fll_en, dz_en | out | 1 each | helper pump on, helper in guard mode |
| ss_en | out | 1 | detector pump on |
| preset_en | out | 1 | vtune held at the preset |
| fll_clear | out | 1 | clears fll_flag while high |

The reset synchroniser keeps the logic in reset for two clk_logic cycles after rst_n rises, and a write in those cycles is lost. Use the register port from the third rising edge on.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 tail_mode (0 switched, 1 constant), 2 auto_relock, 3 manual | 0x05 | read and write |
| 1 | BAND_SET | 4:0 band used when manual is set | 16 | read and write |
| 2 | TRIM_SET | 3:0 trim used when manual is set | 8 | read and write |
| 3 | TRIM_SW | 3:0 pump trim for the switched tail | 3 | read and write |
| 4 | TRIM_CONST | 3:0 pump trim for the constant tail | 4 | read and write |
| 5 | STATUS | 0 locked, 1 lost, 2 cal_fail, 7:4 state | 0x00 | read; a one written to bit 1 clears lost |
| 6 | BAND | 4:0 band of the last successful calibration | 16 | read |
| 7 | TRIM | 3:0 trim of the calibration for the mode in CTRL | 8 | read |

Bits without a register read as zero. CTRL resets with enable and auto_relock set, so the logic calibrates and locks from reset without any register access. The trim registers reset to the values that the loop model proposes over tt, ss and ff. lost stays set until it is cleared through STATUS, and a loss in the same cycle wins over the clear.

| state | Step |
|---|---|
| 0 | idle |
| 1 | start |
| 2 | mode |
| 3 | search |
| 4 | acquire |
| 5 | handover |
| 6 | track |
| 7 | fail |

## Calibration and lock

While enable is set the logic runs through the steps below. Each output follows its step one clk_logic cycle later, because the outputs are registered. From reset, the hand-over ends 15.3 µs after the start.

| Step | Length | tail_mode | preset_en | fll_en | dz_en | ss_en | fll_clear |
|---|---|---|---|---|---|---|---|
| idle (enable clear) | | 1 | 1 | 0 | 0 | 0 | 1 |
| start | 150 cycles, 1.5 µs | 1 | 1 | 0 | 0 | 0 | 1 |
| mode | 50 cycles, 0.5 µs | CTRL | 1 | 0 | 0 | 0 | 1 |
| search | 830 cycles, 8.3 µs | CTRL | 1 | 0 | 0 | 0 | 1 |
| acquire | 200 cycles, 2.0 µs | CTRL | 0 | 1 | 0 | 0 | 1 |
| handover | 300 cycles, 3.0 µs | CTRL | 0 | 1 | 1 | 1 | pulsed |
| track | until a restart | CTRL | 0 | 1 | 1 | 1 | pulsed |
| fail | until a restart | CTRL | 1 | 0 | 0 | 0 | 1 |

### Frequency count

Rising and falling edges of div are counted in separate counters. Each counter gets the window enable through two flip-flops clocked by its own edge, so the two windows open and close at independent points of the div period and their sum can be odd. At 6.0 GHz a window of 128 cycles holds 256 div periods, so the sum is 512 and one count stands for 11.7 MHz. Before each window the counters are cleared asynchronously from a clk_logic flip-flop, so a stopped div reads zero rather than the last count. The clear is released while the window is low. The sum is taken 3 cycles after the window closes, once both synchronisers have flushed. A count takes 138 cycles: 5 for a new band to settle, 128 of window and 3 to flush, plus 2 cycles of hand-shake.

### Band search

The search tries bits 4 to 1, starting from band 16. A count of 512 or more keeps the trial bit, because a higher code gives a lower frequency. The candidate, with bit 0 clear, and its upper neighbour are then counted once more, and the band whose count is nearer 512 is kept (the candidate on a tie). If the kept count lies more than 8 from 512 (94 MHz), no band can bring the oscillator to 6.0 GHz. cal_fail is then set and the logic waits in the fail step, with vtune preset and both pumps off. BAND keeps the last successful result.

### Trim

trim is TRIM_SW or TRIM_CONST, for the mode selected in CTRL, plus a step looked up by the kept count's offset from 512, clamped to 0 to 15. The step table is the case statement in `rtl/trim_table.svh`, with one entry a line in the form `      -2: trim_step = 3;` for offsets −8 to +8 and a default. The loop model reads the same file, so the logic and the model share one table. The table and the two reset trims come from the model bench's `propose_trim` over tt, ss and ff (design note on the loop model, section Trim table). A write to TRIM_SW or TRIM_CONST changes trim at once.

### Lock detection

The monitor runs in the hand-over and tracking steps. It makes counts back to back, and it pulses fll_clear for 2 cycles when the hand-over begins and after every guard action it sees. It ignores fll_flag for 4 cycles after each pulse, because the flag lags the clear through the analog side and the synchroniser. locked is set in the tracking step once the last two counts lie within 2 of 512 and fll_flag has stayed clear for 512 cycles, which is 1024 reference cycles. With the nominal model this happens 17.5 µs after reset.

While locked, a count off by more than 2, or fll_flag, clears locked and sets lost. With auto_relock the calibration starts again at the start step. Without it the loop stays closed in the tracking step, and lock can be declared again by the same rule. To recalibrate, clear enable and set it again. If the loop never locks after the hand-over, for example with a wrong band in manual mode, the logic waits in the tracking step with locked low, since only a loss of lock triggers auto_relock. Software must then restart it through enable.

### Restarts and manual mode

A write that changes tail_mode or manual while enable is set restarts the calibration at the start step. This clears locked and cal_fail and does not set lost. Clearing enable takes the logic to idle.

With manual set, band and trim come straight from BAND_SET and TRIM_SET, and the sequence skips the search (start, mode, acquire, hand-over, track). BAND and TRIM keep the result of the last calibration.

### Clock domains

The logic has three clocks: clk_logic and the rising and falling edges of div. The window enable crosses into each div domain through two flip-flops. The counts cross back as static data, read 3 cycles after the window closes. The counter clear is an asynchronous clear from a clk_logic flip-flop, released while the window enable is low. fll_flag is synchronised by two flip-flops. The div domains take the synchronised reset as an asynchronous clear. Timing between div and clk_logic must therefore be declared false in the flow.

## Lint and synthesis

Verilator reads the RTL without a warning:

    verilator --lint-only -Wall -Irtl --top-module lorset_ctrl rtl/lorset_ctrl.sv rtl/registers.sv \
        rtl/sequencer.sv rtl/freq_counter.sv rtl/band_search.sv rtl/lock_monitor.sv

Two waivers stand in the source: wdata[7:5] has no register behind it, and only the low bits of the integer trim_step are used. Yosys reads the RTL with read_slang, synthesises it and asserts that no latch is left:

    yosys -q -p 'read_slang -I rtl --top lorset_ctrl rtl/lorset_ctrl.sv rtl/registers.sv rtl/sequencer.sv
        rtl/freq_counter.sv rtl/band_search.sv rtl/lock_monitor.sv; synth -top lorset_ctrl;
        select -assert-none t:$_DLATCH* t:$dlatch*'

The generic netlist holds 169 flip-flops (12 of them on the falling edge of div) and no latch.

## Testbench

The cocotb bench in `tests/logic/` closes the logic's loops around the loop model (`Plant` in `lorset.model`). Once a reference period, the adapter reads the logic's outputs, steps the model with them, drives pfd_ref, toggles div at the edge times that the model returns and sets fll_flag at the end of the period. The bench top, `logic_tb`, halves pfd_ref into clk_logic as ref_halver does. Every div edge that the logic sees is moved by a seeded random amount within ±25 ps (±60 ps in the long case), to stand in for the synchronisers' uncertainty when div and clk_logic edges coincide, as they do in lock. Each case lists every check that it misses and fails on any.

The lock time is taken from the release of rst_n to the start of the first period after which, with the detector pump on, the model's time error stays within 5 ps of the detector's zero-charge phase at the trim in use, until the end of the run. `settling_time` in `tests/logic/settling.py` measures it, and `make test` runs its pytest cases (a decay with a known answer, the sign of the zero-charge phase, a late excursion, open-loop periods and garbled input).

| Case | Stimulus | Checks |
|---|---|---|
| lock_switched | reset, switched tail | locked set and held, lock time within 20 µs, length of every step, outputs of every step, fll_clear pulse, band within 24 MHz of 6.0 GHz at the preset, vtune in lock within 0.36 to 0.84 V, trim against the shared table, STATUS, BAND and TRIM |
| lock_constant | reset, constant tail written to CTRL | as lock_switched |
| lock_long | lock, then 200 µs in lock with ±60 ps on div | no loss of lock over about 150 counts |
| search_fail_fast | every band 200 MHz above the reach of band 31 | fail step, cal_fail, locked low, both pumps off, vtune preset, for 5 µs |
| search_fail_slow | every band 200 MHz below the reach of band 0 | as search_fail_fast |
| relock | auto_relock clear, lock, 150 MHz jump; then a software restart with auto_relock; then a jump back | lost set within 1.5 µs, no restart without auto_relock, new band after the restart, restart by auto_relock, old band again, lost cleared by writing STATUS |
| handover_offset | the oscillator moved 5 MHz high 2.5 µs into the hand-over | the loop slips, and locked is set only after the last slip and after the error has settled |
| band_step | 6.0 GHz 4 MHz above band 16, midway between bands 16 and 15, and 4 MHz below band 15 | lock, lock time, band and vtune window at each point |
| mode_change | lock with TRIM_SW 6 and TRIM_CONST 11, then tail_mode written | restart within 0.2 µs, locked drops, relock in the constant tail with its own trim |
| registers | reads and writes | reset values, write patterns, read-only BAND and TRIM, STATUS with enable clear, trim following TRIM_SW, enable starting the sequence |
| manual | manual with the band that locks and TRIM_SET 5 | band and trim from the registers, no search, lock, results unchanged |

In every case that locks, locked must be low in every period where the time error lies 5 ps or more from its zero-charge phase. The 1.5 µs after a jump made by the bench is excused, because the monitor needs a count or a guard action to see it.

The reset test, `tests/logic/reset_tb.sv`, asserts rst_n with every input unknown and no clock, clocks the logic in reset, then releases it and drives random inputs for 20 000 cycles, and asserts rst_n once more while running. It checks every output after each step and prints `reset_unknowns`.

### Running the bench

The bench needs Icarus Verilog and the Python packages of `requirements.txt`, which `make deps` installs into `build/venv`. Use that venv's `python3`.

| Command | Runs |
|---|---|
| `make logic` | lint, synthesis without latches and the sign-off bench |
| `signoff sim signoff/lorset.toml logic --corner tt` | every case and the reset test, printing `failures` and `reset_unknowns` |
| `python3 bench/logic.py` | the same, in `build/logic/` |
| `python3 bench/logic.py --case band_step` | one case; repeat `--case` for more |
| `python3 bench/logic.py --lock-time PARAMETERS.json` | lock_switched and lock_constant with the model loaded from the file, printing `lock_time_us` for the switched and then the constant tail |

The log of every case, with each check passed or missed, is `cocotb/cocotb.log` in the run folder, and the reset test's log is `reset/reset.log`.

### Results

From `signoff sim signoff/lorset.toml logic --corner tt`, with the nominal model parameters: failures = 0 and reset_unknowns = 0, in 65.4 CPU seconds for the whole bench on a shared machine. `--lock-time` with the nominal parameters printed 12.34 µs (switched) and 12.37 µs (constant) in 8.6 CPU seconds. The model takes 0.2 to 0.35 ms of CPU for each reference period.

| Case | Simulated | Result |
|---|---|---|
| lock_switched | 20.6 µs | pass, lock time 12.34 µs, locked at 17.53 µs, band 15 (+11.4 MHz), vtune 0.487 V |
| lock_constant | 20.7 µs | pass, lock time 12.37 µs |
| lock_long | 220.6 µs | pass, 149 counts from 511 to 513 |
| search_fail_fast | 15.4 µs | pass, fail step at 10.33 µs |
| search_fail_slow | 15.4 µs | pass, fail step at 10.33 µs |
| relock | 65.0 µs | pass, lost set 0.07 µs after the jump |
| handover_offset | 24.9 µs | pass, last slip at 16.56 µs, locked at 21.78 µs |
| band_step | 61.7 µs | pass, lock times 12.35, 12.38 and 12.54 µs |
| mode_change | 41.2 µs | pass, relocked 17.51 µs after the change |
| registers | 1.3 µs | pass |
| manual | 12.5 µs | pass |

With the model bench's parameters of each corner, from the sign-off run of commit 2bf1084 with the helper pump refitted as the loop model's design note describes, `--lock-time` printed the lock times below, with no check missed.

| Corner | Switched (µs) | Constant (µs) |
|---|---|---|
| tt | 12.37 | 12.74 |
| ss | 13.33 | 12.48 |
| ff | 12.86 | 12.87 |

A lock case whose time error never settles logs where the run ends, with its distance from the zero-charge phase, vtune and the number of tracking periods in which fll_flag was set.

### Slips the bench catches

Patched copies of the logic were run on the cases named below, to see that the bench fails on the slips that the design review names.

| Patch | Case that fails | Miss |
|---|---|---|
| quiet time of 32 cycles (64 reference cycles) | handover_offset | locked set at 15.34 µs during the slip, 60 ps from the zero-charge phase |
| rising count doubled, so counts are even | lock_switched, band_step | band 14 at +34.4 MHz, vtune 0.262 V |
| no count of the upper neighbour | lock_switched, band_step | band 14 at +34.4 MHz, vtune 0.262 V |
| count tolerance of 0 | lock_long | loss of lock on counts of 511 and 513 |

A table with steps of up to ±10 was also run on lock_switched and mode_change. trim clamped to 15 and to 0 as the model's table reader predicts, and both cases passed.

## Design failures

### Writes just after reset were lost

What failed: lock_constant locked in the switched tail, and relock restarted on its first loss although auto_relock had been cleared (STATUS read the search step).
Cause: the reset synchroniser holds the registers in reset for two clk_logic cycles after rst_n rises, and the bench wrote CTRL inside them.
Fix: the bench waits three clk_logic cycles after rst_n rises before it uses the register port, and the rule is stated under Ports.
Run: `bench/logic.py --case lock_constant --case relock --case registers`.

### The hand-over case did not catch a short quiet time

What failed: a copy of the logic whose quiet time was cut to 64 reference cycles passed handover_offset.
Cause: the case moved the oscillator 5 MHz at the start of the hand-over. The loop settled at 14.7 µs, before the tracking step began at 15.3 µs, so even the short rule declared lock late enough.
Fix: the case moves the oscillator 2.5 µs into the hand-over. The short rule then declares lock at 15.34 µs while the loop slips, and the design declares it at 22.04 µs, 5.2 µs after the last slip.
Run: `bench/logic.py --case handover_offset` on the design and on the patched copy.

### locked was still set just after a jump

What failed: in relock, locked stayed set for 16 reference periods after the 150 MHz jump, with a time error of 42 ps.
Cause: the monitor sees a loss only through a count or a guard action, so this is detection time rather than a false lock.
Fix: the check that locked means a settled loop excuses 1.5 µs after a jump made by the bench, and relock checks that lost is set within that time.
Run: `bench/logic.py`, relock.

### The ss model never locked in the constant tail

What failed: in the sign-off run of commit 2bf1084, `--lock-time` on the ss parameters gave no lock time for the constant tail, and 17.0 µs for the switched tail. Every step ran in order and on time. From the hand-over on, div rose 0.91 ns after pfd_ref, the guard pumped up in 2099 of 2939 tracking periods, and the time error held 9.2 ps from the zero-charge phase, so locked stayed low as the lock rule requires.
Cause: the model's ss helper pump was misread by the helper fit of the model bench, at 8.3 µA up instead of about 90 µA, so the helper loop had not closed when the acquire step ended. The logic, its timers and the trim table were not at fault.
Fix: the helper fit was mended (design note on the loop model, design failures). With the refitted ss pump the helper loop holds div within 0.2 ns of pfd_ref from 0.2 µs into the acquire step in the constant tail and from 1.4 µs in the switched tail, and the two tails lock in 12.48 and 13.33 µs.
Run: `bench/logic.py --lock-time` on the saved ss parameters and on the refitted ones.
