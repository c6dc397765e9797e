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
    assert len(runner.bodies) == len(loop.OP_SOLVERS) == 5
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
    """Records each transistor deck's include and fails the first `fails` with `error`."""

    def __init__(self, fails, error=STOPPED):
        self.fails, self.error, self.steps, self.events = fails, error, [], []
        self.records = {"rate_code5": {"wall_s": 1.0}, "open": {"wall_s": 2.0}, "sweep_b20": {"wall_s": 3.0}}

    def deck(self, name, deck, include):
        self.steps.append(include)
        if len(self.steps) <= self.fails:
            raise spice.SpiceError(self.error)

    def keep_stopped(self, name, started, kept):
        self.events.append(("stopped", name, kept))

    def set_aside(self, names, suffix):
        self.events.append(("aside", tuple(names), suffix))
        loop.Runner.set_aside(self, names, suffix)


def again_at(calls):
    """again(step) of the bench: records its step and gives an include that names it."""
    def again(step):
        calls.append(step)
        return {"include": f"again {step}", "preset": {"code": 5.5}}
    return again


def test_transistor_run_that_solves_runs_once_at_its_step():
    runner, calls = DeckRunner(fails=0), []
    assert loop.run_transistor(runner, 0.7, lambda step: step, again_at(calls)) == (2.0, None)
    assert runner.steps == ["2p"]
    assert calls == [] and runner.events == []


def test_transistor_run_stopped_on_a_small_step_runs_rates_and_open_again_at_1_ps():
    runner, calls = DeckRunner(fails=1), []
    step, redone = loop.run_transistor(runner, 0.7, lambda step: step, again_at(calls))
    assert step == 1.0 and redone["preset"] == {"code": 5.5}
    # the rate runs and the open run are made again at 1 ps before the transistor run
    assert calls == ["1p"]
    assert runner.steps == ["2p", "again 1p"]
    assert runner.events[0] == ("stopped", "transistor", "transistor_stopped_2p")
    # the first rate and open runs keep their statistics under their step; others stay
    assert set(runner.records) == {"rate_code5_2p", "open_2p", "sweep_b20"}


def test_transistor_run_at_1_ps_or_with_another_error_fails():
    runner, calls = DeckRunner(fails=1), []
    with pytest.raises(spice.SpiceError):
        loop.run_transistor(runner, 0.735, lambda step: step, again_at(calls))
    assert runner.steps == ["1p"] and calls == []
    runner = DeckRunner(fails=1, error="transistor: no run_done in the log")
    with pytest.raises(spice.SpiceError):
        loop.run_transistor(runner, 0.7, lambda step: step, again_at(calls))
    assert runner.steps == ["2p"] and calls == []
    runner = DeckRunner(fails=2)
    with pytest.raises(spice.SpiceError):
        loop.run_transistor(runner, 0.7, lambda step: step, again_at(calls))
    assert runner.steps == ["2p", "again 1p"] and calls == ["1p"]


def test_rate_and_open_runs_take_the_step_they_are_given():
    nodes = {}
    rate = loop.rate_include(0.7, 20, 5, nodes, 8e-9, "1p")
    assert [line for line in rate if line.startswith(".tran")] == [".tran 1p 8.0000n 0 1p uic"]
    assert any(line.startswith(".tran 2p ") for line in loop.rate_include(0.7, 20, 5, nodes, 8e-9))
    opened = loop.open_include(0.7, {"band": 20, "code": 5}, nodes, "1p")
    assert any(line.startswith(".tran 1p ") for line in opened)
    assert any(line.startswith(".tran 2p ") for line in loop.open_include(0.7, {"band": 20, "code": 5}, nodes))


def test_corrected_preset_takes_code_step_and_start_from_the_rate_runs():
    rates = {"code": 5.6, "lower": 5, "step_hz": 20e6, "low": {"rate": 5.99e9, "creep": 0.0, "stop": 8e-9},
             "high": {"rate": 6.01e9, "creep": 0.0, "stop": 8e-9}, "settled": True}
    sweep = {"band": 20, "code": 5.2, "code_step_hz": 25e6}
    corrected = loop.corrected_preset(sweep, rates)
    assert corrected["code"] == 5.6 and corrected["open_step_hz"] == 20e6 and corrected["code_step_hz"] == 25e6
    assert corrected["start_code"] == 6 and corrected["start_hz"] == pytest.approx(6.01e9)
    assert sweep["code"] == 5.2        # the sweep's preset is left as it was
    figures = loop.rate_run_figures(rates)
    assert figures["open_low_ghz"] == pytest.approx(5.99) and figures["open_high_code"] == 6


def test_the_retry_tells_where_the_run_stopped_without_ngspice_s_words(capsys):
    runner, calls = DeckRunner(fails=1), []
    loop.run_transistor(runner, 0.7, lambda step: step, again_at(calls))
    told = capsys.readouterr().err
    assert "transistor run at 2ps stopped on a step too small at 13.60 ns" in told
    assert "transistor_stopped_2p.log" in told and "again at 1p" in told
    assert "Timestep" not in told and "aborted" not in told


def test_a_stopped_run_keeps_its_log_and_statistics(tmp_path):
    runner = loop.Runner(None, None, tmp_path)
    (tmp_path / "transistor").mkdir()
    (tmp_path / "transistor" / "transistor.log").write_text("Transient iterations = 400\n"
                                                            "Transient timepoints = 100\n"
                                                            "Transient analysis time = 12.5\n")
    runner.keep_stopped("transistor", loop.clock.monotonic(), "transistor_stopped_2p")
    assert (tmp_path / "transistor" / "transistor_stopped_2p.log").read_text().startswith("Transient iterations")
    figures = runner.figures()
    assert figures["cpu_s_transistor_stopped_2p"] == 12.5
    assert figures["iterations_per_point_transistor_stopped_2p"] == 4.0
    runner.pool.shutdown()


def test_inline_runner_runs_each_deck_before_it_returns(tmp_path):
    runner = loop.Runner(None, None, tmp_path)
    ran = []
    runner.deck = lambda name, deck, include: ran.append(name) or f"log of {name}"
    inline = runner.inline()
    future = inline.submit_deck("rate_code5", "deck", [])
    assert ran == ["rate_code5"] and future.done() and future.result() == "log of rate_code5"
    assert inline.workdir == runner.workdir

    def stopped(name, deck, include):
        raise spice.SpiceError(f"{name}: Timestep too small")
    runner.deck = stopped
    future = inline.submit_deck("rate_code6", "deck", [])
    with pytest.raises(spice.SpiceError):
        future.result()
    runner.pool.shutdown()
