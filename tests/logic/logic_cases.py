"""Cases of the logic bench, with the loop model around the logic."""

import cocotb

from lorset.model import read_reset_trims
from adapter import (ROOT, ACQUIRE, AUTO_RELOCK, BAND, BAND_SET, CTRL, ENABLE, FAIL, HANDOVER, IDLE, LOCK_ERROR_S,
                     MANUAL, MODE, SEARCH, START, STATE_CONTROLS, STATE_NAMES, STATUS, TAIL_MODE, TRACK, TRIM,
                     TRIM_CONST, TRIM_SET, TRIM_SW, Bench, report)

LOCK_LIMIT_US = 20.0
RUN_LIMIT_US = 30.0
BAND_REACH_HZ = 24e6
VTUNE_WINDOW_V = (0.36, 0.84)
DETECTION_S = 1.5e-6

# Planned length of each step, in logic cycles of 10 ns
STEP_CYCLES = {START: 150, MODE: 50, SEARCH: 830, ACQUIRE: 200, HANDOVER: 300}
STEP_SLACK_US = 0.03


# Shared checks

def check_sequence(bench, manual=False):
    checks = bench.checks
    entries = bench.state_entries()
    while entries and entries[0][0] == IDLE:
        entries.pop(0)
    names = [STATE_NAMES[state] for state, _ in entries]
    order = [START, MODE] + ([] if manual else [SEARCH]) + [ACQUIRE, HANDOVER, TRACK]
    states = [state for state, _ in entries]
    if not checks.check(states[:len(order)] == order, f"steps run in order ({' '.join(names)})"):
        return
    # A write to CTRL just after reset restarts the first step
    begin = max(entries[0][1], bench.ctrl_written_s or 0.0)
    for (state, entered), (_, left) in zip(entries, entries[1:len(order)]):
        duration = left - (begin if state == START else entered)
        planned = STEP_CYCLES[state] * 10e-9
        checks.check(abs(duration - planned) <= STEP_SLACK_US * 1e-6,
                     f"{STATE_NAMES[state]} lasts {duration * 1e6:.2f} us against {planned * 1e6:.2f} us")
    track = entries[len(order) - 1][1] - begin
    checks.check(track <= 15.35e-6, f"hand-over ends {track * 1e6:.2f} us after the start, within the 15.3 us plan")


def check_outputs(bench, mode):
    """Every output matches its step once the step has held for three periods."""
    wrong = []
    window = bench.samples
    for index in range(3, len(window)):
        state = window[index].state
        if window[index].time_s < 0 or any(window[index - back].state != state for back in (1, 2, 3)):
            continue
        controls = window[index].controls
        preset, fll, dz, ss = STATE_CONTROLS[state]
        tail = 1 if state in (IDLE, START) else mode
        seen = (int(controls.preset_en), int(controls.fll_en), int(controls.dz_en), int(controls.ss_en),
                controls.tail_mode)
        if seen != (preset, fll, dz, ss, tail):
            wrong.append((window[index].time_s, STATE_NAMES[state], seen))
    bench.checks.check(not wrong, f"outputs follow the step in every period ({len(wrong)} wrong"
                       + (f", first at {wrong[0][0] * 1e6:.2f} us in {wrong[0][1]}: {wrong[0][2]})" if wrong else ")"))


def check_clear_pulse(bench):
    handover = [sample for sample in bench.samples if sample.state == HANDOVER]
    pattern = [sample.controls.fll_clear for sample in handover[:12]]
    pulsed = bool(pattern) and pattern[0] and not pattern[-1]
    bench.checks.check(pulsed, "fll_clear is released within the first periods of the hand-over")


