"""Band arithmetic tests."""

import math

import numpy as np
import pytest

from lorset.bands import check_bands, mean_step, overlaps, pair_bands, spans, summarize


def ladder(step=20.0, half_span=30.0, top=6350.0, count=32):
    """Evenly spaced bands in MHz: centre 6350 - step * code, span 2 * half_span."""
    centre = top - step * np.arange(count)
    return centre - half_span, centre + half_span


def rows_of(low, high):
    rows = [(band, 0.3, value) for band, value in enumerate(low)]
    rows += [(band, 0.9, value) for band, value in enumerate(high)]
    return rows


# Known table
def test_ladder_figures():
    low, high = ladder()
    figures = summarize(low, high)
    assert figures["f_low"] == pytest.approx(5700.0)
    assert figures["f_high"] == pytest.approx(6380.0)
    assert figures["step"] == pytest.approx(20.0)
    assert figures["overlap"] == pytest.approx(40.0)
    assert figures["least_span_steps"] == pytest.approx(3.0)


def test_step_and_span_scale():
    low, high = ladder(step=40.0, half_span=30.0)
    figures = summarize(low, high)
    assert figures["step"] == pytest.approx(40.0)
    assert figures["overlap"] == pytest.approx(20.0)
    assert figures["least_span_steps"] == pytest.approx(1.5)


def test_gap_gives_negative_overlap():
    low, high = ladder(step=70.0)
    assert summarize(low, high)["overlap"] == pytest.approx(-10.0)


def test_swapped_vtune_ends_give_negative_span():
    low, high = ladder()
    figures = summarize(high, low)
    assert figures["least_span_steps"] == pytest.approx(-3.0)
    assert figures["f_low"] == pytest.approx(5700.0)
    assert figures["f_high"] == pytest.approx(6380.0)


def test_spans_sign_follows_vtune():
    low, high = ladder()
    assert np.allclose(spans(low, high), 60.0)
    assert np.allclose(spans(high, low), -60.0)


# Worst pick
@pytest.mark.parametrize("narrow, wide", [(5, 20), (20, 5)])
def test_least_overlap_picked_in_either_order(narrow, wide):
    low, high = ladder()
    # Raise the bottom of band `narrow` by 25 MHz and of band `wide` by 10 MHz
    low[narrow] += 25.0
    low[wide] += 10.0
    gaps = overlaps(low, high)
    assert gaps[narrow] == pytest.approx(15.0)
    assert gaps[wide] == pytest.approx(30.0)
    figures = summarize(low, high)
    assert figures["overlap"] == pytest.approx(15.0)
    assert figures["overlap_band"] == narrow


@pytest.mark.parametrize("short, long", [(3, 28), (28, 3)])
def test_least_span_picked_in_either_order(short, long):
    low, high = ladder()
    high[short] -= 20.0
    high[long] -= 10.0
    step = mean_step(low, high)
    assert summarize(low, high)["least_span_steps"] == pytest.approx(40.0 / step)


# Rows from a bench
def test_rows_in_any_order():
    low, high = ladder()
    rows = rows_of(low, high)[::-1]
    paired_low, paired_high = pair_bands(rows, 0.3, 0.9)
    assert np.array_equal(paired_low, low)
    assert np.array_equal(paired_high, high)


def test_rows_with_float_codes_and_near_vtune():
    low, high = ladder()
    rows = [(float(band), vtune + 1e-9, value) for band, vtune, value in rows_of(low, high)]
    paired_low, paired_high = pair_bands(rows, 0.3, 0.9)
    assert np.array_equal(paired_low, low)
    assert np.array_equal(paired_high, high)


def test_missing_band_raises():
    low, high = ladder()
    rows = [row for row in rows_of(low, high) if not (row[0] == 17 and row[1] == 0.9)]
    with pytest.raises(ValueError, match=r"bands \[17\] have no frequency at the high vtune"):
        pair_bands(rows, 0.3, 0.9)


def test_duplicate_band_raises():
    low, high = ladder()
    rows = rows_of(low, high) + [(4, 0.3, 6000.0)]
    with pytest.raises(ValueError, match="band 4 at vtune 0.3 is given twice"):
        pair_bands(rows, 0.3, 0.9)


