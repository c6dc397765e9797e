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


def sweep_table(bands, dac_band, order=None):
    keys = [(band, 0) for band in bands] + [(band, 15) for band in bands] + [(dac_band, code) for code in range(16)]
    if order:
        keys = order(keys)
    band_of = np.array([key[0] for key in keys], dtype=float)
    code_of = np.array([key[1] for key in keys], dtype=float)
    current = -(100e-6 + 28e-6 * band_of + 2e-6 * code_of)
    return {"v(vb)": band_of, "v(vc)": code_of, "i(v.xfix.xring.vpd)": current}


def test_split_points_takes_the_planned_settings_with_a_positive_current():
    bands, codes = dcmismatch.split_points(sweep_table([3, 4, 5], 4), [3, 4, 5], 4)
    assert bands[3, 15] == pytest.approx(100e-6 + 84e-6 + 30e-6)
    assert bands[5, 0] == pytest.approx(100e-6 + 140e-6)
    assert codes[7] == pytest.approx(100e-6 + 112e-6 + 14e-6)
    assert set(bands) == {(3, 0), (4, 0), (5, 0), (3, 15), (4, 15), (5, 15)}


def test_split_points_rejects_a_short_or_reordered_sweep():
    table = sweep_table([3, 4, 5], 4)
    with pytest.raises(MeasureError):
        dcmismatch.split_points({name: column[:-1] for name, column in table.items()}, [3, 4, 5], 4)
    with pytest.raises(MeasureError):
        dcmismatch.split_points(sweep_table([3, 4, 5], 4, order=lambda keys: keys[::-1]), [3, 4, 5], 4)
    with pytest.raises(MeasureError):
        dcmismatch.split_points({"v(vb)": table["v(vb)"], "v(vc)": table["v(vc)"]}, [3, 4, 5], 4)


def test_setting_drive_needs_consecutive_bands():
    assert len(dcmismatch.setting_drive([3, 4, 5], 4)) == 3
    with pytest.raises(MeasureError):
        dcmismatch.setting_drive([3, 5], 4)


# ---------------------------------------------------------------- seed figures
def ideal_ring(step=28e-6, reach=1.5, unit=None):
    """Currents of a ring whose DAC spans reach band steps, one unit a code."""
    unit = unit or step * reach / 15
    bands = {(band, code): 100e-6 + step * band + unit * code for band in range(4, 18) for code in (0, 15)}
    codes = 100e-6 + step * 10 + unit * np.arange(16)
    return bands, codes, unit


# 7.5 MHz per uA from 1.85 GHz puts band k at 2.6 + 0.21 k GHz at code 0
SLOPE, OFFSET = 7.5e12, 1.85e9


def test_seed_figures_of_an_ideal_ring():
    bands, codes, unit = ideal_ring()
    figures = ring_bench.seed_figures(bands, codes, SLOPE, OFFSET, unit)
    assert figures["overlap_pct"] == pytest.approx(50.0)
    assert figures["largest_step_lsb"] == pytest.approx(1.0)
    assert figures["carry_step_lsb"] == pytest.approx(1.0)


def test_seed_figures_find_a_short_band_and_a_reversed_carry():
    bands, codes, unit = ideal_ring()
    bands[8, 15] -= 0.3 * 28e-6       # band 8 reaches 20 % past band 9 in place of 50 %
    codes = codes.copy()
    codes[8:] -= 1.5 * unit           # code 8 falls half a unit below code 7
    figures = ring_bench.seed_figures(bands, codes, SLOPE, OFFSET, unit)
    assert figures["overlap_pct"] == pytest.approx(20.0)
    assert figures["overlap_band"] == 8
    assert figures["carry_step_lsb"] == pytest.approx(-0.5)
    assert figures["smallest_step_lsb"] == pytest.approx(-0.5)


def test_corner_figures_keep_the_worst_seed_in_both_orders():
    good = {"overlap_pct": 50.0, "largest_step_lsb": 1.1, "smallest_step_lsb": 0.9, "carry_step_lsb": 1.0}
    bad = {"overlap_pct": 10.0, "largest_step_lsb": 2.0, "smallest_step_lsb": -0.2, "carry_step_lsb": -0.2}
    for seeds in ([good] * 15 + [bad], [bad] + [good] * 15):
        figures = ring_bench.corner_figures(seeds)
        assert figures["overlap_worst_pct"] == pytest.approx(10.0)
        assert figures["step_largest_lsb"] == pytest.approx(2.0)
        assert figures["carry_smallest_lsb"] == pytest.approx(-0.2)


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


# ---------------------------------------------------------------- swept bands
def test_sweep_bands_cover_every_band():
    fit = zmodel.RingFit.load(ROOT / "tests" / "cases" / "fit_tt.json")
    assert ring_bench.sweep_bands(fit) == list(range(32))
