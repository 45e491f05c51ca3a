#!/usr/bin/env python3
# vtune leakage
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lorset import leakage, loads, waveform  # noqa: E402

VTUNES = (0.36, 0.6, 0.84)
TANK_HZ = 6.0e9
TANK_PEAK = 0.4
REFERENCE_PERIOD = 5e-9
REFERENCE = "pulse(0.2 1.0 0.2n 25p 25p 2.475n 5n)"
MAX_STEP = "3.3p"
HOLD_START = 0.15

# The reference buffer's input coupling (216 fF, 100 kohm) settles over
# about 25 reference cycles and moves the sampling instant by tens of ps
# meanwhile. The bench settles the reference buffer alone, with a coarse
# step, and starts every later run from its settled input bias, with the
# hold capacitors at the sampler's common mode, as tracking leaves them.
#
# The detector's bias lines settle over 100 ns or more, and while they do,
# the follower's input capacitance carries nA of displacement current into
# vtune. A displacement current has no average once the circuit repeats
# itself, so each block's share is the time average of the static terminal
# currents that the device models report for every device on vtune. The
# operating point at t = 0, where no displacement current flows, checks
# that sum against the sense source, so a device that is missed fails.
SETTLE_STOP = 150e-9
SETTLE_STEP = "10p"
CALIBRATION_STOP = 3.6e-9
HELD_AT = 3.5e-9
CALIBRATION_PHASES_DEG = (0.0, 90.0)
WINDOW = (5.0e-9, 10.0e-9)
RUN_STOP = 10.05e-9
CHECK_TOLERANCE = 0.05e-12
RETRIES = 3
NUDGE_DEG = 0.5

SWINGING_BLOCKS = {"vco": "xvco", "sspd": "xsspd"}
DETECTOR_PROBES = ["v(sample)", "v(xsspd.hold_p)", "v(xsspd.hold_n)", "v(xsspd.dump)"]
PULL_PROBES = ["v(tank_p)", "v(tank_n)", "i(vsense_tank_p)", "i(vsense_tank_n)"]

# The samplers' pull on the tank is estimated for an ideal tank of the bench
# coil (0.7 nH differential) at 6.0 GHz, from the detector's own tank current
# at the phase where it holds zero, as in lock.
TANK_CAPACITANCE = 1 / ((2 * math.pi * 6.0e9) ** 2 * 0.7e-9)
REFERENCE_HZ = 200e6


def log(message):
    print(f"leakage: {message}", file=sys.stderr, flush=True)


def environment():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "vdd")}
    except KeyError as error:
        sys.exit(f"leakage: {error.args[0]} is not set; run this bench through signoff")
    env["vdd"] = float(env["vdd"])
    Path(env["dir"]).mkdir(parents=True, exist_ok=True)
    return env


def run_ngspice(env, name, lines):
    folder = Path(env["dir"])
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    log(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"leakage: ngspice failed on {path.name}, see {name}.log")
    cpu = os.times()
    log(f"{path.name} done, ngspice CPU so far {cpu.children_user + cpu.children_system:.0f} s")
    return folder


def header(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}", ".options method=trap", ""]


def reference_lines():
    return [
        "* reference from 50 ohm with 25 ps edges",
        f"vref_source ref_source 0 {REFERENCE}",
        "rref ref_source ref 50",
        "xref ref sample pulse pfd_ref vdd 0 ref_buffer",
        "cpfd_load pfd_ref 0 11f",
    ]


def tank_lines():
    return [
        "* tank at 6.0 GHz, 0.8 V differential peak about vdd",
        f"vtank_p tank_p 0 sin({{vdd}} {TANK_PEAK} {TANK_HZ:g} 0 0 {{tank_phase}})",
        f"vtank_n tank_n 0 sin({{vdd}} {TANK_PEAK} {TANK_HZ:g} 0 0 {{tank_phase+180}})",
    ]


def runs_control(runs, stop, probes):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for vtune, phase, data in runs:
        lines += [
            f"alterparam vtune_v = {vtune}",
            f"alterparam tank_phase = {phase:.4f}",
            "reset",
            f"tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP}",
            f"wrdata {data} {' '.join(probes)}",
        ]
    return lines + ["quit", ".endc", ".end"]


