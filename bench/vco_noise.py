"""Oscillator noise bench."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lorset import noise  # noqa: E402
from lorset.waveform import crossings, read_wrdata  # noqa: E402

# Oscillator probe points
PAIR = ["xm1", "xm2"]
TAIL = {"switched": ["xt1", "xt2"], "constant": ["xt3"]}
SINK = "xsink"
MIRROR = "vmir"
CONTROL = "vctl"
PEAK = "vpk"

# Noise sources by instance inside the oscillator; every other instance, and the bias cell, is the amplitude loop
SOURCE_INSTANCES = {
    "tank": ["xb0", "xb1", "xb2", "xb3", "xb4", "xv1", "xv2", "xcfp", "xcfn", "xcvp", "xcvn", "xfb", "xkb", "xcbk"],
    "pair": ["xm1", "xm2"],
    "tail": ["xt1", "xt2", "xt3", "xct1", "xct2", "xrt1", "xrt2", "xcsw", "xbl", "xpcg", "xncg", "xsink", "xensw",
             "xencon", "xfg", "xkg", "xcgt", "xpc", "xrc", "xnc", "xccas", "xpg", "xng2", "xng3"],
    "sink reference": ["xsd", "xpf", "xpf2", "xpfs", "xsteal", "xrst"],
    "varactor buffer": ["xba", "xbb", "xbpa", "xbpb", "xbt", "xcvar"],
    "varactor bias": ["xrgp", "xrgn", "xrf", "xcf"],
}
SOURCES = [*SOURCE_INSTANCES, "loop"]

# The varactors' capacitance follows their gate less their channel, so a volt on vvar moves the frequency by
# Kvco over the buffer's gain, and a volt on one gate by half of that with the other sign
FM_NODES = {"vvar": 1.0, "vgp": -0.5, "vgn": -0.5}

# Bench settings
COIL_H = 0.7e-9
TANK_LOAD_F = 130e-15
BAND = 16
VTUNE = 0.6
FILTER = {"c2": 0.8e-12, "r": 20e3, "c1": 27e-12}
PUSH_V = 0.01
KVCO_STEP_V = 0.02
HIGHEST_HZ = 6.25e9
COARSE_STEP = 3.2e-12
FINE_STEPS = 60
START_AT = 0.1e-9
START_CURRENT = 12e-3

# Run lengths and windows (s)
PUSH_WINDOWS = ((13e-9, 19e-9), (19e-9, 25e-9))
KVCO_AT = 25.5e-9
KVCO_WINDOW = (28e-9, 34e-9)
AMP_STEP_V = 0.005
AMP_AT = 25.5e-9
AMP_STOP = 85.5e-9
LEAN_KVCO_AT = AMP_STOP
LEAN_KVCO_WINDOW = (AMP_STOP + 2.5e-9, AMP_STOP + 8.5e-9)
AMP_SETTLED = 0.03
REFRESH_STOP = 120e-9
REFRESH_WINDOWS = ((80e-9, 100e-9), (100e-9, 120e-9))
JUMP_STOP = 6e-9
EARLY_AT = 1.2e-9
FIRST_KICK = 9.0e-9
KICK_SETTLE = 1.5e-9
LEAST_KICK_WINDOW = 0.55e-9
TAIL_WINDOW = 1.4e-9
KICK_SHARE = 0.015
KICK_EDGE = 2e-12
CHECK_WINDOWS = ((6.0e-9, 7.5e-9), (7.5e-9, 9.0e-9))
# Runs start this much later where a preset start settles slowly: with fast
# devices the switched tail rings, and at every process the constant tail creeps
LATE_START = 25e-9
LATE_PROCESSES = ("ff",)
BASE = {"push": PUSH_WINDOWS, "kvco_at": KVCO_AT, "kvco_window": KVCO_WINDOW, "amp_at": AMP_AT, "amp_stop": AMP_STOP,
        "lean_kvco_at": LEAN_KVCO_AT, "lean_kvco_window": LEAN_KVCO_WINDOW, "first_kick": FIRST_KICK,
        "check": CHECK_WINDOWS}
OFFSETS_PER_DECADE = 2
OFFSET_RANGE = (1e3, 1e8)
REPORT_OFFSET = 1e6

# Settling limits
PUSH_DRIFT_HZ = 0.1e6
# The lean runs give no pushing, so they may drift twice as far as the supply runs
LEAN_DRIFT_HZ = 0.2e6
KICK_DRIFT_HZ = 2.0e6
AMPLITUDE_DRIFT = 0.01
POWER_MATCH = 0.03

# Kicks, ISF harmonics and bias points of the full bench, and of the lean estimate that the model bench calls
Plan = namedtuple("Plan", "kicks harmonics points")
FULL = Plan(kicks=20, harmonics=6, points=24)
LEAN = Plan(kicks=0, harmonics=1, points=12)

# tail_mode of each case; equal is the constant tail at the switched tail's power
TAIL_MODE = {"switched": 0, "constant": 1, "equal": 1}
START_TABLE = ROOT / "bench" / "vco_noise_start.json"


def say(message):
    print(f"vco_noise: {message}", flush=True)


class Failure(Exception):
    pass


def environment():
    try:
        env = {
            "corner": os.environ["SIGNOFF_CORNER"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        sys.exit(f"vco_noise: {missing.args[0]} is not set; run this bench through signoff")
    # The device process, which sets the start delay of the runs
    found = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", Path(env["header"]).read_text())
    if not found:
        sys.exit(f"vco_noise: no MOS library section in {env['header']}")
    env["process"] = found.group(1)
    return env


# Circuit

def subckt_devices(netlist, name, devices):
    """Return {device: (drain, source)} of instances inside subcircuit `name`, in its own node names."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    inside = False
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0].lower() in devices:
            found[words[0].lower()] = (words[1].lower(), words[3].lower())
    if not inside:
        raise Failure(f"no subcircuit {name} in {netlist}")
    missing = [device for device in devices if device not in found]
    if missing:
        raise Failure(f"subcircuit {name} has no device {', '.join(missing)}; update the probe points")
    return ports, found


def top_node(node, ports, connections):
    """Name a node of the vco subcircuit as the bench sees it."""
    if node in ports:
        return connections[ports.index(node)]
    if node in ("0", "gnd"):
        return "0"
    return f"xdut.{node}"


def band_levels(vdd_text):
    return {f"band{bit}": (vdd_text if (BAND >> bit) & 1 else "0") for bit in range(5)}


def circuit(env, case, vdd_shift, vamp_shift, amp_at=None):
    """Oscillator, bias cell, coil, filter and loads, shared by every deck of a case."""
    supply = f"{{vdd+{vdd_shift:.4f}}}"
    reference = f"dc {vamp_shift:.5f} ac 0"
    if amp_at is not None:
        stepped = vamp_shift + AMP_STEP_V
        reference = f"pwl(0 {vamp_shift:.5f} {amp_at:.4e} {vamp_shift:.5f} {amp_at + 0.5e-9:.4e} {stepped:.5f})"
    bands = band_levels(supply)
    mode = supply if TAIL_MODE[case] else "0"
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/bench/coil.sp",
        "",
        "* supplies, coil and the other blocks' tank load",
        f"vdd vdd 0 {supply}",
        f"vddb vddb 0 {supply}",
        "xcoil tank_p tank_n vdd 0 coil",
        f"cload_p tank_p 0 {TANK_LOAD_F}",
        f"cload_n tank_n 0 {TANK_LOAD_F}",
        "",
        "* bias cell with its other outputs on mirror inputs",
        "xbias ibias_vco ibias_sspd ibias_fll ibias_cml vpreset vamp_bias vddb 0 bias",
        *(f"xload_{name} ibias_{name} ibias_{name} 0 0 sg13_lv_nmos w=2u l=1u" for name in ("sspd", "fll", "cml")),
        f"vshift vamp vamp_bias {reference}",
        "",
        "* vtune held by the loop filter's capacitors",
        f"c2 vtune 0 {FILTER['c2']}",
        f"rfilter vtune nfilter {FILTER['r']}",
        f"c1 nfilter 0 {FILTER['c1']}",
        "rhold vtune vhold 1meg",
        f"vhold vhold 0 {VTUNE}",
        "",
        "* band and tail mode",
        *(f"v{name} {name} 0 {level}" for name, level in bands.items()),
        f"vmode tail_mode 0 {mode}",
        "xdut tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias_vco vdd 0 vco",
    ]


