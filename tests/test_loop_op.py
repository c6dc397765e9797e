# ----------------------------------------------------------------------------
# test_loop_op.py: the loop bench's analog operating point and its solver settings
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from model import spice  # noqa: E402

CIRCUIT = ["vsup vdd 0 0.735", "xtie_high 0 vdd_b tie_high TIEHIx1_ASAP7_75t_R"]
NO_POINT = ("op_start: Error: Transient op failed, timestep too small; Error: The operating point could not be "
            "simulated successfully.; trouble with node \"xtie_high.n_m0_g\"")


class FakeRunner:
    """Fails each deck whose solver line FAILS names; '' stands for the deck without one."""

    def __init__(self, fails, error=NO_POINT):
        self.fails, self.error, self.bodies = fails, error, []

    def one(self, name, body, expect=()):
        self.bodies.append(body)
        options = [line for line in body.splitlines() if line.startswith(".option")]
        solver = options[0][len(".option "):] if options else ""
        if solver in self.fails:
            raise spice.SpiceError(self.error)
        return f"log of {name}"


def test_a_point_that_solves_runs_once_as_before():
    runner = FakeRunner(fails=())
    assert loop.solve_op(runner, "op_start", CIRCUIT) == "log of op_start"
    assert runner.bodies == ["\n".join(CIRCUIT + [".control", "set num_threads=1", "op", "print all > nodes.txt",
                                                 "echo op_done = 1", ".endc"])]


def test_a_point_without_a_solution_tries_klu_next():
    runner = FakeRunner(fails=("",))
    loop.solve_op(runner, "op_start", CIRCUIT)
    assert len(runner.bodies) == 2
    assert ".option klu" in runner.bodies[1].splitlines()
    # the option comes before the control block and the circuit is the same
    lines = runner.bodies[1].splitlines()
    assert lines.index(".option klu") < lines.index(".control")
    assert lines[:len(CIRCUIT)] == CIRCUIT


def test_every_setting_is_tried_in_order_and_the_last_failure_raises():
    runner = FakeRunner(fails=loop.OP_SOLVERS)
    with pytest.raises(spice.SpiceError, match="operating point"):
        loop.solve_op(runner, "op_start", CIRCUIT)
    assert len(runner.bodies) == len(loop.OP_SOLVERS) == 4
    assert loop.OP_SOLVERS[0] == ""


@pytest.mark.parametrize("error", ["op_start: no such vector op_done", "op_start: exit code 1"])
def test_other_failures_are_not_retried(error):
    runner = FakeRunner(fails=("",), error=error)
    with pytest.raises(spice.SpiceError):
        loop.solve_op(runner, "op_start", CIRCUIT)
    assert len(runner.bodies) == 1


# ---------------------------------------------------------------- transistor run retry
STOPPED = ("transistor: doAnalyses: TRAN:  Timestep too small; time = 1.36004e-08, timestep = 2.5e-24: "
           "cause unrecorded.; run simulation(s) aborted")


class DeckRunner:
    """Records each transistor deck's largest step and fails the first `fails` with `error`."""

    def __init__(self, fails, error=STOPPED):
        self.fails, self.error, self.steps = fails, error, []

    def deck(self, name, deck, include):
        self.steps.append(include)
        if len(self.steps) <= self.fails:
            raise spice.SpiceError(self.error)


def test_transistor_run_that_solves_runs_once_at_its_step():
    runner = DeckRunner(fails=0)
    assert loop.run_transistor(runner, 0.7, lambda step: step) == 2.0
    assert runner.steps == ["2p"]


def test_transistor_run_stopped_on_a_small_step_runs_again_at_1_ps():
    runner = DeckRunner(fails=1)
    assert loop.run_transistor(runner, 0.7, lambda step: step) == 1.0
    assert runner.steps == ["2p", "1p"]


def test_transistor_run_at_1_ps_or_with_another_error_fails():
    runner = DeckRunner(fails=1)
    with pytest.raises(spice.SpiceError):
        loop.run_transistor(runner, 0.735, lambda step: step)
    assert runner.steps == ["1p"]
    runner = DeckRunner(fails=1, error="transistor: no run_done in the log")
    with pytest.raises(spice.SpiceError):
        loop.run_transistor(runner, 0.7, lambda step: step)
    assert runner.steps == ["2p"]
    runner = DeckRunner(fails=2)
    with pytest.raises(spice.SpiceError):
        loop.run_transistor(runner, 0.7, lambda step: step)
    assert runner.steps == ["2p", "1p"]
