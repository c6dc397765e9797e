# ----------------------------------------------------------------------------
# test_model_bench.py: netlist probe, noise tables and fit rows of the model bench
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

RING = """.subckt other x y
R1 x y 1k
.ends other
.subckt ring vctl vmid en
+ ck vdd vss
Npd ps ps vdd vdd pmos_lvt l=40n nfin=72
Nnx nx nx vss vss nmos_lvt l=40n nfin=64
Np1 a c vdd vdd pmos_lvt l=20n nfin=128
Np2 b a vdd vdd pmos_lvt l=20n nfin=128
Np3 c b vdd vdd pmos_lvt l=20n nfin=128
.ends ring
"""


# ---------------------------------------------------------------- ring probe
def test_probe_brings_out_the_stage_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    text = bench.probe_ring(netlist, tmp_path / "run").read_text()
    assert text.splitlines()[0] == ".subckt ring_probe vctl vmid en ck vdd vss a b c ps nx"
    assert "Np3 c b vdd" in text and "R1" not in text
    assert text.rstrip().endswith(".ends ring_probe")


@pytest.mark.parametrize("text", [RING.replace(" c ", " q "), RING.replace(".subckt ring ", ".subckt rung "),
                                  ""])
def test_probe_without_ring_or_node_raises(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(MeasureError):
        bench.probe_ring(netlist, tmp_path / "run")


# ---------------------------------------------------------------- noise tables
def test_noise_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "node.txt"
    path.write_text(" frequency onoise_n.xring.nps1 onoise_n.xring.nps1_1overf onoise_n.xring.nps1_id\n"
                    " 1e6 2e-12 1e-12 5e-13\n 1e8 1e-12 1e-13 5e-13\n")
    table = bench.read_table(path)
    assert np.allclose(table["onoise_n.xring.nps1"], [2e-12, 1e-12])
    assert bench.devices(table) == ["onoise_n.xring.nps1"]


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " frequency onoise_spectrum\n 1e6\n",
                                  " frequency onoise_spectrum\n 1e6 bad\n"])
def test_garbled_noise_table_raises(tmp_path, text):
    path = tmp_path / "node.txt"
    path.write_text(text)
    with pytest.raises((MeasureError, ValueError)):
        bench.read_table(path)


def test_sources_fall_in_their_groups():
    assert bench.group_of("onoise_r.xbias.rfr") == "bias"
    assert bench.group_of("onoise_n.xdac.nmin") == "dac"
    assert bench.group_of("onoise_n.xring.npd") == "ring_control"
    assert bench.group_of("onoise_n.xprop.nsa") == "prop"
    assert bench.group_of("onoise_n.xicode0.mm0") == "lines"


def test_node_noise_splits_white_and_flicker(tmp_path):
    names = " ".join(f"onoise_n.xring.{device} onoise_n.xring.{device}_1overf" for device in bench.STAGE_ONE)
    for index in range(bench.BIAS_POINTS):
        low = " ".join("5e-12 4e-12" for _ in bench.STAGE_ONE)
        high = " ".join("3e-12 4e-13" for _ in bench.STAGE_ONE)
        (tmp_path / f"node_{index:02d}.txt").write_text(f" frequency {names}\n 1e6 {low}\n 1e8 {high}\n")
    white, flicker = bench.node_noise(tmp_path)
    assert white.shape == (len(bench.STAGE_ONE), bench.BIAS_POINTS)
    assert np.allclose(white, 9e-24 - 1.6e-25)
    assert np.allclose(flicker, 16e-24 * 1e6)
    (tmp_path / "node_03.txt").write_text(" frequency onoise_spectrum\n 1e6 1e-12\n 1e8 1e-12\n")
    with pytest.raises(MeasureError):
        bench.node_noise(tmp_path)