def check_locked_only_when_settled(bench):
    """Outside the detection time after a disturbance, locked means a settled loop."""
    def excused(sample):
        return any(0 <= sample.time_s - when <= DETECTION_S for when in bench.disturbances)

    wrong = [sample for sample in bench.samples
             if sample.locked and abs(sample.time_error_s - bench.zero_charge_s(sample)) >= LOCK_ERROR_S
             and not excused(sample)]
    text = f"locked is low whenever the time error is 5 ps or more from its zero-charge phase ({len(wrong)} periods"
    if wrong:
        text += f", first at {wrong[0].time_s * 1e6:.2f} us with {wrong[0].time_error_s * 1e12:.1f} ps"
    bench.checks.check(not wrong, text + ")")


def check_band(bench, sample):
    p = bench.parameters
    band, mode = sample.controls.band, sample.controls.tail_mode
    frequency = p.frequency(band, p.preset_v, mode) + bench.plant.frequency_offset_hz
    bench.checks.check(abs(frequency - p.target_hz) <= BAND_REACH_HZ,
                       f"band {band} runs {(frequency - p.target_hz) / 1e6:+.1f} MHz from 6.0 GHz at the preset")
    low, high = VTUNE_WINDOW_V
    bench.checks.check(low <= sample.vtune_v <= high, f"vtune in lock is {sample.vtune_v:.3f} V")


async def check_status(bench, locked, lost, cal_fail, state):
    status = await bench.read(STATUS)
    seen = (status & 1, (status >> 1) & 1, (status >> 2) & 1, status >> 4)
    bench.checks.check(seen == (locked, lost, cal_fail, state),
                       f"STATUS reads locked {seen[0]}, lost {seen[1]}, cal_fail {seen[2]}, "
                       f"state {STATE_NAMES[seen[3]] if seen[3] < 8 else seen[3]}")


async def check_results(bench, mode):
    dut = bench.dut
    trim, offset = bench.expected_trim(mode)
    bench.checks.check(int(dut.trim.value) == trim,
                       f"trim is {int(dut.trim.value)}, the mode's trim plus the table's step at offset {offset:+d}")
    band_read, trim_read = await bench.read(BAND), await bench.read(TRIM)
    bench.checks.check(band_read == int(dut.band.value) and trim_read == int(dut.trim.value),
                       f"BAND and TRIM read {band_read} and {trim_read}")


async def lock(bench, name, limit_us=RUN_LIMIT_US):
    """Run to lock and 3 us beyond; return the sample at which locked was set."""
    locked = await bench.wait_for(lambda sample: sample.locked, limit_us)
    if not bench.checks.check(locked is not None, f"{name}: locked is set within {limit_us:.0f} us"):
        return None
    bench.log.info("%s: locked set at %.2f us", name, locked.time_s * 1e6)
    await bench.wait_us(3.0)
    after = [sample for sample in bench.samples if sample.time_s >= locked.time_s]
    bench.checks.check(all(sample.locked for sample in after), f"{name}: locked holds for 3 us")
    return locked


def lock_time(bench, name, mode):
    settled = bench.settled_from()
    if settled is None:
        report_unsettled(bench, name)
    if bench.checks.check(settled is not None, f"{name}: the time error settles within 5 ps"):
        bench.log.info("%s: settled within 5 ps %.2f us after reset", name, settled * 1e6)
        report(name, mode=mode, lock_time_us=settled * 1e6)
        bench.checks.check(settled <= LOCK_LIMIT_US * 1e-6,
                           f"{name}: lock takes {settled * 1e6:.2f} us, within {LOCK_LIMIT_US:.0f} us")
    return settled


def report_unsettled(bench, name):
    """Log where an unsettled run ends: its error, vtune, and how often the guard acted while tracking."""
    last = bench.samples[-1]
    tracking = [sample for sample in bench.samples if sample.state == TRACK]
    flagged = sum(1 for sample in tracking if sample.fll_flag)
    bench.log.info("%s: the run ends %.2f ps from the zero-charge phase at vtune %.3f V, with fll_flag set in "
                   "%d of %d tracking periods", name, (last.time_error_s - bench.zero_charge_s(last)) * 1e12,
                   last.vtune_v, flagged, len(tracking))


