#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: block measurements, z-domain model, bandwidth, jitter, lock
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import ring  # noqa: E402
from model import dcmismatch, jitter, measure, mismatch, ringfit, spice, steps, tuning, zmodel  # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

RATIO = 16
PROP_GAIN = 3                 # the logic's reset value, 1.5 times Ip
TARGETS = {"6g": (6e9, 375e6), "4g": (4e9, 250e6)}
KICK_CODE = 8
COARSE_BANDS = (16, 6, 26)    # run in this order, the first one scaling the nominal line for the others
COARSE_FLOOR = 0.8            # first coarse run's floor on the nominal line, which the corners ran at 0.90 to 1.15 of
LOCK_REF_HZ = 250e6
BAND = (1e6, 100e6)

# ring settings, one ngspice run at a time
SKIP_EDGES = 2                # clock edges after the enable left out as start-up
READ_EDGES = 5                # clock edges read for a rate
# Lowest rate of a run as a share of its predicted rate at code 8, by proportional drive.
# In the runs of tt, ss and ff code 0 ran at 0.957 of the band line or more, an up kick
# at 1.10 or more and a down kick at 0.714 or more, and the last edge read came 6.85 to
# 7.08 periods after the enable.
FLOORS = {"off": 0.92, "up": 1.0, "down": 0.65}

# impulse sensitivity: kicks into ring node a of the 6 GHz setting
KICKS = 20
KICK_SPACING = 2              # ring cycles from one kick to the next
KICK_WIDTH = 10e-12
KICK_CHARGE = 0.3e-15         # about 2 % of the node's swing charge
KICK_START = 0.54e-9          # ring start-up before the settled cycles
KICK_LEAD = 4                 # settled cycles before the first kick
KICK_SETTLE = 1.0             # cycles after a kick before its edges are read
BIAS_POINTS = 16
STAGE_ONE = ("nps1", "np1", "npe1", "nn1", "nne1", "nns1")
NODES = 3                     # the three stages carry equal restorer and next-stage loads

# noise analyses
NOISE_SWEEP = "dec 5 1e5 1e10"
NODE_SWEEP = "dec 1 1e6 1e8"
FLICKER_AT = 1e6
WHITE_AT = 100e6
GROUPS = {"xring": "ring_control", "xbias": "bias", "xdac": "dac", "xprop": "prop"}

# Solver settings, tried in turn until the operating point solves. At the default
# pivot threshold of 1e-3 KLU turned the operating point into NaN at one or two
# settings a corner, each failure costing 25 to 55 s, because the trim's switch nodes
# float at DC behind their capacitors. At 1e-2 every ring and kick deck of tt, ss and
# ff solved, at 1e-1 all but one, and the ring's edges moved by at most 0.1 fs. The
# gmin settings change the transient a little and are kept for a setting that still
# fails. KLU breaks .noise, and with the sparse solver at 1e-1 a bias point of ff
# failed, where the default and 1e-2 solved every point of every corner. With the
# bias core at four times, ring_00 at ff failed every setting here and solved in 3 s
# with a 10 uV voltage tolerance (failure note on the ring bench's operating points
# with the bias core at four times).
TRAN_SOLVERS = ("klu pivrel=1e-2", "klu pivrel=1e-2 vntol=1e-5", "klu pivrel=1e-1", "pivrel=1e-2", "klu pivrel=1e-2 gmin=1e-10 itl1=500",
                "pivrel=1e-2 gmin=1e-10 itl1=500")
NOISE_SOLVERS = ("", "pivrel=1e-2", "gmin=1e-10 itl1=500")

# modulator runs of the model
FRACTIONS = 64
MOD_CYCLES = 8192
MOD_SETTLE = 512

ESTIMATE = ("jitter_ps is an estimate: the ring's random part comes from .noise at the cycle's bias points "
            "and an impulse sensitivity function from charge kicks in one transient, the control-line part "
            "from .noise through the measured Kv, and the modulator and dither parts from the model with the "
            f"DAC step scaled to the worst step around the operating code over {len(dcmismatch.SEEDS)} mismatch "
            f"seeds (sigma {1e3 * mismatch.SIGMA_VT:g} mV over sqrt(nfin)); "
            "the detectors, divider and reference are not included")


