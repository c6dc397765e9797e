# ----------------------------------------------------------------------------
# test_loop_runs.py: the loop bench's repeat of collapsed transistor runs
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import Future
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from model import spice  # noqa: E402

COLLAPSE = spice.SpiceError("twin: doAnalyses: TRAN:  Timestep too small; time = 1.88e-08")
OTHER = spice.SpiceError("twin: no operating point")


def done(error=None):
    future = Future()
    if error is None:
        future.set_result("log")
    else:
        future.set_exception(error)
    return future


class FakeRunner:
    """Hands out the futures of each resubmission in turn and records the steps asked for."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.submitted = []

    def submit(self, decks):
        self.submitted.append(sorted(decks))
        first, second = self.outcomes.pop(0)
        return {"twin": done(first), "stepped": done(second)}


def make_decks(steps):
    def make(step):
        steps.append(step)
        return {"twin": ("body", []), "stepped": ("body", [])}, []
    return make


def test_both_pass_at_the_first_step():
    steps = []
    runner = FakeRunner([])
    assert loop.run_transistors(runner, {"twin": done(), "stepped": done()}, make_decks(steps)) == "2p"
    assert steps == [] and runner.submitted == []


@pytest.mark.parametrize("first", [(COLLAPSE, None), (None, COLLAPSE)])
def test_a_collapse_of_either_repeats_both_finer(first):
    steps = []
    runner = FakeRunner([(None, None)])
    jobs = {"twin": done(first[0]), "stepped": done(first[1])}
    assert loop.run_transistors(runner, jobs, make_decks(steps)) == "1.9p"
    assert steps == ["1.9p"]
    assert runner.submitted == [["stepped", "twin"]]


def test_a_collapse_at_the_last_step_raises():
    runner = FakeRunner([(COLLAPSE, None)])
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        loop.run_transistors(runner, {"twin": done(COLLAPSE), "stepped": done()}, make_decks([]))


def test_another_failure_is_not_repeated():
    runner = FakeRunner([])
    with pytest.raises(spice.SpiceError, match="operating point"):
        loop.run_transistors(runner, {"twin": done(OTHER), "stepped": done()}, make_decks([]))
    assert runner.submitted == []