async def lock_in_mode(dut, mode, name):
    bench = Bench(dut, tail_mode=mode, seed=1 + mode)
    await bench.start()
    if mode:
        await bench.write(CTRL, ENABLE | AUTO_RELOCK | TAIL_MODE)
    locked = await lock(bench, name)
    lock_time(bench, name, mode)
    check_sequence(bench)
    check_outputs(bench, mode)
    check_clear_pulse(bench)
    check_locked_only_when_settled(bench)
    if locked:
        check_band(bench, bench.samples[-1])
        await check_results(bench, mode)
    await check_status(bench, 1, 0, 0, TRACK)
    bench.log.info("%s: %d model periods in %.2f CPU seconds", name, len(bench.samples), bench.model_cpu_s)
    bench.checks.finish()


# Cases

@cocotb.test()
async def lock_switched(dut):
    """Lock from reset with the switched tail."""
    await lock_in_mode(dut, 0, "lock_switched")


@cocotb.test()
async def lock_constant(dut):
    """Lock from reset with the constant tail."""
    await lock_in_mode(dut, 1, "lock_constant")


@cocotb.test()
async def lock_long(dut):
    """Hold lock for 200 us with div jittering across the logic clock edge."""
    bench = Bench(dut, seed=5, jitter_ps=60)
    await bench.start()
    locked = await lock(bench, "lock_long")
    if locked:
        await bench.wait_us(200.0)
        after = [sample for sample in bench.samples if sample.time_s >= locked.time_s]
        drops = sum(1 for sample in after if not sample.locked)
        bench.checks.check(drops == 0 and not after[-1].lost,
                           f"no loss of lock over {(after[-1].time_s - locked.time_s) * 1e6:.0f} us "
                           f"({drops} periods unlocked)")
        counts = bench.lock_counts()
        bench.checks.check(len(counts) > 100, f"{len(counts)} lock counts made, from {min(counts)} to {max(counts)}")
    check_locked_only_when_settled(bench)
    await check_status(bench, 1, 0, 0, TRACK)
    bench.checks.finish()


async def search_fails(dut, name, direction):
    bench = Bench(dut, seed=7)
    p = bench.parameters
    edge = p.frequency(31 if direction > 0 else 0, p.preset_v, 0)
    bench.plant.frequency_offset_hz = p.target_hz - edge + direction * 200e6
    bench.log.info("%s: every band shifted by %+.0f MHz", name, bench.plant.frequency_offset_hz / 1e6)
    await bench.start()
    failed = await bench.wait_for(lambda sample: sample.state == FAIL, 15.0)
    if bench.checks.check(failed is not None, f"{name}: the search ends in its fail step"):
        bench.log.info("%s: search failed at %.2f us", name, failed.time_s * 1e6)
        await bench.wait_us(5.0)
        after = [sample for sample in bench.samples if sample.time_s >= failed.time_s + 0.05e-6]
        bench.checks.check(all(sample.state == FAIL for sample in after), f"{name}: the logic stays failed for 5 us")
        bench.checks.check(not any(sample.locked for sample in bench.samples), f"{name}: locked stays low")
        bench.checks.check(not any(s.controls.fll_en or s.controls.ss_en for s in after),
                           f"{name}: the helper and detector pumps stay off")
        bench.checks.check(all(s.controls.preset_en for s in after), f"{name}: vtune stays preset")
        edge_band = 31 if direction > 0 else 0
        bench.checks.check(abs(after[-1].controls.band - edge_band) <= 1,
                           f"{name}: the search ends at band {after[-1].controls.band}, beside the end of the bank")
    await check_status(bench, 0, 0, 1, FAIL)
    bench.checks.finish()


@cocotb.test()
async def search_fail_fast(dut):
    """No band slows the oscillator to 6.0 GHz."""
    await search_fails(dut, "search_fail_fast", +1)


@cocotb.test()
async def search_fail_slow(dut):
    """No band speeds the oscillator up to 6.0 GHz."""
    await search_fails(dut, "search_fail_slow", -1)


