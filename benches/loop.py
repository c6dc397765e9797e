#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: closed loop, fitted settling run and transistor run
# ----------------------------------------------------------------------------

import csv
import dataclasses
import os
import re
import sys
import time as clock
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import ring  # noqa: E402
from model import measure, spice, zmodel  # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

REF_HZ = 375e6
RATIO = 16
TARGET_GHZ = RATIO * REF_HZ / 1e9
PERIOD = 1 / REF_HZ
PROP_GAIN = (1, 1)            # gain0, gain1: the highest gain, 1.5 times Ip, as in the ring bench
PROP_CODE = PROP_GAIN[0] + 2 * PROP_GAIN[1]
CORE = ROOT / "spice/ustrel_core.sp"
TRANSISTOR_DECK = ROOT / "benches/loop_transistor.sp"
SETTLING_DECK = ROOT / "benches/loop_settling.sp"
FITTED_RING = ROOT / "benches/fitted_ring.inc"
VVP = ROOT / "build/rtl/ustrel_integral.vvp"
# A command bench counts as one core, and two runs side by side keep the bench
# inside its wall-time budget
PARALLEL = int(os.environ.get("LOOP_PARALLEL", "2"))

# reference and logic start, common to every loop deck (ring_start and release
# are set in benches/loop_bench.inc)
EDGE = 20e-12
LOAD_EDGE = 0.4e-9            # first reference edge, loads the preset code
RING_START = 20e-12           # ring enabled
RELEASE = 50e-12              # divider reset released
DCC_NEUTRAL = 32

# ring sweep: one probe setting, then the two bands around the target
PROBE_BAND = 16
PROBE_CODE = 8
# The band units add to a base current worth about 13.7 units at every corner
# (2.50 to 8.23 GHz at tt, 2.24 to 7.21 at ss, 2.83 to 9.22 at ff), so one
# probe places the target's band within about one band
BASE_UNITS = 13.7
SWEEP_MOVES = 3

# settling run (fitted ring and divider)
SETTLING_ERROR = 100e-12      # fb late at the first comparison
# The run lasts for the model's own settle at this corner, a margin and the
# judged window, within a cap by count. The logic's gain schedule sets KI, and
# the deck never drives the gain.
SETTLE_FRACTION = 0.005       # settled within half the lock band, 0.5 % of the period
SETTLE_MARGIN = 8
SETTLING_CAP = 96
# The fitted ring's preset has missed its lock code by up to about 1.5 codes
# (ff, 810 ppm after 35 cycles), and the schedule slews such an error only
# after 24 cycles of one sign, so the run lasts for the slowest of the
# presets within this spread.
PRESET_SPREAD = 1.5
MODEL_CYCLES = 24             # cycles compared with the model
LOCK_WINDOW = 16
FITTED_BUFFER = 12e-12        # oscillator crossing to fb through the divider's fb stage, nominal
REF_DELAY = 20e-12            # reference source to ref_clk, nominal, for placing the settling run's edges
SETTLING_STEP = "5p"

# transistor run, started in lock: spur and power window, then a +30 ps and a
# -30 ps reference step with the integral path held
START_ERROR = 3e-12           # fb late at the first comparison
SETTLE_CYCLES = 1
SPUR_CYCLES = 3
RESIDUAL = 1.5e-12            # mean phase error over the spur window
STEP = 30e-12
STEP_CYCLES = 5               # reference cycles from one step to the next or to the end
# The spur window ends one comparison before the first step, which moves that
# comparison's reference edge
STEP_FIRST = SETTLE_CYCLES + SPUR_CYCLES + 1
TRANSISTOR_CYCLES = STEP_FIRST + 2 * STEP_CYCLES - 1
# With ngspice's default charge tolerance the step is never cut by its error,
# and the BBPD skew deck stopped at ff at 2 and 1.5 ps and passed at 1 ps. The
# tolerance that lets the settling deck take 5 ps would cost this deck four
# times the CPU (failure note on the BBPD's numerical collapse). The edges are
# fastest above the nominal supply, so the step is 1 ps there and 2 ps
# elsewhere; the skew deck sweeps the step that this rule gives at its corner.
NOMINAL_VDD = 0.7

OPEN_STOP = LOAD_EDGE + 1.3 * PERIOD + 0.3e-9
RESET_CODE = 7                # DAC code from the logic's reset until the first comparison

# rate runs at the two codes around the preset, proportional path off
# The thermometer DAC's steps differ from nominal by 10 % or more, so the preset
# is interpolated between two measured codes, never scaled from one. A run whose
# rate still creeps is repeated longer, up to the last stop.
RATE_CODE_EDGE = LOAD_EDGE + 0.25e-9   # second reference edge, which puts the loaded code on the DAC
RATE_STOPS = (8e-9, 14e-9, 20e-9)
RATE_EDGES = 32                        # two divider cycles of clk_out
RATE_CREEP = 0.2e6 / 1e-9              # Hz a second
BRACKET_MOVES = 2
DRIFT_LIMIT = 1e-12                    # mean gap a cycle against the model before the first step
# Each reference cycle of the transistor run is read in two parts. The ring's
# quiet rate comes from QUIET_START after the edge to QUIET_END before the next,
# and the part before holds the PFD's pulses and the new code's settling.
QUIET_START = 0.8e-9
QUIET_END = 0.05e-9
CODE_WINDOW = 0.2e-9                   # after a reference edge, in which the logic's code reaches the DAC

# filtered lines preset against the start-up kick
FILTERED = ("nbias_ring", "pbias_dac", "pbias_prop", "nbias_prop", "vmid")
KICK_TIME = 0.3e-9
KICK_PASSES = 3
# Solver settings of the analog operating point, ngspice's own first, then the ring bench's others
OP_SOLVERS = ("",) + tuple(solver for solver in ring.SOLVERS if solver)

# pulse check of the fitted oscillator against the transistor ring
PULSES = (20e-12, 40e-12, 100e-12)
PULSE_START = 1.0e-9
PULSE_SPACING = 1.0e-9
STEP_LENGTH = 1.5e-9
STEP_SETTLE = 0.4e-9
PULSE_EDGE = 10e-12
PULSE_TOLERANCE = 0.2

KIT_INVERTER = "INVx1_ASAP7_75t_R"
# Source resistance of every bench source that drives a kit cell, so no kit input
# sees an ideal source
SOURCE_OHMS = "1k"
TRANSISTOR_SAVED = ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xcore.vctl)", "i(vsup)", "v(xcore.xfront.up)",
                    "v(xcore.xfront.dn)", "v(dac_code0)", "v(dac_code1)", "v(dac_code2)", "v(dac_code3)"]
SETTLING_SAVED = ["v(ref_clk)", "v(fb_clk)", "v(vctl)", "i(vsup)", "v(xfront.up)", "v(xfront.dn)",
                  "v(dac_code0)", "v(dac_code1)", "v(dac_code2)", "v(dac_code3)"]
STATS = {"traniter": r"Transient iterations\s*=\s*(\d+)",
         "tranpoints": r"Transient timepoints\s*=\s*(\d+)",
         "trantime": r"Transient analysis time\s*=\s*([0-9.eE+-]+)"}


# ----------------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------------

class Runner:
    """Runs decks in their own folders, at most PARALLEL at a time, and keeps their statistics."""

    def __init__(self, header, netlist, workdir):
        self.header, self.netlist, self.workdir = header, netlist, Path(workdir)
        self.records = {}
        self.pool = ThreadPoolExecutor(max_workers=max(1, PARALLEL))

    def folder(self, name):
        return self.workdir / name

    def _record(self, name, started, log):
        record = {"wall_s": clock.monotonic() - started}
        for key, pattern in STATS.items():
            match = re.search(pattern, log)
            if match:
                record[key] = float(match.group(1))
        self.records[name] = record

    def one(self, name, body, expect=()):
        """A deck written here around body, with the core included."""
        started = clock.monotonic()
        _, log = spice.run(name, body, self.folder(name), self.header, self.netlist, includes=[CORE, FITTED_RING],
                           expect=expect)
        self._record(name, started, log)
        return log

    def set_aside(self, names, suffix):
        """Records of names kept under name + suffix, so that runs again under the same names add to them."""
        for name in [name for name in self.records if name in names or name.startswith("rate_code")]:
            self.records[name + suffix] = self.records.pop(name)

    def keep_stopped(self, name, started, kept):
        """Statistics of a run of name that stopped, from its log, under the name kept, and its log as kept.log."""
        log = self.folder(name) / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        (self.folder(name) / f"{kept}.log").write_text(text)
        self._record(kept, started, text)

    def deck(self, name, deck, include):
        """A committed loop deck, run in its own folder beside its include."""
        started = clock.monotonic()
        _, log = spice.run_deck(name, deck, self.folder(name), self.header, self.netlist, {"loop.inc": include},
                                expect=["run_done"])
        self._record(name, started, log)
        return log

    def submit(self, decks):
        """decks: {name: (body, expect)}; returns their futures, queued behind earlier ones."""
        return {name: self.pool.submit(self.one, name, body, expect) for name, (body, expect) in decks.items()}

    def submit_deck(self, name, deck, include):
        return self.pool.submit(self.deck, name, deck, include)

    def inline(self):
        """This runner with its decks run at once in the calling thread, for runs made inside a pool job."""
        return Inline(self)

    def figures(self):
        result = {}
        for name, record in self.records.items():
            result[f"wall_s_{name}"] = record["wall_s"]
            if record.get("tranpoints"):
                result[f"iterations_per_point_{name}"] = record["traniter"] / record["tranpoints"]
                result[f"cpu_s_{name}"] = record["trantime"]
        return result


class Inline:
    """A runner whose submit_deck runs the deck before it returns, as a finished future."""

    def __init__(self, runner):
        self.runner = runner

    def __getattr__(self, key):
        return getattr(self.runner, key)

    def submit_deck(self, name, deck, include):
        future = Future()
        try:
            future.set_result(self.runner.deck(name, deck, include))
        except Exception as error:  # noqa: BLE001 - the caller's result() raises it
            future.set_exception(error)
        return future


