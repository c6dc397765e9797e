#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dcc.py: duty-cycle corrector with mismatch, 4 and 6 GHz
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from model import cosim, dcc, measure, mismatch, spice, zmodel  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Fixed seeds of delvtrand mismatch, sigma 25 mV over sqrt(nfin)
SEEDS = mismatch.seeds()
SIGMA = mismatch.SIGMA_VT

TARGETS = (4.0e9, 6.0e9)
REFERENCE = {4.0e9: 250e6, 6.0e9: 375e6}
LABEL = {4.0e9: "4g", 6.0e9: "6g"}

# Devices of the ring that drive ck; the rest of the ring takes no draw
OUTPUT_STAGE = ("xring.Nra1p", "xring.Nra1n", "xring.Nckp", "xring.Nckn")
MISMATCHED = ("xtrim", "xclkbuf", "xduty")

STEP_PS = 1.5             # largest step of every clocked run, as the ring bench
EDGE = 20e-12
CLOCK_DELAY = 50e-12
RING_START = 0.3e-9       # first edges at clk_out after the ring's enable at 40 ps (0.31 ns at ss)

# Cycle counts of the runs. The trim's open plates settle over about 4 ns from the
# operating point, so the neutral-code read of a ring run sits about 0.1 to 0.2 %
# of duty above its settled value at 6 GHz, and the read after the code change
# about 0.05 % from it; each run prints its drift over the last read. Every read
# holds at least dcc.DUTY_PERIODS whole periods, found from the wave's own edges.
TRIM_SETTLE = 2           # trim chains: the differences between codes settle within two cycles
TRIM_READ = 2
CHAIN_GROUP = 4           # chains a deck: nine in one deck took a quarter more CPU than three of three
RAW_SETTLE = 2            # ring run at the neutral code
RAW_READ = 2
FINAL_SETTLE = 3
FINAL_READ = 2
SPARE = 1.5               # periods after each read, against a rate a little below the probe's

# Ring setting: probe runs move band and code until the ring is within
# PROBE_TOLERANCE of its target, and the bench fails if a judged run is more
# than RATE_TOLERANCE off it, because the trim adds a delay and not a duty.
PROBE_SETTLE = 3
PROBE_READ = 4
PROBES = 4
PROBE_TOLERANCE = 0.01
RATE_TOLERANCE = 0.03

# Detector offsets: DC levels on clk_out, in volts from vdd/2, one decision a deck
POLARITY_LEVEL = 0.040
BISECTIONS = 8
DETECTOR_GROUP = 2
SCLK_RISE = 20e-12
DETECTOR_STOP = 0.15e-9
DETECTOR_STEP_PS = 2      # a 5 ps step lost Newton convergence as the StrongARM decided

# Unreachable case: an ideal skewed source at the trim's input, this much beyond
# the seed's upward reach at 4 GHz, so the raw error lies outside the trim's range
UNREACHABLE_SEED = SEEDS[0]
UNREACHABLE_TARGET = 4.0e9
UNREACHABLE_BEYOND = 0.03

KIT_INVERTER = "INVx1_ASAP7_75t_R"
KIT_DRIVER = "INVx2_ASAP7_75t_R"
KIT_BUFFER = "BUFx2_ASAP7_75t_R"

BANDS = " ".join(f"band{unit}" for unit in range(31))
WRAPPER = f"""
.subckt dcc_path vctl vmid en nbias {BANDS} code0 code1 code2 code3 code4 code5 swap sclk ckb clk_out cmp vdd vss
xring   vctl vmid en ck ckb nbias {BANDS} vdd vss ring
xtrim   ck code0 code1 code2 code3 code4 code5 cko vdd vss dcc_trim
xclkbuf cko clk_out vdd vss clkbuf
xduty   clk_out swap sclk cmp vdd vss duty_det
.ends dcc_path
"""


def selected(path):
    return path.split(".")[0] in MISMATCHED or path in OUTPUT_STAGE


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Seeded copies of the corrector path
# ----------------------------------------------------------------------------