@cocotb.test()
async def relock(dut):
    """Lose lock on a 150 MHz jump, hold without auto_relock, then recalibrate and relock."""
    bench = Bench(dut, seed=11)
    await bench.start(before_release=None)
    await bench.write(CTRL, ENABLE)
    first = await lock(bench, "relock, first lock")
    if first is None:
        bench.checks.finish()
    first_band = bench.samples[-1].controls.band

    # Jump the oscillator without auto_relock
    bench.plant.frequency_offset_hz = 150e6
    jumped = bench.samples[-1].time_s
    bench.disturbances.append(jumped)
    bench.log.info("relock: oscillator jumped 150 MHz at %.2f us", jumped * 1e6)
    lost = await bench.wait_for(lambda sample: sample.lost, DETECTION_S * 1e6)
    if bench.checks.check(lost is not None, f"relock: lost is set within {DETECTION_S * 1e6:.1f} us of the jump"):
        bench.log.info("relock: lost set %.2f us after the jump", (lost.time_s - jumped) * 1e6)
        await bench.wait_us(3.0)
        after = [sample for sample in bench.samples if sample.time_s >= lost.time_s]
        bench.checks.check(all(sample.state == TRACK for sample in after),
                           "relock: without auto_relock the logic stays in its tracking step")
        bench.checks.check(not any(sample.locked for sample in after), "relock: locked is low after the loss")
        await check_status(bench, 0, 1, 0, TRACK)

    # Restart by software with auto_relock
    await bench.write(CTRL, 0)
    await bench.write(CTRL, ENABLE | AUTO_RELOCK)
    restarted = bench.samples[-1].time_s
    second = await lock(bench, "relock, after restart")
    if second:
        band = bench.samples[-1].controls.band
        bench.checks.check(band != first_band, f"relock: the band moves from {first_band} to {band}")
        bench.checks.check(second.lost, "relock: lost stays set through the new lock")

        # Jump back with auto_relock
        bench.plant.frequency_offset_hz = 0.0
        jumped = bench.samples[-1].time_s
        bench.disturbances.append(jumped)
        bench.log.info("relock: oscillator jumped back at %.2f us", jumped * 1e6)
        restart = await bench.wait_for(lambda sample: sample.time_s > jumped and sample.state == START,
                                       DETECTION_S * 1e6)
        if bench.checks.check(restart is not None,
                              f"relock: auto_relock restarts the calibration within {DETECTION_S * 1e6:.1f} us"):
            third = await lock(bench, "relock, auto_relock")
            if third:
                band = bench.samples[-1].controls.band
                bench.checks.check(band == first_band, f"relock: the band returns to {band}")
                check_band(bench, bench.samples[-1])
    check_locked_only_when_settled(bench)
    await check_status(bench, 1, 1, 0, TRACK)
    await bench.write(STATUS, 0x02)
    await check_status(bench, 1, 0, 0, TRACK)
    bench.log.info("relock: software restart at %.2f us", restarted * 1e6)
    bench.checks.finish()


