# ----------------------------------------------------------------------------
# test_dcc.py: duty, weights, offsets and seed statistics of the corrector bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import dcc

VDD = 0.7
PERIOD = 250e-12


def clock(duty, periods=6, edge=10e-12, step=0.5e-12, delay=20e-12, period=PERIOD):
    """Trapezoidal clock from 0 to VDD whose crossings at VDD/2 give duty."""
    time = np.arange(0.0, delay + periods * period, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    value[time < delay] = 0.0
    return time, VDD * value


# ---------------------------------------------------------------- duty from a wave
@pytest.mark.parametrize("duty", [0.45, 0.5, 0.53])
def test_crossing_duty_of_known_clock(duty):
    time, value = clock(duty)
    assert dcc.crossing_duty(time, value, VDD, 0.0, time[-1]) == pytest.approx(duty, abs=1e-4)


def test_area_duty_counts_edge_shape():
    time, value = clock(0.4)
    # Symmetric edges put the area duty on the crossing duty
    assert dcc.area_duty(time, value, VDD, 0.0, time[-1]) == pytest.approx(0.4, abs=1e-3)
    # A clock that reaches only 80 % of the supply has 80 % of the area
    assert dcc.area_duty(time, 0.8 * value, VDD, 0.0, time[-1]) == pytest.approx(0.32, abs=1e-3)


def test_too_few_periods_fail():
    time, value = clock(0.5, periods=2)
    with pytest.raises(dcc.DccError):
        dcc.crossing_duty(time, value, VDD, 0.0, time[-1], minimum=3)
    with pytest.raises(dcc.DccError):
        dcc.area_duty(time, np.zeros_like(value), VDD, 0.0, time[-1])


def test_a_read_needs_the_periods_of_a_duty_measurement():
    time, value = clock(0.5, periods=2)
    with pytest.raises(dcc.DccError):
        dcc.crossing_duty(time, value, VDD, 0.0, time[-1], minimum=1)


# ---------------------------------------------------------------- read windows
@pytest.mark.parametrize("period", [PERIOD, PERIOD / 2])
def test_read_window_measures_the_period_and_holds_the_last_periods(period):
    time, value = clock(0.45, periods=8, period=period)
    latest = 20e-12 + 6.5 * period
    start, stop, measured = dcc.read_window(time, value, VDD, 0.0, latest, 2)
    assert measured == pytest.approx(period, rel=1e-3)
    # Rising crossings at 25 ps plus whole periods, so the last two before latest end at 6 periods
    assert start == pytest.approx(25e-12 + 3.75 * period, abs=1e-13)
    assert stop == pytest.approx(25e-12 + 6.25 * period, abs=1e-13)
    assert dcc.crossing_duty(time, value, VDD, start, stop, 2) == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(dcc.DccError):
        dcc.whole_periods(time, value, 0.5 * VDD, start, stop, 3)


def test_read_window_follows_each_signal_own_edges():
    time, value = clock(0.45, periods=8)
    _, late = clock(0.55, periods=8, delay=20e-12 + 0.4 * PERIOD)
    late = late[:time.size] if late.size >= time.size else np.pad(late, (0, time.size - late.size))
    early = dcc.read_window(time, value, VDD, 0.0, time[-1], 2)
    delayed = dcc.read_window(time, late, VDD, 0.0, time[-1], 2)
    assert delayed[0] - early[0] == pytest.approx(0.4 * PERIOD, abs=1e-13)
    assert dcc.crossing_duty(time, late, VDD, delayed[0], delayed[1], 2) == pytest.approx(0.55, abs=1e-4)


def test_read_window_bad_input_fails():
    time, value = clock(0.5, periods=4)
    with pytest.raises(dcc.DccError):
        dcc.read_window(time, value, VDD, 0.0, time[-1], 1)
    with pytest.raises(dcc.DccError):
        dcc.read_window(time, value, VDD, 2.5 * PERIOD, time[-1], 2)
    with pytest.raises(dcc.DccError):
        dcc.read_window(time, np.zeros_like(value), VDD, 0.0, time[-1], 2)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises((dcc.DccError, ValueError)):
        dcc.read_window(time, garbled, VDD, 0.0, time[-1], 2)
    with pytest.raises(dcc.DccError):
        dcc.read_window(time, value, "high", 0.0, time[-1], 2)


def joined(first_duty, last_duty):
    first_time, first = clock(first_duty, periods=3)
    last_time, last = clock(last_duty, periods=4)
    return (np.concatenate([first_time, first_time[-1] + 0.5e-12 + last_time]),
            np.concatenate([first, last]))


@pytest.mark.parametrize("first, last", [(0.48, 0.52), (0.52, 0.48)])
def test_drift_is_last_minus_first(first, last):
    time, value = joined(first, last)
    assert dcc.duty_drift(time, value, VDD, 0.0, time[-1]) == pytest.approx(last - first, abs=2e-3)


# ---------------------------------------------------------------- trim curve
CURVE = {0: 0.42, 16: 0.46, 32: 0.50, 48: 0.535, 63: 0.56}


def test_trim_duty_is_linear_between_measured_codes():
    assert dcc.trim_duty(CURVE, 32) == pytest.approx(0.0)
    assert dcc.trim_duty(CURVE, 24) == pytest.approx(-0.02)
    assert dcc.trim_duty(CURVE, 40) == pytest.approx(0.0175)
    assert dcc.trim_duty(CURVE, 0) == pytest.approx(-0.08)


def test_reach_up_and_down():
    assert dcc.reach(CURVE) == (pytest.approx(0.06), pytest.approx(0.08))
    assert dcc.lsb(CURVE) == pytest.approx((0.0175 + 0.02) / 16)


def test_missing_or_garbled_curve_fails():
    for broken in ({0: 0.42, 63: 0.56}, {0: 0.42, 32: "n/a", 63: 0.56}, {0: 0.42, 32: 0.5, 64: 0.56}, [0.5]):
        with pytest.raises(dcc.DccError):
            dcc.trim_duty(broken, 10)


# ---------------------------------------------------------------- offsets
def test_threshold_between_highest_zero_and_lowest_one():
    levels = [-0.04, 0.04, 0.0, -0.02, -0.01, -0.005, -0.0075]
    decisions = [0, 1, 1, 0, 0, 1, 0]
    middle, consistent = dcc.threshold(levels, decisions)
    assert middle == pytest.approx(-0.00625)
    assert consistent
    # Order does not matter
    assert dcc.threshold(levels[::-1], decisions[::-1]) == (pytest.approx(-0.00625), True)


def test_threshold_flags_crossed_decisions():
    middle, consistent = dcc.threshold([0.0, 0.01, 0.005], [1, 0, 1])
    assert not consistent
    assert middle == pytest.approx(0.005)


def test_threshold_bad_input():
    with pytest.raises(dcc.DccError):
        dcc.threshold([0.0, 0.01], [0, 0])
    with pytest.raises(dcc.DccError):
        dcc.threshold([0.0, 0.01], [0, None])
    with pytest.raises(dcc.DccError):
        dcc.threshold([0.0], [0, 1])


def test_sar_steps_halve():
    assert dcc.sar_steps(0.08, 4) == pytest.approx([0.08, 0.04, 0.02, 0.01])
    with pytest.raises(dcc.DccError):
        dcc.sar_steps(-0.01, 3)
    with pytest.raises(dcc.DccError):
        dcc.sar_steps(0.01, 0)


def test_decision_levels():
    assert dcc.decision(0.69, VDD) == 1
    assert dcc.decision(0.01, VDD) == 0
    assert dcc.decision(0.30, VDD) is None
    with pytest.raises(dcc.DccError):
        dcc.decision(float("nan"), VDD)


def test_offset_in_duty_is_volts_over_supply():
    assert dcc.offset_duty(0.007, 0.7) == pytest.approx(0.01)
    assert dcc.offset_duty(-0.0035, 0.7) == pytest.approx(-0.005)
    with pytest.raises(dcc.DccError):
        dcc.offset_duty(0.001, 0.0)


# ---------------------------------------------------------------- plant
def test_plant_decisions_follow_each_state_threshold():
    plant = dcc.TrimPlant(0.49, CURVE, [0.495, 0.485])
    assert plant.decide(32, 0) == 0
    assert plant.decide(32, 1) == 1
    assert plant.duty(36) == pytest.approx(0.49875)
    assert plant.decide(36, 0) == 1
    assert plant.duty(0) == pytest.approx(0.41)


def test_plant_round_trip_and_bad_input():
    plant = dcc.TrimPlant(0.49, CURVE, [0.5, 0.5])
    assert dcc.TrimPlant.from_dict(plant.as_dict()).as_dict() == plant.as_dict()
    for arguments in ([1.2, CURVE, [0.5, 0.5]], [0.5, {32: 0.5}, [0.5, 0.5]], [0.5, CURVE, [0.5]]):
        with pytest.raises(dcc.DccError):
            dcc.TrimPlant(*arguments)
    with pytest.raises(dcc.DccError):
        plant.decide(64, 0)
    with pytest.raises(dcc.DccError):
        plant.decide(32, 2)
    with pytest.raises(dcc.DccError):
        dcc.TrimPlant.from_dict({"raw": 0.5})


# ---------------------------------------------------------------- statistics
def test_mismatch_figure_takes_the_worse_of_worst_and_three_sigma():
    spread_out = [0.001 * value for value in (-3, -2, -1, 0, 1, 2, 3, 4)]
    mean, sigma = dcc.spread(spread_out)
    assert dcc.mismatch_figure(spread_out) == pytest.approx(abs(mean) + 3 * sigma)
    one_bad = [0.0] * 15 + [0.02]
    assert dcc.mismatch_figure(one_bad) == pytest.approx(max(0.02, 3 * np.std(one_bad, ddof=1)))
    assert dcc.mismatch_figure([0.02] + [0.0] * 15) == dcc.mismatch_figure(one_bad)
    assert dcc.mismatch_figure([-0.01, -0.011]) == pytest.approx(max(0.011, 0.0105 + 3 * np.std([0.01, 0.011], ddof=1)))


def test_statistics_need_two_values():
    with pytest.raises(dcc.DccError):
        dcc.mismatch_figure([0.01])
    with pytest.raises(dcc.DccError):
        dcc.spread(["x", 0.1])


def test_trim_margin_uses_least_reach_and_worst_raw():
    offsets = [0.001, -0.001, 0.002, -0.002]
    mean, sigma = dcc.spread(offsets)
    least, need, margin = dcc.trim_margin([(0.05, 0.04), (0.03, 0.06)], [-0.01, 0.02], offsets)
    assert least == pytest.approx(0.03)
    assert need == pytest.approx(0.02 + abs(mean) + 3 * sigma)
    assert margin == pytest.approx(least - need)
    swapped = dcc.trim_margin([(0.03, 0.06), (0.05, 0.04)], [0.02, -0.01], offsets)
    assert swapped == pytest.approx((least, need, margin))
    with pytest.raises(dcc.DccError):
        dcc.trim_margin([], [0.01], offsets)


# ---------------------------------------------------------------- seeded copies
DEFINITIONS = """* threshold mismatch, seed 3
.subckt inv__mm1 a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2 delvtrand=1e-3
.ends inv__mm1
.subckt top__mm2 a y vdd vss
xi a y vdd vss inv__mm1
xk a z vdd vss keep
.ends top__mm2
"""


def test_instances_are_found():
    assert dcc.instances(DEFINITIONS, "top__mm2") == {"xi": "inv__mm1", "xk": "keep"}


def test_instances_bad_input():
    with pytest.raises(dcc.DccError):
        dcc.instances(DEFINITIONS, "missing")
