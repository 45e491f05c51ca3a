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


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("loop", "bands"):
        sys.exit("usage: plots.py loop|bands RUN_FOLDER OUTPUT.png")
    kind, folder, output = sys.argv[1:]
    print(f"plots: {kind} from {folder}", flush=True)
    {"loop": loop, "bands": bands}[kind](folder, output)
    print(f"plots: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
