# ----------------------------------------------------------------------------
# test_wire_doubled.py: margins and run reading of the wire-load report
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("wire_doubled", ROOT / "doc" / "wire_doubled.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

RISE = report.Row("clkbuf_rise", "clkbuf", "clkbuf_rise_ps_6g", None, 15, "ps")
OVERLAP = report.Row("band_overlap", "ring", "overlap_pct", 15, None, "%")
KICK = report.Row("kick_ratio", "ring", "kick_ratio", 0.8, 1.25)
ROWS = [RISE, report.Row("clkbuf_fall", "clkbuf", "clkbuf_fall_ps_6g", None, 15, "ps")]


def write_run(folder, name, figures, values, status="0", verdicts=None):
    bench, corner, load = report.split_name(name)
    run = folder / name
    spec = run / f"tree/build/signoff/ustrel.sim.{bench}/spec"
    (spec / bench / f"{corner}_wire_{load:.1f}").mkdir(parents=True)
    (run / "commit").write_text("0123456789abcdef 2026-12-22T04:00:00+00:00\n")
    (run / "changes").write_text("")
    (run / "status").write_text(f"{status}\n")
    (run / "cpu").write_text("cpu_s = 90.5 1.5\n")
    summary = ", ".join(f"{key}={value}" for key, value in figures.items())
    lines = [f"{bench} {corner} wire={load:.1f}: {summary}"]
    lines += [f"row {row}, {'met' if met else 'missed'} on the schematic: x" for row, met in (verdicts or {}).items()]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    log = "Circuit: clkbuf bench\n" + "".join(f"{key} = {value}\n" for key, value in figures.items())
    (spec / bench / f"{corner}_wire_{load:.1f}" / "run.log").write_text(log)
    if values is not None:
        (spec / "values.csv").write_text(values)
    return run


def clkbuf_figures(rise, fall):
    return {"clkbuf_rise_ps_6g": rise, "clkbuf_fall_ps_6g": fall, "clkbuf_duty_pct_6g": 49.8}


def clkbuf_values(corner, load, rise, fall):
    return (f"row,where,value,unit,netlist\nclkbuf_rise,{corner} wire={load:.1f},{rise},ps,schematic\n"
            f"clkbuf_fall,{corner} wire={load:.1f},{fall},ps,schematic\n")


def clkbuf_run(folder, name, rise, fall, **options):
    _, corner, load = report.split_name(name)
    verdicts = {"clkbuf_rise": rise <= 15, "clkbuf_fall": fall <= 15}
    status = "0" if all(verdicts.values()) else "1"
    return write_run(folder, name, clkbuf_figures(rise, fall), clkbuf_values(corner, load, rise, fall),
                     **{"status": status, "verdicts": verdicts, **options})


# ---------------------------------------------------------------- margins
def test_margin_under_a_max_limit():
    assert RISE.margin(11.0) == pytest.approx(4.0)
    assert RISE.margin(16.5) == pytest.approx(-1.5)


def test_margin_under_a_min_limit():
    assert OVERLAP.margin(59.0) == pytest.approx(44.0)
    assert OVERLAP.margin(12.0) == pytest.approx(-3.0)


def test_margin_of_a_two_sided_row_is_the_nearer_limit():
    assert KICK.margin(0.9) == pytest.approx(0.1)
    assert KICK.margin(1.2) == pytest.approx(0.05)


def test_worst_value_in_both_orders():
    assert KICK.worst([0.98, 0.85, 1.1]) == 0.85
    assert KICK.worst([0.85, 0.98, 1.22]) == 1.22
    assert RISE.worst([9.0, 12.0]) == 12.0
    assert RISE.worst([12.0, 9.0]) == 12.0
    assert OVERLAP.worst([40.0, 20.0]) == 20.0
    assert OVERLAP.worst([20.0, 40.0]) == 20.0


# ---------------------------------------------------------------- movement
def runs_of(tmp_path, single, doubled):
    clkbuf_run(tmp_path, "clkbuf_tt_w1", *single)
    clkbuf_run(tmp_path, "clkbuf_tt_w2", *doubled)
    return [report.read_run(tmp_path / name, name, ROWS) for name in ("clkbuf_tt_w1", "clkbuf_tt_w2")]


def test_slower_edge_moves_the_margin_the_wrong_way(tmp_path):
    runs = runs_of(tmp_path, (6.0, 5.0), (9.5, 5.0))
    assert runs[1].figures["clkbuf_duty_pct_6g"] == [49.8]
    entries, _ = report.compare(runs, ROWS)
    rise = next(entry for entry in entries if entry["row"].name == "clkbuf_rise")
    assert rise["single"] == pytest.approx((6.0, 9.0))
    assert rise["doubled"] == pytest.approx((9.5, 5.5))
    assert rise["movement"] == pytest.approx(-3.5)
    assert rise["result"] == "met"


def test_row_lost_at_doubled_load(tmp_path):
    runs = runs_of(tmp_path, (14.0, 5.0), (17.0, 4.0))
    assert runs[1].failure == ""
    rise, fall = report.compare(runs, ROWS)[0]
    assert rise["result"] == "lost at wire = 2"
    assert rise["movement"] == pytest.approx(-3.0)
    assert fall["movement"] == pytest.approx(1.0)


# ---------------------------------------------------------------- runs that fail
def test_failed_run_reads_failed_never_blank(tmp_path):
    clkbuf_run(tmp_path, "clkbuf_tt_w1", 6.0, 5.0)
    clkbuf_run(tmp_path, "clkbuf_tt_w2", 6.0, 5.0, status="2")
    runs = [report.read_run(tmp_path / name, name, ROWS) for name in ("clkbuf_tt_w1", "clkbuf_tt_w2")]
    assert runs[1].failure == "signoff sim exited with 2"
    text, failed, _ = report.render(runs, ROWS)
    assert failed == [runs[1]]
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("* - clkbuf_rise")
    assert lines[start + 5:start + 9] == ["- failed", "- failed", "- failed", "- run failed"]
    duty = lines.index("* - clkbuf_duty_pct_6g")
    assert lines[duty + 2:duty + 5] == ["- 49.8", "- failed", "- failed"]


@pytest.mark.parametrize("status, rise", [("1", 6.0), ("0", 17.0)])
def test_exit_code_that_disagrees_with_the_rows_fails_the_run(tmp_path, status, rise):
    clkbuf_run(tmp_path, "clkbuf_tt_w2", rise, 5.0, status=status)
    assert "exited" in report.read_run(tmp_path / "clkbuf_tt_w2", "clkbuf_tt_w2", ROWS).failure


def test_verdict_that_disagrees_with_the_limit_fails_the_run(tmp_path):
    clkbuf_run(tmp_path, "clkbuf_tt_w2", 6.0, 5.0, verdicts={"clkbuf_rise": True, "clkbuf_fall": False},
               status="1")
    assert "other way" in report.read_run(tmp_path / "clkbuf_tt_w2", "clkbuf_tt_w2", ROWS).failure


def test_run_left_out_reads_not_run(tmp_path):
    clkbuf_run(tmp_path, "clkbuf_tt_w2", 6.0, 5.0)
    runs = [report.read_run(tmp_path / "clkbuf_tt_w2", "clkbuf_tt_w2", ROWS)]
    text, failed, _ = report.render(runs, ROWS)
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("* - clkbuf_rise")
    assert lines[start + 3:start + 8] == ["- not run", "- not run", "- 6", "- 9", "- not run"]
    assert failed == [] and "``clkbuf_tt_w1``" in text
    assert lines[start + 8] == "- met at wire = 2 (wire = 1 not run)"


def test_missing_values_file_fails_the_run(tmp_path):
    write_run(tmp_path, "clkbuf_tt_w2", clkbuf_figures(6.0, 5.0), None)
    run = report.read_run(tmp_path / "clkbuf_tt_w2", "clkbuf_tt_w2", ROWS)
    assert "missing" in run.failure and run.figures == {}


def test_missing_run_folder_fails_the_run(tmp_path):
    assert report.read_run(tmp_path / "clkbuf_ss_w2", "clkbuf_ss_w2", ROWS).failure


@pytest.mark.parametrize("values", [
    "row,where,value\nclkbuf_rise,tt wire=2.0,6.0\n",
    "row,where,value,unit,netlist\nclkbuf_rise,tt wire=2.0,fast,ps,schematic\n",
    "row,where,value,unit,netlist\nclkbuf_rise,tt wire=2.0,nan,ps,schematic\n",
    "row,where,value,unit,netlist\nclkbuf_rise,tt wire=1.0,6.0,ps,schematic\nclkbuf_fall,tt wire=1.0,5,ps,x\n",
    "row,where,value,unit,netlist\nclkbuf_fall,tt wire=2.0,5.0,ps,schematic\n",
    "",
])
def test_garbled_values_file_fails_the_run(tmp_path, values):
    write_run(tmp_path, "clkbuf_tt_w2", clkbuf_figures(6.0, 5.0), values)
    run = report.read_run(tmp_path / "clkbuf_tt_w2", "clkbuf_tt_w2", ROWS)
    assert run.failure and run.rows == {}


@pytest.mark.parametrize("summary", [
    "",
    "clkbuf tt wire=1.0: clkbuf_rise_ps_6g=6.0, clkbuf_fall_ps_6g=5.0\n",
    "clkbuf tt wire=2.0: clkbuf_rise_ps_6g=6.0\nclkbuf tt wire=2.0: clkbuf_rise_ps_6g=6.0\n",
])
def test_missing_or_doubled_figure_line_fails_the_run(tmp_path, summary):
    run = clkbuf_run(tmp_path, "clkbuf_tt_w2", 6.0, 5.0)
    (run / "run.log").write_text(summary)
    assert report.read_run(run, "clkbuf_tt_w2", ROWS).failure


@pytest.mark.parametrize("log", ["", "clkbuf_rise_ps_6g = fast\n", "clkbuf_rise_ps_6g = inf\n"])
def test_empty_or_garbled_bench_log_fails_the_run(tmp_path, log):
    run = clkbuf_run(tmp_path, "clkbuf_tt_w2", 6.0, 5.0)
    next(run.glob("tree/build/signoff/*/spec/clkbuf/*/run.log")).write_text(log)
    assert report.read_run(run, "clkbuf_tt_w2", ROWS).failure


def test_command_bench_figures_come_from_its_command_log(tmp_path):
    figures = {"f_high_ghz": 7.2, "kick_ratio": 0.9}
    values = "row,where,value,unit,netlist\nrange_high,tt wire=2.0,7.2,GHz,schematic\n"
    run = write_run(tmp_path, "ring_tt_w2", figures, values, verdicts={"range_high": True})
    folder = next(run.glob("tree/build/signoff/*/spec/ring/*"))
    (folder / "run.log").rename(folder / "command.log")
    ring_rows = [report.Row("range_high", "ring", "f_high_ghz", 6.0, None, "GHz")]
    read = report.read_run(run, "ring_tt_w2", ring_rows)
    assert read.failure == "" and read.figures["kick_ratio"] == [0.9] and read.rows == {"range_high": [7.2]}
    (folder / "run.log").write_text("f_high_ghz = 7.2\n")
    assert "2 bench logs" in report.read_run(run, "ring_tt_w2", ring_rows).failure


def test_repeated_figure_keeps_every_value():
    figures = report.read_figures("kick_ratio = 0.98\nf_high_ghz = 7.1\nkick_ratio = 0.89\n"
                                  "Total analysis time (seconds) = 0.1\n")
    assert figures == {"kick_ratio": [0.98, 0.89], "f_high_ghz": [7.1]}


def test_main_writes_the_report_and_fails_on_a_failed_run(tmp_path):
    clkbuf_run(tmp_path, "clkbuf_tt_w1", 6.0, 5.0)
    clkbuf_run(tmp_path, "clkbuf_tt_w2", 6.0, 5.0, status="2")
    output = tmp_path / "out.rst"
    assert report.main([str(tmp_path), str(output), "clkbuf_tt_w1", "clkbuf_tt_w2"]) == 1
    assert "failed: signoff sim exited with 2" in output.read_text()
    clkbuf_run(tmp_path / "second", "clkbuf_tt_w1", 6.0, 5.0)
    clkbuf_run(tmp_path / "second", "clkbuf_tt_w2", 16.0, 5.0)
    assert report.main([str(tmp_path / "second"), str(output), "clkbuf_tt_w1", "clkbuf_tt_w2"]) == 0
    assert "lost at wire = 2" in output.read_text()
    assert "These rows are missed at wire = 2: clkbuf_rise at tt." in output.read_text()


def test_rows_of_the_project_configuration_carry_their_limits():
    rows = {row.name: row for row in report.load_rows()}
    assert (rows["range_high"].low, rows["range_high"].high) == (6.0, None)
    assert (rows["clkbuf_rise"].low, rows["clkbuf_rise"].high) == (None, 15)
    assert rows["power"].corners == ("tt",)


# ---------------------------------------------------------------- loop rows
LOOP_ROWS = [report.Row("lock_typical", "loop", "locked", 1, None, corners=("tt",)),
             report.Row("lock_corners", "loop", "locked", 1, None),
             report.Row("ref_spur", "loop", "spur_dbc", None, -33, "dBc")]


def loop_run(folder, name, locked, spur):
    _, corner, load = report.split_name(name)
    where = f"{corner} wire={load:.1f}"
    values = (f"row,where,value,unit,netlist\nlock_corners,{where},{locked},,schematic\n"
              f"ref_spur,{where},{spur},dBc,schematic\n")
    verdicts = {"lock_typical": locked >= 1, "lock_corners": locked >= 1, "ref_spur": spur <= -33}
    run = write_run(folder, name, {"locked": locked, "spur_dbc": spur}, values,
                    status="0" if locked else "1", verdicts=verdicts)
    folder = next(run.glob("tree/build/signoff/*/spec/loop/*"))
    (folder / "run.log").rename(folder / "command.log")


def test_loop_lock_lost_at_doubled_load_and_typical_row_kept_to_tt(tmp_path):
    loop_run(tmp_path, "loop_ss_w1", 1, -44.8)
    loop_run(tmp_path, "loop_ss_w2", 0, -38.0)
    runs = [report.read_run(tmp_path / name, name, LOOP_ROWS) for name in ("loop_ss_w1", "loop_ss_w2")]
    assert [run.failure for run in runs] == ["", ""]
    entries, _ = report.compare(runs, LOOP_ROWS)
    assert [entry["row"].name for entry in entries] == ["lock_corners", "ref_spur"]
    lock, spur = entries
    assert lock["result"] == "lost at wire = 2" and lock["movement"] == pytest.approx(-1.0)
    assert spur["single"] == pytest.approx((-44.8, 11.8))
    assert spur["movement"] == pytest.approx(-6.8)


def test_loop_run_that_exits_1_with_only_the_typical_row_missed_fails(tmp_path):
    loop_run(tmp_path, "loop_ss_w2", 1, -38.0)
    (tmp_path / "loop_ss_w2" / "status").write_text("1\n")
    assert "exited" in report.read_run(tmp_path / "loop_ss_w2", "loop_ss_w2", LOOP_ROWS).failure