# ----------------------------------------------------------------------------
# Runs, one at a time
# ----------------------------------------------------------------------------

CPU_S = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def solve(name, make_body, folder, header, netlist, expect, solvers, group, includes=()):
    """Run a deck with each solver setting in turn until its operating point solves.

    The CPU seconds of every attempt are added to CPU_S[group].
    """
    for attempt, solver in enumerate(solvers, 1):
        before = children_cpu()
        try:
            return spice.run(name, make_body(solver), folder, header, netlist, includes=includes, expect=expect)
        except spice.SpiceError as error:
            if "operating point" not in str(error) or attempt == len(solvers):
                raise
            print(f"{name}: no operating point with '{solver}', trying the next solver setting", file=sys.stderr)
        finally:
            seconds = children_cpu() - before
            CPU_S[group] = CPU_S.get(group, 0.0) + seconds
            print(f"{name} '{solver}': {seconds:.1f} s CPU", file=sys.stderr)


def shared_lines(deck):
    """The fixture with the band lines on one driver per level, and the code lines too.

    The fixture drives every band and code line from a kit inverter of its own, and
    each inverter adds 36 nodes, so the 35 of them took about a third of every time
    point. The shared drivers are kit inverters of their own, apart from the high and
    low lines of the bias and trim inputs.
    """
    values = None
    for line in deck.splitlines():
        if line.startswith(".param "):
            values = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    if values is None:
        raise measure.MeasureError("the fixture sets no .param line")
    levels = {}
    for name, group, condition in re.findall(r"^v((band|code)\d+)_in \1_in 0 \{\((.+)\) \? 0 : vdd\}$", deck, re.M):
        try:
            level = eval(condition, {"__builtins__": {}, "floor": math.floor}, dict(values))
        except Exception as error:
            raise measure.MeasureError(f"line {name}: cannot read its level {condition!r} ({error})") from None
        levels[name] = f"{group}_{'high' if level else 'low'}"
    cells = dict(re.findall(r"^xi(\w+) 0 vdd \1_in \1 (\S+)$", deck, re.M))
    drivers = {f"v{name}_in" for name in levels} | {f"xi{name}" for name in levels}
    kept, kept_nets, netlist = [], set(), True
    for line in deck.splitlines():
        words = line.split()
        if netlist and line.lower().startswith(".control"):
            netlist = False
        if netlist and words and words[0] in drivers:
            if words[0].startswith("xi"):
                net = levels[words[0][2:]]
                if net not in kept_nets:
                    kept_nets.add(net)
                    kept += [f"v{net}_in {net}_in 0 {{({int(net.endswith('high'))}) ? 0 : vdd}}",
                             f"xi{net} 0 vdd {net}_in {net} {cells[words[0][2:]]}"]
            continue
        if netlist and words and not line.startswith(("*", ".")):
            line = " ".join(levels.get(word, word) for word in words)
        kept.append(line)
    return "\n".join(kept)


# ----------------------------------------------------------------------------
# Ring settings on transistors
# ----------------------------------------------------------------------------

def nominal_ghz(band):
    return 2.6 + 0.17 * band


def planned(item, step_ghz, floor_ghz):
    """A setting's stop time, long enough for its edges at floor_ghz, and its largest step.

    The step follows the ring bench's rule at the rate step_ghz: its STEP_PS up to 6 GHz
    and less above.
    """
    if floor_ghz <= 0:
        raise measure.MeasureError(f"band {item['band']}: a floor rate of {floor_ghz} GHz")
    return {**item, "stop": ring.START + (SKIP_EDGES + READ_EDGES + 0.5) / (floor_ghz * 1e9),
            "step_ps": ring.STEP_PS * min(1.0, (6.0 / step_ghz) ** 2)}