class Seed:
    """One seed's mismatched copies of the ring, trim, buffer and detector."""

    def __init__(self, netlist_text, seed):
        definitions, name, draws = mismatch.mismatched(netlist_text + WRAPPER, "dcc_path", seed,
                                                       sigma=SIGMA, select=selected)
        self.seed = seed
        self.definitions, self.path = definitions, name
        copies = dcc.instances(self.definitions, self.path)
        self.trim, self.clkbuf, self.detector = copies["xtrim"], copies["xclkbuf"], copies["xduty"]
        self.draws = draws
        ring = [draw for draw in draws if draw[0].startswith("xring.")]
        if sorted(draw[0] for draw in ring) != sorted(OUTPUT_STAGE):
            raise dcc.DccError(f"seed {seed}: ring draws {[draw[0] for draw in ring]} are not its output stage")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, Path(workdir), vdd
        self.count = 0

    def folder(self, name):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def batch(self, name, body, vectors, stop, step_ps, definitions, before=(), uic=False):
        """One batch deck, returns the waves of vectors."""
        self.count += 1
        folder = self.folder(name)
        wave = folder / f"{name}.txt"
        wave.unlink(missing_ok=True)
        control = "\n".join([
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            *before,
            f"tran {step_ps:g}p {stop * 1e9:.4f}n{' uic' if uic else ''}",
            f"wrdata {wave.name} " + " ".join(vectors),
            "echo runs_done = 1",
            ".endc",
        ])
        spice.run(name, "\n".join(definitions) + "\n" + body + "\n" + control, folder, self.header, self.netlist,
                  expect=["runs_done"])
        return measure.read_wrdata(wave, vectors)


