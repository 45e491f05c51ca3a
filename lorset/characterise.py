"""Block characterisation for the loop model."""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lorset import detector, timing, waveform

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "lorset.sp"
COIL = ROOT / "bench" / "coil.sp"

REFERENCE_HZ = 200e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 6.0e9
TANK_PERIOD = 1 / TARGET_HZ

# 1/50 of the tank period, the largest step for phase work
TANK_STEP = 3.33e-12
LOGIC_STEP = 20e-12
EDGE = 30e-12
LOGIC_EDGE = 50e-12


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner a command bench runs at, from signoff's environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature_c = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = {}

    def simulate(self, title, lines, say=print):
        """Run one deck in the corner's folder and return its log; any failure raises."""
        path = self.folder / f"{title}.sp"
        path.write_text("\n".join(lines) + "\n")
        say(f"running {title}")
        before = os.times()
        with open(self.folder / f"{title}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        after = os.times()
        used = after.children_user + after.children_system - before.children_user - before.children_system
        self.cpu_s[title] = used
        text = (self.folder / f"{title}.log").read_text(errors="replace")
        if done.returncode:
            raise SimulationError(f"ngspice exited with {done.returncode} on {title}; see {title}.log")
        for pattern in (r"(?im)^.*\berror\b.*$", r"(?m)^.*IC on non-existent node.*$", r"(?im)^.*timestep too small.*$"):
            found = re.search(pattern, text)
            if found:
                raise SimulationError(f"{title}: {found.group(0).strip()}")
        say(f"{title} done in {used:.0f} s of CPU")
        return text


# Top level


@dataclass
class Top:
    """Instances of ip/lorset.sp, so that a part of the IP can be simulated with the IP's own nets."""

    ports: list
    instances: dict = field(default_factory=dict)

    @classmethod
    def read(cls, path=TOP):
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:].strip()
            else:
                lines.append(line.strip())
        header = [line for line in lines if line.lower().startswith(".subckt lorset")]
        if len(header) != 1:
            raise ValueError(f"{path}: no single .subckt lorset")
        top = cls(ports=header[0].split()[2:])
        inside = False
        for line in lines:
            lowered = line.lower()
            if lowered.startswith(".subckt lorset"):
                inside = True
            elif lowered.startswith(".ends"):
                inside = False
            elif inside and lowered.startswith("x"):
                words = line.split()
                top.instances[words[0].lower()] = words
        if not top.instances:
            raise ValueError(f"{path}: the lorset subcircuit holds no instances")
        return top

    def part(self, *names, rename=None, suffix=""):
        """Instance lines of the named blocks, at the top level of a bench.

        rename maps nets to other names, and suffix is added to each
        instance's name, so that one block can be placed twice.
        """
        lines = []
        for name in names:
            if name not in self.instances:
                raise ValueError(f"ip/lorset.sp has no instance {name}")
            words = list(self.instances[name])
            body = [word for word in words[1:] if "=" not in word]
            nets, rest = body[:-1], words[len(body):]
            nets = [(rename or {}).get(net, net) for net in nets]
            lines.append(" ".join([words[0] + suffix, *nets, body[-1], *rest]))
        return lines

    def whole_name(self, node):
        """Name in a deck that holds the whole IP as xip of a node named as in a part deck."""
        node = node.lower()
        base = node.split(".", 1)[0]
        if "." not in node and node in self.ports:
            return node
        return f"xip.{node}" if base not in ("xcoil",) else node