def read_rate(path, item):
    """Rate (GHz), creep (MHz per ns) and mean vctl (V) over READ_EDGES rising clock
    edges after the first SKIP_EDGES.

    In the ring runs of tt, ss and ff the first period after the enable was up to
    1.0 ps from its settled value and the second up to 0.11 ps, and every later one
    within 0.04 ps.
    """
    wave = measure.read_wrdata(path, ["v(ck)", "v(vctl)"])
    time, clock_wave, vctl = wave["time"], wave["v(ck)"], wave["v(vctl)"]
    edges = measure.crossings(time, clock_wave, 0.5 * (clock_wave.max() + clock_wave.min()), "rise")
    edges = edges[edges > ring.START]
    if edges.size < SKIP_EDGES + READ_EDGES:
        raise measure.MeasureError(f"band {item['band']} code {item['code']} {item['drive']}: {edges.size} edges, "
                                   f"{SKIP_EDGES + READ_EDGES} needed")
    read = edges[SKIP_EDGES:SKIP_EDGES + READ_EDGES]
    rate, creep = tuning.segment_rate(read, READ_EDGES)
    inside = (time >= read[0]) & (time <= read[-1])
    return {**item, "f_ghz": rate / 1e9, "creep": creep / 1e15, "vctl": float(vctl[inside].mean())}


def run_ring(name, item, header, netlist, folder, vdd):
    """One ring setting in its own folder."""
    deck = lambda solver: shared_lines(ring.fixture(vdd, item, solver)) + "\n" + ring.control(item, f"{name}.txt")
    solve(name, deck, folder, header, netlist, ["runs_done"], TRAN_SOLVERS, "ring")
    return read_rate(Path(folder) / f"{name}.txt", item)


def band_line(header, netlist, workdir, vdd):
    """Coarse band line and the bands swept near 4 and 6 GHz.

    The first band runs with a floor under the nominal line, and the others under
    that line scaled to the first one's rate.
    """
    coarse = []
    for index, band in enumerate(COARSE_BANDS):
        if coarse:
            floor = FLOORS["off"] * nominal_ghz(band) * coarse[0]["f_ghz"] / nominal_ghz(COARSE_BANDS[0])
        else:
            floor = COARSE_FLOOR * nominal_ghz(band)
        name = f"ring_coarse_{index:02d}"
        item = planned(ring.setting(band, KICK_CODE), nominal_ghz(band), floor)
        coarse.append(run_ring(name, item, header, netlist, Path(workdir) / name, vdd))
    coarse.sort(key=lambda item: item["band"])
    line = tuning.fit_band_line([item["band"] for item in coarse], [item["f_ghz"] for item in coarse])
    bands = {label: ring.nearest_band(line, target / 1e9, range(31)) for label, (target, _) in TARGETS.items()}
    return line, bands, coarse


def sweep(header, netlist, workdir, vdd, line, bands):
    """Codes 0 and 15 of the band swept near 6 GHz, for its line and Kv, code 8 of the one
    near 4 GHz, and the kicks at code 8 of both at the gain in use.

    The 4 GHz band takes its slope from the fit. Refitting the runs of tt, ss and ff with
    its codes 0 and 15 replaced by code 8 read from their line left the bandwidths, Kv
    and lock time the same to 0.1 kHz, 0.1 MHz/V and 1 ns, and moved the 4 GHz code by
    at most 0.11.
    """
    gain = (PROP_GAIN & 1, PROP_GAIN >> 1)
    settings = [ring.setting(bands["6g"], 0), ring.setting(bands["6g"], 15)]
    settings += [ring.setting(bands["6g"], KICK_CODE, drive, gain) for drive in ("up", "down")]
    settings += [ring.setting(bands["4g"], KICK_CODE)]
    settings += [ring.setting(bands["4g"], KICK_CODE, drive, gain) for drive in ("up", "down")]
    measured = []
    for index, item in enumerate(settings):
        expected = float(line(item["band"]))
        floor = FLOORS[item["drive"]] * expected
        name = f"ring_{index:02d}"
        measured.append(run_ring(name, planned(item, expected, floor), header, netlist, Path(workdir) / name, vdd))
    return measured


