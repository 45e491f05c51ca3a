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

from lorset import detector, loads, timing, waveform  # noqa: E402

REFERENCE_PERIOD = 5e-9
TANK_HZ = 6.0e9
TANK_PERIOD = 1 / TANK_HZ

# The source peak is set above 0.35 V a side because the 100 ohm source and
# the tank load drop part of it.  The bench reads what reaches the tank and
# scales the gains to 0.7 V differential peak.
TANK_SOURCE_PEAK = 0.41
TANK_SOURCE_R = 100.0
TANK_SOURCE_C = 130e-15
TANK_LOAD_C = 40e-15
NOMINAL_TANK_PEAK = 0.7
LOAD_PEAK = 0.4
REFERENCE = "pulse(0.2 1.0 0.2n 25p 25p 2.475n 5n)"
FIRST_FALL = 2.7e-9
VTUNE = 0.6
MAX_STEP = "3.3p"
CONTROL_EDGE = 50e-12
HOLD_START = 0.15

# The reference buffer's input coupling takes about 25 cycles to settle and
# moves the sampling instant by tens of ps meanwhile, so a short run of the
# buffer alone, with a coarse step, finds its settled input bias first and
# every detector run starts from it. The sampling instant is then the same
# in every cycle, and the tank phase of each cycle can be set from it.
SETTLE_STOP = 150e-9
SETTLE_STEP = "10p"

# The time error walks through the zero at mid trim, and the trim ends are
# read at two points either side of the zero found there. The detector's charge
# settles over about three cycles from the operating point, and a trim
# change kicks the shared bias line, whose ringing lasts about a cycle. The
# walk starts well away from the zero, so one unmeasured cycle serves it;
# the trim run gives its first code three and its second two.
MID_TRIM = 8
TRIM_CODES = (0, 15)
SETTLE_CYCLES = 1
TRIM_SETTLE_CYCLES = (3, 2)
WALK = (-2e-12, 19e-12, 5e-12)
TRIM_POINTS = (-4e-12, 4e-12)
FIT_WINDOW = 7.5e-12
LOAD_STOP = 3e-9
LOAD_WINDOW = (1e-9, 3e-9)
OFFSET_VTUNES = (0.3, 0.6, 0.9)


def log(message):
    print(f"sspd_char: {message}", file=sys.stderr, flush=True)


def environment():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "corner")}
    except KeyError as error:
        sys.exit(f"sspd_char: {error.args[0]} is not set")
    Path(env["dir"]).mkdir(parents=True, exist_ok=True)
    return env


def falling_edge(cycle):
    """Time of the reference falling edge that starts sampling cycle `cycle`."""
    return FIRST_FALL + cycle * REFERENCE_PERIOD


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


def run_ngspice(env, name, lines):
    folder = Path(env["dir"])
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    log(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"sspd_char: ngspice failed on {path.name}, see {name}.log")
    cpu = os.times()
    log(f"{path.name} done, ngspice CPU so far {cpu.children_user + cpu.children_system:.0f} s")
    return folder


def header(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}", ".options method=trap", ""]


def reference_lines():
    return [
        "* reference from 50 ohm, sampling on its falling edge",
        f"vrefsource ref_source 0 {REFERENCE}",
        "rref ref_source ref 50",
        "xref ref sample pulse pfd_ref vdd_ref 0 ref_buffer",
        "",
        "* pfd_ref load, two flip-flop clock pins and wire",
        "cpfdload pfd_ref 0 11f",
    ]


def settle(env):
    """Return the settled input bias of the reference buffer and its sampling delay."""
    data = Path(env["dir"]) / "settle.data"
    lines = header(env, "Detector and pump characterisation, reference settling") + [
        "vref vdd_ref 0 {vdd}",
        *reference_lines(),
        "csampleload sample 0 35f",
        "cpulseload pulse 0 5f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {SETTLE_STOP * 1e9:.1f}n 0 {SETTLE_STEP}",
        f"wrdata {data} v(xref.in) v(sample) v(vdd_ref)",
        "quit",
        ".endc",
        ".end",
    ]
    run_ngspice(env, "settle", lines)
    trace = waveform.read_wrdata(data, ["v(xref.in)", "v(sample)", "v(vdd_ref)"])
    vdd = float(np.median(trace["v(vdd_ref)"]))
    falls = waveform.crossings(trace["time"], trace["v(sample)"], vdd / 2, "falling")
    steps = np.diff(falls[-6:]) - REFERENCE_PERIOD
    if np.abs(steps).max() > 0.2e-12:
        sys.exit("sspd_char: the reference buffer has not settled within the settling run")
    delay = float((falls[-1] - FIRST_FALL) % REFERENCE_PERIOD)
    return float(np.interp(SETTLE_STOP, trace["time"], trace["v(xref.in)"])), delay


