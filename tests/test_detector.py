# ----------------------------------------------------------------------------
# test_detector.py: decisions, threshold search and net pulse of the detector bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("detector_bench", ROOT / "benches" / "detector.py")
detector = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector)

VDD = 0.7


# ---------------------------------------------------------------- decisions
def test_low_outp_with_high_bb_is_a_late_decision():
    assert detector.decision(0.70, 0.00, 0.70, VDD) == 1
    assert detector.decision(0.00, 0.70, 0.00, VDD) == 0


@pytest.mark.parametrize("outn, outp, bb", [
    (0.70, 0.70, 0.00),    # StrongARM has not fired
    (0.70, 0.00, 0.00),    # latch disagrees with the StrongARM
    (0.00, 0.70, 0.70),
    (0.70, 0.00, 0.35),    # bb between levels
])
def test_undecided_runs_fail(outn, outp, bb):
    with pytest.raises(MeasureError):
        detector.decision(outn, outp, bb, VDD)


@pytest.mark.parametrize("bad", ["high", None, float("nan")])
def test_garbled_levels_fail(bad):
    with pytest.raises(MeasureError):
        detector.decision(bad, 0.0, 0.7, VDD)


# ---------------------------------------------------------------- threshold search
def counted(threshold):
    probes = []

    def decide(offset):
        probes.append(offset)
        return int(offset > threshold)
    return decide, probes


@pytest.mark.parametrize("threshold, start", [(3.37, 5.5), (7.91, 5.5), (5.52, 5.5), (-19.93, 0.0), (19.96, 0.0)])
def test_search_brackets_the_threshold_within_the_resolution(threshold, start):
    decide, probes = counted(threshold)
    below, above = detector.find_threshold(decide, start, 0.8, -20.0, 20.0, 0.1)
    assert below < threshold < above
    assert above - below <= 0.1 + 1e-12
    assert decide(below) == 0 and decide(above) == 1


def test_search_near_its_start_takes_few_runs():
    decide, probes = counted(5.83)
    detector.find_threshold(decide, 5.5, 0.8, -20.0, 20.0, 0.1)
    assert len(probes) <= 5
    far, far_probes = counted(-12.0)
    detector.find_threshold(far, 5.5, 0.8, -20.0, 20.0, 0.1)
    assert len(far_probes) > len(probes)


def test_search_rejects_an_empty_range_or_zero_steps():
    decide, _ = counted(0.0)
    with pytest.raises(MeasureError):
        detector.find_threshold(decide, 0.0, 0.8, 20.0, -20.0, 0.1)
    with pytest.raises(MeasureError):
        detector.find_threshold(decide, 0.0, 0.8, -20.0, 20.0, 0.0)
    with pytest.raises(MeasureError):
        detector.find_threshold(decide, 0.0, 0.0, -20.0, 20.0, 0.1)


# ---------------------------------------------------------------- net charge
def pulses(up_ps, down_ps, current=300e-6, step=0.1e-12):
    """up from 300 ps, down from 302 ps, then idle to the end of a 2.8 ns run."""
    time = np.arange(0.0, 2.8e-9, step)
    wave = np.zeros_like(time)
    wave += np.where((time >= 300e-12) & (time < 300e-12 + up_ps * 1e-12), current, 0.0)
    wave -= np.where((time >= 302e-12) & (time < 302e-12 + down_ps * 1e-12), current, 0.0)
    return time, wave


def test_net_charge_of_known_pulses_in_both_directions():
    time, wave = pulses(50.0, 40.0)
    charge = detector.net_charge(time, wave, 50e-12, detector.PERIOD)
    assert detector.pulse_ps(charge, 200e-6) == pytest.approx(15.0, abs=0.05)
    time, wave = pulses(40.0, 50.0)
    charge = detector.net_charge(time, wave, 50e-12, detector.PERIOD)
    assert detector.pulse_ps(charge, 200e-6) == pytest.approx(-15.0, abs=0.05)


def test_net_charge_keeps_only_its_window():
    time, wave = pulses(50.0, 0.0)
    inside = detector.net_charge(time, wave, 50e-12, detector.PERIOD)
    cut = detector.net_charge(time, wave, 325e-12, 1e-9)
    assert cut == pytest.approx(inside / 2, rel=1e-3)


