#!/usr/bin/env python3
# Detector and pump characterisation
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lorset import detector, timing, waveform  # noqa: E402

REFERENCE_PERIOD = 5e-9
TANK_HZ = 6.0e9

# The source peak is set above 0.35 V a side because the 100 ohm source and
# the tank load drop part of it.  The bench reads what reaches the tank and
# scales the gains to 0.7 V differential peak.
TANK_SOURCE_PEAK = 0.41
NOMINAL_TANK_PEAK = 0.7
REFERENCE_SWING = 0.8
REFERENCE_MEAN = 0.6
REFERENCE_EDGE = 25e-12
FIRST_EDGE = 1e-9
VTUNE = 0.6
MAX_STEP = "3p"
CONTROL_EDGE = 50e-12

# The tank phase is steered cycle by cycle, so the time error walks 1 ps a
# cycle through the main sweep.  The trim codes get their own shorter sweeps
# around the zero found there.  A trim change kicks the shared bias line, so
# each segment starts with settling cycles that are not measured.
MID_TRIM = 8
SETTLE_CYCLES = 3
SWEEP_PS = 25
TRIM_SWEEP_PS = 4
TRIM_CODES = (0, 15)
OFF_CYCLES = 3
WALK = 1e-12
FIT_WINDOW = 5e-12


def log(message):
    print(f"sspd_char: {message}", file=sys.stderr, flush=True)


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"]
                for key in ("header", "netlist", "dir", "corner")}
    except KeyError as error:
        sys.exit(f"sspd_char: {error.args[0]} is not set")


def falling_edge(cycle):
    """Time of the reference falling edge that starts sampling cycle `cycle`."""
    return FIRST_EDGE + REFERENCE_PERIOD / 2 + cycle * REFERENCE_PERIOD


def reference_points(cycles):
    """PWL of a square reference that rests at its mean level until FIRST_EDGE."""
    high = REFERENCE_MEAN + REFERENCE_SWING / 2
    low = REFERENCE_MEAN - REFERENCE_SWING / 2
    points = [(0.0, REFERENCE_MEAN), (FIRST_EDGE, REFERENCE_MEAN), (FIRST_EDGE + REFERENCE_EDGE, high)]
    for cycle in range(cycles + 1):
        fall = falling_edge(cycle)
        points += [(fall, high), (fall + REFERENCE_EDGE, low),
                   (fall + REFERENCE_PERIOD / 2, low), (fall + REFERENCE_PERIOD / 2 + REFERENCE_EDGE, high)]
    return points


