# ----------------------------------------------------------------------------
# test_ring_bench.py: read windows, starting states and figures of the ring bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)


# ---------------------------------------------------------------- read windows
def test_faster_settings_read_more_edges_up_to_ten():
    counts = [ring.read_edges(f) for f in (2.5, 4.0, 4.8, 5.5, 6.0, 9.0)]
    assert counts == [7, 7, 8, 9, 10, 10]


def test_read_plan_holds_the_edges_at_the_lower_rate_and_steps_with_the_band():
    plan = ring.read_plan(ring.setting(10, 0), 5.0, 4.0, 5.0)
    assert plan["stop"] == pytest.approx(ring.START + ring.SETTLE + 8 / 4.0e9)
    assert plan["step_ps"] == pytest.approx(ring.STEP_PS)
    fast = ring.read_plan(ring.setting(31, 14), 8.0, 7.0, 8.0)
    assert fast["step_ps"] == pytest.approx(ring.STEP_PS * (6.0 / 8.0) ** 2)
    assert fast["stop"] == pytest.approx(ring.START + ring.SETTLE + 10 / 7.0e9)


# ---------------------------------------------------------------- starting states
def test_settle_start_drives_the_bias_settle_pin_from_the_ring_enable():
    operating = ring.fixture(0.7, ring.setting(19, 15, "up", (1, 1)), "klu")
    settle = ring.fixture(0.7, ring.setting(19, 15, "up", (1, 1), "settle"), "klu")
    assert "xbias high low " in operating and "xisettle" not in operating
    assert "xbias high settle " in settle
    assert "xisettle 0 vdd ring_en settle INVx1_ASAP7_75t_R" in settle
    with pytest.raises(ValueError):
        ring.setting(19, 15, "up", (1, 1), "bypass")


# ---------------------------------------------------------------- figures
def sweep():
    """Off settings of a ring linear in band and code, as the walk leaves them."""
    off = {(band, code): 2.55 + 0.18 * band + 0.3 * code / 15 for band in range(7, 20) for code in (0, 15)}
    off[6, 15] = 2.55 + 0.18 * 6 + 0.3
    off[20, 0] = 2.55 + 0.18 * 20
    return off


def runs(off, vctl_span=0.04):
    return [{"band": band, "code": code, "drive": "off", "creep": 0.1, "vctl": 0.37 + vctl_span * code / 15}
            for band, code in off]


def test_figures_of_a_known_ring():
    off = sweep()
    kicks = {"operating": {0: (0.9, 1.0, 0.9), 15: (0.8, 1.0, 0.8)},
             "settle": {0: (0.85, 1.0, 0.85), 15: (0.7, 1.0, 0.7)}}
    result = ring.figures(off, 2.5, 8.2, kicks, runs(off) + [{"drive": "up", "creep": -0.4, "vctl": 0.5}])
    # overlap (0.3 - 0.18) / 0.18, Kv 0.3 GHz over 40 mV
    assert result["overlap_pct"] == [pytest.approx(100 * 0.12 / 0.18)]
    assert result["kv_6g_ghz_per_v"] == [pytest.approx(7.5)]
    # mid codes at 5.94 and 6.12 GHz for bands 18 and 19, 3.96 and 4.14 for bands 7 and 8
    assert result["band_6g"] == [18] and result["band_4g"] == [7]
    assert result["kick_band"] == [18]
    assert result["kick_ratio"] == [0.9, 0.8, 0.85, 0.7]
    assert result["kick_up_mhz"] == [pytest.approx(900), pytest.approx(800), pytest.approx(850), pytest.approx(700)]
    assert result["creep_mhz_per_ns"] == [pytest.approx(0.4)]


def test_figures_need_the_bands_that_the_walk_measures():
    off = sweep()
    kicks = {"operating": {0: (0.9, 1.0, 0.9), 15: (0.8, 1.0, 0.8)},
             "settle": {0: (0.85, 1.0, 0.85), 15: (0.7, 1.0, 0.7)}}
    with pytest.raises(MeasureError):
        ring.figures({(10, 0): 4.3}, 2.5, 8.2, kicks, runs({(10, 0): 4.3}))
    with pytest.raises(KeyError):
        ring.figures(off, 2.5, 8.2, {"operating": kicks["operating"]}, runs(off))