def test_net_charge_fails_on_missing_or_garbled_input():
    time, wave = pulses(50.0, 40.0)
    with pytest.raises(MeasureError):
        detector.net_charge(time, wave, 0.5e-9, detector.PERIOD)
    with pytest.raises(MeasureError):
        detector.net_charge(time[:1], wave[:1], 0.0, 1e-12)
    with pytest.raises(MeasureError):
        detector.net_charge(time[::-1], wave, 50e-12, 1e-9)
    with pytest.raises(MeasureError):
        detector.net_charge(time, wave[:-1], 50e-12, 1e-9)
    wave[10] = np.nan
    with pytest.raises(MeasureError):
        detector.net_charge(time, wave, 50e-12, 1e-9)
    with pytest.raises(MeasureError):
        detector.net_charge(["a", "b"], [1, 2], 0.0, 1e-12)
    with pytest.raises(MeasureError):
        detector.pulse_ps(1e-15, 0.0)


# ---------------------------------------------------------------- statistics over seeds
def test_worst_seed_sets_the_figure_when_it_is_far_out():
    values = [0.1, -0.1, 0.0, 0.2, -0.2, 0.1, -0.1, 9.0]
    for order in (values, values[::-1]):
        figure, mean, sigma = detector.worst_case(order)
        assert figure == pytest.approx(abs(mean) + 3 * sigma)
    tight = [5.0, 5.2, 4.8, -6.0]
    for order in (tight, tight[::-1]):
        figure, mean, sigma = detector.worst_case(order)
        assert figure == pytest.approx(max(6.0, abs(mean) + 3 * sigma))


def test_three_sigma_about_the_mean_with_sample_sigma():
    values = [4.0, 6.0, 5.0, 5.0]
    figure, mean, sigma = detector.worst_case(values)
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(np.sqrt(2 / 3))
    assert figure == pytest.approx(5.0 + 3 * np.sqrt(2 / 3))
    negative, _, _ = detector.worst_case([-value for value in values])
    assert negative == pytest.approx(figure)


def test_worst_case_fails_on_too_few_or_garbled_values():
    for bad in ([1.0], [], [1.0, float("nan")], ["a", "b"]):
        with pytest.raises(MeasureError):
            detector.worst_case(bad)


# ---------------------------------------------------------------- offsets and draws
def test_offsets_at_the_sources_and_pins():
    times = {"v(ref_in)": 100e-12, "v(q4)": 105e-12, "v(ref_clk)": 136e-12, "v(fb_clk)": 133e-12}
    result = detector.offsets(times)
    assert result["offset"] == pytest.approx(5.0)
    assert result["pins"] == pytest.approx(-3.0)
    assert result["ref_path"] == pytest.approx(36.0)
    assert result["fb_path"] == pytest.approx(28.0)


STUBS = "\n".join(
    f".subckt {name} {ports}\nN1 a b vss vss nmos_lvt l=20n nfin=4\n.ends {name}"
    for name, ports in (("refbuf", "ref_in ref vdd vss"), ("div16_fb", "q4 fb vdd vss"),
                        ("pfd", "ref fb up upb dn dnb vdd vss"), ("bbpd", "ref fb bb vdd vss"),
                        ("prop", "up upb dn dnb en gain0 gain1 pbias nbias vctl vdd vss")))


def test_a_seed_draws_the_same_blocks_twice_and_the_edges_sit_inside_the_front():
    first = detector.drawn(STUBS, 3)
    second = detector.drawn(STUBS, 3)
    assert first == second
    definitions, front, edges, draws = first
    assert len(draws) == 5
    assert detector.child(definitions, front, "xedges") == edges
    assert edges != "detector_edges"
    other = detector.drawn(STUBS, 4)
    assert other[3] != draws


def test_nominal_run_draws_nothing_and_a_missing_instance_fails():
    definitions, front, edges, draws = detector.drawn(STUBS, None)
    assert (front, edges, draws) == ("detector_front", "detector_edges", [])
    with pytest.raises(MeasureError):
        detector.child(definitions, "detector_front", "xmissing")
    with pytest.raises(MeasureError):
        detector.child(definitions, "nowhere", "xedges")