DUT_PORTS = ["tank_p", "tank_n", "vtune", "band4", "band3", "band2", "band1", "band0", "tail_mode", "vamp",
             "ibias_vco", "vdd", "0"]


def ngspice(folder, title, text):
    """Run one deck; return its log, or fail with the log's name."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{title}.sp"
    path.write_text(text)
    began = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    say(f"{title}: {cpu_seconds() - began:.0f} s CPU{analysis_summary(log)}")
    (folder / f"{title}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", log) or "simulation(s) aborted" in log:
        raise Failure(f"ngspice failed on {title}; see {folder / (title + '.log')}")
    return log


def analysis_summary(log):
    """ngspice's own analysis time and time points, where the deck asked for them."""
    analysis = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    points = re.search(r"(?m)^Accepted timepoints = (\d+)", log)
    if not analysis:
        return ""
    summary = f", {float(analysis[-1]):.0f} s of analysis"
    return summary + (f", {points.group(1)} time points" if points and int(points.group(1)) else "")


def measures(log):
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log):
        values[name.lower()] = float(number)
    return values


def cpu_seconds():
    used = os.times()
    return used.children_user + used.children_system


# Node discovery

NODES_FOUND = {}


def state_nodes(env, folder, case):
    """Nodes of the oscillator and filter that a start state presets, from an operating point."""
    # Reuse the nodes of a case with the same tail mode, since only the amplitude reference differs
    key = (env["netlist"], TAIL_MODE[case])
    if key in NODES_FOUND:
        return list(NODES_FOUND[key])
    text = "\n".join([f"Lorset oscillator nodes, {case}", *circuit(env, case, 0.0, 0.0),
                      ".control", "op", "print all", ".endc", ".end"]) + "\n"
    log = ngspice(folder, f"nodes_{case}", text)
    names = re.findall(r"(?m)^(\S+) = ", log)
    nodes = [name for name in names if "#" not in name and (name.startswith("xdut.") or name in ("vtune", "nfilter"))]

    # Kit devices hide series and thermal nodes, which the operating point solves
    nodes = [name for name in nodes if not re.search(r"\.(\d+|dt)$", name)]
    if f"xdut.{CONTROL}" not in nodes:
        raise Failure(f"the oscillator has no node {CONTROL}; update the probe points")
    NODES_FOUND[key] = nodes
    return list(nodes)


# Transient runs

def start_lines(state):
    presets = " ".join(f"v({node})={value:.6f}" for node, value in sorted(state["nodes"].items()))
    width = max(state["charge_c"] / START_CURRENT - 10e-12, 5e-12)
    return [f"istart tank_n tank_p pulse(0 {START_CURRENT} {START_AT} 10p 10p {width:.4e} 1)",
            f".ic {presets}" if presets else ""]


def average_lines(nodes, tag, after, periods=3):
    """Measure each node's mean over whole periods from the first rising crossing after `after`."""
    lines = [f"meas tran {tag}a when vd=0 rise=1 td={after:.4e}",
             f"meas tran {tag}b when vd=0 rise={periods + 1} td={after:.4e}"]
    for index, node in enumerate(nodes):
        lines.append(f"meas tran {tag}{index} avg v({node}) from=$&{tag}a to=$&{tag}b")
    lines.append(f"meas tran {tag}peak max vd from=$&{tag}a to=$&{tag}b")
    return lines


def read_averages(values, nodes, tag):
    try:
        return {node: values[f"{tag}{index}"] for index, node in enumerate(nodes)}, values[f"{tag}peak"]
    except KeyError as missing:
        raise Failure(f"node average {missing.args[0]} was not measured") from None


def transient(env, folder, case, title, state, nodes, stop, step, vdd_shift=0.0, vamp_shift=0.0,
              extra=(), probes=(), control=(), amp_at=None):
    lines = [f"Lorset oscillator noise, {title}", *circuit(env, case, vdd_shift, vamp_shift, amp_at), "",
             "* start the tank near its amplitude from the preset state", *start_lines(state), *extra, "",
             ".options method=trap",
             f".save v(tank_p) v(tank_n) i(vdd) {' '.join(f'v({node})' for node in nodes)} {' '.join(probes)}",
             f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all", "let vd = v(tank_p)-v(tank_n)",
             *average_lines(nodes, "f", stop - 0.75e-9),
             *control,
             f"wrdata {title}.txt vd i(vdd) v(vtune)",
             "quit", ".endc", ".end"]
    log = ngspice(folder, title, "\n".join(lines) + "\n")
    values = measures(log)
    final, final_peak = read_averages(values, nodes, "f")
    trace = read_wrdata(folder / f"{title}.txt", ["vd", "i(vdd)", "v(vtune)"])
    return {"final": final, "final_peak": final_peak,
            "trace": trace, "values": values, "vdd": env["vdd"] + vdd_shift}


def window_figures(run, window):
    """Frequency, amplitude, power and mean vtune over a window of a run."""
    time, vd = run["trace"]["time"], run["trace"]["vd"]
    start, stop = window
    rising = crossings(time, vd, 0.0, "rising")
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 6:
        raise Failure(f"only {inside.size} tank periods between {start:.3e} and {stop:.3e} s")
    count = np.arange(inside.size)
    period = np.polyfit(count, inside, 1)[0]
    span = (time >= inside[0]) & (time <= inside[-1])
    supply = -np.trapezoid(run["trace"]["i(vdd)"][span], time[span]) / (inside[-1] - inside[0])
    vtune = np.trapezoid(run["trace"]["v(vtune)"][span], time[span]) / (inside[-1] - inside[0])
    return {"frequency": 1 / period, "amplitude": float(np.max(vd[span])),
            "power": float(supply * run["vdd"]), "vtune": float(vtune)}


def settled(first, second, drift_hz, label):
    drift = second["frequency"] - first["frequency"]
    change = second["amplitude"] / first["amplitude"] - 1
    say(f"{label}: {second['frequency'] / 1e9:.5f} GHz, {second['amplitude']:.4f} V, "
        f"drift {drift / 1e6:+.3f} MHz and {change * 100:+.3f}% between windows")
    return abs(drift) <= drift_hz and abs(change) <= AMPLITUDE_DRIFT


def keep(folder, corner, refreshed):
    (folder / "start_state.json").write_text(json.dumps({corner: refreshed}, indent=1))


def refresh(env, folder, case, label, nodes, guess, vdd_shift, vamp_shift):
    """Settle one state from a rough start, then find the jumps that a preset start takes."""
    say(f"{label}: start state missing or stale, settling for {REFRESH_STOP * 1e9:.0f} ns")
    state = guess
    for attempt in range(3):
        run = transient(env, folder, case, f"{label}_settle{attempt}", state, nodes, REFRESH_STOP, COARSE_STEP,
                        vdd_shift, vamp_shift)
        first, second = (window_figures(run, window) for window in REFRESH_WINDOWS)
        done = settled(first, second, PUSH_DRIFT_HZ / 2, f"{label} settling")
        # Start the tank at its settled charge, and preset each node below its mean by the jump it then takes
        start = {"nodes": run["final"], "charge_c": noise.tank_q_max(run["final_peak"], COIL_H, second["frequency"])}
        jump = transient(env, folder, case, f"{label}_jump{attempt}", start, nodes, JUMP_STOP, COARSE_STEP,
                         vdd_shift, vamp_shift, control=average_lines(nodes, "e", EARLY_AT))
        early, _ = read_averages(jump["values"], nodes, "e")
        state = {"nodes": {node: 2 * run["final"][node] - early[node] for node in nodes}, "charge_c": start["charge_c"]}
        if done:
            return state, second
    raise Failure(f"{label} has not settled after {3 * REFRESH_STOP * 1e9:.0f} ns")