# ---------------------------------------------------------------- fit rows
def test_kick_rows_get_an_idle_rate_from_their_band_line():
    plan = [{"band": 19, "code": 0, "drive": "off", "f_ghz": 5.9, "vctl": 0.367},
            {"band": 19, "code": 15, "drive": "off", "f_ghz": 6.2, "vctl": 0.401},
            {"band": 19, "code": 8, "drive": "up", "f_ghz": 6.7, "vctl": 0.48}]
    rows = bench.rows(plan)
    idle = [row for row in rows if row["drive"] == "idle"]
    assert len(idle) == 1 and idle[0]["code"] == 8
    assert idle[0]["f_hz"] == pytest.approx(5.9e9 + 8 / 15 * 0.3e9)
    with pytest.raises(KeyError):
        bench.rows(plan[1:])


def test_kick_rows_take_the_plain_run_at_their_code_as_idle():
    plan = [{"band": 8, "code": 8, "drive": "off", "f_ghz": 4.02, "vctl": 0.385},
            {"band": 8, "code": 8, "drive": "up", "f_ghz": 4.94, "vctl": 0.49},
            {"band": 8, "code": 8, "drive": "down", "f_ghz": 3.07, "vctl": 0.27},
            {"band": 19, "code": 0, "drive": "off", "f_ghz": 5.9, "vctl": 0.367},
            {"band": 19, "code": 15, "drive": "off", "f_ghz": 6.2, "vctl": 0.401},
            {"band": 19, "code": 8, "drive": "up", "f_ghz": 6.7, "vctl": 0.48}]
    idle = {row["band"]: row for row in bench.rows(plan) if row["drive"] == "idle"}
    assert idle[8]["f_hz"] == pytest.approx(4.02e9) and idle[8]["vctl_v"] == pytest.approx(0.385)
    assert idle[19]["f_hz"] == pytest.approx(5.9e9 + 8 / 15 * 0.3e9)
    assert len([row for row in bench.rows(plan) if row["drive"] == "idle"]) == 2


# ---------------------------------------------------------------- shared logic lines
DECK = """* ---------------------------------------------------------------- supply and setting
.param band=2 code=5 up=1
vhigh_in high_in 0 {(1) ? 0 : vdd}
xihigh 0 vdd high_in high INVx1_ASAP7_75t_R
vlow_in low_in 0 {(0) ? 0 : vdd}
xilow 0 vdd low_in low INVx1_ASAP7_75t_R
vcode0_in code0_in 0 {(floor(code/1) - 2*floor(code/2) > 0.5) ? 0 : vdd}
xicode0 0 vdd code0_in code0 INVx1_ASAP7_75t_R
vcode1_in code1_in 0 {(floor(code/2) - 2*floor(code/4) > 0.5) ? 0 : vdd}
xicode1 0 vdd code1_in code1 INVx1_ASAP7_75t_R
vband0_in band0_in 0 {(band > 0.5) ? 0 : vdd}
xiband0 0 vdd band0_in band0 INVx1_ASAP7_75t_R
vband1_in band1_in 0 {(band > 1.5) ? 0 : vdd}
xiband1 0 vdd band1_in band1 INVx1_ASAP7_75t_R
vband2_in band2_in 0 {(band > 2.5) ? 0 : vdd}
xiband2 0 vdd band2_in band2 INVx1_ASAP7_75t_R
vup_in up_in 0 {(up > 0.5) ? 0 : vdd}
xiup 0 vdd up_in up INVx1_ASAP7_75t_R
xiupb 0 vdd up upb INVx1_ASAP7_75t_R
xdac code0 code1 vctl vdd 0 dac
xring vctl band0 band1 band2 upb vdd 0 ring
.control
echo band2 code1
.endc
"""