# ---------------------------------------------------------------- operating point
def test_operating_point_keeps_node_voltages_only():
    text = "bb = 5.334021e-01\nxfront.xedges.x%a.1 = 1.2e-07\nvsup#branch = -1.0e-04\ni(vprop) = 1e-9\n"
    nodes = detector.operating_point(text)
    assert nodes == {"bb": pytest.approx(0.5334021), "xfront.xedges.x%a.1": pytest.approx(1.2e-07)}
    lines = detector.nodeset(nodes, per_line=1)
    assert lines == [".nodeset v(bb)=0.533402", ".nodeset v(xfront.xedges.x%a.1)=1.2e-07"]
    assert detector.nodeset(None) == []


def test_operating_point_fails_on_garbled_or_empty_text():
    with pytest.raises(MeasureError):
        detector.operating_point("bb = high\n")
    with pytest.raises(MeasureError):
        detector.operating_point("vsup#branch = 1e-3\n")


def test_fallback_step_follows_the_supply_as_in_the_transistor_deck():
    assert detector.transistor_step(0.735) == "1p"
    assert detector.transistor_step(0.70) == "2p"
    assert detector.transistor_step(0.665) == "2p"


# ---------------------------------------------------------------- settled start
NO_POINT = ("Error: Transient op failed, timestep too small; Error: The operating point could not be simulated "
            "successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "
            "\"xtie_high.n_m0_g\"")
STEP_LOST = "doAnalyses: TRAN:  Timestep too small; trouble with node \"xfront.xedges.xpfd.n3\""
NOMINAL_START = {"bb": 0.331623, "xfront.up": 1.0e-5}
SETTLED = {"tie_high": 0.69, "xfront.up": 1.5e-5}


def settled_raw():
    names = ["time"] + [f"v({node})" for node in SETTLED] + ["v(xfront.xup.n1#d)", "vsup#branch"]
    kinds = ["time"] + ["voltage"] * (len(SETTLED) + 1) + ["current"]
    values = [2.7667e-9, *SETTLED.values(), 0.4, -1e-4]
    return "\n".join(["Title: * settle", "Plotname: Transient Analysis", "Flags: real",
                      f"No. Variables: {len(names)}", "No. Points: 1", "Variables:",
                      *(f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))),
                      "Values:", f" 0\t{values[0]:.6e}", *(f"\t{value:.6e}" for value in values[1:])]) + "\n"


def charge_wave(folder):
    """Edges at 550 to 565 ps and 100 uA of up for 20 ps, so the net charge is 2 fC."""
    time = np.linspace(0.0, 3.3e-9, 3301)
    columns = []
    for delay in (0.0, 5e-12, 10e-12, 15e-12):
        columns += [time, np.where(time > 550e-12 + delay, VDD, 0.0)]
    columns += [time, np.where((time >= 600e-12) & (time < 620e-12), 100e-6, 0.0)]
    np.savetxt(Path(folder) / "charge.txt", np.column_stack(columns))