def rough_state(env, nodes):
    return {"nodes": {f"xdut.{CONTROL}": 0.7 * env["vdd"]}, "charge_c": 0.7 / ((2 * math.pi * 6e9) ** 2 * COIL_H)}


def usable(state, nodes):
    return state is not None and set(state.get("nodes", {})) == set(nodes) and state.get("charge_c", 0) > 0


# Pushing and Kvco

def kvco_lines(at):
    """Charge pulses that lift vtune and the filter node together, so no current flows in the filter resistor."""
    width = 0.5e-9
    lines = []
    for node, capacitor in (("vtune", FILTER["c2"]), ("nfilter", FILTER["c1"])):
        current = KVCO_STEP_V * capacitor / width
        lines.append(f"ikvco_{node} 0 {node} pulse(0 {current:.4e} {at:.4e} 10p 10p {width - 10e-12:.4e} 1)")
    return lines


def pushing(env, folder, case, nodes, table, refreshed):
    """Frequency at vdd + and - PUSH_V from settled states, and Kvco from a vtune step in the second run."""
    results = {}
    for sign, key in ((+1, "plus"), (-1, "minus")):
        label = f"{case}_{key}"
        state = table.get(key)
        for attempt in range(2):
            if not usable(state, nodes):
                guess = results.get("plus", {}).get("state") or rough_state(env, nodes)
                state, _ = refresh(env, folder, case, label, nodes, guess, sign * PUSH_V, 0.0)
                refreshed.setdefault(case, {})[key] = state
                keep(folder, env["corner"], refreshed)
            # Step the amplitude reference after the plus run's windows, and vtune after the minus run's
            kvco = key == "minus"
            stop = AMP_STOP if key == "plus" else KVCO_WINDOW[1]
            run = transient(env, folder, case, label, state, nodes, stop, COARSE_STEP, sign * PUSH_V,
                            extra=kvco_lines(KVCO_AT) if kvco else (), amp_at=AMP_AT if key == "plus" else None,
                            **snapshot_probes(case, label, nodes, PUSH_WINDOWS[1][1] - 0.45e-9, FULL))
            read_snapshot(run, nodes, folder, label, FULL)
            first, second = (window_figures(run, window) for window in PUSH_WINDOWS)
            if settled(first, second, PUSH_DRIFT_HZ, label):
                break
            state = None
        else:
            raise Failure(f"{label} still drifts after a fresh start state")
        results[key] = {"state": state, "figures": second, "run": run}
        if kvco:
            stepped = window_figures(run, KVCO_WINDOW)
            results["kvco"] = (stepped["frequency"] - second["frequency"]) / (stepped["vtune"] - second["vtune"])
        if key == "plus":
            results["loop"] = amplitude_loop(run, second, label, AMP_AT, AMP_STOP)
    plus, minus = results["plus"]["figures"], results["minus"]["figures"]
    results["pushing"] = (plus["frequency"] - minus["frequency"]) / (2 * PUSH_V)
    results["nominal"] = {
        "nodes": {node: (results["plus"]["state"]["nodes"][node] + results["minus"]["state"]["nodes"][node]) / 2
                  for node in nodes},
        "charge_c": (results["plus"]["state"]["charge_c"] + results["minus"]["state"]["charge_c"]) / 2,
    }
    results["power"] = (plus["power"] + minus["power"]) / 2
    return results


def amplitude_loop(run, before, label, at, stop):
    """Closed-loop frequency gain from the amplitude reference, and the loop's time constant, from a step.

    A response that has settled within the run gives its final value and the
    time to 63% of it. A slower one is fitted by one exponential from where
    it has covered half of its change. A creep that no time constant up to
    1 us fits is taken as it stands at the end of the run, which counts the
    part of the creep seen within the run at full weight at 1 MHz.
    """
    edges = np.arange(at + 1.5e-9, stop - 4e-9 + 1e-12, 4e-9)
    windows = [window_figures(run, (start, start + 4e-9)) for start in edges]
    middles = edges + 2e-9
    frequency = np.array([figures["frequency"] for figures in windows])
    tail = frequency[-3:]
    change = tail.mean() - before["frequency"]
    settled = np.ptp(tail) <= AMP_SETTLED * abs(change)
    if not settled:
        covered = (frequency - before["frequency"]) / change
        start = int(np.argmax(covered >= 0.5))
        try:
            final, tau, residual = noise.exponential_settling(middles[start:], frequency[start:], 2e-9, 1e-6)
        except noise.NoTimeConstant as refused:
            say(f"{label}: {refused}, so the response is taken as it stands at the end of the run")
            settled = True
        else:
            if residual > 0.05 * abs(final - before["frequency"]):
                raise Failure(f"{label}: the amplitude loop's step response does not fit one time constant")
    if settled:
        final, residual = tail.mean(), float(np.ptp(tail))
        tau = noise.time_to_fraction(middles, frequency, before["frequency"], final) - at
    gain = (final - before["frequency"]) / AMP_STEP_V
    say(f"{label}: a {AMP_STEP_V * 1e3:.0f} mV step of the amplitude reference moves the frequency by "
        f"{(final - before['frequency']) / 1e6:+.3f} MHz with a time constant of {tau * 1e9:.1f} ns "
        f"({residual / 1e3:.1f} kHz spread or fit error)")
    return {"gain_hz_per_v": gain, "tau_s": max(tau, 0.0)}


# Kicks and the ISF

def kick_periods(frequency):
    return math.ceil((KICK_SETTLE + LEAST_KICK_WINDOW) * frequency)


def kick_window(frequency):
    """Fit window of each kick, which fills the whole periods between kicks after the settling time.

    The window is stretched from LEAST_KICK_WINDOW, so a frequency just above
    a whole number of periods does not cost every kick one more period.
    """
    return kick_periods(frequency) / frequency - KICK_SETTLE


def kick_schedule(frequency, plan):
    spacing_periods = kick_periods(frequency) + 1 / plan.kicks
    return FIRST_KICK + np.arange(plan.kicks) * spacing_periods / frequency


def kick_signs(count):
    """Alternate the kicks' signs, so their pull on the amplitude cancels pair by pair instead of piling up."""
    return (-1.0) ** np.arange(count)


def kick_source(times, charge):
    peak = charge / KICK_EDGE
    points = [(0.0, 0.0)]
    for kick, sign in zip(times, kick_signs(len(times))):
        points += [(kick - KICK_EDGE, 0.0), (kick, sign * peak), (kick + KICK_EDGE, 0.0)]
    return "ikick tank_n tank_p pwl(" + " ".join(f"{t * 1e12:.4f}p {value:.5e}" for t, value in points) + ")"


def device_terminals(env, case, devices):
    ports, found = subckt_devices(env["netlist"], "vco", devices)
    return {device: tuple(top_node(node, ports, DUT_PORTS) for node in found[device]) for device in devices}


def snapshot_lines(nodes, after, points):
    """Each node at `points` equal steps over the period that starts at the first rising crossing after `after`."""
    lines = [f"meas tran sz when vd=0 rise=1 td={after:.4e}",
             f"meas tran sy when vd=0 rise=2 td={after:.4e}",
             "let speriod = sy - sz"]
    for point in range(points):
        lines.append(f"let st{point} = sz + {point}*speriod/{points}")
        for index, node in enumerate(["tank_p", "tank_n", *nodes]):
            lines.append(f"meas tran s{point}n{index} find v({node}) at=$&st{point}")
    return lines


