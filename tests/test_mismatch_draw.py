# ----------------------------------------------------------------------------
# test_mismatch_draw.py: run reading and verdicts of the second-draw report
# ----------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch_draw", ROOT / "doc" / "mismatch_draw.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

CASES = ROOT / "tests" / "cases" / "mismatch_draw"
SEEDS = (101, 102, 103)
NAMES = [f"{bench}_{corner}" for bench in ("dcc", "detector", "model", "ring_mismatch")
         for corner in ("tt", "ss", "ff")]
ROWS = report.load_rows(benches=report.BENCHES)

# Verdicts that the committed run folders were written to give
EXPECTED = {
    "static_phase_error": {"tt": False, "ss": True, "ff": True},
    "net_pulse": {"tt": True, "ss": True, "ff": True},
    "duty_cycle": {"tt": True, "ss": False, "ff": True},
    "duty_trim_range_4g": {"tt": True, "ss": True, "ff": False},
    "range_low_mismatch": {"tt": True, "ss": True, "ff": False},
    "jitter": {"tt": True},
    "jitter_stretch": {"tt": False},
    "bandwidth": {"tt": True, "ss": True, "ff": True},
    "lock_time": {"tt": True, "ss": False, "ff": True},
}


@pytest.fixture
def draw(tmp_path):
    """A copy of the committed run folders that a test may break."""
    folder = tmp_path / "draw"
    shutil.copytree(CASES, folder)
    return folder


def read_all(folder, names=NAMES, seeds=SEEDS):
    return [report.read_run(folder / name, name, ROWS, seeds) for name in names]


def by_row(runs):
    return {(entry["row"].name, entry["corner"]): entry for entry in report.entries(runs, ROWS)}


