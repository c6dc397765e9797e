# ----------------------------------------------------------------------------
# test_steps.py: DAC steps, used codes, tuning line and mismatch figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import steps
from model.measure import MeasureError


# ---------------------------------------------------------------- worst of seeds
def test_worst_of_takes_the_worst_seed_when_it_exceeds_three_sigma():
    values = [1.0] * 15 + [2.0]
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    assert mean + 3 * sigma < 2.0
    assert steps.worst_of(values, "high") == 2.0
    assert steps.worst_of(values[::-1], "high") == 2.0


def test_worst_of_takes_three_sigma_when_it_exceeds_the_seeds():
    values = [1.0, 1.2, 0.8, 1.1, 0.9, 1.0]
    sigma = np.std(values, ddof=1)
    assert steps.worst_of(values, "high") == pytest.approx(1.0 + 3 * sigma)
    assert steps.worst_of(values[::-1], "low") == pytest.approx(1.0 - 3 * sigma)


def test_worst_of_uses_the_magnitude_of_a_negative_mean():
    assert steps.worst_of([-2.0, -2.0, -2.0], "high") == pytest.approx(2.0)


def test_worst_of_low_side_takes_the_lowest_seed_in_both_orders():
    values = [40.0] * 15 + [10.0]
    assert steps.worst_of(values, "low") == 10.0
    assert steps.worst_of(values[::-1], "low") == 10.0


def test_worst_of_rejects_garbled_input():
    for values in ([], [1.0], [1.0, float("nan")], ["a", "b"]):
        with pytest.raises(MeasureError):
            steps.worst_of(values)
    with pytest.raises(MeasureError):
        steps.worst_of([1.0, 2.0], "sideways")


# ---------------------------------------------------------------- code steps
def test_steps_of_an_ideal_dac_are_one_lsb():
    levels = 0.36 + 2.25e-3 * np.arange(16)
    step = steps.nominal_step(levels)
    assert step == pytest.approx(2.25e-3)
    assert np.allclose(steps.relative_steps(levels, step), 1.0)


def test_a_reversed_carry_is_kept_negative():
    levels = 2.0 * np.arange(16, dtype=float)
    levels[8:] -= 3.0                 # code 8 sits one unit below code 7
    relative = steps.relative_steps(levels, 2.0)
    assert relative[7] == pytest.approx(-0.5)
    assert relative[6] == pytest.approx(1.0)
    assert steps.largest_step(relative) == pytest.approx(1.0)


def test_a_double_step_reads_two_lsb():
    levels = np.arange(16, dtype=float)
    levels[5:] += 1.0
    relative = steps.relative_steps(levels, 1.0)
    assert relative[4] == pytest.approx(2.0)
    assert steps.largest_step(relative) == pytest.approx(2.0)
    assert steps.largest_step(relative, [6, 7, 8]) == pytest.approx(1.0)


def test_code_steps_reject_missing_or_garbled_levels():
    with pytest.raises(MeasureError):
        steps.relative_steps(np.arange(15), 1.0)
    with pytest.raises(MeasureError):
        steps.relative_steps([float("nan")] * 16, 1.0)
    with pytest.raises(MeasureError):
        steps.relative_steps(np.arange(16), 0.0)
    with pytest.raises(MeasureError):
        steps.nominal_step(np.ones(16))
    with pytest.raises(MeasureError):
        steps.largest_step(np.ones(14))
    with pytest.raises(MeasureError):
        steps.largest_step(np.ones(15), [])


# ---------------------------------------------------------------- used codes
@pytest.mark.parametrize("code, expected", [(7.4, [6, 7, 8]), (8.0, [7, 8, 9]), (0.3, [0, 1]), (14.6, [13, 14])])
def test_used_steps_around_the_operating_code(code, expected):
    assert steps.used_steps(code) == expected


def test_used_steps_reject_a_code_outside_the_range():
    for code in (-0.1, 15.5, float("nan"), "x"):
        with pytest.raises(MeasureError):
            steps.used_steps(code)


# ---------------------------------------------------------------- tuning line
def test_current_to_hz_recovers_a_known_line():
    currents = np.array([100e-6, 150e-6, 200e-6])
    slope, offset = steps.current_to_hz(currents, 1e9 + 2e13 * currents)
    assert slope == pytest.approx(2e13)
    assert offset == pytest.approx(1e9)


def test_current_to_hz_rejects_a_falling_or_garbled_line():
    with pytest.raises(MeasureError):
        steps.current_to_hz([1.0, 2.0], [2.0, 1.0])
    with pytest.raises(MeasureError):
        steps.current_to_hz([1.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        steps.current_to_hz([1.0], [1.0])
    with pytest.raises(MeasureError):
        steps.current_to_hz([1.0, float("nan")], [1.0, 2.0])
