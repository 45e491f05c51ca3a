#!/usr/bin/env python3
# Closed-loop transistor bench
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lorset import spur, timing, waveform  # noqa: E402

REFERENCE_PERIOD = 5e-9
RATIO = 30
TARGET_HZ = 6.0e9
OSCILLATOR_PERIOD = 1 / TARGET_HZ
INITIAL_ERROR = 20e-12
CYCLES = 40
MAX_STEP = "3p"

# Preset codes, as calibration would leave them. The band moves from the
# preset by whole steps if the first tuning run is above 6.0 GHz or more
# than a step below it.
PRESET_BAND = {"tt": 16, "ss": 16, "ff": 16}
BAND_STEP_HZ = 25e6
BAND_MOVES = 3
PRESET_TRIM = 8

# Open-loop runs that find the tuning point. The oscillator's amplitude loop
# settles over about 70 ns after the start, and the frequency moves with the
# amplitude by about 0.35 GHz/V, so every run first lets the oscillator
# settle with both pumps off and measures over the next two reference
# cycles. The closed-loop run repeats that settling before the hand-over.
# The start point and the first tuning gain (Hz per V of vtune) were
# measured at tt; every corner still converges on its own runs.
TUNING_START = (0.569, 0.883)
TUNING_GAIN = 208e6
SETTLE = 70e-9
TUNING_WINDOW = (SETTLE, SETTLE + 10e-9)
TUNING_STOP = TUNING_WINDOW[1] + 0.2e-9
DRIFT_WINDOW = (SETTLE - 10e-9, SETTLE)
TUNING_TOLERANCE_HZ = 50e3
JUMP_WINDOW = (1e-9, 3e-9)
JUMP_TOLERANCE = 0.5e-3
JUMP_START = 7.5e-3
KICK_WINDOW = (2e-9, 4e-9)
TUNING_ROUNDS = 6

# First reference edge; before it the source rests at its mean level, so the
# input coupling of the reference buffer starts at its own bias
FIRST_EDGE = 3.0e-9
HANDOVER_LEAD = 0.2e-9
EARLIEST_EDGE = 0.5e-9
REFERENCE_SWING = 0.8
REFERENCE_EDGE = 30e-12
LOGIC_EDGE = 50e-12

PROBES = ["v(xip.sample)", "v(div)", "v(xip.pfd_ref)", "vclk", "i(vdd)", "v(xip.vtune)", "v(xip.xvco.vctl)",
          "v(fll_flag)"]


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"loop: {missing.args[0]} is not set; run this bench through signoff")
        if self.name not in PRESET_BAND:
            sys.exit(f"loop: no preset band for corner {self.name}")
        self.band = PRESET_BAND[self.name]


def reference_source(delay, cycles):
    """PWL of a square reference from its mean level, first rising edge at FIRST_EDGE + delay."""
    high, low = REFERENCE_SWING / 2, -REFERENCE_SWING / 2
    start = FIRST_EDGE + delay
    points = [(0.0, 0.0), (start, 0.0), (start + REFERENCE_EDGE, high)]
    for cycle in range(cycles):
        rise = start + cycle * REFERENCE_PERIOD
        fall = rise + REFERENCE_PERIOD / 2
        if cycle:
            points += [(rise, low), (rise + REFERENCE_EDGE, high)]
        points += [(fall, high), (fall + REFERENCE_EDGE, low)]
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def step(at, before, after):
    """PWL of a logic line that changes once, with a 50 ps edge."""
    return f"pwl(0 {before:g} {at * 1e12:.3f}p {before:g} {(at + LOGIC_EDGE) * 1e12:.3f}p {after:g})"