def control(stop, saved, wave, step="2p"):
    return [
        ".option klu method=gear",
        f".save {' '.join(saved)}",
        ".control",
        "set num_threads=1",
        f"tran {step} {stop * 1e9:.4f}n 0 {step} uic",
        "rusage traniter tranpoints trantime",
        f"wrdata {wave} {' '.join(saved)}",
        "echo run_done = 1",
        ".endc",
    ]


def read(runner, name, saved, wave=None):
    return measure.read_wrdata(runner.folder(name) / (wave or f"{name}.txt"), saved)


# ----------------------------------------------------------------------------
# Bench lines
# ----------------------------------------------------------------------------

def level_pwl(points, vdd, invert=True):
    """PWL through (time, level) corners, as the complement when a kit inverter follows."""
    text = " ".join(f"{time * 1e12:.2f}p {vdd * ((1 - level) if invert else level):g}" for time, level in points)
    return f"pwl({text})"


def step_points(before, at, after):
    return [(0.0, before), (at - EDGE / 2, before), (at + EDGE / 2, after)]


def driven(name, points, vdd):
    """A control line from a PWL source through a kit inverter on the bench supply."""
    return [f"v{name}_in {name}_src 0 {level_pwl(points, vdd)}",
            f"r{name}_in {name}_src {name}_in {SOURCE_OHMS}",
            f"xi_{name} 0 vdd_b {name}_in {name} {KIT_INVERTER}"]


def pulse_points(events, edge=EDGE):
    """Corners of a line that is high over each (start, stop) and low elsewhere."""
    points = [(0.0, 0)]
    for start, stop in events:
        if start <= edge:
            points = [(0.0, 1)]
        else:
            points += [(start - edge / 2, 0), (start + edge / 2, 1)]
        points += [(stop - edge / 2, 1), (stop + edge / 2, 0)]
    return points


def reference_points(edges):
    """Square wave rising at every edge and falling halfway to the next."""
    points = [(0.0, 0)]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + PERIOD
        middle = 0.5 * (edge + following)
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1), (middle - EDGE / 2, 1), (middle + EDGE / 2, 0)]
    return points


def static_lines(levels, vdd):
    """Static logic levels share one kit tie cell per level.

    Every deck starts with uic, since the former PFD's kit flip-flops had no
    operating point at the fast corner, and no deck has been tried without it. The supplies and tie outputs are preset with the bias, because
    a supply node left at zero would lift every capacitor that hangs from vdd, and
    the bias lines with it, by the supply voltage at the first step.
    """
    return [static_ic(vdd),
            "xtie_high 0 vdd_b tie_high TIEHIx1_ASAP7_75t_R",
            "xtie_low  0 vdd_b tie_low  TIELOx1_ASAP7_75t_R"], {
        name: "tie_high" if level else "tie_low" for name, level in levels.items()}


def static_ic(vdd):
    return f".ic v(vdd)={vdd:g} v(vdd_b)={vdd:g} v(tie_high)={vdd:g} v(tie_low)=0"


def analog_ic(nodes, instances, nets):
    """One .ic line that places the analog blocks of a deck at their operating point.

    nodes come from analog_op with the op deck's own names; instances and nets map
    its instance prefixes and port nets to the deck's hierarchical names.
    """
    terms = []
    for name, value in sorted(nodes.items()):
        prefix, _, rest = name.partition(".")
        if rest and prefix in instances:
            terms.append(f"v({instances[prefix]}.{rest})={value:.6f}")
        elif not rest and name in nets:
            terms.append(f"v({nets[name]})={value:.6f}")
    return ".ic " + " ".join(terms)


# ----------------------------------------------------------------------------
# Includes of the loop decks
# ----------------------------------------------------------------------------

CORE_INSTANCES = {"xbias": "xcore.xfront.xbias", "xdac": "xcore.xfront.xdac", "xprop": "xcore.xfront.xprop",
                  "xring": "xcore.xring"}
CORE_NETS = {"vctl": "xcore.vctl", "vmid": "xcore.vmid", "nbias_ring": "xcore.nbias_ring",
             "pbias_dac": "xcore.xfront.pbias_dac", "pbias_prop": "xcore.xfront.pbias_prop",
             "nbias_prop": "xcore.xfront.nbias_prop"}
FRONT_INSTANCES = {"xbias": "xfront.xbias", "xdac": "xfront.xdac", "xprop": "xfront.xprop"}
FRONT_NETS = {"vctl": "vctl", "vmid": "vmid", "nbias_ring": "nbias_ring", "pbias_dac": "xfront.pbias_dac",
              "pbias_prop": "xfront.pbias_prop", "nbias_prop": "xfront.nbias_prop"}


def logic_lines(vdd, preset_code, hold, track_on, load_edge):
    """Stimuli and instance of the integral-path logic, which the deck's bridges join to the core.

    The reference edge at load_edge loads the preset, which reaches the DAC at the
    next edge. hold is a list of (start, stop) intervals in which the accumulator holds.
    track_on None keeps the logic in acquisition for the whole run.
    """
    acc = min(int(round(min(max(preset_code, 0.0), 15.0) * 1024)), 15 * 1024)
    value_bits = " ".join("dhigh" if acc >> bit & 1 else "dlow" for bit in range(13, -1, -1))
    load_off = load_edge + 0.3e-9
    return [
        "* ---------------------------------------------------------------- integral path",
        "* Icarus resets only on a falling rst_n, so it starts high and falls at once",
        f"vrst_in  rst_in  0 pwl(0 {vdd:g} 5p {vdd:g} 7p 0 {(load_edge - 0.15e-9) * 1e12:.1f}p 0 "
        f"{(load_edge - 0.13e-9) * 1e12:.1f}p {vdd:g})",
        f"vload_in load_in 0 {level_pwl(step_points(1, load_off, 0), vdd, invert=False)}",
        f"vhold_in hold_in 0 {level_pwl(pulse_points(hold), vdd, invert=False)}",
        f"vtrk_in  trk_in  0 {level_pwl(step_points(0, track_on, 1), vdd, invert=False)}"
        if track_on is not None else f"vtrk_in  trk_in  0 {level_pwl([(0.0, 0)], vdd, invert=False)}",
        f".model integral d_cosim (simulation=\"ivlng\" sim_args=[\"{VVP}\"] delay=5p)",
        f"alogic [clk_d rst_d bb_d hold_d trk_d load_d {value_bits}]",
        "+ [d3 d2 d1 d0 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] integral",
    ]


def include_head(what):
    return ["* ----------------------------------------------------------------------------",
            f"* loop.inc: {what}, written by benches/loop.py",
            "* ----------------------------------------------------------------------------"]


RETRY_STEP = "1p"
RETRIED = ("open", "transistor")   # with the rate runs, the runs made again at RETRY_STEP


def transistor_step(vdd):
    """Largest step of the transistor deck: 1 ps above the nominal supply, else 2 ps."""
    return "1p" if vdd > NOMINAL_VDD + 5e-4 else "2p"


def transistor_include(vdd, preset, nodes, ref_edges, hold, stop, track_on=None, proportional=True, step=None):
    """loop.inc of benches/loop_transistor.sp: band, presets, stimuli and stop time."""
    step = step or transistor_step(vdd)
    return [
        *include_head("presets and stimuli of one transistor run"),
        f".param band={preset['band']} load_edge={LOAD_EDGE * 1e12:.1f}p",
        f"rprop_en prop_en {'tie_high' if proportional else 'tie_low'} 1",
        static_ic(vdd),
        analog_ic(nodes, CORE_INSTANCES, CORE_NETS),
        f"vref_in ref_src 0 {level_pwl(reference_points(ref_edges), vdd)}",
        *logic_lines(vdd, preset["code"], hold, stop + 1e-9 if track_on is None else track_on, LOAD_EDGE),
        f".tran {step} {stop * 1e9:.4f}n 0 {step} uic",
    ]


def run_transistor(runner, vdd, include, again):
    """The transistor run at its largest step, and once more at 1 ps if that stops on a step too small.

    At tt, with the bias core at four times, the run at 2 ps stopped at 13.6 ns on a
    singular matrix at the BBPD's fb input, the collapse that holds ff at 1 ps (failure
    note on the BBPD's numerical collapse). A ring runs faster at 1 ps than at 2 ps
    (a ring run of the corrector bench at ss: 6.0314 GHz against 6.0247, 0.11 %, or
    3 ps of drift a reference cycle at 375 MHz), so the preset's rate runs and the
    open run are made again at 1 ps by again(step), which returns the new preset,
    rates, open run, plan and include. Returns the step used, in ps, and that dict,
    or None where the first run ran through.
    """
    step = transistor_step(vdd)
    started = clock.monotonic()
    try:
        runner.deck("transistor", TRANSISTOR_DECK, include(step))
        return float(step[:-1]), None
    except spice.SpiceError as error:
        if "Timestep too small" not in str(error) or step == RETRY_STEP:
            raise
        # ngspice's own words would read as a failed bench, so the stop is told in others
        stopped = re.search(r"time = ([-+0-9.eE]+)", str(error))
        at = f" at {float(stopped.group(1)) * 1e9:.2f} ns" if stopped else ""
        print(f"transistor run at {step}s stopped on a step too small{at} (log kept as "
              f"transistor/transistor_stopped_{step}.log); rate runs, open run and transistor run again at "
              f"{RETRY_STEP}s", file=sys.stderr)
    runner.keep_stopped("transistor", started, f"transistor_stopped_{step}")
    runner.set_aside(RETRIED, f"_{step}")
    redone = again(RETRY_STEP)
    runner.deck("transistor", TRANSISTOR_DECK, redone["include"])
    return float(RETRY_STEP[:-1]), redone


def settling_include(vdd, preset_code, nodes, fit, ref_edges, hold, stop, step=SETTLING_STEP):
    """loop.inc of benches/loop_settling.sp: the ring's fit, presets, stimuli and stop time.

    The fitted oscillator gives its first fb edge a quarter of a cycle after release.
    """
    return [
        *include_head("ring fit, presets and stimuli of one settling run"),
        f".param f_zero={fit['f0'] / RATIO:.6e} v_zero={fit['v0']:.6f}",
        f".param k_lin={fit['k_lin'] / RATIO:.6e} k_quad={fit['k_quad'] / RATIO:.6e} tau={fit['tau']:.4e}",
        static_ic(vdd),
        analog_ic(nodes, FRONT_INSTANCES, FRONT_NETS),
        fitted_ic(fit),
        f"vref_in ref_src 0 {level_pwl(reference_points(ref_edges), vdd)}",
        *logic_lines(vdd, preset_code, hold, None, ref_edges[0]),
        f".tran {step} {stop * 1e9:.4f}n 0 {step} uic",
    ]


