#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_draw.py: report of a second mismatch draw from its make run
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from model import mismatch  # noqa: E402
from run_report import CORNERS, ReportError, Row, heading, load_rows, number, read_figures, show, table  # noqa: E402,F401

BENCHES = ("detector", "dcc", "ring_mismatch", "model")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FAILED = "failed"
RUN_FILES = ("commit", "changes", "seeds", "status", "finished", "run.log")

# Where each bench states the seeds it drew. The model bench gives only their
# count, so its seeds are read from the folders of its DAC decks as well.
SEED_STATEMENTS = {
    "detector": re.compile(r"^Seeds (.+?), delvtrand sigma", re.MULTILINE),
    "dcc": re.compile(r"^seeds (.+?), sigma ", re.MULTILINE),
    "ring_mismatch": re.compile(r", seeds (.+?), DC operating points", re.MULTILINE),
}
SEED_COUNT = re.compile(r"over ([0-9]+) mismatch seeds")

# Means, sigmas and worst seeds that each bench prints beside a row, in groups
SPREADS = {
    "static_phase_error": (("", (("mean", "offset_mean_ps", "ps"), ("sigma", "offset_sigma_ps", "ps"),
                                 ("worst seed", "offset_worst_ps", "ps"))),),
    "net_pulse": (("", (("mean", "net_pulse_mean_ps", "ps"), ("sigma", "net_pulse_sigma_ps", "ps"),
                        ("worst seed", "net_pulse_worst_ps", "ps"))),),
    "duty_cycle": (("4 GHz", (("mean", "duty_mean_pct_4g", "%"), ("sigma", "duty_sigma_pct_4g", "%"),
                              ("worst seed", "duty_worst_pct_4g", "%"))),
                   ("6 GHz", (("mean", "duty_mean_pct_6g", "%"), ("sigma", "duty_sigma_pct_6g", "%"),
                              ("worst seed", "duty_worst_pct_6g", "%")))),
    "duty_trim_range_4g": (("detector offset", (("mean", "detector_offset_mean_pct", "%"),
                                                ("sigma", "detector_offset_sigma_pct", "%"))),
                           ("", (("worst raw error", "raw_worst_4g_pct", "%"),
                                 ("least reach", "trim_reach_4g_pct", "%")))),
    "band_overlap_mismatch": (("", (("worst seed", "overlap_worst_seed_pct", "%"),
                                    ("without mismatch", "nominal_overlap_pct", "%"))),),
    "range_low_mismatch": (("", (("without mismatch", "nominal_f_low_ghz", "GHz"),)),),
    "range_high_mismatch": (("", (("without mismatch", "nominal_f_high_ghz", "GHz"),)),),
    "jitter": (("", (("worst DAC step", "dac_step_worst_lsb", "LSB"),
                     ("modulator part", "jitter_modulator_ps", "ps"))),),
}


def spread_names(row_name):
    return [name for _, members in SPREADS.get(row_name, ()) for _, name, _ in members]


# Spreads that no row judges, against the one-sigma figures of the
# architecture's mismatch budget
BUDGETS = (
    ("DAC gain, one sigma", "model", "dac_gain_sigma_pct", "%", 3.0),
    ("Ring control current at mid-code, one sigma", "ring_mismatch", "current_sigma_pct", "%", 5.0),
    ("Worst DAC step around the operating code", "model", "dac_step_worst_lsb", "LSB", None),
)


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
    folder: Path
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    finished: str = ""
    cpu_minutes: float | None = None
    commit: str = ""
    changes: list = field(default_factory=list)
    failure: str = ""

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


def split_name(name):
    bench, _, corner = name.rpartition("_")
    if bench not in BENCHES or corner not in CORNERS:
        raise ReportError(f"run name {name!r} is not BENCH_CORNER of {', '.join(BENCHES)} at tt, ss or ff")
    return bench, corner


