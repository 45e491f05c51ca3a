"""Block characterisation for the loop model."""

import hashlib
import json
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
from lorset.leakage import subcircuits
from lorset.model import bisection

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "lorset.sp"
COIL = ROOT / "bench" / "coil.sp"

REFERENCE_HZ = 200e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 6.0e9
TANK_PERIOD = 1 / TARGET_HZ

# 1/50 of the tank period, the largest step for phase work
TANK_STEP = 3.33e-12
# The model bench's detector and divider runs take 1/20 of the tank period on their ideal tank. Against 1/25
# this moved the zero-charge phase by at most 0.19 ps, the slope by 0.6% and the divider delay by 0.4 ps.
MODEL_STEP = 8.33e-12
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
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None

        # Take supply and temperature from the header when a make target runs the bench
        text = Path(self.header).read_text() if Path(self.header).is_file() else ""
        vdd = environment.get("SIGNOFF_VDD") or _header_value(text, r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)")
        temperature = environment.get("SIGNOFF_TEMP") or _header_value(text, r"^\.temp\s+([-+0-9.eE]+)")
        if vdd is None or temperature is None:
            raise SimulationError(f"neither the environment nor {self.header} gives vdd and the temperature")
        self.vdd, self.temperature_c = float(vdd), float(temperature)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = {}

    def simulate(self, title, lines, say=print):
        """Run one deck in the corner's folder and return its log; any failure raises."""
        path = self.folder / f"{title}.sp"
        path.write_text("\n".join(lines) + "\n")
        say(f"running {title}")
        code, used = run_ngspice(self.folder, path.name, self.folder / f"{title}.log")
        self.cpu_s[title] = used
        text = (self.folder / f"{title}.log").read_text(errors="replace")
        if code:
            raise SimulationError(f"ngspice exited with {code} on {title}; see {title}.log")
        for pattern in (r"(?m)^.*KLU mode cannot create.*$", r"(?im)^.*\berror\b.*$", r"(?m)^.*IC on non-existent node.*$",
                        r"(?im)^.*timestep too small.*$"):
            found = re.search(pattern, text)
            if found:
                raise SimulationError(f"{title}: {found.group(0).strip()}")
        say(f"{title} done in {used:.0f} s of CPU")
        return text


def run_ngspice(folder, deck, log_path):
    """Run ngspice on a deck in folder and return its exit code and its own CPU seconds.

    The CPU time is the child's own, so that runs made side by side in
    threads of one bench do not count each other's time.
    """
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _header_value(text, pattern):
    found = re.search(pattern, text, re.M | re.I)
    return found.group(1) if found else None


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
            nets, rest = body[:-1], [word for word in words[1:] if "=" in word]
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
        available = (len(content) - start) // 8
        if available != count * points:
            raise ValueError(f"{path}: {available} values for {points} points of {count} vectors")
        values = np.frombuffer(content, dtype="<f8", count=count * points, offset=start).reshape(points, count)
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


# KLU finds no diagonal entry to hold a node that only the kit's three-terminal resistors reach, such as a tap
# of the bias ladder, and stops at its .ic. The operating point solves those nodes from their neighbours.
RESISTOR_ONLY = re.compile(r"xbias\.tap\d+")
SOLVER = "klu"


def resistor_only(state):
    """Nodes of a saved state that only resistors reach, which a KLU deck leaves to the operating point."""
    return tuple(name[2:-1] for name in state if name.startswith("v(") and RESISTOR_ONLY.fullmatch(name[2:-1]))


def coil_start(state):
    """Coil parameters that restart the tank current where the saved state left it."""
    try:
        return {"vlp": state["v(tank_p)"] - state["v(xcoil.np)"], "vln": state["v(tank_n)"] - state["v(xcoil.nn)"]}
    except KeyError as missing:
        raise ValueError(f"the saved state has no {missing.args[0]}") from None


def coil_line(state=None):
    """The bench coil, restarting the saved tank current when a state is given."""
    if not state:
        return "xcoil tank_p tank_n vdd vss coil"
    values = " ".join(f"{key}={value:.9g}" for key, value in coil_start(state).items())
    return f"xcoil tank_p tank_n vdd vss coil_restart {values}"


# Sources


def pwl(points, scale=1e12, unit="p"):
    return "pwl(" + " ".join(f"{t * scale:.4f}{unit} {value:.9g}" for t, value in points) + ")"


def steps(changes, start_value, edge=LOGIC_EDGE):
    """PWL points of a line that holds each value from its change time, with finite edges."""
    points = [(0.0, start_value)]
    level = start_value
    for when, value in changes:
        if value == level or when <= 0:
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
    total = abs(admittance[0].imag) / omega[0]
    high = admittance[-1]
    c2_0 = max(abs(high.imag) / omega[-1], 1e-16)
    r0 = 1 / max(abs(high.real), 1e-12)
    c1_0 = max(total - c2_0, total / 10, 1e-16)

    def residual(values):
        r, c1, c2 = np.exp(values)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log([r0, c1_0, c2_0]))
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


def settling_time(times, values, start=None, initial=None):
    """Time constant of a first-order step with the same 90% settling as the points.

    The step starts at start (the first time by default) and moves from
    initial (the first value by default) to the last value; the points must
    stay within 10% of the step from some time on, and the time constant is
    that time over ln 10.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 3 or times.size != values.size:
        raise ValueError("need three or more matching times and values")
    start = times[0] if start is None else float(start)
    step = values[-1] - (values[0] if initial is None else float(initial))
    if step == 0:
        raise ValueError("the values do not move, so they show no settling")
    outside = np.flatnonzero(np.abs(values - values[-1]) > 0.1 * abs(step))
    tail = values[-max(2, values.size // 4):]
    if outside.size == 0 or outside[-1] + 1 >= times.size - 1 or np.ptp(tail) > 0.05 * abs(step):
        raise ValueError("the values do not settle within 10% of their step before the last quarter")
    return float((times[outside[-1] + 1] - start) / math.log(10))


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


def control(options, tran, commands, method="trap"):
    return [f".options method={method} {options}".rstrip(), tran, ".control", "run", *commands, "quit", ".endc", ".end"]


@dataclass
class Setting:
    """One oscillator setting of a scan: held for wait, then measured over measure."""

    band: int
    vtune: float
    mode: int
    wait: float
    measure: float = 2.4e-9


def tank_load(corner, top, blocks=("xsspd", "xpre", "xcml"), title="tank_load", say=print):
    """Capacitance and resistance per side that the reading blocks put on the tank at 6.0 GHz.

    The samplers are held in track; the dummy samplers give the tank the
    same load while they hold.
    """
    used = [{"xsspd": "ibias_sspd", "xcml": "ibias_cml"}.get(block) for block in blocks]
    lines = header(corner, title) + supplies(corner) + top.part("xbias", *blocks) + bias_loads(*used) + [
        f"vtp tank_p 0 dc {corner.vdd} ac 0.5",
        f"vtn tank_n 0 dc {corner.vdd} ac 0.5 180",
        "vtune vtune 0 0.6",
        *(["cclk clk_p clk_n 150f"] if "xcml" in blocks else []),
        *(["cdiv2 div2 0 5f"] if "xpre" in blocks else []),
        f"vsample sample 0 {corner.vdd}",
        "vpulse pulse 0 0",
        *[f"v{name} {name} 0 {value}" for name, value in (
            ("trim3", corner.vdd), ("trim2", 0), ("trim1", 0), ("trim0", 0), ("ss_en", 0))],
    ] + control("", ".ac lin 1 6e9 6e9", [
        "let yp = -i(vtp)/0.5",
        "print real(yp) imag(yp)",
    ])
    log = corner.simulate(title, lines, say)
    real = re.search(r"real\(yp\)\s*=\s*([-+0-9.eE]+)", log)
    imaginary = re.search(r"imag\(yp\)\s*=\s*([-+0-9.eE]+)", log)
    if not (real and imaginary):
        raise SimulationError(f"{title} printed no admittance")
    conductance, susceptance = float(real.group(1)), float(imaginary.group(1))
    if conductance <= 0 or susceptance <= 0:
        raise SimulationError(f"{title}: the blocks load the tank with {conductance:.3e} + j{susceptance:.3e} S")
    return susceptance / (2 * math.pi * TARGET_HZ), 1 / conductance


def vco_deck(corner, top, title, settings, loads, state=None, save="all", step=TANK_STEP):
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
        coil_line(state),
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
    lines += control("", f".tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p", commands)
    return lines, stop


def vco_scan(corner, top, title, settings, loads, state=None, save="all", step=TANK_STEP, say=print):
    """Run a scan; return the trace, the tank's rising crossings and one row a setting.

    Each row holds the frequency over its window, its drift (second half
    less first half) and the tank's differential peak.
    """
    lines, stop = vco_deck(corner, top, title, settings, loads, state, save, step)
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


def detector_deck(corner, top, title, plan, amplitude, step=TANK_STEP, tail=PERIOD + 0.5e-9):
    """Reference buffer, detector and bias on a sinusoidal tank, run until tail after the last reference edge used."""
    cycles = plan.cycles + 1
    stop = FIRST_RISE + PERIOD / 2 + plan.cycles * PERIOD + tail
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
    lines += control("", f".tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p", [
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


def detector_run(corner, top, title, plan, amplitude, say=print, step=TANK_STEP, tail=PERIOD + 0.5e-9):
    corner.simulate(title, detector_deck(corner, top, title, plan, amplitude, step, tail), say)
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


HELPER_SETTLE = 2
HELPER_CLEAR = 1
HELPER_ACQUIRE = (1.0e-9, -1.0e-9, 0.25e-9, -0.25e-9)
# Guard skews from 0.32 to 0.56 ns hold the architecture's dead zone, 0.42 ns within 20%, and a point beyond
HELPER_GUARD = tuple(round(0.32e-9 + 0.08e-9 * step, 14) for step in range(4))


def helper_run(corner, top, title, say=print):
    """PFD and helper pump from pfd_ref and div edges of set skews, in acquire and then guard."""
    skews = helper_skews()
    first = 2e-9
    cycles = len(skews)
    guard_start = HELPER_SETTLE + len(HELPER_ACQUIRE)
    clear_cycle = cycles - HELPER_CLEAR

    # Run half a period on, so that the last cycle's pump current is whole
    stop = first + cycles * PERIOD + PERIOD / 2

    # Edges of pfd_ref (50% duty) and div (40% duty)
    reference, divided = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, skew in enumerate(skews):
        rise = first + k * PERIOD
        reference += [(rise, 0.0), (rise + EDGE, corner.vdd), (rise + PERIOD / 2, corner.vdd),
                      (rise + PERIOD / 2 + EDGE, 0.0)]
        divided += [(rise + skew, 0.0), (rise + skew + EDGE, corner.vdd), (rise + skew + 0.4 * PERIOD, corner.vdd),
                    (rise + skew + 0.4 * PERIOD + EDGE, 0.0)]
    change = lambda k: first + k * PERIOD + 2.5e-9

    # Switch to guard late in the zero-skew cycle after the acquire cycles. At ss the pump's pulses still flow
    # 2.5 ns after their edge, and a switch there cuts them and sets the flag.
    guard_switch = first + guard_start * PERIOD + 0.9 * PERIOD
    lines = header(corner, title) + supplies(corner) + top.part("xbias", "xpfd", "xfll") + bias_loads(
        "ibias_fll") + [
        f"vpfd_ref pfd_ref_source 0 {pwl(reference)}",
        "rpfd_ref pfd_ref_source pfd_ref 50",
        f"vdiv div_source 0 {pwl(divided)}",
        "rdiv div_source div 50",
        "cflag fll_flag 0 5f",
        "vtune_source vtune 0 0.6",
        f"vfll_en fll_en 0 {corner.vdd}",
        f"vdz_en dz_en 0 {pwl(steps([(guard_switch, corner.vdd)], 0.0))}",
        f"vfll_clear fll_clear 0 {pwl(steps([(guard_switch, 0.0), (change(clear_cycle - 1), corner.vdd)], corner.vdd))}",
        ".nodeset v(up)=0 v(dn)=0 v(fll_flag)=0",
    ] + control("", f".tran {LOGIC_STEP * 1e12:.1f}p {stop * 1e9:.4f}n 0 {LOGIC_STEP * 1e12:.1f}p", [
        "set filetype=binary",
        f"write {title}.raw time v(up) v(dn) v(fll_flag) i(vtune_source)",
    ], method="gear")
    corner.simulate(title, lines, say)
    return helper_fit(Trace(corner.folder / f"{title}.raw"), corner.vdd, first, title, say)


def helper_skews():
    """div's skew after pfd_ref in each cycle of the helper run: settle, acquire, guard, then cleared."""
    skews = [0.0] * HELPER_SETTLE + list(HELPER_ACQUIRE) + [0.0]
    for skew in HELPER_GUARD:
        skews += [skew, -skew]
    return skews + [0.0] * HELPER_CLEAR