def settled_input(env):
    """Input bias of the reference buffer after SETTLE_STOP, in phase with t = 0."""
    data = "settle.data"
    lines = header(env, "vtune leakage, reference buffer settling") + [
        "vsupply vdd 0 {vdd}",
        *reference_lines(),
        "csample_load sample 0 35f",
        "cpulse_load pulse 0 5f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {SETTLE_STOP * 1e9:.1f}n 0 {SETTLE_STEP}",
        f"wrdata {data} v(xref.in) v(sample)",
        "quit",
        ".endc",
        ".end",
    ]
    folder = run_ngspice(env, "settle", lines)
    trace = waveform.read_wrdata(folder / data, ["v(xref.in)", "v(sample)"])

    # Check that the sampling instant has stopped moving
    falls = waveform.crossings(trace["time"], trace["v(sample)"], env["vdd"] / 2, "falling")
    steps = np.diff(falls[-6:]) - REFERENCE_PERIOD
    log(f"sampling period error over the last cycles: {np.abs(steps).max() * 1e12:.3f} ps")
    if np.abs(steps).max() > 0.2e-12:
        sys.exit("leakage: the reference buffer has not settled within the settling run")
    return float(np.interp(SETTLE_STOP, trace["time"], trace["v(xref.in)"]))


def initial_lines(settled):
    return [f".ic v(xref.in)={settled:.6f} v(xsspd.hold_p)={HOLD_START} v(xsspd.hold_n)={HOLD_START}"]


def bias_lines(used):
    lines = ["vsupply vdd 0 {vdd}",
             "xbias ibias_vco ibias_sspd ibias_fll ibias_cml vpreset vamp vdd 0 bias"]
    for name in ("vco", "sspd", "fll", "cml"):
        if name not in used:
            lines.append(f"x{name}_load ibias_{name} ibias_{name} 0 0 sg13_lv_nmos w=2u l=1u")
    return lines


def detector_lines(tank=("tank_p", "tank_n")):
    return [
        "* detector at trim 8, pump off",
        "vtrim3 trim3 0 {vdd}",
        "vtrim2 trim2 0 0",
        "vtrim1 trim1 0 0",
        "vtrim0 trim0 0 0",
        "vss_en ss_en 0 0",
        f"xsspd {tank[0]} {tank[1]} sample pulse trim3 trim2 trim1 trim0 ss_en ibias_sspd vtune_sspd vdd 0 sspd",
    ]


def oscillator_lines():
    return [
        "* oscillator, band 16, switched tail",
        "vband4 band4 0 {vdd}",
        "vband3 band3 0 0",
        "vband2 band2 0 0",
        "vband1 band1 0 0",
        "vband0 band0 0 0",
        "vtail_mode tail_mode 0 0",
        "xvco tank_p tank_n vtune_vco band4 band3 band2 band1 band0 tail_mode vamp ibias_vco vdd 0 vco",
    ]


def calibration_deck(env, settled, runs):
    """Detector and reference buffer at each (vtune, tank phase, data file) of runs."""
    lines = header(env, "vtune leakage, calibration") + [
        ".param vtune_v=0.6 tank_phase=0",
        *bias_lines({"sspd"}),
        *tank_lines(),
        *reference_lines(),
        "vtune vtune_sspd 0 {vtune_v}",
        *detector_lines(),
        *initial_lines(settled),
        *runs_control(runs, CALIBRATION_STOP, DETECTOR_PROBES),
    ]
    folder = run_ngspice(env, "calibration", lines)
    traces = {}
    for _, _, data in runs:
        trace = waveform.read_wrdata(folder / data, DETECTOR_PROBES)
        trace["held"] = trace["v(xsspd.hold_p)"] - trace["v(xsspd.hold_n)"]
        traces[data] = trace
    return traces


def swinging_deck(env, settled, runs, devices, name="swinging"):
    """Oscillator, detector and reference buffer with the tank driven at 6.0 GHz.

    runs is a list of (vtune, tank phase in degrees, data file). Returns the
    traces of the runs that reached their end, by vtune.
    """
    sources = [f"i(vsense_{block})" for block in SWINGING_BLOCKS] + PULL_PROBES
    operating = [name for block, instance in SWINGING_BLOCKS.items()
                 for name in leakage.operating_vectors(instance, devices[block])]
    probes = sources + DETECTOR_PROBES + operating
    lines = header(env, "vtune leakage, oscillator and detector") + [
        ".param vtune_v=0.6 tank_phase=0",
        *bias_lines({"vco", "sspd"}),
        *tank_lines(),
        *reference_lines(),
        "",
        "* held vtune, one sense source per block",
        "vtune vtune 0 {vtune_v}",
        *[f"vsense_{block} vtune vtune_{block} 0" for block in SWINGING_BLOCKS],
        "",
        *oscillator_lines(),
        "",
        "* the detector's tank current, for its pull on the tank",
        "vsense_tank_p tank_p tank_p_sspd 0",
        "vsense_tank_n tank_n tank_n_sspd 0",
        *detector_lines(("tank_p_sspd", "tank_n_sspd")),
        "",
        *initial_lines(settled),
        ".save " + " ".join(probes),
        *runs_control(runs, RUN_STOP, probes),
    ]
    folder = run_ngspice(env, name, lines)
    traces = {}
    for vtune, _, data in runs:
        trace = waveform.read_wrdata(folder / data, probes)
        if trace["time"][-1] < 0.99 * RUN_STOP:
            log(f"the run at vtune {vtune} V stopped at {trace['time'][-1] * 1e9:.3f} ns, see {name}.log")
            continue
        trace["held"] = trace["v(xsspd.hold_p)"] - trace["v(xsspd.hold_n)"]
        traces[vtune] = trace
    return traces


