"""Oscillator band coverage bench."""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lorset import characterise, loads  # noqa: E402
from lorset.bands import BAND_COUNT, pair_bands, spans, summarize  # noqa: E402

TOP = characterise.Top.read()

VTUNE_LOW = 0.3
VTUNE_HIGH = 0.9
MODE_SWITCH = 25e-9
START = 45e-9
VTUNE_SETTLE = 30e-9
BAND_SETTLE = 1e-9
# Wait longer where a large bit opens, because its nodes charge to vbank through a weak pull-up
OPENING_SETTLE = {2: 4e-9, 3: 8e-9, 4: 18e-9}
PERIODS = 8
WINDOW = 1.7e-9
EDGE = 50e-12
MAX_STEP = 3e-12
TARGET = 6.0e9

# Tank load: the reading blocks on a tank driven at 6.0 GHz, measured over one reference period
LOAD_AMPLITUDE = 0.8
LOAD_WINDOW = (6e-9, 11e-9)
LOAD_STEP = 2e-12

# Lowest band end at a fine step, because the trapezoidal rule reads a 6 GHz tank about 6 MHz low at 3 ps and
# under 1 MHz at 1 ps. The sweep's highest frequency reads low, so band_high needs no fine run.
END_BAND = BAND_COUNT - 1
END_STEP = 1e-12
END_PERIODS = 30
# The amplitude loop takes about 70 ns to settle at ss
END_START = 55e-9
END_LOWEST = 5.0e9

# Largest voltage across each terminal pair (name, expression); gate to bulk counts only while the channel is off
DEVICE_PAIRS = [
    ("pair_gd", "v(tank_p)-v(tank_n)"),
    ("pair_ds", "v(tank_p)-v(xvco.vs)"),
    ("pair_gs", "v(tank_n)-v(xvco.vs)"),
    ("pair_gb", "v(tank_n)*((v(tank_n)-v(xvco.vs)) lt 0.3)"),
    ("pair_db", "v(tank_p)"),
    ("tail_ds", "v(xvco.vs)-v(xvco.vsw)"),
    ("tail_gs", "v(xvco.gt1)-v(xvco.vsw)"),
    ("tail_gd", "v(xvco.vs)-v(xvco.gt1)"),
    ("constant_ds", "v(xvco.vs)-v(xvco.vcon)"),
    ("varactor_gc", "v(xvco.vgp)-v(xvco.vvar)"),
    ("varactor_gb", "v(xvco.vgp)*((v(xvco.vgp)-v(xvco.vvar)) lt 0.3)"),
    ("bank4_ds", "v(xvco.xb4.na)-v(xvco.xb4.nb)"),
    ("bank4_gd", "v(xvco.xb4.na)-v(band4)"),
    ("bank4_db", "v(xvco.xb4.nb)"),
    ("bank0_gd", "v(xvco.xb0.na)-v(band0)"),
    ("bank0_db", "v(xvco.xb0.nb)"),
    ("detector_gd", "v(vdd)-v(xvco.gd1)"),
    ("detector_gs", "v(xvco.gd1)-v(xvco.vpk)"),
]


def say(message):
    print(f"vco_bands: {message}", flush=True)


def schedule():
    """Settings in order: bands 0 to 31 at the low vtune, then 31 to 0 at the high vtune."""
    settings = []
    time_now = START
    previous = 0
    # Sweep the high vtune half downwards, so neither half starts with a jump across the bank
    for vtune, order in ((VTUNE_LOW, range(BAND_COUNT)), (VTUNE_HIGH, range(BAND_COUNT - 1, -1, -1))):
        if vtune != VTUNE_LOW:
            time_now += VTUNE_SETTLE
        for band in order:
            opened = previous & ~band
            settle = BAND_SETTLE + max((wait for bit, wait in OPENING_SETTLE.items() if opened >> bit & 1), default=0.0)
            settings.append({"band": band, "vtune": vtune, "switch": time_now,
                             "window": time_now + settle})
            time_now += settle + WINDOW
            previous = band
    return settings, time_now


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {value}" for t, value in points) + ")"