# Raw files


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII) into (names, values[points, vectors])."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    content = path.read_bytes()
    names, count, points, binary, start = [], None, None, None, None
    position = 0
    while position < len(content):
        end = content.find(b"\n", position)
        if end < 0:
            break
        line = content[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            if count is None:
                raise ValueError(f"{path}: variables before their count")
            for _ in range(count):
                end = content.find(b"\n", position)
                words = content[position:end].decode().split()
                position = end + 1
                if len(words) < 3:
                    raise ValueError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            start = position
            break
    if start is None or count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: not an ngspice raw file")
    if binary:
        data = np.frombuffer(content, dtype="<f8", count=count * points, offset=start)
        if data.size != count * points:
            raise ValueError(f"{path}: {data.size} values for {points} points of {count} vectors")
        values = data.reshape(points, count)
    else:
        tokens = content[start:].decode().split()
        if len(tokens) != points * (count + 1):
            raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values hold NaN or infinity")
    return names, values


class Trace:
    """Vectors of a raw file by name."""

    def __init__(self, path):
        self.path = Path(path)
        self.names, self.values = read_raw(path)
        self.index = {name: column for column, name in enumerate(self.names)}
        self.t = self.values[:, 0]
        if np.any(np.diff(self.t) < 0):
            raise ValueError(f"{path}: time decreases")
        keep = np.concatenate(([True], np.diff(self.t) > 0))
        self.values = self.values[keep]
        self.t = self.values[:, 0]

    def __call__(self, name):
        key = name.lower()
        if key not in self.index:
            raise ValueError(f"{self.path}: no vector {name}")
        return self.values[:, self.index[key]]

    def at(self, when):
        """Every vector at one time, interpolated."""
        if not self.t[0] <= when <= self.t[-1]:
            raise ValueError(f"{self.path}: {when:.4e} s is outside the record")
        after = int(np.searchsorted(self.t, when))
        after = min(max(after, 1), self.t.size - 1)
        share = (when - self.t[after - 1]) / (self.t[after] - self.t[after - 1])
        row = self.values[after - 1] + share * (self.values[after] - self.values[after - 1])
        return dict(zip(self.names, row))

    def rising(self, name, level=0.0):
        return waveform.crossings(self.t, self(name), level, "rising")

    def falling(self, name, level=0.0):
        return waveform.crossings(self.t, self(name), level, "falling")


def state_lines(state, rename=lambda node: node, skip=()):
    """.ic lines that start a deck in a saved state, and the coil's branch voltages.

    Internal nodes of compact models (named with #) cannot take an initial
    condition, so they are left to the operating point, which solves them
    with every other node held.
    """
    pairs = []
    for name, value in state.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in skip or node.startswith("xcoil."):
            continue
        pairs.append(f"v({rename(node)})={value:.9g}")
    lines = [".ic " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return lines


def coil_start(state):
    """Coil parameters that restart the tank current where the saved state left it."""
    try:
        return {"vlp": state["v(tank_p)"] - state["v(xcoil.np)"], "vln": state["v(tank_n)"] - state["v(xcoil.nn)"]}
    except KeyError as missing:
        raise ValueError(f"the saved state has no {missing.args[0]}") from None


# Sources


def pwl(points, scale=1e12, unit="p"):
    return "pwl(" + " ".join(f"{t * scale:.4f}{unit} {value:.9g}" for t, value in points) + ")"


def steps(changes, start_value, edge=LOGIC_EDGE):
    """PWL points of a line that holds each value from its change time, with finite edges."""
    points = [(0.0, start_value)]
    level = start_value
    for when, value in changes:
        if value == level:
            continue
        points += [(when, level), (when + edge, value)]
        level = value
    return points


def code_sources(name, width, changes, vdd, start=0):
    """One source per bit of a code; bit width-1 is name{width-1}."""
    lines = []
    for bit in range(width):
        bit_changes = [(when, vdd * ((code >> bit) & 1)) for when, code in changes]
        lines.append(f"v{name}{bit} {name}{bit} 0 {pwl(steps(bit_changes, vdd * ((start >> bit) & 1)))}")
    return lines


def square_reference(first_rise, cycles, swing=0.8, edge=EDGE, shift=()):
    """PWL of a square reference about 0 V that rests at 0 V until its first rising edge.

    shift holds (cycle, seconds) pairs: from that cycle on, every edge is that much later.
    """
    high, low = swing / 2, -swing / 2
    points = [(0.0, 0.0), (first_rise, 0.0), (first_rise + edge, high)]
    delay = 0.0
    moves = dict(shift)
    for cycle in range(cycles):
        delay = moves.get(cycle, delay)
        rise = first_rise + cycle * PERIOD + delay
        fall = rise + PERIOD / 2
        if cycle:
            points += [(rise, low), (rise + edge, high)]
        points += [(fall, high), (fall + edge, low)]
    return points


# Fits


def fit_detector(errors, charges, amplitude, pulse_width, limit=None):
    """Fit q = -Gm tau limit tanh((A sin(2 pi f0 e) + v_os) / limit) to measured cycles.

    Returns (gm, offset, limit). With limit given, only gm and offset are fitted.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size < (2 if limit else 3):
        raise ValueError(f"need at least {2 if limit else 3} cycles of matching errors and charges")
    held = amplitude * np.sin(2 * math.pi * TARGET_HZ * errors)
    scale = float(np.max(np.abs(charges)))
    if scale <= 0:
        raise ValueError("the detector gave no charge in any cycle")

    # Start from a straight line in the held voltage
    slope, intercept = np.polyfit(held, charges, 1)
    if slope >= 0:
        raise ValueError("the charge rises with the time error; the detector's sign is wrong")
    gm0 = -slope / pulse_width
    offset0 = intercept / slope

    def model(values):
        gm, offset = values[0], values[1]
        bound = values[2] if limit is None else limit
        return -gm * pulse_width * bound * np.tanh((held + offset) / bound)

    start = [gm0, offset0] if limit else [gm0, offset0, amplitude]
    lower = [0.0, -amplitude, 0.02] if limit is None else [0.0, -amplitude]
    upper = [10 * gm0, amplitude, 10 * amplitude] if limit is None else [10 * gm0, amplitude]
    start = np.clip(start, np.array(lower) + 1e-12, np.array(upper) - 1e-12)
    result = least_squares(lambda values: (model(values) - charges) / scale, start, bounds=(lower, upper))
    if not result.success:
        raise ValueError(f"the detector fit did not converge: {result.message}")
    gm, offset = result.x[0], result.x[1]
    return float(gm), float(offset), float(limit if limit else result.x[2])


def fit_filter(frequencies, admittance):
    """Fit Y = jw C2 + jw C1 / (1 + jw R C1) to the admittance of the filter at vtune; return (R, C1, C2)."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.size < 3 or frequencies.size != admittance.size:
        raise ValueError("need the admittance at three or more frequencies")
    omega = 2 * math.pi * frequencies
    total = admittance[0].imag / omega[0]
    high = admittance[-1]
    c2_0 = high.imag / omega[-1]
    r0 = 1 / max(high.real, 1e-12)
    c1_0 = max(total - c2_0, total / 10)

    def residual(values):
        r, c1, c2 = np.exp(values)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log([r0, c1_0, max(c2_0, 1e-16)]))
    if not result.success or np.max(np.abs(residual(result.x))) > 0.02:
        raise ValueError("the admittance does not fit a series R-C1 with a shunt C2")
    r, c1, c2 = np.exp(result.x)
    return float(r), float(c1), float(c2)


def frequency_in(rising, start, stop):
    """Mean frequency from the rising crossings inside a window."""
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 6:
        raise ValueError(f"only {inside.size} crossings between {start:.4e} and {stop:.4e} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def mean_in(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"too few points between {start:.4e} and {stop:.4e} s")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settling_time(times, values):
    """Time constant of an exponential approach through (time, value) points to its last value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 3:
        raise ValueError("need three or more points to fit a settling time")
    final = values[-1]
    distance = np.abs(values[:-1] - final)
    usable = distance > 1e-9 * max(abs(final), 1)
    if np.count_nonzero(usable) < 2:
        return float((times[-1] - times[0]) / 10)
    slope = np.polyfit(times[:-1][usable], np.log(distance[usable]), 1)[0]
    if slope >= 0:
        raise ValueError("the values move away from their last value")
    return float(-1 / slope)


# Bench pieces


def supplies(corner):
    return [f"vdd vdd 0 {corner.vdd}", "vvss vss 0 0"]


def header(corner, title):
    return [f"Lorset characterisation, {title}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {COIL}"]


def bias_loads(*used):
    """Diode loads on the bias outputs that no block of a part deck takes."""
    lines = []
    for output in ("ibias_vco", "ibias_sspd", "ibias_fll", "ibias_cml"):
        if output not in used:
            lines.append(f"xload_{output} {output} {output} vss vss sg13_lv_nmos w=2u l=1u")
    return lines


def tank_loads(loads):
    """Lumped loads of the blocks that read the tank, per side."""
    capacitance, resistance = loads
    return [f"cload_p tank_p vss {capacitance:.6g}", f"cload_n tank_n vss {capacitance:.6g}",
            f"rload_p tank_p vdd {resistance:.6g}", f"rload_n tank_n vdd {resistance:.6g}"]


def control(options, tran, commands):
    return [f".options method=trap {options}".rstrip(), tran, ".control", "run", *commands, "quit", ".endc", ".end"]


@dataclass
class Setting:
    """One oscillator setting of a scan: held for wait, then measured over measure."""

    band: int
    vtune: float
    mode: int
    wait: float
    measure: float = 2e-9


def tank_load(corner, top, say=print):
    """Capacitance and resistance per side that the reading blocks put on the tank at 6.0 GHz."""
    lines = header(corner, "tank load") + supplies(corner) + top.part(
        "xbias", "xref", "xsspd", "xpre", "xdiv", "xcml", "xpfd", "xhalf") + bias_loads(
        "ibias_sspd", "ibias_cml") + [
        "xfll_load ibias_fll ibias_fll vss vss sg13_lv_nmos w=2u l=1u",
        f"vtp tank_p 0 dc {corner.vdd} ac 0.5",
        f"vtn tank_n 0 dc {corner.vdd} ac 0.5 180",
        "vref ref 0 0",
        "vtune vtune 0 0.6",
        "cclk clk_p clk_n 150f",
        "cdiv div 0 10f",
        "clogic clk_logic 0 10f",
        *[f"v{name} {name} 0 {value}" for name, value in (
            ("trim3", corner.vdd), ("trim2", 0), ("trim1", 0), ("trim0", 0), ("ss_en", 0))],
    ] + control("", ".ac lin 1 6e9 6e9", [
        "let yp = -i(vtp)/0.5",
        "print real(yp) imag(yp)",
    ])
    log = corner.simulate("tank_load", lines, say)
    real = re.search(r"real\(yp\)\s*=\s*([-+0-9.eE]+)", log)
    imaginary = re.search(r"imag\(yp\)\s*=\s*([-+0-9.eE]+)", log)
    if not (real and imaginary):
        raise SimulationError("tank_load printed no admittance")
    conductance, susceptance = float(real.group(1)), float(imaginary.group(1))
    if conductance <= 0 or susceptance <= 0:
        raise SimulationError(f"tank_load: the blocks load the tank with {conductance:.3e} + j{susceptance:.3e} S")
    return susceptance / (2 * math.pi * TARGET_HZ), 1 / conductance


def vco_deck(corner, top, title, settings, loads, state=None, save="all"):
    """Oscillator with its bias, coil and lumped loads, stepped through settings."""
    changes_band, changes_mode, vtune_points = [], [], [(0.0, settings[0].vtune)]
    now = 0.0
    for setting in settings:
        changes_band.append((now, setting.band))
        changes_mode.append((now, setting.mode))
        if setting.vtune != vtune_points[-1][1]:
            vtune_points += [(now, vtune_points[-1][1]), (now + 0.2e-9, setting.vtune)]
        now += setting.wait + setting.measure
    stop = now
    lines = header(corner, title) + supplies(corner) + top.part("xbias", "xvco") + bias_loads("ibias_vco") + [
        "xcoil tank_p tank_n vdd vss coil " + (
            " ".join(f"{key}={value:.9g}" for key, value in coil_start(state).items()) if state else ""),
        *tank_loads(loads),
        f"vtune_source vtune 0 {pwl(vtune_points)}",
        *code_sources("band", 5, changes_band, corner.vdd, start=settings[0].band),
        f"vtail_mode tail_mode 0 {pwl(steps([(t, corner.vdd * m) for t, m in changes_mode], corner.vdd * settings[0].mode))}",
    ]
    if state:
        lines += state_lines(state, skip=("vtune",) + tuple(f"band{bit}" for bit in range(5)) + ("tail_mode",))
    else:
        lines.append("ikick tank_n tank_p pulse(0 12m 100p 10p 10p 50p 1)")
    commands = ["set filetype=binary", f"write {title}.raw"] if save == "all" else [
        "set filetype=binary", f"write {title}.raw time v(tank_p) v(tank_n) i(vtune_source)"]
    lines += control("", f".tran {TANK_STEP * 1e12:.3f}p {stop * 1e9:.4f}n 0 {TANK_STEP * 1e12:.3f}p", commands)
    return lines, stop


def vco_scan(corner, top, title, settings, loads, state=None, save="all", say=print):
    """Run a scan; return the trace and one row a setting with its frequency, drift, amplitude and vtune current."""
    lines, stop = vco_deck(corner, top, title, settings, loads, state, save)
    corner.simulate(title, lines, say)
    trace = Trace(corner.folder / f"{title}.raw")
    differential = trace("v(tank_p)") - trace("v(tank_n)")
    rising = waveform.crossings(trace.t, differential, 0.0, "rising")
    rows = []
    now = 0.0
    for setting in settings:
        start = now + setting.wait
        stop_window = start + setting.measure
        middle = start + setting.measure / 2
        first, second = frequency_in(rising, start, middle), frequency_in(rising, middle, stop_window)
        inside = (trace.t >= start) & (trace.t <= stop_window)
        rows.append({
            "band": setting.band, "vtune": setting.vtune, "mode": setting.mode,
            "frequency": frequency_in(rising, start, stop_window), "drift": second - first,
            "amplitude": float(np.max(differential[inside]) - np.min(differential[inside])) / 2,
            "vtune_current": -mean_in(trace.t, trace("i(vtune_source)"), start, stop_window),
            "window": (start, stop_window),
        })
        now = stop_window
    return trace, rising, rows


# Detector


@dataclass
class DetectorPlan:
    """Trim segments of a detector run, (trim, settle cycles, measured cycles), and how the tank moves.

    With instants (the sampling instants of an earlier run with the same
    reference) and targets, the tank's phase is stepped so that each
    cycle samples at its target time error; otherwise the tank runs fast
    enough that the error walks by walk each cycle.
    """

    segments: list
    off_cycles: int = 0
    walk: float = 15e-12
    vtune: float = 0.6
    instants: list = None
    targets: list = None

    @property
    def cycles(self):
        return sum(settle + measured for _, settle, measured in self.segments) + self.off_cycles


FIRST_RISE = 1.0e-9


def _code_time(cycle):
    """A time well after cycle - 1's pulse and before cycle's sampling edge."""
    return FIRST_RISE + PERIOD / 2 + (cycle - 1) * PERIOD + 3.5e-9


def detector_deck(corner, top, title, plan, amplitude):
    """Reference buffer, detector and bias on a sinusoidal tank."""
    cycles = plan.cycles + 1
    stop = FIRST_RISE + PERIOD / 2 + cycles * PERIOD + 0.5e-9
    trims, cycle = [], 0
    for trim, settle, measured in plan.segments:
        trims.append((cycle, trim))
        cycle += settle + measured
    enables = [(_code_time(cycle), 0)] if plan.off_cycles else []

    # Tank phase: a walk, or a step before each sampling edge
    if plan.targets is None:
        omega = 2 * math.pi * (TARGET_HZ + plan.walk * TARGET_HZ / PERIOD)
        phase = "0"
    else:
        omega = 2 * math.pi * TARGET_HZ
        points, previous = [(0.0, 0.0)], 0.0
        for k, (instant, target) in enumerate(zip(plan.instants, plan.targets)):
            wanted = (-omega * (instant - target)) % (2 * math.pi)
            wanted = previous + (wanted - previous + math.pi) % (2 * math.pi) - math.pi
            change = instant - 2.0e-9
            points += [(change, previous), (change + 0.5e-9, wanted)]
            previous = wanted
        phase = "v(phase)"
    lines = header(corner, title) + supplies(corner) + top.part("xbias", "xref", "xsspd") + bias_loads(
        "ibias_sspd") + [
        f"vsource source 0 {pwl(square_reference(FIRST_RISE, cycles + 1))}",
        "rsource source ref 50",
        "cpfd_ref pfd_ref 0 12f",
        f"btp tank_p_source 0 v = {corner.vdd} + {amplitude / 2:.6g}*sin({omega:.9e}*time + {phase})",
        f"btn tank_n_source 0 v = {corner.vdd} - {amplitude / 2:.6g}*sin({omega:.9e}*time + {phase})",
        "rtp tank_p_source tank_p 25",
        "rtn tank_n_source tank_n 25",
        f"vtune_source vtune 0 {plan.vtune}",
        *code_sources("trim", 4, [(_code_time(c), code) for c, code in trims[1:]], corner.vdd, start=trims[0][1]),
        f"vss_en ss_en 0 {pwl(steps([(t, corner.vdd * e) for t, e in enables], corner.vdd))}",
    ]
    if plan.targets is not None:
        lines.append(f"vphase phase 0 {pwl(points)}")
    lines += control("", f".tran {TANK_STEP * 1e12:.3f}p {stop * 1e9:.4f}n 0 {TANK_STEP * 1e12:.3f}p", [
        "set filetype=binary",
        f"write {title}.raw time v(tank_p) v(tank_n) v(sample) v(pulse) v(pfd_ref) i(vtune_source)",
    ])
    return lines


@dataclass
class DetectorResult:
    """Measured detector cycles: per trim the errors and charges, and the clock timing."""

    instants: list
    amplitude: float
    pulse_start: float
    pulse_width: float
    pfd_ref_delay: float
    off_charge: float
    segments: dict


def detector_run(corner, top, title, plan, amplitude, say=print):
    corner.simulate(title, detector_deck(corner, top, title, plan, amplitude), say)
    trace = Trace(corner.folder / f"{title}.raw")
    half = corner.vdd / 2
    differential = trace("v(tank_p)") - trace("v(tank_n)")
    rising = waveform.crossings(trace.t, differential, 0.0, "rising")
    instants = trace.falling("v(sample)", half)
    instants = instants[instants > FIRST_RISE + PERIOD / 4]
    pulse_rise, pulse_fall = trace.rising("v(pulse)", half), trace.falling("v(pulse)", half)
    pfd_rise = trace.rising("v(pfd_ref)", half)

    if instants.size < plan.cycles + 1:
        raise SimulationError(f"{title}: {instants.size} sampling edges for {plan.cycles} cycles")
    instants = instants[:plan.cycles + 1]
    errors = timing.time_errors(instants[:-1], rising)
    charges = detector.charge_per_cycle(trace.t, trace("i(vtune_source)"), instants)

    # Sort cycles into segments
    segments, index = {}, 0
    for trim, settle, measured in plan.segments:
        chosen = slice(index + settle, index + settle + measured)
        index += settle + measured
        segments[trim] = (errors[chosen], charges[chosen])
        for error, charge in zip(*segments[trim]):
            say(f"trim {trim:2d}  e = {error * 1e12:7.2f} ps  q = {charge * 1e15:8.4f} fC")
    off = charges[index:index + plan.off_cycles]

    # Clock timing against the sampling instants
    starts, widths, delays = [], [], []
    for instant in instants[:-1]:
        rise = pulse_rise[pulse_rise > instant][0]
        starts.append(rise - instant)
        widths.append(pulse_fall[pulse_fall > rise][0] - rise)
        delays.append(pfd_rise[pfd_rise > instant][0] - instant)
    inside = (trace.t >= instants[0]) & (trace.t <= instants[-1])
    measured_amplitude = float(np.max(differential[inside]) - np.min(differential[inside])) / 2
    return DetectorResult(instants=list(instants), amplitude=measured_amplitude,
                          pulse_start=float(np.median(starts)), pulse_width=float(np.median(widths)),
                          pfd_ref_delay=float(np.median(delays)), off_charge=float(np.mean(off)) if off.size else 0.0,
                          segments=segments)


def zero_crossing(errors, charges):
    """Zero of the charge between the two cycles that bracket its falling crossing, and the slope there."""
    order = np.argsort(errors)
    errors, charges = np.asarray(errors)[order], np.asarray(charges)[order]
    for k in range(errors.size - 1):
        if charges[k] > 0 >= charges[k + 1]:
            share = charges[k] / (charges[k] - charges[k + 1])
            slope = (charges[k + 1] - charges[k]) / (errors[k + 1] - errors[k])
            return float(errors[k] + share * (errors[k + 1] - errors[k])), float(slope)
    raise ValueError("the charge never falls through zero over the cycles")


# Helper loop


@dataclass
class HelperResult:
    up_current: float
    down_current: float
    reset: float
    pump_delay: float
    dead_zone_late: float
    dead_zone_early: float
    flag_set: bool
    flag_cleared: bool
    cycles: list


HELPER_ACQUIRE = (1.0e-9, -1.0e-9, 0.25e-9, -0.25e-9)
HELPER_GUARD = tuple(round(0.28e-9 + 0.04e-9 * step, 14) for step in range(9))


def helper_run(corner, top, title, say=print):
    """PFD and helper pump from pfd_ref and div edges of set skews, in acquire and then guard."""
    settle = 2
    skews = [0.0] * settle + list(HELPER_ACQUIRE) + [0.0]
    guard_start = len(skews) - 1
    for skew in HELPER_GUARD:
        skews += [skew, -skew]
    clear_cycle = len(skews)
    skews += [0.0, 0.0]
    first = 2e-9
    cycles = len(skews)
    stop = first + cycles * PERIOD

    # Edges of pfd_ref (50% duty) and div (40% duty)
    reference, divided = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        rise = first + k * PERIOD
        reference += [(rise, 0.0), (rise + EDGE, corner.vdd), (rise + PERIOD / 2, corner.vdd),
                      (rise + PERIOD / 2 + EDGE, 0.0)]
        divided += [(rise + skew, 0.0), (rise + skew + EDGE, corner.vdd), (rise + skew + 0.4 * PERIOD, corner.vdd),
                    (rise + skew + 0.4 * PERIOD + EDGE, 0.0)]
    change = lambda k: first + k * PERIOD + 2.5e-9
    lines = header(corner, title) + supplies(corner) + top.part("xbias", "xpfd", "xfll") + bias_loads(
        "ibias_fll") + [
        f"vpfd_ref pfd_ref_source 0 {pwl(reference)}",
        "rpfd_ref pfd_ref_source pfd_ref 50",
        f"vdiv div_source 0 {pwl(divided)}",
        "rdiv div_source div 50",
        "cflag fll_flag 0 5f",
        "vtune_source vtune 0 0.6",
        f"vfll_en fll_en 0 {corner.vdd}",
        f"vdz_en dz_en 0 {pwl(steps([(change(guard_start - 1), corner.vdd)], 0.0))}",
        f"vfll_clear fll_clear 0 {pwl(steps([(change(guard_start - 1), 0.0), (change(clear_cycle - 1), corner.vdd)], corner.vdd))}",
        ".nodeset v(up)=0 v(dn)=0 v(fll_flag)=0",
    ] + control("", f".tran {LOGIC_STEP * 1e12:.1f}p {stop * 1e9:.4f}n 0 {LOGIC_STEP * 1e12:.1f}p", [
        "set filetype=binary",
        f"write {title}.raw time v(up) v(dn) v(fll_flag) i(vtune_source)",
    ])
    corner.simulate(title, lines, say)
    trace = Trace(corner.folder / f"{title}.raw")
    current = trace("i(vtune_source)")

    # Charge and flag in each cycle
    edges = [first + k * PERIOD - 1.5e-9 for k in range(cycles + 1)]
    edges[-1] = min(edges[-1], trace.t[-1])
    charges = detector.charge_per_cycle(trace.t, current, edges)
    flags = [trace.at(first + k * PERIOD + 3.4e-9)["v(fll_flag)"] > corner.vdd / 2 for k in range(cycles)]
    rows = list(zip(skews, charges, flags))
    for k, (skew, charge, flag) in enumerate(rows):
        say(f"helper cycle {k:2d}  skew {skew * 1e9:+.2f} ns  q = {charge * 1e15:8.2f} fC  flag {int(flag)}")

    # Pump currents and the reset overlap from the acquire cycles
    acquire = [(skews[k], charges[k]) for k in range(settle, settle + len(HELPER_ACQUIRE))]
    matrix = np.array([[max(skew, 0.0), -max(-skew, 0.0), 1.0] for skew, _ in acquire])
    solution, *_ = np.linalg.lstsq(matrix, np.array([charge for _, charge in acquire]), rcond=None)
    up, down, overlap = solution
    if up <= 0 or down <= 0:
        raise SimulationError(f"{title}: the pump gave {up:.3e} A up and {down:.3e} A down in acquire")

    # Delay from the leading PFD edge to the pump current
    delays = []
    for k in (settle, settle + 1):
        lead = first + k * PERIOD + min(skews[k], 0.0)
        inside = (trace.t > lead) & (np.abs(current) > 0.5 * min(up, down))
        if not inside.any():
            raise SimulationError(f"{title}: no pump current after the edge of cycle {k}")
        delays.append(trace.t[inside][0] - lead)

    # Dead zone edges from the guard cycles
    guard = [(skews[k], abs(charges[k]) > 0.2 * up * HELPER_GUARD[0]) for k in range(guard_start + 1, clear_cycle)]
    late = _threshold([(skew, pumped) for skew, pumped in guard if skew > 0])
    early = _threshold([(-skew, pumped) for skew, pumped in guard if skew < 0])
    flag_set = any(flags[guard_start + 1:clear_cycle])
    return HelperResult(up_current=float(up), down_current=float(down), reset=float(overlap / (up + down) * 2),
                        pump_delay=float(np.mean(delays)), dead_zone_late=late, dead_zone_early=early,
                        flag_set=flag_set, flag_cleared=not flags[-1], cycles=rows)


def _threshold(points):
    """Skew between the largest that the guard ignores and the smallest it pumps."""
    points = sorted(points)
    quiet = [skew for skew, pumped in points if not pumped]
    loud = [skew for skew, pumped in points if pumped]
    if not quiet or not loud:
        raise SimulationError(f"the guard pumped {len(loud)} of {len(points)} skews; its dead zone lies outside "
                              f"{points[0][0] * 1e9:.2f} to {points[-1][0] * 1e9:.2f} ns")
    if max(quiet) > min(loud):
        raise SimulationError("the guard pumps at a smaller skew than one it ignores")
    return float((max(quiet) + min(loud)) / 2)


# Divider


@dataclass
class DividerResult:
    delay: float
    high_periods: int
    counts: list
    rising: list
    tank_rising: list


def divider_run(corner, top, title, amplitude, frequency=TARGET_HZ, periods=4, blocks=("xpre", "xdiv"),
                phase=0.0, say=print):
    """Prescaler and divider15 on a sinusoidal tank; with "xcml" in blocks, the clock buffer too."""
    stop = periods * 30 / frequency + 1e-9
    omega = 2 * math.pi * frequency
    used = ["xbias", *blocks]
    lines = header(corner, title) + supplies(corner) + top.part(*used) + bias_loads(
        *(["ibias_cml"] if "xcml" in blocks else [])) + [
        f"btp tank_p_source 0 v = {corner.vdd} + {amplitude / 2:.6g}*sin({omega:.9e}*time + {phase:.9g})",
        f"btn tank_n_source 0 v = {corner.vdd} - {amplitude / 2:.6g}*sin({omega:.9e}*time + {phase:.9g})",
        "rtp tank_p_source tank_p 25",
        "rtn tank_n_source tank_n 25",
        "xdiv_load_pfd q_pfd q_pfd_n div q_pfd_n vdd vdd vss sg13g2_dfrbp_1",
        "xdiv_load_logic q_logic q_logic_n div q_logic_n vdd vdd vss sg13g2_dfrbp_1",
    ]
    if "xcml" in blocks:
        lines.append("cclk clk_p clk_n 150f")
    lines += control("", f".tran {TANK_STEP * 1e12:.3f}p {stop * 1e9:.4f}n 0 {TANK_STEP * 1e12:.3f}p", [
        "set filetype=binary", f"write {title}.raw"])
    corner.simulate(title, lines, say)
    trace = Trace(corner.folder / f"{title}.raw")
    tank = waveform.crossings(trace.t, trace("v(tank_p)") - trace("v(tank_n)"), 0.0, "rising")
    rising = trace.rising("v(div)", corner.vdd / 2)
    falling = trace.falling("v(div)", corner.vdd / 2)
    if rising.size < 3:
        raise SimulationError(f"{title}: div rose only {rising.size} times")
    counts = timing.cycle_counts(rising, tank)
    if np.any(counts != 30):
        raise SimulationError(f"{title}: div spans {counts.tolist()} tank periods, not 30")
    delays = [(edge - tank[tank <= edge][-1]) for edge in rising[1:]]
    highs = [round((falling[falling > edge][0] - edge) * frequency) for edge in rising[1:-1]]
    say(f"{title}: div {float(np.mean(delays)) * 1e12:.1f} ps after a tank crossing, high {highs[0]} periods")
    return DividerResult(delay=float(np.mean(delays)), high_periods=int(highs[0]), counts=counts.tolist(),
                         rising=rising.tolist(), tank_rising=tank.tolist())


# Leakage, preset switch and filter


@dataclass
class StaticResult:
    vtune: list
    leakage: dict
    preset_resistance: float
    preset_v: float
    filter: tuple


LEAKAGE_VTUNE = (0.36, 0.6, 0.84)
FILTER_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)


def static_run(corner, top, title, say=print):
    """Currents into vtune with the pumps off and the tank at rest, the preset switch, and the filter's R and C."""
    blocks = {"xsspd": "sspd", "xfll": "fll", "xfilter": "filter", "xvco": "vco"}
    lines = header(corner, title) + supplies(corner) + top.part("xbias") + bias_loads(
        "ibias_vco", "ibias_sspd", "ibias_fll") + [
        f"vtank_p tank_p 0 {corner.vdd}", f"vtank_n tank_n 0 {corner.vdd}",
        *[f"v{name} {name} 0 0" for name in ("ss_en", "fll_en", "dz_en", "preset_en", "tail_mode", "fll_clear",
                                              "sample", "pulse", "up", "dn")],
        *[f"vtrim{bit} trim{bit} 0 {corner.vdd if bit == 3 else 0}" for bit in range(4)],
        *[f"vband{bit} band{bit} 0 {corner.vdd if bit == 4 else 0}" for bit in range(5)],
        "vt vt 0 0.6",
    ]
    for instance, short in blocks.items():
        lines += top.part(instance, rename={"vtune": f"vtune_{short}"})
        lines.append(f"vsense_{short} vt vtune_{short} 0")

    # Preset switch on, 20 mV above its preset, and the filter alone for its impedance
    lines += top.part("xfilter", rename={"vtune": "vtune_preset", "preset_en": "vdd", "vpreset": "vpreset_fixed"},
                      suffix="_preset")
    lines += ["vpreset_fixed vpreset_fixed 0 0.6", "vpreset_sense preset_up vtune_preset 0",
              "vdelta preset_up 0 0.62"]
    lines += top.part("xfilter", rename={"vtune": "vtune_ac", "preset_en": "vss"}, suffix="_ac")
    lines += ["vac vtune_ac 0 dc 0.6 ac 1"]
    sweep = LEAKAGE_VTUNE
    step = sweep[1] - sweep[0]
    sensed = " ".join(f"i(vsense_{short})" for short in blocks.values())
    lines += control("", "", [
        f"dc vt {sweep[0]} {sweep[-1] + step / 2:.4f} {step:.4f}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {title}_dc.txt {sensed} i(vpreset_sense) v(vpreset)",
    ] + [command for frequency in FILTER_FREQUENCIES for command in (
        f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata {title}_ac_{frequency:g}.txt i(vac)")])
    corner.simulate(title, lines, say)

    # Leakage into vtune with the pumps off
    names = [f"i(vsense_{short})" for short in blocks.values()] + ["i(vpreset_sense)", "v(vpreset)"]
    table = waveform.read_wrdata(corner.folder / f"{title}_dc.txt", names)
    if table["time"].size != len(sweep):
        raise SimulationError(f"{title}: the vtune sweep gave {table['time'].size} points")
    leakage = {short: [-float(value) for value in table[f"i(vsense_{short})"]] for short in blocks.values()}

    # Preset switch resistance
    current = float(table["i(vpreset_sense)"][0])
    if current <= 0:
        raise SimulationError(f"{title}: the preset switch passed {current:.3e} A for 20 mV")
    resistance = 0.02 / current
    preset = float(table["v(vpreset)"][0])

    # Filter admittance
    admittance = []
    for frequency in FILTER_FREQUENCIES:
        rows = np.loadtxt(corner.folder / f"{title}_ac_{frequency:g}.txt", ndmin=2, skiprows=1)
        if rows.shape[1] < 3:
            raise SimulationError(f"{title}: no complex current at {frequency:g} Hz")
        admittance.append(-(rows[0, 1] + 1j * rows[0, 2]))
    fitted = fit_filter(FILTER_FREQUENCIES, admittance)
    say(f"{title}: filter R {fitted[0]:.4g} ohm, C1 {fitted[1]:.4g} F, C2 {fitted[2]:.4g} F, "
        f"preset {preset:.4f} V through {resistance:.4g} ohm")
    for short, values in leakage.items():
        say(f"{title}: into vtune from {short}: " + ", ".join(f"{value * 1e12:+.1f} pA" for value in values))
    return StaticResult(vtune=list(sweep), leakage=leakage, preset_resistance=resistance, preset_v=preset,
                        filter=fitted)