# ---------------------------------------------------------------- the whole bench on a model ring
def model_ring(monkeypatch, slope, kick_up, kick_down):
    """Replace the simulator with a ring linear in band and code; returns the settings run."""
    runs = []

    def run_setting(name, item, header, netlist, folder, vdd):
        f = 2.3 + slope * item["band"] + 0.3 * item["code"] / 15
        f += {"off": 0.0, "idle": 0.0, "up": kick_up, "down": -kick_down}[item["drive"]]
        runs.append((item, f))
        return {**item, "f_ghz": f, "creep": 0.01, "vctl": 0.37 + 0.04 * item["code"] / 15}

    monkeypatch.setattr(ring, "run_setting", run_setting)
    return runs


@pytest.mark.parametrize("slope, kick_up, kick_down", [(0.16, 0.56, 0.73), (0.18, 0.9, 0.97), (0.21, 1.19, 1.14)])
def test_every_run_holds_its_edges_and_the_kicks_come_from_both_states(monkeypatch, slope, kick_up, kick_down):
    runs = model_ring(monkeypatch, slope, kick_up, kick_down)
    bench = ring.Bench("header", "netlist", "folder", 0.7)
    ring.tuning.walk_bands(bench.rate, 14, 4.0, 6.0)
    ends = [bench.run(ring.setting(band, code), *bench.predict(band, code), bench.predict(band, 7.5)[0])["f_ghz"]
            for band, code in ((0, 1), (31, 14))]
    band = ring.used_band(bench.off, 6.0)
    kicks = {start: bench.kicks(band, start) for start in ("operating", "settle")}
    result = ring.figures(bench.off, ends[0], ends[1], kicks, bench.runs)

    for item, f in runs:
        edges = (item["stop"] - ring.START - ring.SETTLE) * f * 1e9
        # a window of W at rate f holds at least floor(W f) rising edges
        assert edges >= ring.read_edges(f) - 1 and edges >= ring.MIN_EDGES
    assert [item["start"] for item, _ in runs[-12:]] == ["operating"] * 6 + ["settle"] * 6
    assert result["kick_ratio"] == [pytest.approx(kick_up / kick_down)] * 4
    assert result["f_low_ghz"] == [pytest.approx(2.32)]
    assert result["overlap_pct"] == [pytest.approx(100 * (0.3 - slope) / slope)]


# ---------------------------------------------------------------- held start
def test_held_fixture_turns_the_drive_on_after_the_idle_point_with_the_ring_stopped():
    item = ring.setting(14, 15, "down", (1, 1), "settle")
    held = ring.fixture(0.7, item, "klu", held=True).splitlines()
    plain = ring.fixture(0.7, item, "klu").splitlines()
    # the dn source carries the complement: vdd (line low) through the point, 0 V (line high) from 40 ps
    assert "vdn_in dn_in 0 pwl(0 {vdd} 20p {vdd} 40p {(dn > 0.5) ? 0 : vdd})" in held
    assert "vup_in up_in 0 pwl(0 {vdd} 20p {vdd} 40p {(up > 0.5) ? 0 : vdd})" in held
    assert "vdn_in dn_in 0 {(dn > 0.5) ? 0 : vdd}" in plain
    # the ring's enable stays low, so the settle state holds too
    assert "vstart_in start_in 0 0.7" in held
    assert "vstart_in start_in 0 pwl(0 0.7 20p 0.7 40p 0)" in plain
    assert [text for text in held if "_in" not in text] == [text for text in plain if "_in" not in text]


@pytest.fixture(autouse=True)
def fresh_start_order(monkeypatch):
    """Each test starts as a bench does, with no setting yet solved from the DC point."""
    monkeypatch.setattr(ring, "START_ORDER", ring.StartOrder())


def fake_runs(monkeypatch, fails):
    """spice.run that fails the first `fails` operating points and records each deck."""
    decks = []

    def run(name, body, folder, header, netlist, expect=()):
        decks.append((name, body))
        if name.endswith(("_held", "_dc")):
            (Path(folder) / f"{name}.raw").write_text("start")
            return
        if len(decks) - sum(deck[0].endswith(("_held", "_dc")) for deck in decks) <= fails:
            raise ring.spice.SpiceError(f"{name}: The operating point could not be simulated successfully.")

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.measure, "read_raw_last", lambda path: {"vctl": 0.25, "xprop.rep": 0.27})
    monkeypatch.setattr(ring, "read_setting", lambda path, item: {**item, "f_ghz": 4.8})
    return decks