def cells(text, first):
    """The cells of the table line whose first cell is FIRST, every match in turn."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line == f"   * - {first}":
            row = [first]
            for following in lines[index + 1:]:
                if not following.startswith("     - "):
                    break
                row.append(following[7:])
            found.append(row)
    return found


# ---------------------------------------------------------------- limits
NET_PULSE = report.Row("net_pulse", "detector", "net_pulse_ps", None, 22, "ps")
OVERLAP = report.Row("band_overlap_mismatch", "ring_mismatch", "overlap_pct", 0, None, "%")
BANDWIDTH = report.Row("bandwidth", "model", "bandwidth_mhz", 6, 20, "MHz")


def test_margin_on_each_side_of_a_limit():
    assert NET_PULSE.margin(15.8) == pytest.approx(6.2)
    assert NET_PULSE.margin(24.9) == pytest.approx(-2.9)
    assert OVERLAP.margin(3.9) == pytest.approx(3.9)
    assert OVERLAP.margin(-1.5) == pytest.approx(-1.5)
    assert BANDWIDTH.margin(8.5) == pytest.approx(2.5)
    assert BANDWIDTH.margin(19.0) == pytest.approx(1.0)


def test_worst_value_in_both_orders():
    assert NET_PULSE.worst([15.8, 20.0]) == 20.0
    assert NET_PULSE.worst([20.0, 15.8]) == 20.0
    assert OVERLAP.worst([19.1, 3.9]) == 3.9
    assert OVERLAP.worst([3.9, 19.1]) == 3.9
    assert BANDWIDTH.worst([8.5, 18.0]) == 18.0
    assert BANDWIDTH.worst([18.0, 8.5]) == 18.0


def test_rows_of_the_configuration_are_those_of_the_four_benches():
    rows = {row.name: row for row in ROWS}
    assert set(rows) == {"static_phase_error", "net_pulse", "bbpd_sign_mismatch", "duty_cycle", "duty_unreachable",
                         "duty_trim_range_4g", "duty_detector_decisions", "duty_search_reaches",
                         "band_overlap_mismatch", "range_low_mismatch", "range_high_mismatch", "jitter",
                         "jitter_stretch", "bandwidth", "lock_time"}
    assert (rows["net_pulse"].low, rows["net_pulse"].high) == (None, 22)
    assert (rows["range_high_mismatch"].low, rows["range_high_mismatch"].high) == (6.0, None)
    assert rows["jitter"].corners == ("tt",) and rows["jitter_stretch"].stretch


# ---------------------------------------------------------------- a complete draw
def test_complete_draw_reads_every_run():
    runs = read_all(CASES)
    assert [run.failure for run in runs] == [""] * len(NAMES)
    assert runs[0].commit == "35e39930079b" and runs[0].finished == "2026-12-23 16:02:11"
    assert runs[0].cpu_minutes == pytest.approx(2.0)


def test_complete_draw_gives_the_verdicts_it_was_written_for():
    entries = by_row(read_all(CASES))
    for row, corners in EXPECTED.items():
        for corner, met in corners.items():
            assert (entries[row, corner]["margin"] >= 0) == met, (row, corner)
    assert ("jitter", "ss") not in entries
    assert entries["static_phase_error", "tt"]["margin"] == pytest.approx(-0.41)
    assert entries["range_low_mismatch", "ff"]["margin"] == pytest.approx(-0.12)


def test_worst_of_a_row_printed_twice_in_both_orders():
    entries = by_row(read_all(CASES))
    # tt holds 11.8 then 11.97 and ss 8.61 then 8.51
    assert entries["bandwidth", "tt"]["value"] == 11.8
    assert entries["bandwidth", "ss"]["value"] == 8.51
    # the duty error at 4 then 6 GHz: tt 0.325 then 0.333, ss 1.62 then 0.555
    assert entries["duty_cycle", "tt"]["value"] == 0.333
    assert entries["duty_cycle", "ss"]["value"] == 1.62


def test_worst_corner_wherever_it_falls():
    runs = read_all(CASES)
    entries = report.entries(runs, ROWS)
    for row_name, corner, value in (("static_phase_error", "tt", 8.41), ("net_pulse", "ss", 19.99),
                                    ("range_low_mismatch", "ff", 4.12), ("band_overlap_mismatch", "ss", 3.9)):
        own = [entry for entry in entries if entry["row"].name == row_name]
        for order in (own, own[::-1]):
            worst, _ = report.summary(own[0]["row"], order)
            assert (worst["corner"], worst["value"]) == (corner, value)
    own = [entry for entry in entries if entry["row"].name == "range_low_mismatch"]
    assert report.summary(own[0]["row"], own)[1] == "missed at ff"
    own = [entry for entry in entries if entry["row"].name == "net_pulse"]
    assert report.summary(own[0]["row"], own)[1] == "met at tt, ss, ff"


def test_document_of_a_complete_draw(tmp_path):
    output = tmp_path / "draw.rst"
    assert report.main([str(CASES), str(output), "101-103", *NAMES]) == 0
    text = output.read_text()
    assert "Generated by doc/mismatch_draw.py from the runs of make mismatch-draw. Do not edit." in text
    assert "``make mismatch-draw SEEDS=101-103``" in text
    assert "These runs of the full draw were not made" not in text
    assert cells(text, "static_phase_error")[0][1:6] == ["tt", "at most 8 ps", "8.41", "missed",
                                                         "mean 3.1 ps, sigma 1.77 ps, worst seed 5.62 ps"]
    assert cells(text, "net_pulse")[1][1:5] == ["ss", "at most 22 ps", "19.99", "met"]
    assert cells(text, "jitter_stretch (stretch)")[0][4] == "missed"
    names = ("static_phase_error", "range_low_mismatch", "net_pulse", "duty_cycle")
    summary = {name: cells(text, name)[-1][1:] for name in names}
    assert summary["static_phase_error"] == ["at most 8 ps", "tt", "8.41", "missed at tt"]
    assert summary["range_low_mismatch"] == ["at most 4 GHz", "ff", "4.12", "missed at ff"]
    assert summary["duty_cycle"] == ["at most 1.5 %", "ss", "1.62", "missed at ss"]
    assert summary["net_pulse"][1:] == ["ss", "19.99", "met at tt, ss, ff"]
    assert cells(text, "DAC gain, one sigma (%)")[0][1:] == ["3", "1.86", "1.37", "2.49"]
    assert "These rows are missed on this draw: static_phase_error, duty_cycle," in text


def test_partial_draw_names_its_make_variables_and_the_runs_left_out(tmp_path):
    output = tmp_path / "draw.rst"
    assert report.main([str(CASES), str(output), "101-103", "detector_tt", "model_tt"]) == 0
    text = " ".join(output.read_text().split())
    assert 'make mismatch-draw SEEDS=101-103 DRAW_BENCHES="detector model" DRAW_CORNERS="tt"' in text
    assert "``dcc_tt``" in text and "``detector_ss``" in text and "``detector_tt``," not in text


# ---------------------------------------------------------------- runs that fail
def replace(path, old, new):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


def remove_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, (path, start)
    path.write_text("".join(kept))


def bench_log(draw, name):
    bench, corner = report.split_name(name)
    return draw / name / "sim" / "spec" / bench / corner / "command.log"


CRASH = """detector ss: the command of bench detector exited with 1: measure.MeasureError: undecided; see command.log
row static_phase_error, not measured: 1 of 1 runs gave no value: at ss, the command of bench detector exited with 1
row net_pulse, not measured: 1 of 1 runs gave no value: at ss, the command of bench detector exited with 1
row bbpd_sign_mismatch, not measured: 1 of 1 runs gave no value: at ss, the command of bench detector exited with 1
"""


def breaks(draw, case):
    """Damage one run of DRAW as CASE says and return its name."""
    run = draw / "detector_ss"
    if case == "missing run folder":
        shutil.rmtree(run)
    elif case == "missing run log":
        (run / "run.log").unlink()
    elif case == "missing bench log":
        bench_log(draw, "detector_ss").unlink()
    elif case == "missing values":
        (run / "sim" / "spec" / "values.csv").unlink()
    elif case == "missing commit":
        (run / "commit").unlink()
    elif case == "bench log without a figure":
        bench_log(draw, "detector_ss").write_text("Traceback (most recent call last):\nMeasureError: undecided\n")
    elif case == "bench crashed":
        (run / "run.log").write_text(CRASH)
        (run / "sim" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
        (run / "status").write_text("1\n")
    elif case == "garbled figure":
        replace(bench_log(draw, "detector_ss"), "net_pulse_sigma_ps = 4.57", "net_pulse_sigma_ps = 4.5.7")
    elif case == "infinite figure":
        replace(bench_log(draw, "detector_ss"), "offset_mean_ps = -0.4", "offset_mean_ps = inf")
    elif case == "garbled value":
        replace(run / "sim" / "spec" / "values.csv", "net_pulse,ss,19.99", "net_pulse,ss,fast")
    elif case == "value at another corner":
        replace(run / "sim" / "spec" / "values.csv", "net_pulse,ss,", "net_pulse,tt,")
    elif case == "row without a value":
        remove_line(run / "sim" / "spec" / "values.csv", "net_pulse,")
    elif case == "spread not printed":
        remove_line(bench_log(draw, "detector_ss"), "net_pulse_sigma_ps")
    elif case == "exit status 2":
        (run / "status").write_text("2\n")
    elif case == "exit status 1 with every row met":
        (run / "status").write_text("1\n")
    elif case == "exit status 0 with a row missed":
        (draw / "detector_tt" / "status").write_text("0\n")
        return "detector_tt"
    elif case == "empty exit status":
        (run / "status").write_text("")
    elif case == "verdict missing":
        remove_line(run / "run.log", "row net_pulse,")
    elif case == "verdict against the limit":
        replace(run / "run.log", "row net_pulse, met", "row net_pulse, missed")
        (run / "status").write_text("1\n")
    elif case == "no summary line":
        remove_line(run / "run.log", "detector ss:")
    elif case == "wrong seed record":
        (run / "seeds").write_text("1-16\n")
    elif case == "garbled seed record":
        (run / "seeds").write_text("101-\n")
    elif case == "bench drew other seeds":
        replace(bench_log(draw, "detector_ss"), "Seeds 101 to 103", "Seeds 1 to 16")
    elif case == "bench states no seeds":
        remove_line(bench_log(draw, "detector_ss"), "Seeds ")
    elif case == "corrector drew other seeds":
        replace(bench_log(draw, "dcc_ss"), "seeds 101 to 103", "seeds 101 to 102")
        return "dcc_ss"
    elif case == "ring drew other seeds":
        replace(bench_log(draw, "ring_mismatch_ss"), "seeds 101 to 103", "seeds 1 to 16")
        return "ring_mismatch_ss"
    elif case == "model counts other seeds":
        replace(bench_log(draw, "model_ss"), "over 3 mismatch seeds", "over 16 mismatch seeds")
        return "model_ss"
    elif case == "model lacks a seed's DAC deck":
        shutil.rmtree(bench_log(draw, "model_ss").parent / "dac_mismatch" / "s103")
        return "model_ss"
    else:
        raise AssertionError(case)
    return "detector_ss"


FAILURES = ["missing run folder", "missing run log", "missing bench log", "missing values", "missing commit",
            "bench log without a figure", "bench crashed", "garbled figure", "infinite figure", "garbled value",
            "value at another corner", "row without a value", "spread not printed", "exit status 2",
            "exit status 1 with every row met", "exit status 0 with a row missed", "empty exit status",
            "verdict missing", "verdict against the limit", "no summary line", "wrong seed record",
            "garbled seed record", "bench drew other seeds", "bench states no seeds", "corrector drew other seeds",
            "ring drew other seeds", "model counts other seeds", "model lacks a seed's DAC deck"]


@pytest.mark.parametrize("case", FAILURES)
def test_damaged_run_is_failed_and_never_met(draw, tmp_path, case):
    name = breaks(draw, case)
    runs = read_all(draw)
    failed = [run.name for run in runs if run.failure]
    assert failed == [name]
    run = runs[NAMES.index(name)]
    assert run.rows == {} and run.figures == {} and run.verdicts == {}

    output = tmp_path / "draw.rst"
    assert report.main([str(draw), str(output), "101-103", *NAMES]) == 1
    text = output.read_text()
    bench, corner = report.split_name(name)
    label = f"D{NAMES.index(name) + 1}"
    assert cells(text, label)[0][-1] == f"failed: {run.failure}"
    judged = [row for row in ROWS if row.bench == bench and corner in row.corners]
    for row in judged:
        line = next(line for line in cells(text, row.name + (" (stretch)" if row.stretch else ""))
                    if line[1] == corner and line[-1] == label)
        assert line[3:6] == ["failed", "failed", "failed"]
        assert f"run failed at {corner}" in cells(text, row.name + (" (stretch)" if row.stretch else ""))[-1][-1]


@pytest.mark.parametrize("case, reason", [
    ("missing run folder", "run folder is missing"),
    ("missing run log", "no run.log"),
    ("bench log without a figure", "printed no figure"),
    ("bench crashed", "no figure for static_phase_error, net_pulse, bbpd_sign_mismatch"),
    ("garbled figure", "'4.5.7' is not a number"),
    ("garbled value", "'fast' is not a number"),
    ("exit status 2", "exited with 2"),
    ("exit status 0 with a row missed", "exited with 0 with a row missed"),
    ("wrong seed record", "drew seeds 1 to 16, the draw is seeds 101 to 103"),
    ("bench drew other seeds", "bench drew seeds 1 to 16"),
    ("model counts other seeds", "states 16 seeds, the draw has 3"),
    ("model lacks a seed's DAC deck", "DAC decks of the bench do not match the draw (s103)"),
])
def test_failure_gives_its_reason(draw, case, reason):
    name = breaks(draw, case)
    run = report.read_run(draw / name, name, ROWS, SEEDS)
    assert reason in run.failure


def test_draw_asked_at_other_seeds_fails_every_run():
    runs = read_all(CASES, seeds=tuple(range(101, 133)))
    assert all("the draw is seeds 101 to 132" in run.failure for run in runs)


def test_unreadable_seed_argument_writes_nothing(tmp_path):
    output = tmp_path / "draw.rst"
    assert report.main([str(CASES), str(output), "101", *NAMES]) == 1
    assert report.main([str(CASES), str(output), "101-103"]) == 2
    assert not output.exists()


def test_unknown_run_name_is_refused():
    with pytest.raises(report.ReportError):
        report.split_name("loop_tt")
    with pytest.raises(report.ReportError):
        report.split_name("detector_typ")
    assert report.split_name("ring_mismatch_ff") == ("ring_mismatch", "ff")


# ---------------------------------------------------------------- make target
def dry_run(*variables):
    result = subprocess.run(["make", "-n", "-s", "mismatch-draw", *variables], cwd=ROOT, capture_output=True,
                            text=True, check=True)
    return result.stdout


def test_make_target_runs_each_bench_and_corner_with_the_seeds():
    text = dry_run("DRAW_DIR=build/mismatch_draw_test")
    names = re.findall(r"^name=(\S+); run=build/mismatch_draw_test/(\S+); ", text, re.MULTILINE)
    assert [first for first, _ in names] == NAMES
    assert all(first == second for first, second in names)
    assert text.count("USTREL_SEEDS='101-132'") == 12
    assert "--out $run/sim" in text
    assert "doc/mismatch_draw.py build/mismatch_draw_test doc/mismatch_draw.rst '101-132' " + " ".join(NAMES) in text


def test_make_target_takes_the_draw_and_its_lists():
    text = dry_run("SEEDS=5-7", "DRAW_CORNERS=ss", "DRAW_BENCHES=detector model")
    assert re.findall(r"^name=(\S+);", text, re.MULTILINE) == ["detector_ss", "model_ss"]
    assert "USTREL_SEEDS='5-7'" in text and "'5-7' detector_ss model_ss" in text
