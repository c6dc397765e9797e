#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector.py: detector mismatch, BBPD threshold and net pulse
# ----------------------------------------------------------------------------

import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import measure, mismatch, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Every device of the reference buffer, PFD, BBPD, proportional path and the
# divider's output buffer draws its own delvtrand from a normal of
# SIGMA_VT / sqrt(nfin). The reference source's driver, the divider's stages,
# the bias lines and the vctl load carry none.
SEEDS = mismatch.seeds()
SIGMA_VT = mismatch.SIGMA_VT          # 25 mV over sqrt(nfin)

# The phase offset is fb against ref where the loop's edges start: the rising
# crossing of vdd/2 at q4 (the divider's last stage, into its output buffer)
# minus that at ref_in (the reference buffer's input). Positive means fb late.
CHECK_PS = 20.0                        # bb must be 1 at +20 ps and 0 at -20 ps
RESOLUTION_PS = 0.1                    # widest final bracket of a threshold
FIRST_STEP_PS = 0.8                    # first step away from the nominal threshold

PERIOD = 1 / 375e6
EDGE = 20e-12
RAMP = 40e-12                          # supply ramp of a decision run
SOURCE_EDGE = 500e-12                  # falling edge of the reference source
DECISION_STOP = 800e-12                # bb settles 170 ps after ref_clk at ss near the threshold
WINDOW_START = 450e-12                 # charge window opens before the first edges

# q4 comes from the divider's own stages, clocked at 16 times the reference.
# Their reset is released after the supply ramp, and the clock's first rising
# edge leads the reference source's edge by DIVIDER_LEAD, about the time the
# edge takes to ripple to q4. Nine rising edges bring q4 high and low again.
DIVIDER_CLOCK = PERIOD / 16
DIVIDER_LEAD = 150e-12
RELEASE = 60e-12                       # divider reset source rises
PRECHARGE = 40e-12                     # released stages settle before the first clock edge
DIVIDER_EDGES = 9

# Decision runs take the BBPD skew deck's settling numerics, with which that
# deck decided every edge near the threshold at tt, ss and ff. The charge runs
# add trapezoidal integration and trtol 1. Gear at 5 ps read the net charge
# 1.5 ps of Ip low at tt against a run at 0.25 ps, and this setting stays
# within 0.2 ps of runs at 0.25 ps (tt) and 0.5 ps (ss, ff).
DECISION = (".option klu method=gear chgtol=1e-16", "5p")
CHARGE = (".option klu method=trap chgtol=1e-16 trtol=1 rshunt=1e10 abstol=1e-10", "5p")

# A run that still stops with "timestep too small" is run again once at the
# transistor deck's numerics (default charge tolerance, 2 ps, or 1 ps above
# the nominal supply), which decided every edge of the skew deck at each
# corner. At ff the first search of the bench stopped 46 ps after ref_clk on
# an edge 0.04 ps from the threshold. The charge run falls back to gear at 1 ps,
# which read the net charge within 0.11 ps of the 0.25 ps run at tt.
NOMINAL_VDD = 0.7
DECISION_FALLBACK = ".option klu method=gear"
CHARGE_FALLBACK = (".option klu method=gear rshunt=1e10 abstol=1e-10", "1p")

# A seed whose charge run finds no operating point from the nominal one
# (seed 113 at ss, 126 at tt, 24 at ss), or finds one with a PFD output set,
# starts from the last point of its settle run instead: the supplies ramp,
# one aligned edge pair clears a PFD flip-flop that the ramp left set, and
# half a reference cycle passes.
SETTLE = ".option klu method=gear chgtol=1e-16 rshunt=1e10 abstol=1e-10"
SETTLE_STEP = 5e-12
SETTLE_STOP = SOURCE_EDGE + PERIOD

# The loop runs the proportional path at its highest gain (1.5 times Ip), and
# the net pulse is its charge over the gain-1 current, the unit of the spur
# budget. The DAC sits at mid-code, where the loop locks.
LOOP_GAIN = ("tie_high", "tie_high")
DAC_CODE = 8

KIT_INVERTER = "INVx1_ASAP7_75t_R"
SOURCE_OHMS = "1k"
DECISION_SAVED = ["v(ref_in)", "v(q4)", "v(ref_clk)", "v(fb_clk)", "v(bb)",
                  "v(xedges.xbbpd.outn)", "v(xedges.xbbpd.outp)"]