def bit_source(bit, settings):
    """PWL for band bit `bit` (0 is the LSB), holding each code from its switch time."""
    level = 0
    points = [(0.0, "0")]
    for setting in settings:
        new = (setting["band"] >> bit) & 1
        if new != level:
            start = setting["switch"]
            points.append((start, "{%d*vdd}" % level))
            points.append((start + EDGE, "{%d*vdd}" % new))
            level = new
    return pwl(points)


def vtune_source(settings):
    change = next(s["switch"] for s in settings if s["vtune"] == VTUNE_HIGH) - VTUNE_SETTLE
    return pwl([(0.0, VTUNE_LOW), (change, VTUNE_LOW), (change + 1e-9, VTUNE_HIGH)])


def saved():
    """Save only the nodes that the measures and the device probes read, which keeps the run lean."""
    nodes = {"tank_p", "tank_n"}
    for _, expression in DEVICE_PAIRS:
        nodes.update(re.findall(r"v\(([^)]+)\)", expression))
    return ".save " + " ".join(f"v({node})" for node in sorted(nodes)) + " i(vdd)"


def tank_lines(load):
    """The bench coil and the measured load of the reading blocks, per side."""
    return [
        "xcoil tank_p tank_n vdd vss coil",
        f"cload_p tank_p vss {load['c_p']:.6g}",
        f"rload_p tank_p vdd {load['r_p']:.6g}",
        f"cload_n tank_n vss {load['c_n']:.6g}",
        f"rload_n tank_n vdd {load['r_n']:.6g}",
    ]


def start_lines():
    """The constant tail until MODE_SWITCH, then the switched tail, and a nudge to start the tank."""
    return [
        f"vmode mode_in 0 pwl(0 {{vdd}} {MODE_SWITCH * 1e9:.4f}n {{vdd}} {(MODE_SWITCH + EDGE) * 1e9:.4f}n 0)",
        "rmode mode_in tail_mode 1k",
        "",
        "* 1 uA nudge, otherwise the start is from the operating point",
        "inudge tank_p tank_n pulse(0 1u 1n 50p 50p 100p 1)",
    ]


def oscillator_lines(corner):
    """The oscillator on the bias block, which also gives vamp."""
    return characterise.supplies(corner) + TOP.part("xbias", "xvco") + characterise.bias_loads("ibias_vco")


def load_deck(corner):
    """The blocks that read the tank, on their bias, with the tank driven at 6.0 GHz and the reference running."""
    vdd = corner.vdd
    side = LOAD_AMPLITUDE / 2
    stop = LOAD_WINDOW[1] + 0.5e-9
    cycles = int(stop * characterise.REFERENCE_HZ) + 2
    lines = characterise.header(corner, "Lorset oscillator bands, tank load") + characterise.supplies(corner)
    lines += TOP.part("xbias", "xcml", "xref", "xsspd", "xpre", "xdiv")
    lines += characterise.bias_loads("ibias_sspd", "ibias_cml") + [
        "",
        "* tank, driven",
        f"vtank_p tank_p 0 sin({vdd} {side} {TARGET:.6g})",
        f"vtank_n tank_n 0 sin({vdd} {-side} {TARGET:.6g})",
        "",
        "* next stages",
        "cclk clk_p clk_n 150f",
        "cdiv div 0 5f",
        "cpfd_ref pfd_ref 0 12f",
        "",
        "* reference, detector codes and a held vtune",
        f"vsource source 0 {characterise.pwl(characterise.square_reference(characterise.FIRST_RISE, cycles))}",
        "rsource source ref 50",
        *characterise.code_sources("trim", 4, [], vdd, start=8),
        "vss_en ss_en 0 0",
        "vtune vtune 0 0.6",
    ]
    lines += characterise.control("", f".tran {LOAD_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {LOAD_STEP * 1e12:g}p", [
        "set filetype=binary", "write tank_load.raw time v(tank_p) v(tank_n) i(vtank_p) i(vtank_n)"])
    return lines