def fitted_ic(fit):
    """Start of the fitted oscillator, whose first fb edge comes a quarter of a cycle after release."""
    return f".ic v(xfit.osc_x)=-1 v(xfit.osc_y)=0 v(xfit.vlag)={fit['v0']:.5f}"


def fitted_ring(fit):
    """Instance of the fitted ring and divider, always running, for the pulse decks."""
    return [f"xfit vctl 0 fb_clk vdd 0 fitted_ring f_zero={fit['f0'] / RATIO:.6e} v_zero={fit['v0']:.6f} "
            f"k_lin={fit['k_lin'] / RATIO:.6e} k_quad={fit['k_quad'] / RATIO:.6e} tau={fit['tau']:.4e}",
            fitted_ic(fit)]


# ----------------------------------------------------------------------------
# Ring at this corner
# ----------------------------------------------------------------------------

def band_guess(probe_ghz, band):
    """Mid-code rate of a band, scaled from the probe band by its share of band units."""
    return probe_ghz * (BASE_UNITS + band) / (BASE_UNITS + PROBE_BAND)


def bracket(measured, lower, target_ghz):
    """Move of the lower band that brackets the target between two mid-code rates, 0 when it does."""
    middle = {band: 0.5 * (item[0]["f_ghz"] + item[15]["f_ghz"]) for band, item in measured.items()}
    if target_ghz < middle[lower] and lower > 0:
        return -1
    if target_ghz > middle[lower + 1] and lower + 1 < 31:
        return 1
    return 0


def choose_band(measured, bands, target_ghz):
    """The nearer of the two bands at mid code, as band search keeps it, with its fractional code."""
    def middle(band):
        return 0.5 * (measured[band][0]["f_ghz"] + measured[band][15]["f_ghz"])

    band = min(bands, key=lambda item: abs(middle(item) - target_ghz))
    low, high = measured[band][0], measured[band][15]
    code = 15 * (target_ghz - low["f_ghz"]) / (high["f_ghz"] - low["f_ghz"])
    if not 0 <= code <= 15:
        raise measure.MeasureError(f"band {band} reaches {low['f_ghz']:.3f} to {high['f_ghz']:.3f} GHz, "
                                   f"not {target_ghz:.3f}")
    return band, code


def ring_preset(runner, vdd):
    """Band and fractional DAC code that put the ring at 16 x f_ref.

    One probe setting scales the band line, then the two bands around the target
    are swept at codes 0 and 15, moving by one band while they do not bracket it.
    """
    started = clock.monotonic()
    folder = runner.folder("sweep")

    def sweep(label, settings, expected):
        plan = ring.segments(settings, expected)
        return ring.run_plan(label, plan, runner.header, runner.netlist, folder, vdd, workers=PARALLEL)

    probe = sweep("probe", [ring.setting(PROBE_BAND, PROBE_CODE)], lambda item: 2.6 + 0.17 * item["band"])[0]
    guesses = [band_guess(probe["f_ghz"], band) for band in range(32)]
    lower = min(max(sum(guess <= TARGET_GHZ for guess in guesses) - 1, 0), 30)
    measured, settings_run = {}, [probe]
    for move in range(SWEEP_MOVES + 1):
        missing = [band for band in (lower, lower + 1) if band not in measured]
        if missing:
            items = sweep(f"bands{move}", [ring.setting(band, code) for band in missing for code in (0, 15)],
                          lambda item: guesses[item["band"]])
            settings_run += items
            for item in items:
                measured.setdefault(item["band"], {})[item["code"]] = item
        shift = bracket(measured, lower, TARGET_GHZ)
        if shift == 0:
            break
        lower += shift
    else:
        raise measure.MeasureError(f"no two bands bracket {TARGET_GHZ} GHz after {SWEEP_MOVES} moves")

    band, code = choose_band(measured, (lower, lower + 1), TARGET_GHZ)
    low, high = measured[band][0], measured[band][15]
    runner.records["sweep"] = {"wall_s": clock.monotonic() - started}
    return {
        "band": band,
        "code": code,
        "bands_swept": sorted(measured),
        "f_code0_ghz": low["f_ghz"],
        "f_code15_ghz": high["f_ghz"],
        "code_step_hz": 1e9 * (high["f_ghz"] - low["f_ghz"]) / 15,
        "kv_ghz_per_v": (high["f_ghz"] - low["f_ghz"]) / (high["vctl"] - low["vctl"]),
        "creep_mhz_per_ns": max(abs(item["creep"]) for item in settings_run),
        "settings": len(settings_run),
    }


# ----------------------------------------------------------------------------
# Analog operating points
# ----------------------------------------------------------------------------

def op_deck(circuit, solver):
    """The operating point of circuit, printed to nodes.txt, at one solver setting ('' for ngspice's own)."""
    options = [f".option {solver}"] if solver else []
    return "\n".join(circuit + options + [".control", "set num_threads=1", "op", "print all > nodes.txt",
                                          "echo op_done = 1", ".endc"])


def solve_op(runner, name, circuit):
    """Run the operating point at each of OP_SOLVERS in turn until one solves.

    The first is ngspice's own setting, so a point that solves there runs as it
    always did. At ff with the base at 1728 fins, band 15 ended in NaN with
    "trouble with node xtie_high.n_m0_g" there and solved with klu. Only a
    missing operating point moves on to the next setting.
    """
    for attempt, solver in enumerate(OP_SOLVERS, 1):
        try:
            return runner.one(name, op_deck(circuit, solver), expect=["op_done"])
        except spice.SpiceError as error:
            if "operating point" not in str(error) or attempt == len(OP_SOLVERS):
                raise
            print(f"{name}: no operating point with '{solver}', trying '{OP_SOLVERS[attempt]}'", file=sys.stderr)


def analog_op(runner, vdd, band, code, name):
    """Start values for the bias, DAC, proportional path and ring at one band and code.

    Each loop deck starts with uic, and the filtered lines recover from any
    disturbance through their own filters only, within microseconds. The start
    values are the operating point of these blocks with the ring stopped, except
    on the filtered lines: the devices' internal nodes cannot be preset and start
    at zero, which kicks charge onto every line through the gate capacitance of
    its consumers. A short uic run from the operating point measures each kick,
    and the lines are preset by the same amount the other way.
    """
    static, net = static_lines({
        "high": 1, "low": 0, "prop_gain0": PROP_GAIN[0], "prop_gain1": PROP_GAIN[1],
        **{f"band{unit}": int(unit < band) for unit in range(31)},
        **{f"code{bit}": code >> bit & 1 for bit in range(4)},
    }, vdd)
    codes = " ".join(net[f"code{bit}"] for bit in range(4))
    bands = " ".join(net[f"band{unit}"] for unit in range(31))
    high, low = net["high"], net["low"]
    circuit = [
        ring.supply(vdd),
        f"vbench vdd_b 0 {vdd:g}",
        *static[1:],
        f"xbias {high} {low} nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        f"xdac {codes} pbias_dac vctl vmid vdd 0 dac",
        f"xprop {low} {high} {low} {high} {high} {net['prop_gain0']} {net['prop_gain1']} pbias_prop nbias_prop "
        "vctl vdd 0 prop",
        f"xring vctl vmid {low} ck ckb nbias_ring {bands} vdd 0 ring",
    ]
    solve_op(runner, name, circuit)
    nodes = {}
    for line in (runner.folder(name) / "nodes.txt").read_text().splitlines():
        key, _, value = line.partition("=")
        key = key.strip()
        if value and "#" not in key and "%" not in key and not key.startswith("v("):
            nodes[key] = float(value)
    if "vctl" not in nodes or not any(key.startswith("xbias.") for key in nodes):
        raise measure.MeasureError(f"{name}: the operating point lacks vctl or the bias nodes")

    # kick on each filtered line, measured once the internal nodes have settled
    identity = {prefix: prefix for prefix in CORE_INSTANCES}
    operating = {line: nodes[line] for line in FILTERED}
    for attempt in range(KICK_PASSES):
        kick = "\n".join(circuit + [
            static[0],
            analog_ic(nodes, identity, {line: line for line in FILTERED}),
            ".option method=gear",
            ".control",
            "set num_threads=1",
            f"tran 1p {KICK_TIME * 1e9:.3f}n 0 1p uic",
            *[f"meas tran end_{line} find v({line}) at={KICK_TIME * 1e9:.3f}n" for line in FILTERED],
            "echo kick_done = 1",
            ".endc",
        ])
        figures, _ = spice.run(f"{name}_kick", kick, runner.folder(f"{name}_kick{attempt}"), runner.header,
                               runner.netlist, expect=["kick_done", *[f"end_{line}" for line in FILTERED]])
        for line in FILTERED:
            nodes[line] -= figures[f"end_{line}"] - operating[line]
    return nodes


# ----------------------------------------------------------------------------
# Pulse decks: proportional pulses and steps into the transistor ring or the fitted oscillator
# ----------------------------------------------------------------------------

def pulse_plan():
    """Up pulses, down pulses, then an up step and a down step, each with its measuring windows."""
    pulses, time = {"up": [], "down": []}, PULSE_START
    for direction in ("up", "down"):
        for width in PULSES:
            pulses[direction].append((time, time + width))
            time += PULSE_SPACING
    up = (time, time + STEP_LENGTH)
    down = (up[1] + PULSE_SPACING, up[1] + PULSE_SPACING + STEP_LENGTH)
    return {"pulses": pulses, "up": up, "down": down, "stop": down[1] + 0.05e-9}


def pulse_kick(widths, moved, f_ring):
    """Kick (Hz) that moves the phase as the pulses did, from the slope of moved time against width.

    A pulse of width w at a kick of df advances the ring by df*w/f seconds; the
    slope leaves out any part of the phase that does not grow with the width.
    """
    widths, moved = np.asarray(widths, dtype=float), np.asarray(moved, dtype=float)
    if widths.size < 2 or widths.size != moved.size or np.ptp(widths) <= 0:
        raise measure.MeasureError(f"{widths.size} pulse widths and {moved.size} phases give no slope")
    return float(np.polyfit(widths, moved, 1)[0]) * f_ring


