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
VAMP_RATIO = 0.71
START = 150e-9
VTUNE_SETTLE = 60e-9
BAND_SETTLE = 4e-9
PERIODS = 12
WINDOW = 2.5e-9
EDGE = 50e-12
MAX_STEP = 3e-12
TARGET = 6.0e9

# Device terminal pairs probed for the largest voltage (name, node a, node b)
DEVICE_PAIRS = [
    ("pair_ds_p", "tank_p", "xdut.vs"),
    ("pair_ds_n", "tank_n", "xdut.vs"),
    ("pair_gd", "tank_p", "tank_n"),
    ("varactor_p", "tank_p", "vtune"),
    ("varactor_n", "tank_n", "vtune"),
    ("tail_ds", "xdut.vs", "xdut.vsrc"),
    ("tail_gd_p", "xdut.vs", "xdut.gt1"),
    ("tail_gd_n", "xdut.vs", "xdut.gt2"),
    ("tail_gs_p", "xdut.gt1", "xdut.vsrc"),
    ("constant_ds", "xdut.vs", "0"),
    ("bank4_ds", "xdut.xb4.na", "xdut.xb4.nb"),
    ("bank4_gd", "xdut.xb4.na", "band4"),
    ("bank4_db", "xdut.xb4.nb", "0"),
    ("bank0_gd", "xdut.xb0.na", "band0"),
    ("bank0_db", "xdut.xb0.nb", "0"),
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
    # Sweep the high vtune half downwards, so neither half starts with a jump across the bank
    for vtune, order in ((VTUNE_LOW, range(BAND_COUNT)), (VTUNE_HIGH, range(BAND_COUNT - 1, -1, -1))):
        if vtune != VTUNE_LOW:
            time_now += VTUNE_SETTLE
        for band in order:
            settings.append({"band": band, "vtune": vtune, "switch": time_now,
                             "window": time_now + BAND_SETTLE})
            time_now += BAND_SETTLE + WINDOW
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


def deck(env, settings, stop):
    lines = [
        "Lorset oscillator bands",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/bench/coil.sp",
        "",
        "* supply, coil and the other blocks' tank load",
        "vdd vdd 0 {vdd}",
        "xcoil tank_p tank_n vdd 0 coil",
        "cload_p tank_p 0 130f",
        "cload_n tank_n 0 130f",
        "",
        "* controls and references",
        f"vtune_source vtune_in 0 {vtune_source(settings)}",
        "rtune vtune_in vtune 1k",
        *(f"vband{bit} band{bit} 0 {bit_source(bit, settings)}" for bit in range(5)),
        "vmode tail_mode 0 0",
        f"vamp vamp 0 {{{VAMP_RATIO}*vdd}}",
        "ibias vdd ibias 10u",
        "",
        "xdut tank_p tank_n vtune band4 band3 band2 band1 band0 tail_mode vamp ibias vdd 0 vco",
        "",
        "* nudge the tank and preset the amplitude loop near its working point",
        "ikick tank_p tank_n pulse(0 100u 0.2n 20p 20p 100p 1)",
        ".ic v(xdut.vctl)=0.8",
        "",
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

    # Device voltages while the bands step
    first = f"{settings[0]['switch'] * 1e9:.4f}n"
    end = f"{stop * 1e9:.4f}n"
    for name, node_a, node_b in DEVICE_PAIRS:
        probe = f"v({node_a})-v({node_b})" if node_b != "0" else f"v({node_a})"
        lines.append(f"let {name} = {probe}")
        lines.append(f"meas tran {name}_max max {name} from={first} to={end}")
        lines.append(f"meas tran {name}_min min {name} from={first} to={end}")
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
    for name, _, _ in DEVICE_PAIRS:
        high_value, low_value = values.get(f"{name}_max"), values.get(f"{name}_min")
        if high_value is None or low_value is None:
            sys.exit(f"vco_bands: device probe {name} was not measured")
        device.append((max(abs(high_value), abs(low_value)), name))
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
