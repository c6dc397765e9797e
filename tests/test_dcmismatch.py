# ----------------------------------------------------------------------------
# test_dcmismatch.py: DC mismatch decks, their tables and the seed figures
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import dcmismatch, zmodel
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring_bench = load("ring_mismatch_bench", "benches/ring_mismatch.py")
model_bench = load("model_bench_steps", "benches/model.py")

RING = """.subckt ring vctl vmid en ck ckb nbias vdd vss
Npd   ps   ps    vdd  vdd pmos_lvt l=40n nfin=1008  $ sum diode
Nbase ps   nbias vss  vss nmos_lvt l=60n nfin=798
.ends ring
.subckt dac code0 pbias vctl vdd vss
Nmin vctl pbias vdd vdd pmos_lvt l=60n nfin=899
.ends dac
"""


# ---------------------------------------------------------------- netlist text
def test_probed_ring_feeds_ps_through_the_probe():
    text = dcmismatch.probed_ring(RING)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt ring_dc ")
    assert any(line.split()[:4] == ["Npd", "psd", "ps", "vdd"] for line in lines)
    assert "vpd psd ps 0" in lines
    assert lines[-1] == ".ends ring_dc"
    assert "Nmin" not in text


def test_probed_ring_needs_its_sum_diode():
    with pytest.raises(MeasureError):
        dcmismatch.probed_ring(RING.replace("Npd   ps   ps", "Npx   ps   ps"))
    with pytest.raises(MeasureError):
        dcmismatch.probed_ring(".subckt other a b\n.ends other\n")


def test_seeded_copies_carry_their_seed():
    wrapper = ".subckt top a b\nxd a b c d e dac\n.ends top\n"
    netlist = RING.replace("code0 pbias vctl vdd vss", "a b c d e")
    first, name_first = dcmismatch.seeded(netlist, wrapper, "top", 1)
    second, name_second = dcmismatch.seeded(netlist, wrapper, "top", 2)
    assert name_first != name_second
    assert "__s1m" in name_first and "__s2m" in name_second
    assert "delvtrand=" in first and "__mm" not in first
    assert dcmismatch.seeded(netlist, wrapper, "top", None) == ("", "top")


# ---------------------------------------------------------------- tables
def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return path


def test_dac_levels_by_seed(tmp_path):
    codes = np.arange(16)
    rows = np.column_stack([codes, 0.36 + 2e-3 * codes, 0.36 + 3e-3 * codes])
    table = dcmismatch.read_columns(write(tmp_path / "t.txt", ["v(vc)", "v(vctl_nominal)", "v(vctl_s1)"], rows))
    assert dcmismatch.level_column(table, None, "vctl")[15] == pytest.approx(0.39)
    assert dcmismatch.level_column(table, 1, "vctl")[15] == pytest.approx(0.405)
    with pytest.raises(MeasureError):
        dcmismatch.level_column(table, 2, "vctl")


def test_tables_reject_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        dcmismatch.read_columns(write(tmp_path / "empty.txt", ["v(vc)"], []))
    bad = tmp_path / "bad.txt"
    bad.write_text("v(vc) v(x)\n1 abc\n")
    with pytest.raises(MeasureError):
        dcmismatch.read_columns(bad)
    short = tmp_path / "short.txt"
    short.write_text("v(vc) v(x)\n1\n")
    with pytest.raises(MeasureError):
        dcmismatch.read_columns(short)
    codes = {"v(vc)": np.arange(15.0), "v(vctl_nominal)": np.zeros(15)}
    with pytest.raises(MeasureError):
        dcmismatch.level_column(codes, None, "vctl")


def sweep_table(settings, order=None):
    keys = list(settings)
    if order:
        keys = order(keys)
    band_of = np.array([key[0] for key in keys], dtype=float)
    code_of = np.array([key[1] for key in keys], dtype=float)
    current = -(100e-6 + 28e-6 * band_of + 2e-6 * code_of)
    return {"v(vb)": band_of, "v(vc)": code_of, "i(v.xfix.xring.vpd)": current}


PLAN = [(3, 0), (4, 0), (5, 0), (3, 15), (4, 15), (5, 15), (0, 1), (31, 14)]