def tank_load(corner):
    """Capacitance and parallel resistance per side that the reading blocks put on the tank."""
    corner.simulate("tank_load", load_deck(corner), say)
    trace = characterise.Trace(corner.folder / "tank_load.raw")
    load = {}
    for side in ("p", "n"):
        # ngspice counts a source's current into its positive node, so the load draws the negative of it
        conductance, capacitance = loads.admittance(trace.t, trace(f"v(tank_{side})"), -trace(f"i(vtank_{side})"),
                                                    TARGET, *LOAD_WINDOW)
        if not (conductance > 0 and capacitance > 0):
            raise characterise.SimulationError(f"tank_load: the blocks load tank_{side} with {conductance:.4g} S "
                                               f"and {capacitance:.4g} F")
        load[f"c_{side}"], load[f"r_{side}"] = capacitance, 1 / conductance
    say(f"the reading blocks load the tank with {load['c_p'] * 1e15:.1f} and {load['c_n'] * 1e15:.1f} fF, "
        f"{load['r_p']:.0f} and {load['r_n']:.0f} ohm a side")
    return load


def sweep_deck(corner, load, settings, stop):
    lines = characterise.header(corner, "Lorset oscillator bands") + oscillator_lines(corner) + tank_lines(load) + [
        "",
        "* controls; the oscillator starts on the constant tail, as the logic starts it",
        f"vtune_source vtune_in 0 {vtune_source(settings)}",
        "rtune vtune_in vtune 1k",
        *(f"vband{bit} band{bit} 0 {bit_source(bit, settings)}" for bit in range(5)),
        *start_lines(),
        "",
        saved(),
        ".options method=trap",
        f".tran {MAX_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
        "",
        ".control",
        "run",
        "let vd = v(tank_p)-v(tank_n)",
    ]
    for index, setting in enumerate(settings):
        start = f"{setting['window'] * 1e9:.4f}n"
        stop_window = f"{(setting['window'] + WINDOW) * 1e9:.4f}n"
        lines.append(f"meas tran period{index} trig vd val=0 td={start} rise=1"
                     f" targ vd val=0 td={start} rise={PERIODS + 1}")
        lines.append(f"meas tran peak{index} max vd from={start} to={stop_window}")

    # Device voltages over the whole run, start-up included
    for name, expression in DEVICE_PAIRS:
        lines.append(f"let {name} = abs({expression})")
        lines.append(f"let {name}_max = vecmax({name})")
        lines.append(f'echo "{name}_max = $&{name}_max"')
    first = f"{settings[0]['switch'] * 1e9:.4f}n"
    end = f"{stop * 1e9:.4f}n"
    lines.append(f"meas tran supply avg i(vdd) from={first} to={end}")
    lines += ["quit", ".endc", ".end"]
    return lines


def end_deck(corner, load):
    """The lowest band at a fine step, started on the constant tail as the sweep starts."""
    stop = END_START + 2 * END_PERIODS / END_LOWEST
    lines = characterise.header(corner, f"Lorset oscillator band {END_BAND} at {VTUNE_LOW} V")
    lines += oscillator_lines(corner) + tank_lines(load) + [
        f"vtune_source vtune_in 0 {VTUNE_LOW}",
        "rtune vtune_in vtune 1k",
        *characterise.code_sources("band", 5, [], corner.vdd, start=END_BAND),
        *start_lines(),
        ".save v(tank_p) v(tank_n)",
    ]
    lines += characterise.control("", f".tran {END_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {END_STEP * 1e12:g}p", [
        "let vd = v(tank_p)-v(tank_n)",
        f"meas tran first trig vd val=0 td={END_START * 1e9:.4f}n rise=1 "
        f"targ vd val=0 td={END_START * 1e9:.4f}n rise={END_PERIODS + 1}",
        f"meas tran second trig vd val=0 td={END_START * 1e9:.4f}n rise={END_PERIODS + 1} "
        f"targ vd val=0 td={END_START * 1e9:.4f}n rise={2 * END_PERIODS + 1}",
    ])
    return lines


def lowest_band(corner, load):
    """Frequency of the lowest band once two windows of END_PERIODS agree within the model bench's settling drift."""
    values = measures(corner.simulate("band_end", end_deck(corner, load), say))
    if not (values.get("first", 0) > 0 and values.get("second", 0) > 0):
        raise characterise.SimulationError("band_end measured no frequency")
    first, second = END_PERIODS / values["first"], END_PERIODS / values["second"]
    say(f"band {END_BAND} at {VTUNE_LOW} V: {first / 1e9:.5f} then {second / 1e9:.5f} GHz "
        f"at a {END_STEP * 1e12:g} ps step")
    if abs(second - first) > characterise.SETTLED_DRIFT:
        raise characterise.SimulationError(f"band {END_BAND} at {VTUNE_LOW} V moves by {(second - first) / 1e6:+.3f} MHz "
                                           "between its windows, so it has not settled")
    return second