def snapshot_probes(case, title, nodes, after, plan):
    """Probes and control lines that read the bias points and the tail current of a run."""
    tail = [f"@n.xdut.{device}.nsg13_lv_nmos[ids]" for device in TAIL["constant" if case == "equal" else case]]
    return {"probes": tail, "control": [*snapshot_lines(nodes, after, plan.points), f"let itail = {' + '.join(tail)}",
                                        f"wrdata {title}_tail.txt itail"]}


def read_snapshot(run, nodes, folder, title, plan):
    run["tail"] = read_wrdata(folder / f"{title}_tail.txt", ["itail"])
    values = run["values"]
    try:
        run["snapshot_start"] = values["sz"]
        run["snapshot_period"] = values["sy"] - values["sz"]
        run["snapshot"] = [{node: values[f"s{point}n{index}"] for index, node in enumerate(["tank_p", "tank_n", *nodes])}
                           for point in range(plan.points)]
    except KeyError as missing:
        raise Failure(f"{title}: bias-point value {missing.args[0]} was not measured") from None


def kicked(env, folder, case, state, nodes, frequency, vamp_shift, plan):
    """One fine run: settle check, bias-point snapshot, then a train of small charge kicks."""
    amplitude = state["charge_c"] * (2 * math.pi * frequency) ** 2 * COIL_H
    q_max = noise.tank_q_max(amplitude, COIL_H, frequency)
    charge = KICK_SHARE * q_max
    times = kick_schedule(frequency, plan)
    stop = times[-1] + KICK_SETTLE + TAIL_WINDOW + 0.2e-9
    title = f"{case}_kicks"

    # Step at 1/60 of the period, with 1% to spare for the fine run's slightly higher frequency
    step = 1 / (FINE_STEPS * 1.01 * frequency)
    run = transient(env, folder, case, title, state, nodes, stop, step, vamp_shift=vamp_shift,
                    extra=[kick_source(times, charge)],
                    **snapshot_probes(case, title, nodes, FIRST_KICK - 0.45e-9, plan))
    read_snapshot(run, nodes, folder, title, plan)
    run["kicks"], run["kick_charge"], run["kick_window"] = times, charge, kick_window(frequency)
    return run


def isf_of(run, plan):
    """ISF from the kicks of one fine run, with the run's frequency, amplitude and power before them."""
    first, second = (window_figures(run, window) for window in CHECK_WINDOWS)
    time, vd = run["trace"]["time"], run["trace"]["vd"]
    frequency = second["frequency"]
    shifts, phases = noise.kick_phase_shifts(time, vd, frequency, run["kicks"], KICK_SETTLE, run["kick_window"])
    q_max = noise.tank_q_max(second["amplitude"], COIL_H, frequency)
    isf = noise.isf_from_kicks(shifts * kick_signs(shifts.size), run["kick_charge"], q_max)
    tail_figures = window_figures(run, (run["kicks"][-1] + KICK_SETTLE, run["kicks"][-1] + KICK_SETTLE + TAIL_WINDOW))
    return {"phases": phases, "isf": isf, "q_max": q_max, "frequency": frequency, "before": (first, second),
            "after": tail_figures, "fourier": noise.fit_fourier(phases, isf, plan.harmonics)}


def tail_shape(run):
    """Tail drain current over the bias-point period, 200 equal steps."""
    return noise.resample_cycle(run["tail"]["time"], run["tail"]["itail"], run["snapshot_start"],
                                run["snapshot_period"], 200)


# Device spectra at the bias points

def unit_sources(env, case):
    """Test sources that give the signed transfer of each flicker unit to the tank."""
    tail = TAIL["constant" if case == "equal" else case]
    terminals = device_terminals(env, case, PAIR + tail + [SINK])
    units = {device: f"itest_{device} {drain} {source} dc 0 ac 0" for device, (drain, source) in terminals.items()}
    units["control"] = f"itest_control 0 xdut.{CONTROL} dc 0 ac 0"
    return units


def spectra_deck(env, case, run, nodes, units, vdd_shift=0.0, vamp_shift=0.0):
    f0 = 1 / run["snapshot_period"]
    lines = [f"Lorset oscillator device noise at the bias points, {case}", *circuit(env, case, vdd_shift, vamp_shift), "",
             "* hold the tank and measure the differential current into it",
             "vhold_p tank_p 0 dc 0", "vhold_n tank_n 0 dc 0",
             "hprobe_p probe half vhold_p 0.5", "hprobe_n half 0 vhold_n -0.5",
             "vnoise_in noise_in 0 dc 0 ac 1", "",
             "* pin each node at its bias point through a choke that is open at every analysis frequency"]
    for index, node in enumerate(nodes):
        lines += [f"lpin{index} {node} pin{index} 1e6", f"vpin{index} pin{index} 0 dc 0"]
    weights = " ".join(f"{weight:g}" for weight in FM_NODES.values())
    lines += ["", "* test sources for the signed transfers, the peak detector's impedance and the buffer's gain",
              *units.values(), f"itest_peak 0 xdut.{PEAK} dc 0 ac 0", "itest_tune 0 vtune dc 0 ac 0", "",
              "* voltage that moves the varactors, in volts on vvar",
              f"efm fm 0 poly({len(FM_NODES)}) {' '.join(f'xdut.{node} 0' for node in FM_NODES)} 0 {weights}", "",
              ".control", "set sqrnoise", "set filetype=binary", "set wr_singlescale", "set wr_vecnames"]
    for point, values in enumerate(run["snapshot"]):
        lines += [f"alter vhold_p dc = {values['tank_p']:.6f}", f"alter vhold_n dc = {values['tank_n']:.6f}"]
        lines += [f"alter vpin{index} dc = {values[node]:.6f}" for index, node in enumerate(nodes)]
        start, stop = OFFSET_RANGE
        # A noise run of one point makes no integrated plot, so every spectrum is an odd plot and the carrier's comes last
        band = f"dec {OFFSETS_PER_DECADE} {start:g} {stop:g}"
        lines += ["op",
                  f"noise v(probe) vnoise_in {band} 1", "setplot noise1", f"write {case}_low{point}.raw",
                  f"noise v(xdut.{CONTROL}) vnoise_in {band} 1", "setplot noise3", f"write {case}_control{point}.raw",
                  f"noise v(xdut.{PEAK}) vnoise_in {band} 1", "setplot noise5", f"write {case}_peak{point}.raw"]
        lines += [f"noise v(fm) vnoise_in {band} 1", "setplot noise7", f"write {case}_fm{point}.raw",
                  f"noise v(xdut.{MIRROR}) vnoise_in {band} 1", "setplot noise9", f"write {case}_mirror{point}.raw",
                  f"noise v(probe) vnoise_in lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise11",
                  f"write {case}_carrier{point}.raw",
                  "alter itest_peak acmag = 1", f"ac {band}",
                  f"let zr = real(v(xdut.{PEAK}))", f"let zi = imag(v(xdut.{PEAK}))",
                  f"let ar = real(v(xdut.{CONTROL})/v(xdut.{PEAK}))", f"let ai = imag(v(xdut.{CONTROL})/v(xdut.{PEAK}))",
                  f"let mr = real(v(xdut.{MIRROR})/v(xdut.{PEAK}))", f"let mi = imag(v(xdut.{MIRROR})/v(xdut.{PEAK}))",
                  f"wrdata {case}_peak{point}.txt zr zi ar ai mr mi", "alter itest_peak acmag = 0"]
        lines += ["alter itest_tune acmag = 1", f"ac lin 1 {REPORT_OFFSET:g} {REPORT_OFFSET:g}",
                  "let gain = real(v(xdut.vvar)/v(vtune))", f'echo "buffer_gain_{point} = $&gain"',
                  "alter itest_tune acmag = 0"]
        for unit in units:
            lines += [f"alter itest_{unit} acmag = 1", f"ac lin 1 {REPORT_OFFSET:g} {REPORT_OFFSET:g}",
                      "let hr = real(v(probe))", "let hi = imag(v(probe))",
                      f'echo "h_{unit}_{point}_re = $&hr"', f'echo "h_{unit}_{point}_im = $&hi"',
                      f"alter itest_{unit} acmag = 0"]
        lines.append("destroy all")
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectra_at(path):
    plot, vectors = noise.read_raw(path)
    if not plot.startswith("Noise Spectral Density"):
        raise Failure(f"{path} holds the plot {plot!r}, not the noise spectra")
    return vectors


