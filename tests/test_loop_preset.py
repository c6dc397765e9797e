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


def test_code_is_interpolated_between_the_measured_rates():
    rates = {4: 5.98e9, 5: 6.01e9}
    code, move = loop.bracket_code(rates, 4, 6.0e9)
    assert move == 0
    assert code == pytest.approx(4 + 0.02 / 0.03)
    # the same pair given in the other order
    code, move = loop.bracket_code({5: 6.01e9, 4: 5.98e9}, 4, 6.0e9)
    assert (code, move) == (pytest.approx(4 + 0.02 / 0.03), 0)


@pytest.mark.parametrize("target, move", [(5.97e9, -1), (6.02e9, 1)])
def test_a_target_outside_the_pair_moves_it(target, move):
    code, found = loop.bracket_code({4: 5.98e9, 5: 6.01e9}, 4, target)
    assert found == move
    assert code == pytest.approx(4 + (target - 5.98e9) / 0.03e9)


def test_the_pair_does_not_move_past_the_codes():
    assert loop.bracket_code({0: 5.98e9, 1: 6.01e9}, 0, 5.9e9)[1] == 0
    assert loop.bracket_code({14: 5.98e9, 15: 6.01e9}, 14, 6.1e9)[1] == 0


def test_missing_or_falling_rates_raise():
    with pytest.raises(measure.MeasureError):
        loop.bracket_code({4: 5.98e9}, 4, 6.0e9)
    with pytest.raises(measure.MeasureError):
        loop.bracket_code({4: 6.01e9, 5: 5.98e9}, 4, 6.0e9)
    with pytest.raises(measure.MeasureError):
        loop.bracket_code({4: 6.0e9, 5: 6.0e9}, 4, 6.0e9)
    with pytest.raises(measure.MeasureError):
        loop.bracket_code({4: float("nan"), 5: 6.01e9}, 4, 6.0e9)


def test_rate_run_holds_the_code_with_the_proportional_path_off():
    nodes = {"vctl": 0.4, "xbias.n1": 0.3}
    lines = loop.rate_include(0.7, 20, 5, nodes, 8e-9)
    assert "rprop_en prop_en tie_low 1" in lines
    assert any(line.startswith(".tran 2p 8.0000n") for line in lines)
    # 5 x 1024 is loaded, bits 13 to 0
    logic = next(line for line in lines if line.startswith("alogic"))
    bits = logic.split("[")[1].split()[6:20]
    assert int("".join("1" if bit == "dhigh" else "0" for bit in bits), 2) == 5 * 1024
    closed = loop.transistor_include(0.7, {"band": 20, "code": 5}, nodes, [loop.LOAD_EDGE], [(0.0, 9e-9)], 8e-9)
    assert "rprop_en prop_en tie_high 1" in closed
