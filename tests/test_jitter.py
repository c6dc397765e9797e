# ----------------------------------------------------------------------------
# test_jitter.py: timing spectra, integration and impulse sensitivity
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import jitter
from model.measure import MeasureError

REF = 375e6


# ---------------------------------------------------------------- spectra
@pytest.mark.parametrize("tone, amplitude", [(10e6, 2e-12), (40e6, 0.5e-12)])
def test_tone_inside_the_band_gives_its_rms(tone, amplitude):
    time = np.arange(16384) / REF
    errors = amplitude * np.sin(2 * np.pi * tone * time)
    rms = jitter.integrate(*jitter.timing_psd(errors, REF), 1e6, 100e6)
    assert rms == pytest.approx(amplitude / math.sqrt(2), rel=0.03)


def test_tone_outside_the_band_is_left_out():
    time = np.arange(16384) / REF
    errors = 2e-12 * np.sin(2 * np.pi * 150e6 * time)
    assert jitter.integrate(*jitter.timing_psd(errors, REF), 1e6, 100e6) < 0.05e-12


def test_white_samples_spread_over_the_nyquist_band():
    errors = np.random.default_rng(3).normal(0, 1e-12, 32768)
    rms = jitter.integrate(*jitter.timing_psd(errors, REF), 1e6, 100e6)
    assert rms == pytest.approx(1e-12 * math.sqrt(99e6 / (REF / 2)), rel=0.05)


def test_integrate_known_flat_spectrum():
    frequencies = np.linspace(0, 200e6, 101)
    assert jitter.integrate(frequencies, np.full(101, 1e-30), 1e6, 100e6) == pytest.approx(math.sqrt(99e6 * 1e-30))


def test_bad_spectra_raise():
    with pytest.raises(MeasureError):
        jitter.timing_psd([1e-12] * 10, REF)
    with pytest.raises(MeasureError):
        jitter.integrate([0, 1e6, 2e6], [1, 1, -1], 0.5e6, 1.5e6)
    with pytest.raises(MeasureError):
        jitter.integrate([0, 1e6, 2e6], [1, 1, 1], 0.5e6, 5e6)
    with pytest.raises(MeasureError):
        jitter.timing_psd([1e-12] * 100 + [float("nan")], REF)


def test_free_running_and_control_noise_fall_as_one_over_f_squared():
    low, high = jitter.free_running([1e6, 10e6], 1e-16, 0.0)
    assert low / high == pytest.approx(100)
    assert low == pytest.approx(1e-16 / (2 * np.pi * 1e6) ** 2)
    pink = jitter.free_running([1e6, 10e6], 0.0, 1e-12)
    assert pink[0] / pink[1] == pytest.approx(1000)
    vctl = jitter.control_noise([1e6], [1e-16], 8e9, 6e9)[0]
    assert vctl == pytest.approx(1e-16 * (8e9 / 6e9) ** 2 / (2 * np.pi * 1e6) ** 2)


# ---------------------------------------------------------------- impulse sensitivity
def kicked_edges(shifts, period=166e-12, spacing=3, lead=4):
    kicks, edges, offset = [], [], 0.0
    count = lead + spacing * len(shifts) + 2
    for index in range(count):
        edges.append(index * period + offset)
        step = (index - lead) // spacing
        if index >= lead and (index - lead) % spacing == 0 and step < len(shifts):
            kicks.append(index * period + 0.3 * period)
            offset += shifts[step]
    return np.array(edges), np.array(kicks)


def test_kick_shifts_recover_each_delay_with_its_sign():
    shifts = [1e-12, -0.5e-12, 0.2e-12, 2e-12]
    edges, kicks = kicked_edges(shifts)
    measured = jitter.kick_shifts(edges, kicks, 166e-12)
    assert np.allclose(measured, shifts, atol=1e-16)


def test_kick_shifts_hold_under_creep_and_close_kicks():
    shifts = [1e-12, -0.5e-12, 0.2e-12, 2e-12, -1.5e-12]
    edges, kicks = kicked_edges(shifts, spacing=2)
    index = np.arange(edges.size)
    creeping = edges + 0.002e-12 * index ** 2
    assert np.allclose(jitter.kick_shifts(creeping, kicks, 166e-12), shifts, atol=1e-15)


def test_kick_shifts_need_edges_on_both_sides():
    edges, kicks = kicked_edges([1e-12])
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges[:5], kicks, 166e-12)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges[::-1], kicks, 166e-12)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges, kicks - 10e-9, 166e-12)


def test_cycle_phase_and_periodic_interpolation():
    edges = np.array([0.0, 1.0, 2.0, 3.0])
    assert np.allclose(jitter.cycle_phase([0.25, 1.5, 2.9], edges), [0.25, 0.5, 0.9])
    with pytest.raises(MeasureError):
        jitter.cycle_phase([3.5], edges)
    values = jitter.periodic([0.9, 0.1, 0.5], [3.0, 1.0, 2.0], [0.0, 0.3])
    assert values == pytest.approx([2.0, 1.5])


def test_isf_rates_weigh_white_by_square_and_flicker_by_mean():
    sensitivity = np.array([1.0, -1.0, 2.0, 0.0])
    white = np.array([[1.0, 1.0, 1.0, 1.0], [0.0, 0.0, 4.0, 0.0]])
    flicker = np.array([[4.0, 4.0, 4.0, 4.0], [0.0, 0.0, 1.0, 0.0]])
    rate_white, rate_flicker = jitter.isf_rates(sensitivity, white, flicker)
    assert rate_white == pytest.approx((1 + 1 + 4) / 4 + 16 / 4)
    assert rate_flicker == pytest.approx((2 * (1 - 1 + 2) / 4) ** 2 + (2 / 4) ** 2)
    with pytest.raises(MeasureError):
        jitter.isf_rates(sensitivity, white[:, :3], flicker)
    with pytest.raises(MeasureError):
        jitter.isf_rates(sensitivity, -white, flicker)
