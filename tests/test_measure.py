# ----------------------------------------------------------------------------
# test_measure.py: known-answer tests of the measurement library
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model.measure import (MeasureError, area_between, area_delay, average_power, crossings, decay_rates,
                           drift, duty_cycle, edge_advance, edge_counts, frequency, gap_per_cycle,
                           high_time, locked, net_pulse, phase_errors, quadrature_advance, rate_creep,
                           read_raw_last, read_wrdata, settled_window, spur_dbc, step_delay, step_settles)

# ----------------------------------------------------------------------------
# Synthetic signals
# ----------------------------------------------------------------------------

F_OUT  = 6e9
T_OUT  = 1 / F_OUT
F_REF  = 375e6
T_REF  = 1 / F_REF
VDD    = 0.7
T_EDGE = 12e-12


def clock(period, duty, count, delay=0.0, seed=1):
    """Trapezoid clock with equal edges, sampled at its corners and at random."""
    start = delay + period * np.arange(count)
    corners = np.concatenate([start, start + T_EDGE,
                              start + duty * period, start + duty * period + T_EDGE])
    levels = np.concatenate([np.zeros(count), np.full(count, VDD),
                             np.full(count, VDD), np.zeros(count)])
    order = np.argsort(corners)
    corners, levels = corners[order], levels[order]

    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([corners, rng.uniform(corners[0], corners[-1], 20 * count)]))
    return time, np.interp(time, corners, levels)


def write_wrdata(path, columns, header=None):
    """Write columns as ngspice wrdata does, each field '% .8e' and a space."""
    lines = [] if header is None else ["".join(f"{name:<16}" for name in header)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

TIME = [0.0, 1e-12, 3e-12, 7e-12]
A    = [0.0, 0.1, 0.2, 0.3]
B    = [0.7, 0.6, -0.5, 0.4]


def test_wrdata_pairs(tmp_path):
    path = write_wrdata(tmp_path / "out.txt", [TIME, A, TIME, B])
    data = read_wrdata(path, ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(data["time"], TIME)
    assert np.array_equal(data["v(a)"], A)
    assert np.array_equal(data["v(b)"], B)


def test_wrdata_ngspice_text(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  6.36363636e-02 \n"
        " 1.00000000e-14  7.00000000e-04  1.00000000e-14 -6.36363636e-05 \n"
        " 2.00000000e-14  1.40000000e-03  2.00000000e-14  2.09720350e-06 \n")
    data = read_wrdata(path, ["v(a)", "i(vdd)"])
    assert data["time"][1] == 1e-14
    assert data["v(a)"][2] == 1.4e-3
    assert data["i(vdd)"][1] == -6.36363636e-05


def test_wrdata_header_and_single_scale(tmp_path):
    path = write_wrdata(tmp_path / "named.txt", [TIME, A, TIME, B],
                        header=["time", "v(a)", "time", "v(b)"])
    assert np.array_equal(read_wrdata(path, ["v(a)", "v(b)"])["v(b)"], B)

    path = write_wrdata(tmp_path / "single.txt", [TIME, A, B])
    data = read_wrdata(path, ["v(a)", "v(b)"])
    assert np.array_equal(data["v(a)"], A)
    assert np.array_equal(data["v(b)"], B)


def test_wrdata_one_vector(tmp_path):
    path = write_wrdata(tmp_path / "out.txt", [TIME, B])
    assert np.array_equal(read_wrdata(path, ["v(b)"])["v(b)"], B)


def test_wrdata_header_in_other_order_raises(tmp_path):
    path = write_wrdata(tmp_path / "named.txt", [TIME, B, TIME, A],
                        header=["time", "v(b)", "time", "v(a)"])
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" 0.0 0.1 0.0 0.7\n", "2 needed"),
    (" 0.0 0.1 0.0 0.7 0.0\n 1e-12 0.2 1e-12 0.6 1e-12\n", "columns"),
    (" 0.0 0.1 0.0 0.7\n 1e-12 0.2 1e-12\n", "columns"),
    (" 0.0 0.1 0.0 0.7\n 1e-12 0.2 1e-12 x\n", "non-numeric"),
    (" 0.0 0.1 0.0 0.7\n 1e-12 nan 1e-12 0.6\n", "NaN"),
    (" 0.0 0.1 0.0 0.7\n 0.0 0.2 0.0 0.6\n", "increasing"),
    (" 2e-12 0.1 2e-12 0.7\n 1e-12 0.2 1e-12 0.6\n", "increasing"),
    (" 0.0 0.1 0.0 0.7\n 1e-12 0.2 2e-12 0.6\n", "differs"),
])
def test_wrdata_garbled_raises(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("names", [[], ["v(a)", "v(a)"], ["time"], [""]])
def test_wrdata_bad_names_raise(tmp_path, names):
    path = write_wrdata(tmp_path / "out.txt", [TIME, A, TIME, B])
    with pytest.raises(MeasureError):
        read_wrdata(path, names)


# ----------------------------------------------------------------------------
# crossings and frequency
# ----------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    time, value = clock(T_OUT, 0.48, 8)
    start = T_OUT * np.arange(8)
    assert np.allclose(crossings(time, value, VDD / 2, "rise"), start + T_EDGE / 2,
                       rtol=0, atol=1e-18)
    assert np.allclose(crossings(time, value, VDD / 2, "fall"), start + 0.48 * T_OUT + T_EDGE / 2,
                       rtol=0, atol=1e-18)
    assert np.allclose(crossings(time, value, VDD / 4, "rise"), start + T_EDGE / 4,
                       rtol=0, atol=1e-18)


def test_crossings_of_sine():
    time = np.linspace(0, 4 * T_OUT, 4001)
    value = np.sin(2 * np.pi * F_OUT * time + 0.3)
    rises = crossings(time, value, 0.0, "rise")
    assert np.allclose(rises, (np.arange(1, 5) - 0.3 / (2 * np.pi)) * T_OUT, rtol=0, atol=1e-16)


@pytest.mark.parametrize("edge", ["up", "Rise", None])
def test_crossings_bad_edge_raises(edge):
    time, value = clock(T_OUT, 0.5, 2)
    with pytest.raises(MeasureError, match="edge"):
        crossings(time, value, VDD / 2, edge)


def test_crossings_bad_input_raises():
    time, value = clock(T_OUT, 0.5, 2)
    with pytest.raises(MeasureError, match="length"):
        crossings(time, value[:-1], VDD / 2, "rise")
    with pytest.raises(MeasureError, match="no rise"):
        crossings(time, value, 1.2 * VDD, "rise")
    with pytest.raises(MeasureError, match="increasing"):
        crossings(time[::-1], value, VDD / 2, "rise")
    with pytest.raises(MeasureError):
        crossings([], [], VDD / 2, "rise")


def test_frequency():
    assert frequency(1e-9 + T_OUT * np.arange(10)) == pytest.approx(F_OUT, rel=1e-12)
    assert frequency([0.0, T_REF]) == pytest.approx(F_REF, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [0.0, np.nan]])
