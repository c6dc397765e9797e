#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_doubled.py: doubled-wire-load report from its make run
# ----------------------------------------------------------------------------

import csv
import re
import sys
import textwrap
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_report import CORNERS, ReportError, Row, heading, load_rows, number, read_figures, show, table  # noqa: E402,F401
BENCHES = ("ring", "div16", "clkbuf", "loop")
LOADS = (1, 2)
TITLES = {"ring": "Ring bench", "div16": "Divider deck", "clkbuf": "Buffer deck", "loop": "Loop bench"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FAILED = "failed"


# ----------------------------------------------------------------------------
# Rows and their limits
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    corner: str
    load: int
    folder: Path
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    finished: str = ""
    cpu_minutes: float | None = None
    commit: str = ""
    changes: list = field(default_factory=list)
    failure: str = ""

    @property
    def name(self):
        return f"{self.bench}_{self.corner}_w{self.load}"


def split_name(name):
    match = re.fullmatch(r"([a-z0-9]+)_([a-z]+)_w([0-9]+)", name)
    if not match:
        raise ReportError(f"run name {name!r} is not BENCH_CORNER_wLOAD")
    return match.group(1), match.group(2), int(match.group(3))


def read_summary(log, bench, corner, load):
    """Row verdicts from what signoff sim printed, after its one figure line at the run's wire load."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)} wire=([0-9.]+): ", re.MULTILINE)
    wires = pattern.findall(log)
    if len(wires) != 1:
        raise ReportError(f"{len(wires)} figure lines for {bench} at {corner}, expected exactly one")
    if number(wires[0], "wire load") != load:
        raise ReportError(f"figure line is at wire={wires[0]}, the run asked for wire={load}")
    verdicts = {}
    for row, verdict in re.findall(r"^row ([A-Za-z0-9_]+), (met|missed) on the schematic", log, re.MULTILINE):
        verdicts[row] = verdict == "met"
    return verdicts


def read_values(path, corner, load):
    """Row values from signoff's values.csv, each row as a list of its values."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with open(path, newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    places = (f"{corner} wire={load:.1f}", corner) if load == 1 else (f"{corner} wire={load:.1f}",)
    values = {}
    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"{path} line {line_number} has {len(line)} fields")
        row, place, value = line[:3]
        if place not in places:
            raise ReportError(f"{path} line {line_number} is at {place!r}, the run is at {places[0]!r}")
        values.setdefault(row, []).append(number(value, f"{path} line {line_number}"))
    return values