def test_band_and_code_lines_take_the_driver_of_their_level():
    text = bench.shared_lines(DECK)
    lines = text.splitlines()
    assert "xdac code_high code_low vctl vdd 0 dac" in lines
    assert "xring vctl band_high band_high band_low upb vdd 0 ring" in lines
    drivers = sorted(line for line in lines if line.startswith(("vband", "xiband", "vcode", "xicode")))
    assert drivers == ["vband_high_in band_high_in 0 {(1) ? 0 : vdd}", "vband_low_in band_low_in 0 {(0) ? 0 : vdd}",
                       "vcode_high_in code_high_in 0 {(1) ? 0 : vdd}", "vcode_low_in code_low_in 0 {(0) ? 0 : vdd}",
                       "xiband_high 0 vdd band_high_in band_high INVx1_ASAP7_75t_R",
                       "xiband_low 0 vdd band_low_in band_low INVx1_ASAP7_75t_R",
                       "xicode_high 0 vdd code_high_in code_high INVx1_ASAP7_75t_R",
                       "xicode_low 0 vdd code_low_in code_low INVx1_ASAP7_75t_R"]
    assert "xihigh 0 vdd high_in high INVx1_ASAP7_75t_R" in lines and "echo band2 code1" in lines
    assert "xiup 0 vdd up_in up INVx1_ASAP7_75t_R" in lines and "xiupb 0 vdd up upb INVx1_ASAP7_75t_R" in lines


def test_band_and_code_lines_follow_the_setting():
    text = bench.shared_lines(DECK.replace("band=2 code=5 up=1", "band=1 code=2 up=0"))
    assert "xdac code_low code_high vctl vdd 0 dac" in text.splitlines()
    assert "xring vctl band_high band_low band_low upb vdd 0 ring" in text.splitlines()


@pytest.mark.parametrize("text", [DECK.replace(".param band=2 code=5 up=1\n", ""),
                                  DECK.replace("{(band > 1.5) ? 0 : vdd}", "{(band >> ) ? 0 : vdd}"),
                                  DECK.replace("{(band > 2.5) ? 0 : vdd}", "{(spare > 2.5) ? 0 : vdd}")])
def test_unreadable_line_levels_raise(text):
    with pytest.raises(MeasureError):
        bench.shared_lines(text)


def test_ring_fixture_keeps_its_own_driver_only_on_the_proportional_lines():
    item = bench.ring.setting(19, 10, "up", (1, 1))
    text = bench.shared_lines(bench.ring.fixture(0.7, item, "klu"))
    ring_line = next(line for line in text.splitlines() if line.startswith("xring "))
    assert ring_line.split()[7:38] == ["band_high"] * 19 + ["band_low"] * 12
    assert "xdac code_low code_high code_low code_high " in text
    assert not [line for line in text.splitlines() if re.match(r"xi(band|code)\d", line)]
    drivers = [line.split()[0] for line in text.splitlines() if line.startswith("xi")]
    assert {"xiprop_en", "xiup", "xidn", "xigain0", "xigain1"} <= set(drivers)


# ---------------------------------------------------------------- ring runs
def test_stop_holds_the_edges_at_the_floor_rate():
    item = bench.planned(bench.ring.setting(19, 0), 6.0, 5.0)
    edges = bench.SKIP_EDGES + bench.READ_EDGES + 0.5
    assert item["stop"] == pytest.approx(bench.ring.START + edges / 5e9)
    assert item["step_ps"] == pytest.approx(bench.ring.STEP_PS)
    slow = bench.planned(item, 6.0, 2.5)
    assert slow["stop"] - bench.ring.START == pytest.approx(2 * (item["stop"] - bench.ring.START))
    assert bench.planned(item, 8.0, 6.0)["step_ps"] == pytest.approx(bench.ring.STEP_PS * 0.5625)
    with pytest.raises(MeasureError):
        bench.planned(item, 6.0, 0.0)


def clock_wave(path, periods, vctl=0.4, first=0.1e-9):
    """A clock whose cycles follow the given periods, rising through mid-level a quarter into each, as wrdata."""
    edges = first + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0.0, edges[-1], 1e-12)
    phase = np.interp(time, edges, np.arange(edges.size), left=0.0)
    values = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    path.write_text("".join(f"{t:.6e} {v:.6e} {t:.6e} {vctl:.6e}\n" for t, v in zip(time, values)))
    return path