def swinging_runs(env, settled, phase, devices):
    """Run every vtune, nudging the tank phase for a run whose first step fails.

    The steering switches on vtune sit at almost zero drain voltage, where
    the device model swaps drain and source. A run whose operating point
    lands on that swap can fail on its first time step, and a tank phase a
    few tenths of a degree away, which moves the held voltage by a few mV,
    avoids it.
    """
    traces = swinging_deck(env, settled, [(vtune, phase, f"swinging{index}.data")
                                          for index, vtune in enumerate(VTUNES)], devices)
    for attempt in range(1, RETRIES + 1):
        missing = [vtune for vtune in VTUNES if vtune not in traces]
        if not missing:
            return traces
        nudged = phase + attempt * NUDGE_DEG
        log(f"running vtune {', '.join(map(str, missing))} V again at tank phase {nudged:.2f} deg")
        runs = [(vtune, nudged, f"retry{attempt}_{index}.data") for index, vtune in enumerate(missing)]
        traces.update(swinging_deck(env, settled, runs, devices, name=f"retry{attempt}"))
    missing = [vtune for vtune in VTUNES if vtune not in traces]
    if missing:
        sys.exit(f"leakage: the runs at vtune {', '.join(map(str, missing))} V failed {RETRIES + 1} times")
    return traces


def static_share(trace, block, devices):
    """Average static current into one block's vtune pin, checked at the operating point."""
    instance = SWINGING_BLOCKS[block]
    current = leakage.static_current(trace, instance, devices)
    sensed = trace[f"i(vsense_{block})"][0]
    if abs(current[0] - sensed) > max(CHECK_TOLERANCE, 0.01 * abs(sensed)):
        sys.exit(f"leakage: at the operating point the devices of {block} on vtune carry "
                 f"{current[0] * 1e12:.3f} pA but its sense source {sensed * 1e12:.3f} pA; "
                 "an element on vtune is not accounted for")
    return leakage.window_average(trace["time"], current, *WINDOW)


def static_deck(env):
    """Helper pump and filter with their pumps and preset off, at each vtune.

    Nothing in either block moves while the helper pump is off, and neither
    sees the tank or the clocks, so their operating point is their leakage.
    """
    data = "static.data"
    lines = [
        "vtune leakage, helper pump and filter",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "vsupply vdd 0 {vdd}",
        "xbias ibias_vco ibias_sspd ibias_fll ibias_cml vpreset vamp vdd 0 bias",
        "xvco_load ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=1u",
        "xsspd_load ibias_sspd ibias_sspd 0 0 sg13_lv_nmos w=2u l=1u",
        "xcml_load ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=1u",
        "vtune vtune 0 0.6",
        "vsense_fll vtune vtune_fll 0",
        "vsense_filter vtune vtune_filter 0",
        "",
        "* helper pump off",
        "vup up 0 0",
        "vdn dn 0 0",
        "vfll_en fll_en 0 0",
        "vdz_en dz_en 0 {vdd}",
        "vfll_clear fll_clear 0 0",
        "xfll up dn fll_en dz_en fll_clear ibias_fll vtune_fll fll_flag vdd 0 fll_pump",
        "xflag_load flag_load fll_flag vdd 0 sg13g2_inv_1",
        "",
        "* filter, preset open",
        "vpreset_en preset_en 0 0",
        "xfilter vtune_filter preset_en vpreset vdd 0 loop_filter",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vtune {VTUNES[0]} {VTUNES[-1] + 1e-6} {VTUNES[1] - VTUNES[0]}",
        f"wrdata {data} i(vsense_fll) i(vsense_filter)",
        "quit",
        ".endc",
        ".end",
    ]
    folder = run_ngspice(env, "static", lines)
    sweep = waveform.read_wrdata(folder / data, ["i(vsense_fll)", "i(vsense_filter)"])
    shares = {}
    for vtune in VTUNES:
        hit = np.flatnonzero(np.abs(sweep["time"] - vtune) < 1e-4)
        if hit.size != 1:
            sys.exit(f"leakage: the static sweep has no point at vtune {vtune} V")
        shares[vtune] = (float(sweep["i(vsense_fll)"][hit[0]]), float(sweep["i(vsense_filter)"][hit[0]]))
    return shares


