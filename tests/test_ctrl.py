# ----------------------------------------------------------------------------
# test_ctrl.py: reset test of ustrel_ctrl and the co-simulation helpers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from model import cosim, zmodel

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from harness import HarnessError, band_from_therm  # noqa: E402


def stand_in_fit(path):
    """Ring of equal bands, 2.6 GHz plus 175 MHz a band, 18 MHz a code."""
    fit = zmodel.RingFit("tt", [2.6e9 + 0.175e9 * band for band in range(32)], [18e6] * 32,
                         [0.0] * 32, 9e9, 0.9e9, 0.9e9, 1e-10)
    fit.save(path)
    return path


# ---------------------------------------------------------------- reset test
def test_reset_outputs_known(tmp_path):
    passed, log = cosim.reset_test(tmp_path)
    assert passed, log


def test_reset_test_catches_unknown_output(tmp_path):
    top = Path(cosim.ROOT / "rtl" / "ustrel_ctrl.sv").read_text()
    line = "      dcc_code    <= 6'd32;\n"
    assert top.count(line) == 1
    broken = tmp_path / "ustrel_ctrl.sv"
    broken.write_text(top.replace(line, ""))
    sources = [source for source in cosim.RTL if source.name != "ustrel_ctrl.sv"] + [broken]
    passed, log = cosim.reset_test(tmp_path, sources)
    assert not passed
    assert "FAIL" in log


def test_reset_test_without_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError):
        cosim.reset_test(tmp_path)


# ---------------------------------------------------------------- lock time
def test_lock_time_on_stand_in_fit(tmp_path):
    seconds = cosim.lock_time(stand_in_fit(tmp_path / "fit.json"), 250e6, tmp_path / "run")
    assert 2.0e-6 < seconds < 5.0e-6


# Fits of the three corners with the DAC gain at plus and minus three sigma
# (9 %) and at three of the measured sigma (44 %), the 4 GHz target placed at a
# code of its band, near the middle and at both ends
LOCK_LIMIT_S = 5e-6


def placed_fit(corner, gain, code, path):
    fit = zmodel.RingFit.load(Path(__file__).resolve().parent / "cases" / f"fit_{corner}.json")
    fit.slope_hz = [slope * gain for slope in fit.slope_hz]
    fit.curve_hz = [curve * gain for curve in fit.curve_hz]
    shift = 4e9 - fit.frequency(fit.band_for(4e9), code)
    fit.base_hz = [base + shift for base in fit.base_hz]
    fit.save(path)
    return path


LOCK_CASES = [(corner, gain, code) for corner in ("tt", "ss", "ff") for gain in (0.91, 1.09)
              for code in (6.5, 8.5)]
LOCK_CASES += [(corner, gain, code) for corner in ("tt", "ss", "ff") for gain in (0.56, 1.44)
               for code in (0.5, 14.5)]


@pytest.mark.parametrize("corner, gain, code", LOCK_CASES)
def test_lock_time_with_dac_gain_spread(tmp_path, corner, gain, code):
    seconds = cosim.lock_time(placed_fit(corner, gain, code, tmp_path / "fit.json"), 250e6, tmp_path / "run")
    assert seconds <= LOCK_LIMIT_S


def test_lock_time_without_fit_raises(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.lock_time(tmp_path / "missing.json", 250e6, tmp_path)


def test_lock_time_beyond_reach_raises(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.lock_time(stand_in_fit(tmp_path / "fit.json"), 120e6, tmp_path / "run")


def test_lock_time_garbled_fit_raises(tmp_path):
    garbled = tmp_path / "fit.json"
    garbled.write_text('{"corner": "tt", "base_hz": [1, 2')
    with pytest.raises(cosim.CosimError):
        cosim.lock_time(garbled, 250e6, tmp_path / "run")


# ---------------------------------------------------------------- results file
RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_tt_250" classname="ctrl_cases"/>
<testcase name="midway_tt_above" classname="ctrl_cases"><failure message="band 9, expected 7 or 8"/></testcase>
<testcase name="reference_jump" classname="ctrl_cases"><error message="timed out"/></testcase>
<testcase name="duty_unreachable" classname="ctrl_cases"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_results_read_each_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcomes = cosim.results(path)
    assert outcomes["lock_tt_250"] == (True, "")
    assert outcomes["midway_tt_above"] == (False, "band 9, expected 7 or 8")
    assert outcomes["reference_jump"][0] is False
    assert outcomes["duty_unreachable"][0] is False


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>", "\x00\x17garbled"])
def test_results_garbled_raise(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(cosim.CosimError):
        cosim.results(path)


def test_results_missing_raise(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.results(tmp_path / "results.xml")


# ---------------------------------------------------------------- band code
@pytest.mark.parametrize("value, band", [(0, 0), (1, 1), (0b111, 3), ((1 << 31) - 1, 31)])
def test_thermometer_decodes(value, band):
    assert band_from_therm(value) == band


@pytest.mark.parametrize("value", [0b10, 0b101, 1 << 30])
def test_thermometer_gap_raises(value):
    with pytest.raises(HarnessError):
        band_from_therm(value)