def read_verdicts(log, bench, corner, rows):
    """Row verdicts that signoff sim printed, one for each row of the bench at the corner."""
    lines = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", log, re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} summary lines for {bench} at {corner}, expected exactly one")
    unmeasured = re.findall(r"^row ([A-Za-z0-9_]+), not measured", log, re.MULTILINE)
    if unmeasured:
        raise ReportError(f"no figure for {', '.join(unmeasured)}: {lines[0].strip()}")
    verdicts = {}
    for row, verdict in re.findall(r"^row ([A-Za-z0-9_]+), (met|missed) on the schematic", log, re.MULTILINE):
        if row in verdicts:
            raise ReportError(f"two verdicts on row {row}")
        verdicts[row] = verdict == "met"
    missing = [row.name for row in rows if row.name not in verdicts]
    if missing:
        raise ReportError(f"signoff sim gave no verdict on {', '.join(missing)}")
    return verdicts


def read_values(path, corner, rows):
    """Values of the rows from signoff's values.csv, each row as a list of its values."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with open(path, newline="") as table:
        lines = list(csv.reader(table))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"{path} line {line_number} has {len(line)} fields")
        row, place, value = line[:3]
        if place != corner:
            raise ReportError(f"{path} line {line_number} is at {place!r}, the run is at {corner!r}")
        values.setdefault(row, []).append(number(value, f"{path} line {line_number}"))
    missing = [row.name for row in rows if row.name not in values]
    if missing:
        raise ReportError(f"values.csv holds no value of {', '.join(missing)}")
    return {row.name: values[row.name] for row in rows}


def check_seeds(bench, log, folder, seeds):
    """The bench's own statement of its seeds must name exactly SEEDS."""
    if bench in SEED_STATEMENTS:
        stated = SEED_STATEMENTS[bench].findall(log)
        if len(stated) != 1:
            raise ReportError(f"the bench states its seeds {len(stated)} times, expected once")
        if stated[0] != mismatch.describe(seeds):
            raise ReportError(f"the bench drew seeds {stated[0]}, the draw is seeds {mismatch.describe(seeds)}")
        return
    counts = SEED_COUNT.findall(log)
    if len(counts) != 1 or int(counts[0]) != len(seeds):
        raise ReportError(f"the bench states {' and '.join(counts) or 'no'} seeds, the draw has {len(seeds)}")
    decks = {path.name for path in (folder / "dac_mismatch").glob("*") if path.is_dir()}
    expected = {"nominal"} | {f"s{seed}" for seed in seeds}
    if decks != expected:
        drawn = sorted(decks - expected) or sorted(expected - decks)
        raise ReportError(f"the DAC decks of the bench do not match the draw ({', '.join(drawn[:4])})")


def read_run(folder, name, rows, seeds):
    """A run folder of the make target: its records, signoff's verdicts, values.csv and the bench's log."""
    bench, corner = split_name(name)
    run = Run(bench, corner, Path(folder))
    here = [row for row in rows if row.bench == bench and corner in row.corners]
    cpu_path = run.folder / "cpu"
    if cpu_path.is_file():
        match = re.search(r"cpu_s = ([0-9.]+) ([0-9.]+)", cpu_path.read_text())
        if match:
            run.cpu_minutes = (float(match.group(1)) + float(match.group(2))) / 60
    try:
        if not run.folder.is_dir():
            raise ReportError("the run folder is missing")
        missing = [record for record in RUN_FILES if not (run.folder / record).is_file()]
        if missing:
            raise ReportError(f"the run left no {', '.join(missing)}")
        commit = (run.folder / "commit").read_text().split()
        if len(commit) != 2 or not re.fullmatch(r"[0-9a-f]{40}", commit[0]):
            raise ReportError("the run's commit record is unreadable")
        run.commit = commit[0][:12]
        run.changes = [line[3:] for line in (run.folder / "changes").read_text().splitlines() if line.strip()]
        run.finished = (run.folder / "finished").read_text().strip().replace("T", " ").removesuffix("Z")

        try:
            drawn = mismatch.seeds((run.folder / "seeds").read_text().strip())
        except mismatch.MismatchError as error:
            raise ReportError(f"the run's seed record is unreadable: {error}") from None
        if drawn != tuple(seeds):
            raise ReportError(f"the run drew seeds {mismatch.describe(drawn)}, the draw is seeds "
                              f"{mismatch.describe(seeds)}")

        # signoff sim exits with 1 when a row is missed and when the bench fails
        status = (run.folder / "status").read_text().strip()
        if status not in ("0", "1"):
            raise ReportError(f"signoff sim exited with {status or 'no status'}")
        verdicts = read_verdicts((run.folder / "run.log").read_text(), bench, corner, here)
        gating = {row.name for row in here if not row.stretch}
        missed = any(not verdicts[row] for row in gating)
        if missed and status != "1":
            raise ReportError(f"signoff sim exited with {status} with a row missed")
        if not missed and status != "0":
            raise ReportError(f"signoff sim exited with {status} with every row met")

        spec = run.folder / "sim" / "spec"
        log_path = spec / bench / corner / "command.log"
        if not log_path.is_file():
            raise ReportError(f"{log_path} is missing")
        log = log_path.read_text()
        figures = read_figures(log)
        check_seeds(bench, log, log_path.parent, seeds)
        wanted = [name for row in here for name in spread_names(row.name)]
        wanted += [name for _, owner, name, _, _ in BUDGETS if owner == bench]
        absent = [name for name in dict.fromkeys(wanted) if name not in figures]
        if absent:
            raise ReportError(f"the bench printed no {', '.join(absent)}")

        values = read_values(spec / "values.csv", corner, here)
        for row in here:
            met = row.margin(row.worst(values[row.name])) >= 0
            if verdicts[row.name] != met:
                raise ReportError(f"row {row.name} is {'met' if verdicts[row.name] else 'missed'} in signoff "
                                  "sim and the other way by its limit here")
        run.figures, run.rows, run.verdicts = figures, values, {row.name: verdicts[row.name] for row in here}
    except (OSError, UnicodeDecodeError, ReportError) as error:
        run.failure = str(error)
        run.figures, run.rows, run.verdicts = {}, {}, {}
    return run