CHARGE_SAVED = ["v(ref_in)", "v(q4)", "v(ref_clk)", "v(fb_clk)", "i(vprop)"]


# ----------------------------------------------------------------------------
# Blocks under test
# ----------------------------------------------------------------------------

# The divider's output stage is div16's own, so that it carries mismatch while
# its TSPC stages drive q4 from the deck's top level without it.
WRAPPERS = """
.subckt detector_edges ref_in q4 ref_clk fb_clk bb up upb dn dnb vdd vss
xrefbuf ref_in ref_clk vdd vss refbuf
xfbbuf  q4 fb_clk vdd vss div16_fb
xpfd    ref_clk fb_clk up upb dn dnb vdd vss pfd
xbbpd   ref_clk fb_clk bb vdd vss bbpd
.ends detector_edges

.subckt detector_front ref_in q4 ref_clk fb_clk bb vctl en gain0 gain1 pbias nbias vdd vss
xedges  ref_in q4 ref_clk fb_clk bb up upb dn dnb vdd vss detector_edges
xprop   up upb dn dnb en gain0 gain1 pbias nbias vctl vdd vss prop
.ends detector_front
"""


def drawn(netlist_text, seed):
    """Definitions and the copies of detector_front and detector_edges for one seed (None: nominal)."""
    if seed is None:
        return WRAPPERS, "detector_front", "detector_edges", []
    definitions, front, draws = mismatch.mismatched(netlist_text + WRAPPERS, "detector_front", seed, SIGMA_VT)
    return WRAPPERS + definitions, front, child(definitions, front, "xedges"), draws


def child(definitions, parent, instance):
    """Subcircuit that INSTANCE of PARENT uses in DEFINITIONS."""
    subckts = mismatch.parse(definitions)
    if parent.lower() not in subckts:
        raise measure.MeasureError(f"{parent} is not defined")
    for line in subckts[parent.lower()][1]:
        tokens = line.split()
        if tokens and tokens[0].lower() == instance.lower():
            return tokens[-1]
    raise measure.MeasureError(f"{parent} has no instance {instance}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def source(time, vdd):
    """Source that falls at TIME, so the kit inverter after it gives a rising edge."""
    return f"pwl(0 {vdd:g} {time * 1e12:.4f}p {vdd:g} {(time + EDGE) * 1e12:.4f}p 0)"


def clock_source(first, cycles, vdd, period=PERIOD):
    """Source of CYCLES periods whose first falling edge is at FIRST."""
    points = [(0.0, vdd)]
    for cycle in range(cycles):
        start = first + cycle * period
        points += [(start, vdd), (start + EDGE, 0.0), (start + period / 2, 0.0),
                   (start + period / 2 + EDGE, vdd)]
    return "pwl(" + " ".join(f"{time * 1e12:.4f}p {level:g}" for time, level in points) + ")"


def divider_clock(offset_source, vdd, edges=DIVIDER_EDGES):
    """Divider clock source whose first falling edge sends q4 high OFFSET_SOURCE after the reference's."""
    first = SOURCE_EDGE - DIVIDER_LEAD + offset_source
    if first < RELEASE + EDGE + PRECHARGE:
        raise measure.MeasureError(f"divider clock edge at {first * 1e12:.1f} ps comes before its reset "
                                   f"is released and its stages precharged")
    return clock_source(first, edges, vdd, DIVIDER_CLOCK)


def divider_reset(vdd, again=None):
    """Reset source: low (reset) at the start, high from RELEASE, low again from AGAIN."""
    points = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, vdd)]
    if again is not None:
        points += [(again, vdd), (again + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time * 1e12:.4f}p {level:g}" for time, level in points) + ")"


