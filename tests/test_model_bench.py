# ----------------------------------------------------------------------------
# test_model_bench.py: netlist probe, noise tables and fit rows of the model bench
# ----------------------------------------------------------------------------

import importlib.util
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