@cocotb.test()
async def handover_offset(dut):
    """Reach the dead zone 5 MHz high late in the hand-over: locked must wait while the loop slips."""
    bench = Bench(dut, seed=13)
    shift = {}

    # Move the oscillator 0.5 us before the tracking step, as an unfinished helper lock would leave it
    def offset_in_handover(bench, sample):
        if sample.state == HANDOVER and "entered_s" not in shift:
            shift["entered_s"] = sample.time_s
        if sample.state == HANDOVER and "time_s" not in shift and sample.time_s >= shift["entered_s"] + 2.5e-6:
            p = bench.parameters
            kvco = p.kvco(sample.vtune_v, sample.controls.tail_mode, sample.controls.band)
            shift["time_s"] = sample.time_s
            shift["from_hz"] = sample.frequency_hz
            bench.plant.vtune_v = sample.vtune_v + (p.target_hz + 5e6 - sample.frequency_hz) / kvco
            shift["to_hz"] = bench.plant.frequency_hz

    bench.hooks.append(offset_in_handover)
    await bench.start()
    locked = await lock(bench, "handover_offset", limit_us=40.0)
    if bench.checks.check("time_s" in shift, "handover_offset: the oscillator is moved in the hand-over"):
        bench.log.info("handover_offset: %.2f MHz moved to %.2f MHz from 6.0 GHz at %.2f us",
                       (shift["from_hz"] - 6e9) / 1e6, (shift["to_hz"] - 6e9) / 1e6, shift["time_s"] * 1e6)
        after = [sample for sample in bench.samples if sample.time_s >= shift["time_s"]]
        slips = [b.time_s for a, b in zip(after, after[1:]) if abs(b.time_error_s - a.time_error_s) > 40e-12]
        flags = sum(1 for a, b in zip(after, after[1:]) if b.fll_flag and not a.fll_flag)
        if bench.checks.check(bool(slips), f"handover_offset: the loop slips {len(slips)} times after the move"):
            bench.log.info("handover_offset: last slip at %.2f us, fll_flag set %d times", slips[-1] * 1e6, flags)
            if locked:
                bench.checks.check(locked.time_s > slips[-1], f"handover_offset: locked set at "
                                   f"{locked.time_s * 1e6:.2f} us, after the last slip")
        settled = bench.settled_from(shift["time_s"])
        if locked and settled is not None:
            bench.checks.check(locked.time_s > settled,
                               f"handover_offset: locked set at {locked.time_s * 1e6:.2f} us, after the error "
                               f"settles at {settled * 1e6:.2f} us")
    check_locked_only_when_settled(bench)
    bench.checks.finish()


@cocotb.test()
async def band_step(dut):
    """6.0 GHz at the worst points of a band step: 4 MHz above a band, and midway between two."""
    bench = Bench(dut)
    p = bench.parameters
    step = p.frequency(15, p.preset_v, 0) - p.frequency(16, p.preset_v, 0)
    misses = []
    for above_hz in (4e6, 0.5 * step, step - 4e6):
        bench = Bench(dut, seed=17)
        below = p.frequency(16, p.preset_v, 0)
        bench.plant.frequency_offset_hz = p.target_hz - above_hz - below
        name = f"band_step {above_hz / 1e6:.1f} MHz"
        bench.log.info("%s: band 16 runs at %.1f MHz below 6.0 GHz at the preset", name, above_hz / 1e6)
        await bench.start()
        locked = await lock(bench, name)
        lock_time(bench, name, 0)
        if locked:
            check_band(bench, bench.samples[-1])
        check_locked_only_when_settled(bench)
        bench.stop()
        misses += bench.checks.misses
    assert not misses, f"{len(misses)} checks missed: " + "; ".join(misses)


@cocotb.test()
async def mode_change(dut):
    """A change of tail mode in lock restarts the calibration with the other trim."""
    bench = Bench(dut, seed=19)
    await bench.start()
    await bench.write(TRIM_SW, 6)
    await bench.write(TRIM_CONST, 11)
    first = await lock(bench, "mode_change, switched")
    if first:
        await check_results(bench, 0)
        await bench.write(CTRL, ENABLE | AUTO_RELOCK | TAIL_MODE)
        changed = bench.samples[-1].time_s
        restart = await bench.wait_for(lambda sample: sample.state == START, 0.2, step_us=0.02)
        bench.checks.check(restart is not None, "mode_change: the calibration restarts within 0.2 us")
        await bench.wait_us(0.1)
        bench.checks.check(not bench.samples[-1].locked, "mode_change: locked drops")
        second = await lock(bench, "mode_change, constant")
        if second:
            bench.checks.check(bench.samples[-1].controls.tail_mode == 1, "mode_change: tail_mode is 1")
            await check_results(bench, 1)
            bench.log.info("mode_change: relocked %.2f us after the change", (second.time_s - changed) * 1e6)
    check_locked_only_when_settled(bench)
    await check_status(bench, 1, 0, 0, TRACK)
    bench.checks.finish()


