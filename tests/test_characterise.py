"""Characterisation reader and fit tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from lorset import characterise
from lorset.characterise import (DividerResult, SimulationError, Top, Trace, _threshold, divider_time, fit_detector,
                                 fit_filter, frequency_in, read_raw, settle, settling_time, state_lines,
                                 zero_crossing)

CASES = Path(__file__).parent / "cases"
F0 = 6.0e9


def write_raw(path, names, rows, binary=True):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        body = np.asarray(rows, dtype="<f8").tobytes()
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    else:
        lines = []
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
        path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_is_read(tmp_path, binary):
    print(f"raw file, binary {binary}")
    path = tmp_path / "run.raw"
    rows = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]]
    write_raw(path, ["time", "v(a)", "v(xb.c)"], rows, binary)
    names, values = read_raw(path)
    assert names == ["time", "v(a)", "v(xb.c)"]
    assert values[1].tolist() == [1e-9, 1.5, -2.5]
    trace = Trace(path)
    assert trace.at(1.5e-9)["v(xb.c)"] == pytest.approx(-2.75)
    assert trace("V(A)")[-1] == 2.0


def test_raw_file_errors(tmp_path):
    print("missing, cut and garbled raw files")
    with pytest.raises(ValueError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="values for 2 points"):
        read_raw(path)
    path.write_text("Title: nothing\n")
    with pytest.raises(ValueError, match="not an ngspice raw file"):
        read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(ValueError, match="outside the record"):
        Trace(path).at(2e-9)
    with pytest.raises(ValueError, match="no vector v\\(b\\)"):
        Trace(path)("v(b)")


def test_detector_fit_recovers_gain_and_offset():
    print("detector charge of a known pair")
    amplitude, width, gm, offset, limit = 0.7, 2e-9, 3e-6, 0.02, 0.4
    errors = np.linspace(-80e-12, 80e-12, 13)
    held = amplitude * np.sin(2 * math.pi * F0 * errors)
    charges = -gm * width * limit * np.tanh((held + offset) / limit)
    found = fit_detector(errors, charges, amplitude, width)
    assert found == pytest.approx((gm, offset, limit), rel=1e-3, abs=1e-6)
    with pytest.raises(ValueError, match="sign is wrong"):
        fit_detector(errors, -charges, amplitude, width)
    with pytest.raises(ValueError, match="at least 3 cycles"):
        fit_detector(errors[:2], charges[:2], amplitude, width)


def test_zero_crossing_takes_the_falling_zero():
    print("zero between bracketing cycles")
    errors = np.array([10e-12, -10e-12, 0.0, 20e-12])
    charges = -0.2e-3 * (errors - 4e-12)
    zero, slope = zero_crossing(errors, charges)
    assert zero == pytest.approx(4e-12)
    assert slope == pytest.approx(-0.2e-3)
    with pytest.raises(ValueError, match="never falls through zero"):
        zero_crossing(errors, -charges)


def test_filter_fit_recovers_r_and_c():
    print("series R and C1 with a shunt C2")
    r, c1, c2 = 20e3, 27e-12, 0.8e-12
    frequencies = np.array([1e5, 1e6, 1e7, 1e8])
    omega = 2 * math.pi * frequencies
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    assert fit_filter(frequencies, admittance) == pytest.approx((r, c1, c2), rel=1e-4)
    with pytest.raises(ValueError, match="does not fit"):
        fit_filter(frequencies, 1 / (1j * omega * 1e-6))
    with pytest.raises(ValueError, match="three or more"):
        fit_filter(frequencies[:2], admittance[:2])


def test_frequency_and_settling():
    print("frequency from crossings, settling time of an exponential")
    rising = np.arange(0, 200) / 6.01e9
    assert frequency_in(rising, 1e-9, 20e-9) == pytest.approx(6.01e9)
    with pytest.raises(ValueError, match="crossings between"):
        frequency_in(rising, 40e-9, 41e-9)
    times = np.arange(0, 300e-9, 1e-9)
    values = 6e9 - 80e6 * np.exp(-times / 45e-9)
    assert settling_time(times, values) == pytest.approx(45e-9, rel=0.03)
    assert settling_time(times + 10e-9, values, start=10e-9) == pytest.approx(45e-9, rel=0.03)

    # A step that has mostly happened before the first point, measured from its known start
    late = times[times >= 40e-9]
    partial = 6e9 - 80e6 * np.exp(-late / 45e-9)
    assert settling_time(late, partial, start=0.0, initial=6e9 - 80e6) == pytest.approx(45e-9, rel=0.03)
    with pytest.raises(ValueError, match="do not move"):
        settling_time(times, np.full(times.size, 6e9))
    with pytest.raises(ValueError, match="do not settle within 10%"):
        settling_time(times, 6e9 + 1e15 * times)


def test_dead_zone_threshold_both_orders():
    print("dead zone between quiet and pumped skews")
    assert _threshold([(0.40e-9, False), (0.44e-9, True), (0.36e-9, False)]) == pytest.approx(0.42e-9)
    assert _threshold([(0.44e-9, True), (0.40e-9, False)]) == pytest.approx(0.42e-9)
    with pytest.raises(SimulationError, match="pumps at a smaller skew"):
        _threshold([(0.40e-9, True), (0.44e-9, False)])
    with pytest.raises(SimulationError, match="pumped 2 of 2"):
        _threshold([(0.40e-9, True), (0.44e-9, True)])


def test_top_level_parts():
    print("instances of a top level")
    top = Top.read(CASES / "lorset_top.sp")
    assert top.ports == ["ref", "tank_p", "tank_n", "vtune_out", "vdd", "vss"]
    assert top.part("xfilter") == ["xfilter vtune preset_en vpreset vdd vss loop_filter"]
    assert top.part("xosc", rename={"vtune": "vt"}, suffix="_copy") == [
        "xosc_copy tank_p tank_n vt ibias vdd vss osc w=2u"]
    assert top.whole_name("tank_p") == "tank_p"
    assert top.whole_name("xosc.vctl") == "xip.xosc.vctl"
    with pytest.raises(ValueError, match="no instance xpump"):
        top.part("xpump")
    with pytest.raises(ValueError, match="no single .subckt lorset"):
        Top.read(CASES / "trim_table_good.svh")


def test_state_lines_skip_internal_nodes():
    print("initial conditions from a saved state")
    state = {"time": 1e-9, "v(tank_p)": 1.4, "v(xvco.vctl)": 0.86, "v(n.xvco.xm1.nsg13#gp)": 0.7,
             "i(l.xcoil.lp)": 0.02, "v(xcoil.np)": 1.16, "v(vtune)": 0.6}
    lines = state_lines(state, rename=lambda node: "xip." + node, skip=("vtune",))
    assert lines == [".ic v(xip.tank_p)=1.4 v(xip.xvco.vctl)=0.86"]


class Held:
    """A stand-in for a run's trace: the state at a time is that time in the first run's clock."""

    def __init__(self, start):
        self.start = start

    def at(self, when):
        return {"time": self.start + when}


def drifting_scan(time_constant, runs, step=20e6):
    """A scan whose tank approaches 6.0 GHz from step below with the given time constant."""

    def scan(corner, top, title, settings, loads, state=None, say=print):
        start = state["time"] if state else 0.0
        stop = settings[0].wait + settings[0].measure
        runs.append((title, start, stop))
        crossings, now = [], start
        while now < start + stop:
            crossings.append(now - start)
            now += 1 / (F0 - step * math.exp(-now / time_constant))
        return Held(start), np.array(crossings), []

    return scan


def test_settle_goes_on_while_the_frequency_moves(monkeypatch):
    print("settle extends by count until the frequency holds")
    runs = []
    monkeypatch.setattr(characterise, "vco_scan", drifting_scan(12e-9, runs))
    state, track = settle(None, None, "vco_settle", 16, 0.6, 0, None, 40e-9, say=print)
    assert [title for title, _, _ in runs] == ["vco_settle", "vco_settle_1"]
    assert runs[1][1] == pytest.approx(state["time"] - runs[1][2], abs=0.2e-9)
    times = [when for when, _ in track]
    assert np.all(np.diff(times) > 0) and times[-1] > 45e-9
    assert abs(track[-1][1] - track[-2][1]) <= characterise.SETTLED_DRIFT

    # A tank that never settles stops after the last extension
    runs.clear()
    monkeypatch.setattr(characterise, "vco_scan", drifting_scan(100e-9, runs, step=200e6))
    settle(None, None, "vco_mode", 16, 0.6, 1, None, 50e-9, extensions=2, say=print)
    assert [title for title, _, _ in runs] == ["vco_mode", "vco_mode_1", "vco_mode_2"]


class FailedSweep:
    """A corner whose DC sweep ends with every stepping failed."""

    vdd = 1.2
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder):
        self.folder = folder

    def simulate(self, title, lines, say=print):
        say(f"running {title}")
        return "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"


def test_static_run_stops_on_a_failed_sweep(tmp_path):
    print("static run with a DC sweep that did not converge")
    with pytest.raises(SimulationError, match="did not converge"):
        characterise.static_run(FailedSweep(tmp_path), Top.read(), "static")


def _pump_pulses(delay, width=1.0e-9, cycles=6, step=10e-12):
    """Square pump pulses starting `delay` after each cycle's start."""
    t = np.arange(0.0, (cycles + 1) * characterise.PERIOD, step)
    current = np.zeros_like(t)
    starts = [k * characterise.PERIOD for k in range(1, cycles)]
    for start in starts:
        current[(t >= start + delay) & (t < start + delay + width)] = 80e-6
    return t, current, starts


