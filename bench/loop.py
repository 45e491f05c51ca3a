#!/usr/bin/env python3
# Loop model and closed-loop benches
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lorset import characterise, model, spur, timing, waveform  # noqa: E402

TRIM_TABLE = ROOT / "rtl" / "trim_table.svh"
REGISTERS = ROOT / "rtl" / "registers.sv"
LOGIC_BENCH = ROOT / "bench" / "logic.py"
NOISE_BENCH = ROOT / "bench" / "vco_noise.py"
MODES = {0: "switched", 1: "constant"}
START_STATE = "start_state.json"
LOCK_CYCLES = 40
SETTLING_CYCLES = 60


def say(message):
    # Write each line whole, because two runs of the loop bench may report at once
    sys.stdout.write(f"loop: {message}\n")
    sys.stdout.flush()


def figure(name, value, run):
    say(f"{name} from {run}")
    sys.stdout.write(f"{name} = {value:.6g}\n")
    sys.stdout.flush()


def cpu_minutes(corner):
    used = os.times()
    return (used.children_user + used.children_system + used.user + used.system) / 60


# Model bench


def trim_rows(parameters):
    """Loop after trim over the lock window, with the logic's table and reset trims, or None without them."""
    if not TRIM_TABLE.is_file() or not REGISTERS.is_file():
        say(f"no {TRIM_TABLE.relative_to(ROOT)} or {REGISTERS.relative_to(ROOT)} in this tree, "
            "so the loop after trim is not judged")
        return None
    table = model.read_trim_table(TRIM_TABLE)
    resets = model.read_reset_trims(REGISTERS)
    say(f"logic trims: reset {resets[0]} switched, {resets[1]} constant, steps "
        + ", ".join(f"{offset:+d}:{step:+d}" for offset, step in sorted(table.steps.items())))
    return model.trimmed_loop(parameters, table, {0: resets[0], 1: resets[1]})