def level_points(levels):
    """PWL of a control line holding levels[k] (0 or 1) through sampling cycle k."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = falling_edge(cycle) - REFERENCE_PERIOD / 2 + 0.8e-9
            points += [(change, levels[cycle - 1]), (change + CONTROL_EDGE, levels[cycle])]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {value:.9g}" for t, value in points) + ")"


def control_source(name, node, levels):
    points = level_points(levels)
    body = " ".join(f"{t * 1e12:.3f}p {'{vdd}' if value else 0}" for t, value in points)
    return f"{name} {node} 0 pwl({body})"


def deck(env, name, cycles, phase, trims, enables):
    """Write one transient deck and return its path and its wrdata file."""
    folder = Path(env["dir"])
    data = folder / f"{name}.data"
    stop = falling_edge(cycles) + 0.8e-9
    lines = [
        f"Detector and pump characterisation, {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".options method=trap",
        "",
        "* supplies, one for each block so their power is read apart",
        "vsspd vdd_sspd 0 {vdd}",
        "vref vdd_ref 0 {vdd}",
        "vtankcm tank_cm 0 {vdd}",
        "ibias vdd_sspd ibias 10u",
        "",
        "* reference from 50 ohm, sampling on its falling edge",
        f"vrefsource ref_source 0 {pwl(reference_points(cycles))}",
        "rref ref_source ref 50",
        "xref ref sample pulse pfd_ref vdd_ref 0 ref_buffer",
        "",
        "* pfd_ref load, two flip-flop clock pins and wire",
        "cpfdload pfd_ref 0 11f",
        "",
        "* tank from 100 ohm with 130 fF a side",
        f"vphase phase 0 {pwl(phase)}",
        f"btankp tank_p_source tank_cm v = {TANK_SOURCE_PEAK} * sin({2 * math.pi * TANK_HZ:.9e} * time + v(phase))",
        f"btankn tank_n_source tank_cm v = {-TANK_SOURCE_PEAK} * sin({2 * math.pi * TANK_HZ:.9e} * time + v(phase))",
        "rtankp tank_p_source tank_p 100",
        "rtankn tank_n_source tank_n 100",
        "ctankp tank_p 0 130f",
        "ctankn tank_n 0 130f",
        "",
        "* detector and pump into a held vtune",
        "xdet tank_p tank_n sample pulse trim3 trim2 trim1 trim0 ss_en ibias vtune vdd_sspd 0 sspd",
        f"vtune vtune 0 {env.get('vtune', VTUNE)}",
    ]
    for bit in (3, 2, 1, 0):
        lines.append(control_source(f"vtrim{bit}", f"trim{bit}", [(code >> bit) & 1 for code in trims]))
    lines += [
        control_source("vssen", "ss_en", enables),
        "",
        f".tran 1p {stop:.6e} 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let tankdiff = v(tank_p) - v(tank_n)",
        "let itune = i(vtune)",
        "let isspd = i(vsspd)",
        "let iref = i(vref)",
        "let supply = v(vdd_sspd)",
        "let sampleclk = v(sample)",
        "let pulseclk = v(pulse)",
        "let pfdref = v(pfd_ref)",
        f"wrdata {data} tankdiff itune isspd iref supply sampleclk pulseclk pfdref",
        "let held = v(xdet.hold_p) - v(xdet.hold_n)",
        f"wrdata {data.with_suffix('.held')} held",
        "quit",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, data


def simulate(env, name, **settings):
    path, data = deck(env, name, **settings)
    log(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    (path.parent / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.is_file():
        sys.exit(f"sspd_char: ngspice failed on {path.name}, see {name}.log")
    cpu = os.times()
    log(f"{path.name} done, ngspice CPU so far {cpu.children_user + cpu.children_system:.0f} s")

    # Read the waveforms; the hold nodes may be missing from an extracted netlist
    names = ["tankdiff", "itune", "isspd", "iref", "supply", "sampleclk", "pulseclk", "pfdref"]
    trace = waveform.read_wrdata(data, names)
    try:
        held = waveform.read_wrdata(data.with_suffix(".held"), ["held"])
        trace["held"] = np.interp(trace["time"], held["time"], held["held"])
    except ValueError:
        trace["held"] = None
    return trace


class Record:
    """Edges and per-cycle figures of one run."""

    def __init__(self, trace):
        self.trace = trace
        self.t = trace["time"]
        self.vdd = float(np.median(trace["supply"]))
        half = self.vdd / 2

        # Skip edges from the operating point before the reference starts
        falls = waveform.crossings(self.t, trace["sampleclk"], half, "falling")
        self.sample_falls = falls[falls > FIRST_EDGE + REFERENCE_PERIOD / 4]
        self.sample_rises = waveform.crossings(self.t, trace["sampleclk"], half, "rising")
        self.tank_rising = waveform.crossings(self.t, trace["tankdiff"], 0.0, "rising")

    def instants(self, cycles):
        """Sampling instants of the given cycle numbers."""
        cycles = np.asarray(cycles)
        if cycles.max() >= self.sample_falls.size:
            raise ValueError(f"cycle {cycles.max()} has no sampling edge")
        return self.sample_falls[cycles]

    def errors(self, instants):
        return timing.time_errors(instants, self.tank_rising)

    def charges(self, instants):
        edges = np.append(instants, instants[-1] + REFERENCE_PERIOD)
        return detector.charge_per_cycle(self.t, self.trace["itune"], edges)

    def held(self, instants):
        return np.interp(instants + 1e-9, self.t, self.trace["held"])

    def tank_peak(self, instants):
        inside = (self.t >= instants[0]) & (self.t <= instants[-1])
        return float(np.max(np.abs(self.trace["tankdiff"][inside])))

    def crossings(self, name, direction):
        return waveform.crossings(self.t, self.trace[name], self.vdd / 2, direction)


def calibrate(env):
    """Time error and sampling delay of cycle 2 with the tank phase held at zero."""
    record = Record(simulate(env, "phase", cycles=3, phase=[(0.0, 0.0), (FIRST_EDGE, 0.0)], trims=[MID_TRIM] * 4,
                             enables=[1] * 4))
    instant = record.instants([2])
    return record.errors(instant)[0], instant[0] - falling_edge(2)


def steer(targets, offsets, delay):
    """Phase PWL that puts each cycle's sampling instant at its target time error.

    offsets[k] is the time error that cycle k would have with the tank phase at
    zero; the last one stands for any later cycle.
    """
    points = []
    for cycle, target in enumerate(targets):
        offset = offsets[min(cycle, len(offsets) - 1)]
        points.append((falling_edge(cycle) + delay, 2 * math.pi * TANK_HZ * (target - offset)))
    return points


def plan(segments):
    """Per-cycle targets, codes and enables for segments of (code, enable, first, cycles, settle, walk).

    Each segment starts with `settle` unmeasured cycles, walking towards its
    first error.  Returns the lists and the measured cycles of each segment.
    """
    targets, codes, enables, measured = [], [], [], []
    for code, enable, first, cycles, settle, walk in segments:
        start = len(targets)
        for k in range(-settle, cycles):
            targets.append(first + k * walk)
            codes.append(code)
            enables.append(enable)
        measured.append(np.arange(start + settle, start + settle + cycles))
    targets.append(targets[-1])
    codes.append(codes[-1])
    enables.append(enables[-1])
    return targets, codes, enables, measured


def run(env, name, segments, offsets, delay):
    """Simulate the segments; return the record, the measured instants and the learnt offsets.

    The reference buffer's input bias settles over the first twenty or so
    cycles and moves the sampling instant by a few ps.  The offsets learnt
    here, cycle by cycle, let a later run land on its targets in spite of it.
    """
    targets, codes, enables, measured = plan(segments)
    record = Record(simulate(env, name, cycles=len(targets) - 1,
                             phase=steer(targets, offsets, delay), trims=codes, enables=enables))
    count = min(len(targets), record.sample_falls.size)
    errors = record.errors(record.instants(np.arange(count)))
    used = np.array([offsets[min(k, len(offsets) - 1)] for k in range(count)])
    period = 1 / TANK_HZ
    learnt = used + (errors - np.array(targets[:count]) + period / 2) % period - period / 2
    return record, [record.instants(cycles) for cycles in measured], list(learnt)


def clock_figures(record, instants):
    """Pulse width and margins and pfd_ref delay in ns, and the sample fall time in ps."""
    pulse_rises = record.crossings("pulseclk", "rising")
    pulse_falls = record.crossings("pulseclk", "falling")
    pfd_rises = record.crossings("pfdref", "rising")
    widths, lags, leads, delays, falls = [], [], [], [], []
    for instant in instants:
        rise = pulse_rises[pulse_rises > instant][0]
        fall = pulse_falls[pulse_falls > rise][0]
        widths.append(fall - rise)
        lags.append(rise - instant)
        leads.append(record.sample_rises[record.sample_rises > fall][0] - fall)
        delays.append(pfd_rises[pfd_rises > instant][0] - instant)

        # Time the sampling edge from 90 to 10 percent
        window = (record.t > instant - 100e-12) & (record.t < instant + 100e-12)
        edge_t, edge_v = record.t[window], record.trace["sampleclk"][window]
        top = waveform.crossings(edge_t, edge_v, 0.9 * record.vdd, "falling")
        bottom = waveform.crossings(edge_t, edge_v, 0.1 * record.vdd, "falling")
        falls.append(bottom[0] - top[0])
    return {
        "pulse_ns": np.mean(widths) * 1e9,
        "pulse_after_sample_ns": np.mean(lags) * 1e9,
        "pulse_before_track_ns": np.mean(leads) * 1e9,
        "sample_fall_ps": np.mean(falls) * 1e12,
        "pfd_ref_delay_ns": np.mean(delays) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vtune", type=float, default=VTUNE, help="held vtune, V")
    parser.add_argument("--zero-only", action="store_true", help="mid trim only, for the loop bench")
    options = parser.parse_args()
    env = environment()
    env["vtune"] = options.vtune
    Path(env["dir"]).mkdir(parents=True, exist_ok=True)
    started = time.time()
    error_at_zero, delay = calibrate(env)

    # Sweep at mid trim, then turn the pump off
    sweep_cycles = int(round(2 * SWEEP_PS * 1e-12 / WALK)) + 1
    record, (instants, off), offsets = run(env, "sweep", [
        (MID_TRIM, 1, -SWEEP_PS * 1e-12, sweep_cycles, SETTLE_CYCLES, WALK),
        (MID_TRIM, 0, (SWEEP_PS + 1) * 1e-12, OFF_CYCLES, SETTLE_CYCLES, 0.0),
    ], [error_at_zero], delay)
    errors = record.errors(instants)
    charges = record.charges(instants)
    for error, charge in zip(errors, charges):
        log(f"trim {MID_TRIM:2d}  e = {error * 1e12:7.2f} ps  q = {charge * 1e15:8.4f} fC")
    zero, slope = detector.zero_and_slope(errors, charges, window=FIT_WINDOW)
    peak = record.tank_peak(instants)
    figures = {
        "gain_fc_per_ps": slope * 1e-12 / 1e-15 * NOMINAL_TANK_PEAK / peak,
        "zero_charge_ps": zero * 1e12,
        "tank_peak_v": peak,
        "charge_per_volt_fc": slope / (peak * 2 * math.pi * TANK_HZ) * 1e15,
    }

    # Find the sampler's own zero from the held voltage
    if record.trace["held"] is not None:
        held_zero, _ = detector.zero_and_slope(errors, record.held(instants), window=FIT_WINDOW)
        figures["offset_ps"] = held_zero * 1e12
    else:
        log("no hold nodes in this netlist, offset_ps left out")

    # Read the clocks and the supplies over the sweep
    figures.update(clock_figures(record, instants))
    window = (instants[0], instants[-1])
    power_sspd = timing.average_power(record.t, record.trace["isspd"], record.vdd, *window)
    power_ref = timing.average_power(record.t, record.trace["iref"], record.vdd, *window)
    figures["power_sspd_mw"] = power_sspd * 1e3
    figures["power_ref_buffer_mw"] = power_ref * 1e3
    figures["power_mw"] = (power_sspd + power_ref) * 1e3

    # Look for charge with the pump off; the error stands still here, because
    # a walking error moves the dump node, which reaches vtune through the
    # capacitance of the open switch
    off_charges = record.charges(off)
    figures["off_charge_fc"] = float(np.max(np.abs(off_charges))) * 1e15
    figures["off_current_na"] = float(np.mean(off_charges)) / REFERENCE_PERIOD * 1e9

    # Sweep the trim ends around the zero
    if not options.zero_only:
        trim_cycles = int(round(2 * TRIM_SWEEP_PS * 1e-12 / WALK)) + 1
        first = zero - TRIM_SWEEP_PS * 1e-12
        trim_record, trim_instants, _ = run(env, "trims", [
            (code, 1, first, trim_cycles, SETTLE_CYCLES, WALK) for code in TRIM_CODES], offsets, delay)
        trim_peak = trim_record.tank_peak(trim_instants[0])
        for code, cycles in zip(TRIM_CODES, trim_instants):
            trim_errors = trim_record.errors(cycles)
            trim_charges = trim_record.charges(cycles)
            for error, charge in zip(trim_errors, trim_charges):
                log(f"trim {code:2d}  e = {error * 1e12:7.2f} ps  q = {charge * 1e15:8.4f} fC")
            trim_zero, trim_slope = detector.zero_and_slope(trim_errors, trim_charges, window=FIT_WINDOW)
            figures[f"gain_trim{code}_fc_per_ps"] = trim_slope * 1e-12 / 1e-15 * NOMINAL_TANK_PEAK / trim_peak
            figures[f"zero_trim{code}_ps"] = trim_zero * 1e12

    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    log(f"finished in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