def drivers(ref, clock, reset):
    """Reference source, the divider's stages on q4 and the logic's loads on ref_clk, fb_clk and bb."""
    return [
        "* ---------------------------------------------------------------- drivers",
        f"vref ref_src 0 {ref}",
        f"rref ref_src ref_drive {SOURCE_OHMS}",
        f"xi_ref 0 vdd_b ref_drive ref_in {KIT_INVERTER}",
        f"vck  ck_src 0 {clock}",
        f"rck  ck_src ck_drive {SOURCE_OHMS}",
        f"xi_ck  0 vdd_b ck_drive ck {KIT_INVERTER}",
        f"vrst rst_src 0 {reset}",
        f"rrst rst_src rst_drive {SOURCE_OHMS}",
        f"xi_rst 0 vdd_b rst_drive rst {KIT_INVERTER}",
        "",
        "* ---------------------------------------------------------------- divider",
        "* div16 without its fb stage",
        "xdivider ck rst q4 div2 vdd 0 div16_stages",
        "",
        "* ---------------------------------------------------------------- logic loads",
        f"xload_ref 0 vdd_b ref_clk ref_logic {KIT_INVERTER}",
        f"xload_fb  0 vdd_b fb_clk  fb_logic  {KIT_INVERTER}",
        f"xload_bb  0 vdd_b bb      bb_logic  {KIT_INVERTER}",
    ]


def transistor_step(vdd):
    return "1p" if vdd > NOMINAL_VDD + 5e-4 else "2p"


def decision_deck(definitions, edges, vdd, offset_source, numerics=DECISION):
    """One ref edge and one fb edge OFFSET_SOURCE later at the sources, after a supply ramp.

    The ramp starts every run from the same state, so no decision depends on
    the ones before it.
    """
    ramp = f"pwl(0 0 {RAMP * 1e12:.0f}p {vdd:g})"
    return "\n".join([
        definitions,
        "* ---------------------------------------------------------------- supplies",
        f"vsup   vdd   0 {ramp}",
        f"vbench vdd_b 0 {ramp}",
        "",
        *drivers(source(SOURCE_EDGE, vdd), divider_clock(offset_source, vdd, 1), divider_reset(vdd)),
        "",
        "* ---------------------------------------------------------------- detectors",
        "* The PFD's outputs are left open, since only its clock pins load the edges",
        f"xedges ref_in q4 ref_clk fb_clk bb up upb dn dnb vdd 0 {edges}",
        "",
        numerics[0],
        ".control",
        "set num_threads=1",
        f"tran {numerics[1]} {DECISION_STOP * 1e12:.0f}p 0 {numerics[1]}",
        f"wrdata decision.txt {' '.join(DECISION_SAVED)}",
        "echo run_done = 1",
        ".endc",
    ])


def bias_lines():
    """Ideal references at 1 uA a fin, scaled by 1/rfac as the bias block's outputs are."""
    return [
        "* ---------------------------------------------------------------- bias lines",
        "ipb pbias 0 {100u/rfac}",
        "Npb pbias pbias vdd vdd pmos_lvt l=60n nfin=100",
        "inb vdd nbias {100u/rfac}",
        "Nnb nbias nbias 0 0 nmos_lvt l=60n nfin=100",
        "ipd pbias_dac 0 {100u/rfac}",
        "Npd pbias_dac pbias_dac vdd vdd pmos_lvt l=60n nfin=100",
    ]


def vctl_load():
    """The DAC at its code and its resistor, as in the core, and the ring's tuning input."""
    code = [("tie_high" if DAC_CODE >> bit & 1 else "tie_low") for bit in range(4)]
    return [
        "* ---------------------------------------------------------------- vctl load",
        f"xdac  {' '.join(code)} pbias_dac vctl vmid vdd 0 dac",
        "cring vctl 0 {20f*cfac}",
    ]


def supply_lines(vdd, ramp=False):
    level = f"pwl(0 0 {RAMP * 1e12:.0f}p {vdd:g})" if ramp else f"{vdd:g}"
    return [
        "* ---------------------------------------------------------------- supplies",
        f"vsup   vdd   0 {level}",
        f"vbench vdd_b 0 {level}",
        "xtie_high 0 vdd_b tie_high TIEHIx1_ASAP7_75t_R",
        "xtie_low  0 vdd_b tie_low  TIELOx1_ASAP7_75t_R",
    ]


def charge_circuit(definitions, front, vdd, ref, clock, reset, ramp=False):
    return [
        definitions,
        *supply_lines(vdd, ramp),
        "",
        *drivers(ref, clock, reset),
        "",
        *bias_lines(),
        *vctl_load(),
        "",
        "* ---------------------------------------------------------------- detectors and path",
        f"xfront ref_in q4 ref_clk fb_clk bb prop_out tie_high {' '.join(LOOP_GAIN)} pbias nbias vdd 0 {front}",
        "vprop prop_out vctl 0",
        "",
    ]