def lock_times(path):
    """Lock time of each mode from the logic bench run against these parameters."""
    if not LOGIC_BENCH.is_file():
        say(f"no {LOGIC_BENCH.relative_to(ROOT)} in this tree, so lock time is not measured")
        return []
    command = [sys.executable, str(LOGIC_BENCH), "--lock-time", str(path)]
    say("running " + " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    for line in (done.stdout + done.stderr).splitlines():
        say(f"  {line}")
    # Leave out the lock time of a mode that never locks, because that is a miss of the row, not a failed run
    if done.returncode and "gave no lock time" in done.stdout:
        say("the logic did not lock this corner's model in every mode, so lock_time_us is not printed")
        return []
    if done.returncode:
        raise characterise.SimulationError(f"the logic bench exited with {done.returncode}")
    found = re.findall(r"(?m)^lock_time_us = ([-+0-9.eE]+)$", done.stdout)
    if len(found) != len(MODES):
        raise characterise.SimulationError(f"the logic bench printed {len(found)} lock times, not {len(MODES)}")
    return [float(value) for value in found]


class NoiseEstimate:
    """The noise bench's lean oscillator estimate, run as a process of its own beside the characterisation."""

    def __init__(self, corner):
        self.folder = corner.folder / "noise"
        self.out = self.folder / "lean.json"
        self.log = self.folder / "lean.log"
        self.process = None

    def start(self, vtune, switched):
        """Start the estimate with the switched tail's tuning table's Kvco, so that no lean run steps vtune."""
        if not NOISE_BENCH.is_file():
            say(f"no {NOISE_BENCH.relative_to(ROOT)} in this tree, so jitter is not integrated")
            return
        sys.path.insert(0, str(NOISE_BENCH.parent))
        import vco_noise

        if vco_noise.BAND != characterise.BAND:
            raise characterise.SimulationError(f"the noise bench's band {vco_noise.BAND} is not the tuning table's "
                                               f"band {characterise.BAND}")
        kvco = table_kvco(vtune, switched, vco_noise.VTUNE)
        say(f"the lean estimate takes Kvco {kvco / 1e6:.1f} MHz/V of band {vco_noise.BAND} at {vco_noise.VTUNE} V "
            "from vco_table, and runs beside the rest of the characterisation")
        self.folder.mkdir(exist_ok=True)
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(
                [sys.executable, str(NOISE_BENCH), "--lean-kvco", repr(kvco), "--folder", str(self.folder),
                 "--out", str(self.out)], stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=ROOT)

    def result(self):
        """Wait for the estimate and return its spectra, or None when it failed."""
        if self.process is None:
            return None
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        for line in self.log.read_text(errors="replace").splitlines():
            say(f"  {line}")
        say(f"lean oscillator noise estimate took {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes")
        if self.process.returncode or not self.out.is_file():
            say(f"the oscillator noise estimate exited with {self.process.returncode}, so jitter is not integrated")
            return None
        return json.loads(self.out.read_text())

    def stop(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def table_kvco(grid, frequencies, vtune, step=1e-3):
    """Kvco at vtune from a tuning table, as Parameters.kvco gives it in the table's own band."""
    low, high = (float(np.interp(vtune + sign * step, grid, frequencies)) for sign in (-1, 1))
    return (high - low) / (2 * step)


def jitter(corner, parameters, rows, estimate):
    """Integrated jitter of both tail modes over 10 kHz to 100 MHz, by source, at the worst lock vtune."""
    try:
        from lorset import noise
    except ImportError:
        noise = None
    if noise is None or estimate is None or rows is None:
        say("no oscillator noise estimate, jitter integrator or trim table, so jitter is not integrated")
        return
    noisy = model.with_oscillator_noise(parameters, estimate["switched"]["offsets_hz"],
                                        estimate["switched"]["level_dbc_hz"], estimate["constant"]["level_dbc_hz"])
    for mode, name, figure_name in ((0, "switched", "jitter_ps"), (1, "constant", "jitter_fallback_ps")):
        worst = None
        for row in [row for row in rows if row[0] == mode]:
            shares = model.jitter_by_source(noisy, row[3], mode, row[1], noise.integrated_jitter)
            if worst is None or shares["total"] > worst[1]["total"]:
                worst = (row, shares)
        row, shares = worst
        say(f"{name} tail, vtune {row[1]:.2f} V, trim {row[3]}: " + ", ".join(
            f"{source} {value * 1e15:.0f} fs" for source, value in shares.items()))
        figure(figure_name, shares["total"] * 1e12, f"the model at {corner.name}, {name} tail after trim, worst "
               "lock vtune, with the noise bench's oscillator estimate (estimate)")


def run_model(corner):
    estimate = NoiseEstimate(corner)
    try:
        model_bench(corner, estimate)
    finally:
        estimate.stop()


def model_bench(corner, estimate):
    parameters = characterise.model_parameters(corner, say=say, on_switched=estimate.start)
    path = corner.folder / "parameters.json"
    parameters.save(path)
    say(f"parameters written to {path}")
    say(f"characterisation took {cpu_minutes(corner):.2f} CPU minutes")

    # Detector gain and tuning over the lock window
    for mode, name in MODES.items():
        for vtune in (0.36, 0.6, 0.84):
            say(f"{name} tail at vtune {vtune:.2f} V: Kvco {parameters.kvco(vtune, mode) / 1e6:.1f} MHz/V, "
                f"count offset {parameters.count_offset(vtune, mode):+.2f}, "
                f"detector {parameters.detector_gain(8, mode) * 1e3:.4f} fC/ps at trim 8")

    # Trim table that centres this corner's loop
    steps, reset_switched, reset_constant = model.propose_trim(parameters)
    say(f"trims that centre this corner: reset {reset_switched} switched, {reset_constant} constant, steps "
        + ", ".join(f"{offset:+d}:{step:+d}" for offset, step in sorted(steps.items())))

    # Bandwidth and peaking after trim
    rows = trim_rows(parameters)
    if rows is not None:
        for mode, vtune, offset, trim, bandwidth, peaking, gain in rows:
            say(f"{MODES[mode]} vtune {vtune:.2f} V count offset {offset:+d} trim {trim:2d}: "
                f"{bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB, gain {gain:.3f} of nominal")
        for mode, name in MODES.items():
            chosen = [row for row in rows if row[0] == mode]
            low = min(chosen, key=lambda row: row[4])
            high = max(chosen, key=lambda row: row[4])
            peak = max(chosen, key=lambda row: row[5])
            run = f"the model at {corner.name}, {name} tail after trim"
            figure("bandwidth_mhz", low[4] / 1e6, f"{run}, lowest over vtune (at {low[1]:.2f} V)")
            figure("bandwidth_mhz", high[4] / 1e6, f"{run}, highest over vtune (at {high[1]:.2f} V)")
            figure("peaking_db", peak[5], f"{run}, highest over vtune (at {peak[1]:.2f} V)")
            say(f"{name} gain after trim from {min(row[6] for row in chosen):.3f} "
                f"to {max(row[6] for row in chosen):.3f} of nominal")

    # Jitter from the oscillator's own estimate
    jitter(corner, parameters, rows, estimate.result())

    # Lock time from the logic against this corner's model
    if not parameters.notes.get("divider_working", True):
        say("lock time is not measured, because the transistor divider does not divide by 30 at this corner")
        return
    for mode, value in zip(MODES.values(), lock_times(path)):
        figure("lock_time_us", value, f"the logic bench against the model at {corner.name}, {mode} tail")
    say(f"model bench took {cpu_minutes(corner):.2f} CPU minutes")


# Loop bench


def chosen_trim(lock, preset):
    """The trim that the logic loads at this lock point, or mid trim without the logic's table."""
    if not TRIM_TABLE.is_file() or not REGISTERS.is_file():
        say("no trim table in this tree, so the loop runs at trim 8")
        return 8
    table = model.read_trim_table(TRIM_TABLE)
    resets = model.read_reset_trims(REGISTERS)
    frequency = sum(value * (preset - lock.vtune) ** power for power, value in enumerate(lock.polynomial))
    count = round(512 * (frequency - characterise.TARGET_HZ) / characterise.TARGET_HZ)
    trim = table.trim(resets[0], count)
    say(f"band {lock.band} counts {count:+d} from 512 at the preset, so the logic loads trim {trim}")
    return trim


def settle_loop(corner, top, plan, state, extensions=4):
    """The settling run, ended once it has settled, and continued from its own state while it has not."""
    result = characterise.settling_run(corner, top, "settling", plan, state, start=plan.origin, early=True, say=say)
    instants, errors, vtunes = list(result.instants), list(result.errors), list(result.vtune)
    for extension in range(1, extensions + 1):
        if characterise.settled_at(errors[-6:]) is not None:
            break
        say(f"the error still moves by {abs(errors[-1] - errors[-2]) * 1e12:.3f} ps a cycle; continuing")
        stop = result.instants[-1] + 4 * characterise.PERIOD + 1.5e-9
        result = characterise.settling_run(corner, top, f"settling{extension}", plan, result.state,
                                           start=result.snapshot, stop=stop, say=say)
        fresh = [k for k, instant in enumerate(result.instants) if instant > instants[-1] + 1e-9]
        instants += [result.instants[k] for k in fresh]
        errors += [result.errors[k] for k in fresh]
        vtunes += [result.vtune[k] for k in fresh]
    return result, instants, errors, vtunes


def run_settling(corner, top, lock, static, walk, zero, trim, delay):
    """The start sequence, then the settling run from a 20 ps error, and whether it settled."""
    plan = characterise.SettlingPlan(band=lock.band, trim=trim, vtune=lock.vtune, integrator=0.0, phase=0.0,
                                     divider_count=0, divider_delay=delay, polynomial=lock.polynomial,
                                     amplitude=lock.amplitude, buffer=_buffer_fit(static, lock.vtune), cycles=0,
                                     preset=static.preset_v, pulse_end=walk.pulse_start + walk.pulse_width)
    plan.instants = characterise.predicted_instants(walk.instants, 1000)
    slope = characterise.zero_crossing(*walk.segments[trim])[1]
    limit = characterise.fit_detector(*walk.segments[trim], walk.amplitude, walk.pulse_width)[2]
    plan.start_count = characterise.start_count(
        characterise.settling_parameters(lock, static, walk, zero, slope, trim, delay, limit), plan)

    # Start sequence from the preset: preset, acquire, and the state just before the hand-over
    held = characterise.settling_operating_point(corner, top, plan, say=say)
    start = characterise.settling_run(corner, top, "settling_start", plan, held, snapshot=plan.origin, say=say)
    exercised(corner, plan, start)

    # Model the loop on the phase node, whose zero-charge phase lies the lag later than the tank's
    lag = characterise.tank_lag(start)
    say(f"the tank's crossings lag the oscillator's phase node by {lag * 1e12:.3f} ps")
    phase_model = characterise.settling_parameters(lock, static, walk, zero + lag, slope, trim, delay, limit)
    error, integrator, phase, count, settled, predicted = characterise.plan_settling(phase_model, plan, zero + lag,
                                                                                     say=say)
    predicted = [value - lag for value in predicted]
    plan.integrator = integrator
    plan.phase, plan.divider_count = characterise.run_phase(plan, phase, count)
    plan.cycles = min(settled + 2, SETTLING_CYCLES)
    if plan.cycles < settled + 2:
        say(f"the model settles {settled} cycles after the hand-over, but the run first stops after "
            f"{SETTLING_CYCLES}, because it has settled sooner than the model at every corner")
    plan.instants = characterise.predicted_instants(walk.instants, plan.handover + plan.cycles + 1)

    # Settling run from the hand-over, with the filter and the tank where the plan puts them
    state = characterise.handed_state(start.state, integrator, integrator, plan.phase)
    result, instants, errors, vtunes = settle_loop(corner, top, plan, state)
    instants = start.instants[:plan.handover] + instants
    errors = start.errors[:plan.handover] + errors
    vtunes = start.vtune[:plan.handover] + vtunes
    for k, (instant, value, vtune) in enumerate(zip(instants, errors, vtunes)):
        index = k - plan.handover
        model_error = predicted[index] if 0 <= index < len(predicted) else float("nan")
        say(f"settling cycle {k:2d}  e = {(value - zero) * 1e12:+8.3f} ps from the zero  "
            f"(model {(model_error - zero) * 1e12:+8.3f})  vtune {vtune:.5f} V")
    after = errors[plan.handover:]
    moving = max(abs(b - a) for a, b in zip(after[-6:], after[-5:]))
    settled_run = characterise.settled_at(after[-6:]) is not None
    before = corner.cpu_s["settling_op"] + corner.cpu_s["settling_start"]
    running = sum(seconds for name, seconds in corner.cpu_s.items() if re.fullmatch(r"settling\d*", name))
    say(f"settling run: hand-over at {(after[0] - zero) * 1e12:+.2f} ps from the zero, {len(after)} cycles from it, "
        f"last change {moving * 1e12:.4f} ps a cycle, {before / 60:.2f} CPU minutes to the hand-over and "
        f"{running / 60:.2f} after it")
    lock_error = timing.lock_error(errors, zero) * 1e12
    if not settled_run:
        say(f"the settling run has not settled (it still moves {moving * 1e12:.3f} ps a cycle, against 0.05), so "
            f"lock_error_ps is not printed; its last 5 cycles lie up to {lock_error:.2f} ps from the zero")
    return plan, result, instants, errors, settled_run, lock_error


def run_loop(corner):
    top = characterise.Top.read()

    # Runs that no later run waits on at once go to a second worker, so the bench keeps at most two simulations going
    with ThreadPoolExecutor(max_workers=1) as beside:
        shunt = beside.submit(shunt_free, corner, top)
        static_job = beside.submit(characterise.static_run, corner, top, "static", say=say)
        loads = characterise.tank_load(corner, top, say=say)
        lock = characterise.lock_oscillator(corner, top, loads, say=say)
        static = static_job.result()

        # Detector at the logic's trim, divider delay and its state
        trim = chosen_trim(lock, static.preset_v)
        divider_job = beside.submit(characterise.divider_run, corner, top, "divider", lock.amplitude, periods=5,
                                    blocks=("xpre", "xdiv", "xcml"), say=say)
        walk = characterise.detector_run(corner, top, "detector",
                                         characterise.DetectorPlan([(trim, 1, 12)], vtune=lock.vtune), lock.amplitude,
                                         say=say)
        zero, slope = characterise.zero_crossing(*walk.segments[trim])
        _, _, limit = characterise.fit_detector(*walk.segments[trim], walk.amplitude, walk.pulse_width)
        say(f"detector at trim {trim}: zero-charge phase {zero * 1e12:+.2f} ps, {slope * 1e3:.4f} fC/ps, "
            f"held voltage limit {limit:.3f} V")
        divider = divider_job.result()
        delay = divider.delay
        if not divider.working:
            delay = model.Parameters.nominal().divider_delay_s
            say(f"the transistor divider does not divide by 30 here; the behavioural divider takes "
                f"{delay * 1e9:.2f} ns")
        parameters = characterise.settling_parameters(lock, static, walk, zero, slope, trim, delay, limit)

        # Settling run
        plan, result, instants, errors, settled_run, lock_error = run_settling(corner, top, lock, static, walk, zero,
                                                                               trim, delay)
        settling_run = (f"the settling run at {corner.name} (behavioural oscillator and dividers fitted to this "
                        "corner, transistor ref_buffer, sspd, loop_filter, pfd, fll_pump and bias)")

        # Whole IP from the settling run's state, with the samplers' pull on the open-loop tank beside it
        start = tune_start(corner, top, start_state(corner, lock, result, divider, instants, trim, zero), lock)
        spur_job = beside.submit(sampler_spur, corner, top, start)
        transistor = transistor_run(corner, top, start)
        step_error = model_agreement(parameters, plan, transistor)
        spur = spur_job.result()
        shunt.result()

    if settled_run:
        figure("lock_error_ps", lock_error, settling_run + ", largest distance from the zero-charge phase over its "
               "last 5 cycles")
    transistor_name = f"the transistor run at {corner.name} (whole IP started in lock, 20 ps reference step)"
    figure("count_errors", transistor["count_errors"], transistor_name + ", last 10 cycles")
    figure("clock_errors", transistor["clock_errors"], transistor_name + ", last 10 cycles framed by the sampling "
           "instants")
    figure("power_mw", transistor["power_mw"], transistor_name + ", last 10 cycles")
    figure("step_error_pct", step_error, transistor_name + " against the model started with its drift")
    figure("sampler_spur_dbc", spur, f"the spur run at {corner.name} (transistor oscillator, bias, reference buffer "
           "and samplers from the whole IP's start, pump off, vtune held)")
    figure("correction_sign", int(transistor["right_sign"]), transistor_name + ", 1 when the error falls after the "
           "step and vtune's first move after it is down against its earlier trend")
    figure("clk_logic_errors", transistor["clk_logic_errors"], transistor_name + f", clk_logic periods off 10 ns by "
           f"more than 20 ps among {transistor['clk_logic_periods']}")
    figure("zero_charge_ps", zero * 1e12, f"the detector run at {corner.name}, trim {trim}")
    figure("lock_vtune_v", lock.vtune, f"the oscillator runs at {corner.name}, band {lock.band}")
    say(f"loop bench took {cpu_minutes(corner):.2f} CPU minutes; by run: "
        + ", ".join(f"{name} {seconds / 60:.2f}" for name, seconds in corner.cpu_s.items()))


def exercised(corner, plan, result):
    """Log what the preset switch and the acquire mode did in the start sequence."""
    trace = result.trace
    instants = plan.instants
    release = instants[plan.preset_cycles]
    handover = instants[plan.handover]
    held = trace.at(release - 0.3e-9)
    say(f"preset: vtune {held['v(vtune)']:.4f} V against vpreset {held['v(vpreset)']:.4f} V just before release")
    times = trace.t
    inside = (times > release) & (times < handover - 0.3e-9)
    up = characterise.mean_in(times, trace("v(up)"), release, handover - 0.3e-9) / corner.vdd
    down = characterise.mean_in(times, trace("v(dn)"), release, handover - 0.3e-9) / corner.vdd
    vtune = trace("v(vtune)")[inside]
    say(f"acquire: up high {up * 100:.1f}% and dn {down * 100:.1f}% of the time, "
        f"vtune from {vtune[0]:.4f} to {vtune[-1]:.4f} V")
    reference = trace.rising("v(pfd_ref)", corner.vdd / 2)
    div = trace.rising("v(div)", corner.vdd / 2)
    skews = [div[np.argmin(np.abs(div - edge))] - edge for edge in reference if div.size]
    say("start sequence: div after pfd_ref " + ", ".join(f"{skew * 1e12:+.0f}" for skew in skews) + " ps, "
        f"errors " + ", ".join(f"{value * 1e12:+.2f}" for value in result.errors) + " ps")


def start_state(corner, lock, result, divider, instants, trim, zero):
    """The whole IP's start in lock: each block's node voltages from the run that holds it, at one tank phase."""
    theta = (characterise.TARGET_HZ * result.snapshot + result.phase / (2 * math.pi)) % 1.0
    oscillator = lock.table["trace"]
    rising = np.asarray(lock.tank_rising)
    frequency = characterise.frequency_in(rising, rising[-40], rising[-1])
    when = characterise.tank_time(rising, frequency, theta, oscillator.t[-1] - 0.05e-9)
    saved_oscillator = oscillator.at(when)
    when_divider = characterise.divider_time(divider, theta, result.next_div)
    saved_divider = divider.trace.at(when_divider)
    oscillator_nodes = characterise.owned(saved_oscillator, characterise.OWNERS["oscillator"])

    # Take the bank from vco_lock, because vco_near's restarts solve its open units anew and they charge for 100 ns
    settled = characterise.Trace(corner.folder / "vco_lock.raw")
    settled_rising = waveform.crossings(settled.t, settled("v(tank_p)") - settled("v(tank_n)"), 0.0, "rising")
    settled_frequency = characterise.frequency_in(settled_rising, settled_rising[-40], settled_rising[-1])
    when_bank = characterise.tank_time(settled_rising, settled_frequency, theta, settled.t[-1] - 0.05e-9)
    bank = characterise.owned(settled.at(when_bank), characterise.BANK_PREFIXES + characterise.BANK_SUPPLY)
    oscillator_nodes.update({name: value for name, value in bank.items() if name in oscillator_nodes})
    say(f"start state: oscillator at {when * 1e9:.3f} ns of vco_near with its bank at {when_bank * 1e9:.3f} ns of "
        f"vco_lock, divider at {when_divider * 1e9:.3f} ns of divider, the rest at {result.snapshot * 1e9:.3f} ns of the "
        "settling run")

    # Release the varactor buffer, because vco_near held it at another vtune
    for node in characterise.TUNE_FOLLOWERS:
        oscillator_nodes.pop(f"v({node})", None)
    start = {
        "states": [oscillator_nodes,
                   characterise.owned(result.state, characterise.OWNERS["settling"]),
                   characterise.owned(saved_divider, characterise.OWNERS["divider"])],
        "coil": characterise.coil_line(saved_oscillator),
        "snapshot": result.snapshot, "first": len(instants) - 1, "band": lock.band, "trim": trim, "zero": zero,
        "theta": theta,
    }
    return start


def tune_start(corner, top, start, lock):
    """Retake the oscillator's nodes from the whole IP, and move vtune and the integrator so that its tank runs at 6.0 GHz.

    The oscillator runs load the tank with lumped stand-ins for the blocks
    that read it, so in the whole IP the tank's amplitude settles elsewhere
    and its frequency runs off the fitted curve. Two reference cycles with
    both pumps off let the amplitude settle, the second measures the
    frequency, and the oscillator's nodes are taken at the start's tank
    phase near the end. Every node of the filter at vtune or at the
    integrator then moves by the frequency error over Kvco, so no current
    flows in the filter's resistor.
    """
    cycles = 2
    stop = 1e-9 + cycles * characterise.PERIOD
    lines = characterise.whole_deck(corner, top, "tune", start["states"], start["coil"], start["snapshot"],
                                    {"band": start["band"], "trim": start["trim"]}, None, stop, None, pumps=False,
                                    record_from=stop - characterise.PERIOD)
    corner.simulate("tune", lines, say)
    trace = characterise.Trace(corner.folder / "tune.raw")
    rising = waveform.crossings(trace.t, trace("v(tank_p)") - trace("v(tank_n)"), 0.0, "rising")
    first = stop - characterise.PERIOD
    middle = stop - characterise.PERIOD / 2
    frequency = characterise.frequency_in(rising, first, stop)
    drift = characterise.frequency_in(rising, middle, stop) - characterise.frequency_in(rising, first, middle)
    amplitude = float(np.ptp(trace("v(tank_p)") - trace("v(tank_n)"))) / 2

    # Oscillator's nodes at the start's tank phase, with the varactor buffer left to the operating point
    when = characterise.tank_time(rising, frequency, start["theta"], trace.t[-1] - 0.05e-9)
    saved = {name.replace("v(xip.", "v(", 1): value for name, value in trace.at(when).items()}
    oscillator = characterise.owned(saved, characterise.OWNERS["oscillator"])
    for node in characterise.TUNE_FOLLOWERS:
        oscillator.pop(f"v({node})", None)
    start["states"][0] = oscillator
    start["coil"] = characterise.coil_line(saved)

    # Kvco at the settled vtune
    settled = start["states"][1]
    offset = settled["v(vtune)"] - lock.vtune
    kvco = sum(power * value * offset ** (power - 1) for power, value in enumerate(lock.polynomial) if power)
    shift = -(frequency - characterise.TARGET_HZ) / kvco

    # Move the filter's capacitors with their nodes: each capacitor holds its charge on an inner node of its own
    levels = (settled["v(vtune)"], settled["v(xfilter.nz)"])
    for node, value in settled.items():
        if (node == "v(vtune)" or node.startswith("v(xfilter.")) and min(abs(value - level) for level in levels) < 0.02:
            settled[node] = value + shift
    start["shift"] = shift
    say(f"whole IP's tank at {frequency / 1e9:.6f} GHz in the second cycle ({drift / 1e6:+.3f} MHz from its first "
        f"half to its second), {amplitude:.4f} V peak; oscillator taken at {when * 1e9:.3f} ns, and vtune and "
        f"the integrator move by {shift * 1e3:+.3f} mV")
    (corner.folder / START_STATE).write_text(json.dumps(start))
    return start


def whole_run(corner, top, start, title, cycles, step_cycle):
    """The whole IP from its start in lock for `cycles` sampling instants, the reference 20 ps later from step_cycle."""
    # Stop 1.5 ns after the last sampling instant, past the div edge and the clock period that its cycle still needs
    stop = 1e-9 + (cycles - 1) * characterise.PERIOD + 1.5e-9
    save = ["v(tank_p)", "v(tank_n)", "v(xip.sample)", "v(div)", "v(clk_p)", "v(clk_n)", "i(vdd)", "v(xip.vtune)",
            "v(xip.xfilter.nz)", "v(clk_logic)", "v(fll_flag)", "v(xip.pfd_ref)"]
    lines = characterise.whole_deck(corner, top, title, start["states"], start["coil"], start["snapshot"],
                                    {"band": start["band"], "trim": start["trim"]}, start["first"] + step_cycle,
                                    stop, save)
    corner.simulate(title, lines, say)
    trace = characterise.Trace(corner.folder / f"{title}.raw")
    tank = waveform.crossings(trace.t, trace("v(tank_p)") - trace("v(tank_n)"), 0.0, "rising")
    sampling = trace.falling("v(xip.sample)", corner.vdd / 2)
    sampling = sampling[sampling > 0.2e-9][:cycles]
    if sampling.size < cycles:
        raise characterise.SimulationError(f"{title} has {sampling.size} sampling edges, not {cycles}")
    errors = timing.time_errors(sampling, tank)
    vtune = [float(np.interp(instant, trace.t, trace("v(xip.vtune)"))) for instant in sampling]
    zero = start["zero"]
    for k, (instant, value) in enumerate(zip(sampling, errors)):
        say(f"{title} cycle {k:2d}  e = {(value - zero) * 1e12:+8.3f} ps from the zero  vtune {vtune[k]:.5f} V")
    with open(corner.folder / f"{title}_time_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "instant_s", "time_error_s", "zero_charge_s", "vtune_v"])
        for k, (instant, value) in enumerate(zip(sampling, errors)):
            writer.writerow([k, f"{instant:.6e}", f"{value:.6e}", f"{zero:.6e}", f"{vtune[k]:.6f}"])
    return trace, tank, sampling, errors, vtune


def transistor_run(corner, top, start):
    """Ten cycles of the whole IP after a 20 ps reference step, which follows three cycles in lock."""
    step = characterise.STEP_CYCLE
    cycles = step + characterise.AFTER_STEP
    trace, tank, sampling, errors, vtune = whole_run(corner, top, start, "transistor", cycles, step)
    div = trace.rising("v(div)", corner.vdd / 2)
    counts = timing.cycle_counts(div, tank)
    clock = trace("v(clk_p)") - trace("v(clk_n)")
    logic = np.diff(trace.rising("v(clk_logic)", corner.vdd / 2))
    say(f"div spans {counts.tolist()} tank periods; clk_logic periods "
        + ", ".join(f"{period * 1e9:.3f}" for period in logic) + " ns")
    reference = trace.rising("v(xip.pfd_ref)", corner.vdd / 2)
    skews = [div[np.argmin(np.abs(div - edge))] - edge for edge in reference]
    flagged = trace.t[trace("v(fll_flag)") > corner.vdd / 2]
    say("div after pfd_ref: " + ", ".join(f"{skew * 1e12:+.0f}" for skew in skews) + " ps; fll_flag "
        + (f"set from {flagged[0] * 1e9:.2f} ns" if flagged.size else "stays clear"))
    zero = start["zero"]

    # The detector's first answer to the later reference is to pull vtune down, against its drift before the step.
    # Its pump runs after the sampling instant, so the answer shows at the next instant.
    kick = (vtune[step + 1] - vtune[step]) - (vtune[step] - vtune[step - 1])
    right = errors[-1] < errors[step] and kick < 0
    say(f"correction after the step: e from {(errors[step] - zero) * 1e12:+.2f} to {(errors[-1] - zero) * 1e12:+.2f} "
        f"ps, vtune kicked by {kick * 1e3:+.3f} mV against its trend, {'right' if right else 'WRONG'} sign")

    # The halver's first period starts from a state that the operating point chose
    logic_errors = int(np.count_nonzero(np.abs(logic[1:] - 2 * characterise.PERIOD) > 20e-12))
    return {
        "instants": sampling, "errors": errors, "vtune": vtune,
        "integrator": float(np.interp(sampling[0], trace.t, trace("v(xip.xfilter.nz)"))),
        "count_errors": timing.count_errors(counts),
        "clock_errors": timing.clock_errors(sampling[-11:], trace.t, clock),
        "power_mw": timing.average_power(trace.t, trace("i(vdd)"), corner.vdd, sampling[-11], sampling[-1]) * 1e3,
        "right_sign": right, "clk_logic_errors": logic_errors, "clk_logic_periods": max(logic.size - 1, 0),
    }


def model_agreement(parameters, plan, transistor):
    """Largest difference of the model's time error from the transistor run's after the step, as % of the step."""
    instants, errors = transistor["instants"], transistor["errors"]
    step = characterise.STEP_CYCLE

    def run(offset):
        plant = model.Plant(parameters, 0, seed=0, band=plan.band)
        plant.vtune_v = transistor["vtune"][0]
        plant.integrator_v = transistor["integrator"]
        plant.time_error_s = errors[0]
        plant.frequency_offset_hz = offset
        plant.align_divider(parameters.pfd_ref_delay_s)
        controls = model.Controls(band=plan.band, trim=plan.trim, ss_en=True, fll_en=True, dz_en=True,
                                  preset_en=False, fll_clear=False)
        found, delay = [], 0.0
        for k in range(len(instants)):
            delay = max(delay, instants[k] - instants[0] - k * characterise.PERIOD)
            plant.reference_delay_s = delay
            found.append(plant.step(controls).time_error_s)
        return np.array(found)

    # Match the model's drift over the cycles before the step
    offset = 0.0
    for _ in range(4):
        found = run(offset)
        miss = (errors[step - 1] - errors[0]) - (found[step - 1] - found[0])
        offset += miss / (step - 1) * characterise.TARGET_HZ / characterise.PERIOD
    found = run(offset)
    for k, (value, expected) in enumerate(zip(errors, found)):
        say(f"agreement cycle {k:2d}  transistor {value * 1e12:+8.3f} ps  model {expected * 1e12:+8.3f} ps")
    say(f"model drift matched by {offset / 1e6:+.3f} MHz")
    difference = np.max(np.abs(np.asarray(errors[step:]) - found[step:]))
    return float(difference / characterise.STEP * 100)


def sampler_spur(corner, top, start):
    """One sideband of the samplers' 200 MHz pull on the open-loop transistor tank, from the whole IP's start."""
    loads = characterise.tank_load(corner, top, blocks=("xpre", "xcml"), title="tank_load_spur", say=say)
    cycles = 4
    lines, stop = characterise.spur_deck(corner, top, "spur", start, loads, cycles)
    corner.simulate("spur", lines, say)
    trace = characterise.Trace(corner.folder / "spur.raw")
    tank = waveform.crossings(trace.t, trace("v(tank_p)") - trace("v(tank_n)"), 0.0, "rising")
    sampling = trace.falling("v(sample)", corner.vdd / 2)
    sampling = sampling[sampling > 0.2e-9]
    errors = timing.time_errors(sampling, tank)
    window = (1e-9, stop - 0.1e-9)
    frequency = characterise.frequency_in(tank, *window)
    say(f"spur run: tank at {frequency / 1e9:.6f} GHz, errors at the sampling instants "
        + ", ".join(f"{(value - start['zero']) * 1e12:+.2f}" for value in errors) + " ps from the zero")
    return spur.modulation_spur_dbc(tank, window, characterise.REFERENCE_HZ)


def shunt_free(corner, top):
    """Run the whole IP's operating point once with no shunt and log the nodes that it cannot solve."""
    solved, named, unsolved = characterise.operating_point(corner, top, "operating_point", say=say)
    if solved:
        say("the whole IP's operating point converges with no shunt on any node")
        return
    say("the whole IP's operating point fails with no shunt: Newton, gmin stepping and source stepping all fail")
    if named:
        say("nodes that ngspice names: " + ", ".join(named))
    if unsolved:
        say(f"{len(unsolved)} nodes end as NaN: " + ", ".join(unsolved))




def _buffer_fit(static, centre):
    """Quadratic about centre of the current that the oscillator puts into vtune."""
    values = static.leakage["vco"]
    fit = np.polyfit(np.array(static.vtune) - centre, values, 2)
    return [float(fit[2]), float(fit[1]), float(fit[0])]


def run_lock(corner, folder):
    """The whole IP for 40 cycles from its start in lock, with the reference 20 ps late from the first."""
    path = Path(folder) / START_STATE
    if not path.is_file():
        raise characterise.SimulationError(f"{path} is missing; run the loop bench at this corner first")
    start = json.loads(path.read_text())
    top = characterise.Top.read()
    _, _, sampling, errors, _ = whole_run(corner, top, start, "lock", LOCK_CYCLES, 0)
    lock_error = timing.lock_error(errors, start["zero"]) * 1e12
    figure("lock_error_ps", lock_error, f"the 40-cycle run of the whole IP at {corner.name}, started 20 ps from lock")
    say(f"lock run took {cpu_minutes(corner):.2f} CPU minutes")


def main():
    parser = argparse.ArgumentParser(description="Loop model and closed-loop benches.")
    parser.add_argument("bench", choices=("model", "loop", "lock"))
    parser.add_argument("--start", help="the loop bench's run folder, for the lock run")
    arguments = parser.parse_args()
    try:
        corner = characterise.Corner()
        if arguments.bench == "model":
            run_model(corner)
        elif arguments.bench == "loop":
            run_loop(corner)
        else:
            run_lock(corner, arguments.start or corner.folder)
    except (characterise.SimulationError, ValueError) as error:
        say(f"failed: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