def rows(plan):
    """Measured settings as fit rows, with an idle row for each kick setting.

    The idle rate is that of the band's plain run at the kick's code where there is one,
    and otherwise read from the band's line through codes 0 and 15. The ring bench
    measured idle and plain settings within 0.4 MHz of each other, far below the kick,
    so no idle run is made.
    """
    measured = [{"band": item["band"], "code": item["code"], "drive": item["drive"],
                 "f_hz": 1e9 * float(item["f_ghz"]), "vctl_v": float(item["vctl"])} for item in plan]
    plain = {(row["band"], row["code"]): row for row in measured if row["drive"] == "off"}
    for row in [row for row in measured if row["drive"] == "up"]:
        twin = plain.get((row["band"], row["code"]))
        if twin:
            measured.append(dict(row, drive="idle", f_hz=twin["f_hz"], vctl_v=twin["vctl_v"]))
            continue
        low, high = plain[row["band"], 0], plain[row["band"], 15]
        share = row["code"] / 15
        measured.append(dict(row, drive="idle", f_hz=low["f_hz"] + share * (high["f_hz"] - low["f_hz"]),
                             vctl_v=low["vctl_v"] + share * (high["vctl_v"] - low["vctl_v"])))
    return measured


def fit_at(measured, band, corner):
    """Fit whose kicks are the ones measured at this band."""
    fit = ringfit.fit_rows(measured, corner, zmodel.GAIN_STEPS[PROP_GAIN])
    local = [row for row in measured if row["band"] == band]
    return dataclasses.replace(fit, kick_up_hz=ringfit.kick(local, "up") / zmodel.GAIN_STEPS[PROP_GAIN],
                               kick_down_hz=ringfit.kick(local, "down") / zmodel.GAIN_STEPS[PROP_GAIN])


def operating(fit, target_hz, near):
    """Band near the swept one whose code for target_hz lies nearest mid-range, and that code."""
    choices = [band for band in (near - 1, near, near + 1) if 0 <= band < zmodel.BANDS]
    band = min(choices, key=lambda item: abs(fit.code_for(item, target_hz) - 7.5))
    code = fit.code_for(band, target_hz)
    if not 0 <= code <= 15:
        raise measure.MeasureError(f"{target_hz / 1e9:g} GHz needs code {code:.2f} in band {band}")
    return band, code


# ----------------------------------------------------------------------------
# Decks around the bench's ring fixture
# ----------------------------------------------------------------------------