def quiet_offset(t, current, starts, guard=50e-12, step=10e-12, share=0.01):
    """Offset from each cycle's start at which the pump current rests, the middle of its longest quiet stretch.

    A charge window must not split a pump pulse. The pump's delay runs
    from under 2 ns at ff to over 3 ns at ss, so a pulse can run past any
    fixed point of the period. An offset counts as quiet when the current
    stays below share of its peak within guard of it in every cycle.
    """
    peak = float(np.max(np.abs(current)))
    offsets = np.arange(-PERIOD / 2, PERIOD / 2, step)
    quiet = []
    for offset in offsets:
        level = 0.0
        for start in starts:
            inside = (t >= start + offset - guard) & (t <= start + offset + guard)
            if inside.any():
                level = max(level, float(np.max(np.abs(current[inside]))))
        quiet.append(level < share * peak)
    best, run = None, None
    for index, calm in enumerate(quiet + [False]):
        if calm and run is None:
            run = index
        elif not calm and run is not None:
            if best is None or index - run > best[1] - best[0]:
                best = (run, index)
            run = None
    if best is None:
        raise SimulationError(f"the pump current never rests at one point of every cycle (peak {peak * 1e6:.1f} uA)")
    return float(offsets[(best[0] + best[1] - 1) // 2])


def helper_fit(trace, vdd, first, title, say=print):
    """Pump currents, reset overlap, pump delay, dead zone and flag from a helper run's trace."""
    skews = helper_skews()
    cycles = len(skews)
    settle = HELPER_SETTLE
    guard_start = settle + len(HELPER_ACQUIRE)
    clear_cycle = cycles - HELPER_CLEAR
    current = trace("i(vtune_source)")

    # Charge and flag in each cycle, with windows that hold each pump pulse whole
    starts = [first + k * PERIOD for k in range(1, cycles)]
    offset = quiet_offset(trace.t, current, starts)
    say(f"helper charge windows start {offset * 1e9:+.2f} ns from each pfd_ref edge")
    edges = [max(first + k * PERIOD + offset, trace.t[0]) for k in range(cycles + 1)]
    edges[-1] = min(edges[-1], trace.t[-1])
    charges = detector.charge_per_cycle(trace.t, current, edges)
    flags = [trace.at(first + k * PERIOD + 3.4e-9)["v(fll_flag)"] > vdd / 2 for k in range(cycles)]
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
    # The leading input's own sign is sought, because at ss the previous
    # cycle's pulse still flows when a leading div edge arrives.
    delays = []
    for k in (settle, settle + 1):
        lead = first + k * PERIOD + min(skews[k], 0.0)
        sign = 1.0 if skews[k] > 0 else -1.0
        inside = (trace.t > lead) & (sign * current > 0.5 * min(up, down))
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
    """The divider's delay modulo a tank period and its high time; delay is NaN when it does not divide by 30."""

    delay: float
    high_periods: int
    counts: list
    rising: list
    tank_rising: list
    trace: object = None

    @property
    def working(self):
        return math.isfinite(self.delay)


def divider_run(corner, top, title, amplitude, frequency=TARGET_HZ, periods=5, blocks=("xpre", "xdiv"),
                phase=0.0, say=print, step=TANK_STEP):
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
    lines += control("", f".tran {step * 1e12:.3f}p {stop * 1e9:.4f}n 0 {step * 1e12:.3f}p", [
        "set filetype=binary", f"write {title}.raw"])
    corner.simulate(title, lines, say)
    trace = Trace(corner.folder / f"{title}.raw")
    tank = waveform.crossings(trace.t, trace("v(tank_p)") - trace("v(tank_n)"), 0.0, "rising")
    rising = trace.rising("v(div)", corner.vdd / 2)
    falling = trace.falling("v(div)", corner.vdd / 2)
    counts = timing.cycle_counts(rising, tank) if rising.size >= 2 else np.array([], dtype=int)

    # Judge the periods after the first, which starts from divider15's initial condition
    if rising.size < 4 or np.any(counts[1:] != 30):
        say(f"{title}: div rose {rising.size} times and spans {counts.tolist()} tank periods, not 30 each")
        return DividerResult(delay=math.nan, high_periods=0, counts=counts.tolist(), rising=rising.tolist(),
                             tank_rising=tank.tolist(), trace=trace)
    delays = [(edge - tank[tank <= edge][-1]) for edge in rising[1:]]
    highs = [round((falling[falling > edge][0] - edge) * frequency) for edge in rising[1:-1]]
    say(f"{title}: div {float(np.mean(delays)) * 1e12:.1f} ps after a tank crossing, high {highs[0]} periods")
    return DividerResult(delay=float(np.mean(delays)), high_periods=int(highs[0]), counts=counts.tolist(),
                         rising=rising.tolist(), tank_rising=tank.tolist(), trace=trace)


# Leakage, preset switch and filter


@dataclass
class StaticResult:
    vtune: list
    leakage: dict
    preset_resistance: float
    preset_v: float
    filter: tuple


LEAKAGE_VTUNE = (0.36, 0.6, 0.84)
# Steps of 60 mV let each point of the sweep converge from the one before, in half the time of 0.24 V steps
LEAKAGE_STEP = 0.06
FILTER_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)


def static_run(corner, top, title, say=print, clear_flops=False):
    """Currents into vtune with the pumps off and the tank at rest, the preset switch, and the filter's R and C.

    With clear_flops, fll_pump's flag and guard sampler start the operating
    point cleared, as in the helper run.
    """
    blocks = {"xsspd": "sspd", "xfll": "fll", "xfilter": "filter", "xvco": "vco"}
    lines = header(corner, title) + supplies(corner) + top.part("xbias") + bias_loads(
        "ibias_vco", "ibias_sspd", "ibias_fll") + [
        f"vtank_p tank_p 0 {corner.vdd}", f"vtank_n tank_n 0 {corner.vdd}",
        *[f"v{name} {name} 0 0" for name in ("ss_en", "fll_en", "dz_en", "preset_en", "tail_mode", "fll_clear",
                                              "sample", "pulse", "up", "dn")],
        *[f"vtrim{bit} trim{bit} 0 {corner.vdd if bit == 3 else 0}" for bit in range(4)],
        *[f"vband{bit} band{bit} 0 {corner.vdd if bit == 4 else 0}" for bit in range(5)],
        "vt vt 0 0.6",
        # Each point of the sweep starts from the last one. With the default 50
        # iterations a point can fail and fall back on stepping from scratch,
        # which at ss does not converge; 400 lets Newton walk on from the last.
        ".options itl2=400",
    ]
    for instance, short in blocks.items():
        lines += top.part(instance, rename={"vtune": f"vtune_{short}"})
        lines.append(f"vsense_{short} vt vtune_{short} 0")

    # Clear the pump's flag and guard sampler, which otherwise rest between their states until gmin or source stepping
    # settles them.
    # ngspice's source stepping leaves gmin on every node, which adds up to 7 pA into vtune at the later points.
    if clear_flops:
        lines.append(f".nodeset v(fll_flag)=0 v(xfll.guard_n)={corner.vdd}")

    # Preset switch on, 20 mV above its preset
    lines += top.part("xfilter", rename={"vtune": "vtune_preset", "preset_en": "vdd", "vpreset": "vpreset_fixed"},
                      suffix="_preset")
    lines += ["vpreset_fixed vpreset_fixed 0 0.6", "vpreset_sense preset_up vtune_preset 0",
              "vdelta preset_up 0 0.62"]
    low, high = LEAKAGE_VTUNE[0], LEAKAGE_VTUNE[-1]
    sensed = " ".join(f"i(vsense_{short})" for short in blocks.values())
    lines += control("", "", [
        f"dc vt {low} {high + LEAKAGE_STEP / 2:.4f} {LEAKAGE_STEP:.4f}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {title}_dc.txt {sensed} i(vpreset_sense) v(vpreset)",
    ])
    log = corner.simulate(title, lines, say)
    if re.search(r"(?i)source stepping failed", log):
        raise SimulationError(f"{title}: the DC sweep did not converge (gmin and source stepping failed)")

    # Leakage into vtune with the pumps off
    names = [f"i(vsense_{short})" for short in blocks.values()] + ["i(vpreset_sense)", "v(vpreset)"]
    table = waveform.read_wrdata(corner.folder / f"{title}_dc.txt", names)
    swept = table["time"]
    rows = [int(np.argmin(np.abs(swept - vtune))) for vtune in LEAKAGE_VTUNE]
    if swept.size != round((high - low) / LEAKAGE_STEP) + 1 or np.max(np.abs(swept[rows] - LEAKAGE_VTUNE)) > 1e-6:
        raise SimulationError(f"{title}: the vtune sweep gave {swept.size} points from {swept[0]:.3f} V")
    leakage = {short: [-float(table[f"i(vsense_{short})"][row]) for row in rows] for short in blocks.values()}

    # Preset switch resistance
    current = float(table["i(vpreset_sense)"][0])
    if current <= 0:
        raise SimulationError(f"{title}: the preset switch passed {current:.3e} A for 20 mV")
    resistance = 0.02 / current
    preset = float(table["v(vpreset)"][0])

    # Filter admittance, from the filter alone with its switch off
    filter_title = f"{title}_filter"
    lines = header(corner, filter_title) + supplies(corner) + top.part(
        "xfilter", rename={"vtune": "vtune_ac", "preset_en": "vss"}, suffix="_ac") + [
        f"vpreset vpreset 0 {preset:.6f}", "vac vtune_ac 0 dc 0.6 ac 1"]
    lines += control("", "", ["set wr_singlescale", "set wr_vecnames"] + [
        command for frequency in FILTER_FREQUENCIES for command in (
            f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata {title}_ac_{frequency:g}.txt i(vac)")])
    corner.simulate(filter_title, lines, say)
    admittance = []
    for frequency in FILTER_FREQUENCIES:
        found = np.loadtxt(corner.folder / f"{title}_ac_{frequency:g}.txt", ndmin=2, skiprows=1)
        if found.shape[1] < 3:
            raise SimulationError(f"{title}: no complex current at {frequency:g} Hz")
        admittance.append(-(found[0, 1] + 1j * found[0, 2]))
    fitted = fit_filter(FILTER_FREQUENCIES, admittance)
    say(f"{title}: filter R {fitted[0]:.4g} ohm, C1 {fitted[1]:.4g} F, C2 {fitted[2]:.4g} F, "
        f"preset {preset:.4f} V through {resistance:.4g} ohm")
    for short, values in leakage.items():
        say(f"{title}: into vtune from {short}: " + ", ".join(f"{value * 1e12:+.1f} pA" for value in values))
    return StaticResult(vtune=list(LEAKAGE_VTUNE), leakage=leakage, preset_resistance=resistance, preset_v=preset,
                        filter=fitted)


# Oscillator tables

SETTLE_TIME = 40e-9
MODE_SETTLE_TIME = 50e-9
LOCK_SETTLE_TIME = 60e-9
EXTENSION_TIME = 12e-9
EXTENSIONS = 3
SETTLED_DRIFT = 0.2e6
TABLE_VTUNE = (0.2, 0.3, 0.36, 0.48, 0.6, 0.72, 0.84, 0.9, 1.0)
MODE_VTUNE = (0.36, 0.6, 0.84)
BAND = 16
BAND_SPAN = 2


def settle(corner, top, title, band, vtune, mode, loads, duration, state=None, extensions=EXTENSIONS, say=print):
    """Let the oscillator's amplitude loop settle; return the state at its last rising crossing and the frequency track.

    While the frequency still moves by more than SETTLED_DRIFT over the
    last 5 ns, the run goes on from its own state for EXTENSION_TIME, at
    most `extensions` times. The track's times count from the start of the
    first run. The run uses the tank step of the later runs, because a
    change of step moves the trapezoidal tank's frequency and sets off the
    amplitude loop again.
    """
    track, offset, length, name = [], 0.0, duration, title
    for extension in range(extensions + 1):
        trace, rising, _ = vco_scan(corner, top, name, [Setting(band, vtune, mode, length - 2e-9)], loads,
                                    state=state, say=say)
        times = np.arange(2e-9, length - 4e-9, 5e-9)
        track += [(offset + when, frequency_in(rising, when, when + 4e-9)) for when in times]
        drift = track[-1][1] - track[-2][1]
        state, offset = trace.at(rising[-1]), offset + rising[-1]
        say(f"{name}: frequency {track[-1][1] / 1e9:.5f} GHz, {drift / 1e6:+.3f} MHz over its last 5 ns")
        if abs(drift) <= SETTLED_DRIFT:
            break
        if extension == extensions:
            say(f"{title} still moves after {extensions} extensions; its state is taken as it stands")
            break
        length, name = EXTENSION_TIME, f"{title}_{extension + 1}"
    return state, track


# Varactor bias and bank nodes, which a restart at another vtune or band leaves to the operating point
VARACTOR_BIAS = ("xvco.bd", "xvco.btail", "xvco.vg", "xvco.vgn", "xvco.vgp", "xvco.vvar", "xvco.xcvar.1",
                 "xvco.xcvn.1", "xvco.xcvp.1", "xvco.xrgn.dt", "xvco.xrgp.dt")
BANK_PREFIXES = tuple(f"xvco.xb{bit}." for bit in range(5))
POINT_WAIT = 3.0e-9
POINT_MEASURE = 1.8e-9
# The loop bench's lock point keeps the longer window that its settling and whole-IP runs were aimed with
LOCK_MEASURE = 2.4e-9
# Drift between the first and last 1.2 ns of a point's window, the shortest span that holds six crossings
DRIFT_SPAN = 1.2e-9


def vco_points(corner, top, title, state, points, loads, say=print, last_length=None, measure=POINT_MEASURE):
    """Frequency and amplitude of the oscillator at each (band, vtune, mode), each restarted from one state.

    The varactor hangs on a buffer and an AC coupling of about 13 ns, so a
    vtune step inside one run takes over 10 ns to settle. Each point
    instead restarts the saved tank, taken at a zero crossing, with the new
    codes and vtune, and the operating point solves the varactor's bias and
    the bank's nodes for them while every other node is held. The amplitude
    loop starts where the saved state left it. The last point runs for
    last_length and saves every node when that is given.
    """
    band, vtune, mode = points[0]
    vdd = corner.vdd
    lines = header(corner, title) + supplies(corner) + top.part("xbias", "xvco") + bias_loads("ibias_vco") + [
        coil_line(state),
        *tank_loads(loads),
        f"vtune_source vtune 0 {vtune}",
        *[f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(5)],
        f"vtail_mode tail_mode 0 {vdd * mode}",
    ]
    bank = tuple(name[2:-1] for name in state if name[2:-1].startswith(BANK_PREFIXES))
    lines += state_lines(state, skip=("vtune", "tail_mode") + tuple(f"band{bit}" for bit in range(5)) + VARACTOR_BIAS
                         + bank)
    commands = ["set filetype=binary"]
    for k, (band, vtune, mode) in enumerate(points):
        length = POINT_WAIT + measure
        saved = "time v(tank_p) v(tank_n)"
        if last_length is not None and k == len(points) - 1:
            length, saved = last_length, ""
        commands += [f"alter vtune_source dc = {vtune}",
                     *[f"alter vband{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in range(5)],
                     f"alter vtail_mode dc = {vdd * mode}",
                     f"tran {TANK_STEP * 1e12:.3f}p {length * 1e9:.4f}n 0 {TANK_STEP * 1e12:.3f}p",
                     f"write {title}_{k}.raw {saved}".rstrip()]
    lines += [".options method=trap", ".control", *commands, "quit", ".endc", ".end"]
    corner.simulate(title, lines, say)
    rows, trace = [], None
    for k, (band, vtune, mode) in enumerate(points):
        trace = Trace(corner.folder / f"{title}_{k}.raw")
        differential = trace("v(tank_p)") - trace("v(tank_n)")
        rising = waveform.crossings(trace.t, differential, 0.0, "rising")
        start, stop = POINT_WAIT, POINT_WAIT + measure
        inside = (trace.t >= start) & (trace.t <= stop)
        drift = frequency_in(rising, stop - DRIFT_SPAN, stop) - frequency_in(rising, start, start + DRIFT_SPAN)
        rows.append({"band": band, "vtune": vtune, "mode": mode, "frequency": frequency_in(rising, start, stop),
                     "drift": drift,
                     "amplitude": float(np.max(differential[inside]) - np.min(differential[inside])) / 2,
                     "window": (start, stop)})
    return rows, trace


@dataclass
class OscillatorResult:
    vtune: list
    switched: list
    constant: list
    band_reference: int
    band_inverse_square: float
    amplitude: list
    settling: float
    rows: list
    state: dict


# Settled oscillator states from earlier runs of the model bench, by corner
START_TABLE = ROOT / "bench" / "model_start.json"
START_BLOCKS = ("vco", "bias")


def oscillator_key(corner, loads):
    """Fingerprint of what the settled oscillator depends on: its cells, the corner's models, the coil and the loads."""
    circuits = {name.lower(): body for name, body in subcircuits(Path(corner.netlist).read_text()).items()}
    wanted, found = list(START_BLOCKS), set()
    while wanted:
        name = wanted.pop()
        if name in found or name not in circuits:
            continue
        found.add(name)
        for element in circuits[name][1]:
            words = [word for word in element if "=" not in word]
            if len(words) > 1 and words[0].lower().startswith("x"):
                wanted.append(words[-1].lower())
    digest = hashlib.sha256()
    for name in sorted(found):
        ports, elements = circuits[name]
        digest.update("\n".join(" ".join(words) for words in [[name, *ports], *elements]).encode() + b"\n")

    # Library paths differ between machines, so only file names and sections count
    for line in Path(corner.header).read_text().splitlines():
        digest.update(re.sub(r"\S*/", "", line).encode())
    digest.update(COIL.read_text().encode())
    digest.update(f"{BAND} {TANK_STEP:.4e} {loads[0]:.4e} {loads[1]:.4e}".encode())
    return digest.hexdigest()[:16]


def stored_start(corner, loads, say=print):
    """The settled switched tail that an earlier run left at this corner, or None when its key differs."""
    key = oscillator_key(corner, loads)
    table = json.loads(START_TABLE.read_text()) if START_TABLE.is_file() else {}
    entry = table.get(corner.name, {})
    if entry.get("key") != key:
        say(f"no stored oscillator state for {corner.name} with key {key}, so vco_settle starts from rest")
        return None
    say(f"the oscillator starts from the stored settled state of {corner.name} (key {key})")
    return entry["state"]


def keep_start(corner, loads, state):
    """Write the settled state to the run folder, in the form that START_TABLE holds."""
    kept = {name: value for name, value in state.items() if name.startswith("v(") and "#" not in name}
    entry = {corner.name: {"key": oscillator_key(corner, loads), "state": kept}}
    (corner.folder / "vco_start.json").write_text(json.dumps(entry, indent=1) + "\n")


def switched_table(corner, top, loads, grid, measure=POINT_MEASURE, stored=False, say=print):
    """Settle the switched tail in band 16 and measure its tuning over grid and the bands either side at 0.6 V.

    Returns the settled state, the rows of every point, the band-16
    frequencies over grid and the step of 1/f^2 per band. With stored
    set, START_TABLE's state is the settled tail when its key matches.
    """
    state = stored_start(corner, loads, say) if stored else None
    if state is None:
        state, _ = settle(corner, top, "vco_settle", BAND, 0.6, 0, loads, SETTLE_TIME, say=say)
    if stored:
        keep_start(corner, loads, state)
    points = [(BAND, vtune, 0) for vtune in grid] + [(BAND - BAND_SPAN, 0.6, 0), (BAND + BAND_SPAN, 0.6, 0)]
    rows, _ = vco_points(corner, top, "vco_table", state, points, loads, say=say, measure=measure)
    table = [row["frequency"] for row in rows[:len(grid)]]
    low, high = rows[-2]["frequency"], rows[-1]["frequency"]
    inverse_square = (1 / high ** 2 - 1 / low ** 2) / (2 * BAND_SPAN)
    return state, rows, table, inverse_square


def oscillator_tables(corner, top, loads, say=print, on_switched=None):
    """Tuning table of band 16 in both tail modes, the band step and the amplitude.

    on_switched, if given, is called with the vtune grid and the switched
    tail's frequencies as soon as they are measured.
    """
    state, rows, table, inverse_square = switched_table(corner, top, loads, TABLE_VTUNE, stored=True, say=say)
    if on_switched is not None:
        on_switched(list(TABLE_VTUNE), list(table))
    low, high = rows[-2]["frequency"], rows[-1]["frequency"]
    for row in rows:
        say(f"band {row['band']:2d}, vtune {row['vtune']:.2f} V, switched: {row['frequency'] / 1e9:.5f} GHz, "
            f"{row['drift'] / 1e6:+.3f} MHz across its window, {row['amplitude']:.3f} V peak")

    # Constant tail from the switched state
    constant_state, track = settle(corner, top, "vco_mode", BAND, 0.6, 1, loads, MODE_SETTLE_TIME, state=state,
                                   say=say)
    # The tail switches within the first window, so the step is taken from the switched tail's frequency
    settling = settling_time([when for when, _ in track], [value for _, value in track], start=0.0,
                             initial=table[TABLE_VTUNE.index(0.6)])
    constant_rows, _ = vco_points(corner, top, "vco_constant", constant_state,
                                  [(BAND, vtune, 1) for vtune in MODE_VTUNE], loads, say=say)
    shift = {}
    for row in constant_rows:
        shift[row["vtune"]] = row["frequency"] - float(np.interp(row["vtune"], TABLE_VTUNE, table))
        say(f"band {row['band']:2d}, vtune {row['vtune']:.2f} V, constant: {row['frequency'] / 1e9:.5f} GHz, "
            f"{row['amplitude']:.3f} V peak")
    shifts = [float(shift[vtune]) for vtune in MODE_VTUNE]
    constant = [value + float(np.interp(vtune, MODE_VTUNE, shifts)) for vtune, value in zip(TABLE_VTUNE, table)]
    amplitude = [rows[TABLE_VTUNE.index(0.6)]["amplitude"], constant_rows[MODE_VTUNE.index(0.6)]["amplitude"]]
    say(f"oscillator: band step {(low - high) / (2 * BAND_SPAN) / 1e6:.2f} MHz at 0.6 V, "
        f"constant tail {shifts[1] / 1e6:+.2f} MHz from switched, amplitude loop settles in {settling * 1e9:.0f} ns")
    return OscillatorResult(vtune=list(TABLE_VTUNE), switched=table, constant=constant, band_reference=BAND,
                            band_inverse_square=inverse_square, amplitude=amplitude, settling=settling,
                            rows=rows + constant_rows, state=state)


# The model's parameters at one corner

CAP_SCALE = {"wcs": 1.1, "bcs": 0.9}
DETECTOR_TRIMS = (0, 15)
DETECTOR_MID = 8
TRIM_STEP_ERROR = 5e-12
# The last sampling edge that a detector run needs comes 0.12 to 0.23 ns after its reference edge at ff to ss
DETECTOR_TAIL = 1.0e-9


def detector_tables(corner, top, amplitude, vtune=0.6, trims=DETECTOR_TRIMS, step=MODEL_STEP, say=print):
    """Detector gain and zero-charge phase over trim, and its clock timing.

    A first run walks the tank through a whole period at mid trim. A second
    run, with the same reference, steps the tank's phase so that each other
    trim is sampled just either side of the mid trim's zero.
    """
    walk = detector_run(corner, top, "detector", DetectorPlan([(DETECTOR_MID, 1, 12)], vtune=vtune), amplitude,
                        say=say, step=step, tail=DETECTOR_TAIL)
    zero, slope = zero_crossing(*walk.segments[DETECTOR_MID])
    _, _, limit = fit_detector(*walk.segments[DETECTOR_MID], walk.amplitude, walk.pulse_width)
    zeros, slopes = {DETECTOR_MID: zero}, {DETECTOR_MID: slope}
    if trims:
        segments = [(trim, 1, 2) for trim in trims]
        targets = []
        for _ in trims:
            targets += [zero, zero - TRIM_STEP_ERROR, zero + TRIM_STEP_ERROR]
        plan = DetectorPlan(segments, vtune=vtune, instants=walk.instants, targets=targets)
        stepped = detector_run(corner, top, "detector_trim", plan, amplitude, say=say, step=step, tail=DETECTOR_TAIL)
        for trim in trims:
            zeros[trim], slopes[trim] = zero_crossing(*stepped.segments[trim])
    for trim in sorted(zeros):
        say(f"detector trim {trim:2d}: zero-charge phase {zeros[trim] * 1e12:+.2f} ps, "
            f"{slopes[trim] * 1e3:.4f} fC/ps")
    return walk, zeros, slopes, limit


def gm_and_offset(zeros, slopes, amplitude, pulse_width):
    """Gm and held-voltage offset for every trim code, as the model's q = -Gm v tau takes them."""
    from lorset.model import TRIM_CODES

    omega = 2 * math.pi * TARGET_HZ
    measured = sorted(zeros)
    gms = [-slopes[trim] / (pulse_width * amplitude * omega * math.cos(omega * zeros[trim])) for trim in measured]
    offsets = [-amplitude * math.sin(omega * zeros[trim]) for trim in measured]
    degree = min(2, len(measured) - 1)
    fit = np.polyfit(measured, gms, degree)
    codes = np.arange(TRIM_CODES)
    gm = np.polyval(fit, codes)
    if np.any(gm <= 0):
        raise ValueError("the detector's Gm falls to zero within the trim range")
    return gm.tolist(), np.interp(codes, measured, offsets).tolist()


def model_parameters(corner, say=print, on_switched=None):
    """Characterise every block the model needs at this corner and return its Parameters.

    on_switched goes to oscillator_tables.
    """
    from lorset.model import BOLTZMANN, Parameters

    top = Top.read()
    loads = tank_load(corner, top, say=say)
    say(f"tank load {loads[0] * 1e15:.1f} fF and {loads[1]:.0f} ohm a side")
    oscillator = oscillator_tables(corner, top, loads, say=say, on_switched=on_switched)
    walk, zeros, slopes, limit = detector_tables(corner, top, oscillator.amplitude[0], say=say)
    gm, offset = gm_and_offset(zeros, slopes, walk.amplitude, walk.pulse_width)
    helper = helper_run(corner, top, "helper", say=say)
    divider = divider_run(corner, top, "divider", oscillator.amplitude[0], say=say, step=MODEL_STEP)
    if not divider.working:
        say("the divider does not divide by 30 here, so the model takes the architecture's divider, "
            "and lock time is not measured")
    static = static_run(corner, top, "static", say=say, clear_flops=True)

    # Leakage into vtune, every block summed
    leakage = np.sum([values for values in static.leakage.values()], axis=0)
    temperature = corner.temperature_c + 273.15
    nominal = Parameters.nominal()
    cap_scale = CAP_SCALE.get(os.environ.get("SIGNOFF_CAP", ""), 1.0)
    r, c1, c2 = static.filter
    parameters = Parameters(
        corner=corner.name,
        source=f"model bench at {corner.name}, transistor schematic",
        reference_hz=REFERENCE_HZ,
        ratio=30,
        target_hz=TARGET_HZ,
        tuning_vtune_v=oscillator.vtune,
        tuning_switched_hz=oscillator.switched,
        tuning_constant_hz=oscillator.constant,
        band_reference=float(oscillator.band_reference),
        band_inverse_square=oscillator.band_inverse_square,
        amplitude_settling_s=oscillator.settling,
        sampler_amplitude_v=oscillator.amplitude,
        detector_gm_s=gm,
        detector_offset_v=offset,
        detector_limit_v=max(limit, walk.amplitude / 2),
        pulse_start_s=walk.pulse_start,
        pulse_width_s=walk.pulse_width,
        filter_r_ohm=r,
        filter_c1_f=c1,
        filter_c2_f=c2,
        preset_v=static.preset_v,
        preset_resistance_ohm=static.preset_resistance,
        leakage_vtune_v=static.vtune,
        leakage_a=leakage.tolist(),
        pfd_ref_delay_s=walk.pfd_ref_delay,
        divider_delay_s=divider.delay if divider.working else nominal.divider_delay_s,
        divider_high_periods=divider.high_periods if divider.working else nominal.divider_high_periods,
        pfd_reset_s=max(helper.reset, 1e-12),
        fll_delay_s=helper.pump_delay,
        fll_up_a=helper.up_current,
        fll_down_a=helper.down_current,
        dead_zone_late_s=helper.dead_zone_late,
        dead_zone_early_s=helper.dead_zone_early,
        temperature_k=temperature,
        noise_offset_hz=nominal.noise_offset_hz,
        vco_switched_dbc=nominal.vco_switched_dbc,
        vco_constant_dbc=nominal.vco_constant_dbc,
        reference_dbc=nominal.reference_dbc,
        buffer_noise_v_rthz=[0.0] * len(nominal.noise_offset_hz),
        hold_capacitance_f=50e-15 * cap_scale,
        pump_noise_a2_hz=16 / 3 * BOLTZMANN * temperature * gm[DETECTOR_MID],
        output_floor_dbc=nominal.output_floor_dbc,
        notes={
            "tank_load": {"capacitance_f": loads[0], "resistance_ohm": loads[1]},
            "leakage_by_block_a": static.leakage,
            "detector_zero_s": {str(trim): value for trim, value in zeros.items()},
            "detector_slope_c_per_s": {str(trim): value for trim, value in slopes.items()},
            "detector_amplitude_v": walk.amplitude,
            "divider_delay": "modulo one tank period after the tank crossing before div rises",
            "divider_working": divider.working,
            "noise": "oscillator phase noise is the architecture's estimate until the noise bench's estimate is "
                     "used; the varactor buffer is absent from this oscillator; pump noise is 16/3 kT Gm",
            "cpu_s": dict(corner.cpu_s),
        },
    )
    return parameters


# Loop bench: oscillator at its lock point

BEHAVIOURAL = ROOT / "bench" / "behavioural.sp"
LOCK_SPAN = 0.06
NEAR_LENGTH = 8e-9


@dataclass
class LockPoint:
    """The oscillator fitted near its lock point, and its saved state there."""

    band: int
    vtune: float
    polynomial: list
    amplitude: float
    state: dict
    tank_rising: list
    end: float
    table: dict


def lock_oscillator(corner, top, loads, say=print):
    """Settle the switched-tail oscillator, find the band and vtune of 6.0 GHz, and fit f(vtune) there.

    The band is the one whose 6.0 GHz lies nearest the 0.6 V preset, as the
    band search would take it. Its tuning near the lock vtune is fitted as
    the band-16 curve moved by the bank's steps, corrected by three points
    measured in that band; the fit is a cubic in vtune about the lock vtune.
    """
    from lorset.model import Parameters

    grid = [0.36, 0.48, 0.6, 0.72, 0.84]
    state, rows, table, inverse_square = switched_table(corner, top, loads, grid, measure=LOCK_MEASURE, say=say)
    for row in rows:
        say(f"band {row['band']:2d}, vtune {row['vtune']:.2f} V: {row['frequency'] / 1e9:.5f} GHz, "
            f"{row['amplitude']:.3f} V peak")

    # Band and vtune of 6.0 GHz
    nominal = Parameters.nominal()
    fitted = Parameters(**{**nominal.__dict__, "tuning_vtune_v": grid, "tuning_switched_hz": table,
                           "tuning_constant_hz": table, "band_reference": float(BAND),
                           "band_inverse_square": inverse_square, "notes": {}})
    band = int(np.clip(round(fitted.lock_band(0.6)), 0, 31))
    vtune = bisection(lambda v: fitted.frequency(band, v) - TARGET_HZ, 0.3, 0.9)
    if vtune is None or not 0.36 <= vtune <= 0.84:
        raise SimulationError(f"6.0 GHz needs vtune {vtune} V in band {band}, outside 0.36 to 0.84 V")
    say(f"lock point: band {band}, vtune {vtune:.4f} V")

    # Settle there, then measure either side of the lock vtune
    duration = LOCK_SETTLE_TIME if band != BAND else 30e-9
    lock_state, _ = settle(corner, top, "vco_lock", band, vtune, 0, loads, duration, state=state, say=say)
    near = [vtune - LOCK_SPAN, vtune + LOCK_SPAN, vtune]
    near_rows, trace = vco_points(corner, top, "vco_near", lock_state, [(band, v, 0) for v in near], loads, say=say,
                                  last_length=NEAR_LENGTH, measure=LOCK_MEASURE)
    measured = np.array([row["frequency"] for row in near_rows])
    voltages = np.array(near)
    mapped = np.array([fitted.frequency(band, v) for v in voltages])
    correction = np.polyfit(voltages - vtune, measured - mapped, 1)
    samples = np.linspace(vtune - 0.2, vtune + 0.2, 41)
    curve = np.array([fitted.frequency(band, v) for v in samples]) + np.polyval(correction, samples - vtune)
    polynomial = np.polyfit(samples - vtune, curve, 3)[::-1].tolist()
    for v, value in zip(near, measured):
        say(f"band {band:2d}, vtune {v:.4f} V: {value / 1e9:.6f} GHz measured, "
            f"{_polynomial(polynomial, v - vtune) / 1e9:.6f} GHz fitted")

    # Restart at the fitted lock vtune when the band's own points put it elsewhere, so the saved tank is at lock
    fitted_vtune = bisection(lambda v: _polynomial(polynomial, v - vtune) - TARGET_HZ, vtune - 0.2, vtune + 0.2)
    if fitted_vtune is not None and abs(fitted_vtune - vtune) > 0.01:
        say(f"band {band} reaches 6.0 GHz at {fitted_vtune:.4f} V; restarting there")
        near_rows, trace = vco_points(corner, top, "vco_lock_near", lock_state, [(band, fitted_vtune, 0)], loads,
                                      say=say, last_length=NEAR_LENGTH, measure=LOCK_MEASURE)
        say(f"band {band}, vtune {fitted_vtune:.4f} V: {near_rows[-1]['frequency'] / 1e9:.6f} GHz measured")
    differential = trace("v(tank_p)") - trace("v(tank_n)")
    rising = waveform.crossings(trace.t, differential, 0.0, "rising")
    return LockPoint(band=band, vtune=vtune, polynomial=polynomial, amplitude=near_rows[-1]["amplitude"],
                     state={}, tank_rising=rising.tolist(), end=float(trace.t[-1]),
                     table={"vtune": grid, "frequency": table, "inverse_square": inverse_square,
                            "trace": trace})


def _polynomial(coefficients, x):
    return sum(value * x ** power for power, value in enumerate(coefficients))


# Loop bench: the settling run


def reference_points(start, stop, shift_from=None, shift=0.0, swing=0.8):
    """Square reference from 50 ohm of the settling and transistor runs, in the time of a run that starts at start.

    Edges sit where the settling run's reference puts them (first rising
    edge at FIRST_RISE, the level at rest before it), so a run started from
    the settling run's state at time start continues the same reference.
    From cycle shift_from on, every edge is later by shift.
    """
    high, low = swing / 2, -swing / 2
    points = []
    cycle = 0
    level = 0.0
    while True:
        delay = shift if shift_from is not None and cycle >= shift_from else 0.0
        rise = FIRST_RISE + cycle * PERIOD + delay
        fall = rise + PERIOD / 2
        if rise > stop + PERIOD:
            break
        for edge, before, after in ((rise, low if cycle else 0.0, high), (fall, high, low)):
            if edge + EDGE <= start:
                level = after
                continue
            points += [(edge - start, before), (edge + EDGE - start, after)]
        cycle += 1
    if not points or points[0][0] > 0:
        points.insert(0, (0.0, level))
    return points


@dataclass
class SettlingPlan:
    band: int
    trim: int
    vtune: float
    integrator: float
    phase: float
    divider_count: int
    divider_delay: float
    polynomial: list
    amplitude: float
    buffer: list
    cycles: int
    preset: float = 0.6
    handover: int = 3
    preset_cycles: int = 1
    instants: list = field(default_factory=list)
    start_count: int = 0
    pulse_end: float = 2.45e-9

    @property
    def origin(self):
        """Start of the settling run, SNAPSHOT_LEAD before the hand-over's sampling instant."""
        return self.instants[self.handover] - SNAPSHOT_LEAD


SETTLING_STEP = 20e-12
SNAPSHOT_LEAD = 1e-9
# The settling run has settled when its error has moved by less than this in each of five cycles
SETTLED_MOVE = 0.05e-12
# Step guides of the settling deck: window from lead before to after past the sampling instant (the pulse's end for
# the pulse guide), its ramp, and the guide's frequency. 40 GHz holds the step near 3.1 ps and 30 GHz near 4.2 ps.
GUIDES = (("xguide_sample", 0.2e-9, 0.05e-9, 0.05e-9, "40g"),
          ("xguide_pulse", 0.1e-9, 0.1e-9, 0.1e-9, "30g"))
# The start run keeps wider windows. Its acquire cycles are read on the large step, and the hand-over does not reset
# every node they leave, so a change of its steps moved the settling run's errors by up to 0.05 ps at ss.
START_GUIDES = (("xguide_sample", 0.4e-9, 0.1e-9, 0.1e-9, "40g"),
                ("xguide_pulse", 0.1e-9, 0.1e-9, 0.1e-9, "40g"))


def settling_deck(corner, top, title, plan, state, start=0.0, stop=None, hold=False, early=False):
    """Transistor reference buffer, detector, filter, PFD, helper pump and bias around the fitted oscillator.

    The deck starts from a saved state at time start. With hold, it is the
    operating point of the same circuit with vtune at the preset and the
    oscillator's phase held, which gives the first run its state. With
    early, the run from the hand-over ends once it has settled (see
    settled_end).
    """
    instants = plan.instants
    stop = instants[plan.handover + plan.cycles] + 1.5e-9 if stop is None else stop
    release = instants[plan.preset_cycles] - 0.2e-9
    handover = instants[plan.handover] - 0.2e-9
    count = plan.start_count if start < handover else plan.divider_count
    vdd = corner.vdd
    k0, k1, k2, k3 = plan.polynomial
    lines = header(corner, title) + [f".include {BEHAVIOURAL}"] + supplies(corner) + top.part(
        "xbias", "xref", "xsspd", "xfilter", "xpfd", "xfll") + bias_loads("ibias_sspd", "ibias_fll") + [
        f"xosc tank_p tank_n vtune phase vdd vss vco_fitted f0={TARGET_HZ:.9g} v0={plan.vtune:.6f} "
        f"k0={k0 - TARGET_HZ:.6g} k1={k1:.6g} k2={k2:.6g} k3={k3:.6g} amp={plan.amplitude:.6g} rs=25 "
        f"i0={plan.buffer[0]:.6g} i1={plan.buffer[1]:.6g} i2={plan.buffer[2]:.6g} t0={start:.12g}",
        f"xdivider phase div vdd vss divider_fitted f0={TARGET_HZ:.9g} delay={plan.divider_delay:.6g} "
        f"count={count} high=12 t0={start:.12g}",
        "cdiv_logic div 0 3f",
        "cpfd_ref_halver pfd_ref 0 3f",
        "cflag fll_flag 0 5f",
        f"vsource source 0 {pwl(reference_points(start, stop))}",
        "rsource source ref 50",
        *code_sources("trim", 4, [], vdd, start=plan.trim),
        f"vtail_mode tail_mode 0 0",
        f"vpreset_en preset_en 0 {pwl(steps([(release - start, 0.0)], vdd if start < release else 0.0))}",
        f"vfll_en fll_en 0 {pwl(steps([(release - start, vdd)], vdd if start >= release else 0.0))}",
        f"vss_en ss_en 0 {pwl(steps([(handover - start, vdd)], vdd if start >= handover else 0.0))}",
        f"vdz_en dz_en 0 {pwl(steps([(handover - start, vdd)], vdd if start >= handover else 0.0))}",
        f"vfll_clear fll_clear 0 {pwl(steps([(handover - start, 0.0)], 0.0 if start >= handover else vdd))}",
    ]
    if hold:
        lines += [f"vhold_vtune vtune 0 {plan.preset:.6f}", "vhold_phase phase 0 0"]

        # Start fll_pump's guard sampler and flag cleared. With no clock the sampler's nodes have no defined state,
        # and at ff the operating point then failed in every stepping.
        lines.append(f".nodeset v(xfll.guard_n)={vdd} v(fll_flag)=0")
        lines += control("", "", ["op", "set filetype=binary", f"write {title}.raw"])
        return lines, stop

    # Fine steps only where the samplers read the tank and where the pump's pulse ends
    for name, lead, after, ramp, frequency in GUIDES if start >= plan.origin else START_GUIDES:
        if name == "xguide_pulse":
            lead, after = lead - plan.pulse_end, after + plan.pulse_end
        lines.append(f"{name} step_guide first={instants[0]:.6e} lead={lead:.4e} after={after:.4e} ramp={ramp:.4e} "
                     f"period={PERIOD:.6e} f={frequency} t0={start:.12g}")
    lines += state_lines(state, skip=("div", "tank_p", "tank_n", "ref", "source", "tail_mode") + resistor_only(state))
    tran = f".tran {TANK_STEP * 1e12:.3f}p {(stop - start) * 1e9:.4f}n 0 {SETTLING_STEP * 1e12:.3f}p"
    written = ["set filetype=binary", f"write {title}.raw"]
    if early:
        lines += [f".options method=trap {SOLVER}", tran, ".control", *settled_end(plan, start, vdd), *written,
                  "quit", ".endc", ".end"]
    else:
        lines += control(SOLVER, tran, written)
    return lines, stop


def settled_end(plan, start, vdd):
    """Control lines that end the run 1.5 ns after the sampling instant at which it has settled.

    The run pauses 0.1 ns after each sampling instant from the hand-over
    on, measures the instant less the tank's last rising crossing, and
    counts the cycles in which that moved by less than SETTLED_MOVE. The
    difference is taken in one measurement, because ngspice keeps a
    measured time to seven digits, which is 0.1 ps at 300 ns. After five
    such cycles in a row the run goes on for 1.5 ns and stops, where a run
    planned to end at that instant would have stopped. The first half of
    the planned cycles does not count, so that a turning point of the
    transient cannot end the run. Without five such cycles it ends as
    planned. The measured vectors are dropped before the raw file is
    written.
    """
    first = plan.handover + 1
    earliest = plan.handover + plan.cycles // 2
    last = plan.handover + plan.cycles - 1
    return [
        f"let check = {plan.instants[first] - start + 0.1e-9:.6e}",
        f"let cycle = {first}",
        "let previous = 1",
        "let calm = 0",
        "stop when time > $&check",
        "run",
        f"while cycle <= {last}",
        "  let tank = v(tank_p) - v(tank_n)",
        f"  meas tran offset trig tank val=0 rise=last targ v(sample) val={vdd / 2:.6g} fall=last",
        f"  if abs(offset - previous) < {SETTLED_MOVE:.3e}",
        "    let calm = calm + 1",
        "  else",
        "    let calm = 0",
        "  end",
        f"  if calm >= 5 and cycle >= {earliest}",
        "    break",
        "  end",
        "  let previous = offset",
        "  let cycle = cycle + 1",
        f"  let check = check + {PERIOD:.6e}",
        "  delete all",
        "  stop when time > $&check",
        "  resume",
        "end",
        "delete all",
        "if calm >= 5",
        f"  meas tran sampled when v(sample)={vdd / 2:.6g} fall=last",
        "  let finish = sampled + 1.5e-9",
        "  stop when time > $&finish",
        "  unlet sampled finish",
        "end",
        "unlet tank offset",
        "resume",
    ]


@dataclass
class SettlingResult:
    instants: list
    errors: list
    vtune: list
    state: dict
    snapshot: float
    phase: float
    next_div: float
    trace: object


# Nodes whose start the settling deck sets, and how far the run may move them before its first point
HELD_START = {"v(phase)": 1e-3, "v(vtune)": 2e-3, "v(xfilter.nz)": 2e-3}


def settling_operating_point(corner, top, plan, say=print):
    """Every node of the settling deck at the preset, for the first run to hold through its operating point."""
    lines, _ = settling_deck(corner, top, "settling_op", plan, {}, hold=True)
    corner.simulate("settling_op", lines, say)
    names, values = read_raw(corner.folder / "settling_op.raw")
    return dict(zip(names, values[0]))


def settling_run(corner, top, title, plan, state, start=0.0, stop=None, snapshot=None, early=False, say=print):
    lines, stop = settling_deck(corner, top, title, plan, state, start, stop, early=early)
    corner.simulate(title, lines, say)
    trace = Trace(corner.folder / f"{title}.raw")

    # Refuse a run whose operating point let go of the state it was given
    first = trace.at(trace.t[0])
    for node, tolerance in HELD_START.items():
        if node in state and abs(first[node] - state[node]) > tolerance:
            raise SimulationError(f"{title}: {node} starts at {first[node]:.4f}, not at its initial "
                                  f"{state[node]:.4f}; the operating point did not hold the saved state")

    times = trace.t + start
    differential = trace("v(tank_p)") - trace("v(tank_n)")
    rising = waveform.crossings(times, differential, 0.0, "rising")
    instants = waveform.crossings(times, trace("v(sample)"), corner.vdd / 2, "falling")
    instants = instants[(instants > max(start, FIRST_RISE + PERIOD / 4)) & (instants < times[-1] - 0.2e-9)]
    errors = timing.time_errors(instants, rising)
    vtune = [float(np.interp(instant, times, trace("v(vtune)"))) for instant in instants]

    # Save the state before a sampling edge, where every pump is quiet
    snapshot = instants[-1] - SNAPSHOT_LEAD if snapshot is None else snapshot
    saved = trace.at(snapshot - start)
    div = waveform.crossings(times, trace("v(div)"), corner.vdd / 2, "rising")
    following = div[div > snapshot]
    if not following.size:
        raise SimulationError(f"{title}: div does not rise after the saved state")
    return SettlingResult(instants=instants.tolist(), errors=errors.tolist(), vtune=vtune, state=saved,
                          snapshot=float(snapshot), phase=float(saved["v(phase)"]),
                          next_div=float(following[0] - snapshot), trace=trace)


def handed_state(state, vtune, integrator, phase):
    """A saved state with the filter moved to vtune and integrator, and the oscillator's phase set.

    Each filter capacitor holds its charge on an inner node of its own, so
    every filter node at the old vtune or integrator moves with it, and so
    do the two pump dumps that follow vtune.
    """
    moved = dict(state)
    levels = {"v(vtune)": vtune, "v(xfilter.nz)": integrator}
    old = {node: state[node] for node in levels}
    for node, value in state.items():
        if not (node.startswith("v(xfilter.") or node in ("v(vtune)", "v(xsspd.dump)", "v(xfll.dump)")):
            continue
        nearest = min(old, key=lambda level: abs(value - old[level]))
        if abs(value - old[nearest]) < 0.02:
            moved[node] = value + levels[nearest] - old[nearest]
    moved["v(phase)"] = phase
    return moved


def settling_parameters(lock, static, detector_walk, zero, slope, trim, divider_delay, limit=None):
    """Model parameters of the settling run's own loop: fitted oscillator, measured detector, filter and leakage."""
    from lorset.model import TRIM_CODES, Parameters

    nominal = Parameters.nominal()
    grid = [round(lock.vtune + step, 4) for step in np.linspace(-0.3, 0.3, 61)]
    tuning = [_polynomial(lock.polynomial, v - lock.vtune) for v in grid]
    omega = 2 * math.pi * TARGET_HZ
    amplitude = detector_walk.amplitude
    gm = -slope / (detector_walk.pulse_width * amplitude * omega * math.cos(omega * zero))
    offset = -amplitude * math.sin(omega * zero)
    r, c1, c2 = static.filter
    leakage = np.sum([values for values in static.leakage.values()], axis=0)
    fields = dict(nominal.__dict__)
    fields.update(
        corner="loop bench", source="loop bench characterisation", tuning_vtune_v=grid, tuning_switched_hz=tuning,
        tuning_constant_hz=tuning, band_reference=float(lock.band),
        band_inverse_square=lock.table["inverse_square"], sampler_amplitude_v=[amplitude, amplitude],
        detector_gm_s=[gm] * TRIM_CODES, detector_offset_v=[offset] * TRIM_CODES,
        detector_limit_v=max(limit or nominal.detector_limit_v, amplitude / 2),
        pulse_start_s=detector_walk.pulse_start, pulse_width_s=detector_walk.pulse_width, filter_r_ohm=r,
        filter_c1_f=c1, filter_c2_f=c2, preset_v=static.preset_v, preset_resistance_ohm=static.preset_resistance,
        leakage_vtune_v=static.vtune, leakage_a=leakage.tolist(), pfd_ref_delay_s=detector_walk.pfd_ref_delay,
        divider_delay_s=divider_delay, notes={"trim": trim})
    return Parameters(**fields)


def predicted_instants(walk_instants, count):
    """Sampling instants of a run with the detector run's reference, extended at the reference period."""
    instants = list(walk_instants)
    while len(instants) < count:
        instants.append(instants[-1] + PERIOD)
    return instants[:count]


def start_count(parameters, plan):
    """Divider count of the first run, with the tank at phase 0 at the preset and div on the first pfd_ref."""
    frequency = parameters.frequency(plan.band, plan.preset)
    crossing = frequency * (plan.instants[0] + parameters.pfd_ref_delay_s - plan.divider_delay)
    return int(round(crossing)) % parameters.ratio


def model_settling(parameters, plan, error, integrator, cycles, count=None):
    """The model through the settling run from its start, with the run's time, less the start, as its own.

    vtune starts at the integrator's voltage, and the loop is handed over at
    the first sampling instant. Returns the time errors at the sampling
    instants, the tank phase at the start (in periods) and the divider count
    that the run's behavioural divider must start from to match it.
    """
    from lorset.model import Controls, Plant

    origin = plan.origin
    instants = [instant - origin for instant in plan.instants[plan.handover:]]
    plant = Plant(parameters, 0, seed=0, band=plan.band)
    plant.vtune_v = integrator
    plant.integrator_v = integrator
    held = plant.frequency_hz
    advance = held * instants[0]
    start = error * TARGET_HZ - (advance - math.floor(advance))
    start -= round(start)
    plant.time_error_s = start / TARGET_HZ
    phase = plant.tank_phase
    if count is None:
        plant.align_divider(instants[0] + parameters.pfd_ref_delay_s)
        count = plant.divider_crossing - math.floor(phase)
    else:
        plant.divider_crossing = math.floor(phase) + count

    errors, delay = [], 0.0
    controls = Controls(band=plan.band, trim=plan.trim, preset_en=False, fll_en=True, dz_en=True, ss_en=True,
                        fll_clear=False)
    for k in range(cycles):
        delay = max(delay, instants[k] - k * PERIOD)
        plant.reference_delay_s = delay
        errors.append(plant.step(controls).time_error_s)
    return errors, phase - math.floor(phase), count


def tank_lag(result, start=0.0):
    """How much later the tank's crossings come than the oscillator's phase node puts them, from a run's instants.

    The tank sits behind the oscillator's 25 ohm on the samplers' load, so
    its crossings lag the phase node by about a picosecond.
    """
    times = result.trace.t
    lags = []
    for instant, error in zip(result.instants, result.errors):
        node = float(np.interp(instant - start, times, result.trace("v(phase)")))
        periods = TARGET_HZ * instant + node / (2 * math.pi)
        lags.append((periods - round(periods)) / TARGET_HZ - error)
    return float(np.median(lags))


def run_phase(plan, phase, count):
    """The oscillator's phase node and the divider's count in the run for the model's phase and count at its start.

    The run's tank sits at f0 times the time plus the phase node over 2 pi,
    so the phase node takes out the whole periods before the start.
    """
    periods = TARGET_HZ * plan.origin
    node = 2 * math.pi * (phase - (periods - math.floor(periods)))
    return node, int(math.floor(periods) + count) % 30


def settled_at(errors, limit=SETTLED_MOVE, run=5):
    """Index of the first error after which `run` successive changes stay under limit, or None."""
    changes = np.abs(np.diff(errors))
    for index in range(changes.size - run + 1):
        if np.all(changes[index:index + run] < limit):
            return index + run
    return None


def last_move(errors, limit=0.05e-12):
    """Index of the first error after which every change stays under limit, or None when the last one does not."""
    changes = np.abs(np.diff(errors))
    moving = np.flatnonzero(changes >= limit)
    if moving.size and moving[-1] == changes.size - 1:
        return None
    return int(moving[-1] + 1) if moving.size else 0


# The run has ended up to 3 ps further from the zero than the model, so the plan keeps 4.5 ps of the 5 ps row
MODEL_MARGIN = 0.5e-12


def plan_settling(parameters, plan, zero, initial=20e-12, horizon=160, say=print):
    """Phase, integrator voltage and length of the settling run.

    The tank starts where the model puts the hand-over's error at zero plus
    initial. vtune and the integrator start at the model's steady state,
    moved by up to 4 mV to where the model settles soonest within
    MODEL_MARGIN of its own lock point, because the transient's charge leaves a slow
    tail near the filter's zero. The model
    has settled five cycles after its error last moves by 0.05 ps in a
    cycle, so that a turning point of the transient, where the error stands
    still for a few cycles, does not count.
    """
    steady = bisection(lambda v: parameters.frequency(plan.band, v) - TARGET_HZ, 0.1, 1.1)
    target = zero + initial

    # Keep one divider count, so that the aim does not jump by a tank period
    _, _, count = model_settling(parameters, plan, target, steady, 1)

    def run(error, integrator):
        return model_settling(parameters, plan, error, integrator, horizon, count)

    def aim(error, integrator):
        """Tank phase that puts the hand-over's error at the target."""
        for _ in range(4):
            errors, _, _ = run(error, integrator)
            error += target - errors[0]
        return error

    # The model's own lock point, which leakage and the detector's offset move off the zero
    error = aim(target, steady)
    final = model_settling(parameters, plan, error, steady, 6 * horizon, count)[0][-1]

    # Integrator offset after which the model settles soonest, within MODEL_MARGIN of its lock point
    def settles(error, integrator):
        errors, _, _ = run(error, integrator)
        moved = last_move(errors)
        if moved is None or np.max(np.abs(np.array(errors[moved:]) - final)) > MODEL_MARGIN:
            return horizon
        return moved + 5

    offsets = np.arange(-4e-3, 4.05e-3, 0.2e-3)
    integrator = steady + min(offsets, key=lambda offset: (settles(error, steady + offset), abs(offset)))
    error = aim(error, integrator)
    errors, phase, count = run(error, integrator)
    settled = settles(error, integrator)
    if settled >= horizon:
        raise ValueError("the model does not settle within its horizon")
    say(f"settling plan: vtune and integrator {integrator:.5f} V against a steady state of {steady:.5f} V, model "
        f"settles {settled} cycles after the hand-over, at {(errors[-1] - zero) * 1e12:+.3f} ps from the zero, and "
        f"locks at {(final - zero) * 1e12:+.3f} ps")
    return error, integrator, phase, count, settled, errors


# Loop bench: the whole IP started in lock

OWNERS = {
    "oscillator": ("xvco.", "tank_p", "tank_n", "vamp", "ibias_vco"),
    "settling": ("xbias.", "xref.", "xsspd.", "xfilter.", "xpfd.", "xfll.", "sample", "pulse", "pfd_ref", "vtune",
                 "up", "dn", "vpreset", "ibias_sspd", "ibias_fll", "fll_flag", "ref"),
    "divider": ("xpre.", "xdiv.", "xcml.", "div2", "div", "clk_p", "clk_n", "ibias_cml"),
}
# Varactor buffer nodes, which follow vtune and are left to the operating point at the whole IP's vtune
TUNE_FOLLOWERS = ("xvco.bd", "xvco.btail", "xvco.vvar", "xvco.xcvar.1")
BANK_SUPPLY = ("xvco.vbank", "xvco.xcbk.")
STEP_CYCLE = 3
STEP = 20e-12
AFTER_STEP = 10


def owned(state, prefixes):
    """The node voltages of a saved state that belong to the given instances and nets."""
    chosen = {}
    for name, value in state.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node:
            continue
        if any(node == prefix or (prefix.endswith(".") and node.startswith(prefix)) for prefix in prefixes):
            chosen[name] = value
    return chosen


def tank_time(rising, frequency, phase, latest):
    """The latest time before `latest` at which a tank with these rising crossings sits at phase (periods)."""
    rising = np.asarray(rising)
    candidates = rising + (phase % 1.0) / frequency
    candidates = candidates[candidates <= latest]
    if not candidates.size:
        raise ValueError("no tank crossing before the latest time")
    return float(candidates[-1])


def whole_deck(corner, top, title, states, coil, start, codes, shift_from, stop, save, pumps=True, record_from=0.0):
    """The whole IP in lock, from the composite state, with the reference continuing from start.

    save None writes every vector, from record_from on.
    """
    vdd = corner.vdd
    on = vdd if pumps else 0
    levels = {"tail_mode": 0, "fll_en": on, "dz_en": on, "ss_en": on, "preset_en": 0, "fll_clear": 0}
    rename = lambda node: node if node in top.ports else f"xip.{node}"
    lines = header(corner, title) + [f".include {TOP}", f"vdd vdd 0 {vdd}", "vvss vss 0 0",
                                     "xip " + " ".join(top.ports) + " lorset", coil,
                                     "cclk clk_p clk_n 150f", "cdiv div 0 3f", "clogic clk_logic 0 10f",
                                     "cflag fll_flag 0 5f",
                                     f"vsource source 0 {pwl(reference_points(start, start + stop, shift_from, STEP))}",
                                     "rsource source ref 50"]
    lines += [f"v{name} {name} 0 {level}" for name, level in levels.items()]
    lines += code_sources("band", 5, [], vdd, start=codes["band"])
    lines += code_sources("trim", 4, [], vdd, start=codes["trim"])
    for state in states:
        lines += state_lines(state, rename=rename, skip=resistor_only(state))
    written = f"write {title}.raw" if save is None else f"write {title}.raw time " + " ".join(save)
    lines += control(SOLVER, f".tran {TANK_STEP * 1e12:.3f}p {stop * 1e9:.4f}n {record_from * 1e9:.4f}n "
                     f"{TANK_STEP * 1e12:.3f}p", ["set filetype=binary", written])
    return lines


def operating_point(corner, top, title, say=print):
    """The whole IP's operating point at its preset, with no shunt on any node; returns the nodes it cannot solve."""
    vdd = corner.vdd
    levels = {"tail_mode": 0, "fll_en": 0, "dz_en": 0, "ss_en": 0, "preset_en": vdd, "fll_clear": vdd}
    lines = header(corner, title) + [f".include {TOP}", f"vdd vdd 0 {vdd}", "vvss vss 0 0",
                                     "xip " + " ".join(top.ports) + " lorset", "xcoil tank_p tank_n vdd vss coil",
                                     "cclk clk_p clk_n 150f", "cdiv div 0 3f", "clogic clk_logic 0 10f",
                                     "cflag fll_flag 0 5f", "vsource source 0 0", "rsource source ref 50"]
    lines += [f"v{name} {name} 0 {level}" for name, level in levels.items()]
    lines += code_sources("band", 5, [], vdd, start=16) + code_sources("trim", 4, [], vdd, start=8)
    lines += [".options method=trap", ".control", "optran 1 1 1 1p 2p 0", "op", "print v(xip.vtune) v(div)",
              "quit", ".endc", ".end"]
    path = corner.folder / f"{title}.sp"
    path.write_text("\n".join(lines) + "\n")
    say(f"running {title}")
    _, corner.cpu_s[title] = run_ngspice(corner.folder, path.name, corner.folder / f"{title}.log")
    text = (corner.folder / f"{title}.log").read_text(errors="replace")
    # A transient operating point of 2 ps ends wherever the stepping left the nodes, so only the stepping counts
    solved = "source stepping failed" not in text and re.search(r"(?m)^v\(xip\.vtune\)\s*=", text) is not None
    named = re.findall(r"(?i)(?:check node|trouble with node)\s+\"?([\w.#]+)\"?", text)
    unsolved = re.findall(r"(?m)^(\S+)\s+-?nan\s+-?nan\s*$", text)
    return solved, sorted(set(named)), unsolved


def divider_time(divider, phase, next_div, frequency=TARGET_HZ):
    """A time in the divider run with the tank at phase (periods) and div next rising next_div later.

    Only div edges that end a period of 30 tank periods count, judged by
    time. A div edge that lies on a tank crossing makes the crossing count
    read 31 and 29 although the divider divides by 30, so the count is not
    used here.
    """
    rising = np.asarray(divider.rising)
    end = divider.trace.t[-1]
    regular = rising[1:][np.abs(np.diff(rising) * frequency - 30) < 0.5]
    best = None
    for count in range(int(frequency * end) + 1):
        when = (count + phase % 1.0) / frequency
        if when < 1e-9 or when > end - 0.1e-9:
            continue
        later = rising[rising > when]
        if not later.size or later[0] not in regular:
            continue
        miss = abs(later[0] - when - next_div)
        if best is None or miss < best[0]:
            best = (miss, when)
    if best is None or best[0] > 0.5 / frequency:
        raise SimulationError("no divider state matches the settling run's div phase")
    return best[1]


def spur_deck(corner, top, title, start, loads, cycles):
    """Oscillator with the transistor bias, reference buffer and samplers, pump off, from the whole IP's start.

    The prescaler and the clock buffer are lumped loads, as in the
    oscillator runs, so vtune is held where it was before the tune moved
    it for the whole IP.
    """
    vdd = corner.vdd
    stop = 1e-9 + cycles * PERIOD + 0.5e-9
    vtune = start["states"][1]["v(vtune)"] - start["shift"]
    lines = header(corner, title) + supplies(corner) + top.part("xbias", "xvco", "xref", "xsspd") + bias_loads(
        "ibias_vco", "ibias_sspd") + [
        start["coil"], *tank_loads(loads),
        f"vtune_source vtune 0 {vtune:.9g}",
        *code_sources("band", 5, [], vdd, start=start["band"]), "vtail_mode tail_mode 0 0",
        *code_sources("trim", 4, [], vdd, start=start["trim"]), "vss_en ss_en 0 0",
        f"vsource source 0 {pwl(reference_points(start['snapshot'], start['snapshot'] + stop))}",
        "rsource source ref 50",
        "cpfd_ref pfd_ref 0 12f",
    ]

    # Hold the nodes of the blocks in this deck. Without the filter only the bias ladder reaches vpreset, so it is
    # left to the operating point like the ladder's taps.
    kept = ("xbias.", "xref.", "xsspd.", "sample", "pulse", "pfd_ref", "ibias_sspd", "ibias_fll", "ref")
    lines += state_lines(start["states"][0], skip=("vtune",))
    held = owned(start["states"][1], kept)
    lines += state_lines(held, skip=resistor_only(held))
    lines += control(SOLVER, f".tran {TANK_STEP * 1e12:.3f}p {stop * 1e9:.4f}n 0 {TANK_STEP * 1e12:.3f}p",
                     ["set filetype=binary", f"write {title}.raw time v(tank_p) v(tank_n) v(sample)"])
    return lines, stop