def group_of(device):
    """Name the source of a device from its instance path, or None for the bench's own parts."""
    parts = device.split(".")
    if parts[0] == "xcoil":
        return "tank"
    if parts[0] == "xbias":
        return "loop"
    if parts[0] != "xdut" or len(parts) < 2:
        return None
    for name, instances in SOURCE_INSTANCES.items():
        if parts[1] in instances:
            return name
    return "loop"


def unit_of(device, group, units):
    """Name the test source whose transfer signs a device's low-frequency noise.

    Pair, tail and sink transistors have their own. Devices on the tank inject
    there with one sign over the whole cycle. The sink's reference and the
    tail's other parts act through the tail current, as the sink does, and
    the rest through the control node.
    """
    for unit in units:
        if unit != "control" and device.startswith(f"xdut.{unit}."):
            return unit
    if group == "tank":
        return "tank"
    return SINK if group in ("tail", "sink reference") else "control"


def bias_point_spectra(env, folder, case, run, nodes, vamp_shift, plan):
    units = unit_sources(env, case)
    log = ngspice(folder, f"{case}_spectra", spectra_deck(env, case, run, nodes, units, vamp_shift=vamp_shift))
    values = measures(log)
    white = {name: np.zeros(plan.points) for name in SOURCES}
    low = {}
    loop = {"peak": {}, "control": {}, "mirror": {}, "impedance": [], "integrator": [], "sink": []}
    transfer = {unit: np.zeros(plan.points, dtype=complex) for unit in units}
    transfer["tank"] = np.ones(plan.points, dtype=complex)
    varactor = {}
    offsets = None
    for point in range(plan.points):
        carrier = spectra_at(folder / f"{case}_carrier{point}.raw")
        spectrum = spectra_at(folder / f"{case}_low{point}.raw")
        if offsets is None:
            offsets = spectrum["frequency"]
        for device, psd in noise.device_spectra(carrier).items():
            group = group_of(device)
            if group:
                white[group][point] += psd[0]
        for device, psd in noise.device_spectra(spectrum).items():
            group = group_of(device)
            if group:
                key = (group, unit_of(device, group, units))
                low.setdefault(key, np.zeros((plan.points, psd.size)))[point] += psd
        for unit in units:
            try:
                transfer[unit][point] = values[f"h_{unit}_{point}_re"] + 1j * values[f"h_{unit}_{point}_im"]
            except KeyError:
                raise Failure(f"{case}: transfer of {unit} at point {point} was not printed") from None

        # Loop devices' noise at the peak detector, control node and sink mirror, and the detector's impedance
        for node, group in (("peak", "loop"), ("control", "loop"), ("mirror", "sink reference")):
            for device, psd in noise.device_spectra(spectra_at(folder / f"{case}_{node}{point}.raw")).items():
                if group_of(device) == group:
                    loop[node].setdefault(device, np.zeros((plan.points, psd.size)))[point] = psd
        trace = read_wrdata(folder / f"{case}_peak{point}.txt", ["zr", "zi", "ar", "ai", "mr", "mi"])
        if not np.allclose(trace["time"], offsets, rtol=1e-6):
            raise Failure(f"{case}: the peak detector's impedance was taken at other offsets than the noise")
        loop["impedance"].append(trace["zr"] + 1j * trace["zi"])
        loop["integrator"].append(trace["ar"] + 1j * trace["ai"])
        loop["sink"].append(trace["mr"] + 1j * trace["mi"])

        # Devices' noise on the varactors, averaged over the cycle
        for device, psd in noise.device_spectra(spectra_at(folder / f"{case}_fm{point}.raw")).items():
            group = group_of(device)
            if group:
                varactor[group] = varactor.get(group, 0) + psd / plan.points
    try:
        buffer_gain = float(np.mean([values[f"buffer_gain_{point}"] for point in range(plan.points)]))
    except KeyError as missing:
        raise Failure(f"{case}: {missing.args[0]} was not printed") from None
    if not 0.5 < buffer_gain < 1.5:
        raise Failure(f"{case}: the varactor buffer's gain from vtune is {buffer_gain:.3f}, not near one")
    reference, shares = reference_noise(loop, offsets)
    sink_gain = np.mean(np.array(loop["sink"]), axis=0)
    sink = sum(np.mean(psd, axis=0) for psd in loop["mirror"].values()) / np.abs(sink_gain) ** 2
    top = sorted(shares.items(), key=lambda item: -item[1])[:3]
    say(f"{case}: amplitude loop noise {math.sqrt(reference[np.argmin(np.abs(offsets - REPORT_OFFSET))]) * 1e9:.1f} "
        f"nV/sqrt(Hz) at 1 MHz at its reference, mostly " + ", ".join(f"{device} {share * 100:.0f}%" for device, share in top))
    column = int(np.argmin(np.abs(offsets - REPORT_OFFSET)))
    say(f"{case}: sink reference noise {math.sqrt(sink[column]) * 1e9:.1f} nV/sqrt(Hz) at 1 MHz at the loop's reference")
    return {"offsets": offsets, "white": white, "low": low, "transfer": transfer,
            "reference_psd": {"loop": reference, "sink reference": sink}, "varactor_psd": varactor,
            "buffer_gain": buffer_gain}


def reference_noise(loop, offsets):
    """Noise of the amplitude loop referred to its reference input, and each device's share at 1 MHz.

    The peak detector's followers conduct only near the peaks, so its output
    is a switched node. A device whose noise enters there is taken as a
    Norton current, averaged over the cycle, into the cycle's mean
    admittance. A device after the detector is referred back through the
    integrator's gain. The detector output follows the reference one for one.
    """
    impedance = np.array(loop["impedance"])
    gain = np.mean(np.array(loop["integrator"]), axis=0)
    admittance = np.mean(1 / impedance, axis=0)
    column = int(np.argmin(np.abs(offsets - REPORT_OFFSET)))
    referred = {}
    for device, at_peak in loop["peak"].items():
        at_control = loop["control"].get(device, np.zeros_like(at_peak))
        upstream = np.mean(np.abs(gain[column]) ** 2 * at_peak[:, column]) >= 0.5 * np.mean(at_control[:, column])
        if upstream:
            referred[device] = np.mean(at_peak / np.abs(impedance) ** 2, axis=0) / np.abs(admittance) ** 2
        else:
            referred[device] = np.mean(at_control, axis=0) / np.abs(gain) ** 2
    total = sum(referred.values())
    return total, {device: float(psd[column] / total[column]) for device, psd in referred.items()}


def signs(transfer):
    """Sign of each bias point's transfer, projected on the phase of the largest one."""
    reference = transfer[np.argmax(np.abs(transfer))]
    if reference == 0:
        return np.zeros(transfer.size)
    return np.sign(np.real(transfer * np.conj(reference)))


