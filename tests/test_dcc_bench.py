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