class PipeRun:
    """ngspice in pipe mode, so a run can stop, take a new code and go on."""

    PAUSE = ("simulation interrupted", "pause requested")

    def __init__(self, folder):
        self.folder = Path(folder)
        (self.folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {spice.OSDI}\n")
        self.log = open(self.folder / "pipe.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marks = 0

    def send(self, commands, paused=False):
        self.marks += 1
        mark = f"step_done_{self.marks}"
        self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SpiceError(f"ngspice ended early in {self.folder}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        problems = [line.strip() for line in lines
                    if any(word in line for word in spice.FAILURES) and "Warning" not in line
                    and not (paused and any(word in line for word in self.PAUSE))]
        if problems:
            raise spice.SpiceError(f"{self.folder.name}: {'; '.join(problems[:3])} (see pipe.log)")
        return "".join(lines)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


# ----------------------------------------------------------------------------
# Detector offsets with DC inputs
# ----------------------------------------------------------------------------

def detector_body(seeds, keys, levels, vdd, initial):
    """A detector for each (seed, state) with its clk_out held at vdd/2 plus its level."""
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"vsclk sclk_src 0 pulse(0 {vdd:g} {SCLK_RISE * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p 1n 2n)",
        "xtieh 0 vdd high TIEHIx1_ASAP7_75t_R",
        "xtiel 0 vdd low TIELOx1_ASAP7_75t_R",
    ]
    for index, (seed, state) in enumerate(keys):
        lines += [
            f"vin{index} in{index} 0 {0.5 * vdd + levels[seed, state]:.9g}",
            f"xsclk{index} 0 vdd sclk_src sclk{index} {KIT_BUFFER}",
            f"xd{index} in{index} {'high' if state else 'low'} sclk{index} cmp{index} vdd 0 {seeds[seed].detector}",
        ]
    lines += [initial, ".option method=trap abstol=1e-10"]
    return "\n".join(lines)


def detector_start(runner, seeds, seed):
    """Operating point of one seed's two detectors, as the starting state of any list of detectors.

    The detector's operating point needs gmin stepping, and at ff it did so
    in every deck even with nodesets, so the decisions start from this state
    instead (uic). Its average and comparator inputs are moved to each
    detector's level, which is a DC state of the RC average. The latch starts
    in a state, not balanced between its two.
    """
    pair = [(seed, 0), (seed, 1)]
    latch = "\n".join(f".ic v(xd{index}.q)=0 v(xd{index}.qb)={runner.vdd:g}" for index in range(2))
    body = detector_body(seeds, pair, {key: 0.0 for key in pair}, runner.vdd, latch)
    runner.batch("detector_start", body, ["v(cmp0)", "v(cmp1)"], DETECTOR_STOP, DETECTOR_STEP_PS,
                 [seeds[seed].definitions], ["op", "wrnodev nodes.txt"])
    saved = (runner.workdir / "detector_start" / "nodes.txt").read_text().splitlines()
    pattern = re.compile(r"^\.ic v\(([^)]+)\) = (\S+)$")
    shared, own = [], {0: [], 1: []}
    for line in saved:
        match = pattern.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        local = re.match(r"^(xd|in|sclk|cmp)([01])(\..*)?$", name)
        if local:
            own[int(local.group(2))].append((local.group(1), local.group(3) or "", value))
        else:
            shared.append(f".ic v({name})={value}")
    if not own[0] or not own[1]:
        raise dcc.DccError("the detector operating point holds no detector nodes")

    def render(keys, levels):
        lines = list(shared)
        for index, (seed, state) in enumerate(keys):
            moved = {"in": "", "xd": (".avg1", ".avg", ".inn" if state else ".inp")}
            level = f"{0.5 * runner.vdd + levels[seed, state]:.9g}"
            for prefix, rest, value in own[state]:
                if (prefix == "in") or (prefix == "xd" and rest in moved["xd"]):
                    value = level
                lines.append(f".ic v({prefix}{index}{rest})={value}")
        return "\n".join(lines)
    return render


def detector_offsets(runner, seeds):
    """Threshold (duty fraction) of each seed's detector in both chopper states, with its checks.

    Every decision is a deck of its own that starts in the DC state of its
    inputs, so the 24 to 65 MHz average needs no settling. A threshold of x
    volts on clk_out sits at an area duty of 0.5 + x/vdd. The seeds go
    DETECTOR_GROUP to a deck, because a deck of all 32 detectors took about
    0.5 s an iteration, against about 4 ms for four.
    """
    order = list(seeds)
    render = detector_start(runner, seeds, order[0])
    thresholds, polarity, ordered, unsettled = {}, {}, True, 0
    for first in range(0, len(order), DETECTOR_GROUP):
        group = order[first:first + DETECTOR_GROUP]
        keys = [(seed, state) for seed in group for state in (0, 1)]
        vectors = [f"v(cmp{index})" for index in range(len(keys))]
        definitions = [seeds[seed].definitions for seed in group]
        tag = f"s{group[0]:02d}"

        def decide(name, levels):
            body = detector_body(seeds, keys, levels, runner.vdd, render(keys, levels))
            wave = runner.batch(f"detector_{tag}_{name}", body, vectors, DETECTOR_STOP, DETECTOR_STEP_PS,
                                definitions, uic=True)
            return [dcc.decision(wave[vector][-1], runner.vdd) for vector in vectors]

        below = decide("below", {key: -POLARITY_LEVEL for key in keys})
        above = decide("above", {key: POLARITY_LEVEL for key in keys})
        history = {}
        for key, low, high in zip(keys, below, above):
            polarity[key] = (low, high)
            history[key] = ([-POLARITY_LEVEL, POLARITY_LEVEL], [low, high])
        brackets = {key: (-POLARITY_LEVEL, POLARITY_LEVEL) for key in keys}
        unsettled += sum(value is None for value in below + above)
        for step in range(BISECTIONS):
            levels = {key: 0.5 * sum(brackets[key]) for key in keys}
            for key, decided in zip(keys, decide(f"{step:02d}", levels)):
                if decided is None:
                    # Unresolved 0.1 ns after sclk means the level sits on the threshold
                    unsettled += 1
                    decided = 1
                low, high = brackets[key]
                brackets[key] = (low, levels[key]) if decided else (levels[key], high)
                history[key][0].append(levels[key])
                history[key][1].append(decided)

        for key in keys:
            levels, decisions = history[key]
            pairs = [(level, decided) for level, decided in zip(levels, decisions) if decided is not None]
            level, consistent = dcc.threshold([pair[0] for pair in pairs], [pair[1] for pair in pairs])
            ordered = ordered and consistent
            thresholds[key] = 0.5 + dcc.offset_duty(level, runner.vdd)
    return thresholds, polarity, ordered, unsettled


# ----------------------------------------------------------------------------
# Trim curve at speed
# ----------------------------------------------------------------------------

def chain_lines(label, seed, code, source, vdd):
    """Kit driver standing in for the ring output, trim, buffer and ADC switch."""
    bits = " ".join("one" if (code >> bit) & 1 else "0" for bit in range(6))
    return [
        f"xck{label} 0 vdd {source} ck{label} {KIT_DRIVER}",
        f"Cwck{label} ck{label} 0 {{1f*wire*cfac}}",
        f"xt{label} ck{label} {bits} cko{label} vdd 0 {seed.trim}",
        f"xb{label} cko{label} clk{label} vdd 0 {seed.clkbuf}",
        f"Nsw{label} hold{label} clk{label} vin{label} 0 nmos_rvt l=20n nfin=16",
        f"Chold{label} hold{label} 0 20f",
        f"Rin{label} vin{label} vmid 1k",
    ]


def clock_source(name, target, duty, vdd):
    """Ideal source that is low for duty of each period, so the kit driver's output is high for it."""
    period = 1.0 / target
    return (f"v{name} {name} 0 pulse({vdd:g} 0 {CLOCK_DELAY * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
            f"{(duty * period - EDGE) * 1e12:.4f}p {period * 1e12:.4f}p)")


def chain_duties(runner, seed, target, codes, name, input_duty=0.5):
    """Area and crossing duty at clk_out of each code's chain over whole periods.

    The source is inverted by the kit driver, so it is low for the input duty.
    """
    vdd = runner.vdd
    source = clock_source("src", target, input_duty, vdd)
    lines = [f"vsup vdd 0 {vdd:g}", f"vone one 0 {vdd:g}", f"vmid vmid 0 {0.5 * vdd:g}", source]
    for code in codes:
        lines += chain_lines(f"c{code}", seed, code, "src", vdd)
    lines.append(".option method=gear abstol=1e-10")
    period = 1.0 / target
    stop = CLOCK_DELAY + (TRIM_SETTLE + TRIM_READ + 1.5) * period
    vectors = [f"v(clkc{code})" for code in codes]
    # Start from zero (uic) as the trim deck does: the operating point of several chains of
    # kit cells took every stepping method and failed, and the duties moved by 0.13 % at most
    wave = runner.batch(name, "\n".join(lines), vectors, stop, STEP_PS, [seed.definitions], uic=True)
    result = {}
    for code, vector in zip(codes, vectors):
        start, end, _ = dcc.read_window(wave["time"], wave[vector], vdd, CLOCK_DELAY + TRIM_SETTLE * period, stop,
                                        TRIM_READ)
        result[code] = {
            "area": dcc.area_duty(wave["time"], wave[vector], vdd, start, end, TRIM_READ),
            "crossing": dcc.crossing_duty(wave["time"], wave[vector], vdd, start, end, TRIM_READ),
        }
    return result


# ----------------------------------------------------------------------------
# Ring, trim and buffer on transistors
# ----------------------------------------------------------------------------

def ring_body(seed, band, dac_code, vdd, solver, nodesets=()):
    """The ring bench's fixture at band and dac_code, with the seed's path in place of its ring and trim.

    The static lines come from the ring bench's own drivers, a DC source and a
    kit inverter each. The DAC code lines of that fixture are named code0 to
    code3, so the trim code goes on trim0 to trim5.
    """
    bands = " ".join(f"band{unit}" for unit in range(31))
    trim = " ".join(f"trim{bit}" for bit in range(6))
    lines = []
    for line in ring.fixture(vdd, ring.setting(band, dac_code), solver).splitlines():
        if line.startswith("xtrim "):
            continue
        if line.startswith("xring "):
            line = f"xpath vctl vmid ring_en nbias_ring {bands} {trim} low low ckb clk_out cmp vdd 0 {seed.path}"
        lines.append(line)
    if not any(line.startswith("xpath ") for line in lines):
        raise dcc.DccError("the ring bench's fixture holds no ring instance")

    # The trim code comes from ideal levels, as in the trim deck, so that it can be altered
    # mid-run. A kit buffer held by an ideal DC source cut the step to femtoseconds from
    # the first time point on.
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 {vdd if (dcc.NEUTRAL_CODE >> bit) & 1 else 0:g}")
    lines += [
        "Nsw hold clk_out vin 0 nmos_rvt l=20n nfin=16",
        "Chold hold 0 20f",
        "Rin vin vmid_adc 1k",
        f"vadc vmid_adc 0 {0.5 * vdd:g}",
        "* The detector's average sits near vdd/2 in operation, so it starts there",
        f".ic v(xpath.xduty.avg1)={0.5 * vdd:g} v(xpath.xduty.avg)={0.5 * vdd:g}",
        *nodesets,
    ]
    return "\n".join(lines)


# Ring and probe runs that needed a later solver setting
FALLBACKS = []


def with_solvers(name, attempt, dc_nodesets=None):
    """attempt(solver, nodesets) with the ring bench's solver settings until the operating point solves.

    With dc_nodesets, the ring bench's DC tries follow, with the nodesets that
    dc_nodesets() gives from the DC point of the bias, DAC and proportional path, and
    come first once a ring setting of this bench process has needed them, as in the
    ring bench (ring.START_ORDER).
    """
    plain = [(solver, False) for solver in ring.SOLVERS]
    dc = [(solver, True) for solver in ring.DC_TRIES] if dc_nodesets else []
    tries = dc + plain if ring.START_ORDER.dc_first else plain + dc
    nodesets = None
    for index, (solver, from_dc) in enumerate(tries, 1):
        try:
            if from_dc and nodesets is None:
                nodesets = dc_nodesets()
            result = attempt(solver, nodesets if from_dc else [])
            if from_dc and not ring.START_ORDER.dc_first:
                ring.START_ORDER.dc_first = True
                print(f"{name}: solved from the DC point; later runs try it first", file=sys.stderr)
            return result
        except spice.SpiceError as error:
            if "operating point" not in str(error) or index == len(tries):
                raise
            FALLBACKS.append(name)
            print(f"{name}: no operating point with '{solver}'{' from the DC point' if from_dc else ''}, "
                  f"trying the next setting", file=sys.stderr)


def dc_start(runner, name, band, dac_code):
    """dc_nodesets() of with_solvers: the ring bench's DC point at the run's ring setting."""
    return lambda: ring.dc_nodesets(name, ring.setting(band, dac_code), runner.header, runner.netlist,
                                    runner.folder(name), runner.vdd)


def probe(runner, seed, band, dac_code, target):
    """Rate (Hz) of the seed's ring at band and dac_code over PROBE_READ periods."""
    period = 1.0 / target
    stop = RING_START + (PROBE_SETTLE + PROBE_READ + SPARE) * period
    name = f"probe_{LABEL[target]}_b{band:02d}_c{dac_code:02d}"

    def attempt(solver, nodesets):
        wave = runner.batch(name, ring_body(seed, band, dac_code, runner.vdd, solver, nodesets), ["v(clk_out)"],
                            stop, STEP_PS, [seed.definitions])
        _, _, measured = dcc.read_window(wave["time"], wave["v(clk_out)"], runner.vdd,
                                         RING_START + PROBE_SETTLE * period, stop, PROBE_READ)
        return 1.0 / measured
    return with_solvers(name, attempt, dc_start(runner, name, band, dac_code))


def find_setting(runner, seed, fit, target):
    """Band and DAC code that put the ring within PROBE_TOLERANCE of target, and its rate.

    The fit gives the first setting. Each probe scales the fit by the rate it
    measured, so a fit made before a change of the ring's control path still
    leads to the target in a probe or two.
    """
    band, code = setting(fit, target)
    tried = {}
    for _ in range(PROBES):
        rate = probe(runner, seed, band, code, target)
        tried[band, code] = rate
        print(f"probe {LABEL[target]}: band {band} code {code} {rate / 1e9:.4f} GHz")
        if abs(rate / target - 1) <= PROBE_TOLERANCE:
            break
        band, code = setting(fit, target * fit.frequency(band, code) / rate)
        if (band, code) in tried:
            break
    band, code = min(tried, key=lambda key: abs(tried[key] / target - 1))
    return band, code, tried[band, code]


def ring_run(runner, seed, band, dac_code, target, period, choose):
    """Neutral code, then the code that choose(raw) returns, in one run that stops between them.

    As in the ring bench, the operating point fails at a few settings with one
    solver or the other, so each run tries the ring bench's solvers in turn.
    """
    name = f"ring_s{seed.seed:02d}_{LABEL[target]}"
    return with_solvers(name, lambda solver, nodesets: ring_attempt(runner, seed, band, dac_code, target, period,
                                                                    choose, solver, nodesets),
                        dc_start(runner, name, band, dac_code))


def ring_read(wave, vector, vdd, earliest, latest, count):
    start, stop, period = dcc.read_window(wave["time"], wave[vector], vdd, earliest, latest, count)
    return {
        "area": dcc.area_duty(wave["time"], wave[vector], vdd, start, stop, count),
        "crossing": dcc.crossing_duty(wave["time"], wave[vector], vdd, start, stop, count),
        "start": start,
        "stop": stop,
        "period": period,
    }


def ring_attempt(runner, seed, band, dac_code, target, period, choose, solver, nodesets=()):
    """One ring run, its stop times sized from the probe's period and its reads from its own edges."""
    vdd = runner.vdd
    pause = RING_START + (RAW_SETTLE + RAW_READ + SPARE) * period
    stop = pause + (FINAL_SETTLE + FINAL_READ + SPARE) * period
    name = f"ring_s{seed.seed:02d}_{LABEL[target]}"
    folder = runner.folder(name)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f".include {Path(runner.header).resolve()}",
                               f".include {Path(runner.netlist).resolve()}", seed.definitions,
                               ring_body(seed, band, dac_code, vdd, solver, nodesets), ".end"]) + "\n")
    vectors = ["v(xpath.ck)", "v(clk_out)"]
    run = PipeRun(folder)
    runner.count += 1
    try:
        run.send(["set noaskquit", "set wr_singlescale", "set wr_vecnames", f"source {deck.name}"])
        text = run.send([f"stop when time > {pause:.6e}", f"tran {STEP_PS:g}p {stop:.6e}",
                         "wrdata raw.txt " + " ".join(vectors)], paused=True)
        if "condition met" not in text:
            raise spice.SpiceError(f"{name}: the run did not stop at the neutral code")
        wave = measure.read_wrdata(folder / "raw.txt", vectors)
        earliest = RING_START + RAW_SETTLE * period
        read = ring_read(wave, "v(clk_out)", vdd, earliest, pause, RAW_READ)
        raw = {"area": read["area"], "crossing": read["crossing"],
               "ck": ring_read(wave, "v(xpath.ck)", vdd, earliest, pause, RAW_READ)["crossing"]}

        code = choose(raw)
        run.send([f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(6)]
                 + ["delete all", "resume", "wrdata final.txt " + " ".join(vectors)])
    finally:
        run.close()

    wave = measure.read_wrdata(folder / "final.txt", vectors)
    if wave["time"][-1] < stop - 2 * STEP_PS * 1e-12:
        raise spice.SpiceError(f"{name}: the run ended at {wave['time'][-1]:.4e} s, before {stop:.4e} s")
    read = ring_read(wave, "v(clk_out)", vdd, pause + FINAL_SETTLE * period, stop, FINAL_READ)
    final = {
        "code": code,
        "crossing": read["crossing"],
        "area": read["area"],
        "rate_hz": 1.0 / read["period"],
        "drift": dcc.duty_drift(wave["time"], wave["v(clk_out)"], vdd, read["start"], read["stop"]),
    }
    return raw, final