def test_split_points_takes_the_planned_settings_with_a_positive_current():
    currents = dcmismatch.split_points(sweep_table(PLAN), PLAN)
    assert currents[3, 15] == pytest.approx(100e-6 + 84e-6 + 30e-6)
    assert currents[5, 0] == pytest.approx(100e-6 + 140e-6)
    assert currents[31, 14] == pytest.approx(100e-6 + 868e-6 + 28e-6)
    assert set(currents) == set(PLAN)


def test_split_points_rejects_a_short_or_reordered_sweep():
    table = sweep_table(PLAN)
    with pytest.raises(MeasureError):
        dcmismatch.split_points({name: column[:-1] for name, column in table.items()}, PLAN)
    with pytest.raises(MeasureError):
        dcmismatch.split_points(sweep_table(PLAN, order=lambda keys: keys[::-1]), PLAN)
    with pytest.raises(MeasureError):
        dcmismatch.split_points({"v(vb)": table["v(vb)"], "v(vc)": table["v(vc)"]}, PLAN)


def test_setting_drive_steps_to_each_setting():
    lines = dcmismatch.setting_drive([(3, 0), (4, 0), (4, 15), (0, 1)])
    band, code = lines[1], lines[2]
    assert band.startswith("bvb vb 0 v = 3 + 1 * (v(vs) > 0.5 ? 1 : 0)")
    assert "-4 * (v(vs) > 2.5 ? 1 : 0)" in band
    assert code == "bvc vc 0 v = 0 + 15 * (v(vs) > 1.5 ? 1 : 0) + -14 * (v(vs) > 2.5 ? 1 : 0)"
    with pytest.raises(MeasureError):
        dcmismatch.setting_drive([])


# ---------------------------------------------------------------- seed figures
def ideal_ring(step=28e-6, reach=1.5, base=100e-6):
    """Currents of a ring whose DAC spans reach band steps, one unit a code."""
    unit = step * reach / 15
    return {(band, code): base + step * band + unit * code
            for band, code in ring_bench.sweep_settings()}


# 7.5 MHz per uA from 1.85 GHz puts band k at 2.6 + 0.21 k GHz at code 0
LINE = lambda current: 1.85e9 + 7.5e12 * current  # noqa: E731


def test_seed_figures_of_an_ideal_ring():
    nominal = ideal_ring()
    figures = ring_bench.seed_figures(nominal, LINE, nominal, 16)
    assert figures["overlap_pct"] == pytest.approx(50.0)
    assert figures["f_low_ghz"] == pytest.approx(2.6 + 0.21 * 1.5 / 15)
    assert figures["f_high_ghz"] == pytest.approx(2.6 + 0.21 * 31 + 0.21 * 1.5 * 14 / 15)
    assert figures["reach_ratio"] == pytest.approx(1.0)
    assert figures["current_ratio"] == pytest.approx(1.0)


def test_seed_figures_find_a_short_band_a_lost_reach_and_a_low_current():
    nominal = ideal_ring()
    currents = dict(nominal)
    currents[8, 15] -= 0.3 * 28e-6       # band 8 reaches 20 % past band 9 in place of 50 %
    figures = ring_bench.seed_figures(currents, LINE, nominal, 8)
    assert figures["overlap_pct"] == pytest.approx(20.0)
    assert figures["overlap_band"] == 8
    assert figures["reach_ratio"] == pytest.approx(0.8)
    low = ideal_ring(base=50e-6)
    figures = ring_bench.seed_figures(low, LINE, nominal, 8)
    middle = 100e-6 + 28e-6 * 8 + 28e-6 * 0.75
    assert figures["current_ratio"] == pytest.approx((middle - 50e-6) / middle)
    assert figures["f_high_ghz"] == pytest.approx(2.6 + 0.21 * 31 + 0.21 * 1.5 * 14 / 15 - 0.375)


def test_seed_figures_need_every_setting():
    nominal = ideal_ring()
    currents = dict(nominal)
    del currents[31, 14]
    with pytest.raises(MeasureError):
        ring_bench.seed_figures(currents, LINE, nominal, 8)


def seed(overlap, low, high, reach=1.0, current=1.0):
    return {"overlap_pct": overlap, "f_low_ghz": low, "f_high_ghz": high, "reach_ratio": reach,
            "current_ratio": current}


