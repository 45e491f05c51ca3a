"""Waveform reader and crossing tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from lorset.waveform import crossings, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

# Written in tests/cases by "ngspice -b wrdata_rc.sp" (ngspice-45).  The file
# has no comment syntax, so the deck sits beside it instead.
RC_FILE = CASES / "wrdata_rc.txt"
RC_NAMES = ["vd", "v(a)", "branch_current_of_v1", "v(a) - v(b)"]

# Lines captured from ngspice-45 with "set numdgt=10" ("wrdata out.txt vd v(a)")
WIDE_CAPTURE = (
    " time              vd                v(a)             \n"
    " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 \n"
    " 1.0000000000e-13 -2.5000000000e-03  1.2500000000e-01 \n"
    " 2.0000000000e-13  0.0000000000e+00  2.5000000000e-01 \n"
)


def garbled(tmp_path, edit):
    lines = RC_FILE.read_text().splitlines(keepends=True)
    path = tmp_path / "garbled.txt"
    path.write_text("".join(edit(lines)))
    return path


# ngspice files

def test_reads_ngspice_file():
    data = read_wrdata(RC_FILE, RC_NAMES)
    assert set(data) == {"time", *RC_NAMES}
    assert data["time"].size == 62
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1.5e-9)
    assert np.all(np.diff(data["time"]) > 0)

    # Check that the let vector and the spaced expression hold the same data
    assert np.array_equal(data["vd"], data["v(a) - v(b)"])
    assert not np.array_equal(data["vd"], data["v(a)"])
    assert data["v(a)"].max() == pytest.approx(0.890256803)
    assert data["vd"].max() == pytest.approx(0.332528808)


def test_reads_subset_in_any_case():
    data = read_wrdata(str(RC_FILE), ["V(A)"])
    assert set(data) == {"time", "V(A)"}
    assert data["V(A)"].max() == pytest.approx(0.890256803)


def test_reads_wide_numbers(tmp_path):
    path = tmp_path / "wide.txt"
    path.write_text(WIDE_CAPTURE)
    data = read_wrdata(path, ["v(a)", "vd"])
    assert np.allclose(data["time"], [0.0, 1e-13, 2e-13], rtol=0, atol=1e-25)
    assert np.allclose(data["v(a)"], [0.0, 0.125, 0.25])
    assert np.allclose(data["vd"], [0.0, -2.5e-3, 0.0])


def test_drops_repeated_time(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:10] + [lines[9]] + lines[10:])
    data = read_wrdata(path, ["v(a)"])
    assert data["time"].size == 62
    assert np.array_equal(data["v(a)"], read_wrdata(RC_FILE, ["v(a)"])["v(a)"])


# Bad files

def test_missing_file(tmp_path):
    missing = tmp_path / "absent.txt"
    with pytest.raises(ValueError, match="absent.txt: no such wrdata file"):
        read_wrdata(missing, ["v(a)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty.txt: file is empty"):
        read_wrdata(path, ["v(a)"])


def test_header_without_rows(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:1])
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(path, ["v(a)"])


def test_missing_name():
    with pytest.raises(ValueError, match=r"no vector 'v\(tank_p\)'"):
        read_wrdata(RC_FILE, ["v(a)", "v(tank_p)"])


def test_short_row(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:20] + [lines[20].rsplit(None, 1)[0] + "\n"] + lines[21:])
    with pytest.raises(ValueError, match="line 21: 4 values, expected 5"):
        read_wrdata(path, ["v(a)"])


def test_short_first_row(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:1] + [lines[1].rsplit(None, 1)[0] + "\n"] + lines[2:])
    with pytest.raises(ValueError, match="line 2: 4 values, expected 5"):
        read_wrdata(path, ["v(a)"])


def test_non_numeric_value(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:30] + [lines[30].replace("e-", "x-", 1)] + lines[31:])
    with pytest.raises(ValueError, match="line 31: non-numeric"):
        read_wrdata(path, ["v(a)"])


def test_nan_value(tmp_path):
    def plant(lines):
        fields = lines[15].split()
        fields[2] = "nan"
        return lines[:15] + [" ".join(fields) + "\n"] + lines[16:]

    path = garbled(tmp_path, plant)
    with pytest.raises(ValueError, match="line 16: NaN"):
        read_wrdata(path, ["v(a)"])


def test_decreasing_time(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:40] + [lines[41], lines[40]] + lines[42:])
    with pytest.raises(ValueError, match="line 42: time decreases"):
        read_wrdata(path, ["v(a)"])


def test_appended_block(tmp_path):
    path = garbled(tmp_path, lambda lines: lines + lines)
    with pytest.raises(ValueError, match="line 64: non-numeric"):
        read_wrdata(path, ["v(a)"])


@pytest.mark.parametrize("names, message", [
    ([], "no vector names asked for"),
    (["v(a)", None], "vector name None is not a non-empty string"),
    (["v(a)", " "], "vector name ' ' is not a non-empty string"),
])
def test_bad_names(names, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(RC_FILE, names)


def test_infinite_value(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:12] + [lines[12].replace("0.00000000e+00", "inf", 1)]
                   + lines[13:])
    with pytest.raises(ValueError, match="line 13: infinite value 'inf'"):
        read_wrdata(path, ["v(a)"])


def test_digit_separator(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:12] + [lines[12].replace("0.00000000e+00", "0.000_00000e+00", 1)]
                   + lines[13:])
    with pytest.raises(ValueError, match="line 13: non-numeric value"):
        read_wrdata(path, ["v(a)"])


def test_header_too_short(tmp_path):
    path = garbled(tmp_path, lambda lines: [" time vd v(a)\n"] + lines[1:])
    with pytest.raises(ValueError, match="line 1: header names 3 vectors but rows hold 5 values"):
        read_wrdata(path, ["v(a)"])


def test_header_that_cannot_be_split(tmp_path):
    path = tmp_path / "names.txt"
    path.write_text(" time            a               b               c              \n"
                    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n")
    with pytest.raises(ValueError, match="cannot split the header into 3 names"):
        read_wrdata(path, ["a"])


def test_single_column(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" time           \n 0.00000000e+00 \n 1.00000000e-12 \n")
    with pytest.raises(ValueError, match="rows need the scale and at least one vector"):
        read_wrdata(path, ["time"])


def test_vector_written_twice(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time            v(a)            v(a)           \n"
                    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n")
    with pytest.raises(ValueError, match=r"vector 'v\(a\)' is written 2 times"):
        read_wrdata(path, ["v(a)"])


def test_scale_per_vector(tmp_path):
    # Written without wr_singlescale ("wrdata out6.txt v(a) v(b)")
    path = tmp_path / "pairs.txt"
    path.write_text(" time            v(a)            time            v(b)           \n"
                    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n")
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(path, ["v(a)"])


# Crossings

def test_sine_crossings():
    frequency = 6.0e9
    delay = 23.0e-12
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(2.0e-12, 3.3e-12, 4000))
    v = 0.1 + 0.4 * np.sin(2 * math.pi * frequency * (t - delay))

    # Compare rising and falling edges at the offset level
    level = 0.1
    period = 1 / frequency
    rising = crossings(t, v, level, "rising")
    falling = crossings(t, v, level, direction="falling")
    first_rising = math.ceil((t[0] - delay) / period)
    first_falling = math.ceil((t[0] - delay) / period - 0.5)
    expected_rising = delay + period * np.arange(first_rising, first_rising + rising.size)
    expected_falling = delay + period * (np.arange(first_falling, first_falling + falling.size) + 0.5)
    assert rising.size >= 60
    assert abs(falling.size - rising.size) <= 1
    assert np.max(np.abs(rising - expected_rising)) < 0.01e-12
    assert np.max(np.abs(falling - expected_falling)) < 0.01e-12


def test_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert np.array_equal(crossings(t, [-1.0, 0.0, 1.0, 0.0, -1.0]), [1.0])
    assert np.array_equal(crossings(t, [-1.0, 0.0, 1.0, 0.0, -1.0], direction="falling"), [3.0])
    assert np.allclose(crossings(t, [0.0, 0.0, -2.0, 2.0, 2.0]), [2.5])

    # Count a flat run on the level as high, so rising and falling crossings alternate
    assert np.array_equal(crossings(t, [-1.0, 0.0, 0.0, 1.0, 1.0]), [1.0])
    assert np.array_equal(crossings(t, [1.0, 0.0, 0.0, -1.0, -1.0], direction="falling"), [2.0])
    assert np.array_equal(crossings(t, [-1.0, 0.0, -1.0, -1.0, -1.0]), [1.0])
    assert np.array_equal(crossings(t, [-1.0, 0.0, -1.0, -1.0, -1.0], direction="falling"), [1.0])
    assert crossings(t, [1.0, 0.0, 1.0, 1.0, 1.0]).size == 0
    assert crossings(t, [1.0, 0.0, 1.0, 1.0, 1.0], direction="falling").size == 0
    assert crossings(t, [1.0, 0.9, 0.8, 0.7, 0.6], direction="rising").size == 0


@pytest.mark.parametrize("t, v, message", [
    ([], [], "time needs at least 2 values, got 0"),
    ([0.0], [1.0], "time needs at least 2 values, got 1"),
    ([0.0, 1.0, 2.0], [1.0, -1.0], "time has 3 samples but value has 2"),
    ([0.0, 1.0, 1.0], [1.0, -1.0, 1.0], "time must be strictly increasing"),
    ([0.0, 2.0, 1.0], [1.0, -1.0, 1.0], "time must be strictly increasing"),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], "value holds NaN or infinity"),
    ([0.0, 1.0, 2.0], [1.0, float("-inf"), 1.0], "value holds NaN or infinity"),
    ([0.0, float("nan"), 2.0], [1.0, -1.0, 1.0], "time holds NaN or infinity"),
    (["0", "1e-12", "x"], [1.0, -1.0, 1.0], "time must be a sequence of numbers"),
    ([[0.0, 1.0, 2.0]], [[1.0, -1.0, 1.0]], "time must be one-dimensional"),
    ([0.0, 1.0, 2.0], [[1.0, -1.0, 1.0]], "value must be one-dimensional"),
    ([0.0, 1.0, 2.0], ["high", "low", "high"], "value must be a sequence of numbers"),
])
def test_crossings_bad_input(t, v, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v)


@pytest.mark.parametrize("options, message", [
    ({"direction": "up"}, "direction must be 'rising' or 'falling', not 'up'"),
    ({"level": float("nan")}, "level must be finite"),
])
def test_crossings_bad_options(options, message):
    with pytest.raises(ValueError, match=message):
        crossings([0.0, 1.0], [-1.0, 1.0], **options)