# ----------------------------------------------------------------------------
# The logic's search
# ----------------------------------------------------------------------------

def rtl_search(workdir, fit_path, cases, name):
    """ustrel_ctrl in Icarus against each case's plant, results by case name."""
    workdir = Path(workdir)
    request = workdir / f"{name}_request.json"
    result = workdir / f"{name}_result.json"
    result.unlink(missing_ok=True)
    request.write_text(json.dumps({"fit": str(Path(fit_path).resolve()), "cases": cases}, indent=1))
    outcomes = cosim.simulate("dcc_search", workdir / "cocotb", env={
        "USTREL_DCC_REQUEST": str(request.resolve()), "USTREL_DCC_RESULT": str(result.resolve())}, name=name)
    passed, message = outcomes.get("dcc_search", (False, "case did not run"))
    if not passed:
        raise cosim.CosimError(f"duty search {name} failed: {message}")
    try:
        results = {item["name"]: item for item in json.loads(result.read_text())}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise cosim.CosimError(f"duty search {name} left no result: {error}") from None
    missing = [case["name"] for case in cases if case["name"] not in results]
    if missing:
        raise cosim.CosimError(f"duty search {name} gave no result for {missing}")
    return results


# ----------------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------------

def setting(fit, target):
    band = fit.band_for(target)
    code = min(15, max(0, round(fit.code_for(band, target))))
    return band, code