def fake_spice(monkeypatch, tmp_path, fails, idle=0.0, idle_nominal=None):
    """Bench whose spice.run fails each charge deck for which FAILS(body) gives an error text.

    IDLE is up's level at the start of every charge run, IDLE_NOMINAL (if given)
    that of a run started from the nominal operating point.
    """
    decks = []

    def run(name, body, folder, header, netlist, includes=(), expect=()):
        decks.append((name, body))
        Path(folder).mkdir(parents=True, exist_ok=True)
        if name.endswith("_settle"):
            (Path(folder) / "settle.raw").write_text(settled_raw())
            return {"settle_done": 1.0}, ""
        error = fails(body)
        if error:
            raise detector.spice.SpiceError(f"{name}: {error}")
        charge_wave(folder)
        level = idle_nominal if idle_nominal is not None and "v(bb)=0.331623" in body else idle
        return {"run_done": 1.0, "vctl_idle": 0.25, "up_idle": level, "dn_idle": 0.0}, ""

    monkeypatch.setattr(detector.spice, "run", run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = detector.Bench(tmp_path / "header.spice", netlist, tmp_path / "runs", VDD)
    bench.start = dict(NOMINAL_START)
    return bench, decks


def from_nominal(body):
    return NO_POINT if "v(bb)=0.331623" in body else None


def test_a_seed_without_an_operating_point_runs_again_from_its_settle_run(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, from_nominal)
    charge, vctl, times = bench.charge("seed113", "* seed 113", "detector_front", 2e-12)
    assert [name for name, _ in decks] == ["seed113_0001", "seed113_0001_fallback", "seed113_0002_settle",
                                           "seed113_0003"]
    assert bench.settled == ["seed113"]
    assert charge == pytest.approx(2e-15, rel=0.01)
    assert vctl == pytest.approx(0.25)
    assert times["v(fb_clk)"] - times["v(ref_in)"] == pytest.approx(15e-12, abs=0.5e-12)

    # the settled voltages reach the deck in place of the nominal ones
    body = decks[-1][1]
    assert ".nodeset v(tie_high)=0.69 v(xfront.up)=1.5e-05" in body.splitlines()
    assert "v(bb)=" not in body and "#" not in body
    assert body == detector.charge_deck("* seed 113", "detector_front", VDD, 2e-12, SETTLED)


def test_a_seed_that_solves_runs_once_without_a_settle_run(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: None)
    bench.charge("seed05", "* seed 5", "detector_front", 2e-12)
    assert [name for name, _ in decks] == ["seed05_0001"]
    assert bench.settled == []
    assert decks[0][1] == detector.charge_deck("* seed 5", "detector_front", VDD, 2e-12, NOMINAL_START)


def test_a_settled_start_that_fails_again_fails_the_seed(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: NO_POINT)
    with pytest.raises(detector.spice.SpiceError, match="seed24_0003_fallback"):
        bench.charge("seed24", "* seed 24", "detector_front", 2e-12)
    assert [name for name, _ in decks] == ["seed24_0001", "seed24_0001_fallback", "seed24_0002_settle",
                                           "seed24_0003", "seed24_0003_fallback"]


def test_a_settled_start_keeps_the_idle_check(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, from_nominal, idle=0.5)
    with pytest.raises(MeasureError, match="up at 0.500"):
        bench.charge("seed113", "* seed 113", "detector_front", 2e-12)
    assert decks[-2][0] == "seed113_0002_settle"


@pytest.mark.parametrize("error", [STEP_LOST, "no such vector up_idle", "exit code 1"])
def test_other_failures_are_not_retried(monkeypatch, tmp_path, error):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: error)
    with pytest.raises(detector.spice.SpiceError):
        bench.charge("seed07", "* seed 7", "detector_front", 2e-12)
    assert not any(name.endswith("_settle") for name, _ in decks)
    assert bench.settled == []


def test_the_nominal_run_and_the_decision_runs_get_no_settle_run(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: NO_POINT)
    bench.start = None
    with pytest.raises(detector.spice.SpiceError):
        bench.charge("nominal", "* nominal", "detector_front", 2e-12)
    with pytest.raises(detector.spice.SpiceError):
        bench.decide("seed113", "* seed 113", "detector_edges", 2e-12)
    assert [name for name, _ in decks] == ["nominal_0001", "nominal_0001_fallback", "seed113_0002",
                                           "seed113_0002_fallback"]


def test_a_seed_starting_with_a_pfd_output_set_runs_again_from_its_settle_run(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: None, idle_nominal=0.6)
    charge, _, _ = bench.charge("seed09", "* seed 9", "detector_front", 2e-12)
    assert [name for name, _ in decks] == ["seed09_0001", "seed09_0002_settle", "seed09_0003"]
    assert bench.settled == ["seed09"]
    assert charge == pytest.approx(2e-15, rel=0.01)
    assert decks[-1][1] == detector.charge_deck("* seed 9", "detector_front", VDD, 2e-12, SETTLED)


def test_a_settled_start_with_a_pfd_output_still_set_fails(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: None, idle=0.6)
    with pytest.raises(MeasureError, match="up at 0.600"):
        bench.charge("seed09", "* seed 9", "detector_front", 2e-12)
    assert [name for name, _ in decks] == ["seed09_0001", "seed09_0002_settle", "seed09_0003"]