def test_frequency_bad_edges_raise(edges):
    with pytest.raises(MeasureError):
        frequency(edges)


# ----------------------------------------------------------------------------
# phase_errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_phase_errors_sign(shift):
    ref = crossings(*clock(T_OUT, 0.5, 12), VDD / 2, "rise")
    fb = crossings(*clock(T_OUT, 0.5, 14, delay=(shift - 1) * T_OUT, seed=2), VDD / 2, "rise")
    times, errors = phase_errors(ref, fb)
    assert np.array_equal(times, ref)
    assert np.allclose(errors, shift * T_OUT, rtol=0, atol=1e-18)


def test_phase_errors_pair_within_half_period():
    ref = T_REF * np.arange(10)
    times, errors = phase_errors(ref, ref + 0.6 * T_REF)
    assert np.array_equal(times, ref[1:])
    assert np.allclose(errors, -0.4 * T_REF, rtol=0, atol=1e-18)


def test_phase_errors_too_few_pairs_raise():
    ref = T_REF * np.arange(10)
    with pytest.raises(MeasureError, match="2 needed"):
        phase_errors(ref, [ref[3] + 1e-12, 100 * T_REF])
    with pytest.raises(MeasureError, match="2 needed"):
        phase_errors(ref, [100 * T_REF, 101 * T_REF])
    with pytest.raises(MeasureError):
        phase_errors(ref, [])
    with pytest.raises(MeasureError):
        phase_errors([1e-9], ref)


# ----------------------------------------------------------------------------
# locked
# ----------------------------------------------------------------------------

def loop_edges(cycles=40, out_scale=1.0):
    ref = 1e-9 + T_REF * np.arange(cycles + 1)
    out = 1e-9 + T_REF / (16 * out_scale) * np.arange(16 * cycles * 2)
    return ref, out


def test_locked_true():
    ref, out = loop_edges()
    flag, details = locked(ref, ref + 10e-12, out)
    assert flag
    assert details["phase_error"] == pytest.approx(10e-12, abs=1e-18)
    assert abs(details["frequency_error"]) < 1e-9
    assert details["reference_period"] == pytest.approx(T_REF, rel=1e-12)
    assert details["unpaired"] == 0