def read_run(folder, name, rows):
    """A run folder left by the make target: commit, status, run.log, cpu and the copy's build folder."""
    bench, corner, load = split_name(name)
    run = Run(bench, corner, load, Path(folder))
    status_path, log_path = run.folder / "status", run.folder / "run.log"
    if log_path.is_file():
        run.finished = datetime.fromtimestamp(log_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M")
    cpu_path = run.folder / "cpu"
    if cpu_path.is_file():
        match = re.search(r"cpu_s = ([0-9.]+) ([0-9.]+)", cpu_path.read_text())
        if match:
            run.cpu_minutes = (float(match.group(1)) + float(match.group(2))) / 60
    try:
        commit = (run.folder / "commit").read_text().split() if (run.folder / "commit").is_file() else []
        if len(commit) != 2 or not (run.folder / "changes").is_file():
            raise ReportError("the run left no record of its commit")
        run.commit = commit[0][:12]
        run.changes = [line[3:] for line in (run.folder / "changes").read_text().splitlines() if line.strip()]
        if not status_path.is_file() or not log_path.is_file():
            raise ReportError("the run left no status or log")
        status = status_path.read_text().strip()
        verdicts = read_summary(log_path.read_text(), bench, corner, load)
        # signoff sim exits with 1 when it finishes with a row missed
        gating = {row.name for row in rows if not row.stretch}
        missed = {name for name, met in verdicts.items() if not met and name in gating}
        binding = {row.name for row in rows if row.name in missed and corner in row.corners}
        if status not in ("0", "1") or (status == "1" and not missed) or (status == "0" and binding):
            raise ReportError(f"signoff sim exited with {status}")
        spec = run.folder / f"tree/build/signoff/ustrel.sim.{bench}/spec"
        # a deck's ngspice log is run.log, a command bench's output command.log
        logs = sorted(spec.glob(f"{bench}/*/run.log")) + sorted(spec.glob(f"{bench}/*/command.log"))
        if len(logs) != 1:
            raise ReportError(f"{len(logs)} bench logs under {spec}, expected exactly one")
        run.figures = read_figures(logs[0].read_text())
        values = read_values(spec / "values.csv", corner, load)
        for row in rows:
            if row.bench != bench or corner not in row.corners:
                continue
            if row.name not in values:
                raise ReportError(f"values.csv holds no value of row {row.name}")
            run.rows[row.name] = values[row.name]
            if row.name in verdicts and verdicts[row.name] != (row.margin(row.worst(values[row.name])) >= 0):
                raise ReportError(f"row {row.name} is {'met' if verdicts[row.name] else 'missed'} in signoff "
                                  "sim and the other way by its limit here")
    except (OSError, ReportError) as error:
        run.failure = str(error)
        run.figures, run.rows = {}, {}
    return run


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def row_entry(row, single, doubled):
    """One row at one corner: worst value and margin at each load, and the movement of the margin."""
    entry = {"row": row}
    for key, run in (("single", single), ("doubled", doubled)):
        if run is None or run.failure or row.name not in run.rows:
            entry[key] = None
        else:
            value = row.worst(run.rows[row.name])
            entry[key] = (value, row.margin(value))
    if entry["single"] and entry["doubled"]:
        entry["movement"] = entry["doubled"][1] - entry["single"][1]
        lost, kept = entry["single"][1] >= 0 > entry["doubled"][1], entry["doubled"][1] >= 0
        entry["result"] = ("lost at wire = 2" if lost else "met" if kept else
                           "missed at both" if entry["single"][1] < 0 else "met at wire = 2 only")
    else:
        entry["movement"] = None
        failed = [run for run in (single, doubled) if run is not None and run.failure]
        entry["result"] = "run failed" if failed else "not run"
        for key, load, other in (("single", 1, 2), ("doubled", 2, 1)):
            if entry[key] and not failed:
                verdict = "met" if entry[key][1] >= 0 else "missed"
                entry["result"] = f"{verdict} at wire = {load} (wire = {other} not run)"
    return entry


def compare(runs, rows):
    """Row entries and figure entries of every bench and corner that has a run at either load."""
    by_key = {(run.bench, run.corner, run.load): run for run in runs}
    row_entries, figure_entries = [], []
    for bench in sorted({run.bench for run in runs}, key=lambda item: BENCHES.index(item)
                        if item in BENCHES else len(BENCHES)):
        for corner in [corner for corner in CORNERS if any((bench, corner, load) in by_key for load in LOADS)]:
            single, doubled = by_key.get((bench, corner, 1)), by_key.get((bench, corner, 2))
            for row in rows:
                if row.bench == bench and corner in row.corners:
                    entry = row_entry(row, single, doubled)
                    entry.update(corner=corner, runs=(single, doubled))
                    row_entries.append(entry)
            names = []
            for run in (single, doubled):
                if run is not None:
                    names += [name for name in run.figures if name not in names]
            for name in names or ["(no figure)"]:
                values = [run.figures.get(name) if run is not None and not run.failure else None
                          for run in (single, doubled)]
                figure_entries.append({"bench": bench, "corner": corner, "figure": name, "values": values,
                                       "runs": (single, doubled)})
    return row_entries, figure_entries


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def show_values(values, run):
    if run is None:
        return "not run"
    if run.failure or values is None:
        return FAILED if run.failure else "not printed"
    return " / ".join(show(value) for value in values)


def run_ids(runs, labels):
    return ", ".join(labels[run.name] for run in runs if run is not None) or "none"


def render(runs, rows):
    labels = {run.name: f"W{index}" for index, run in enumerate(runs, 1)}
    row_entries, figure_entries = compare(runs, rows)
    failed = [run for run in runs if run.failure]
    lost = [entry for entry in row_entries if entry["result"] == "lost at wire = 2"]
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. wire_doubled.rst: figures at single and doubled wire loads",
        ".. ---------------------------------------------------------------------------",
        "",
        ".. Generated by doc/wire_doubled.py from the runs of make wire-doubled. Do not edit.",
        "",
        *heading("Ustrel with doubled wire loads", "="),
        *heading("1. Runs", "="),
        "Nothing analog is drawn on ASAP7, so estimated wire loads stand in for the",
        "layout. Every wire load of the blocks and of the benches' clock fixtures is a",
        "capacitor scaled by the corner parameters ``wire`` and ``cfac``, and these runs",
        "repeat the ring, divider, buffer and loop benches with every wire load",
        "doubled. The loop bench takes its band, its preset code and its fitted",
        "oscillator from its own sweep of the ring in the same run, at the same wire",
        "load. The fitted oscillator of the loop's settling run drives fb through",
        "the divider's own output stage, so its fb wire doubles with the others.",
        "Every figure below comes from the transistor schematic.",
        "",
        "Each run is ``signoff sim signoff/ustrel.toml BENCH --corner CORNER --at",
        "wire=LOAD``, started by ``make wire-doubled`` or by its stage ``make",
        "wire-doubled-runs``, in its own copy of the tree at the commit given. The",
        "runs are listed in the next table. A run that failed",
        "or printed no figure is listed as failed with its reason, and every figure",
        "it should have given reads failed.",
        "",
    ]
    lines += table(["Run", "Bench", "Corner", "Wire", "Commit", "Finished (UTC)", "CPU (min)", "Result"],
                   [[labels[run.name], run.bench, run.corner, str(run.load), run.commit or "unknown",
                     run.finished or "not finished",
                     f"{run.cpu_minutes:.1f}" if run.cpu_minutes is not None else "not measured",
                     f"{FAILED}: {run.failure}" if run.failure else "printed its figures"] for run in runs],
                   [6, 8, 7, 5, 13, 17, 8, 36])
    made = {run.name for run in runs}
    left = [f"{bench}_{corner}_w{load}" for bench in BENCHES for corner in CORNERS for load in LOADS
            if f"{bench}_{corner}_w{load}" not in made]
    if left:
        lines += textwrap.wrap("These runs of the full set were not made, so their figures are not in this "
                               "report: " + ", ".join(f"``{name}``" for name in left) + ".", 80,
                               break_on_hyphens=False) + [""]
    changed = sorted({change for run in runs for change in run.changes})
    if changed:
        lines += ["The tree of "
                  + ", ".join(labels[run.name] for run in runs if run.changes)
                  + " differed from its commit in these files:", "",
                  *[f"* ``{change}``" for change in changed], ""]

    lines += heading("2. Rows", "=")
    lines += ["A margin is the distance from the worst value to the nearer limit, in the",
              "row's unit, and is negative where the row is missed. The movement is the",
              "margin at wire = 2 less the margin at wire = 1, so a negative movement means",
              "the doubled wire loads take margin away.", ""]
    missed = [entry for entry in row_entries if entry["doubled"] and entry["doubled"][1] < 0]
    for text, entries in (("met at wire = 1 and missed at wire = 2", lost), ("missed at wire = 2", missed)):
        if entries:
            lines += textwrap.wrap(f"These rows are {text}: "
                                   + ", ".join(f"{entry['row'].name} at {entry['corner']}" for entry in entries)
                                   + ".", 80) + [""]
    lines += ["Every specification row of the four benches is compared in the next table.", ""]
    body = []
    for entry in row_entries:
        row = entry["row"]
        cells = [row.name + (" (stretch)" if row.stretch else ""), entry["corner"], row.limit()]
        for key, run in zip(("single", "doubled"), entry["runs"]):
            blank = "not run" if run is None else FAILED
            cells += [show(entry[key][0]), show(entry[key][1])] if entry[key] else [blank, blank]
        unknown = FAILED if entry["result"] == "run failed" else "not run"
        cells += [show(entry["movement"]) if entry["movement"] is not None else unknown, entry["result"],
                  run_ids(entry["runs"], labels)]
        body.append(cells)
    lines += table(["Row", "Corner", "Limit", "Wire 1", "Margin", "Wire 2", "Margin", "Movement", "Result", "Runs"],
                   body, [16, 7, 14, 8, 8, 8, 8, 9, 12, 8])

    lines += heading("3. Figures", "=")
    lines += ["Every figure that the benches print is listed, rows included, with its value",
              "at each wire load and the change. A figure printed more than once lists every",
              "value.", ""]
    for section, bench in enumerate(sorted({entry["bench"] for entry in figure_entries},
                                           key=lambda item: BENCHES.index(item) if item in BENCHES else 99), 1):
        lines += heading(f"3.{section} {TITLES.get(bench, bench)} ({bench})", "-")
        lines += [f"The figures of the {bench} bench are given in the next table.", ""]
        body = []
        for entry in [entry for entry in figure_entries if entry["bench"] == bench]:
            single, doubled = entry["values"]
            if single and doubled:
                change = (" / ".join(show(after - before) for before, after in zip(single, doubled))
                          if len(single) == len(doubled) else "count differs")
            elif None in entry["runs"]:
                change = "not run"
            else:
                change = FAILED if any(run.failure for run in entry["runs"]) else "not printed"
            body.append([entry["figure"], entry["corner"], show_values(single, entry["runs"][0]),
                         show_values(doubled, entry["runs"][1]), change, run_ids(entry["runs"], labels)])
        lines += table(["Figure", "Corner", "Wire 1", "Wire 2", "Change", "Runs"], body, [34, 8, 16, 16, 12, 10])
    return "\n".join(lines).rstrip() + "\n", failed, lost


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 3:
        print("usage: wire_doubled.py RUN_FOLDER OUTPUT RUN_NAME...", file=sys.stderr)
        return 2
    folder, output, names = Path(arguments[0]), Path(arguments[1]), arguments[2:]
    try:
        rows = load_rows()
        runs = [read_run(folder / name, name, rows) for name in names]
        text, failed, lost = render(runs, rows)
    except (OSError, ReportError) as error:
        print(f"wire_doubled.py: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    for entry in lost:
        print(f"lost at wire = 2: {entry['row'].name} at {entry['corner']}")
    for run in failed:
        print(f"{FAILED}: {run.name}: {run.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