def test_rate_skips_the_start_up_edges(tmp_path):
    periods = [300e-12, 250e-12] + [200e-12] * 6
    path = clock_wave(tmp_path / "wave.txt", periods)
    result = bench.read_rate(path, bench.ring.setting(8, 0))
    assert result["f_ghz"] == pytest.approx(5.0, rel=1e-4)
    assert result["vctl"] == pytest.approx(0.4)
    assert result["band"] == 8 and result["code"] == 0
    slow = bench.read_rate(clock_wave(tmp_path / "slow.txt", [300e-12, 250e-12] + [400e-12] * 6), result)
    assert slow["f_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_rate_with_too_few_edges_raises(tmp_path):
    path = clock_wave(tmp_path / "wave.txt", [200e-12] * (bench.SKIP_EDGES + bench.READ_EDGES - 2))
    with pytest.raises(MeasureError):
        bench.read_rate(path, bench.ring.setting(8, 0))
    (tmp_path / "bad.txt").write_text("0 0 0 0.4\n1e-12 bad 1e-12 0.4\n")
    with pytest.raises(MeasureError):
        bench.read_rate(tmp_path / "bad.txt", bench.ring.setting(8, 0))


# ---------------------------------------------------------------- solver settings
def test_solver_settings_are_tried_in_turn_for_an_operating_point(monkeypatch, tmp_path):
    tried = []

    def run(name, body, folder, header, netlist, includes=(), expect=()):
        tried.append(body)
        if len(tried) < 3:
            raise bench.spice.SpiceError(f"{name}: no operating point")
        return {"runs_done": 1.0}, ""

    monkeypatch.setattr(bench.spice, "run", run)
    result = bench.solve("deck", lambda solver: f"* {solver}", tmp_path, "h", "n", ["runs_done"], ("a", "b", "c", "d"),
                         "test")
    assert result[0] == {"runs_done": 1.0}
    assert tried == ["* a", "* b", "* c"]
    assert "test" in bench.CPU_S


@pytest.mark.parametrize("message, calls", [("deck: timestep too small", 1), ("deck: no operating point", 2)])
def test_solver_failures_raise(monkeypatch, tmp_path, message, calls):
    tried = []

    def run(name, body, folder, header, netlist, includes=(), expect=()):
        tried.append(body)
        raise bench.spice.SpiceError(message)

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(bench.spice.SpiceError):
        bench.solve("deck", lambda solver: solver, tmp_path, "h", "n", [], ("a", "b"), "test")
    assert len(tried) == calls


# ---------------------------------------------------------------- DAC gain over seeds
def test_gain_sigma_of_known_spans():
    codes = np.arange(16)
    seeded = {1: 0.36 + 0.002 * codes, 2: 0.36 + 0.0022 * codes, 3: 0.37 + 0.0018 * codes}
    assert bench.gain_sigma(seeded) == pytest.approx(10.0, rel=1e-9)
    swapped = {1: seeded[3], 2: seeded[1], 3: seeded[2]}
    assert bench.gain_sigma(swapped) == pytest.approx(10.0, rel=1e-9)


def test_gain_sigma_ignores_the_offset_and_scale_of_the_levels():
    codes = np.arange(16)
    seeded = {1: 0.30 + 0.002 * codes, 2: 0.45 + 0.002 * codes}
    assert bench.gain_sigma(seeded) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("seeded", [
    {1: np.arange(16) * 1e-3},
    {1: np.arange(16) * 1e-3, 2: np.arange(15) * 1e-3},
    {1: np.arange(16) * 1e-3, 2: np.full(16, np.nan)},
    {1: -np.arange(16) * 1e-3, 2: -np.arange(16) * 1e-3},
    {1: "levels", 2: np.arange(16) * 1e-3},
])
def test_gain_sigma_of_garbled_levels_raises(seeded):
    with pytest.raises(MeasureError):
        bench.gain_sigma(seeded)
