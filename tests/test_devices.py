"""Device set of the IP's cells.

The whole loop is on sg13_lv devices, rsil or rppd resistors and cap_cmim
capacitors, with kit standard cells in the logic paths. A lumped capacitor of
at most 20 fF stands for an estimated wire load. Every other instance fails.
"""

import os
import re
from pathlib import Path

import pytest

from lorset.leakage import statements

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rppd", "cap_cmim"}
WIRE_LOAD = 20e-15
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def standard_cells():
    """Cell names of the kit's standard-cell netlist."""
    netlist = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return {line.split()[1].lower() for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")}


def value(text):
    """A SPICE number such as 10f or 1.5meg."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def foreign_devices(paths, cells):
    """Each instance outside the device set, as (file, instance, model)."""
    parsed = {path: statements(path.read_text()) for path in paths}
    local = {line.split()[1].lower() for lines in parsed.values() for line in lines if line.lower().startswith(".subckt")}
    found = []
    for path, lines in parsed.items():
        for line in lines:
            words = line.split()
            name = words[0].lower()
            if name.startswith("."):
                if name not in (".subckt", ".ends", ".param", ".ic"):
                    found.append((path.name, name, "control line"))
                continue
            if name.startswith("x"):
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                if model not in DEVICES and model not in local and model not in cells:
                    found.append((path.name, name, model))
            elif name.startswith("c") and len(words) == 4 and value(words[3]) <= WIRE_LOAD * 1.001:
                continue
            else:
                found.append((path.name, name, [word for word in words if "=" not in word][-1].lower()))
    return found


def test_every_ip_instance_is_an_allowed_device():
    cells = standard_cells()
    netlists = sorted((ROOT / "ip").glob("*.sp"))
    assert netlists
    assert foreign_devices(netlists, cells) == []


def test_foreign_devices_are_reported():
    found = foreign_devices([CASES / "foreign_devices.sp"], standard_cells())
    assert found == [
        ("foreign_devices.sp", "xrst", "rhigh"),
        ("foreign_devices.sp", "xflop", "sg13g2_nocell_1"),
        ("foreign_devices.sp", "rideal", "10k"),
        ("foreign_devices.sp", "cbig", "1p"),
        ("foreign_devices.sp", "mplain", "nmos"),
        ("foreign_devices.sp", ".include", "control line"),
    ]


def test_allowed_devices_pass():
    netlist = CASES / "allowed_devices.sp"
    assert foreign_devices([netlist], standard_cells()) == []


def test_an_unreadable_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        value("{wc}")