def test_corner_figures_keep_the_worst_seed_in_both_orders():
    good = seed(50.0, 3.0, 7.0)
    bad = seed(-10.0, 4.2, 5.8, reach=0.4, current=0.7)
    for seeds in ([good] * 15 + [bad], [bad] + [good] * 15):
        figures = ring_bench.corner_figures(seeds)
        # mean 46.25 less three sigma of 15 is 1.25, so the worst seed decides
        assert figures["overlap_pct"] == pytest.approx(-10.0)
        assert figures["overlap_worst_seed_pct"] == pytest.approx(-10.0)
        assert figures["f_low_ghz"] == pytest.approx(4.2)
        assert figures["f_high_ghz"] == pytest.approx(5.8)
        assert figures["current_low_ratio"] == pytest.approx(0.7)
        assert figures["current_high_ratio"] == pytest.approx(1.0)


def test_corner_figures_take_the_mean_less_three_sigma_when_it_is_worse():
    seeds = [seed(value, 3.0, 7.0) for value in (20.0, 40.0) * 8]
    figures = ring_bench.corner_figures(seeds)
    sigma = float(np.std([20.0, 40.0] * 8, ddof=1))
    assert figures["overlap_pct"] == pytest.approx(30.0 - 3 * sigma)
    assert figures["overlap_worst_seed_pct"] == pytest.approx(20.0)


# ---------------------------------------------------------------- rate line
def test_rate_line_returns_the_known_quadratic():
    currents = np.array([300e-6, 500e-6, 700e-6, 900e-6, 1100e-6])
    rates = 1e9 + 7e12 * currents - 1e15 * currents ** 2
    to_hz, residual = ring_bench.rate_line(currents, rates)
    assert to_hz(800e-6) == pytest.approx(5.96e9, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_rate_line_rejects_garbled_points():
    currents = [300e-6, 500e-6, 700e-6, 900e-6, 1100e-6]
    rates = [3e9, 4e9, 5e9, 6e9, 7e9]
    with pytest.raises(MeasureError):
        ring_bench.rate_line(currents[:3], rates[:3])
    with pytest.raises(MeasureError):
        ring_bench.rate_line(currents, rates[:4] + [float("nan")])
    with pytest.raises(MeasureError):
        ring_bench.rate_line(currents[::-1], rates)
    with pytest.raises(MeasureError):
        ring_bench.rate_line(currents, [3e9, 4e9, 6e9, 6e9, 7e9])


# ---------------------------------------------------------------- model bench step
def test_with_step_scales_the_step_and_keeps_the_operating_rate():
    fit = zmodel.RingFit.load(ROOT / "tests" / "cases" / "fit_tt.json")
    band = 19
    scaled = model_bench.with_step(fit, band, 8.4, 1.5)
    assert scaled.frequency(band, 8.4) == pytest.approx(fit.frequency(band, 8.4))
    step = fit.frequency(band, 9) - fit.frequency(band, 8)
    assert scaled.frequency(band, 9) - scaled.frequency(band, 8) == pytest.approx(1.5 * step)
    assert scaled.frequency(band + 1, 3) == fit.frequency(band + 1, 3)
    for ratio in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            model_bench.with_step(fit, band, 8.4, ratio)
    assert dataclasses.asdict(fit) != dataclasses.asdict(scaled)


# ---------------------------------------------------------------- swept settings
def test_sweep_settings_cover_every_band_and_the_range_ends():
    settings = ring_bench.sweep_settings()
    assert len(settings) == len(set(settings)) == 66
    assert {(band, code) for band in range(32) for code in (0, 15)} < set(settings)
    assert settings[-2:] == [(0, 1), (31, 14)]


# ---------------------------------------------------------------- record
def test_report_needs_every_corner_and_figure(tmp_path):
    with pytest.raises(SystemExit):
        ring_bench.report([tmp_path / "absent"], tmp_path / "out.rst")
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / ring_bench.SUMMARY).write_text('{"corner": "tt", "date": "x", "sigma_vt_v": 0.025, '
                                             '"figures": {"overlap_pct": 1.0}}')
    with pytest.raises(SystemExit):
        ring_bench.report([folder], tmp_path / "out.rst")
    assert not (tmp_path / "out.rst").exists()