def test_locked_phase_too_large():
    ref, out = loop_edges()
    flag, details = locked(ref, ref - 40e-12, out)
    assert not flag
    assert details["phase_error"] == pytest.approx(-40e-12, abs=1e-18)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_locked_frequency_off(offset):
    ref, out = loop_edges(out_scale=1 + offset)
    flag, details = locked(ref, ref, out)
    assert not flag
    assert details["frequency_error"] == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [
    (5e-12, -8e-12, -8e-12),
    (-8e-12, 5e-12, -8e-12),
    (8e-12, -5e-12, 8e-12),
    (-5e-12, 8e-12, 8e-12),
])
def test_locked_worst_phase_error(first, second, worst):
    ref, out = loop_edges()
    fb = ref.copy()
    fb[35] += first
    fb[37] += second
    flag, details = locked(ref, fb, out)
    assert flag
    assert details["phase_error"] == pytest.approx(worst, abs=1e-18)


def test_locked_ignores_cycles_before_window():
    ref, out = loop_edges()
    fb = ref.copy()
    fb[2] += 100e-12
    assert locked(ref, fb, out)[0]
    assert not locked(ref, fb, out, last=39)[0]


def test_locked_missing_feedback_edge():
    ref, out = loop_edges()
    flag, details = locked(ref, np.delete(ref, 30), out)
    assert not flag
    assert details["unpaired"] == 1


def test_locked_short_or_missing_input_raises():
    ref, out = loop_edges(cycles=20)
    with pytest.raises(MeasureError, match="32 needed"):
        locked(ref, ref, out)
    with pytest.raises(MeasureError, match="output edges"):
        locked(ref, ref, out[:3], last=16)
    with pytest.raises(MeasureError):
        locked(ref, [], out, last=16)
    with pytest.raises(MeasureError):
        locked(ref, ref, out, last=0)


# ----------------------------------------------------------------------------
# spur_dbc
# ----------------------------------------------------------------------------

F_SPUR = 250e6


def modulated_edges(beta, tone, cycles=48, ratio=16.0, phase=0.0):
    """Rising edges of a clock whose phase is beta*sin(2*pi*tone*t + phase)."""
    period = 1 / (ratio * F_SPUR)
    ideal = period * np.arange(int(ratio * cycles))
    return ideal + beta / (2 * np.pi) * period * np.sin(2 * np.pi * tone * ideal + phase)


@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2])
def test_spur_known_modulation(phase):
    edges = modulated_edges(0.01, F_SPUR, phase=phase)
    spur = spur_dbc(edges, F_SPUR, t_start=4 / F_SPUR, cycles=32)
    assert spur == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_spur_scales_with_beta():
    edges = modulated_edges(0.02, F_SPUR)
    assert spur_dbc(edges, F_SPUR, 4 / F_SPUR, 32) == pytest.approx(-40.0, abs=0.1)


def test_spur_harmonic_selects_tone():
    edges = modulated_edges(0.01, 2 * F_SPUR)
    assert spur_dbc(edges, F_SPUR, 4 / F_SPUR, 32) < -80
    assert spur_dbc(edges, F_SPUR, 4 / F_SPUR, 32, harmonic=2) == pytest.approx(-46.02, abs=0.1)


def test_spur_with_frequency_offset():
    edges = modulated_edges(0.01, F_SPUR, ratio=16.0005)
    assert spur_dbc(edges, F_SPUR, 4 / F_SPUR, 32) == pytest.approx(-46.02, abs=0.1)


def test_spur_bad_input_raises():
    edges = modulated_edges(0.01, F_SPUR)
    with pytest.raises(MeasureError, match="cycles"):
        spur_dbc(edges, F_SPUR, 4 / F_SPUR, 1)
    with pytest.raises(MeasureError, match="cycles"):
        spur_dbc(edges, F_SPUR, 4 / F_SPUR, 2.5)
    with pytest.raises(MeasureError, match="cover"):
        spur_dbc(edges, F_SPUR, 20 / F_SPUR, 32)
    with pytest.raises(MeasureError, match="too few"):
        spur_dbc(edges[::16], F_SPUR, 4 / F_SPUR, 32)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 0.0, 4 / F_SPUR, 32)
    with pytest.raises(MeasureError):
        spur_dbc([], F_SPUR, 0.0, 2)


# ----------------------------------------------------------------------------
# average_power
# ----------------------------------------------------------------------------

def uneven_time(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate([[0.0, stop], rng.uniform(0, stop, count)]))