@cocotb.test()
async def registers(dut):
    """Reset values, writes, read-only results and the enable bit."""
    bench = Bench(dut, seed=23)
    await bench.start()
    checks = bench.checks
    trim_switched, trim_constant = read_reset_trims(ROOT / "rtl" / "registers.sv")
    resets = {CTRL: ENABLE | AUTO_RELOCK, BAND_SET: 16, TRIM_SET: 8, TRIM_SW: trim_switched,
              TRIM_CONST: trim_constant, BAND: 16}
    for address, value in resets.items():
        seen = await bench.read(address)
        checks.check(seen == value, f"register {address} resets to {seen}, expected {value}")

    # Stop the sequence, then write patterns
    await bench.write(CTRL, 0)
    for address, width in ((BAND_SET, 5), (TRIM_SET, 4), (TRIM_SW, 4), (TRIM_CONST, 4)):
        for value in (0xFF, 0x00, 0xA5, 0x5A):
            await bench.write(address, value)
            seen = await bench.read(address)
            checks.check(seen == value & ((1 << width) - 1), f"register {address} reads {seen:#04x} after {value:#04x}")
    for value in (0xF0, 0x0F):
        await bench.write(CTRL, value)
        seen = await bench.read(CTRL)
        checks.check(seen == value & 0x0F, f"CTRL reads {seen:#04x} after {value:#04x}")
    await bench.write(CTRL, 0)

    # Results and status ignore writes
    before = [await bench.read(address) for address in (BAND, TRIM)]
    await bench.write(BAND, 0xFF)
    await bench.write(TRIM, 0xFF)
    await bench.write(STATUS, 0xFD)
    after = [await bench.read(address) for address in (BAND, TRIM)]
    checks.check(before == after, f"BAND and TRIM ignore writes ({before} then {after})")
    await check_status(bench, 0, 0, 0, IDLE)

    # The mode's trim register drives trim
    await bench.write(TRIM_SW, 3)
    await bench.wait_us(0.05)
    checks.check(int(dut.trim.value) == bench.expected_trim(0)[0], f"trim follows TRIM_SW ({int(dut.trim.value)})")
    idle = bench.samples[-1].controls
    checks.check((idle.preset_en, idle.fll_en, idle.ss_en, idle.fll_clear, idle.tail_mode) == (1, 0, 0, 1, 1),
                 "with enable low, vtune is preset and both pumps are off")

    # Enable starts the sequence
    await bench.write(CTRL, ENABLE)
    await bench.wait_us(0.1)
    checks.check(bench.samples[-1].state == START, f"enable starts the sequence ({STATE_NAMES[bench.samples[-1].state]})")
    checks.finish()


@cocotb.test()
async def manual(dut):
    """Manual codes skip the search and drive the band and trim."""
    bench = Bench(dut, seed=29)
    p = bench.parameters
    chosen = round(p.lock_band(p.preset_v, 0))
    await bench.start()
    await bench.write(BAND_SET, chosen)
    await bench.write(TRIM_SET, 5)
    await bench.write(CTRL, ENABLE | AUTO_RELOCK | MANUAL)
    await bench.wait_us(0.1)
    controls = bench.samples[-1].controls
    bench.checks.check((controls.band, controls.trim) == (chosen, 5),
                       f"band and trim are {controls.band} and {controls.trim} in manual")
    await lock(bench, "manual")
    check_sequence(bench, manual=True)
    bench.checks.check(not any(sample.state == SEARCH for sample in bench.samples if sample.time_s >= 0.2e-6),
                       "manual skips the band search")
    results = (await bench.read(BAND), await bench.read(TRIM))
    bench.checks.check(results == (16, bench.expected_trim(0)[0]), f"BAND and TRIM keep their reset results {results}")
    check_locked_only_when_settled(bench)
    await check_status(bench, 1, 0, 0, TRACK)
    bench.checks.finish()
