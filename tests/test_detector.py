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