def test_a_driven_setting_without_a_point_starts_from_the_held_transient(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, fails=len(ring.SOLVERS))
    item = ring.read_plan(ring.setting(14, 15, "down", (1, 1), "settle"), 4.8, 4.5, 5.6)
    assert ring.run_setting("ring_39", item, "h", "n", tmp_path, 0.7)["f_ghz"] == 4.8
    names = [name for name, _ in decks]
    assert names == ["ring_39"] * len(ring.SOLVERS) + ["ring_39_held", "ring_39"]
    assert ".nodeset v(vctl)=0.25" in decks[-1][1] and ".nodeset v(xprop.rep)=0.27" in decks[-1][1]
    assert not any(".nodeset" in body for _, body in decks[:-1])


def test_a_setting_that_solves_runs_once_and_an_idle_one_gets_no_held_try(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, fails=0)
    item = ring.read_plan(ring.setting(14, 15, "down", (1, 1)), 4.8, 4.5, 5.6)
    ring.run_setting("ring_39", item, "h", "n", tmp_path, 0.7)
    assert [name for name, _ in decks] == ["ring_39"]
    decks = fake_runs(monkeypatch, fails=len(ring.SOLVERS))
    idle = ring.read_plan(ring.setting(14, 15, "idle", (1, 1)), 4.8, 4.5, 5.6)
    assert ring.run_setting("ring_38", idle, "h", "n", tmp_path, 0.7)["f_ghz"] == 4.8
    assert [name for name, _ in decks] == ["ring_38"] * len(ring.SOLVERS) + ["ring_38_dc", "ring_38"]


def test_a_held_try_that_fails_goes_on_to_the_dc_point(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, fails=len(ring.SOLVERS) + 1)
    item = ring.read_plan(ring.setting(14, 15, "up", (1, 1)), 4.8, 4.5, 5.6)
    assert ring.run_setting("ring_40", item, "h", "n", tmp_path, 0.7)["f_ghz"] == 4.8
    assert [name for name, _ in decks][-4:] == ["ring_40_held", "ring_40", "ring_40_dc", "ring_40"]
    # the DC try runs with KLU first, and its nodesets are the DC point's
    assert ".option method=gear klu" in decks[-1][1] and ".nodeset v(vctl)=0.25" in decks[-1][1]


def test_a_setting_that_no_start_solves_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, fails=len(ring.SOLVERS) + len(ring.DC_TRIES))
    idle = ring.read_plan(ring.setting(0, 15), 4.8, 4.5, 5.6)
    with pytest.raises(ring.spice.SpiceError):
        ring.run_setting("ring_04", idle, "h", "n", tmp_path, 0.7)
    # the DC point is solved once and serves both of its tries
    assert [name for name, _ in decks] == ["ring_04"] * len(ring.SOLVERS) + ["ring_04_dc"] + \
        ["ring_04"] * len(ring.DC_TRIES)
    assert ".option method=gear \n" in decks[-1][1]


def test_after_a_setting_solved_from_the_dc_point_later_settings_try_it_first(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, fails=len(ring.SOLVERS))
    idle = ring.read_plan(ring.setting(0, 15), 4.8, 4.5, 5.6)
    ring.run_setting("ring_04", idle, "h", "n", tmp_path, 0.7)
    assert ring.START_ORDER.dc_first
    decks = fake_runs(monkeypatch, fails=0)
    later = ring.read_plan(ring.setting(1, 0), 4.8, 4.5, 5.6)
    assert ring.run_setting("ring_05", later, "h", "n", tmp_path, 0.7)["f_ghz"] == 4.8
    assert [name for name, _ in decks] == ["ring_05_dc", "ring_05"]
    assert ".option method=gear klu" in decks[-1][1] and ".nodeset v(vctl)=0.25" in decks[-1][1]


def test_a_setting_that_solves_plainly_leaves_the_order_as_it_was(monkeypatch, tmp_path):
    fake_runs(monkeypatch, fails=1)
    idle = ring.read_plan(ring.setting(0, 15), 4.8, 4.5, 5.6)
    ring.run_setting("ring_04", idle, "h", "n", tmp_path, 0.7)
    assert not ring.START_ORDER.dc_first