def pct(value):
    return 100.0 * value


def main():
    header, netlist, workdir = spice.environment()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fit_path = ROOT / "tests" / "cases" / f"fit_{corner}.json"
    fit = zmodel.RingFit.load(fit_path)
    runner = Runner(header, netlist, workdir, vdd)
    cpu = {}

    netlist_text = Path(netlist).read_text()
    seeds = {seed: Seed(netlist_text, seed) for seed in SEEDS}
    print(f"seeds {mismatch.describe(SEEDS)}, sigma {SIGMA * 1e3:g} mV over sqrt(nfin), "
          f"{len(seeds[SEEDS[0]].draws)} draws a seed")

    # ---------------------------------------------------------------- detector offsets
    before = children_cpu()
    thresholds, polarity, ordered, unsettled = detector_offsets(runner, seeds)
    cpu["detector"] = children_cpu() - before

    # ---------------------------------------------------------------- trim curves
    before = children_cpu()
    trims = {}
    for seed in SEEDS:
        for target in TARGETS:
            duties = {}
            for first in range(0, len(dcc.CURVE_CODES), CHAIN_GROUP):
                codes = dcc.CURVE_CODES[first:first + CHAIN_GROUP]
                duties.update(chain_duties(runner, seeds[seed], target, codes,
                                           f"trim_s{seed:02d}_{LABEL[target]}_{first // CHAIN_GROUP}"))
            trims[seed, target] = {kind: {code: value[kind] for code, value in duties.items()}
                                   for kind in ("area", "crossing")}
    cpu["trim"] = children_cpu() - before

    # ---------------------------------------------------------------- unreachable case
    before = children_cpu()
    seed = seeds[UNREACHABLE_SEED]
    up, _ = dcc.reach(trims[UNREACHABLE_SEED, UNREACHABLE_TARGET]["area"])
    skew = up + UNREACHABLE_BEYOND
    skewed = chain_duties(runner, seed, UNREACHABLE_TARGET, (dcc.NEUTRAL_CODE, dcc.CODE_MAX), "unreachable",
                          input_duty=0.5 - skew)
    plant = dcc.TrimPlant(skewed[dcc.NEUTRAL_CODE]["area"], trims[UNREACHABLE_SEED, UNREACHABLE_TARGET]["area"],
                          [thresholds[UNREACHABLE_SEED, state] for state in (0, 1)])
    unreachable = rtl_search(workdir, fit_path, [{"name": "unreachable", "ref_hz": REFERENCE[UNREACHABLE_TARGET],
                                                  "plant": plant.as_dict()}], "search_unreachable")["unreachable"]
    cpu["unreachable"] = children_cpu() - before

    # ---------------------------------------------------------------- ring settings
    before = children_cpu()
    settings = {target: find_setting(runner, seeds[SEEDS[0]], fit, target) for target in TARGETS}
    cpu["probe"] = children_cpu() - before

    # ---------------------------------------------------------------- chosen codes on transistors
    before = children_cpu()
    results = {}
    for target in TARGETS:
        band, dac_code, rate = settings[target]
        for seed in SEEDS:
            searched = {}

            def choose(raw, seed=seed, target=target, searched=searched):
                plant = dcc.TrimPlant(raw["area"], trims[seed, target]["area"],
                                      [thresholds[seed, state] for state in (0, 1)])
                name = f"s{seed:02d}_{LABEL[target]}"
                searched.update(plant=plant, raw=raw, **rtl_search(
                    workdir, fit_path, [{"name": name, "ref_hz": REFERENCE[target], "plant": plant.as_dict()}],
                    f"search_{name}")[name])
                return searched["kept"]

            _, final = ring_run(runner, seeds[seed], band, dac_code, target, 1.0 / rate, choose)
            results[seed, target] = {**searched, "final": final, "band": band, "dac_code": dac_code}
    cpu["ring"] = children_cpu() - before

    report(corner, vdd, thresholds, polarity, ordered, unsettled, trims, skew, skewed, unreachable, results, cpu, runner)
    off = max(abs(item["final"]["rate_hz"] / target - 1) for (_, target), item in results.items())
    if off > RATE_TOLERANCE:
        print(f"dcc bench failed: the ring ran {pct(off):.2f} % off its target, more than "
              f"{pct(RATE_TOLERANCE):g} %", file=sys.stderr)
        return 1
    return 0