def test_power_constant():
    time = uneven_time(10e-9, 50)
    current = np.full(time.size, 1.5e-3)
    assert average_power(time, current, np.full(time.size, VDD), 1e-9, 9e-9) \
        == pytest.approx(1.05e-3, rel=1e-12)
    assert average_power(time, -current, np.full(time.size, VDD), 1e-9, 9e-9) \
        == pytest.approx(-1.05e-3, rel=1e-12)


def test_power_of_correlated_ripple():
    time = uneven_time(10 * T_REF, 200000)
    ripple = np.sin(2 * np.pi * F_REF * time)
    voltage = VDD + 0.05 * ripple
    current = 2e-3 + 1e-3 * ripple
    power = average_power(time, current, voltage, 0.0, 10 * T_REF)
    assert power == pytest.approx(VDD * 2e-3 + 0.05 * 1e-3 / 2, rel=1e-5)


def test_power_interpolates_window_ends():
    time = np.array([0.0, 1.0, 3.0, 7.0, 10.0]) * 1e-9
    current = 1e6 * time
    power = average_power(time, current, np.full(time.size, VDD), 0.5e-9, 8.2e-9)
    assert power == pytest.approx(VDD * 1e6 * (0.5e-9 + 8.2e-9) / 2, rel=1e-12)