def probe_ring(netlist, folder):
    """The cell netlist's ring with its stage nodes and control lines brought out as ports."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+ring\s+([^\n]*)\n((?:\+[^\n]*\n)*)(.*?)^\.ends\b[^\n]*$", text,
                      re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"{netlist} holds no ring subcircuit")
    ports = " ".join([match.group(1)] + [line[1:] for line in match.group(2).splitlines()]).split()
    body = match.group(3)
    for node in ("a", "b", "c", "ps", "nx"):
        if not re.search(rf"\s{node}\s", body):
            raise measure.MeasureError(f"the ring has no node {node}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ring_probe.sp"
    path.write_text(f".subckt ring_probe {' '.join(ports)} a b c ps nx\n{body}.ends ring_probe\n")
    return path


def probed_fixture(vdd, item, solver, enabled=None, vctl="vctl"):
    """The ring bench's fixture with the probed ring.

    enabled forces ring_en at DC for a noise deck, which also drops the trim and
    divider: they load only ck and ckb, and the divider's flops leave the operating
    point with held stage nodes unsolvable.
    """
    lines = []
    for line in ring.fixture(vdd, item, solver).splitlines():
        if enabled is not None and line.startswith(("xtrim ", "xdiv ")):
            continue
        if line.startswith("xring "):
            words = line.split()
            words[1] = vctl
            line = " ".join(words[:-1] + ["ring_a", "ring_b", "ring_c", "ring_ps", "ring_nx", "ring_probe"])
        elif line.startswith("vstart_in ") and enabled is not None:
            line = f"vstart_in start_in 0 {0 if enabled else vdd:g}"
        lines.append(line)
    return "\n".join(lines)


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise measure.MeasureError(f"{path} holds no data")
    names, values = lines[0], np.array(lines[1:], dtype=float)
    if values.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {values.shape[1]} columns under {len(names)} names")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name.lower(), values[:, index])
    return table


def devices(table):
    """Names of the noise sources in a noise table (each has a flicker column of its own)."""
    return sorted(name for name in table if name.startswith("onoise_") and name + "_1overf" in table)


# ----------------------------------------------------------------------------
# Impulse sensitivity and ring node noise
# ----------------------------------------------------------------------------

def isf_plan(rate_hz):
    period = 1 / rate_hz
    first = KICK_START + KICK_LEAD * period
    kicks = [first + index * KICK_SPACING * period + (index % KICKS) / KICKS * period for index in range(KICKS)]
    return {"period": period, "kicks": kicks, "stop": kicks[-1] + (KICK_SPACING + 0.5) * period}


def isf_deck(vdd, item, plan, solver):
    current = KICK_CHARGE / KICK_WIDTH
    corners = []
    for start in plan["kicks"]:
        corners += [(start - 1e-12, 0), (start, current), (start + KICK_WIDTH, current), (start + KICK_WIDTH + 1e-12, 0)]
    pwl = " ".join(f"{time * 1e12:.3f}p {value:.6g}" for time, value in [(0.0, 0)] + corners)
    return "\n".join([
        probed_fixture(vdd, item, solver),
        "* ---------------------------------------------------------------- charge kicks",
        f"ikick 0 ring_a pwl({pwl})",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 2p {plan['stop'] * 1e9:.4f}n",
        "wrdata isf.txt v(ck) v(ring_a) v(ring_b) v(ring_c)",
        "echo isf_done = 1",
        ".endc",
    ])


def isf_result(path, plan, vdd):
    """Edge delay per kick charge at each kick, the kicks' phases, and a settled cycle of the nodes."""
    wave = measure.read_wrdata(path, ["v(ck)", "v(ring_a)", "v(ring_b)", "v(ring_c)"])
    time = wave["time"]
    clock_level = 0.5 * (wave["v(ck)"].max() + wave["v(ck)"].min())
    edges = measure.crossings(time, wave["v(ck)"], clock_level, "rise")
    edges = edges[edges > KICK_START]
    node_edges = measure.crossings(time, wave["v(ring_a)"], vdd / 2, "rise")
    kicks = np.array(plan["kicks"])
    shifts = jitter.kick_shifts(edges, kicks, KICK_SETTLE * plan["period"])
    phases = jitter.cycle_phase(kicks + KICK_WIDTH / 2, node_edges)

    # the last whole cycle of node a before the first kick, for the bias points
    before = node_edges[node_edges < kicks[0] - 0.1 * plan["period"]]
    if before.size < 2:
        raise measure.MeasureError("no whole cycle of node a before the first kick")
    start, stop = before[-2], before[-1]
    grid = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = {node: np.interp(grid, time, wave[f"v(ring_{node})"]) for node in "abc"}
    sensitivity = jitter.periodic(phases, shifts / KICK_CHARGE, np.arange(BIAS_POINTS) / BIAS_POINTS)
    return {"sensitivity": sensitivity, "points": points, "shifts": shifts, "phases": phases,
            "rate": 1 / float(np.median(np.diff(edges)))}