def report(corner, vdd, thresholds, polarity, ordered, unsettled, trims, skew, skewed, unreachable, results, cpu, runner):
    # ---------------------------------------------------------------- per seed
    print("seed  state  threshold_pct  below  above")
    for (seed, state), threshold in sorted(thresholds.items()):
        below, above = polarity[seed, state]
        print(f"{seed:4d}  {state:5d}  {pct(threshold):13.3f}  {below!s:5}  {above!s:5}")
    print("seed  target  trim_area_pct at codes " + " ".join(str(code) for code in dcc.CURVE_CODES)
          + "  up_pct  down_pct")
    for (seed, target), curve in sorted(trims.items()):
        up, down = dcc.reach(curve["area"])
        print(f"{seed:4d}  {LABEL[target]:6}  " + " ".join(f"{pct(curve['area'][code]):6.2f}" for code in dcc.CURVE_CODES)
              + f"  {pct(up):6.2f}  {pct(down):6.2f}")
    print("seed  target  band  dac  raw_area  raw_cross  ck_cross  first  second  kept  fail  "
          "duty_cross  duty_area  drift  rate_ghz")
    for (seed, target), item in sorted(results.items()):
        final, raw = item["final"], item["raw"]
        print(f"{seed:4d}  {LABEL[target]:6}  {item['band']:4d}  {item['dac_code']:3d}  {pct(raw['area']):8.3f}  "
              f"{pct(raw['crossing']):9.3f}  {pct(raw['ck']):8.3f}  {item['first']:5d}  {item['second']:6d}  "
              f"{item['kept']:4d}  {item['fail']:4d}  {pct(final['crossing']):10.3f}  {pct(final['area']):9.3f}  "
              f"{pct(final['drift']):5.3f}  {final['rate_hz'] / 1e9:8.4f}")

    # ---------------------------------------------------------------- duty error
    for target in TARGETS:
        errors = [results[seed, target]["final"]["crossing"] - 0.5 for seed in SEEDS]
        mean, sigma = dcc.spread(errors)
        print(f"duty_worst_pct_{LABEL[target]} = {pct(max(abs(error) for error in errors)):.4f}")
        print(f"duty_mean_pct_{LABEL[target]} = {pct(mean):.4f}")
        print(f"duty_sigma_pct_{LABEL[target]} = {pct(sigma):.4f}")
        print(f"duty_error_pct = {pct(dcc.mismatch_figure(errors)):.4f}")

    # ---------------------------------------------------------------- searches
    failures = sum(item["fail"] for item in results.values())
    print(f"search_failures = {failures}")
    print(f"settle_drift_pct = {pct(max(abs(item['final']['drift']) for item in results.values())):.4f}")
    rate = max(abs(item["final"]["rate_hz"] / target - 1) for (_, target), item in results.items())
    print(f"rate_error_pct = {pct(rate):.3f}")
    for target in TARGETS:
        rates = [results[seed, target]["final"]["rate_hz"] for seed in SEEDS]
        print(f"rate_low_ghz_{LABEL[target]} = {min(rates) / 1e9:.4f}")
        print(f"rate_high_ghz_{LABEL[target]} = {max(rates) / 1e9:.4f}")
    print(f"solver_fallbacks = {len(FALLBACKS)}")

    # ---------------------------------------------------------------- trim range at 4 GHz
    reaches = [dcc.reach(trims[seed, 4.0e9]["area"]) for seed in SEEDS]
    raw_errors = [results[seed, 4.0e9]["raw"]["area"] - 0.5 for seed in SEEDS]
    offsets = [thresholds[key] - 0.5 for key in thresholds]
    least, need, margin = dcc.trim_margin(reaches, raw_errors, offsets)
    offset_mean, offset_sigma = dcc.spread(offsets)
    print(f"detector_offset_sigma_pct = {pct(offset_sigma):.4f}")
    print(f"detector_offset_mean_pct = {pct(offset_mean):.4f}")
    print(f"raw_worst_4g_pct = {pct(max(abs(error) for error in raw_errors)):.4f}")
    print(f"trim_reach_4g_pct = {pct(least):.4f}")
    print(f"trim_need_4g_pct = {pct(need):.4f}")
    print(f"trim_margin_4g_pct = {pct(margin):.4f}")
    print(f"trim_lsb_6g_pct = {pct(max(dcc.lsb(trims[seed, 6.0e9]['crossing']) for seed in SEEDS)):.4f}")

    # ---------------------------------------------------------------- detector decisions
    right = all(below == 0 and above == 1 for below, above in polarity.values())
    print(f"detector_unsettled = {unsettled}")
    print(f"detector_ordered = {int(ordered)}")
    print(f"detector_decisions_ok = {int(right and ordered)}")

    # ---------------------------------------------------------------- unreachable case
    print(f"unreachable_skew_pct = {pct(skew):.3f}")
    print(f"unreachable_raw_pct = {pct(skewed[dcc.NEUTRAL_CODE]['area']):.3f}")
    print(f"unreachable_top_pct = {pct(skewed[dcc.CODE_MAX]['area']):.3f}")
    print(f"unreachable_first = {unreachable['first']}")
    print(f"unreachable_second = {unreachable['second']}")
    flagged = unreachable["fail"] == 1 and unreachable["fail_duty"] == 1 and unreachable["ready"] == 0
    print(f"unreachable_flagged = {int(flagged)}")

    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"runs = {runner.count}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, dcc.DccError, mismatch.MismatchError, cosim.CosimError,
            zmodel.ModelError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