def phase_noise(isf, spectra, loop, kvco, plan):
    """Phase noise by source at the spectra's offsets: white, upconverted and on the varactors.

    The amplitude loop's own noise, the sink's reference included, is
    referred to the loop's reference input and reaches the frequency through
    the closed loop's gain, rolled off above the loop's bandwidth. Its
    devices' upconversion through the tank is left out, because that path is
    open in the pinned deck.
    """
    offsets = spectra["offsets"]
    phases = 2 * math.pi * np.arange(plan.points) / plan.points
    gamma = noise.fourier_at(isf["fourier"], phases)
    levels = {}
    for name in SOURCES:
        level = np.zeros(offsets.size)

        # White noise near the carrier through the effective ISF
        psd = spectra["white"][name]
        reference = psd.max()
        if reference > 0:
            modulation = np.sqrt(psd / reference)
            level += noise.white_phase_noise(offsets, noise.effective_isf(gamma, modulation), reference, isf["q_max"])

        # Noise on the varactors
        if name in spectra["varactor_psd"]:
            level += noise.fm_phase_noise(offsets, spectra["varactor_psd"][name], kvco / spectra["buffer_gain"])

        # The amplitude loop and the sink's reference, referred to the loop's reference input
        if name in spectra["reference_psd"]:
            rolloff = 1 + (2 * math.pi * offsets * loop["tau_s"]) ** 2
            level += noise.fm_phase_noise(offsets, spectra["reference_psd"][name], loop["gain_hz_per_v"]) / rolloff
            levels[name] = level
            continue

        # Low-frequency noise through the signed effective ISF
        for (group, unit), table in spectra["low"].items():
            if group != name:
                continue
            sign = signs(spectra["transfer"][unit])
            for column, offset in enumerate(offsets):
                amplitude = np.sqrt(table[:, column])
                reference = amplitude.max()
                if reference == 0:
                    continue
                signed = noise.effective_isf(gamma, sign * amplitude / reference)
                level[column] += noise.flicker_phase_noise([offset], signed, reference ** 2, isf["q_max"])[0]
        levels[name] = level
    total = sum(levels.values())
    return offsets, levels, total


# Cases

def load_table(corner):
    if not START_TABLE.is_file():
        return {}
    return json.loads(START_TABLE.read_text()).get(corner, {})


def prepare(env, folder, mode, table, refreshed, vamp_shift, loop=None):
    """Start state and coarse runs of one mode: supply runs, or the equal-power mode's step run.

    Given the constant mode's amplitude loop, the equal-power mode skips its
    step run, because only its amplitude reference differs.
    """
    nodes = state_nodes(env, folder, mode)
    entry = table.get(mode, {})
    if mode != "equal":
        push = pushing(env, folder, mode, nodes, entry, refreshed)
        return nodes, push, push["plus"]["figures"]["frequency"]
    state, frequency = entry.get("nominal"), entry.get("frequency_hz", 6e9)
    if not usable(state, nodes):
        guess = table.get("constant", {}).get("plus") or rough_state(env, nodes)
        state, figures = refresh(env, folder, mode, mode, nodes, guess, 0.0, vamp_shift)
        frequency = figures["frequency"]
        refreshed[mode] = {"nominal": state, "vamp_shift": vamp_shift, "frequency_hz": frequency}
        keep(folder, env["corner"], refreshed)
    if loop is not None:
        return nodes, {"nominal": state, "loop": loop}, frequency
    run = transient(env, folder, mode, f"{mode}_step", state, nodes, AMP_STOP, COARSE_STEP,
                    vamp_shift=vamp_shift, amp_at=AMP_AT)
    first, second = (window_figures(run, window) for window in PUSH_WINDOWS)
    if not settled(first, second, PUSH_DRIFT_HZ, mode):
        raise Failure(f"{mode} drifts from its start state; refresh the start table")
    return nodes, {"nominal": state, "loop": amplitude_loop(run, second, mode, AMP_AT, AMP_STOP),
                   "power": second["power"]}, frequency


def kicked_isf(env, folder, mode, nodes, push, frequency, vamp_shift, plan):
    """ISF, operating point and bias points of one mode from its own fine run of kicks."""
    if frequency > HIGHEST_HZ:
        raise Failure(f"{mode} runs at {frequency / 1e9:.3f} GHz, above the {HIGHEST_HZ / 1e9} GHz that the steps allow")
    say(f"{mode}: kicks at {1e12 / (FINE_STEPS * 1.01 * frequency):.2f} ps steps")
    run = kicked(env, folder, mode, push["nominal"], nodes, frequency, vamp_shift, plan)
    isf = isf_of(run, plan)
    first, second = isf["before"]
    if not settled(first, second, KICK_DRIFT_HZ, f"{mode} before the kicks"):
        raise Failure(f"{mode} drifts before its kicks; refresh the start table")
    drift = isf["after"]["frequency"] - second["frequency"]
    # The last kick's own pull has not relaxed in the check window, so the amplitude may stray twice as far here
    if abs(drift) > KICK_DRIFT_HZ or abs(isf["after"]["amplitude"] / second["amplitude"] - 1) > 2 * AMPLITUDE_DRIFT:
        raise Failure(f"{mode} drifts by {drift / 1e6:.2f} MHz and {isf['after']['amplitude'] / second['amplitude'] - 1:+.2%} "
                      "in amplitude over its kicks")
    say(f"{mode}: ISF from {plan.kicks} kicks, rms {np.sqrt(np.mean(isf['isf'] ** 2)):.3f}, "
        f"q_max {isf['q_max'] * 1e12:.3f} pC, drift {drift / 1e6:+.3f} MHz over the kicks")
    return isf, run, second


def borrowed_isf(mode, push, source):
    """Another mode's ISF at this mode's own q_max, with bias points from the mean of the two supply runs.

    Both tails of the same kind share the shape of their ISF, so the fallback
    mode reuses the ISF that the equal-power mode measured at a slightly
    larger amplitude.
    """
    plus, minus = push["plus"], push["minus"]
    figures = {key: (plus["figures"][key] + minus["figures"][key]) / 2 for key in ("frequency", "amplitude", "power")}
    run = {"tail": plus["run"]["tail"], "snapshot_start": plus["run"]["snapshot_start"],
           "snapshot_period": (plus["run"]["snapshot_period"] + minus["run"]["snapshot_period"]) / 2,
           "snapshot": [{node: (high[node] + low[node]) / 2 for node in high}
                        for high, low in zip(plus["run"]["snapshot"], minus["run"]["snapshot"])]}
    q_max = noise.tank_q_max(figures["amplitude"], COIL_H, figures["frequency"])
    isf = {"phases": np.asarray(source["isf"]["phases"]), "isf": np.asarray(source["isf"]["values"]),
           "fourier": noise.fit_fourier(source["isf"]["phases"], source["isf"]["values"], FULL.harmonics),
           "q_max": q_max, "frequency": figures["frequency"]}
    say(f"{mode}: ISF of the equal-power mode at q_max {q_max * 1e12:.3f} pC, bias points from the supply runs")
    return isf, run, figures


def noise_of(env, folder, mode, nodes, push, vamp_shift, isf, run, figures, kvco=None, plan=FULL):
    kvco = push.get("kvco") or kvco
    if kvco is None:
        raise Failure(f"{mode} needs a Kvco for the noise on the varactors")
    spectra = bias_point_spectra(env, folder, mode, run, nodes, vamp_shift, plan)
    offsets, levels, total = phase_noise(isf, spectra, push["loop"], kvco, plan)
    current = tail_shape(run)
    at = int(np.argmin(np.abs(offsets - REPORT_OFFSET)))
    return {
        "offsets_hz": offsets.tolist(),
        "level_dbc_hz": noise.to_dbc(total).tolist(),
        "sources_dbc_hz": {name: noise.to_dbc(np.maximum(level, 1e-300)).tolist() for name, level in levels.items()},
        "shares": {name: float(level[at] / total[at]) for name, level in levels.items()},
        "pn_1mhz_dbc": float(noise.to_dbc(total[at])),
        "frequency_hz": isf["frequency"],
        "amplitude_v": figures["amplitude"],
        "power_mw": figures["power"] * 1e3,
        "q_max_c": isf["q_max"],
        "isf": {"phases": np.asarray(isf["phases"]).tolist(), "values": np.asarray(isf["isf"]).tolist()},
        "tail_current_a": current.tolist(),
        "pushing_hz_per_v": push.get("pushing"),
        "kvco_hz_per_v": kvco,
        "buffer_gain": spectra["buffer_gain"],
        "amplitude_loop": push["loop"],
        "coarse_power_w": push.get("power"),
        "start_state": push["nominal"],
    }