def test_unknown_vtune_raises():
    low, high = ladder()
    rows = rows_of(low, high)
    rows[3] = (3, 0.6, rows[3][2])
    with pytest.raises(ValueError, match="vtune 0.6 of band 3 is neither 0.3 nor 0.9"):
        pair_bands(rows, 0.3, 0.9)


@pytest.mark.parametrize("row, message", [
    ((32, 0.3, 5600.0), "band 32 is not a code from 0 to 31"),
    ((-1, 0.3, 5600.0), "band -1 is not a code from 0 to 31"),
    ((2.5, 0.3, 5600.0), "band 2.5 is not a code from 0 to 31"),
    ((math.nan, 0.3, 5600.0), "band nan is not finite"),
    (("b3", 0.3, 5600.0), "band 'b3' is not a number"),
    ((3, "low", 5600.0), "vtune of band 3 'low' is not a number"),
    ((3, math.nan, 5600.0), "vtune of band 3 nan is not finite"),
    ((3, 0.3), r"row \(3, 0.3\) is not \(band, vtune, frequency\)"),
    (3, "row 3 is not"),
])
def test_garbled_row_raises(row, message):
    low, high = ladder()
    rows = rows_of(low, high) + [row]
    with pytest.raises(ValueError, match=message):
        pair_bands(rows, 0.3, 0.9)


@pytest.mark.parametrize("rows, low_vtune, high_vtune, message", [
    ([], 0.3, 0.9, "no band rows given"),
    (rows_of(*ladder()), 0.3, 0.3, "low_vtune and high_vtune are both 0.3 V"),
    (rows_of(*ladder()), math.nan, 0.9, "low_vtune nan is not finite"),
])
def test_bad_vtune_ends_raise(rows, low_vtune, high_vtune, message):
    with pytest.raises(ValueError, match=message):
        pair_bands(rows, low_vtune, high_vtune)


def test_text_frequency_in_rows_raises():
    low, high = ladder()
    rows = rows_of(low, high)
    rows[40] = (8, 0.9, "fast")
    with pytest.raises(ValueError, match="high frequencies are not numbers"):
        pair_bands(rows, 0.3, 0.9)


# Garbled numbers
@pytest.mark.parametrize("value", [math.nan, math.inf, -6000.0, 0.0])
def test_bad_frequency_raises(value):
    low, high = ladder()
    low[9] = value
    with pytest.raises(ValueError, match=r"low frequency of bands \[9\] is not a positive number"):
        summarize(low, high)


def test_text_frequency_raises():
    low, high = ladder()
    low = list(low)
    low[2] = "6.1 GHz"
    with pytest.raises(ValueError, match="low frequencies are not numbers"):
        check_bands(low, high)


@pytest.mark.parametrize("count", [31, 33])
def test_wrong_length_raises(count):
    low, high = ladder(count=count)
    with pytest.raises(ValueError, match=f"low holds {count} frequencies, expected 32"):
        summarize(low, high)


@pytest.mark.parametrize("function", [overlaps, mean_step, spans])
def test_unequal_lengths_raise(function):
    low, high = ladder()
    with pytest.raises(ValueError, match="high holds 31 frequencies, expected 32"):
        function(low, high[:-1])
    with pytest.raises(ValueError, match="high holds 32 frequencies, expected 31"):
        function(low[:-1], high)


@pytest.mark.parametrize("function", [overlaps, mean_step, spans])
def test_too_few_bands_raise(function):
    with pytest.raises(ValueError, match="low holds 1 frequencies; at least 2 bands are needed"):
        function([6000.0], [6050.0])
    with pytest.raises(ValueError, match="low holds 0 frequencies; at least 2 bands are needed"):
        function([], [])


def test_table_shape_raises():
    low, high = ladder()
    with pytest.raises(ValueError, match=r"low frequencies must be one-dimensional, not of shape \(2, 16\)"):
        summarize(low.reshape(2, 16), high)
    with pytest.raises(ValueError, match=r"high frequencies must be one-dimensional, not of shape \(\)"):
        overlaps(low, 6000.0)