def pulse_level(widths, areas):
    """vctl level (V) that goes with the pulse kick, from the slope of each pulse's vctl
    area against its width, as pulse_kick takes the kick from the slope of the phase."""
    widths, areas = np.asarray(widths, dtype=float), np.asarray(areas, dtype=float)
    if widths.size < 2 or widths.size != areas.size or np.ptp(widths) <= 0 or not np.all(np.isfinite(areas)):
        raise measure.MeasureError(f"{widths.size} pulse widths and {areas.size} vctl areas give no slope")
    return float(np.polyfit(widths, areas, 1)[0])


def pulse_deck(vdd, preset, nodes, plan, drive, fit=None):
    """Bias, DAC at the preset code and proportional path with the ring, or with the fitted oscillator.

    drive selects the proportional inputs: pulses and steps, or idle for the twin.
    """
    code = int(round(min(max(preset["code"], 0), 15)))
    static, net = static_lines({
        "high": 1, "low": 0, "prop_gain0": PROP_GAIN[0], "prop_gain1": PROP_GAIN[1],
        **{f"band{unit}": int(unit < preset["band"]) for unit in range(31)},
        **{f"code{bit}": code >> bit & 1 for bit in range(4)},
    }, vdd)
    codes = " ".join(net[f"code{bit}"] for bit in range(4))
    bands = " ".join(net[f"band{unit}"] for unit in range(31))
    # Each line and its complement come through a kit inverter of their own, so
    # they cross together as the detector's outputs do
    up_events, dn_events = ((plan["pulses"]["up"] + [plan["up"]], plan["pulses"]["down"] + [plan["down"]])
                            if drive else ([], []))
    lines_drive = []
    for name, events in (("up", up_events), ("dn", dn_events)):
        points = pulse_points(events, PULSE_EDGE)
        lines_drive += driven(name, points, vdd)
        lines_drive += driven(name + "b", [(time, 1 - level) for time, level in points], vdd)
    lines = [
        "* ---------------------------------------------------------------- supplies and static lines",
        ring.supply(vdd),
        f"vbench vdd_b 0 {vdd:g}",
        analog_ic(nodes, {name: name for name in CORE_INSTANCES if fit is None or name != "xring"},
                  {name: name for name in CORE_NETS}),
        *static,
        "",
        "* ---------------------------------------------------------------- proportional drive",
        *lines_drive,
        "",
        "* ---------------------------------------------------------------- blocks",
        f"xbias {net['high']} {net['low']} nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        f"xdac {codes} pbias_dac vctl vmid vdd 0 dac",
        f"xprop up upb dn dnb {net['high']} {net['prop_gain0']} {net['prop_gain1']} pbias_prop nbias_prop "
        "vctl vdd 0 prop",
    ]
    if fit is None:
        lines += [
            *driven("ring_en", step_points(0, RING_START, 1), vdd),
            f"xring vctl vmid ring_en ck ckb nbias_ring {bands} vdd 0 ring",
            "xtrim ck " + " ".join(net["high"] if DCC_NEUTRAL >> bit & 1 else net["low"] for bit in range(6))
            + " cko vdd 0 dcc_trim",
            f"xdiv ckb {net['low']} fb div2 vdd 0 div16",
        ]
        saved = ["v(ck)", "v(vctl)"]
    else:
        lines += fitted_ring(fit)
        saved = ["v(xfit.osc_x)", "v(xfit.osc_y)", "v(vctl)"]
    return lines, saved


def pulse_run_decks(vdd, preset, nodes, plan, fit=None):
    prefix = "fitted" if fit else "ring"
    decks = {}
    for name, drive in ((f"{prefix}_pulses", True), (f"{prefix}_twin", False)):
        lines, saved = pulse_deck(vdd, preset, nodes, plan, drive, fit)
        decks[name] = ("\n".join(lines + control(plan["stop"], saved, f"{name}.txt")), ["run_done"])
    return decks


def ring_response(runner, plan):
    """Phase moved by each pulse, both kicks, vctl levels and the control pole, on the transistor ring."""
    saved = ["v(ck)", "v(vctl)"]
    pulsed, twin = read(runner, "ring_pulses", saved), read(runner, "ring_twin", saved)
    level = 0.5 * (twin["v(ck)"].max() + twin["v(ck)"].min())
    edges = measure.crossings(pulsed["time"], pulsed["v(ck)"], level, "rise")
    twin_edges = measure.crossings(twin["time"], twin["v(ck)"], level, "rise")

    def lead(start, stop):
        return float(np.mean(measure.edge_advance(edges, twin_edges, start, stop)[1]))

    moved = {direction: [lead(stop + 0.5e-9, start + PULSE_SPACING - 0.05e-9)
                         - lead(start - 0.45e-9, start - 0.05e-9) for start, stop in pulses]
             for direction, pulses in plan["pulses"].items()}

    vctl_twin = np.interp(pulsed["time"], twin["time"], twin["v(vctl)"])
    result = {"moved": moved}
    for name in ("up", "down"):
        start, stop = plan[name]
        # paired from before the step, where the runs still agree
        times, advance = measure.edge_advance(edges, twin_edges, start - 0.45e-9, stop)
        after = times > start + STEP_SETTLE
        slope, delay = measure.step_delay(times[after], advance[after] - lead(start - 0.45e-9, start - 0.05e-9),
                                          start)
        window = (twin["time"] > start + STEP_SETTLE) & (twin["time"] < stop)
        f_twin = measure.frequency(twin_edges[(twin_edges > start + STEP_SETTLE) & (twin_edges < stop)])
        inside = (pulsed["time"] > start + STEP_SETTLE) & (pulsed["time"] < stop)
        result[name] = {
            "kick": f_twin * slope / (1 - slope),
            "vctl": float(pulsed["v(vctl)"][inside].mean()),
            "delay": delay,
            "vctl_delay": measure.area_delay(pulsed["time"], pulsed["v(vctl)"], vctl_twin, start, stop),
        }
        result.setdefault("f0", f_twin)
        result.setdefault("v0", float(twin["v(vctl)"][window].mean()))
    result["pulse_kicks"] = {direction: pulse_kick(PULSES, moved[direction], result["f0"]) for direction in moved}
    result["pulse_levels"] = {
        direction: pulse_level(PULSES, [measure.area_between(pulsed["time"], pulsed["v(vctl)"], vctl_twin, start,
                                                             start + PULSE_SPACING - 0.05e-9)
                                        for start, _ in pulses])
        for direction, pulses in plan["pulses"].items()}
    return result


def fit_oscillator(response):
    """Quadratic rate through the idle point and both kicks, and the lag behind vctl.

    The kicks are those of the short pulses, placed at the vctl levels that the
    same pulses reach: a 1.5 ns down step at ff gave 1.41 GHz where short pulses
    give 1.02, and a fit through the steps moved 20 ps down pulses by 1.27 times
    the ring's phase. At the long steps' levels the down kick sat at -206 mV at tt
    with 1.3 times the proportional current, where the pulses reach about -129 mV,
    and the fit moved 100 ps down pulses by 0.79 of the ring's phase (failure note
    on the fitted oscillator's levels).
    """
    v0, f0 = response["v0"], response["f0"]
    dv_up, df_up = response["pulse_levels"]["up"], response["pulse_kicks"]["up"]
    dv_dn, df_dn = response["pulse_levels"]["down"], response["pulse_kicks"]["down"]
    matrix = np.array([[dv_up, dv_up ** 2], [dv_dn, dv_dn ** 2]])
    k_lin, k_quad = np.linalg.solve(matrix, [df_up, df_dn])
    delays = [response[name]["delay"] - response[name]["vctl_delay"] for name in ("up", "down")]
    # A lag under 1 ps is below what the 2 ps step resolves, so it is floored there
    return {"f0": f0, "v0": v0, "k_lin": float(k_lin), "k_quad": float(k_quad),
            "tau": max(1e-12, float(np.mean(delays))), "delays": delays}


def fitted_moved(runner, plan, fit):
    saved = ["v(xfit.osc_x)", "v(xfit.osc_y)", "v(vctl)"]
    pulsed, twin = read(runner, "fitted_pulses", saved), read(runner, "fitted_twin", saved)
    rate = fit["f0"] / RATIO

    def lead(start, stop):
        return measure.quadrature_advance(pulsed["time"], pulsed["v(xfit.osc_x)"], pulsed["v(xfit.osc_y)"],
                                          twin["time"], twin["v(xfit.osc_x)"], twin["v(xfit.osc_y)"], rate,
                                          start, stop)

    return {direction: [lead(stop + 0.5e-9, start + PULSE_SPACING - 0.05e-9) - lead(start - 0.45e-9, start - 0.05e-9)
                        for start, stop in pulses] for direction, pulses in plan["pulses"].items()}


# ----------------------------------------------------------------------------
# Open run: start phase, reference delay and rate at the preset code
# ----------------------------------------------------------------------------

def open_include(vdd, preset, nodes, step=None):
    """The transistor run's own start up to its first comparison, with one reference edge only."""
    return transistor_include(vdd, preset, nodes, [LOAD_EDGE], [(0.0, OPEN_STOP + 1e-9)], OPEN_STOP, step=step)