def first_sample(trace, vdd):
    falls = waveform.crossings(trace["time"], trace["v(sample)"], vdd / 2, "falling")
    if falls.size < 1:
        sys.exit("leakage: no sampling edge in the calibration run")
    return float(falls[0])


def held_at(trace, time):
    return float(np.interp(time, trace["time"], trace["held"]))


def zero_phase(env, settled):
    """Tank phase in degrees that puts the held voltage at zero.

    The held voltage goes as H sin(phase + psi). Two runs a quarter turn
    apart give H cos(psi) and H sin(psi), and the zero on the rising slope,
    where the time error grows with the phase as in lock, is at -psi.
    """
    runs = [(0.6, phase, f"calibration{index}.data") for index, phase in enumerate(CALIBRATION_PHASES_DEG)]
    traces = calibration_deck(env, settled, runs)
    held = [held_at(traces[data], HELD_AT) for _, _, data in runs]
    for (_, phase, data), value in zip(runs, held):
        instant = first_sample(traces[data], env["vdd"])
        log(f"tank phase {phase:5.1f} deg: sampling at {instant * 1e9:.4f} ns, held {value * 1e3:+.1f} mV")

    # Solve h = X sin(a) + Y cos(a) for X = H cos(psi), Y = H sin(psi)
    angles = np.radians(CALIBRATION_PHASES_DEG)
    matrix = np.array([[math.sin(a), math.cos(a)] for a in angles])
    x, y = np.linalg.solve(matrix, np.array(held))
    if math.hypot(x, y) < 0.05:
        sys.exit("leakage: the held voltage hardly moves with the tank phase; the samplers do not track")
    return math.degrees(-math.atan2(y, x)) % 360


def main():
    env = environment()
    netlist = Path(env["netlist"]).read_text()
    devices = {block: leakage.devices_on_net(netlist, block, "vtune") for block in SWINGING_BLOCKS}
    for block, found in devices.items():
        log(f"{block}: {len(found)} devices on vtune")

    settled = settled_input(env)
    log(f"settled input bias of the reference buffer: {settled:.4f} V")
    phase = zero_phase(env, settled)
    log(f"tank phase for zero held voltage: {phase:.2f} deg")
    swinging = swinging_runs(env, settled, phase, devices)
    static = static_deck(env)

    # Estimate the samplers' pull from the run at mid vtune
    trace = swinging[0.6]
    pull = loads.pulling_spur_dbc(trace["time"], trace["v(tank_p)"] - trace["v(tank_n)"],
                                  (trace["i(vsense_tank_p)"] - trace["i(vsense_tank_n)"]) / 2,
                                  TANK_HZ, REFERENCE_HZ, TANK_CAPACITANCE, WINDOW[0])
    figures = [("sampler_pull_dbc", pull)]
    for vtune in VTUNES:
        trace = swinging[vtune]
        label = f"v{vtune:.2f}".replace(".", "p")
        fll, filter_ = static[vtune]
        shares = {
            "vco": static_share(trace, "vco", devices["vco"]),
            "sspd": static_share(trace, "sspd", devices["sspd"]),
            "fll_pump": fll,
            "loop_filter": filter_,
        }
        total = sum(shares.values())
        for block, current in shares.items():
            figures.append((f"{block}_pa_{label}", current * 1e12))

        # Show the detector holding near zero and its dump near vtune
        figures.append((f"held_mv_{label}", held_at(trace, WINDOW[0]) * 1e3))
        dump = leakage.window_average(trace["time"], trace["v(xsspd.dump)"], *WINDOW)
        figures.append((f"dump_offset_mv_{label}", (dump - vtune) * 1e3))
        figures.append(("vtune_leakage_pa", abs(total) * 1e12))
        log(f"vtune {vtune} V: total {total * 1e12:+.2f} pA")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
