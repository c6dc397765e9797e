# ----------------------------------------------------------------------------
# test_tuning.py: segment rate, creep, overlap and kick figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import tuning
from model.measure import MeasureError


# ---------------------------------------------------------------- segment rate
def chirp_edges(f_start, creep, count):
    """Rising edges of a clock whose frequency moves by creep (Hz/s) from f_start."""
    edges, time = [], 1e-9
    for _ in range(count):
        edges.append(time)
        time += 1.0 / (f_start + creep * (time - 1e-9))
    return np.array(edges)


def test_steady_clock_has_its_rate_and_no_creep():
    edges = 1e-9 + np.arange(12) / 6e9
    rate, creep = tuning.segment_rate(edges)
    assert rate == pytest.approx(6e9, rel=1e-9)
    assert abs(creep) < 1e9


@pytest.mark.parametrize("creep", [5e15, -5e15, 1e15])
def test_creep_has_its_size_and_sign(creep):
    rate, measured = tuning.segment_rate(chirp_edges(6e9, creep, 12))
    assert measured == pytest.approx(creep, rel=0.05)
    assert rate == pytest.approx(6e9, rel=1e-3)


def test_too_few_or_garbled_edges_raise():
    with pytest.raises(MeasureError):
        tuning.segment_rate([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError):
        tuning.segment_rate([1e-9, 3e-9, 2e-9, 4e-9, 5e-9, 6e-9, 7e-9])
    with pytest.raises(MeasureError):
        tuning.segment_rate(["a"] * 8)


def test_worst_creep_keeps_the_largest_magnitude_in_both_orders():
    assert tuning.worst_creep([0.2, -1.5, 0.9]) == -1.5
    assert tuning.worst_creep([0.9, -1.5, 0.2][::-1]) == -1.5
    assert tuning.worst_creep([2.0, -1.5]) == 2.0
    assert tuning.worst_creep([-1.5, 2.0]) == 2.0
    with pytest.raises(MeasureError):
        tuning.worst_creep([])
    with pytest.raises(MeasureError):
        tuning.worst_creep([1.0, float("nan")])


# ---------------------------------------------------------------- overlap
def test_overlap_of_a_known_pair():
    # band 1 starts 200 MHz above band 0, band 0 reaches 80 MHz past it: 40 %
    low = {0: 5.0, 1: 5.2}
    high = {0: 5.28, 1: 5.5}
    assert tuning.band_overlaps(low, high, 4.0, 6.0) == {0: pytest.approx(40.0)}


def test_overlap_gap_is_negative_and_pairs_outside_are_left_out():
    low = {0: 3.0, 1: 3.2, 2: 5.0, 3: 5.2, 4: 7.0, 5: 7.2}
    high = {0: 3.1, 1: 3.4, 2: 5.1, 3: 5.4, 4: 7.1, 5: 7.4}
    result = tuning.band_overlaps(low, high, 4.0, 6.0)
    assert set(result) == {2}
    assert result[2] == pytest.approx(-50.0)


def test_overlap_needs_a_pair_and_ordered_bands():
    with pytest.raises(MeasureError):
        tuning.band_overlaps({0: 7.0, 1: 7.2}, {0: 7.3, 1: 7.5}, 4.0, 6.0)
    with pytest.raises(MeasureError):
        tuning.band_overlaps({0: 5.2, 1: 5.0}, {0: 5.4, 1: 5.3}, 4.0, 6.0)
    with pytest.raises(MeasureError):
        tuning.band_overlaps({0: 5.0, 1: 5.2}, {0: 5.3, 1: 5.4}, 6.0, 4.0)


# ---------------------------------------------------------------- band line and kicks
def test_band_line_reproduces_a_quadratic():
    bands = [0, 8, 16, 24, 31]
    fit = tuning.fit_band_line(bands, [2.0 + 0.2 * b - 0.001 * b * b for b in bands])
    assert fit(20) == pytest.approx(2.0 + 4.0 - 0.4)
    with pytest.raises(MeasureError):
        tuning.fit_band_line([0, 8], [2.0, 3.6])
    with pytest.raises(MeasureError):
        tuning.fit_band_line([0, 8, 16], [2.0, float("nan"), 5.0])


def test_kick_ratio_known_values_and_sign():
    up, down, ratio = tuning.kick_ratio(6.0, 7.0, 5.2)
    assert (up, down) == (pytest.approx(1.0), pytest.approx(0.8))
    assert ratio == pytest.approx(1.25)
    # swapped up and down must fail, not give a ratio
    with pytest.raises(MeasureError):
        tuning.kick_ratio(6.0, 5.2, 7.0)
    with pytest.raises(MeasureError):
        tuning.kick_ratio(6.0, None, 5.0)


# ---------------------------------------------------------------- walk over the bands
def linear_ring(offset=2.5, slope=0.18, span=0.3):
    """Rate (GHz) of a ring linear in band and code, and the list of settings asked for."""
    asked = []

    def rate(band, code):
        asked.append((band, code))
        return offset + slope * band + span * code / 15

    return rate, asked


def test_walk_measures_every_band_that_can_touch_the_range():
    rate, asked = linear_ring()
    known = tuning.walk_bands(rate, 14, 4.0, 6.0)
    # band 7 tops out at 4.06 GHz and band 6 at 3.88; band 20 starts at 6.10 GHz
    assert (6, 15) in known and (6, 0) not in known
    assert (20, 0) in known and (20, 15) not in known
    assert all((band, code) in known for band in range(7, 20) for code in (0, 15))
    assert len(asked) == len(set(asked)) == 2 * 13 + 2
    low = {band: f for (band, code), f in known.items() if code == 0}
    high = {band: f for (band, code), f in known.items() if code == 15}
    every = {band: rate(band, 0) for band in range(32)}, {band: rate(band, 15) for band in range(32)}
    assert tuning.band_overlaps(low, high, 4.0, 6.0) == tuning.band_overlaps(*every, 4.0, 6.0)


@pytest.mark.parametrize("start", [2, 14, 29])
def test_walk_finds_the_same_bands_from_any_start(start):
    rate, _ = linear_ring()
    reference = tuning.walk_bands(linear_ring()[0], 14, 4.0, 6.0)
    known = tuning.walk_bands(rate, start, 4.0, 6.0)
    assert {key for key in reference} <= set(known)


def test_walk_stops_at_the_ends_of_the_bands():
    rate, _ = linear_ring(offset=4.5, slope=0.01)
    known = tuning.walk_bands(rate, 3, 4.0, 6.0)
    assert {band for band, _ in known} == set(range(32))


def test_walk_rejects_a_ring_that_does_not_rise_or_a_bad_rate():
    with pytest.raises(MeasureError):
        tuning.walk_bands(lambda band, code: 6.0 - 0.1 * band + 0.02 * code, 14, 4.0, 6.0)
    with pytest.raises(MeasureError):
        tuning.walk_bands(lambda band, code: 2.5 + 0.18 * band - 0.02 * code, 14, 4.0, 6.0)
    with pytest.raises(MeasureError):
        tuning.walk_bands(lambda band, code: float("nan"), 14, 4.0, 6.0)
    with pytest.raises(MeasureError):
        tuning.walk_bands(linear_ring()[0], 32, 4.0, 6.0)
    with pytest.raises(MeasureError):
        tuning.walk_bands(linear_ring()[0], 14, 6.0, 4.0)


# ---------------------------------------------------------------- predicted rate
def test_prediction_is_exact_on_a_linear_ring_once_slope_and_span_are_measured():
    rate, _ = linear_ring()
    known = {(14, 0): rate(14, 0), (14, 15): rate(14, 15), (13, 15): rate(13, 15)}
    for band, code in ((12, 0), (16, 15), (0, 1), (31, 14)):
        estimate, uncertainty = tuning.predict_rate(known, band, code)
        assert estimate == pytest.approx(rate(band, code))
        assert uncertainty == pytest.approx(0.04 + 0.01 * min(abs(band - 13), abs(band - 14)))


def test_prediction_uses_the_defaults_and_widens_until_measured():
    rate, _ = linear_ring()
    estimate, uncertainty = tuning.predict_rate({(14, 0): rate(14, 0)}, 12, 15)
    # two bands at the default 0.17 a band below, plus the default span of 0.25
    assert estimate == pytest.approx(rate(14, 0) - 2 * 0.17 + 0.25)
    assert uncertainty == pytest.approx(0.04 + 0.02 + 0.12)
    lower, _ = tuning.predict_rate({(14, 0): rate(14, 0), (14, 15): rate(14, 15)}, 13, 0)
    upper, _ = tuning.predict_rate({(14, 0): rate(14, 0), (14, 15): rate(14, 15)}, 15, 0)
    assert lower < rate(14, 0) < upper


def test_prediction_needs_a_measured_setting():
    with pytest.raises(MeasureError):
        tuning.predict_rate({}, 3, 0)
    with pytest.raises(MeasureError):
        tuning.predict_rate({(3, 0): "fast"}, 3, 15)
    with pytest.raises(MeasureError):
        tuning.predict_rate({(30, 0): 0.5, (31, 0): 0.6}, 0, 0)