def node_noise_deck(vdd, item, points, solver):
    """Noise at every bias point, each from its own operating point.

    The run ends at the first operating point that fails, so the next solver setting
    starts at once: one failure at ff took about 110 s, and the rest of the points would
    have repeated it.
    """
    lines = [
        probed_fixture(vdd, item, solver, enabled=True),
        "* ---------------------------------------------------------------- stage nodes held",
        *[f"vhold_{node} ring_{node} 0 dc {points[node][0]:.6f} ac 1" for node in "abc"],
        "hmeas meas_a 0 vhold_a 1",
        ".control",
        "set num_threads=1",
        "set strict_errorhandling",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index in range(BIAS_POINTS):
        lines += [f"alter vhold_{node} dc = {points[node][index]:.6f}" for node in "abc"]
        lines += [f"noise v(meas_a) vhold_a {NODE_SWEEP} 1", "setplot noise1",
                  f"wrdata node_{index:02d}.txt " + " ".join(f"onoise_n.xring.{device} onoise_n.xring.{device}_1overf"
                                                              for device in STAGE_ONE),
                  "destroy all"]
    lines += ["echo noise_done = 1", ".endc"]
    return "\n".join(lines)


def node_noise(folder):
    """White (A^2/Hz) and flicker (A^2) current noise of each stage-one device into node a."""
    white, flicker = [], []
    for index in range(BIAS_POINTS):
        table = read_table(folder / f"node_{index:02d}.txt")
        frequency = table["frequency"]
        column_white, column_flicker = [], []
        for device in STAGE_ONE:
            name = f"onoise_n.xring.{device}"
            if name not in table or name + "_1overf" not in table:
                raise measure.MeasureError(f"bias point {index}: no noise of xring.{device}")
            total = np.interp(WHITE_AT, frequency, table[name]) ** 2
            pink = np.interp(WHITE_AT, frequency, table[name + "_1overf"]) ** 2
            column_white.append(max(total - pink, 0.0))
            column_flicker.append(np.interp(FLICKER_AT, frequency, table[name + "_1overf"]) ** 2 * FLICKER_AT)
        white.append(column_white)
        flicker.append(column_flicker)
    return np.array(white).T, np.array(flicker).T


# ----------------------------------------------------------------------------
# Control-line noise
# ----------------------------------------------------------------------------

def control_deck(vdd, item, solver):
    lines = [
        probed_fixture(vdd, item, solver, enabled=False, vctl="vctl_ring"),
        "* ---------------------------------------------------------------- input of the ring's control",
        "vinj vctl vctl_ring dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set strict_errorhandling",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for node in ("ps", "nx"):
        lines += [f"noise v(ring_{node}) vinj {NOISE_SWEEP} 1", "setplot noise1",
                  f"wrdata control_{node}.txt all", "destroy all"]
    lines += ["echo noise_done = 1", ".endc"]
    return "\n".join(lines)


def group_of(device):
    for token in device.split("."):
        if token in GROUPS:
            return GROUPS[token]
    return "lines"


def control_noise(folder):
    """vctl-referred noise (V^2/Hz) of each group of sources, at the analysis frequencies.

    The ring's PMOS and NMOS starvers follow ps and nx, so each source's power is the
    mean of its two referred powers, which counts a source common to both once.
    """
    spectra, frequency = {}, None
    for node in ("ps", "nx"):
        table = read_table(folder / f"control_{node}.txt")
        frequency = table["frequency"]
        gain = table["onoise_spectrum"] / table["inoise_spectrum"]
        for device in devices(table):
            group = group_of(device)
            spectra.setdefault(group, np.zeros(frequency.size))
            spectra[group] += 0.5 * (table[device] / gain) ** 2
    if not spectra:
        raise measure.MeasureError("the control noise tables name no source")
    return frequency, spectra


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def shaped(transfer, frequencies, psd):
    return jitter.integrate(frequencies, psd * transfer.error_gain(frequencies) ** 2, *BAND)


def with_step(fit, band, code, ratio):
    """The fit with the code step of one band scaled by ratio about the operating code,
    whose rate stays as it was."""
    ratio = float(ratio)
    if not math.isfinite(ratio) or ratio <= 0:
        raise measure.MeasureError(f"a step ratio of {ratio} cannot scale the DAC")
    rate = fit.frequency(band, code)
    slope, curve, base = list(fit.slope_hz), list(fit.curve_hz), list(fit.base_hz)
    slope[band] *= ratio
    curve[band] *= ratio
    base[band] = rate - slope[band] * code - curve[band] * code ** 2
    return dataclasses.replace(fit, base_hz=base, slope_hz=slope, curve_hz=curve)


def gain_sigma(seeded):
    """Sample sigma of the DAC's whole gain (code 15 less code 0) over the seeds, in %
    of its mean."""
    spans = []
    for seed, levels in seeded.items():
        levels = steps.code_levels(levels)
        spans.append(levels[-1] - levels[0])
    spans = np.asarray(spans)
    if spans.size < 2:
        raise measure.MeasureError("the DAC gain spread needs at least two seeds")
    mean = float(np.mean(spans))
    if mean <= 0:
        raise measure.MeasureError(f"the DAC's mean span over the seeds is {mean:.4g} V")
    return 100 * float(np.std(spans, ddof=1)) / mean


def dac_step_ratio(netlist, workdir, header, code):
    """Worst DAC step around the operating code over the mismatch seeds, in nominal
    steps, the nominal step and the sigma of the DAC's gain over the seeds.

    Each seed gives its largest step among those that the loop crosses at code, and
    the figure is the worse of the worst seed and |mean| + 3 sigma.
    """
    before = children_cpu()
    nominal, seeded = dcmismatch.dac_levels(netlist, workdir, header)
    CPU_S["mismatch"] = children_cpu() - before
    step = steps.nominal_step(nominal)
    used = steps.used_steps(code)
    largest = [steps.largest_step(steps.relative_steps(levels, step), used) for levels in seeded.values()]
    return steps.worst_of(largest, "high"), step, gain_sigma(seeded)


def modulator_terms(fit, band, code):
    """Worst modulator jitter over the accumulator fractions, and the dither's own share.

    The accumulator is held at each fraction with the reference set to the rate of its
    mean code, so only the modulator's output moves the loop.
    """
    base = int(math.floor(code))
    worst, worst_fraction = -1.0, 0
    for fraction in range(FRACTIONS):
        acc = (base << zmodel.FRACTION_BITS) + fraction * (1 << zmodel.FRACTION_BITS) // FRACTIONS
        ref = fit.frequency(band, acc / (1 << zmodel.FRACTION_BITS)) / RATIO
        run = zmodel.run_locked(fit, ref, band, MOD_SETTLE + MOD_CYCLES, acc, PROP_GAIN, hold=True)
        value = jitter.integrate(*jitter.timing_psd(run.errors[MOD_SETTLE:], ref), *BAND)
        if value > worst:
            worst, worst_fraction = value, fraction

    # the dither alone, one LSB of the accumulator as the first difference of one LFSR bit
    modulator = zmodel.Modulator()
    bits = []
    for _ in range(MOD_SETTLE + MOD_CYCLES + 1):
        bits.append(modulator.lfsr & 1)
        modulator.clock(0)
    dither = np.diff(bits) / (1 << zmodel.FRACTION_BITS)
    ref = fit.frequency(band, code) / RATIO
    loop = zmodel.Loop(fit, ref)
    errors = [loop.step_at(fit.frequency(band, code + step), True, PROP_GAIN).phase_error_s for step in dither]
    dither_ps = jitter.integrate(*jitter.timing_psd(errors[MOD_SETTLE:], ref), *BAND)

    # bang-bang wander of the integral path in tracking, with the DAC unquantised
    run = zmodel.run_locked(fit, ref, band, MOD_SETTLE + MOD_CYCLES, int(round(code * 1024)), PROP_GAIN,
                            track=True, quantise=False)
    integral_ps = jitter.integrate(*jitter.timing_psd(run.errors[MOD_SETTLE:], ref), *BAND)
    return worst, worst_fraction, dither_ps, integral_ps


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).read_text().split("\n", 1)[0].lstrip("* ").strip()
    started = clock.monotonic()
    figures = {}
    probe = probe_ring(netlist, workdir)

    # ring settings, then the kicks into node a and the noise decks
    line, swept, coarse = band_line(header, netlist, workdir, vdd)
    measured = rows(coarse + sweep(header, netlist, workdir, vdd, line, swept))
    isf_item = ring.setting(swept["6g"], KICK_CODE)
    plan = isf_plan(1e9 * float(line(swept["6g"])))
    solve("isf", lambda solver: shared_lines(isf_deck(vdd, isf_item, plan, solver)), workdir / "isf", header,
          netlist, ["isf_done"], TRAN_SOLVERS, "isf", [probe])
    isf = isf_result(workdir / "isf" / "isf.txt", plan, vdd)
    solve("node_noise", lambda solver: shared_lines(node_noise_deck(vdd, isf_item, isf["points"], solver)),
          workdir / "node_noise", header, netlist, ["noise_done"], NOISE_SOLVERS, "noise", [probe])

    # The line group is the noise of the fixture's own drivers, so this deck keeps one per line
    solve("control_noise", lambda solver: control_deck(vdd, dict(isf_item, drive="idle"), solver),
          workdir / "control_noise", header, netlist, ["noise_done"], NOISE_SOLVERS, "noise", [probe])

    # fits, saved for the logic's run
    fit = ringfit.fit_rows(measured, corner, zmodel.GAIN_STEPS[PROP_GAIN])
    fit_path = workdir / f"fit_{corner}.json"
    fit.save(fit_path, note=f"generated by benches/model.py at {corner} from its own ring runs")
    transfers = {}
    for label, (target, ref) in TARGETS.items():
        local = fit_at(measured, swept[label], corner)
        band, code = operating(local, target, swept[label])
        transfers[label] = (zmodel.Transfer(local, ref, band, code, PROP_GAIN, ratio=RATIO), local, band, code)
        figures[f"band_{label}"] = band
        figures[f"code_{label}"] = code
        figures[f"kick_up_{label}_mhz"] = local.kick_up_hz / 1e6
        figures[f"kick_down_{label}_mhz"] = local.kick_down_hz / 1e6
        figures[f"code_step_{label}_mhz"] = local.slope_hz[band] / 1e6
    figures["kv_ghz_per_v"] = fit.kv_hz_per_v / 1e9
    bandwidths = [transfers[label][0].bandwidth() / 1e6 for label in ("4g", "6g")]

    # random part
    transfer, local, band, code = transfers["6g"]
    grid = jitter.offsets(*BAND)
    f_out = TARGETS["6g"][0]
    white, flicker = node_noise(workdir / "node_noise")
    rate_white, rate_flicker = jitter.isf_rates(isf["sensitivity"], white, flicker)
    terms = {"ring_isf": shaped(transfer, grid, NODES * jitter.free_running(grid, rate_white, rate_flicker))}
    frequency, spectra = control_noise(workdir / "control_noise")
    for group, spectrum in sorted(spectra.items()):
        vctl_psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(spectrum + 1e-60)))
        terms[group] = shaped(transfer, grid, jitter.control_noise(grid, vctl_psd, fit.kv_hz_per_v, f_out))
    figures["isf_kicks"] = KICKS
    figures["isf_peak_ps_per_fc"] = float(np.max(np.abs(isf["sensitivity"]))) * 1e-3
    figures["isf_mean_ps_per_fc"] = float(np.mean(isf["sensitivity"])) * 1e-3

    # deterministic part from the model, at the worst DAC step over the seeds
    step_ratio, nominal_step, spread = dac_step_ratio(netlist, workdir, header, code)
    figures["dac_step_worst_lsb"] = step_ratio
    figures["dac_step_nominal_mv"] = nominal_step * 1e3
    figures["dac_gain_sigma_pct"] = spread
    modulator_ps, fraction, dither_ps, integral_ps = modulator_terms(with_step(local, band, code, step_ratio),
                                                                     band, code)
    terms.update(modulator=modulator_ps, dither=dither_ps, integral=integral_ps)
    figures["modulator_worst_fraction"] = fraction

    groups = {"ring": ("ring_isf", "ring_control"), "vctl": ("dac", "prop", "lines")}
    for name, value in terms.items():
        figures[f"jitter_{name}_ps"] = value * 1e12
    for name, members in groups.items():
        figures[f"jitter_{name}_total_ps"] = 1e12 * math.sqrt(sum(terms.get(member, 0.0) ** 2 for member in members))
    random = math.sqrt(sum(terms[name] ** 2 for name in terms if name not in ("modulator", "dither", "integral")))
    figures["jitter_random_ps"] = random * 1e12
    total = 1e12 * math.sqrt(sum(value ** 2 for value in terms.values()))
    for group in ("ring", "isf", "noise", "mismatch"):
        figures[f"cpu_s_{group}"] = CPU_S.get(group, 0.0)
    figures["wall_s_measure"] = clock.monotonic() - started

    print(ESTIMATE)
    for value in bandwidths:
        print(f"bandwidth_mhz = {value:.4f}")
    print(f"jitter_ps = {total:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    sys.stdout.flush()

    # lock time with the logic in Icarus driving the model
    from model import cosim
    seconds = cosim.lock_time(fit_path, LOCK_REF_HZ, workdir / "lock")
    print(f"lock_time_us = {seconds * 1e6:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s_bench = {own.ru_utime + own.ru_stime + children_cpu():.4f}")
    print(f"wall_s_bench = {clock.monotonic() - started:.4f}")


if __name__ == "__main__":
    main()