# ----------------------------------------------------------------------------
# Rows over the corners
# ----------------------------------------------------------------------------

def entries(runs, rows):
    """One entry for each row at each corner that has a run."""
    by_key = {(run.bench, run.corner): run for run in runs}
    result = []
    for row in rows:
        for corner in row.corners:
            run = by_key.get((row.bench, corner))
            if run is None:
                continue
            entry = {"row": row, "corner": corner, "run": run, "value": None, "margin": None}
            if not run.failure:
                entry["value"] = row.worst(run.rows[row.name])
                entry["margin"] = row.margin(entry["value"])
            result.append(entry)
    return result


def summary(row, row_entries):
    """Worst corner, its value and the row's result over the corners of the draw."""
    judged = [entry for entry in row_entries if entry["margin"] is not None]
    failed = [entry["corner"] for entry in row_entries if entry["run"].failure]
    missed = [entry["corner"] for entry in judged if entry["margin"] < 0]
    worst = min(judged, key=lambda entry: entry["margin"]) if judged else None
    parts = []
    if missed:
        parts.append("missed at " + ", ".join(missed))
    elif judged:
        parts.append("met at " + ", ".join(entry["corner"] for entry in judged))
    if failed:
        parts.append("run failed at " + ", ".join(failed))
    return worst, "; ".join(parts)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def spread_text(row, run):
    if run.failure:
        return FAILED
    groups = []
    for prefix, members in SPREADS.get(row.name, ()):
        parts = [f"{label} {' / '.join(show(value) for value in run.figures[name])} {unit}"
                 for label, name, unit in members]
        groups.append((f"{prefix}: " if prefix else "") + ", ".join(parts))
    return "; ".join(groups) or "none printed"


def paragraph(text):
    return textwrap.wrap(text, 80, break_on_hyphens=False) + [""]


