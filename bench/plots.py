#!/usr/bin/env python3
# Datasheet plots from bench runs
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lorset import plots  # noqa: E402


def read(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the bench first")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def loop(folder, output):
    rows = read(Path(folder) / "lock_time_error.csv")
    errors = [float(row["time_error_s"]) for row in rows]
    zero = float(rows[0]["zero_charge_s"])
    corner = Path(folder).parent.name
    plots.lock_transient(errors, zero, output, f"Whole IP from 20 ps off lock at {corner}, transistor schematic "
                                               "(make loop)")


def bands(folder, output):
    rows = read(Path(folder) / "vco_bands.csv")
    corner = Path(folder).name
    plots.tuning_curves([(int(row["band"]), float(row["vtune_v"]), float(row["frequency_ghz"]) * 1e9) for row in rows],
                        output, f"Tuning by band at {corner}, transistor schematic (vco_bands bench)")


def phase_noise_by_source(rows, output, title):
    """Plot the phase noise of each source for the switched tail and the constant tail at equal power."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7.5, 3.4), dpi=100)
    FigureCanvasAgg(figure)
    panels = (("switched", "switched tail"), ("equal", "constant tail, equal power"))
    for index, (mode, label) in enumerate(panels):
        axes = figure.add_subplot(1, 2, index + 1, sharey=figure.axes[0] if index else None)
        chosen = [row for row in rows if row["mode"] == mode]
        if not chosen:
            sys.exit(f"plots: no {mode} rows in the phase-noise table")
        for source in dict.fromkeys(row["source"] for row in chosen):
            points = [(float(row["offset_hz"]), float(row["level_dbc_hz"])) for row in chosen if row["source"] == source]
            offsets, levels = zip(*points)
            style = {"color": "black", "linewidth": 2} if source == "total" else {"linewidth": 1}
            axes.semilogx(offsets, levels, label=source, **style)
        axes.plot([1e6], [-104], marker="v", color="red", linestyle="none", label="limit at 1 MHz")
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("offset (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    figure.axes[0].set_ylabel("L (dBc/Hz)")
    figure.axes[0].set_ylim(-170, -40)
    figure.axes[1].legend(fontsize=6, loc="upper right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80, format="png")


def phase_noise(folder, output):
    rows = read(Path(folder) / "phase_noise.csv")
    corner = Path(folder).name
    phase_noise_by_source(rows, output, f"Oscillator phase noise by source at {corner}, schematic, "
                                        "estimate (vco_noise bench)")


def main():
    kinds = {"loop": loop, "bands": bands, "noise": phase_noise}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        sys.exit("usage: plots.py loop|bands|noise RUN_FOLDER OUTPUT.png")
    kind, folder, output = sys.argv[1:]
    print(f"plots: {kind} from {folder}", flush=True)
    kinds[kind](folder, output)
    print(f"plots: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