def deck(corner, title, stop, vtune, vctl, delay, handover=None, jump=0.0):
    """The whole IP with its bench, from the preset state.

    With handover = (detector, guard) times, the logic turns the detector's
    pump on at the first and the helper pump's guard on at the second, and
    holds fll_clear until then. Without it both pumps stay off. As the tank
    starts, the varactors' channel charge lifts vtune by `jump`, so vtune
    starts that much below the filter capacitor and lands on it.
    """
    controls = {f"band{4 - index}": bit for index, bit in enumerate(bits(corner.band, 5))}
    controls |= {f"trim{3 - index}": bit for index, bit in enumerate(bits(PRESET_TRIM, 4))}
    controls |= {"tail_mode": 0, "dz_en": 1, "preset_en": 0}
    level = {0: "0", 1: f"{corner.vdd}"}
    sources = [f"v{name} {name} 0 {level[bit]}" for name, bit in controls.items()]
    if handover is None:
        sources += ["vss_en ss_en 0 0", "vfll_en fll_en 0 0", "vfll_clear fll_clear 0 0"]
    else:
        detector, guard = handover
        sources += [f"vss_en ss_en 0 {step(detector, 0, corner.vdd)}",
                    f"vfll_en fll_en 0 {step(guard, 0, corner.vdd)}",
                    f"vfll_clear fll_clear 0 {step(guard, corner.vdd, 0)}"]
    cycles = int((stop - FIRST_EDGE - delay) / REFERENCE_PERIOD) + 2
    lines = [
        f"Lorset loop, {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/bench/coil.sp",
        f".include {ROOT}/ip/lorset.sp",
        "",
        "* supply, coil and converter load",
        "vdd vdd 0 {vdd}",
        "xip ref clk_p clk_n tank_p tank_n band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0",
        "+ tail_mode fll_en dz_en ss_en preset_en fll_clear div clk_logic fll_flag vdd 0 lorset",
        "xcoil tank_p tank_n vdd 0 coil",
        "cclk clk_p clk_n 150f",
        "cdiv div 0 10f",
        "clogic clk_logic 0 10f",
        "cflag fll_flag 0 5f",
        "",
        "* reference through 50 ohm",
        f"vsource source 0 pwl({reference_source(delay, cycles)})",
        "rsource source ref 50",
        "",
        "* codes and hand-over from the logic",
        *sources,
        "",
        "* start the tank near its amplitude",
        "ikick tank_n tank_p pulse(0 12m 100p 10p 10p 50p 1)",
        "",
        "* preset filter and amplitude loop",
        f".ic v(xip.vtune)={vtune - jump:.6f} v(xip.xfilter.nz)={vtune:.6f} v(xip.xvco.vctl)={vctl:.6f}",
        "",
        "* The operating point converges only with a shunt on every node. 10 Gohm",
        "* draws about 58 pA each from vtune and the filter capacitor, which the",
        "* detector must replace, so lock sits about 2.7 ps early at tt.",
        ".options method=trap rshunt=1e10",
        f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP}",
        ".control",
        "run",
        "let vd = v(tank_p)-v(tank_n)",
        "let vclk = v(clk_p)-v(clk_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.txt vd {' '.join(PROBES)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, title, text):
    path = corner.folder / f"{title}.sp"
    path.write_text(text)
    say(f"running {title}")
    with open(corner.folder / f"{title}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)
    data = corner.folder / f"{title}.txt"
    if done.returncode or not data.is_file():
        sys.exit(f"loop: ngspice failed on {title}; see {path.with_suffix('.log')}")
    used = os.times()
    say(f"{title} done, ngspice CPU so far {used.children_user + used.children_system:.0f} s")
    return Record(data, corner.vdd)


class Record:
    """Edges of one run."""

    def __init__(self, path, vdd):
        self.trace = waveform.read_wrdata(path, ["vd", *PROBES])
        self.t = self.trace["time"]
        self.vdd = vdd
        self.tank_rising = waveform.crossings(self.t, self.trace["vd"], 0.0, "rising")
        self.div_rising = waveform.crossings(self.t, self.trace["v(div)"], vdd / 2, "rising")
        self.pfd_ref_rising = waveform.crossings(self.t, self.trace["v(xip.pfd_ref)"], vdd / 2, "rising")
        falls = waveform.crossings(self.t, self.trace["v(xip.sample)"], vdd / 2, "falling")
        self.sampling = falls[falls > FIRST_EDGE]

    def frequency(self, start, stop):
        inside = self.tank_rising[(self.tank_rising >= start) & (self.tank_rising <= stop)]
        if inside.size < 10:
            raise ValueError(f"only {inside.size} tank crossings between {start:.3e} and {stop:.3e} s")
        return (inside.size - 1) / (inside[-1] - inside[0])

    def mean(self, name, start, stop):
        inside = (self.t >= start) & (self.t <= stop)
        if inside.sum() < 10:
            raise ValueError(f"too few points of {name} between {start:.3e} and {stop:.3e} s")
        return float(np.trapezoid(self.trace[name][inside], self.t[inside]) / (self.t[inside][-1] - self.t[inside][0]))

    def slope(self, name, start, stop):
        inside = (self.t >= start) & (self.t <= stop)
        if inside.sum() < 10:
            raise ValueError(f"too few points of {name} between {start:.3e} and {stop:.3e} s")
        return float(np.polyfit(self.t[inside], self.trace[name][inside], 1)[0])

    def final(self, name):
        return float(self.trace[name][-1])


def detector_zero(corner, vtune):
    """Zero-charge phase of the detector at this vtune, from its own characterisation."""
    folder = corner.folder / "detector"
    folder.mkdir(exist_ok=True)
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    say("characterising the detector")
    command = [sys.executable, str(ROOT / "bench" / "sspd_char.py"), "--zero-only", "--vtune", f"{vtune:.4f}"]
    done = subprocess.run(command, env=environment,
                          capture_output=True, text=True)
    (folder / "char.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"loop: the detector characterisation failed; see {folder / 'char.log'}")
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    if "zero_charge_ps" not in figures:
        sys.exit("loop: the detector characterisation printed no zero_charge_ps")
    return float(figures["zero_charge_ps"]) * 1e-12


def tuning_point(corner, zero_charge):
    """vtune for 6.0 GHz in the preset band, with the oscillator settled.

    Each open-loop run lets the oscillator settle for SETTLE and measures
    the frequency over the next two reference cycles; secant steps in vtune
    drive it to 6.0 GHz. Each run also learns two start-up offsets and
    corrects the next run's initial conditions for them: how far the
    varactors' channel charge lifts vtune as the tank starts, and how far
    the amplitude loop's integrator (vctl) is kicked while the swing builds
    up, so that it starts near where it settles. The point counts only once
    vtune lands within 0.5 mV of the filter capacitor's voltage.
    """
    points = []
    jump, landed = JUMP_START, False
    vctl = TUNING_START[1]
    delay = 0.0

    def measure(vtune):
        nonlocal jump, landed, delay, vctl
        title = f"tune{len(points)}"
        used = (vtune, vctl, delay)
        record = simulate(corner, title, deck(corner, title, TUNING_STOP, vtune, vctl, delay, jump=jump))
        delay = reference_delay(record, delay, zero_charge)[0]
        miss = record.mean("v(xip.vtune)", *JUMP_WINDOW) - vtune
        jump += miss
        landed = abs(miss) < JUMP_TOLERANCE
        settled_vctl = record.mean("v(xip.xvco.vctl)", *TUNING_WINDOW)
        vctl += settled_vctl - record.mean("v(xip.xvco.vctl)", *KICK_WINDOW)
        error = record.frequency(*TUNING_WINDOW) - TARGET_HZ
        drift = record.frequency(*TUNING_WINDOW) - record.frequency(*DRIFT_WINDOW)
        say(f"vtune {vtune:.5f} V: {error / 1e6:+.4f} MHz, {drift / 1e6:+.4f} MHz over the last 10 ns, "
            f"vctl settled at {settled_vctl:.4f} V, vtune landed {miss * 1e3:+.2f} mV off")
        points.append((used, error, record))
        return error

    vtune = TUNING_START[0]
    gain = TUNING_GAIN
    error = measure(vtune)

    # Move to the highest band whose frequency at the start lies below 6.0 GHz.
    # Lock then needs vtune at or above the start, where Kvco holds up at ff.
    for move in range(BAND_MOVES):
        ratio = error / BAND_STEP_HZ
        steps = int(np.ceil(ratio)) if ratio > 0 else int(np.trunc(ratio))
        if not steps:
            break
        corner.band = int(np.clip(corner.band + steps, 0, 31))
        say(f"moving to band {corner.band}")
        error = measure(vtune)
    rounds = 0
    while not (landed and abs(error) < TUNING_TOLERANCE_HZ):
        rounds += 1
        if rounds > TUNING_ROUNDS:
            sys.exit("loop: the tuning point did not converge: " + "; ".join(
                f"{p[0][0]:.4f} V -> {p[1] / 1e6:+.3f} MHz" for p in points))
        change = -error / gain
        vtune += change
        if not 0.2 < vtune < 1.0:
            sys.exit(f"loop: 6.0 GHz needs vtune {vtune:.3f} V in band {corner.band}, out of range")
        new = measure(vtune)
        if abs(change) > 0.1e-3 and (new - error) / change > 0:
            gain = (new - error) / change
        error = new
    used, _, record = points[-1]
    return used[0], used[1], jump, record, used[2]


def reference_delay(record, used, target):
    """Reference delay that puts the first sampling instant after the settling at the target time error.

    `record` was run with the reference delayed by `used`. Moving the
    reference moves every sampling instant with it, and whole oscillator
    periods leave the time error as it is while they move pfd_ref against
    div, so the shift that brings div closest to pfd_ref is added. Up to the
    hand-over a later run repeats this one but for the reference, so its
    first error is the one planned here. The detector pump starts just
    before that sampling instant. The guard starts half a reference
    period after the second pfd_ref edge, once the PFD and the guard's own
    flip-flops have gone through a whole cycle from their arbitrary
    power-up states. Returns the delay, the div to pfd_ref skew and the two
    hand-over times.
    """
    first = record.sampling[record.sampling > SETTLE][0]
    error = timing.time_errors([first], record.tank_rising)[0]
    move = (target - error + OSCILLATOR_PERIOD / 2) % OSCILLATOR_PERIOD - OSCILLATOR_PERIOD / 2
    pfd_ref, second = record.pfd_ref_rising[record.pfd_ref_rising > first][:2]
    div = record.div_rising[np.argmin(np.abs(record.div_rising - pfd_ref))]
    skew = (div - pfd_ref - move + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2
    shift = round(skew / OSCILLATOR_PERIOD)
    move += shift * OSCILLATOR_PERIOD
    delay = (used + move + FIRST_EDGE - EARLIEST_EDGE) % REFERENCE_PERIOD - FIRST_EDGE + EARLIEST_EDGE
    move = delay - used
    handover = (first + move - HANDOVER_LEAD, second + move + REFERENCE_PERIOD / 2)
    return delay, skew - shift * OSCILLATOR_PERIOD, handover


def main():
    corner = Corner()
    say(f"corner {corner.name}, band {corner.band}, trim {PRESET_TRIM}, switched tail")
    zero_charge = detector_zero(corner, TUNING_START[0])
    say(f"detector zero-charge phase {zero_charge * 1e12:.2f} ps")
    vtune, vctl, jump, tuned, tuned_delay = tuning_point(corner, zero_charge)

    # Sampler pulling of the tank, open loop at the tuning point
    sampler_spur = spur.modulation_spur_dbc(tuned.tank_rising, TUNING_WINDOW, 1 / REFERENCE_PERIOD)

    # Closed loop from a 20 ps error
    delay, skew, handover = reference_delay(tuned, tuned_delay, zero_charge + INITIAL_ERROR)
    say(f"reference delay {delay * 1e12:.1f} ps, div to pfd_ref skew {skew * 1e12:.0f} ps")
    stop = handover[0] + HANDOVER_LEAD + CYCLES * REFERENCE_PERIOD + 0.8e-9
    record = simulate(corner, "closed", deck(corner, "closed", stop, vtune, vctl, delay, handover, jump))
    instants = record.sampling[record.sampling > handover[0]][: CYCLES + 1]
    if instants.size < CYCLES + 1:
        sys.exit(f"loop: only {instants.size} sampling edges in the closed-loop run")
    errors = timing.time_errors(instants, record.tank_rising)
    last = (instants[-1] - 10 * REFERENCE_PERIOD, instants[-1])
    div = record.div_rising[record.div_rising <= record.t[-1]]
    counts = timing.cycle_counts(div, record.tank_rising)

    # Per-cycle record for the plot
    with open(corner.folder / "time_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "instant_s", "time_error_s", "zero_charge_s"])
        for cycle, (instant, error) in enumerate(zip(instants, errors)):
            writer.writerow([cycle, f"{instant:.6e}", f"{error:.6e}", f"{zero_charge:.6e}"])
    for cycle, error in enumerate(errors):
        say(f"cycle {cycle:2d}  e = {error * 1e12:7.2f} ps")

    figures = {
        "lock_error_ps": timing.lock_error(errors, zero_charge) * 1e12,
        "count_errors": timing.count_errors(counts),
        "clock_errors": timing.clock_errors(div, record.t, record.trace["vclk"]),
        "power_mw": timing.average_power(record.t, record.trace["i(vdd)"], corner.vdd, *last) * 1e3,
        "initial_error_ps": (errors[0] - zero_charge) * 1e12,
        "zero_charge_ps": zero_charge * 1e12,
        "band": corner.band,
        "tuning_vtune_v": vtune,
        "amplitude_loop_v": vctl,
        "tank_peak_v": float(np.max(record.trace["vd"][record.t > last[0]])),
        "fll_flag_v": record.final("v(fll_flag)"),
        "sampler_spur_dbc": sampler_spur,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
