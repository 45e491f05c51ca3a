"""Oscillator band coverage bench."""

import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lorset.bands import BAND_COUNT, pair_bands, spans, summarize  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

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
# Drive vamp as the bias block does at tt; vco_startup carries the bias block itself
VREF = 0.336
EDGE = 50e-12
MAX_STEP = 3e-12
TARGET = 6.0e9

# Largest voltage across each terminal pair (name, expression); gate to bulk counts only while the channel is off
DEVICE_PAIRS = [
    ("pair_gd", "v(tank_p)-v(tank_n)"),
    ("pair_ds", "v(tank_p)-v(xdut.vs)"),
    ("pair_gs", "v(tank_n)-v(xdut.vs)"),
    ("pair_gb", "v(tank_n)*((v(tank_n)-v(xdut.vs)) lt 0.3)"),
    ("pair_db", "v(tank_p)"),
    ("tail_ds", "v(xdut.vs)-v(xdut.vsw)"),
    ("tail_gs", "v(xdut.gt1)-v(xdut.vsw)"),
    ("tail_gd", "v(xdut.vs)-v(xdut.gt1)"),
    ("constant_ds", "v(xdut.vs)-v(xdut.vcon)"),
    ("varactor_gc", "v(xdut.vgp)-v(xdut.vvar)"),
    ("varactor_gb", "v(xdut.vgp)*((v(xdut.vgp)-v(xdut.vvar)) lt 0.3)"),
    ("bank4_ds", "v(xdut.xb4.na)-v(xdut.xb4.nb)"),
    ("bank4_gd", "v(xdut.xb4.na)-v(band4)"),
    ("bank4_db", "v(xdut.xb4.nb)"),
    ("bank0_gd", "v(xdut.xb0.na)-v(band0)"),
    ("bank0_db", "v(xdut.xb0.nb)"),
    ("detector_gd", "v(vdd)-v(xdut.gd1)"),
    ("detector_gs", "v(xdut.gd1)-v(xdut.vpk)"),
]


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        sys.exit(f"vco_bands: {missing} is not set; run this bench through signoff")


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


def deck(env, settings, stop):
    lines = [
        "Lorset oscillator bands",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/bench/coil.sp",
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "",
        "* coil and the other blocks' tank load",
        "xcoil tank_p tank_n vdd 0 coil",
        "cload_p tank_p 0 130f",
        "cload_n tank_n 0 130f",
        "",
        "* bias current and amplitude reference",
        "ibias vdd ibias 10u",
        f"vamp vamp 0 {{vdd-{VREF}}}",
        "",
        "* controls; the oscillator starts on the constant tail, as the logic starts it",
        f"vtune_source vtune_in 0 {vtune_source(settings)}",
        "rtune vtune_in vtune 1k",
        *(f"vband{bit} band{bit} 0 {bit_source(bit, settings)}" for bit in range(5)),
        f"vmode mode_in 0 pwl(0 {{vdd}} {MODE_SWITCH * 1e9:.4f}n {{vdd}} {(MODE_SWITCH + EDGE) * 1e9:.4f}n 0)",
        "rmode mode_in tail_mode 1k",
        "",
        "xdut tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias vdd 0 vco",
        "",
        "* 1 uA nudge, otherwise the start is from the operating point",
        "inudge tank_p tank_n pulse(0 1u 1n 50p 50p 100p 1)",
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
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(text):
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        values[name.lower()] = float(number)
    return values


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    settings, stop = schedule()
    deck_path = folder / "vco_bands.sp"
    deck_path.write_text(deck(env, settings, stop))
    print(f"vco_bands: corner {env['corner']}, {len(settings)} settings over {stop * 1e9:.0f} ns", flush=True)

    began = time.process_time()
    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "vco_bands.log").write_text(log)
    cpu = time.process_time() - began + sum(os.times()[2:4])
    print(f"vco_bands: ngspice finished, exit {run.returncode}, {cpu:.0f} s CPU", flush=True)
    if run.returncode != 0:
        sys.exit(f"vco_bands: ngspice failed, see {folder / 'vco_bands.log'}")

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

    with open(folder / "vco_bands.csv", "w", newline="") as handle:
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
        print(f"vco_bands: band {band:2d} spans {width:.2f} steps, "
              f"{low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz", flush=True)
    print(f"vco_bands: nearest to 6 GHz is band {nearest['band']} at vtune {nearest['vtune']} V", flush=True)
    print(f"vco_bands: largest device voltage across {worst[1]}", flush=True)
    print(f"f_low_ghz = {figures['f_low']:.5f}")
    print(f"f_high_ghz = {figures['f_high']:.5f}")
    print(f"overlap_mhz = {figures['overlap'] * 1e3:.3f}")
    print(f"step_mhz = {figures['step'] * 1e3:.3f}")
    print(f"least_span_steps = {figures['least_span_steps']:.3f}")
    print(f"amplitude_v = {nearest['peak']:.4f}")
    print(f"max_device_v = {worst[0]:.4f}")
    print(f"supply_ma = {-values['supply'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