def charge_deck(definitions, front, vdd, offset_source, start=None, numerics=CHARGE):
    """One reference cycle from the operating point, the fb edge OFFSET_SOURCE after ref's.

    START ({node: volts}) places .nodeset lines. Without it the run writes its
    own operating point to operating.txt.
    """
    stop = WINDOW_START + PERIOD
    return "\n".join([
        *charge_circuit(definitions, front, vdd, clock_source(SOURCE_EDGE, 1, vdd),
                        divider_clock(offset_source, vdd), divider_reset(vdd)),
        *nodeset(start),
        numerics[0],
        ".control",
        "set num_threads=1",
        *(["op", "print all > operating.txt"] if start is None else []),
        f"tran {numerics[1]} {stop * 1e12:.1f}p 0 {numerics[1]}",
        "let vctl_idle = v(vctl)[0]",
        "let up_idle = v(xfront.up)[0]",
        "let dn_idle = v(xfront.dn)[0]",
        "print vctl_idle up_idle dn_idle",
        f"wrdata charge.txt {' '.join(CHARGE_SAVED)}",
        "echo run_done = 1",
        ".endc",
    ])


def settle_deck(definitions, front, vdd, raw):
    """The charge circuit from a supply ramp and one aligned edge pair, its last point written to RAW.

    The divider is reset again half a cycle later, so that it ends as the
    charge deck's operating point starts.
    """
    step = SETTLE_STEP * 1e12
    stop = SETTLE_STOP * 1e12
    return "\n".join([
        *charge_circuit(definitions, front, vdd, clock_source(SOURCE_EDGE, 1, vdd), divider_clock(0.0, vdd, 1),
                        divider_reset(vdd, SOURCE_EDGE + PERIOD / 2), ramp=True),
        SETTLE,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        # The largest step is given, since with a start time it falls to a fiftieth of the saved span
        f"tran {step:g}p {stop:.1f}p {stop - 2 * step:.1f}p {step:g}p",
        f"write {raw}",
        "echo settle_done = 1",
        ".endc",
    ])


def nodeset(start, per_line=16):
    if not start:
        return []
    names = sorted(start)
    return [".nodeset " + " ".join(f"v({name})={start[name]:.6g}" for name in names[index:index + per_line])
            for index in range(0, len(names), per_line)]


def operating_point(text):
    """Node voltages from ngspice's 'print all' after an op, branch currents left out."""
    nodes = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name or "#" in name or "(" in name:
            continue
        try:
            nodes[name] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"unreadable operating point line {line!r}") from error
    if not nodes:
        raise measure.MeasureError("the operating point holds no node")
    return nodes