def lean_prepare(env, folder, mode, table, refreshed, vamp_shift, with_kvco):
    """The full bench's plus run of a mode, with a vtune step after its amplitude step when Kvco is wanted.

    The amplitude loop's fit moved by 16% between the plus run and a run at
    the nominal supply, so the lean run repeats the plus run's supply, start
    and step, and its loop agrees with the full bench's.
    """
    nodes = state_nodes(env, folder, mode)
    state = table.get(mode, {}).get("plus")
    if not usable(state, nodes):
        state, _ = refresh(env, folder, mode, f"{mode}_lean", nodes, rough_state(env, nodes), PUSH_V, vamp_shift)
        refreshed.setdefault(mode, {})["plus"] = state
        keep(folder, env["corner"], refreshed)
    label = f"{mode}_lean"
    stop = LEAN_KVCO_WINDOW[1] if with_kvco else AMP_STOP
    run = transient(env, folder, mode, label, state, nodes, stop, COARSE_STEP, PUSH_V, vamp_shift,
                    extra=kvco_lines(LEAN_KVCO_AT) if with_kvco else (), amp_at=AMP_AT,
                    **snapshot_probes(mode, label, nodes, PUSH_WINDOWS[1][1] - 0.45e-9, LEAN))
    read_snapshot(run, nodes, folder, label, LEAN)
    first, second = (window_figures(run, window) for window in PUSH_WINDOWS)
    if not settled(first, second, LEAN_DRIFT_HZ, label):
        raise Failure(f"{label} drifts from its start state; refresh the start table")
    push = {"nominal": state, "loop": amplitude_loop(run, second, label, AMP_AT, AMP_STOP), "power": second["power"]}
    if with_kvco:
        before = window_figures(run, (LEAN_KVCO_AT - 8e-9, LEAN_KVCO_AT))
        stepped = window_figures(run, LEAN_KVCO_WINDOW)
        push["kvco"] = (stepped["frequency"] - before["frequency"]) / (stepped["vtune"] - before["vtune"])
    return nodes, push, run, second


def tank_isf(figures):
    """ISF of an ideal tank, cos of the phase from the rising zero crossing, at the run's own q_max.

    It leaves out the AM-PM part that the kicks catch, which mostly
    carries the switched tail's upconverted noise. That puts the total
    0.1 to 0.5 dB low at 1 MHz, against 1.2 dB low and 4 dB high when one
    mode's kicked ISF was lent to the other, and it saves a fine run.
    """
    phases = 2 * math.pi * np.arange(LEAN.points) / LEAN.points
    return {"phases": phases, "isf": np.cos(phases), "fourier": np.array([0.0, 1.0, 0.0]),
            "q_max": noise.tank_q_max(figures["amplitude"], COIL_H, figures["frequency"]),
            "frequency": figures["frequency"]}


def lean_estimate(env, folder, modes, table, refreshed, vamp_shifts, kvco=None):
    """One coarse run and the ideal tank's ISF for each mode.

    Without a Kvco from the caller, the first mode's run steps vtune after
    its amplitude step and lends its Kvco to the others.
    """
    results = {}
    for mode in modes:
        delay_windows(start_delay(env["process"], mode))
        vamp_shift = (vamp_shifts or {}).get(mode, table.get(mode, {}).get("vamp_shift", 0.0))
        nodes, push, run, figures = lean_prepare(env, folder, mode, table, refreshed, vamp_shift, kvco is None)
        isf = tank_isf(figures)
        say(f"{mode}: lean estimate with the ideal tank's ISF at q_max {isf['q_max'] * 1e12:.3f} pC")
        results[mode] = noise_of(env, folder, mode, nodes, push, vamp_shift, isf, run, figures, kvco, LEAN)
        kvco = results[mode]["kvco_hz_per_v"]
    return results


def start_delay(process, mode):
    """Start delay of a mode's runs.

    With fast devices the switched tail's amplitude rings at about 100 MHz
    after a preset start and needs about 25 ns more before its frequency
    holds within 0.1 MHz. The constant tail's restart from a preset state
    creeps over about 100 ns at every process.
    """
    return LATE_START if mode == "constant" or process in LATE_PROCESSES else 0.0


def delay_windows(delay):
    """Move every window and step of a run later by a start delay."""
    global PUSH_WINDOWS, KVCO_AT, KVCO_WINDOW, AMP_AT, AMP_STOP, LEAN_KVCO_AT, LEAN_KVCO_WINDOW, FIRST_KICK
    global CHECK_WINDOWS

    def later(window):
        return tuple(tuple(edge + delay for edge in pair) if isinstance(pair, tuple) else pair + delay
                     for pair in window)

    PUSH_WINDOWS, KVCO_WINDOW, LEAN_KVCO_WINDOW, CHECK_WINDOWS = (
        later(window) for window in (BASE["push"], BASE["kvco_window"], BASE["lean_kvco_window"], BASE["check"]))
    KVCO_AT, AMP_AT, AMP_STOP, LEAN_KVCO_AT, FIRST_KICK = (
        BASE[key] + delay for key in ("kvco_at", "amp_at", "amp_stop", "lean_kvco_at", "first_kick"))


def estimate(env, folder, modes=("switched", "constant"), table=None, refreshed=None, vamp_shifts=None, kvco=None,
             lean=False, loop=None):
    """Phase noise of each mode at this corner: {mode: figures, spectrum and shares}.

    Each mode is started from the bench's start table, settled at vdd + and
    - PUSH_V for pushing, Kvco and the amplitude loop's gain, then kicked at
    the nominal supply and its device spectra taken at the bias points of
    one period. The equal-power mode has no supply runs of its own, and it
    takes the amplitude loop that it is given, or steps its own at the
    nominal supply.

    With lean set, each mode takes its amplitude loop's gain and bias
    points from a repeat of the full bench's plus run, is not kicked and
    gives no pushing. A given Kvco serves every mode, and otherwise the
    first mode lends its own to the others.
    """
    folder = Path(folder)
    table = load_table(env["corner"]) if table is None else table
    refreshed = {} if refreshed is None else refreshed
    if lean:
        return lean_estimate(env, folder, modes, table, refreshed, vamp_shifts, kvco)
    results = {}
    for mode in modes:
        delay_windows(start_delay(env["process"], mode))
        vamp_shift = (vamp_shifts or {}).get(mode, table.get(mode, {}).get("vamp_shift", 0.0))
        nodes, push, frequency = prepare(env, folder, mode, table, refreshed, vamp_shift, loop)
        isf, run, figures = kicked_isf(env, folder, mode, nodes, push, frequency, vamp_shift, FULL)
        results[mode] = noise_of(env, folder, mode, nodes, push, vamp_shift, isf, run, figures, kvco, FULL)
        kvco = results[mode]["kvco_hz_per_v"] or kvco
    return results