def test_setting_tries_in_both_orders():
    idle = ring.setting(0, 15)
    driven = ring.setting(14, 15, "up", (1, 1))
    dc = [(solver, "dc") for solver in ring.DC_TRIES]
    plain = [(solver, None) for solver in ring.SOLVERS]
    assert ring.setting_tries(idle) == plain + dc
    assert ring.setting_tries(idle, dc_first=True) == dc + plain
    assert ring.setting_tries(driven) == plain + [(ring.SOLVERS[0], "held")] + dc
    assert ring.setting_tries(driven, dc_first=True) == [(ring.SOLVERS[0], "held")] + dc + plain


def test_a_start_without_nodesets_is_passed_over_and_the_last_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, fails=len(ring.SOLVERS))

    def no_held(*args):
        raise ring.spice.SpiceError("ring_40_held: doAnalyses: TRAN: Timestep too small")
    monkeypatch.setattr(ring, "held_nodesets", no_held)
    item = ring.read_plan(ring.setting(14, 15, "up", (1, 1)), 4.8, 4.5, 5.6)
    assert ring.run_setting("ring_40", item, "h", "n", tmp_path, 0.7)["f_ghz"] == 4.8
    assert [name for name, _ in decks][-2:] == ["ring_40_dc", "ring_40"]
    monkeypatch.setattr(ring, "dc_nodesets", no_held)
    monkeypatch.setattr(ring, "START_ORDER", ring.StartOrder())
    fake_runs(monkeypatch, fails=len(ring.SOLVERS))
    with pytest.raises(ring.spice.SpiceError, match="no operating point with any"):
        ring.run_setting("ring_41", item, "h", "n", tmp_path, 0.7)


# ---------------------------------------------------------------- DC start
def test_dc_deck_keeps_the_bias_dac_and_prop_with_ideal_lines():
    item = ring.setting(0, 15)
    plain = ring.fixture(0.7, item, ring.DC_SOLVER)
    deck = ring.dc_deck(plain).splitlines()
    assert "bihigh high 0 v = v(vdd) - v(high_in)" in deck
    assert "bicode0 code0 0 v = v(vdd) - v(code0_in)" in deck
    assert "biupb upb 0 v = v(vdd) - v(up)" in deck
    assert not any(ring.KIT_INVERTER in line for line in deck)
    assert not any(line.split()[:1] in (["xring"], ["xtrim"], ["xdiv"]) for line in deck if line)
    assert [line for line in deck if line.startswith(("xbias", "xdac", "xprop"))] == \
        [line for line in plain.splitlines() if line.startswith(("xbias", "xdac", "xprop"))]
    assert [line for line in deck if line.startswith(".option")] == [f".option method=gear {ring.DC_SOLVER}"]
    # every source of the fixture stays as it was
    assert [line for line in deck if line.startswith("v")] == [line for line in plain.splitlines() if line.startswith("v")]


def test_dc_deck_of_a_garbled_fixture_fails():
    with pytest.raises(ring.measure.MeasureError):
        ring.dc_deck("vsup vdd 0 0.7\nxbias high low a b c d vdd 0 bias")
    with pytest.raises(ring.measure.MeasureError):
        ring.dc_deck("xihigh 0 vdd high_in high INVx1_ASAP7_75t_R\nxdac a b c d e f g vdd 0 dac")


def test_dc_nodesets_come_from_the_dc_point(monkeypatch, tmp_path):
    bodies = []

    def run(name, body, folder, header, netlist, expect=()):
        bodies.append((name, body, list(expect)))
        (Path(folder) / f"{name}.raw").write_text("dc")

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.measure, "read_raw_last", lambda path: {"xbias.nb": 0.325, "vctl": 0.41})
    lines = ring.dc_nodesets("ring_04", ring.setting(0, 15), "h", "n", tmp_path, 0.7)
    assert lines == [".nodeset v(xbias.nb)=0.325", ".nodeset v(vctl)=0.41"]
    name, body, expect = bodies[0]
    assert name == "ring_04_dc" and expect == ["dc_done"]
    assert "\nop\n" in body and "write ring_04_dc.raw" in body and "xring" not in body


def test_dc_nodesets_fail_without_their_raw_file(monkeypatch, tmp_path):
    monkeypatch.setattr(ring.spice, "run", lambda *args, **kwargs: None)
    with pytest.raises(ring.measure.MeasureError):
        ring.dc_nodesets("ring_04", ring.setting(0, 15), "h", "n", tmp_path, 0.7)