def test_the_nominal_run_starting_with_a_pfd_output_set_fails(monkeypatch, tmp_path):
    bench, decks = fake_spice(monkeypatch, tmp_path, lambda body: None, idle=0.6)
    bench.start = None
    with pytest.raises(MeasureError, match="up at 0.600"):
        bench.charge("nominal", "* nominal", "detector_front", 2e-12)
    assert [name for name, _ in decks] == ["nominal_0001"]


# ---------------------------------------------------------------- divider drive
def pwl_points(line):
    """(time in s, level) pairs of a source line's pwl."""
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time.rstrip("p")) * 1e-12, float(level)) for time, level in zip(values[::2], values[1::2])]


def falling_edges(points):
    return [time for (time, level), (_, after) in zip(points, points[1:]) if level > after]


def test_divider_clock_leads_the_reference_and_runs_at_sixteen_times_its_rate():
    points = pwl_points(detector.divider_clock(5e-12, VDD))
    edges = falling_edges(points)
    assert len(edges) == 9
    assert edges[0] == pytest.approx(detector.SOURCE_EDGE - detector.DIVIDER_LEAD + 5e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(8, detector.PERIOD / 16), abs=1e-15)
    assert edges[-1] - edges[0] == pytest.approx(detector.PERIOD / 2, abs=1e-15)
    assert points[0] == (0.0, VDD) and points[-1][1] == VDD
    later = falling_edges(pwl_points(detector.divider_clock(-5e-12, VDD, 1)))
    assert later == [pytest.approx(edges[0] - 10e-12, abs=1e-15)]


def test_divider_clock_before_the_reset_is_released_fails():
    with pytest.raises(MeasureError):
        detector.divider_clock(-(detector.SOURCE_EDGE - detector.DIVIDER_LEAD), VDD)


def test_divider_reset_releases_after_the_ramp_and_can_reset_again():
    once = pwl_points(detector.divider_reset(VDD))
    assert once[0] == (0.0, 0.0) and once[-1][1] == VDD
    assert once[-2][0] == pytest.approx(detector.RELEASE, abs=1e-15) and detector.RELEASE > detector.RAMP
    again = pwl_points(detector.divider_reset(VDD, 1.5e-9))
    assert again[:len(once)] == once
    assert falling_edges(again) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert again[-1] == (pytest.approx(1.52e-9, abs=1e-15), 0.0)


def test_the_divider_drives_q4_and_carries_no_stand_in():
    deck = detector.decision_deck("* nominal", "detector_edges", VDD, 0.0)
    assert "xdivider ck rst q4 div2 vdd 0 div16_stages" in deck.splitlines()
    assert "INVxp67" not in deck and " q4 INV" not in deck
    assert "xedges ref_in q4 ref_clk fb_clk bb up upb dn dnb vdd 0 detector_edges" in deck.splitlines()


def test_settle_deck_ramps_the_supplies_under_one_aligned_edge_pair():
    settle = detector.settle_deck("* seed 113", "detector_front", VDD, "settle.raw").splitlines()
    charge = detector.charge_deck("* seed 113", "detector_front", VDD, 2e-12).splitlines()
    assert "vsup   vdd   0 pwl(0 0 40p 0.7)" in settle
    assert "vbench vdd_b 0 pwl(0 0 40p 0.7)" in settle
    source = {line.split()[0]: line for line in settle if line.startswith(("vref ", "vck ", "vrst "))}
    ref = falling_edges(pwl_points(source["vref"]))
    clock = falling_edges(pwl_points(source["vck"]))
    assert ref == [pytest.approx(detector.SOURCE_EDGE, abs=1e-15)]
    assert clock == [pytest.approx(detector.SOURCE_EDGE - detector.DIVIDER_LEAD, abs=1e-15)]
    assert falling_edges(pwl_points(source["vrst"])) == [pytest.approx(detector.SOURCE_EDGE + detector.PERIOD / 2,
                                                                       abs=1e-15)]
    assert "tran 5p 3166.7p 3156.7p 5p" in settle
    assert settle.index("set filetype=ascii") < settle.index("write settle.raw")
    assert not any(line.startswith(".nodeset") for line in settle)
    changed = ("vsup ", "vbench ", "vref ", "vck ", "vrst ")
    circuit = settle[:settle.index(detector.SETTLE)]
    assert [line for line in circuit if not line.startswith(changed)] == \
        [line for line in charge[:len(circuit)] if not line.startswith(changed)]
