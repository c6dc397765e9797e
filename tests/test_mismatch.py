# ----------------------------------------------------------------------------
# test_mismatch.py: seeded threshold mismatch draw
# ----------------------------------------------------------------------------

import math
import os
import subprocess

import numpy as np
import pytest

from model import mismatch
from model.spice import OSDI

CELLS = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 $ pull-up
Nn y a vss vss nmos_rvt l=20n nfin=2 $x=0.071 $y=0.027
Cw y vss 0.1f
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
Nk y a vss vss nmos_lvt l=60n
+ nfin=8
.ends pair
.subckt dut a y vdd vss
xp a y vdd vss pair
xi a z vdd vss inv
.ends dut
"""


def _many(count):
    fins = [1, 2, 4, 8, 32]
    lines = [".subckt big a vss"]
    lines += [f"N{i} a a vss vss nmos_lvt l=20n nfin={fins[i % len(fins)]}" for i in range(count)]
    return "\n".join(lines + [".ends big"])


def test_same_seed_same_draw():
    first = mismatch.mismatched(CELLS, "dut", 7)
    second = mismatch.mismatched(CELLS, "dut", 7)
    other = mismatch.mismatched(CELLS, "dut", 8)
    assert first == second
    assert [d[3] for d in first[2]] != [d[3] for d in other[2]]


def test_every_device_of_every_instance_draws():
    definitions, name, draws = mismatch.mismatched(CELLS, "dut", 3)
    paths = [draw[0] for draw in draws]
    assert paths == ["xp.x1.Np", "xp.x1.Nn", "xp.x2.Np", "xp.x2.Nn", "xp.Nk", "xi.Np", "xi.Nn"]
    assert len({draw[3] for draw in draws}) == len(draws)
    assert name.startswith("dut__s3m")
    assert definitions.count(".subckt inv__s3m") == 3
    assert definitions.count("delvtrand=") == 7
    assert "$" not in definitions


def test_seeds_share_a_deck():
    first = mismatch.mismatched(CELLS, "dut", 1)[0]
    second = mismatch.mismatched(CELLS, "dut", 2)[0]
    names = [set(line.split()[1] for line in text.splitlines() if line.startswith(".subckt"))
             for text in (first, second)]
    assert names[0] and not names[0] & names[1]


def test_sample_sigma_within_ten_percent():
    _, _, draws = mismatch.mismatched(_many(4000), "big", 11)
    scaled = np.array([shift * math.sqrt(nfin) for _, _, nfin, shift in draws])
    assert abs(scaled.std() / mismatch.SIGMA_VT - 1) < 0.10
    assert abs(scaled.mean()) < 0.1 * mismatch.SIGMA_VT
    for fins in (1, 32):
        group = np.array([shift for _, _, nfin, shift in draws if nfin == fins])
        assert abs(group.std() / (mismatch.SIGMA_VT / math.sqrt(fins)) - 1) < 0.15


def test_select_limits_the_draw():
    _, _, draws = mismatch.mismatched(CELLS, "dut", 3, select=lambda path: path.startswith("xi."))
    assert [draw[0] for draw in draws] == ["xi.Np", "xi.Nn"]


@pytest.mark.parametrize("text, top", [
    (CELLS, "nothing"),
    (CELLS.replace("nfin=2 $ pull-up", "$ pull-up"), "dut"),
    (CELLS.replace("xi a z vdd vss inv", "xi a z vdd vss nokit_inv"), "dut"),
    (CELLS.replace(".ends dut", ""), "dut"),
    (".subckt empty a\nR1 a 0 1k\n.ends empty", "empty"),
    (CELLS.replace("nfin=8", "nfin=8 delvtrand=0.01"), "dut"),
])
def test_unreadable_netlist_fails(text, top):
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(text, top, 1)


def test_draw_moves_the_simulated_current(tmp_path):
    cell = ".subckt one d g s\nN1 d g s s nmos_lvt l=20n nfin=1\n.ends one\n"
    definitions, name, draws = mismatch.mismatched(cell, "one", 5)
    deck = tmp_path / "draw.sp"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/ngspice/7nm_TT.pm")
    deck.write_text(f"* draw\n.include {models}\n" + cell + definitions +
                    "Vd d 0 0.7\nVg g 0 0.4\nx0 d g 0 one\nx1 d g 0 " + name + "\n"
                    ".control\nop\nprint @n.x0.n1[ids] @n.x1.n1[ids]\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    currents = [float(line.split("=")[1]) for line in log.splitlines() if "[ids] =" in line]
    assert len(currents) == 2
    assert abs(draws[0][3]) > 0.005
    assert abs(currents[1] / currents[0] - 1) > 0.05


# ---------------------------------------------------------------- seed lists
def test_seed_list_reads_ranges_and_single_seeds():
    assert mismatch.seeds("101-104,7") == (101, 102, 103, 104, 7)
    assert mismatch.seeds(" 3 , 5 - 6 ") == (3, 5, 6)


def test_seed_list_defaults_to_the_ci_seeds(monkeypatch):
    monkeypatch.delenv(mismatch.SEEDS_VARIABLE, raising=False)
    assert mismatch.seeds() == tuple(range(1, 17))
    monkeypatch.setenv(mismatch.SEEDS_VARIABLE, "17-32")
    assert mismatch.seeds() == tuple(range(17, 33))


@pytest.mark.parametrize("text", ["", "1", "5-3", "1-4,4", "a-b", "1;2", "1-", "-3,4", "2.5,3"])
def test_garbled_seed_lists_fail(text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeds(text)


def test_seed_lists_are_described_as_runs_or_lists():
    assert mismatch.describe(range(1, 17)) == "1 to 16"
    assert mismatch.describe((101, 102)) == "101 to 102"
    assert mismatch.describe((3, 5, 9)) == "3, 5, 9"
    assert mismatch.describe((9, 5)) == "9, 5"
    with pytest.raises(mismatch.MismatchError):
        mismatch.describe(())