def measures(text):
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        values[name.lower()] = float(number)
    return values


def main():
    try:
        corner = characterise.Corner()
    except characterise.SimulationError as error:
        sys.exit(f"vco_bands: {error}")
    settings, stop = schedule()
    say(f"corner {corner.name}, {len(settings)} settings over {stop * 1e9:.0f} ns")

    # Measure the load first, then run the sweep beside the lowest band
    try:
        load = tank_load(corner)
        with ThreadPoolExecutor(max_workers=2) as pool:
            sweep = pool.submit(corner.simulate, "vco_bands", sweep_deck(corner, load, settings, stop), say)
            lowest_fine = lowest_band(corner, load)
            log = sweep.result()
    except (characterise.SimulationError, ValueError) as error:
        sys.exit(f"vco_bands: {error}")
    say(f"{sum(corner.cpu_s.values()) / 60:.1f} CPU minutes in ngspice")

    values = measures(log)
    rows = []
    missing = []
    for index, setting in enumerate(settings):
        period = values.get(f"period{index}")
        peak = values.get(f"peak{index}")
        if period is None or peak is None or not period > 0:
            missing.append(index)
            continue
        setting["frequency"] = PERIODS / period
        setting["peak"] = peak
        rows.append((setting["band"], setting["vtune"], setting["frequency"]))
    if missing:
        sys.exit(f"vco_bands: no frequency for settings {missing}")

    low, high = pair_bands(rows, VTUNE_LOW, VTUNE_HIGH)
    figures = summarize(low / 1e9, high / 1e9)

    # The fine run must sit where the sweep finds its lowest frequency
    lowest = min(settings, key=lambda setting: setting["frequency"])
    if (lowest["band"], lowest["vtune"]) != (END_BAND, VTUNE_LOW):
        sys.exit(f"vco_bands: the sweep's lowest setting is band {lowest['band']} at {lowest['vtune']} V, "
                 f"not band {END_BAND} at {VTUNE_LOW} V")
    say(f"the sweep reads its lowest band as {figures['f_low']:.5f} GHz at its {MAX_STEP * 1e12:g} ps step")

    with open(corner.folder / "vco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_ghz", "peak_v"])
        for setting in settings:
            writer.writerow([setting["band"], setting["vtune"], f"{setting['frequency'] / 1e9:.6f}",
                             f"{setting['peak']:.4f}"])

    nearest = min(settings, key=lambda setting: abs(setting["frequency"] - TARGET))
    device = []
    for name, _ in DEVICE_PAIRS:
        value = values.get(f"{name}_max")
        if value is None:
            sys.exit(f"vco_bands: device probe {name} was not measured")
        device.append((value, name))
    worst = max(device)
    if "supply" not in values:
        sys.exit("vco_bands: supply current was not measured")

    for band, width in enumerate(spans(low, high) / (figures["step"] * 1e9)):
        say(f"band {band:2d} spans {width:.2f} steps, {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz")
    say(f"nearest to 6 GHz is band {nearest['band']} at vtune {nearest['vtune']} V")
    say(f"largest device voltage across {worst[1]}")
    print(f"f_low_ghz = {lowest_fine / 1e9:.5f}")
    print(f"f_high_ghz = {figures['f_high']:.5f}")
    print(f"overlap_mhz = {figures['overlap'] * 1e3:.3f}")
    print(f"step_mhz = {figures['step'] * 1e3:.3f}")
    print(f"least_span_steps = {figures['least_span_steps']:.3f}")
    print(f"amplitude_v = {nearest['peak']:.4f}")
    print(f"max_device_v = {worst[0]:.4f}")
    print(f"supply_ma = {-values['supply'] * 1e3:.4f}")
    print(f"tank_load_ff = {(load['c_p'] + load['c_n']) / 2 * 1e15:.2f}")


if __name__ == "__main__":
    main()
