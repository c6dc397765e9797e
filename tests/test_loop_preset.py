# ----------------------------------------------------------------------------
# test_loop_preset.py: loop bench band choice, kicks and code read-back
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from model import measure  # noqa: E402


def bands(*lines):
    """{band: {0: setting, 15: setting}} from (band, f at code 0, f at code 15) in GHz."""
    return {band: {0: {"f_ghz": low}, 15: {"f_ghz": high}} for band, low, high in lines}


def test_guess_scales_with_the_band_units():
    assert loop.band_guess(5.0, loop.PROBE_BAND) == pytest.approx(5.0)
    # band 0 keeps the base current alone
    assert loop.band_guess(5.0, 0) == pytest.approx(5.0 * loop.BASE_UNITS / (loop.BASE_UNITS + loop.PROBE_BAND))
    assert loop.band_guess(5.0, 20) > loop.band_guess(5.0, 19)


def test_bracket_moves_toward_the_target_in_both_directions():
    measured = bands((19, 5.7, 6.0), (20, 5.9, 6.2))
    assert loop.bracket(measured, 19, 5.95) == 0
    assert loop.bracket(measured, 19, 5.80) == -1
    assert loop.bracket(measured, 19, 6.10) == 1


def test_bracket_stops_at_the_ends():
    measured = bands((0, 2.5, 2.8), (1, 2.7, 3.0))
    assert loop.bracket(measured, 0, 2.0) == 0


@pytest.mark.parametrize("order", [(19, 20), (20, 19)])
def test_the_nearer_band_at_mid_code_is_kept(order):
    measured = bands((19, 5.7, 6.02), (20, 5.9, 6.2))
    band, code = loop.choose_band(measured, order, 6.0)
    assert band == 20
    assert code == pytest.approx(15 * (6.0 - 5.9) / 0.3)
    band, code = loop.choose_band(measured, order, 5.92)
    assert band == 19
    assert code == pytest.approx(15 * (5.92 - 5.7) / 0.32)


def test_a_band_that_cannot_reach_the_target_raises():
    with pytest.raises(measure.MeasureError):
        loop.choose_band(bands((19, 5.7, 5.8), (20, 5.9, 5.95)), (19, 20), 6.2)


def code_wave(codes, vdd=0.7):
    """DAC code lines held for a reference period each, with 10 ps edges."""
    time = np.linspace(0, len(codes) * loop.PERIOD, 4001)
    wave = {"time": time}
    index = np.minimum((time / loop.PERIOD).astype(int), len(codes) - 1)
    for bit in range(4):
        wave[f"v(dac_code{bit})"] = vdd * ((np.asarray(codes)[index] >> bit) & 1)
    return wave


def test_codes_are_read_back_with_their_bit_order():
    codes = [7, 8, 1, 14, 7]
    edges = np.arange(len(codes)) * loop.PERIOD
    assert list(loop.cycle_codes(code_wave(codes), edges, 0.7)) == codes


def test_a_record_shorter_than_the_cycles_raises():
    edges = np.arange(6) * loop.PERIOD
    with pytest.raises(measure.MeasureError):
        loop.cycle_codes(code_wave([7, 8, 7]), edges, 0.7)


def test_kick_from_the_pulses_ignores_a_fixed_offset():
    widths = np.array([20e-12, 40e-12, 100e-12])
    moved = 0.9e9 * widths / 6e9 + 0.3e-12
    assert loop.pulse_kick(widths, moved, 6e9) == pytest.approx(0.9e9)
    assert loop.pulse_kick(widths, -2 * moved, 6e9) == pytest.approx(-1.8e9)


def test_kick_needs_two_widths():
    with pytest.raises(measure.MeasureError):
        loop.pulse_kick([40e-12], [1e-12], 6e9)
    with pytest.raises(measure.MeasureError):
        loop.pulse_kick([40e-12, 40e-12], [1e-12, 1.1e-12], 6e9)