def method(seeds):
    count = len(seeds)
    error = 100 / math.sqrt(2 * (count - 1))
    return [
        *heading("1. Method", "="),
        *paragraph(
            "CI runs the four mismatch benches on the fixed seeds "
            f"{mismatch.describe(mismatch.CI_SEEDS)}. This draw runs them again on seeds "
            f"{mismatch.describe(seeds)}, {count} seeds, which the benches take from USTREL_SEEDS. Each "
            "device of each instance takes its own threshold shift (delvtrand) from a seeded normal draw "
            f"of {mismatch.SIGMA_VT * 1e3:g} mV over the square root of its fins, so a seed gives the same "
            f"part at every corner. With {count} seeds a sigma is known to within about {error:.0f} % "
            f"(one standard error), against about {100 / math.sqrt(2 * (len(mismatch.CI_SEEDS) - 1)):.0f} % "
            "with the CI seeds."),
        "The devices that draw are listed in the next table.",
        "",
        *table(["Bench", "Devices that draw", "Rows"], [
            ["detector", "Reference buffer, PFD, BBPD, proportional path and the divider's output buffer. "
             "The drivers, bias lines and vctl load draw none.",
             "static phase error, net pulse, BBPD sign"],
            ["dcc", "Trim, clock buffer, duty detector and the four devices of the ring's output stage. "
             "The code search runs in the RTL in Icarus.",
             "duty error, trim margin at 4 GHz, detector decisions, search limits, unreachable case"],
            ["ring_mismatch", "Bias block, DAC and the stopped ring, read as DC operating points and "
             "turned into Hz by nominal transient runs at the same corner.",
             "band overlap and both range ends"],
            ["model", "Bias block and DAC, swept over the codes. The worst DAC step around the operating "
             "code scales the modulator part of the jitter estimate. The rest of the bench draws none.",
             "jitter (with bandwidth and lock time, which draw none)"],
        ], [14, 56, 30]),
        *paragraph(
            "The rule is the same as in CI. A figure is the worse of the worst seed and |mean| + 3 sigma "
            "over the seeds (sample sigma), toward the side the row must avoid. The range ends are the worst "
            "seed. The duty error also takes the mean and sigma of its size, and the trim margin sets the "
            "least reach against the worst raw error and |mean| + 3 sigma of the detector offsets."),
        *paragraph(
            "Every figure comes from the transistor schematic with estimated wire loads, except those of "
            "the model bench, whose jitter is a model estimate from .noise, the impulse sensitivity "
            "function and the z-domain model fed by its own schematic runs, and whose lock time runs the "
            "logic in Icarus against the model. No extraction exists."),
    ]