def test_power_bad_window_or_input_raises():
    time = uneven_time(10e-9, 50)
    ones = np.ones(time.size)
    with pytest.raises(MeasureError, match="empty"):
        average_power(time, ones, ones, 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="empty"):
        average_power(time, ones, ones, 6e-9, 5e-9)
    with pytest.raises(MeasureError, match="outside"):
        average_power(time, ones, ones, 5e-9, 11e-9)
    with pytest.raises(MeasureError, match="length"):
        average_power(time, ones[:-1], ones, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        average_power([], [], [], 0.0, 1e-9)


# ----------------------------------------------------------------------------
# duty_cycle
# ----------------------------------------------------------------------------

def test_duty_cycle_48_percent():
    time, value = clock(T_OUT, 0.48, 20)
    assert duty_cycle(time, value, VDD / 2, 1.3 * T_OUT, 17.6 * T_OUT) \
        == pytest.approx(48.0, abs=1e-9)


def test_duty_cycle_of_inverted_wave():
    time, value = clock(T_OUT, 0.48, 20)
    assert duty_cycle(time, VDD - value, VDD / 2, 1.3 * T_OUT, 17.6 * T_OUT) \
        == pytest.approx(52.0, abs=1e-9)


def test_duty_cycle_too_few_periods_raises():
    time, value = clock(T_OUT, 0.48, 20)
    with pytest.raises(MeasureError, match="whole periods"):
        duty_cycle(time, value, VDD / 2, 1.3 * T_OUT, 3.2 * T_OUT)
    with pytest.raises(MeasureError, match="empty"):
        duty_cycle(time, value, VDD / 2, 3e-9, 3e-9)


def test_duty_cycle_glitch_raises():
    time, value = clock(T_OUT, 0.48, 20)
    glitch = (time > 5.2 * T_OUT) & (time < 5.25 * T_OUT)
    value = np.where(glitch, 0.0, value)
    with pytest.raises(MeasureError, match="uneven"):
        duty_cycle(time, value, VDD / 2, 1.3 * T_OUT, 17.6 * T_OUT)


# ----------------------------------------------------------------------------
# Twin runs and step responses
# ----------------------------------------------------------------------------

def test_edge_advance_sign_and_size():
    twin = T_OUT * np.arange(40)
    early = twin - np.where(twin > 20 * T_OUT, 3e-12, 0.0)
    times, advance = edge_advance(early, twin, 10 * T_OUT, 30 * T_OUT)
    assert times[0] == pytest.approx(10 * T_OUT)
    assert advance[times <= 20 * T_OUT] == pytest.approx(0.0, abs=1e-18)
    assert advance[times > 20 * T_OUT] == pytest.approx(3e-12)
    _, late = edge_advance(twin + 2e-12, twin, 0, 30 * T_OUT)
    assert late == pytest.approx(-2e-12)


def test_edge_advance_past_a_period():
    twin = T_OUT * np.arange(60)
    fast = (T_OUT / 1.2) * np.arange(70)
    times, advance = edge_advance(fast, twin, 0, 50 * T_OUT)
    assert advance == pytest.approx(times - times / 1.2)
    assert advance[-1] > T_OUT


def test_edge_advance_bad_input_raises():
    twin = T_OUT * np.arange(20)
    with pytest.raises(MeasureError):
        edge_advance(twin + 0.6 * T_OUT, twin, 0, 10 * T_OUT)
    with pytest.raises(MeasureError):
        edge_advance(twin, twin, 30 * T_OUT, 40 * T_OUT)
    times, _ = edge_advance(twin[:10], twin, 0, 15 * T_OUT)
    assert times.size == 10
    with pytest.raises(MeasureError):
        edge_advance(twin[::-1], twin, 0, 10 * T_OUT)


def quadrature(time, frequency_hz, lead):
    angle = 2 * np.pi * frequency_hz * (time + lead)
    return np.cos(angle), np.sin(angle)


def test_quadrature_advance_known_lead():
    frequency_hz = F_REF
    time = np.linspace(0, 5 * T_REF, 4001)
    twin_time = np.linspace(0, 5 * T_REF, 3001)
    lead = np.where(time > 2 * T_REF, 4e-12, 0.0)
    x, y = quadrature(time, frequency_hz, lead)
    twin_x, twin_y = quadrature(twin_time, frequency_hz, 0.0)
    after = quadrature_advance(time, x, y, twin_time, twin_x, twin_y, frequency_hz, 3 * T_REF, 5 * T_REF)
    before = quadrature_advance(time, x, y, twin_time, twin_x, twin_y, frequency_hz, 0, T_REF)
    assert after == pytest.approx(4e-12, rel=1e-3)
    assert before == pytest.approx(0.0, abs=1e-15)
    lag = quadrature_advance(twin_time, twin_x, twin_y, time, x, y, frequency_hz, 3 * T_REF, 5 * T_REF)
    assert lag == pytest.approx(-4e-12, rel=1e-3)


def test_quadrature_advance_bad_input_raises():
    time = np.linspace(0, T_REF, 100)
    x, y = quadrature(time, F_REF, 0.0)
    with pytest.raises(MeasureError):
        quadrature_advance(time, x, y, time, x, y, F_REF, 0, 2 * T_REF)
    with pytest.raises(MeasureError):
        quadrature_advance(time, x[:-1], y, time, x, y, F_REF, 0, T_REF)
    with pytest.raises(MeasureError):
        quadrature_advance(time, x, y, time, x, y, 0.0, 0, T_REF)


def test_step_delay_of_first_order_lag():
    tau, t_step, fraction = 30e-12, 1e-9, 0.15
    times = np.linspace(t_step + 10 * tau, t_step + 1e-9, 50)
    lead = fraction * (times - t_step - tau * (1 - np.exp(-(times - t_step) / tau)))
    slope, delay = step_delay(times, lead, t_step)
    assert slope == pytest.approx(fraction, rel=1e-4)
    assert delay == pytest.approx(tau, rel=1e-3)
    slope, delay = step_delay(times, -lead, t_step)
    assert slope == pytest.approx(-fraction, rel=1e-4)
    assert delay == pytest.approx(tau, rel=1e-3)


def test_step_delay_bad_input_raises():
    with pytest.raises(MeasureError):
        step_delay([1e-9, 2e-9, 3e-9], [1e-12, 1e-12, 1e-12], 0.0)
    with pytest.raises(MeasureError):
        step_delay([1e-9, 2e-9], [1e-12, 2e-12], 0.0)
    with pytest.raises(MeasureError):
        step_delay([1e-9, 2e-9, 3e-9], [1e-12, np.nan, 2e-12], 0.0)


def test_area_delay_of_rc_step():
    tau, t_step = 25e-12, 0.5e-9
    time = np.linspace(0, 1.5e-9, 3001)
    baseline = np.full_like(time, 0.4)
    value = baseline + 0.1 * np.where(time > t_step, 1 - np.exp(-(time - t_step) / tau), 0.0)
    assert area_delay(time, value, baseline, t_step, 1.5e-9) == pytest.approx(tau, rel=1e-2)
    assert area_delay(time, 2 * baseline - value, baseline, t_step, 1.5e-9) == pytest.approx(tau, rel=1e-2)


def test_area_delay_bad_input_raises():
    time = np.linspace(0, 1e-9, 100)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        area_delay(time, flat, flat, 0.2e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        area_delay(time, flat + 1, flat, 0.2e-9, 2e-9)
    with pytest.raises(MeasureError):
        area_delay(time, flat[:-1], flat, 0.2e-9, 0.9e-9)


def test_decay_rates_known_and_sign():
    assert decay_rates([-30.0, -25.0, -20.0]) == pytest.approx([1 / 6, 0.2])
    assert decay_rates([10.0, -5.0]) == pytest.approx([1.5])
    with pytest.raises(MeasureError):
        decay_rates([5.0, 0.0, 1.0])
    with pytest.raises(MeasureError):
        decay_rates([5.0])


def geometric(start, rate, count):
    return start * (1 - rate) ** np.arange(count)


@pytest.mark.parametrize("start", [-30.0, 20.0])
def test_step_settles_at_expected_rate(start):
    flag, mean, rates = step_settles(geometric(start, 1 / 6, 6), 1 / 6)
    assert flag
    assert mean == pytest.approx(1 / 6)
    assert rates == pytest.approx([1 / 6] * 4)


@pytest.mark.parametrize("rate, expected", [(0.04, 1 / 6), (0.4, 1 / 6), (1 / 6, 0.05), (1 / 6, 0.5)])
def test_step_settles_outside_factor_two(rate, expected):
    assert not step_settles(geometric(-30.0, rate, 5), expected)[0]


def test_step_settles_through_a_zigzag_of_a_few_ps():
    errors = geometric(-30.0, 1 / 6, 5) + np.array([0.0, 2.0, -2.0, 2.0, -2.0])
    flag, mean, rates = step_settles(errors, 1 / 6)
    assert flag and mean == pytest.approx(1 - ((errors[4] / errors[0]) ** 0.25))
    assert max(rates) - min(rates) > 0.2


def test_step_settles_ignoring_ring_wrong_sign_and_overshoot_fail():
    assert not step_settles([-30.0] * 5, 1 / 6)[0]
    assert not step_settles(geometric(-30.0, -1 / 6, 5), 1 / 6)[0]
    assert not step_settles([-30.0, -10.0, 5.0, -2.0, -1.0], 1 / 6)[0]


def test_step_settles_bad_input_raises():
    with pytest.raises(MeasureError):
        step_settles([-30.0, -25.0, -20.0], 1 / 6)
    with pytest.raises(MeasureError):
        step_settles(geometric(-30.0, 1 / 6, 5), 0.0)
    with pytest.raises(MeasureError):
        step_settles(geometric(-30.0, 1 / 6, 5), 1 / 6, factor=0.5)


def test_settled_window_first_run():
    errors = [9.0, 6.0, -1.0, 1.0, 0.5, 3.0, 0.2]
    assert settled_window(errors, 3, 1.5) == 2
    assert settled_window(errors, 3, 1.5, first=3) == 4
    assert settled_window(errors, 3, 0.1) is None
    assert settled_window(errors[::-1], 3, 1.5) == 0


def test_settled_window_bad_input_raises():
    with pytest.raises(MeasureError):
        settled_window([1.0, "x"], 1, 1.5)
    with pytest.raises(MeasureError):
        settled_window([1.0, 2.0], 0, 1.5)
    with pytest.raises(MeasureError):
        settled_window([1.0, 2.0], 1, -1.0)


def test_drift_along_line():
    times = T_REF * np.arange(8)
    assert drift(times, 2.0 + 0.5 * np.arange(8)) == pytest.approx(3.5)
    assert drift(times, 2.0 - 0.5 * np.arange(8)) == pytest.approx(-3.5)
    assert drift(times, np.full(8, 4.0)) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        drift(times[:1], [1.0])
    with pytest.raises(MeasureError):
        drift(times, np.ones(7))


def chirp(rate, creep, count):
    """Edge times of a clock whose rate starts at rate and moves by creep (Hz a second)."""
    cycles = np.arange(count, dtype=float)
    if creep == 0:
        return cycles / rate
    return (np.sqrt(rate ** 2 + 2 * creep * cycles) - rate) / creep


@pytest.mark.parametrize("creep", [2e14, -2e14, 0.0])
def test_rate_creep_reads_the_end_of_a_chirp(creep):
    edges = chirp(F_OUT, creep, 200)
    rate, measured = rate_creep(edges, 32)
    assert rate == pytest.approx(F_OUT + creep * edges[-1], abs=2e3)
    assert measured == pytest.approx(creep, abs=2e11)


def test_rate_creep_of_a_steady_clock_is_zero():
    rate, creep = rate_creep(T_OUT * np.arange(40) + 1e-9, 32)
    assert rate == pytest.approx(F_OUT, rel=1e-9)
    assert creep == pytest.approx(0.0, abs=1e9)


def test_rate_creep_bad_input_raises():
    with pytest.raises(MeasureError):
        rate_creep(T_OUT * np.arange(10), 32)
    with pytest.raises(MeasureError):
        rate_creep([0.0, 2e-10, 1e-10, 3e-10], 3)
    with pytest.raises(MeasureError):
        rate_creep([0.0, 1e-10, float("nan"), 3e-10], 3)
    with pytest.raises(MeasureError):
        rate_creep(T_OUT * np.arange(10), 2)


def test_gap_per_cycle_of_a_steady_drift():
    model = np.array([3.0, -5.0, 4.0, -2.0, 6.0])
    cycles = np.arange(5)
    assert gap_per_cycle(model + 0.8 * cycles, model) == pytest.approx(0.8)
    assert gap_per_cycle(model - 0.8 * cycles, model) == pytest.approx(-0.8)
    assert gap_per_cycle(model, model) == pytest.approx(0.0, abs=1e-12)
    # a common offset is no drift
    assert gap_per_cycle(model + 2.0, model) == pytest.approx(0.0, abs=1e-12)


def test_gap_per_cycle_weighs_the_later_cycles():
    gap = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    assert gap_per_cycle(gap, np.zeros(5)) == pytest.approx(10.0 / 30.0)


def test_gap_per_cycle_bad_input_raises():
    with pytest.raises(MeasureError):
        gap_per_cycle([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        gap_per_cycle([1.0], [1.0])
    with pytest.raises(MeasureError):
        gap_per_cycle([1.0, "x"], [1.0, 2.0])


def divided(count=200, start=3, ratio=16, shifts=(0.0,)):
    """Output edges and the feedback edges at every ratio-th of them, each moved by the next shift."""
    out = 1e-9 + T_OUT * np.arange(count)
    index = np.arange(start, count - ratio, ratio)
    return out, out[index] + np.resize(np.asarray(shifts, dtype=float), index.size)


def test_edge_counts_known_answer():
    out, fb = divided(shifts=[0.3e-12])
    counts, offset = edge_counts(fb, out)
    assert list(counts) == [16] * (fb.size - 1)
    assert offset == pytest.approx(-0.5 * T_OUT - 0.3e-12, abs=1e-15)

    # feedback edges 0.4 of a period after the output edges
    out, fb = divided(shifts=[0.4 * T_OUT])
    counts, offset = edge_counts(fb, out)
    assert list(counts) == [16] * (fb.size - 1)
    assert offset == pytest.approx(-0.9 * T_OUT, abs=1e-15)


def test_edge_counts_with_output_edges_on_the_feedback_edges():
    shifts = [0.04e-12, -0.75e-12, 0.6e-12, -0.1e-12, 0.2e-12, -0.5e-12]
    out, fb = divided(shifts=shifts)
    # counted up to each feedback edge, the same edges give 15 and 17
    edge_aligned = np.diff(np.searchsorted(out, fb, side="right"))
    assert 15 in edge_aligned and 17 in edge_aligned
    counts, offset = edge_counts(fb, out)
    assert list(counts) == [16] * (fb.size - 1)
    assert abs(offset + 0.5 * T_OUT) < 1e-12


def test_edge_counts_catch_a_wrong_count():
    out, fb = divided(shifts=[-0.2e-12, 0.3e-12])
    counts, _ = edge_counts(fb, np.delete(out, 3 + 16 * 2 + 8))
    assert list(counts[:4]) == [16, 16, 15, 16]
    counts, _ = edge_counts(fb, np.insert(out, 3 + 16 + 8, out[3 + 16 + 8] - 0.5 * T_OUT))
    assert list(counts[:3]) == [16, 17, 16]

    # a divider that divides by 15 once and by 17 once
    out = 1e-9 + T_OUT * np.arange(200)
    fb = out[[3, 19, 34, 50, 67, 83]] + 0.1e-12
    counts, _ = edge_counts(fb, out)
    assert list(counts) == [16, 15, 16, 17, 16]


def test_edge_counts_refuse_an_uncertain_window():
    out, fb = divided(shifts=[0.0, 0.0, 0.45 * T_OUT, 0.0])
    with pytest.raises(MeasureError):
        edge_counts(fb, out)


def test_edge_counts_bad_input_raises():
    out, fb = divided(shifts=[0.2e-12])
    with pytest.raises(MeasureError):
        edge_counts(fb, out[10:])
    with pytest.raises(MeasureError):
        edge_counts(fb, out[:-30])
    with pytest.raises(MeasureError):
        edge_counts(fb[::-1], out)
    with pytest.raises(MeasureError):
        edge_counts(fb[:1], out)
    with pytest.raises(MeasureError):
        edge_counts(fb, [])
    with pytest.raises(MeasureError):
        edge_counts(fb, np.where(np.arange(out.size) == 50, np.nan, out))
    with pytest.raises(MeasureError):
        edge_counts(fb, ["x"] * out.size)
    with pytest.raises(MeasureError):
        edge_counts(fb, out, margin=0.5)


def pulses(time, width, period=T_REF, delay=0.1e-9):
    """Trapezoid pulses of the given width at half height, one each period."""
    phase = (time - delay) % period
    rise = np.clip(phase / T_EDGE + 0.5, 0, 1)
    fall = np.clip((width - phase) / T_EDGE + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall) * (phase < period - T_EDGE)


def test_high_time_and_net_pulse():
    time = np.linspace(0, 6 * T_REF, 24001)
    up, dn = pulses(time, 60e-12), pulses(time, 45e-12)
    cycles = 0.05e-9 + T_REF * np.arange(6)
    assert np.diff(high_time(time, up, VDD / 2, cycles)) == pytest.approx([60e-12] * 5, rel=1e-3)
    assert net_pulse(time, up, dn, VDD / 2, cycles) == pytest.approx(15e-12, rel=1e-2)
    assert net_pulse(time, dn, up, VDD / 2, cycles) == pytest.approx(-15e-12, rel=1e-2)


def test_net_pulse_bad_input_raises():
    time = np.linspace(0, 2 * T_REF, 1001)
    up = pulses(time, 60e-12)
    with pytest.raises(MeasureError):
        net_pulse(time, up, up[:-1], VDD / 2, [0.1e-9, 1e-9])
    with pytest.raises(MeasureError):
        net_pulse(time, up, up, VDD / 2, [0.1e-9, 3 * T_REF])
    with pytest.raises(MeasureError):
        net_pulse(time, up, up, VDD / 2, [1e-9, 0.1e-9])


def test_area_between_of_a_pulse():
    time = np.linspace(0, 1e-9, 1001)
    baseline = np.full_like(time, 0.3)
    value = baseline + np.where((time >= 0.2e-9) & (time < 0.3e-9), 0.1, 0.0)
    assert area_between(time, value, baseline, 0.1e-9, 0.5e-9) == pytest.approx(0.1 * 0.1e-9, rel=2e-2)
    assert area_between(time, baseline, value, 0.1e-9, 0.5e-9) == pytest.approx(-0.1 * 0.1e-9, rel=2e-2)
    assert area_between(time, value, baseline, 0.35e-9, 0.5e-9) == pytest.approx(0.0, abs=1e-15)


def test_area_between_refuses_a_bad_window_or_input():
    time = np.linspace(0, 1e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        area_between(time, flat, flat, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        area_between(time, flat, flat, 0.6e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        area_between(time, flat[:50], flat, 0.1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        area_between(time, np.full_like(time, np.nan), flat, 0.1e-9, 0.5e-9)


# ----------------------------------------------------------------------------
# read_raw_last
# ----------------------------------------------------------------------------

def raw_text(points, names=(("time", "time"), ("v(a)", "voltage"), ("v(x.n#d)", "voltage"),
                           ("v(x.b)", "voltage"), ("vsup#branch", "current"))):
    lines = ["Title: * raw", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_raw_last_point_gives_node_voltages_only(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(raw_text([(1e-9, 0.1, 0.2, 0.3, -1e-6), (2e-9, 0.4, 0.5, 0.6, -2e-6)]))
    # the last point, not the first; no internal node, no current, no time
    assert read_raw_last(path) == {"a": pytest.approx(0.4), "x.b": pytest.approx(0.6)}


def test_raw_last_point_of_one_point(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(raw_text([(1e-9, 0.7, 0.2, 0.0, 0.0)]))
    assert read_raw_last(path) == {"a": pytest.approx(0.7), "x.b": pytest.approx(0.0)}


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw_last(tmp_path / "absent.raw")
    path = tmp_path / "held.raw"
    good = raw_text([(1e-9, 0.1, 0.2, 0.3, -1e-6), (2e-9, 0.4, 0.5, 0.6, -2e-6)])
    for bad in (good.replace("No. Points: 2", "No. Points: 3"),       # values short
                good.replace("No. Variables: 5", "No. Variables: x"),  # unreadable count
                good.replace("Values:", "Data:"),                      # binary or other file
                good.replace("\t6.000000000000000e-01", "\tnan-ish"),  # not a number
                good.rsplit("\n", 2)[0] + "\n",                        # last value cut off
                ""):
        path.write_text(bad)
        with pytest.raises(MeasureError):
            read_raw_last(path)
    path.write_text(raw_text([(1e-9, -1e-6)], names=(("time", "time"), ("vsup#branch", "current"))))
    with pytest.raises(MeasureError):
        read_raw_last(path)