def current_deck(vdd, level):
    """Gain-1 up and down currents of a held, nominal path into vctl held at LEVEL."""
    return "\n".join([
        *supply_lines(vdd),
        "",
        *bias_lines(),
        "",
        "* ---------------------------------------------------------------- held paths",
        "xup tie_high tie_low tie_low tie_high tie_high tie_high tie_low pbias nbias hup vdd 0 prop",
        "xdn tie_low tie_high tie_high tie_low tie_high tie_high tie_low pbias nbias hdn vdd 0 prop",
        f"vheld held 0 {level:.6f}",
        "vmup  hup held 0",
        "vmdn  hdn held 0",
        "",
        ".option klu rshunt=1e10 abstol=1e-10",
        ".control",
        "set num_threads=1",
        "op",
        "let ip_up = i(vmup)",
        "let ip_down = -i(vmdn)",
        "print ip_up ip_down",
        "echo run_done = 1",
        ".endc",
    ])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def level(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise measure.MeasureError(f"{name} = {value} is not finite")
    return number


def decision(outn, outp, bb, vdd):
    """bb as 1 or 0 from the levels at the end of a run; a run that has not decided fails.

    The StrongARM pulls exactly one output low while its clock is high, and the
    SR latch turns a low outp into bb = 1.
    """
    outn, outp, bb, vdd = (level(value, name) for value, name in ((outn, "outn"), (outp, "outp"), (bb, "bb"),
                                                                   (vdd, "vdd")))
    low, high = 0.2 * vdd, 0.8 * vdd
    if outp < low and outn > high and bb > high:
        return 1
    if outn < low and outp > high and bb < low:
        return 0
    raise measure.MeasureError(f"undecided: outn {outn:.3f} V, outp {outp:.3f} V, bb {bb:.3f} V")


def edge_times(time, waves, names, vdd):
    """Last rising crossing of vdd/2 of each named wave."""
    return {name: float(measure.crossings(time, waves[name], vdd / 2, "rise")[-1]) for name in names}


def find_threshold(decide, start, step, low, high, resolution):
    """Bracket (below, above), at most RESOLUTION wide, where decide goes from 0 to 1.

    low must decide 0 and high 1. The search steps away from START, doubling
    the step until the decision changes, then bisects.
    """
    if not low < high:
        raise measure.MeasureError(f"empty range {low} to {high}")
    if not (resolution > 0 and step > 0):
        raise measure.MeasureError("step and resolution must be positive")
    below, above = low, high
    start = min(max(start, low + resolution / 2), high - resolution / 2)
    late = decide(start)
    if late:
        above = start
    else:
        below = start

    distance = step
    while above - below > resolution:
        probe = start - distance if late else start + distance
        if not below < probe < above:
            break
        if decide(probe):
            above = probe
            if not late:
                break
        else:
            below = probe
            if late:
                break
        distance *= 2

    while above - below > resolution:
        middle = (below + above) / 2
        if decide(middle):
            above = middle
        else:
            below = middle
    return below, above


def net_charge(time, current, start, period):
    """Charge of CURRENT over one period from START, trapezoidal, ends interpolated."""
    try:
        time = np.asarray(time, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError("time or current is not numeric") from error
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("time and current must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("time or current holds a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time is not strictly increasing")
    start, period = level(start, "start"), level(period, "period")
    if period <= 0:
        raise measure.MeasureError(f"period {period} must be positive")
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def pulse_ps(charge, current):
    """Charge expressed as ps of a pulse of CURRENT."""
    current = level(current, "current")
    if current <= 0:
        raise measure.MeasureError(f"current {current} must be positive")
    return level(charge, "charge") / current * 1e12


def worst_case(values):
    """Worse of the largest |value| and |mean| + 3 sigma (sample sigma), with mean and sigma."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError("values are not numeric") from error
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise measure.MeasureError("values must be two or more finite numbers")
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    largest = float(np.max(np.abs(array)))
    return max(largest, abs(mean) + 3 * sigma), mean, sigma


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """Runs one ngspice process at a time, each in its own folder."""

    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, Path(workdir), vdd
        self.netlist_text = Path(netlist).read_text()
        self.count = 0
        self.start = None
        self.fallbacks = []
        self.settled = []

    def run(self, label, body, expect=("run_done",), fallback=None):
        """One deck; on a collapse of the step, FALLBACK once in its place."""
        self.count += 1
        name = f"{label}_{self.count:04d}"
        folder = self.workdir / name
        try:
            figures, _ = spice.run(name, body, folder, self.header, self.netlist, expect=expect)
        except spice.SpiceError as error:
            if fallback is None or "imestep too small" not in str(error):
                raise
            self.fallbacks.append(name)
            print(f"{name}: step collapsed, run again at the transistor deck's numerics", file=sys.stderr)
            folder = self.workdir / f"{name}_fallback"
            figures, _ = spice.run(f"{name}_fallback", fallback, folder, self.header, self.netlist, expect=expect)
        return figures, folder

    def decide(self, label, definitions, edges, offset_source):
        """bb and the edge times of one decision run."""
        fallback = (DECISION_FALLBACK, transistor_step(self.vdd))
        _, folder = self.run(label, decision_deck(definitions, edges, self.vdd, offset_source),
                             fallback=decision_deck(definitions, edges, self.vdd, offset_source, fallback))
        wave = measure.read_wrdata(folder / "decision.txt", DECISION_SAVED)
        times = edge_times(wave["time"], wave, DECISION_SAVED[:4], self.vdd)
        bit = decision(wave["v(xedges.xbbpd.outn)"][-1], wave["v(xedges.xbbpd.outp)"][-1],
                       wave["v(bb)"][-1], self.vdd)
        return bit, times

    def settle(self, label, definitions, front):
        """Node voltages at the end of one seed's settle run."""
        self.count += 1
        name = f"{label}_{self.count:04d}_settle"
        folder = self.workdir / name
        spice.run(name, settle_deck(definitions, front, self.vdd, "settle.raw"), folder, self.header, self.netlist,
                  expect=("settle_done",))
        self.settled.append(label)
        return measure.read_raw_last(folder / "settle.raw")

    def charge(self, label, definitions, front, offset_source):
        """Net charge into vctl over one reference cycle, the idle vctl and the edge times.

        The first run, the nominal one, keeps its operating point, and every later
        run starts its own from there, because the PFD's flip-flops left a seed's
        operating point unsolved at tt without it. A seed that still finds none,
        or whose operating point leaves a PFD output set, runs again once from
        its own settle run.
        """
        def attempt(start):
            return self.run(label, charge_deck(definitions, front, self.vdd, offset_source, start),
                            expect=("run_done", "vctl_idle", "up_idle", "dn_idle"),
                            fallback=charge_deck(definitions, front, self.vdd, offset_source, start, CHARGE_FALLBACK))

        try:
            figures, folder = attempt(self.start)
        except spice.SpiceError as error:
            if self.start is None or "operating point" not in str(error):
                raise
            print(f"{label}: no operating point from the nominal one, starting from a settle run", file=sys.stderr)
            figures, folder = attempt(self.settle(label, definitions, front))
        else:
            # A flip-flop holds either state at DC, and a seed's operating point
            # can leave a PFD output set (seed 9 at ss), which the settle run's
            # edge pair clears
            if self.start is not None and self.idle_high(figures):
                print(f"{label}: the operating point starts with a PFD output set, starting from a settle run",
                      file=sys.stderr)
                figures, folder = attempt(self.settle(label, definitions, front))

        # A PFD output held high at the start would add its whole wait to the cycle's charge
        if self.idle_high(figures):
            raise measure.MeasureError(f"{label}: the operating point starts with up at {figures['up_idle']:.3f} V "
                                       f"and dn at {figures['dn_idle']:.3f} V")
        if self.start is None:
            self.start = operating_point((folder / "operating.txt").read_text())
        wave = measure.read_wrdata(folder / "charge.txt", CHARGE_SAVED)
        charge = net_charge(wave["time"], wave["i(vprop)"], WINDOW_START, PERIOD)
        return charge, figures["vctl_idle"], edge_times(wave["time"], wave, CHARGE_SAVED[:4], self.vdd)

    def idle_high(self, figures):
        return max(figures["up_idle"], figures["dn_idle"]) > 0.1 * self.vdd

    def gain_one_current(self, level):
        figures, _ = self.run("current", current_deck(self.vdd, level), expect=("run_done", "ip_up", "ip_down"))
        if figures["ip_up"] <= 0 or figures["ip_down"] <= 0:
            raise measure.MeasureError(f"held currents of the wrong sign: {figures}")
        return (figures["ip_up"] + figures["ip_down"]) / 2


def offsets(times):
    """Offset at the edges' sources and at the detector pins, and both paths' delays, in ps."""
    return {
        "offset": 1e12 * (times["v(q4)"] - times["v(ref_in)"]),
        "pins": 1e12 * (times["v(fb_clk)"] - times["v(ref_clk)"]),
        "ref_path": 1e12 * (times["v(ref_clk)"] - times["v(ref_in)"]),
        "fb_path": 1e12 * (times["v(fb_clk)"] - times["v(q4)"]),
    }


def seed_run(bench, label, seed, start_ps, skew_ps):
    """Sign checks, threshold and net charge of one seed (None: nominal).

    skew_ps is the offset at q4 and ref_in that the drivers add to the offset
    between their sources.
    """
    definitions, front, edges, draws = drawn(bench.netlist_text, seed)
    runs = []

    def decide(offset_ps):
        bit, times = bench.decide(label, definitions, edges, (offset_ps - skew_ps) * 1e-12)
        runs.append({"asked": offset_ps, "bit": bit, **offsets(times)})
        return bit

    late = decide(CHECK_PS)
    early = decide(-CHECK_PS)
    result = {"seed": seed, "devices": len(draws), "late": late, "early": early,
              "late_offset": runs[0]["offset"], "early_offset": runs[1]["offset"]}
    if late != 1 or early != 0:
        return {**result, "runs": len(runs)}

    below, above = find_threshold(decide, start_ps, FIRST_STEP_PS, -CHECK_PS, CHECK_PS, RESOLUTION_PS)
    asked = (below + above) / 2

    # The drivers carry no mismatch, so a run's offset differs from the one
    # asked only by the edges' timing noise, which the median over the search removes
    search = runs[2:]

    def median(key):
        return float(np.median([run[key] - run["asked"] for run in search]))

    result.update(threshold=asked + median("offset"), pins=asked + median("pins"), bracket=above - below,
                  runs=len(runs), ref_path=float(np.median([run["ref_path"] for run in search])),
                  fb_path=float(np.median([run["fb_path"] for run in search])))

    charge, vctl, times = bench.charge(label, definitions, front, (asked - skew_ps) * 1e-12)
    result.update(charge=charge, vctl=vctl, charge_offset=offsets(times)["offset"])
    return result


def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(header, netlist, workdir, vdd)

    # Driver skew from one nominal run with the sources aligned
    _, times = bench.decide("skew", WRAPPERS, "detector_edges", 0.0)
    skew_ps = offsets(times)["offset"]

    nominal = seed_run(bench, "nominal", None, 0.0, skew_ps)
    if "threshold" not in nominal:
        raise measure.MeasureError(f"nominal detector fails its sign check: {nominal}")
    current = bench.gain_one_current(nominal["vctl"])

    results = [seed_run(bench, f"seed{seed:02d}", seed, nominal["threshold"], skew_ps) for seed in SEEDS]
    report(nominal, results, current)
    print(f"fallback_runs = {len(bench.fallbacks)}")
    print(f"settled_seeds = {len(bench.settled)}")
    print(f"runs = {bench.count}")
    print(f"cpu_s = {children_cpu():.1f}")


def report(nominal, results, current):
    """Per-seed log lines, then the figures."""
    print(f"Seeds {mismatch.describe(SEEDS)}, delvtrand sigma {SIGMA_VT * 1e3:g} mV/sqrt(nfin); "
          f"offset of fb against ref at q4 and ref_in, ps; net pulse in ps of the gain-1 current "
          f"({current * 1e6:.1f} uA); {results[0]['devices']} devices draw at each seed")
    print("seed   bb+20 bb-20  offset   pins  ref_path fb_path  net_pulse  vctl_V  runs")
    for item in [nominal] + results:
        name = "nom" if item["seed"] is None else f"{item['seed']:3d}"
        if "threshold" not in item:
            print(f"{name:>4}   {item['late']:5d} {item['early']:5d}  sign check failed at "
                  f"{item['late_offset']:+.2f} and {item['early_offset']:+.2f} ps")
            continue
        print(f"{name:>4}   {item['late']:5d} {item['early']:5d}  {item['threshold']:+6.2f} {item['pins']:+6.2f}"
              f"  {item['ref_path']:7.2f} {item['fb_path']:7.2f}  {pulse_ps(item['charge'], current):+8.2f}"
              f"  {item['vctl']:.4f}  {item['runs']:4d}")

    sign_ok = all(item["late"] == 1 and item["early"] == 0 for item in [nominal] + results)
    print(f"sign_ok = {int(sign_ok)}")
    print(f"ip_gain1_ua = {current * 1e6:.3f}")
    print(f"nominal_offset_ps = {nominal['threshold']:.3f}")
    print(f"nominal_pins_ps = {nominal['pins']:.3f}")
    print(f"nominal_net_pulse_ps = {pulse_ps(nominal['charge'], current):.3f}")
    decided = [item for item in results if "threshold" in item]
    if len(decided) != len(results):
        print(f"{len(results) - len(decided)} seeds failed the sign check, so no threshold statistics")
        return
    phase, mean, sigma = worst_case([item["threshold"] for item in decided])
    pulse, pulse_mean, pulse_sigma = worst_case([pulse_ps(item["charge"], current) for item in decided])
    print(f"offset_mean_ps = {mean:.3f}")
    print(f"offset_sigma_ps = {sigma:.3f}")
    print(f"offset_worst_ps = {max((item['threshold'] for item in decided), key=abs):.3f}")
    print(f"net_pulse_mean_ps = {pulse_mean:.3f}")
    print(f"net_pulse_sigma_ps = {pulse_sigma:.3f}")
    print(f"net_pulse_worst_ps = {max((pulse_ps(item['charge'], current) for item in decided), key=abs):.3f}")
    print(f"bracket_ps = {max(item['bracket'] for item in decided):.4f}")
    print(f"static_phase_error_ps = {phase:.3f}")
    print(f"net_pulse_ps = {pulse:.3f}")


if __name__ == "__main__":
    main()