def equal_power(env, folder, table, switched, constant, refreshed):
    """Find the amplitude reference shift that brings the constant tail to the switched tail's power."""
    entry = table.get("equal", {})
    shift = entry.get("vamp_shift")
    if shift is not None and usable(entry.get("nominal"), state_nodes(env, folder, "equal")):
        return shift
    target = switched["coarse_power_w"]
    points = [(0.0, constant["power"])]
    # A higher reference lowers the amplitude, and with it the tail current
    shift = -0.3 * (target / points[0][1] - 1)
    nodes = state_nodes(env, folder, "equal")
    guess = constant["nominal"]
    for attempt in range(4):
        state, figures = refresh(env, folder, "equal", f"equal_search{attempt}", nodes, guess, 0.0, shift)
        say(f"equal power: vamp shift {shift * 1e3:+.1f} mV gives {figures['power'] * 1e3:.3f} mW "
            f"against {target * 1e3:.3f} mW")
        if abs(figures["power"] / target - 1) < POWER_MATCH / 2:
            refreshed["equal"] = {"nominal": state, "vamp_shift": shift, "frequency_hz": figures["frequency"]}
            keep(folder, env["corner"], refreshed)
            return shift
        points.append((shift, figures["power"]))
        (x0, y0), (x1, y1) = points[-2], points[-1]
        shift = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        guess = state
    raise Failure("no amplitude reference shift brings the constant tail to the switched tail's power")


def write_spectra(folder, results):
    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "source", "offset_hz", "level_dbc_hz"])
        for mode, result in results.items():
            for source, levels in [("total", result["level_dbc_hz"]), *result["sources_dbc_hz"].items()]:
                for offset, level in zip(result["offsets_hz"], levels):
                    writer.writerow([mode, source, f"{offset:.6e}", f"{level:.3f}"])
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "phase_rad", "isf"])
        for mode, result in results.items():
            for phase, value in zip(result["isf"]["phases"], result["isf"]["values"]):
                writer.writerow([mode, f"{phase:.5f}", f"{value:.5f}"])
    with open(folder / "tail_current.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "phase_rad", "current_a"])
        for mode, result in results.items():
            current = result["tail_current_a"]
            for index, value in enumerate(current):
                writer.writerow([mode, f"{2 * math.pi * index / len(current):.5f}", f"{value:.6e}"])


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {env['corner']}, vdd {env['vdd']} V, band {BAND}, vtune {VTUNE} V")
    table = load_table(env["corner"])
    refreshed = {}
    try:
        results = estimate(env, folder, ("switched",), table, refreshed)
        delay_windows(start_delay(env["process"], "constant"))
        nodes, constant, _ = prepare(env, folder, "constant", table, refreshed, 0.0)
        shift = equal_power(env, folder, table, results["switched"], constant, refreshed)
        equal_table = dict(table)
        if "equal" in refreshed:
            equal_table["equal"] = refreshed["equal"]
        kvco = results["switched"]["kvco_hz_per_v"]
        results.update(estimate(env, folder, ("equal",), equal_table, refreshed, {"equal": shift}, kvco,
                                loop=constant["loop"]))
        isf, run, figures = borrowed_isf("constant", constant, results["equal"])
        results["constant"] = noise_of(env, folder, "constant", nodes, constant, 0.0, isf, run, figures, kvco)
    finally:
        say(f"ngspice CPU {cpu_seconds():.0f} s")
    if refreshed:
        say(f"start states were refreshed; they are in {folder / 'start_state.json'}")

    switched, constant, equal = results["switched"], results["constant"], results["equal"]
    mismatch = equal["power_mw"] / switched["power_mw"] - 1
    if abs(mismatch) > POWER_MATCH:
        sys.exit(f"vco_noise: the constant tail draws {mismatch * 100:+.1f}% against the switched tail, "
                 f"outside {POWER_MATCH * 100:.0f}%")
    write_spectra(folder, results)
    quiet = noise.quiet_share(np.asarray(switched["tail_current_a"]))
    for mode, result in results.items():
        shares = ", ".join(f"{name} {share * 100:.1f}%" for name, share in result["shares"].items())
        say(f"{mode}: {result['pn_1mhz_dbc']:.2f} dBc/Hz at 1 MHz (estimate), {shares}")
    print(f"pn_1mhz_dbc = {switched['pn_1mhz_dbc']:.3f}")
    print(f"power_mw = {switched['power_mw']:.4f}")
    print(f"tail_gain_db = {equal['pn_1mhz_dbc'] - switched['pn_1mhz_dbc']:.3f}")
    print(f"tail_quiet_share = {quiet:.4f}")
    current = np.asarray(switched["tail_current_a"])
    print(f"tail_peak_ma = {current.max() * 1e3:.3f}")
    print(f"tail_least_ma = {current.min() * 1e3:.3f}")
    print(f"tail_mean_ma = {current.mean() * 1e3:.3f}")
    pushes = [switched["pushing_hz_per_v"], constant["pushing_hz_per_v"]]
    print(f"pushing_mhz_per_v = {max(abs(push) for push in pushes) / 1e6:.3f}")
    print(f"pushing_switched_mhz_per_v = {pushes[0] / 1e6:.3f}")
    print(f"pushing_constant_mhz_per_v = {pushes[1] / 1e6:.3f}")
    print(f"pn_fallback_1mhz_dbc = {constant['pn_1mhz_dbc']:.3f}")
    print(f"pn_equal_1mhz_dbc = {equal['pn_1mhz_dbc']:.3f}")
    print(f"power_constant_mw = {constant['power_mw']:.4f}")
    print(f"power_equal_mw = {equal['power_mw']:.4f}")
    print(f"amplitude_switched_v = {switched['amplitude_v']:.4f}")
    print(f"amplitude_constant_v = {constant['amplitude_v']:.4f}")
    print(f"amplitude_equal_v = {equal['amplitude_v']:.4f}")
    print(f"frequency_ghz = {switched['frequency_hz'] / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {switched['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"kvco_constant_mhz_per_v = {constant['kvco_hz_per_v'] / 1e6:.2f}")
    print(f"buffer_gain = {switched['buffer_gain']:.4f}")
    for mode in ("switched", "constant", "equal"):
        loop = results[mode]["amplitude_loop"]
        print(f"amplitude_loop_{mode}_mhz_per_v = {loop['gain_hz_per_v'] / 1e6:.2f}")
        print(f"amplitude_loop_{mode}_ns = {loop['tau_s'] * 1e9:.2f}")
    for mode, prefix in (("switched", "share"), ("constant", "share_fallback"), ("equal", "share_equal")):
        for name, share in results[mode]["shares"].items():
            print(f"{prefix}_{name.replace(' ', '_')} = {share:.4f}")


def lean_main(kvco, folder, out):
    """The lean estimate of both modes with a given Kvco, written as JSON for the model bench."""
    env = environment()
    env["folder"] = Path(folder)
    env["folder"].mkdir(parents=True, exist_ok=True)
    results = estimate(env, env["folder"], modes=("switched", "constant"), lean=True, kvco=kvco)
    kept = {mode: {"offsets_hz": np.asarray(result["offsets_hz"]).tolist(),
                   "level_dbc_hz": np.asarray(result["level_dbc_hz"]).tolist(),
                   "pn_1mhz_dbc": float(result["pn_1mhz_dbc"])} for mode, result in results.items()}
    Path(out).write_text(json.dumps(kept))
    say(f"lean estimate written to {out}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="Oscillator noise bench, or its lean estimate alone.")
        parser.add_argument("--lean-kvco", type=float, required=True, help="Kvco in Hz/V for every mode")
        parser.add_argument("--folder", required=True, help="folder for the lean runs")
        parser.add_argument("--out", required=True, help="JSON file for the spectra")
        arguments = parser.parse_args()
        try:
            lean_main(arguments.lean_kvco, arguments.folder, arguments.out)
        except Failure as error:
            sys.exit(f"vco_noise: {error}")
    else:
        main()