def open_figures(runner, vdd):
    """First and second fb edges, reference delay, and rate at the code in use before the second fb edge."""
    wave = read(runner, "open", TRANSISTOR_SAVED, "loop.txt")
    time = wave["time"]
    # the buffers start from zero and may rise once before the first reference edge
    ref_edges = measure.crossings(time, wave["v(ref_clk)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > LOAD_EDGE]
    fb_edges = measure.crossings(time, wave["v(fb_clk)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > RELEASE]
    if fb_edges.size < 2 or ref_edges.size == 0:
        raise measure.MeasureError(f"open run: {fb_edges.size} fb edges and {ref_edges.size} reference edges")
    out_edges = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
    window = out_edges[(out_edges > fb_edges[0] + 0.6e-9) & (out_edges < fb_edges[1])]
    inside = (time > fb_edges[0] + 0.6e-9) & (time < fb_edges[1])
    code = sum(int(np.median(wave[f"v(dac_code{bit})"][inside]) > vdd / 2) << bit for bit in range(4))
    return {
        "first_fb": float(fb_edges[0]),
        "second_fb": float(fb_edges[1]),
        "ref_delay": float(ref_edges[0] - LOAD_EDGE),
        "f_open": measure.frequency(window),
        "code_applied": code,
    }


# ----------------------------------------------------------------------------
# Rate runs: the loop deck's own rate at whole codes
# ----------------------------------------------------------------------------

def rate_include(vdd, band, code, nodes, stop, step=None):
    """The transistor deck held at one code, with the proportional path off.

    The PFD holds dn from the first fb edge that no reference edge answers, so
    the path is disabled at prop_en rather than left idle. Its steering switches
    then sit at the dump node's level, as they do between pulses. Two reference
    edges load the code and put it on the DAC, and the logic is not clocked again,
    so the modulator cannot dither the code.
    """
    return transistor_include(vdd, {"band": band, "code": code}, nodes, [LOAD_EDGE, RATE_CODE_EDGE],
                              [(0.0, stop + 1e-9)], stop, proportional=False, step=step)


def rate_figures(runner, name, vdd, code):
    """Rate and creep over the last RATE_EDGES clk_out edges of one rate run."""
    wave = read(runner, name, TRANSISTOR_SAVED, "loop.txt")
    time = wave["time"]
    applied = sum(int(wave[f"v(dac_code{bit})"][-1] > vdd / 2) << bit for bit in range(4))
    if applied != code:
        raise measure.MeasureError(f"{name}: the DAC ends at code {applied}, not {code}")
    edges = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
    rate, creep = measure.rate_creep(edges[edges > RATE_CODE_EDGE], RATE_EDGES)
    return {"rate": rate, "creep": creep, "stop": float(time[-1])}


def settled_rates(runner, vdd, band, codes, nodes_at, step=None):
    """Rate at each code, each run repeated at the next stop while it creeps by RATE_CREEP or more."""
    found = {}
    waiting = list(codes)
    for stop in RATE_STOPS:
        jobs = {code: runner.submit_deck(f"rate_code{code}", TRANSISTOR_DECK,
                                         rate_include(vdd, band, code, nodes_at(code), stop, step))
                for code in waiting}
        for code, job in jobs.items():
            job.result()
            found[code] = rate_figures(runner, f"rate_code{code}", vdd, code)
            found[code]["settled"] = abs(found[code]["creep"]) < RATE_CREEP
        waiting = [code for code in waiting if not found[code]["settled"]]
        if not waiting:
            break
    return found


def bracket_code(rates, lower, target_hz):
    """Code between lower and lower + 1 at which the measured rates meet the target, and the move of lower.

    The move is -1 or +1 when the target lies outside the pair's rates and a
    further code exists on that side, else 0.
    """
    if lower not in rates or lower + 1 not in rates:
        raise measure.MeasureError(f"no rates at codes {lower} and {lower + 1}")
    low, high = float(rates[lower]), float(rates[lower + 1])
    if not (np.isfinite(low) and np.isfinite(high) and low > 0):
        raise measure.MeasureError(f"rates {rates[lower]} and {rates[lower + 1]} at codes {lower} and {lower + 1}")
    if high <= low:
        raise measure.MeasureError(f"the rate falls from {low / 1e9:.4f} GHz at code {lower} "
                                   f"to {high / 1e9:.4f} GHz at code {lower + 1}")
    code = lower + (target_hz - low) / (high - low)
    if code < lower and lower > 0:
        return code, -1
    if code > lower + 1 and lower + 1 < 15:
        return code, 1
    return code, 0


def open_rates(runner, vdd, preset, nodes_at, step=None):
    """Preset code interpolated between the rate runs at the two codes around it, at the transistor run's step."""
    lower = min(max(int(np.floor(preset["code"])), 0), 14)
    found = {}
    for _ in range(BRACKET_MOVES + 1):
        missing = [code for code in (lower, lower + 1) if code not in found]
        found.update(settled_rates(runner, vdd, preset["band"], missing, nodes_at, step))
        code, move = bracket_code({item: found[item]["rate"] for item in found}, lower, TARGET_GHZ * 1e9)
        if move == 0:
            return {"code": code, "lower": lower, "step_hz": found[lower + 1]["rate"] - found[lower]["rate"],
                    "low": found[lower], "high": found[lower + 1],
                    "settled": found[lower]["settled"] and found[lower + 1]["settled"]}
        lower += move
    raise measure.MeasureError(f"no two codes bracket {TARGET_GHZ} GHz after {BRACKET_MOVES} moves")


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def settling_plan(fit, start_vctl, cycles):
    """Reference edges of the settling run from the fitted oscillator's own start.

    The oscillator is released with the divider and gives its first fb edge a
    quarter of a cycle later at the rate of the start code, so the load edge is
    placed just before it and the first comparison one cycle on.
    """
    cycles = int(cycles)
    if not LOCK_WINDOW < cycles <= SETTLING_CAP:
        raise ValueError(f"{cycles} settling cycles lie outside {LOCK_WINDOW + 1} to {SETTLING_CAP}")
    offset = start_vctl - fit["v0"]
    period = RATIO / (fit["f0"] + fit["k_lin"] * offset + fit["k_quad"] * offset ** 2)
    first_fb = RELEASE + period / 4 + FITTED_BUFFER
    load_edge = first_fb - START_ERROR - REF_DELAY
    first_compare = first_fb + period - SETTLING_ERROR - REF_DELAY
    edges = [load_edge] + [first_compare + cycle * PERIOD for cycle in range(cycles + 1)]
    return {"edges": edges, "compare": first_compare + REF_DELAY,
            "hold": [(0.0, first_compare + 0.5 * PERIOD)],
            "cycles": cycles, "stop": first_compare + (cycles + 0.4) * PERIOD}


def loop_edges(wave, plan, vdd, out_name="v(clk_out)"):
    ref_edges = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > plan["compare"] - 0.25 * PERIOD]
    fb_edges = measure.crossings(wave["time"], wave["v(fb_clk)"], vdd / 2, "rise")
    out_edges = measure.crossings(wave["time"], wave[out_name], vdd / 2, "rise")
    return ref_edges, fb_edges, out_edges


def judge_settling(wave, plan, vdd):
    # the fitted deck has no output clock, so fb stands for it at ratio 1
    ref_edges, fb_edges, _ = loop_edges(wave, plan, vdd, "v(fb_clk)")
    flag, details = measure.locked(ref_edges, fb_edges, fb_edges, ratio=1, last=LOCK_WINDOW)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    band = 0.01 * details["reference_period"]
    return {
        "settling_locked": int(flag),
        "settling_start_error_ps": errors[0] * 1e12,
        "settling_phase_error_ps": details["phase_error"] * 1e12,
        "settling_phase_margin_ps": (band - abs(details["phase_error"])) * 1e12,
        "settling_frequency_error_ppm": details["frequency_error"] * 1e6,
    }, (times, errors)


def settling_lock_code(wave, ref_edges, vdd):
    """Mean DAC code over the last LOCK_WINDOW whole cycles, where the run has locked."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < LOCK_WINDOW + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges hold no {LOCK_WINDOW} whole cycles")
    return float(np.mean(cycle_codes(wave, ref_edges[-LOCK_WINDOW - 1:-1], vdd)))


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def reference_shifts(cycles):
    """Shift of each comparison's reference edge: +STEP over the first step's cycles, then none."""
    return np.array([STEP if STEP_FIRST <= cycle < STEP_FIRST + STEP_CYCLES else 0.0 for cycle in range(cycles)])


def step_references(fit, codes, cycles, start_error):
    """The model's runs that each step is judged against: none of the shifts for
    the first, and the first shift held on for the second."""
    held = np.array([STEP if cycle >= STEP_FIRST else 0.0 for cycle in range(cycles)])
    return {"plus": follow(fit, codes, np.zeros(cycles), start_error),
            "minus": follow(fit, codes, held, start_error)}


def transistor_plan(open_run):
    """Reference edges of the transistor run, its first comparison just before the open run's second fb edge.

    The integral path holds from the first step on, so both steps see the same
    held accumulator and the modulator's codes alone move the DAC.
    """
    first_compare = open_run["second_fb"] - START_ERROR - open_run["ref_delay"]
    shifts = reference_shifts(TRANSISTOR_CYCLES + 1)
    edges = [LOAD_EDGE] + [first_compare + cycle * PERIOD + shifts[cycle] for cycle in range(TRANSISTOR_CYCLES + 1)]
    hold_from = first_compare + (STEP_FIRST + 0.5) * PERIOD
    stop = first_compare + (TRANSISTOR_CYCLES + 0.4) * PERIOD
    return {"edges": edges, "compare": first_compare + open_run["ref_delay"],
            "hold": [(0.0, first_compare + 0.5 * PERIOD), (hold_from, stop + 1e-9)], "stop": stop}


def cycle_codes(wave, ref_edges, vdd):
    """DAC code in force during each reference cycle, read halfway through it."""
    times = np.asarray(ref_edges, dtype=float) + 0.5 * PERIOD
    if times.size == 0 or times[-1] > wave["time"][-1]:
        raise measure.MeasureError("the record ends before the last cycle's code can be read")
    code = np.zeros(times.size, dtype=int)
    for bit in range(4):
        code += (np.interp(times, wave["time"], wave[f"v(dac_code{bit})"]) > vdd / 2).astype(int) << bit
    return code


def count_figures(fb_edges, out_edges):
    """clk_out edges in every fb cycle against the division ratio."""
    # A clk_out edge can sit within a picosecond of an fb edge, so the windows
    # are moved half an output period off them (failure note on the loop edge count).
    counts, offset = measure.edge_counts(fb_edges, out_edges)
    return {"transistor_count_ok":        int(bool(np.all(counts == RATIO))),
            "transistor_cycles_counted":  int(counts.size),
            "transistor_count_low":       int(counts.min()),
            "transistor_count_high":      int(counts.max()),
            "transistor_count_offset_ps": offset * 1e12}


def judge_transistor(wave, plan, vdd, kicks, f_out, preset, tau):
    ref_edges, fb_edges, out_edges = loop_edges(wave, plan, vdd)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if times.size != ref_edges.size or ref_edges.size != TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges and {times.size} paired fb edges, "
                                   f"{TRANSISTOR_CYCLES + 1} needed")
    figures = {"transistor_start_error_ps": errors[0] * 1e12}

    # count over every fb cycle after the first comparison
    figures.update(count_figures(fb_edges[fb_edges > ref_edges[0] - 0.5 * PERIOD], out_edges))

    # lock band while the loop is whole, spur and power over the window before the steps
    band = 0.01 * PERIOD
    closed = np.abs(errors[1:STEP_FIRST])
    figures["transistor_worst_error_ps"] = float(np.max(closed)) * 1e12
    figures["transistor_phase_margin_ps"] = float(band - np.max(closed)) * 1e12
    figures["transistor_in_band"] = int(bool(np.all(closed <= band)))
    start = measure.settled_window(errors[:STEP_FIRST - 1], SPUR_CYCLES, RESIDUAL, first=SETTLE_CYCLES)
    figures["spur_window_settled"] = int(start is not None)
    start = SETTLE_CYCLES if start is None else start
    window = slice(start, start + SPUR_CYCLES + 1)
    figures["spur_window_start_cycle"] = start
    figures["spur_window_mean_error_ps"] = float(np.mean(errors[start:start + SPUR_CYCLES])) * 1e12
    figures["spur_window_drift_ps"] = measure.drift(times[window], errors[window]) * 1e12
    window_start = ref_edges[start]
    figures["spur_dbc"] = measure.spur_dbc(out_edges, REF_HZ, window_start, SPUR_CYCLES)
    figures["power_mw"] = 1e3 * measure.average_power(wave["time"], -wave["i(vsup)"], np.full_like(wave["time"], vdd),
                                                      window_start, window_start + SPUR_CYCLES * PERIOD)
    figures["net_pulse_ps"] = 1e12 * measure.net_pulse(wave["time"], wave["v(xcore.xfront.up)"],
                                                       wave["v(xcore.xfront.dn)"], vdd / 2,
                                                       ref_edges[start:start + SPUR_CYCLES + 1] - 0.25 * PERIOD)

    # drift before the first step against the model on the run's own codes
    # The model meets the target at the rate run of the code whose operating
    # point the run starts from, read before the loop closes. A lock code fitted
    # to these cycles, as the step checks use, would take a steady drift into the
    # code and hide it. Three parts of the model come from this run, and a rate
    # error leaves each alone: the ring's step between codes from the cycles'
    # quiet rates, the instant a new code reaches the DAC, and the phase that the
    # PFD and proportional path move in a cycle. The settle cycle is left out as
    # in the spur window.
    codes = cycle_codes(wave, ref_edges[:-1], vdd)
    rates, moved = cycle_phase(out_edges, ref_edges, f_out)
    step = run_code_step(rates, codes, preset["start_code"])
    delay = code_arrival(wave, ref_edges, vdd)
    # a run that never changes its code has no use for either figure
    step = preset["open_step_hz"] if step is None else step
    delay = 0.0 if delay is None else delay
    figures["run_code_step_mhz"] = step / 1e6
    figures["code_arrival_ps"] = delay * 1e12
    drift_fit = drift_model(preset, kicks, step, delay, tau)
    judged = slice(SETTLE_CYCLES, STEP_FIRST)
    # the model's own code lag is taken out of the phase the pulses moved
    lag = np.concatenate(([0.0], np.diff(rates))) * (delay + tau) / f_out
    offset = proportional_offset(moved[judged] + lag[judged], errors[judged], kicks, f_out)
    figures["pfd_phase_offset_ps"] = offset * 1e12
    free = follow_offset(drift_fit, codes[judged], errors[SETTLE_CYCLES], offset)
    gap = measure.gap_per_cycle(errors[judged], free)
    figures["transistor_drift_ps_per_cycle"] = gap * 1e12
    figures["transistor_drift_ok"] = int(abs(gap) < DRIFT_LIMIT)

    # printed only: the rate runs' step with codes from the reference edge and
    # the PFD's offset from its pulse widths, and an ideal PFD from the first comparison
    width_offset = pfd_offset(wave, ref_edges[SETTLE_CYCLES:STEP_FIRST + 1], errors[judged], vdd)
    figures["pfd_offset_ps"] = width_offset * 1e12
    rate_fit = model_fit(dict(preset, code_step_hz=preset["open_step_hz"]), preset["code"], kicks)
    free = follow_offset(rate_fit, codes[judged], errors[SETTLE_CYCLES], width_offset)
    figures["transistor_drift_rate_step_ps_per_cycle"] = measure.gap_per_cycle(errors[judged], free) * 1e12
    ideal = follow(rate_fit, codes, np.zeros(STEP_FIRST), errors[0])
    figures["transistor_drift_ideal_pfd_ps_per_cycle"] = measure.gap_per_cycle(errors[:STEP_FIRST], ideal) * 1e12

    # steps against the model's run of the same codes without them
    shifts = reference_shifts(errors.size)
    lock_code, fit = step_model(preset, kicks, codes, errors)
    stepped = follow(fit, codes, shifts, errors[0])
    # Each step is judged on its own response. The second step starts from what
    # the first left after STEP_CYCLES cycles, about a third of the step, so its
    # decay measured against the unshifted run rested on a few ps that the
    # modulator's codes move by as much (failure note on the second step check).
    references = step_references(fit, codes, shifts.size, errors[0])
    held = codes[STEP_FIRST:]
    figures["lock_code"] = lock_code
    figures["held_drift_ps"] = 1e12 * float(np.mean(held) - lock_code) * preset["open_step_hz"] / f_out * PERIOD
    steps_ok = True
    for label, first, kick in (("plus", STEP_FIRST, kicks["down"]), ("minus", STEP_FIRST + STEP_CYCLES, kicks["up"])):
        expected = abs(kick) / f_out
        relative = errors - references[label]
        flag, mean, rates = measure.step_settles(relative[first:first + STEP_CYCLES], expected,
                                                 cycles=STEP_CYCLES - 1)
        steps_ok &= flag
        figures[f"step_{label}_expected_rate"] = expected
        figures[f"step_{label}_mean_rate"] = mean
        for cycle, rate in enumerate(rates, 1):
            figures[f"step_{label}_rate_{cycle}"] = float(rate)
        figures[f"step_{label}_error_ps"] = float(relative[first]) * 1e12
        figures[f"step_{label}_ok"] = int(flag)
    figures["transistor_steps_ok"] = int(steps_ok)
    figures["model_error_pct"] = step_gap_pct(stepped, errors)
    return figures, (times, errors)


# ----------------------------------------------------------------------------
# Comparison with the z-domain model
# ----------------------------------------------------------------------------

def model_fit(preset, code, kicks):
    """A ring fit for the model from this bench's own measurements at the preset band.

    Every band carries the preset band's line through the target at `code`, since
    the runs stay in one band. The kicks were measured at PROP_GAIN and the fit
    holds them at gain 1.
    """
    gain = zmodel.GAIN_STEPS[PROP_CODE]
    slope = preset["code_step_hz"]
    base = TARGET_GHZ * 1e9 - slope * code
    return zmodel.RingFit(corner="loop", base_hz=[base] * zmodel.BANDS, slope_hz=[slope] * zmodel.BANDS,
                          curve_hz=[0.0] * zmodel.BANDS, kv_hz_per_v=preset["kv_ghz_per_v"] * 1e9,
                          kick_up_hz=abs(kicks["up"]) / gain, kick_down_hz=abs(kicks["down"]) / gain)


def follow(fit, codes, shifts, start_error):
    """The model's phase error at each comparison of a run with these codes and reference shifts.

    Entry 0 is the run's own start error; codes[k] acts between comparisons k and
    k + 1 and shifts[k] moves comparison k's reference edge.
    """
    shifts = np.asarray(shifts, dtype=float)
    trace = zmodel.follow(fit, REF_HZ, 0, list(codes[:shifts.size - 1]), list(shifts[1:]), PROP_CODE,
                          float(start_error))
    return np.concatenate(([float(start_error)], trace))


def pfd_offset(wave, ref_edges, errors, vdd):
    """Mean of up width less dn width less the phase error, over the cycles that start at ref_edges[:-1].

    An ideal PFD gives a net up pulse equal to the phase error (fb late is
    positive); what is left is the PFD's own offset, as if it saw fb that much later.
    """
    cycle_edges = np.asarray(ref_edges, dtype=float) - 0.25 * PERIOD
    if cycle_edges.size != len(errors) + 1:
        raise measure.MeasureError(f"{cycle_edges.size} cycle edges for {len(errors)} phase errors")
    net = measure.net_pulse(wave["time"], wave["v(xcore.xfront.up)"], wave["v(xcore.xfront.dn)"], vdd / 2,
                            cycle_edges)
    return net - float(np.mean(np.asarray(errors, dtype=float)))


def follow_offset(fit, codes, start_error, offset):
    """follow() for a PFD that sees fb offset later than the comparison does.

    The PFD's frame is the reference moved earlier by offset at every edge, so the
    model runs in that frame and its errors are moved back.
    """
    calm = np.zeros(len(codes))
    return follow(fit, codes, calm, start_error + offset) - offset


def cycle_phase(out_edges, ref_edges, f_out):
    """Quiet rate of each reference cycle, and the phase (s at f_out) gained over it before QUIET_START.

    The first part of a cycle holds the PFD's pulses and the new code's
    settling, so what the ring gains there beyond the cycle's own quiet rate is
    the phase they moved.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2 or out_edges.size < 2 or np.any(np.diff(out_edges) <= 0):
        raise measure.MeasureError(f"{out_edges.size} output edges and {ref_edges.size} reference edges give no cycle")
    count = np.arange(out_edges.size, dtype=float)
    rates, moved = [], []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        quiet = (start + QUIET_START, stop - QUIET_END)
        inside = np.count_nonzero((out_edges > quiet[0]) & (out_edges < quiet[1]))
        if start < out_edges[0] or quiet[1] > out_edges[-1] or inside < 2:
            raise measure.MeasureError(f"the cycle from {start * 1e9:.3f} ns holds {inside} quiet output edges")
        phase = np.interp([start, quiet[0], quiet[1]], out_edges, count)
        rate = (phase[2] - phase[1]) / (quiet[1] - quiet[0])
        rates.append(rate)
        moved.append((phase[1] - phase[0] - rate * QUIET_START) / f_out)
    return np.array(rates), np.array(moved)


def run_code_step(rates, codes, code):
    """The ring's rate step a code within one run, against the cycles at code; None if every cycle is there.

    Each cycle at another code gives its rate less the mean rate at code, per
    code between them.
    """
    rates, codes = np.asarray(rates, dtype=float), np.asarray(codes)
    if rates.size == 0 or rates.size != codes.size or not np.all(np.isfinite(rates)):
        raise measure.MeasureError(f"{rates.size} rates for {codes.size} codes")
    home = codes == code
    if not np.any(home):
        raise measure.MeasureError(f"no cycle of the run is at code {code}")
    if np.all(home):
        return None
    away = ~home
    return float(np.mean((rates[away] - np.mean(rates[home])) / (codes[away] - code)))


def code_arrival(wave, ref_edges, vdd):
    """Mean time from a reference edge to the last change of the DAC's code lines within CODE_WINDOW.

    Edges after which the code holds are left out, and None is returned if it never changes.
    """
    time = wave["time"]
    code = sum((wave[f"v(dac_code{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
    changes = time[1:][np.diff(code) != 0]
    delays = []
    for edge in np.asarray(ref_edges, dtype=float):
        inside = changes[(changes > edge) & (changes < edge + CODE_WINDOW)]
        if inside.size:
            delays.append(inside[-1] - edge)
    return float(np.mean(delays)) if delays else None


def corrected_preset(preset, rates):
    """The sweep's preset with its code, code step and start point from the rate runs."""
    corrected = dict(preset, code=rates["code"], open_step_hz=rates["step_hz"])
    corrected.update(start_point(corrected["code"], rates["lower"], rates["low"]["rate"], rates["step_hz"]))
    return corrected


def rate_run_figures(rates):
    """Printed figures of the rate runs that set the transistor run's preset."""
    figures = {"preset_code_corrected": rates["code"], "open_rates_settled": int(rates["settled"]),
               "open_code_step_mhz": rates["step_hz"] / 1e6}
    for label, level in (("low", rates["lower"]), ("high", rates["lower"] + 1)):
        figures.update({f"open_{label}_code": level, f"open_{label}_ghz": rates[label]["rate"] / 1e9,
                        f"open_{label}_creep_mhz_per_ns": rates[label]["creep"] / 1e15,
                        f"open_{label}_stop_ns": rates[label]["stop"] * 1e9})
    return figures


def open_run_figures(open_run):
    return {"open_f_ghz": open_run["f_open"] / 1e9, "open_code": open_run["code_applied"],
            "ref_delay_ps": open_run["ref_delay"] * 1e12}


def start_point(code, lower, low_hz, step_hz):
    """The DAC code the transistor run starts from, the preset rounded, and the rate
    runs' rate there, from the lower run's rate and the step between the two."""
    start = int(round(min(max(code, 0.0), 15.0)))
    return {"start_code": start, "start_hz": low_hz + (start - lower) * step_hz}


def drift_model(preset, kicks, step, delay, tau):
    """Ring fit of the drift check: the rate run at the start code, the run's own step, the code's delay and the pole."""
    code = preset["start_code"] + (TARGET_GHZ * 1e9 - preset["start_hz"]) / step
    fit = model_fit(dict(preset, code_step_hz=step), code, kicks)
    return dataclasses.replace(fit, code_delay_s=delay, control_tau_s=tau)


def proportional_offset(moved, errors, kicks, f_out):
    """PFD offset with which the model's ideal PFD moves the same mean phase a cycle as the run's pulses.

    The model moves kick * (error + offset) / f_out in a cycle, with the up kick
    for a positive sum and the down kick for a negative one. The answer is
    searched within a quarter of a reference period.
    """
    moved, errors = np.asarray(moved, dtype=float), np.asarray(errors, dtype=float)
    if moved.size == 0 or moved.size != errors.size or not np.all(np.isfinite(moved) & np.isfinite(errors)):
        raise measure.MeasureError(f"{moved.size} moved phases for {errors.size} errors")
    up, down = abs(kicks["up"]), abs(kicks["down"])
    target = float(np.mean(moved))

    def excess(offset):
        pulse = errors + offset
        return float(np.mean(np.where(pulse > 0, up, down) * pulse)) / f_out - target

    low, high = -0.25 * PERIOD, 0.25 * PERIOD
    if excess(low) > 0 or excess(high) < 0:
        raise measure.MeasureError(f"no PFD offset within a quarter period moves {target * 1e12:.2f} ps a cycle")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit_lock_code(preset, kicks, codes, errors):
    """Fractional code at which the ring meets the target, fitted to the cycles before the first step.

    It sets the held codes' constant drift, in place of a twin run without the steps.
    """
    if errors.size < STEP_FIRST + 1 or len(codes) < STEP_FIRST:
        raise measure.MeasureError(f"{errors.size} errors and {len(codes)} codes cannot place the lock code")
    calm = np.zeros(STEP_FIRST)

    def gaps(code):
        trace = follow(model_fit(preset, code, kicks), codes, calm, errors[0])
        return trace[1:] - errors[1:STEP_FIRST]

    code = float(np.mean(codes[:STEP_FIRST]))
    for _ in range(6):
        now = gaps(code)
        slope = (gaps(code + 0.01) - now) / 0.01
        change = -float(np.dot(slope, now) / np.dot(slope, slope))
        code += change
        if abs(change) < 1e-4:
            return code
    raise measure.MeasureError("the lock code did not converge")


def step_model(preset, kicks, codes, errors):
    """Lock code and model fit for the step checks, on the code step of the rate runs around the lock code.

    The sweep's step is an average over codes 0 to 15, and at ff it lay 21 %
    below the local one, so one dither code inside a step window put 6 ps
    between the model and the run (failure note on the model's code step).
    """
    local = dict(preset, code_step_hz=preset["open_step_hz"])
    lock_code = fit_lock_code(local, kicks, codes, errors)
    return lock_code, model_fit(local, lock_code, kicks)


def step_gap_pct(predicted, errors):
    """Largest gap between the model and the run over both steps' cycles, in % of a step."""
    gaps = []
    for first in (STEP_FIRST, STEP_FIRST + STEP_CYCLES):
        window = slice(first, first + STEP_CYCLES)
        gaps.extend(np.abs(predicted[window] - errors[window]))
    return 100 * float(np.max(gaps)) / STEP


def settling_model(fit, code, start_error, cycles):
    """The model's settling run: errors at every comparison, the start error first."""
    acc = min(int(round(code * 1024)), zmodel.ACC_MAX)
    run = zmodel.run_locked(fit, REF_HZ, 0, cycles, acc, PROP_CODE, start_error_s=float(start_error),
                            schedule=zmodel.GainSchedule())
    return np.concatenate(([float(start_error)], run.errors))


def settle_cycle(errors, limit):
    """First comparison from which every error stays within limit, or None if the last does not."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not limit > 0:
        raise measure.MeasureError("no errors or no limit to settle within")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return 0
    return None if outside[-1] == errors.size - 1 else int(outside[-1] + 1)


def settling_cycles(fit, code):
    """Length of the settling run and the model's settle at the preset.

    The length covers the model's slowest settle over presets within
    PRESET_SPREAD of the lock code, a margin and the judged window.
    """
    settles = []
    for offset in (0.0, -PRESET_SPREAD, PRESET_SPREAD):
        moved = zmodel.RingFit(**{**fit.__dict__, "base_hz": [base - offset * slope for base, slope
                                                               in zip(fit.base_hz, fit.slope_hz)]})
        errors = settling_model(moved, code, SETTLING_ERROR, SETTLING_CAP)
        settles.append(settle_cycle(errors, SETTLE_FRACTION * PERIOD))
    if None in settles:
        return SETTLING_CAP, settles[0]
    return min(max(settles) + SETTLE_MARGIN + LOCK_WINDOW, SETTLING_CAP), settles[0]


def settling_model_error(fit, code, errors):
    """Largest gap between the model and the settling run over its acquisition, in % of the start error."""
    # The model starts from the first comparison, so its k-th error is the run's (k+1)-th
    cycles = min(MODEL_CYCLES, errors.size) - 1
    model = settling_model(fit, code, errors[0], cycles)
    return 100 * float(np.max(np.abs(model[1:] - errors[1:cycles + 1]))) / abs(float(errors[0]))


# ----------------------------------------------------------------------------
# Traces for the lock-transient plot
# ----------------------------------------------------------------------------

def write_trace(workdir, prefix, wave, phase, vctl_name):
    times, errors = phase
    with open(workdir / f"{prefix}phase_error.csv", "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["time_ns", "phase_error_ps"])
        for time, error in zip(times, errors):
            out.writerow([f"{time * 1e9:.4f}", f"{error * 1e12:.3f}"])
    stride = max(1, len(wave["time"]) // 20000)
    with open(workdir / f"{prefix}vctl.csv", "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["time_ns", "vctl_v"])
        for time, value in zip(wave["time"][::stride], wave[vctl_name][::stride]):
            out.writerow([f"{time * 1e9:.4f}", f"{value:.5f}"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not VVP.is_file():
        raise SystemExit(f"{VVP} is missing: build the logic first (make rtl)")
    runner = Runner(header, netlist, workdir)
    figures = {}
    started = clock.monotonic()

    # ring at this corner, then the analog operating points at the reset code and the preset code
    preset = ring_preset(runner, vdd)
    code = int(round(min(max(preset["code"], 0.0), 15.0)))
    figures.update({"preset_band": preset["band"], "preset_code": preset["code"],
                    "preset_kv_ghz_per_v": preset["kv_ghz_per_v"],
                    "preset_code_step_mhz": preset["code_step_hz"] / 1e6,
                    "sweep_settings": preset["settings"], "sweep_creep_mhz_per_ns": preset["creep_mhz_per_ns"]})
    start_nodes = analog_op(runner, vdd, preset["band"], RESET_CODE, "op_start")
    preset_nodes = analog_op(runner, vdd, preset["band"], code, "op_preset")

    # rate runs at the codes around the sweep's code
    # The sweep's line misses the loop deck's own rate by a few MHz, so the
    # transistor run takes its code from these runs alone
    nodes = {RESET_CODE: start_nodes, code: preset_nodes}

    def nodes_at(level):
        if level not in nodes:
            nodes[level] = analog_op(runner, vdd, preset["band"], level, f"op_code{level}")
        return nodes[level]

    pulse_preset = dict(preset)
    rates = open_rates(runner, vdd, preset, nodes_at)
    preset = corrected_preset(pulse_preset, rates)
    figures.update(rate_run_figures(rates))

    # open run for the start phase, beside the first pulse deck
    # Both runs start from the operating point at the lock code, although the
    # first cycle runs at the reset code. The filtered lines settle over
    # microseconds, and from the reset code's levels they held vctl 2.5 mV (about
    # 23 MHz) below the rate runs' level at ff for the whole run.
    lock_nodes = nodes_at(preset["start_code"])
    plan = pulse_plan()
    open_job = runner.submit_deck("open", TRANSISTOR_DECK, open_include(vdd, preset, lock_nodes))
    pulse_decks = pulse_run_decks(vdd, pulse_preset, preset_nodes, plan)
    pulse_jobs = runner.submit({"ring_pulses": pulse_decks["ring_pulses"]})

    # the transistor run is the longest, so it is queued ahead of the twin deck
    open_job.result()
    open_run = open_figures(runner, vdd)
    figures.update(open_run_figures(open_run))
    transistor = transistor_plan(open_run)

    def again(step):
        """Rate runs, open run and plan made again at step, from the sweep's preset as the first time."""
        # inside the transistor run's pool job, so the decks run in its thread
        redone_rates = open_rates(runner.inline(), vdd, pulse_preset, nodes_at, step)
        redone = corrected_preset(pulse_preset, redone_rates)
        redone_nodes = nodes_at(redone["start_code"])
        runner.deck("open", TRANSISTOR_DECK, open_include(vdd, redone, redone_nodes, step))
        redone_open = open_figures(runner, vdd)
        plan = transistor_plan(redone_open)
        return {"preset": redone, "rates": redone_rates, "open": redone_open, "plan": plan,
                "include": transistor_include(vdd, redone, redone_nodes, plan["edges"], plan["hold"], plan["stop"],
                                              step=step)}

    transistor_job = runner.pool.submit(run_transistor, runner, vdd, lambda step: transistor_include(
        vdd, preset, lock_nodes, transistor["edges"], transistor["hold"], transistor["stop"], step=step), again)
    pulse_jobs.update(runner.submit({"ring_twin": pulse_decks["ring_twin"]}))

    for job in pulse_jobs.values():
        job.result()
    response = ring_response(runner, plan)
    fit = fit_oscillator(response)
    # The loop's pulses are tens of ps long, so the model and the step checks take
    # the kicks that short pulses give, not the settled rate of the long steps
    kicks = response["pulse_kicks"]
    figures.update({
        "kick_up_mhz": kicks["up"] / 1e6, "kick_down_mhz": kicks["down"] / 1e6,
        "kick_ratio": abs(kicks["up"] / kicks["down"]),
        "step_kick_up_mhz": response["up"]["kick"] / 1e6, "step_kick_down_mhz": response["down"]["kick"] / 1e6,
        "ring_f0_ghz": fit["f0"] / 1e9, "ring_v0": fit["v0"],
        "control_pole_up_ps": fit["delays"][0] * 1e12, "control_pole_down_ps": fit["delays"][1] * 1e12,
        "fit_kv_ghz_per_v": fit["k_lin"] / 1e9,
    })

    # the settling run, for as long as the model takes to settle here, then the fitted pulse check
    # The run starts from the operating point at the pulse decks' code, whose
    # filtered lines set the fitted oscillator's f0 and v0, so the preset meets
    # the code where the run locks. From the reset code's lines it locked up to
    # a third of a code from its preset (failure note on the settling run's preset).
    fitted_code = code + (TARGET_GHZ * 1e9 - fit["f0"]) / preset["code_step_hz"]
    settling_fit = model_fit(preset, fitted_code, kicks)
    cycles, model_settled = settling_cycles(settling_fit, fitted_code)
    settling = settling_plan(fit, start_nodes["vctl"], cycles)
    figures["settling_preset_code"] = fitted_code
    figures["settling_cycles"] = cycles
    figures["settling_model_settle_cycle"] = -1 if model_settled is None else model_settled
    settling_job = runner.submit_deck("settling", SETTLING_DECK, settling_include(
        vdd, fitted_code, preset_nodes, fit, settling["edges"], settling["hold"], settling["stop"]))
    fitted_jobs = runner.submit(pulse_run_decks(vdd, pulse_preset, preset_nodes, plan, fit))
    for job in fitted_jobs.values():
        job.result()

    # fitted oscillator against the transistor ring
    moved_fit = fitted_moved(runner, plan, fit)
    ratios = []
    for direction in ("up", "down"):
        for width, actual, fitted in zip(PULSES, response["moved"][direction], moved_fit[direction]):
            ratios.append(fitted / actual)
            figures[f"pulse_{direction}_{width * 1e12:.0f}ps_moved_ps"] = actual * 1e12
            figures[f"pulse_{direction}_{width * 1e12:.0f}ps_ratio"] = ratios[-1]
    fitted_ok = all(abs(ratio - 1) <= PULSE_TOLERANCE for ratio in ratios)
    figures["fitted_ok"] = int(fitted_ok)

    # A loop that loses lock can leave edges unpaired, which ends its judgement with
    # locked = 0 rather than a failed bench
    settling_job.result()
    wave = read(runner, "settling", SETTLING_SAVED, "loop.txt")
    try:
        result, phase = judge_settling(wave, settling, vdd)
        figures.update(result)
        settled = settle_cycle(phase[1], SETTLE_FRACTION * PERIOD)
        figures["settling_settle_cycle"] = -1 if settled is None else settled
        figures["settling_overshoot_ps"] = float(np.max(-np.sign(phase[1][0]) * phase[1])) * 1e12
        figures["settling_model_error_pct"] = settling_model_error(settling_fit, fitted_code, phase[1])
        lock_code = settling_lock_code(wave, loop_edges(wave, settling, vdd, "v(fb_clk)")[0], vdd)
        figures["settling_lock_code"] = lock_code
        figures["settling_preset_error_codes"] = fitted_code - lock_code
        write_trace(workdir, "", wave, phase, "v(vctl)")
    except measure.MeasureError as error:
        print(f"settling run not judged: {error}", file=sys.stderr)
        figures["settling_locked"] = 0

    figures["transistor_step_ps"], redone = transistor_job.result()
    if redone is not None:
        # the transistor run is judged against the rate runs and open run at its own step
        for key in [*rate_run_figures(rates), *open_run_figures(open_run)]:
            figures[f"{key}_at_{transistor_step(vdd)}"] = figures[key]
        preset, transistor = redone["preset"], redone["plan"]
        figures.update(rate_run_figures(redone["rates"]))
        figures.update(open_run_figures(redone["open"]))
    wave = read(runner, "transistor", TRANSISTOR_SAVED, "loop.txt")
    try:
        result, phase = judge_transistor(wave, transistor, vdd, kicks, TARGET_GHZ * 1e9, preset, fit["tau"])
        figures.update(result)
        write_trace(workdir, "transistor_", wave, phase, "v(xcore.vctl)")
    except measure.MeasureError as error:
        print(f"transistor run not judged: {error}", file=sys.stderr)
        figures.update(transistor_count_ok=0, transistor_in_band=0, transistor_steps_ok=0, transistor_drift_ok=0)

    figures["locked"] = int(bool(figures["settling_locked"] and fitted_ok and figures["transistor_count_ok"]
                                 and figures["transistor_in_band"] and figures["transistor_steps_ok"]
                                 and figures["transistor_drift_ok"] and figures["open_rates_settled"]))
    figures.update(runner.figures())
    figures["wall_s_bench"] = clock.monotonic() - started
    runner.pool.shutdown()
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")


# ----------------------------------------------------------------------------
# Transistor run judged again on a saved bench folder
# ----------------------------------------------------------------------------

def printed_figures(path):
    """Figures that a bench run printed as name = number, from its log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise measure.MeasureError(f"{path} holds no printed figures")
    return figures


def rejudge(folder):
    """The transistor run's figures from a saved folder of this bench: its waves and the figures it printed.

    Nothing is simulated. The preset and the rate runs come from the printed
    figures, and the kicks, the control pole and the run's plan from the saved waves.
    """
    folder = Path(folder)
    printed = printed_figures(folder / "command.log")
    found = re.search(r"^\.param vdd=([0-9.]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if found is None:
        raise measure.MeasureError(f"{folder / 'header.spice'} sets no supply")
    vdd = float(found.group(1))
    lower, step = int(printed["open_low_code"]), printed["open_code_step_mhz"] * 1e6
    preset = {"band": int(printed["preset_band"]), "code": printed["preset_code_corrected"],
              "code_step_hz": printed["preset_code_step_mhz"] * 1e6, "kv_ghz_per_v": printed["preset_kv_ghz_per_v"],
              "open_step_hz": step}
    preset.update(start_point(preset["code"], lower, printed["open_low_ghz"] * 1e9, step))
    runner = Runner(None, None, folder)
    response = ring_response(runner, pulse_plan())
    plan = transistor_plan(open_figures(runner, vdd))
    wave = read(runner, "transistor", TRANSISTOR_SAVED, "loop.txt")
    figures, _ = judge_transistor(wave, plan, vdd, response["pulse_kicks"], TARGET_GHZ * 1e9, preset,
                                  fit_oscillator(response)["tau"])
    runner.pool.shutdown()
    return figures


if __name__ == "__main__":
    if sys.argv[1:2] == ["--rejudge"]:
        for path in sys.argv[2:]:
            for key, value in rejudge(path).items():
                print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    else:
        main()