def render(runs, rows, seeds):
    labels = {run.name: f"D{index}" for index, run in enumerate(runs, 1)}
    rows = sorted(rows, key=lambda item: BENCHES.index(item.bench))
    row_entries = entries(runs, rows)
    failed = [run for run in runs if run.failure]
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. mismatch_draw.rst: rows of the mismatch benches on a second draw of seeds",
        ".. ---------------------------------------------------------------------------",
        "",
        ".. Generated by doc/mismatch_draw.py from the runs of make mismatch-draw. Do not edit.",
        "",
        *heading("Ustrel on a second mismatch draw", "="),
        *method(seeds),
        *heading("2. Runs", "="),
        *paragraph(
            f"Each run is ``signoff sim signoff/ustrel.toml BENCH --corner CORNER`` with USTREL_SEEDS set to "
            f"``{format_seeds(seeds)}``, started by ``{make_command(runs, seeds)}`` in the "
            "work tree at the commit given, each with its own output folder. A run that failed or printed no "
            "figure is listed as failed with its reason, and every figure it should have given reads failed. "
            "The runs are listed in the next table."),
    ]
    lines += table(["Run", "Bench", "Corner", "Seeds", "Commit", "Finished (UTC)", "CPU (min)", "Result"],
                   [[labels[run.name], run.bench, run.corner, mismatch.describe(seeds), run.commit or "unknown",
                     run.finished or "not finished",
                     f"{run.cpu_minutes:.1f}" if run.cpu_minutes is not None else "not measured",
                     f"{FAILED}: {run.failure}" if run.failure else "printed its figures"] for run in runs],
                   [6, 12, 7, 9, 13, 16, 8, 29])
    made = {run.name for run in runs}
    left = [f"{bench}_{corner}" for bench in BENCHES for corner in CORNERS if f"{bench}_{corner}" not in made]
    if left:
        lines += paragraph("These runs of the full draw were not made, so their rows are not in this report: "
                           + ", ".join(f"``{name}``" for name in left) + ".")
    commits = sorted({run.commit for run in runs if run.commit})
    if len(commits) > 1:
        lines += paragraph(f"The runs were started at {len(commits)} different commits, as the table shows, "
                           "so their rows do not all judge the same design.")
    changed = sorted({change for run in runs for change in run.changes})
    if changed:
        lines += ["The work tree of " + ", ".join(labels[run.name] for run in runs if run.changes)
                  + " differed from its commit in these files:", "", *[f"* ``{change}``" for change in changed], ""]

    lines += heading("3. Rows", "=")
    summaries = []
    for row in rows:
        own = [entry for entry in row_entries if entry["row"] is row]
        if own:
            summaries.append((row, *summary(row, own)))
    missed = [row.name + (" (stretch)" if row.stretch else "")
              for row, _, result in summaries if "missed" in result]
    lines += paragraph("Every row of the four benches is given at each corner of the draw in the next table, "
                       "with the means, sigmas and worst seeds that its bench prints. A row whose run failed "
                       "reads failed.")
    if missed:
        lines += paragraph("These rows are missed on this draw: " + ", ".join(missed) + ".")
    body = []
    for entry in row_entries:
        row, run = entry["row"], entry["run"]
        if run.failure:
            value, result = FAILED, FAILED
        else:
            value = show(entry["value"])
            result = "met" if entry["margin"] >= 0 else "missed"
        body.append([row.name + (" (stretch)" if row.stretch else ""), entry["corner"], row.limit(), value,
                     result, spread_text(row, run), labels[run.name]])
    lines += table(["Row", "Corner", "Limit", "Figure", "Result", "Mean, sigma and worst seed", "Run"], body,
                   [17, 7, 14, 9, 8, 39, 6])
    lines += paragraph("The worst corner of each row is given in the next table.")
    body = []
    for row, worst, result in summaries:
        body.append([row.name + (" (stretch)" if row.stretch else ""), row.limit(),
                     worst["corner"] if worst else FAILED, show(worst["value"]) if worst else FAILED,
                     result])
    lines += table(["Row", "Limit", "Worst corner", "Figure", "Result"], body, [24, 18, 12, 12, 34])

    lines += heading("4. Spreads without a row", "=")
    lines += paragraph("No row judges the spreads in the next table. The architecture budgets the first two "
                       "in its mismatch table (Ustrel architecture, section 4).")
    by_key = {(run.bench, run.corner): run for run in runs}
    corners = [corner for corner in CORNERS if any(run.corner == corner for run in runs)]
    body = []
    for label, bench, name, unit, budget in BUDGETS:
        cells = [f"{label} ({unit})", f"{budget:g}" if budget is not None else "not budgeted"]
        for corner in corners:
            run = by_key.get((bench, corner))
            if run is None:
                cells.append("not run")
            elif run.failure:
                cells.append(FAILED)
            else:
                cells.append(" / ".join(show(value) for value in run.figures[name]))
        body.append(cells)
    lines += table(["Figure", "Budget", *corners], body, [40, 12, *[16] * len(corners)])
    return "\n".join(lines).rstrip() + "\n", failed, missed


def make_command(runs, seeds):
    """The make command that gives these runs, with the bench and corner lists where they are not all."""
    command = f"make mismatch-draw SEEDS={format_seeds(seeds)}"
    benches = list(dict.fromkeys(run.bench for run in runs))
    corners = list(dict.fromkeys(run.corner for run in runs))
    if set(benches) != set(BENCHES):
        command += f" DRAW_BENCHES=\"{' '.join(benches)}\""
    if set(corners) != set(CORNERS):
        command += f" DRAW_CORNERS=\"{' '.join(corners)}\""
    return command


def format_seeds(seeds):
    seeds = tuple(seeds)
    if seeds == tuple(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]}-{seeds[-1]}"
    return ",".join(str(seed) for seed in seeds)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 4:
        print("usage: mismatch_draw.py RUN_FOLDER OUTPUT SEEDS RUN_NAME...", file=sys.stderr)
        return 2
    folder, output, names = Path(arguments[0]), Path(arguments[1]), arguments[3:]
    try:
        seeds = mismatch.seeds(arguments[2])
        rows = load_rows(benches=BENCHES)
        runs = [read_run(folder / name, name, rows, seeds) for name in names]
        text, failed, missed = render(runs, rows, seeds)
    except (OSError, ReportError, mismatch.MismatchError) as error:
        print(f"mismatch_draw.py: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    for name in missed:
        print(f"missed on this draw: {name}")
    for run in failed:
        print(f"{FAILED}: {run.name}: {run.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
