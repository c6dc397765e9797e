# ----------------------------------------------------------------------------
# test_dcc_bench.py: ring fixture and setting search of the corrector bench
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("dcc_bench", ROOT / "benches" / "dcc.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

from model import zmodel  # noqa: E402

FIT = zmodel.RingFit.load(ROOT / "tests" / "cases" / "fit_tt.json")


class FakeSeed:
    seed = 1
    path = "dcc_path__s1"
    definitions = ""


# ---------------------------------------------------------------- ring fixture
def test_ring_run_takes_the_ring_bench_drivers():
    body = bench.ring_body(FakeSeed(), 12, 5, 0.7, "klu")
    fixture = bench.ring.fixture(0.7, bench.ring.setting(12, 5), "klu")
    # Every driver of the ring bench is kept, each static line on its own kit inverter
    for line in fixture.splitlines():
        if line.startswith(("v", "xi", ".param")):
            assert line in body.splitlines()
    assert "xtrim " not in body and "xring " not in body
    path = [line for line in body.splitlines() if line.startswith("xpath ")]
    assert len(path) == 1 and path[0].split()[-1] == "dcc_path__s1"
    assert " trim0 trim1 trim2 trim3 trim4 trim5 " in path[0]
    # The trim code sits at the neutral code and does not share the DAC's code lines
    assert "vtrim5 trim5 0 0.7" in body and "vtrim0 trim0 0 0" in body
    assert not any(line.startswith("vcode0 code0 ") for line in body.splitlines())


# ---------------------------------------------------------------- setting search
def ring_of(scale):
    """A ring that runs at scale times the fit, as after a change of its control path."""
    return lambda runner, seed, band, code, target: scale * FIT.frequency(band, code)


@pytest.mark.parametrize("scale", [1.12, 0.9])
@pytest.mark.parametrize("target", [4.0e9, 6.0e9])
def test_setting_search_reaches_the_target_from_a_stale_fit(monkeypatch, scale, target):
    monkeypatch.setattr(bench, "probe", ring_of(scale))
    band, code, rate = bench.find_setting(None, FakeSeed(), FIT, target)
    assert rate == pytest.approx(scale * FIT.frequency(band, code))
    assert abs(rate / target - 1) <= bench.PROBE_TOLERANCE
    first_band, first_code = bench.setting(FIT, target)
    assert abs(scale * FIT.frequency(first_band, first_code) / target - 1) > 0.05


def test_setting_search_keeps_the_nearest_when_the_target_is_out_of_reach(monkeypatch):
    monkeypatch.setattr(bench, "probe", ring_of(2.0))
    band, code, rate = bench.find_setting(None, FakeSeed(), FIT, 4.0e9)
    assert (band, code) == (0, 0)
    assert rate == pytest.approx(2.0 * FIT.frequency(0, 0))


# ---------------------------------------------------------------- solver settings and the DC start
NO_POINT = "ring_s01_4g: The operating point could not be simulated successfully."


@pytest.fixture()
def fresh_order(monkeypatch):
    monkeypatch.setattr(bench.ring, "START_ORDER", bench.ring.StartOrder())
    monkeypatch.setattr(bench, "FALLBACKS", [])


def failing(fails, error=NO_POINT):
    """attempt(solver, nodesets) that fails its first `fails` calls and records each."""
    calls = []

    def attempt(solver, nodesets):
        calls.append((solver, list(nodesets)))
        if len(calls) <= fails:
            raise bench.spice.SpiceError(error)
        return "wave"
    return attempt, calls


def test_a_run_that_solves_takes_no_dc_point(fresh_order):
    attempt, calls = failing(0)
    asked = []
    assert bench.with_solvers("ring_s01_4g", attempt, lambda: asked.append(1) or [".nodeset v(vctl)=0.3"]) == "wave"
    assert calls == [(bench.ring.SOLVERS[0], [])] and asked == []
    assert not bench.ring.START_ORDER.dc_first and bench.FALLBACKS == []


def test_a_run_without_a_point_goes_on_to_the_dc_point_which_then_comes_first(fresh_order):
    attempt, calls = failing(len(bench.ring.SOLVERS))
    asked = []
    nodesets = lambda: asked.append(1) or [".nodeset v(vctl)=0.3"]  # noqa: E731
    assert bench.with_solvers("ring_s01_4g", attempt, nodesets) == "wave"
    assert [solver for solver, _ in calls] == [*bench.ring.SOLVERS, bench.ring.DC_TRIES[0]]
    assert calls[-1][1] == [".nodeset v(vctl)=0.3"] and all(not lines for _, lines in calls[:-1])
    assert bench.ring.START_ORDER.dc_first and asked == [1]
    attempt, calls = failing(0)
    bench.with_solvers("ring_s02_4g", attempt, nodesets)
    assert calls == [(bench.ring.DC_TRIES[0], [".nodeset v(vctl)=0.3"])]


def test_the_last_failure_and_other_errors_raise(fresh_order):
    attempt, calls = failing(len(bench.ring.SOLVERS) + len(bench.ring.DC_TRIES))
    with pytest.raises(bench.spice.SpiceError):
        bench.with_solvers("ring_s01_4g", attempt, lambda: [])
    assert len(calls) == len(bench.ring.SOLVERS) + len(bench.ring.DC_TRIES)
    attempt, calls = failing(1, error="ring_s01_4g: the run ended at 1e-9 s")
    with pytest.raises(bench.spice.SpiceError):
        bench.with_solvers("ring_s01_4g", attempt, lambda: [])
    assert len(calls) == 1
    # without a DC start only the solver settings are tried
    attempt, calls = failing(len(bench.ring.SOLVERS))
    with pytest.raises(bench.spice.SpiceError):
        bench.with_solvers("ring_s01_4g", attempt)
    assert len(calls) == len(bench.ring.SOLVERS)


def test_ring_run_takes_the_nodesets_it_is_given():
    body = bench.ring_body(FakeSeed(), 12, 5, 0.7, "klu", [".nodeset v(vctl)=0.31"])
    assert body.splitlines()[-1] == ".nodeset v(vctl)=0.31"
    assert ".nodeset" not in bench.ring_body(FakeSeed(), 12, 5, 0.7, "klu")