def test_the_try_that_last_solved_a_setting_goes_first_for_its_kind(monkeypatch, tmp_path):
    first, second = (f".option method=gear {solver}\n" for solver in ring.SOLVERS[:2])
    decks = fake_runs(monkeypatch, fails=1)
    idle = ring.read_plan(ring.setting(0, 15), 4.8, 4.5, 5.6)
    ring.run_setting("ring_04", idle, "h", "n", tmp_path, 0.7)
    assert first in decks[0][1] and second in decks[1][1]
    # the next idle setting starts with the solver setting that solved the last one
    decks = fake_runs(monkeypatch, fails=0)
    ring.run_setting("ring_05", ring.read_plan(ring.setting(1, 0), 4.8, 4.5, 5.6), "h", "n", tmp_path, 0.7)
    assert len(decks) == 1 and second in decks[0][1]
    # a driven setting keeps its own order
    decks = fake_runs(monkeypatch, fails=0)
    driven = ring.read_plan(ring.setting(14, 15, "down", (1, 1)), 4.8, 4.5, 5.6)
    ring.run_setting("ring_39", driven, "h", "n", tmp_path, 0.7)
    assert len(decks) == 1 and first in decks[0][1]
    # and when the remembered try fails, the rest follow in their order
    decks = fake_runs(monkeypatch, fails=1)
    ring.run_setting("ring_06", ring.read_plan(ring.setting(2, 0), 4.8, 4.5, 5.6), "h", "n", tmp_path, 0.7)
    assert second in decks[0][1] and first in decks[1][1]
    assert ring.START_ORDER.last["idle"] == (ring.SOLVERS[0], None)


def test_a_looser_voltage_tolerance_follows_klu():
    assert ring.SOLVERS[:2] == ("klu", "klu vntol=1e-5")


def test_arrange_moves_the_remembered_try_in_either_order():
    order = ring.StartOrder()
    tries = [("klu", None), ("", None), ("klu", "dc"), ("", "dc")]
    assert order.arrange("idle", tries) == tries
    order.solved("idle", ("", "dc"))
    assert order.arrange("idle", tries) == [("", "dc"), ("klu", None), ("", None), ("klu", "dc")]
    assert order.arrange("idle", tries[::-1]) == [("", "dc"), ("klu", "dc"), ("", None), ("klu", None)]
    assert order.arrange("driven", tries) == tries
    # a remembered try that a setting does not make leaves its order alone
    order.solved("idle", ("klu", "held"))
    assert order.arrange("idle", tries) == tries


def test_a_held_transient_without_a_point_tries_the_next_solver(monkeypatch, tmp_path):
    decks = []

    def run(name, body, folder, header, netlist, expect=()):
        decks.append((name, body))
        if name.endswith("_held") and sum(deck[0].endswith("_held") for deck in decks) == 1:
            raise ring.spice.SpiceError(f"{name}: The operating point could not be simulated successfully.")
        if name.endswith(("_held", "_dc")):
            (Path(folder) / f"{name}.raw").write_text("start")

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.measure, "read_raw_last", lambda path: {"vctl": 0.25})
    item = ring.read_plan(ring.setting(14, 15, "up", (1, 1)), 4.8, 4.5, 5.6)
    assert ring.held_nodesets("ring_40", item, "h", "n", tmp_path, 0.7) == [".nodeset v(vctl)=0.25"]
    held = [body for name, body in decks if name == "ring_40_held"]
    assert len(held) == 2
    assert f".option method=gear {ring.SOLVERS[0]}\n" in held[0]
    assert f".option method=gear {ring.SOLVERS[1]}\n" in held[1]
    # the solver that solved it goes first for the next held transient
    assert ring.START_ORDER.arrange("held", list(ring.SOLVERS))[0] == ring.SOLVERS[1]


def test_a_start_that_fails_is_told_in_the_bench_own_words(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, fails=len(ring.SOLVERS))

    def no_held(*args):
        raise ring.spice.SpiceError("ring_40_held: Error: Transient op failed, timestep too small\n"
                                    "Error: The operating point could not be simulated successfully.")
    monkeypatch.setattr(ring, "held_nodesets", no_held)
    item = ring.read_plan(ring.setting(14, 15, "up", (1, 1)), 4.8, 4.5, 5.6)
    ring.run_setting("ring_40", item, "h", "n", tmp_path, 0.7)
    told = capsys.readouterr().err
    assert "ring_40: the held start gave no nodesets" in told and "ring_40_held.log" in told
    assert "Error" not in told and "timestep too small" not in told.lower()