def deck(env, name, cycles, phase, trims, enables, settled):
    """Write one transient deck and return its path and its wrdata file."""
    folder = Path(env["dir"])
    data = folder / f"{name}.data"
    stop = falling_edge(cycles) + 0.8e-9
    lines = header(env, f"Detector and pump characterisation, {name}") + [
        "* supplies, one for each block so their power is read apart",
        "vsspd vdd_sspd 0 {vdd}",
        "vref vdd_ref 0 {vdd}",
        "vtankcm tank_cm 0 {vdd}",
        "ibias vdd_sspd ibias 10u",
        "",
        *reference_lines(),
        "",
        "* tank from 100 ohm with 130 fF a side",
        f"vphase phase 0 {pwl(phase)}",
        f"btankp tank_p_source tank_cm v = {TANK_SOURCE_PEAK} * sin({2 * math.pi * TANK_HZ:.9e} * time + v(phase))",
        f"btankn tank_n_source tank_cm v = {-TANK_SOURCE_PEAK} * sin({2 * math.pi * TANK_HZ:.9e} * time + v(phase))",
        f"rtankp tank_p_source tank_p {TANK_SOURCE_R:g}",
        f"rtankn tank_n_source tank_n {TANK_SOURCE_R:g}",
        f"ctankp tank_p 0 {TANK_SOURCE_C * 1e15:g}f",
        f"ctankn tank_n 0 {TANK_SOURCE_C * 1e15:g}f",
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
        "* start from the settled reference buffer, hold capacitors at the sampler bias",
        f".ic v(xref.in)={settled:.6f} v(xdet.hold_p)={HOLD_START} v(xdet.hold_n)={HOLD_START}",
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


def simulate(env, name, settled, **settings):
    path, data = deck(env, name, settled=settled, **settings)
    log(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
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
        self.sample_falls = falls[falls > FIRST_FALL - REFERENCE_PERIOD / 4]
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


def zero_phase_error(delay):
    """Time error that the tank phase gives at zero, from the sampling delay.

    The 100 ohm source and the tank capacitance delay the tank behind its
    source by their own phase shift, which sets where the crossing falls.
    """
    omega = 2 * math.pi * TANK_HZ
    lag = math.atan(omega * TANK_SOURCE_R * (TANK_SOURCE_C + TANK_LOAD_C)) / omega
    error = (FIRST_FALL + delay - lag) % TANK_PERIOD
    return error - TANK_PERIOD if error > TANK_PERIOD / 2 else error


def steer(targets, offset, delay):
    """Phase PWL that puts each cycle's sampling instant at its target time error.

    offset is the time error that any cycle has with the tank phase at zero.
    """
    return [(falling_edge(cycle) + delay, 2 * math.pi * TANK_HZ * (target - offset))
            for cycle, target in enumerate(targets)]


def plan(segments):
    """Per-cycle targets, codes and enables for segments of (code, enable, errors, settle).

    Each segment starts with `settle` unmeasured cycles at its first error.
    Returns the lists and the measured cycles of each segment.
    """
    targets, codes, enables, measured = [], [], [], []
    for code, enable, errors, settle_cycles in segments:
        start = len(targets)
        for target in [errors[0]] * settle_cycles + list(errors):
            targets.append(target)
            codes.append(code)
            enables.append(enable)
        measured.append(np.arange(start + settle_cycles, start + settle_cycles + len(errors)))
    targets.append(targets[-1])
    codes.append(codes[-1])
    enables.append(enables[-1])
    return targets, codes, enables, measured


def run(env, name, segments, offset, delay, settled):
    """Simulate the segments; return the record and the measured instants of each segment."""
    targets, codes, enables, measured = plan(segments)
    record = Record(simulate(env, name, settled, cycles=len(targets) - 1,
                             phase=steer(targets, offset, delay), trims=codes, enables=enables))
    return record, [record.instants(cycles) for cycles in measured]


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


def static_figures(env):
    """Tank load in each sampler phase and the pump offset current, from short runs of the detector alone.

    The loads come from an ideal 6.0 GHz drive with sample held high (track)
    and low (hold). The offset is the pump current into vtune with the pulse
    on, the tank at rest and the samplers tracking it, so the held voltage
    is zero.
    """
    folder = Path(env["dir"])
    lines = header(env, "Detector and pump characterisation, loads and offset") + [
        ".param sample_level=1 pulse_level=1 tank_peak=0",
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "vtank_p tank_p 0 sin({vdd} {tank_peak} 6g 0 0 90)",
        "vtank_n tank_n 0 sin({vdd} {tank_peak} 6g 0 0 270)",
        "vsample sample 0 {sample_level*vdd}",
        "vpulse pulse 0 {pulse_level*vdd}",
        "vss_en ss_en 0 {vdd}",
        "vtrim3 trim3 0 {vdd}",
        "vtrim2 trim2 0 0",
        "vtrim1 trim1 0 0",
        "vtrim0 trim0 0 0",
        f"vtune vtune 0 {VTUNE}",
        "xdet tank_p tank_n sample pulse trim3 trim2 trim1 trim0 ss_en ibias vtune vdd 0 sspd",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vtune {OFFSET_VTUNES[0]} {OFFSET_VTUNES[-1] + 1e-6} {OFFSET_VTUNES[1] - OFFSET_VTUNES[0]}",
        "wrdata offset.data i(vtune)",
        "alterparam pulse_level = 0",
        f"alterparam tank_peak = {LOAD_PEAK}",
    ]
    for level, label in ((1, "track"), (0, "hold")):
        lines += [
            f"alterparam sample_level = {level}",
            "reset",
            f"tran 1p {LOAD_STOP * 1e9:.2f}n 0 {MAX_STEP}",
            f"wrdata load_{label}.data v(tank_p) i(vtank_p) v(tank_n) i(vtank_n)",
        ]
    lines += ["quit", ".endc", ".end"]
    run_ngspice(env, "static", lines)

    figures = {}
    sweep = waveform.read_wrdata(folder / "offset.data", ["i(vtune)"])
    for vtune in OFFSET_VTUNES:
        hit = np.flatnonzero(np.abs(sweep["time"] - vtune) < 1e-4)
        if hit.size != 1:
            sys.exit(f"sspd_char: the offset sweep has no point at vtune {vtune} V")
        # The pump's output into vtune leaves through the source that holds it
        figures[f"offset_na_v{vtune:.1f}".replace(".", "p")] = float(sweep["i(vtune)"][hit[0]]) * 1e9
    for label in ("track", "hold"):
        trace = waveform.read_wrdata(folder / f"load_{label}.data",
                                     ["v(tank_p)", "i(vtank_p)", "v(tank_n)", "i(vtank_n)"])
        for side in ("p", "n"):
            conductance, capacitance = loads.admittance(
                trace["time"], trace[f"v(tank_{side})"], -trace[f"i(vtank_{side})"], TANK_HZ, *LOAD_WINDOW)
            figures[f"load_{label}_{side}_ff"] = capacitance * 1e15
            figures[f"load_{label}_{side}_us"] = conductance * 1e6
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vtune", type=float, default=VTUNE, help="held vtune, V")
    parser.add_argument("--zero-only", action="store_true", help="mid trim only, for the loop bench")
    options = parser.parse_args()
    env = environment()
    env["vtune"] = options.vtune
    started = time.time()
    settled, delay = settle(env)
    offset = zero_phase_error(delay)
    log(f"reference buffer settles at {settled:.4f} V, sampling {delay * 1e12:.1f} ps after the reference, "
        f"time error {offset * 1e12:.1f} ps at zero tank phase")

    # Walk through the zero at mid trim
    walk = np.arange(*WALK)
    record, (instants,) = run(env, "sweep", [(MID_TRIM, 1, walk, SETTLE_CYCLES)], offset, delay, settled)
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

    # Read the clocks and the supplies over the walk
    figures.update(clock_figures(record, instants))
    window = (instants[0], instants[-1])
    power_sspd = timing.average_power(record.t, record.trace["isspd"], record.vdd, *window)
    power_ref = timing.average_power(record.t, record.trace["iref"], record.vdd, *window)
    figures["power_sspd_mw"] = power_sspd * 1e3
    figures["power_ref_buffer_mw"] = power_ref * 1e3
    figures["power_mw"] = (power_sspd + power_ref) * 1e3

    # Read the trim ends around the zero, then the loads and the offset
    if not options.zero_only:
        points = zero + np.array(TRIM_POINTS)
        trim_record, trim_instants = run(env, "trims", [(code, 1, points, cycles) for code, cycles
                                                           in zip(TRIM_CODES, TRIM_SETTLE_CYCLES)],
                                         offset, delay, settled)
        trim_peak = trim_record.tank_peak(trim_instants[0])
        for code, cycles in zip(TRIM_CODES, trim_instants):
            trim_errors = trim_record.errors(cycles)
            trim_charges = trim_record.charges(cycles)
            for error, charge in zip(trim_errors, trim_charges):
                log(f"trim {code:2d}  e = {error * 1e12:7.2f} ps  q = {charge * 1e15:8.4f} fC")
            trim_slope = (trim_charges[1] - trim_charges[0]) / (trim_errors[1] - trim_errors[0])
            trim_zero = trim_errors[0] - trim_charges[0] / trim_slope
            figures[f"gain_trim{code}_fc_per_ps"] = trim_slope * 1e-12 / 1e-15 * NOMINAL_TANK_PEAK / trim_peak
            figures[f"zero_trim{code}_ps"] = trim_zero * 1e12
        figures.update(static_figures(env))

    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    log(f"finished in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