def test_quiet_offset_keeps_each_pulse_whole():
    # A pulse 3.3 ns late, as at ss, runs past a window edge fixed near 3.5 ns
    t, current, starts = _pump_pulses(3.3e-9)
    offset = characterise.quiet_offset(t, current, starts)
    assert not 3.3e-9 - 0.05e-9 <= offset % characterise.PERIOD <= 4.3e-9 + 0.05e-9
    edges = [start + offset for start in [0.0] + starts] + [starts[-1] + characterise.PERIOD + offset]
    charges = characterise.detector.charge_per_cycle(t, current, edges)
    whole = 80e-6 * 1.0e-9
    assert sum(abs(charge - whole) < 0.02 * whole for charge in charges) == len(starts)


def test_quiet_offset_refuses_a_current_that_never_rests():
    t = np.arange(0.0, 6 * characterise.PERIOD, 10e-12)
    current = 50e-6 + 10e-6 * np.sin(2 * math.pi * 1e9 * t)
    with pytest.raises(SimulationError, match="never rests"):
        characterise.quiet_offset(t, current, [k * characterise.PERIOD for k in range(1, 5)])


class _Record:
    def __init__(self, end):
        self.t = np.array([0.0, end])


def _divider(rising, end):
    return DividerResult(delay=math.nan, high_periods=0, counts=[], rising=list(rising), tank_rising=[],
                         trace=_Record(end))


