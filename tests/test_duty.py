# ----------------------------------------------------------------------------
# test_duty.py: duty plant and the reference duty search
# ----------------------------------------------------------------------------

import pytest

from model.duty import DutyError, DutyPlant, binary_search, chopped_search

BINARY = [0.0025, 0.005, 0.01, 0.02, 0.04, 0.08]


# ---------------------------------------------------------------- trim
def test_neutral_code_keeps_raw_duty():
    plant = DutyPlant(0.47, BINARY)
    assert plant.duty(32) == pytest.approx(0.47)


def test_trim_follows_bit_weights():
    plant = DutyPlant(0.5, BINARY)
    assert plant.duty(33) == pytest.approx(0.5025)
    assert plant.duty(31) == pytest.approx(0.5 - 0.08 + 0.0775)
    assert plant.duty(63) == pytest.approx(0.5 + 0.0775)
    assert plant.duty(0) == pytest.approx(0.42)


def test_higher_code_higher_duty():
    plant = DutyPlant(0.5, BINARY)
    duties = [plant.duty(code) for code in range(64)]
    assert all(later > earlier for earlier, later in zip(duties, duties[1:]))


# ---------------------------------------------------------------- comparator
def test_cmp_high_means_duty_above_half_in_both_swap_states():
    above, below = DutyPlant(0.52, BINARY), DutyPlant(0.48, BINARY)
    for swap in (0, 1):
        assert above.decide(32, swap) == 1
        assert below.decide(32, swap) == 0


def test_offset_sign_follows_swap():
    plant = DutyPlant(0.495, BINARY, offset=0.01)
    assert plant.decide(32, 0) == 1
    assert plant.decide(32, 1) == 0
    plant = DutyPlant(0.505, BINARY, offset=-0.01)
    assert plant.decide(32, 0) == 0
    assert plant.decide(32, 1) == 1


# ---------------------------------------------------------------- searches
@pytest.mark.parametrize("raw, offset", [(0.47, 0.02), (0.53, -0.02), (0.53, 0.02), (0.47, -0.02)])
def test_chopped_search_cancels_offset(raw, offset):
    plant = DutyPlant(raw, BINARY, offset=offset)
    first, second, kept, failed = chopped_search(plant)
    assert not failed
    assert first != second
    assert abs(plant.duty(kept) - 0.5) <= 0.0025


def test_single_search_carries_offset():
    plant = DutyPlant(0.5, BINARY, offset=0.02)
    assert plant.duty(binary_search(plant, 0)) == pytest.approx(0.48, abs=0.003)
    assert plant.duty(binary_search(plant, 1)) == pytest.approx(0.52, abs=0.003)


@pytest.mark.parametrize("raw", [0.60, 0.40])
def test_unreachable_trim_fails(raw):
    plant = DutyPlant(raw, BINARY)
    assert not plant.reachable()
    assert chopped_search(plant)[3]


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("arguments", [
    dict(raw_duty=0.5, weights=BINARY[:5]),
    dict(raw_duty=1.2, weights=BINARY),
    dict(raw_duty="half", weights=BINARY),
    dict(raw_duty=0.5, weights=[*BINARY[:5], -0.08]),
    dict(raw_duty=0.5, weights=[*BINARY[:5], float("nan")]),
    dict(raw_duty=0.5, weights=BINARY, neutral=64),
])
def test_bad_plant_raises(arguments):
    with pytest.raises(DutyError):
        DutyPlant(**arguments)


@pytest.mark.parametrize("code, swap", [(64, 0), (-1, 0), (3.0, 0), (32, 2), (32, 0.5)])
def test_bad_decision_input_raises(code, swap):
    with pytest.raises(DutyError):
        DutyPlant(0.5, BINARY).decide(code, swap)
