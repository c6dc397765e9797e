# ----------------------------------------------------------------------------
# test_loop_model.py: loop bench comparison with the z-domain model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from model import zmodel  # noqa: E402

PRESET = {"code_step_hz": 18e6, "kv_ghz_per_v": 8.2}
KICKS = {"up": 0.9e9, "down": -1.0e9}
CODE = 7.3


def predicted(fit, start=5e-12):
    cycles = loop.STEP_FIRST + 2 * loop.STEP_CYCLES + 1
    shifts = [loop.STEP if loop.STEP_FIRST <= cycle < loop.STEP_FIRST + loop.STEP_CYCLES else 0.0
              for cycle in range(cycles)]
    return zmodel.response(fit, loop.REF_HZ, 0, CODE, shifts, loop.PROP_CODE, start)


def test_fit_holds_target_and_gain_one_kicks():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    assert fit.frequency(0, CODE) == pytest.approx(loop.TARGET_GHZ * 1e9)
    assert fit.frequency(0, CODE + 1) - fit.frequency(0, CODE) == pytest.approx(18e6)
    gain = zmodel.GAIN_STEPS[loop.PROP_CODE]
    assert fit.kick_up_hz == pytest.approx(0.9e9 / gain)
    assert fit.kick_down_hz == pytest.approx(1.0e9 / gain)


def test_step_error_zero_for_the_model_itself():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    assert loop.step_model_error(fit, CODE, predicted(fit), 5e-12) == pytest.approx(0.0, abs=1e-6)


def test_step_error_catches_a_halved_correction():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    model = predicted(fit)
    # a loop whose correction is half the model's: error stays nearer the step
    slow = model.copy()
    for first in (loop.STEP_FIRST, loop.STEP_FIRST + loop.STEP_CYCLES):
        slow[first:first + 5] = model[first] + 0.5 * (model[first:first + 5] - model[first])
    assert loop.step_model_error(fit, CODE, slow, 5e-12) > 20


def test_step_error_catches_a_swapped_sign():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    assert loop.step_model_error(fit, CODE, -predicted(fit), 5e-12) > 100


def test_settling_error_zero_for_the_model_itself():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    acc = int(round(CODE * 1024))
    run = zmodel.run_locked(fit, loop.REF_HZ, 0, loop.TRACK_CYCLE - 1, acc, loop.PROP_CODE, track=False,
                            start_error_s=100e-12)
    errors = np.concatenate(([100e-12], run.errors))
    assert loop.settling_model_error(fit, CODE, errors) == pytest.approx(0.0, abs=1e-6)
    # a loop that ignores its error keeps the start error
    assert loop.settling_model_error(fit, CODE, np.full_like(errors, 100e-12)) > 50


def test_short_or_garbled_responses_raise():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    with pytest.raises((ValueError, IndexError)):
        loop.step_model_error(fit, CODE, np.zeros(3), 5e-12)
    with pytest.raises(ValueError):
        loop.model_fit({"code_step_hz": float("nan"), "kv_ghz_per_v": 8.2}, CODE, KICKS)