def test_divider_time_with_div_on_a_tank_crossing():
    print("divider state where div rises on a tank crossing")
    rising = (3 + 30 * np.arange(6)) / F0
    when = divider_time(_divider(rising, 30e-9), 0.25, 2.2e-9)
    following = rising[rising > when][0]
    assert following > rising[1]
    assert abs(following - when - 2.2e-9) <= 0.5 / F0
    assert (when * F0) % 1 == pytest.approx(0.25)


def test_divider_time_needs_a_regular_div_edge():
    print("divider state with div at 29 and 31 tank periods")
    rising = np.cumsum([3, 29, 31, 29, 31]) / F0
    with pytest.raises(SimulationError, match="no divider state matches"):
        divider_time(_divider(rising, 30e-9), 0.25, 2.2e-9)


class StoredCorner:
    """A corner with a small netlist and header of its own."""

    name = "tt"

    def __init__(self, folder, resistor="1k", library="/opt/a/models.lib"):
        self.folder = folder
        self.netlist = folder / "cells.spice"
        self.header = folder / "header.spice"
        self.netlist.write_text(
            ".subckt vco_bit a b\nr1 a b 2k\n.ends vco_bit\n"
            ".subckt vco a b vdd\nxbit a b vco_bit\n+ w=1u\nc1 a b 1p\n.ends vco\n"
            ".subckt bias out vdd\nr1 out vdd 5k\n.ends bias\n"
            f".subckt loop_filter a b\nr1 a b {resistor}\n.ends loop_filter\n")
        self.header.write_text(f".lib {library} mos_tt\n.temp 27\n")


def test_stored_start_needs_the_same_oscillator(tmp_path, monkeypatch):
    print("stored oscillator state is taken only for the same cells, corner and loads")
    corner = StoredCorner(tmp_path)
    loads = (110e-15, 1656.0)
    state = {"v(tank_p)": 1.5, "v(xvco.vctl)": 0.4, "v(xvco.m1#dint)": 0.1, "i(vdd)": -1e-3}
    characterise.keep_start(corner, loads, state)
    kept = (tmp_path / "vco_start.json").read_text()
    monkeypatch.setattr(characterise, "START_TABLE", tmp_path / "vco_start.json")
    assert characterise.stored_start(corner, loads) == {"v(tank_p)": 1.5, "v(xvco.vctl)": 0.4}

    # Another filter or another library folder keeps the key
    assert characterise.stored_start(StoredCorner(tmp_path, resistor="2k"), loads) is not None
    assert characterise.stored_start(StoredCorner(tmp_path, library="/site/b/models.lib"), loads) is not None

    # Another load, another cell of the oscillator or another corner does not
    assert characterise.stored_start(corner, (111e-15, 1656.0)) is None
    (tmp_path / "cells.spice").write_text(corner.netlist.read_text().replace("2k", "3k"))
    assert characterise.stored_start(corner, loads) is None
    (tmp_path / "vco_start.json").write_text(kept)
    monkeypatch.setattr(corner, "name", "ss")
    assert characterise.stored_start(StoredCorner(tmp_path), loads) is not None
    assert characterise.stored_start(corner, loads) is None


def test_settled_end_checks_from_half_the_planned_cycles():
    print("the settling run's control lines pause after each sampling instant and end it once settled")
    from types import SimpleNamespace
    plan = SimpleNamespace(handover=3, cycles=56, instants=[1e-9 + k * 5e-9 for k in range(61)])
    lines = characterise.settled_end(plan, plan.instants[3] - 1e-9, 1.2)
    assert lines[0] == "let check = 6.100000e-09"
    assert "while cycle <= 58" in lines and "  if calm >= 5 and cycle >= 31" in lines
    assert "  meas tran offset trig tank val=0 rise=last targ v(sample) val=0.6 fall=last" in lines
    assert lines[-1] == "resume" and "unlet tank offset" in lines
    assert lines.count("end") == 2
