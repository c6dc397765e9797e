#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: closed loop, fitted settling run and transistor run
# ----------------------------------------------------------------------------

import csv
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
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
DCC_NEUTRAL = 32
CORE = ROOT / "spice/ustrel_core.sp"
VVP = ROOT / "build/rtl/ustrel_integral.vvp"
PARALLEL = int(os.environ.get("LOOP_PARALLEL", "3"))

# reference and logic start, common to every loop deck
EDGE = 20e-12
LOAD_EDGE = 0.4e-9            # first reference edge, loads the preset code
RING_START = 20e-12           # ring enabled
RELEASE = 50e-12              # divider reset released

# settling run (fitted ring and divider)
SETTLING_ERROR = 100e-12      # fb late at the first comparison
# 64 cycles, not 100, because the fitted deck costs 12 to 18 s of CPU a simulated ns
# at 2 ps. At gain 1.5 the kick removes about a sixth of the error a cycle, and at
# tt the run crossed zero at cycle 11 and held within 8 ps over the last 32, which
# are judged.
SETTLING_CYCLES = 64
TRACK_CYCLE = 24
LOCK_WINDOW = 32
FITTED_BUFFER = 15e-12        # oscillator crossing to fb through the kit buffer, nominal
REF_DELAY = 45e-12            # reference source to ref_clk, nominal, for placing the settling run's edges
# The settling run keeps the transistor decks' 2 ps. At 4 ps it stalled at tt on a
# reference edge in the detectors' kit cells. At ff a run at 2 ps collapsed at one
# reference edge and the same run at 1.9 ps passed it, so a collapsed run is
# repeated once at 1.9 ps.
SETTLING_STEPS = ("2p", "1.9p")
# The transistor run and its twin collapsed together at ff at 18.9 ns with 2 ps, so a
# collapse of either repeats both at the next step, which keeps their steps equal
TRANSISTOR_STEPS = ("2p", "1.9p")

# transistor run and its twin
START_ERROR = 10e-12          # fb late at the first comparison
SETTLE_CYCLES = 3
SPUR_CYCLES = 8
RESIDUAL = 1.5e-12            # mean phase error over the spur window
STEP = 30e-12
STEP_CYCLES = 5               # reference cycles from one step to the next or to the end
STEP_FIRST = SETTLE_CYCLES + SPUR_CYCLES
TRANSISTOR_CYCLES = STEP_FIRST + 2 * STEP_CYCLES - 1
OPEN_STOP = LOAD_EDGE + 1.3 * PERIOD + 0.3e-9
RESET_CODE = 7                # DAC code from the logic's reset until the first comparison

# filtered lines preset against the start-up kick
FILTERED = ("nbias_ring", "pbias_dac", "pbias_prop", "nbias_prop", "vmid")
KICK_TIME = 0.3e-9
KICK_PASSES = 3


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
# sees an ideal source. It did not let the decks take steps over 2 ps.
SOURCE_OHMS = "1k"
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

    def one(self, name, body, expect=()):
        started = clock.monotonic()
        _, log = spice.run(name, body, self.folder(name), self.header, self.netlist, includes=[CORE],
                           expect=expect)
        record = {"wall_s": clock.monotonic() - started}
        for key, pattern in STATS.items():
            match = re.search(pattern, log)
            if match:
                record[key] = float(match.group(1))
        self.records[name] = record
        return log

    def submit(self, decks):
        """decks: {name: (body, expect)}; returns their futures, queued behind earlier ones."""
        return {name: self.pool.submit(self.one, name, body, expect) for name, (body, expect) in decks.items()}

    def figures(self):
        result = {}
        for name, record in self.records.items():
            result[f"wall_s_{name}"] = record["wall_s"]
            if record.get("tranpoints"):
                result[f"iterations_per_point_{name}"] = record["traniter"] / record["tranpoints"]
                result[f"cpu_s_{name}"] = record["trantime"]
        return result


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


def read(runner, name, saved):
    return measure.read_wrdata(runner.folder(name) / f"{name}.txt", saved)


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

    Every deck starts with uic, since the kit flip-flops have no operating point at
    the fast corner. The supplies and tie outputs are preset with the bias, because
    a supply node left at zero would lift every capacitor that hangs from vdd, and
    the bias lines with it, by the supply voltage at the first step.
    """
    return [f".ic v(vdd)={vdd:g} v(vdd_b)={vdd:g} v(tie_high)={vdd:g} v(tie_low)=0",
            "xtie_high 0 vdd_b tie_high TIEHIx1_ASAP7_75t_R",
            "xtie_low  0 vdd_b tie_low  TIELOx1_ASAP7_75t_R"], {
        name: "tie_high" if level else "tie_low" for name, level in levels.items()}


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
# Integral path in co-simulation
# ----------------------------------------------------------------------------

def logic(vdd, preset_code, hold, track_on, ref_net, load_edge=LOAD_EDGE):
    """The integral-path logic clocked by the buffered reference, its codes through kit inverters.

    The reference edge at load_edge loads the preset, which reaches the DAC at the
    next edge. hold is a list of (start, stop) intervals in which the accumulator holds.
    """
    acc = min(int(round(min(max(preset_code, 0.0), 15.0) * 1024)), 15 * 1024)
    value_bits = " ".join("dhigh" if acc >> bit & 1 else "dlow" for bit in range(13, -1, -1))
    load_off = load_edge + 0.3e-9
    lines = [
        "* ---------------------------------------------------------------- integral path",
        "* Icarus resets only on a falling rst_n, so it starts high and falls at once",
        f"vrst_in  rst_in  0 pwl(0 {vdd:g} 5p {vdd:g} 7p 0 {(load_edge - 0.15e-9) * 1e12:.1f}p 0 "
        f"{(load_edge - 0.13e-9) * 1e12:.1f}p {vdd:g})",
        f"vload_in load_in 0 {level_pwl(step_points(1, load_off, 0), vdd, invert=False)}",
        f"vhold_in hold_in 0 {level_pwl(pulse_points(hold), vdd, invert=False)}",
        f"vtrk_in  trk_in  0 {level_pwl(step_points(0, track_on, 1), vdd, invert=False)}",
        f".model to_digital adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        f"abridge [{ref_net} bb rst_in load_in hold_in trk_in] [clk_d bb_d rst_d load_d hold_d trk_d] to_digital",
        "ahigh dhigh tie_one",
        "alow  dlow  tie_zero",
        ".model tie_one  d_pullup   (load=1f)",
        ".model tie_zero d_pulldown (load=1f)",
        f".model integral d_cosim (simulation=\"ivlng\" sim_args=[\"{VVP}\"] delay=5p)",
        f"alogic [clk_d rst_d bb_d hold_d trk_d load_d {value_bits}]",
        "+ [d3 d2 d1 d0 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] integral",
        "* Each code line leaves through a kit inverter, so the bridge carries the complement",
        f".model to_analog dac_bridge (out_low={vdd:g} out_high=0 out_undef={vdd / 2:g} "
        "input_load=1f t_rise=10p t_fall=10p)",
        "acode [d3 d2 d1 d0] [c3_a c2_a c1_a c0_a] to_analog",
    ]
    for bit in range(4):
        lines += [f"rcode{bit} c{bit}_a c{bit}_r {SOURCE_OHMS}",
                  f"xi_code{bit} 0 vdd_b c{bit}_r dac_code{bit} {KIT_INVERTER}"]
    return lines


def loads(names):
    """The logic's kit inverter input load on every line it reads."""
    return [f"xload_{name} 0 vdd_b {name} {name}_logic {KIT_INVERTER}" for name in names]


# ----------------------------------------------------------------------------
# Loop decks
# ----------------------------------------------------------------------------

CORE_INSTANCES = {"xbias": "xcore.xfront.xbias", "xdac": "xcore.xfront.xdac", "xprop": "xcore.xfront.xprop",
                  "xring": "xcore.xring"}
CORE_NETS = {"vctl": "xcore.vctl", "vmid": "xcore.vmid", "nbias_ring": "xcore.nbias_ring",
             "pbias_dac": "xcore.xfront.pbias_dac", "pbias_prop": "xcore.xfront.pbias_prop",
             "nbias_prop": "xcore.xfront.nbias_prop"}
FRONT_INSTANCES = {"xbias": "xfront.xbias", "xdac": "xfront.xdac", "xprop": "xfront.xprop"}
FRONT_NETS = {"vctl": "vctl", "vmid": "vmid", "nbias_ring": "nbias_ring", "pbias_dac": "xfront.pbias_dac",
              "pbias_prop": "xfront.pbias_prop", "nbias_prop": "xfront.nbias_prop"}


def core_deck(vdd, preset, nodes, ref_edges, hold, stop, wave, track_on=None, extra_saves=(), step="2p"):
    """Every block on transistors: the core with the logic, stimuli and loads."""
    band = preset["band"]
    static, net = static_lines({
        "bias_en": 1, "bias_settle": 0, "prop_en": 1, "prop_gain0": PROP_GAIN[0], "prop_gain1": PROP_GAIN[1],
        "dcc_swap": 0,
        **{f"band_therm{unit}": int(unit < band) for unit in range(31)},
        **{f"dcc_code{bit}": DCC_NEUTRAL >> bit & 1 for bit in range(6)},
    }, vdd)
    bands = " ".join(net[f"band_therm{unit}"] for unit in range(31))
    dcc = " ".join(net[f"dcc_code{bit}"] for bit in range(6))
    lines = [
        "* ---------------------------------------------------------------- supplies",
        "* The IP draws from vdd alone, the bench drivers and loads from vdd_b",
        ring.supply(vdd),
        f"vbench vdd_b 0 {vdd:g}",
        analog_ic(nodes, CORE_INSTANCES, CORE_NETS),
        "",
        "* ---------------------------------------------------------------- stimuli",
        f"vref_in ref_src 0 {level_pwl(reference_points(ref_edges), vdd)}",
        f"rref_in ref_src ref_drive {SOURCE_OHMS}",
        f"xi_ref 0 vdd_b ref_drive ref_in {KIT_INVERTER}",
        *static,
        *driven("div_rst", step_points(1, RELEASE, 0), vdd),
        *driven("ring_en", step_points(0, RING_START, 1), vdd),
        f"vsclk_in sclk_in 0 pulse({vdd:g} 0 {(LOAD_EDGE + 0.5e-9) * 1e12:.1f}p 20p 20p "
        f"{4 * PERIOD * 1e12:.1f}p {8 * PERIOD * 1e12:.1f}p)",
        f"rsclk_in sclk_in sclk_drive {SOURCE_OHMS}",
        f"xi_sclk 0 vdd_b sclk_drive sclk {KIT_INVERTER}",
        "",
        *logic(vdd, preset["code"], hold, stop + 1e-9 if track_on is None else track_on, "ref_clk"),
        "",
        "* ---------------------------------------------------------------- core",
        f"xcore ref_in clk_out ref_clk fb_clk bb duty_cmp {bands}",
        "+ dac_code0 dac_code1 dac_code2 dac_code3 " + dcc,
        f"+ {net['prop_gain0']} {net['prop_gain1']} {net['dcc_swap']} sclk {net['bias_en']} {net['bias_settle']}",
        f"+ ring_en {net['prop_en']} div_rst vdd 0 ustrel_core",
        "",
        "* ---------------------------------------------------------------- loads",
        *loads(["ref_clk", "fb_clk", "bb", "duty_cmp"]),
        "* ADC sampling switch and its hold capacitor on the clock output",
        "Nsw   hold clk_out vin 0 nmos_rvt l=20n nfin=16",
        "chold hold 0 20f",
        "rin   vin vmid_adc 1k",
        "vadc  vmid_adc 0 {vdd/2}",
        "",
    ]
    saved = ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xcore.vctl)", "i(vsup)",
             "v(xcore.xfront.up)", "v(xcore.xfront.dn)", *extra_saves]
    return "\n".join(lines + control(stop, saved, wave, step)), saved


def fitted_oscillator(fit, gate):
    """Quadrature pair at the divided rate whose rate follows vctl through the ring's control pole."""
    return [
        "* ---------------------------------------------------------------- fitted ring and divider",
        "* Bench-only stand-in fitted to the transistor ring at this corner. The rate is a quadratic",
        "* in vctl through the up and down kicks, after a first-order lag for the control pole, and",
        "* the phase is integrated continuously, so every proportional pulse moves it. The two",
        "* integrating capacitors are unit values of the model, so they do not follow cfac.",
        f".param f_zero={fit['f0'] / RATIO:.6e} v_zero={fit['v0']:.6f}",
        f".param k_lin={fit['k_lin'] / RATIO:.6e} k_quad={fit['k_quad'] / RATIO:.6e} tau={fit['tau']:.4e}",
        "blag 0 vlag i = 1p*(v(vctl) - v(vlag))/tau",
        "clag vlag 0 1p",
        f".func rate() {{6.283185*(f_zero + k_lin*(v(vlag) - v_zero) + k_quad*(v(vlag) - v_zero)^2)*{gate}}}",
        ".func hold_radius() {1e9*(1 - v(osc_x)*v(osc_x) - v(osc_y)*v(osc_y))}",
        "bosc_x 0 osc_x i = 1p*(-rate()*v(osc_y) + hold_radius()*v(osc_x))",
        "bosc_y 0 osc_y i = 1p*(rate()*v(osc_x) + hold_radius()*v(osc_y))",
        "cosc_x osc_x 0 1p",
        "cosc_y osc_y 0 1p",
        "* The first fb edge comes a quarter of a cycle after release",
        f".ic v(osc_x)=-1 v(osc_y)=0 v(vlag)={fit['v0']:.5f}",
        "* A kit cell input driven straight from a behavioural source stalls Newton, so a",
        "* resistor separates them",
        "bfb fb_a 0 v = {vdd/2}*(1 + tanh(50*v(osc_x)))",
        "rfb fb_a fb_r 2k",
        "xbuf_fb 0 vdd fb_r fb_clk BUFx2_ASAP7_75t_R",
    ]


def fitted_deck(vdd, preset, nodes, fit, ref_edges, hold, stop, wave, track_on, step):
    """The front end on transistors around the fitted ring and divider."""
    static, net = static_lines({"bias_en": 1, "bias_settle": 0, "prop_en": 1,
                                "prop_gain0": PROP_GAIN[0], "prop_gain1": PROP_GAIN[1]}, vdd)
    lines = [
        "* ---------------------------------------------------------------- supplies",
        ring.supply(vdd),
        f"vbench vdd_b 0 {vdd:g}",
        analog_ic(nodes, FRONT_INSTANCES, FRONT_NETS),
        "",
        "* ---------------------------------------------------------------- stimuli",
        f"vref_in ref_src 0 {level_pwl(reference_points(ref_edges), vdd)}",
        f"rref_in ref_src ref_drive {SOURCE_OHMS}",
        f"xi_ref 0 vdd_b ref_drive ref_in {KIT_INVERTER}",
        *static,
        *driven("div_rst", step_points(1, RELEASE, 0), vdd),
        "",
        *logic(vdd, preset["code"], hold, track_on, "ref_clk", ref_edges[0]),
        "",
        "* ---------------------------------------------------------------- front end",
        "xfront ref_in fb_clk ref_clk bb vctl vmid nbias_ring dac_code0 dac_code1 dac_code2 dac_code3",
        f"+ {net['prop_gain0']} {net['prop_gain1']} {net['bias_en']} {net['bias_settle']} {net['prop_en']} vdd 0 "
        "ustrel_front",
        "",
        *fitted_oscillator(fit, f"0.5*(1 - tanh(40*(v(div_rst) - {vdd / 2:g})))"),
        "",
        "* ---------------------------------------------------------------- loads",
        *loads(["ref_clk", "fb_clk", "bb"]),
        "",
    ]
    saved = ["v(ref_clk)", "v(fb_clk)", "v(vctl)", "i(vsup)", "v(xfront.up)", "v(xfront.dn)"]
    return "\n".join(lines + control(stop, saved, wave, step)), saved


# ----------------------------------------------------------------------------
# Ring at this corner
# ----------------------------------------------------------------------------

def ring_preset(runner, vdd):
    """Band and fractional DAC code that put the ring at 16 x f_ref, from the ring bench's sweep."""
    started = clock.monotonic()
    # the ring's sweeps share the bench's limit on simultaneous runs
    ring.WORKERS = min(ring.WORKERS, PARALLEL)
    result = ring.preset(runner.header, runner.netlist, runner.folder("sweep"), vdd, TARGET_GHZ, PROP_GAIN)
    runner.records["sweep"] = {"wall_s": clock.monotonic() - started}
    result["code_step_hz"] = 1e9 * (result["f_code15_ghz"] - result["f_code0_ghz"]) / 15
    return result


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
    body = "\n".join(circuit + [".control", "set num_threads=1", "op", "print all > nodes.txt",
                                "echo op_done = 1", ".endc"])
    runner.one(name, body, expect=["op_done"])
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
    """Pulse intervals, then an up step and a down step, each with its measuring windows."""
    pulses, time = [], PULSE_START
    for width in PULSES:
        pulses.append((time, time + width))
        time += PULSE_SPACING
    up = (time, time + STEP_LENGTH)
    down = (up[1] + PULSE_SPACING, up[1] + PULSE_SPACING + STEP_LENGTH)
    return {"pulses": pulses, "up": up, "down": down, "stop": down[1] + 0.05e-9}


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
    up_events, dn_events = (plan["pulses"] + [plan["up"]], [plan["down"]]) if drive else ([], [])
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
        lines += fitted_oscillator(fit, "1")
        saved = ["v(osc_x)", "v(osc_y)", "v(vctl)"]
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

    moved = []
    for start, stop in plan["pulses"]:
        moved.append(lead(stop + 0.5e-9, start + PULSE_SPACING - 0.05e-9) - lead(start - 0.45e-9, start - 0.05e-9))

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
    return result


def fit_oscillator(response):
    """Quadratic rate through the idle point and both kicks, and the lag behind vctl."""
    v0, f0 = response["v0"], response["f0"]
    dv_up, df_up = response["up"]["vctl"] - v0, response["up"]["kick"]
    dv_dn, df_dn = response["down"]["vctl"] - v0, response["down"]["kick"]
    matrix = np.array([[dv_up, dv_up ** 2], [dv_dn, dv_dn ** 2]])
    k_lin, k_quad = np.linalg.solve(matrix, [df_up, df_dn])
    delays = [response[name]["delay"] - response[name]["vctl_delay"] for name in ("up", "down")]
    # A lag under 1 ps is below what the 2 ps step resolves, so it is floored there
    return {"f0": f0, "v0": v0, "k_lin": float(k_lin), "k_quad": float(k_quad),
            "tau": max(1e-12, float(np.mean(delays))), "delays": delays}


def fitted_moved(runner, plan, fit):
    saved = ["v(osc_x)", "v(osc_y)", "v(vctl)"]
    pulsed, twin = read(runner, "fitted_pulses", saved), read(runner, "fitted_twin", saved)
    rate = fit["f0"] / RATIO

    def lead(start, stop):
        return measure.quadrature_advance(pulsed["time"], pulsed["v(osc_x)"], pulsed["v(osc_y)"], twin["time"],
                                          twin["v(osc_x)"], twin["v(osc_y)"], rate, start, stop)

    return [lead(stop + 0.5e-9, start + PULSE_SPACING - 0.05e-9) - lead(start - 0.45e-9, start - 0.05e-9)
            for start, stop in plan["pulses"]]


# ----------------------------------------------------------------------------
# Open run: start phase, reference delay and rate at the preset code
# ----------------------------------------------------------------------------

def open_deck(vdd, preset, nodes):
    """The transistor runs' own start up to their first comparison, with one reference edge only."""
    extra = [f"v(dac_code{bit})" for bit in range(4)]
    return core_deck(vdd, preset, nodes, [LOAD_EDGE], [(0.0, OPEN_STOP + 1e-9)], OPEN_STOP, "open.txt",
                     extra_saves=extra)


def open_figures(runner, vdd, saved):
    """First and second fb edges, reference delay, and rate at the code in use before the second fb edge."""
    wave = read(runner, "open", saved)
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
# Settling run
# ----------------------------------------------------------------------------

def settling_plan(fit, start_vctl):
    """Reference edges of the settling run from the fitted oscillator's own start.

    The oscillator is released with the divider and gives its first fb edge a
    quarter of a cycle later at the rate of the start code, so the load edge is
    placed just before it and the first comparison one cycle on.
    """
    offset = start_vctl - fit["v0"]
    period = RATIO / (fit["f0"] + fit["k_lin"] * offset + fit["k_quad"] * offset ** 2)
    first_fb = RELEASE + period / 4 + FITTED_BUFFER
    load_edge = first_fb - START_ERROR - REF_DELAY
    first_compare = first_fb + period - SETTLING_ERROR - REF_DELAY
    edges = [load_edge] + [first_compare + cycle * PERIOD for cycle in range(SETTLING_CYCLES + 1)]
    return {"edges": edges, "compare": first_compare + REF_DELAY,
            "hold": [(0.0, first_compare + 0.5 * PERIOD)],
            "track_on": first_compare + (TRACK_CYCLE - 0.5) * PERIOD,
            "stop": first_compare + (SETTLING_CYCLES + 0.4) * PERIOD}


def run_settling(runner, make_body):
    """The settling run at SETTLING_STEPS in turn; a finer step only after a collapsed one."""
    for attempt, step in enumerate(SETTLING_STEPS, 1):
        try:
            runner.one("settling", make_body(step), expect=["run_done"])
            return step
        except spice.SpiceError as error:
            if "imestep too small" not in str(error) or attempt == len(SETTLING_STEPS):
                raise
            print(f"settling run stopped at a {step} step, repeated finer", file=sys.stderr)


def run_transistors(runner, jobs, make_decks):
    """Waits for the transistor run and its twin; a collapse of either repeats both finer."""
    for attempt, step in enumerate(TRANSISTOR_STEPS, 1):
        errors = []
        for job in jobs.values():
            try:
                job.result()
            except spice.SpiceError as error:
                errors.append(error)
        if not errors:
            return step
        if any("imestep too small" not in str(error) for error in errors) or attempt == len(TRANSISTOR_STEPS):
            raise errors[0]
        print(f"transistor runs stopped at a {step} step, both repeated finer", file=sys.stderr)
        jobs = runner.submit(make_decks(TRANSISTOR_STEPS[attempt])[0])
    raise AssertionError("unreachable")


def judge_settling(wave, plan, vdd):
    ref_edges = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > plan["compare"] - 0.25 * PERIOD]
    fb_edges = measure.crossings(wave["time"], wave["v(fb_clk)"], vdd / 2, "rise")
    # the fitted deck has no output clock, so fb stands for it at ratio 1
    flag, details = measure.locked(ref_edges, fb_edges, fb_edges, ratio=1, last=LOCK_WINDOW)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    return {
        "settling_locked": int(flag),
        "settling_start_error_ps": errors[0] * 1e12,
        "settling_phase_error_ps": details["phase_error"] * 1e12,
        "settling_frequency_error_ppm": details["frequency_error"] * 1e6,
    }, (times, errors)


# ----------------------------------------------------------------------------
# Transistor run and its twin
# ----------------------------------------------------------------------------

def transistor_plan(open_run, steps):
    """Reference edges of the transistor run, its first comparison just before the open run's second fb edge."""
    first_compare = open_run["second_fb"] - START_ERROR - open_run["ref_delay"]
    edges = [LOAD_EDGE]
    for cycle in range(TRANSISTOR_CYCLES + 1):
        shift = STEP if steps and STEP_FIRST <= cycle < STEP_FIRST + STEP_CYCLES else 0.0
        edges.append(first_compare + cycle * PERIOD + shift)
    # The integral path holds from the first step on in both runs, so the modulator
    # sequence stays the same and their difference is the proportional correction alone
    hold_from = first_compare + (STEP_FIRST + 0.5) * PERIOD
    stop = first_compare + (TRANSISTOR_CYCLES + 0.4) * PERIOD
    return {"edges": edges, "compare": first_compare + open_run["ref_delay"],
            "hold": [(0.0, first_compare + 0.5 * PERIOD), (hold_from, stop + 1e-9)], "stop": stop}


def loop_edges(wave, plan, vdd):
    ref_edges = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > plan["compare"] - 0.25 * PERIOD]
    fb_edges = measure.crossings(wave["time"], wave["v(fb_clk)"], vdd / 2, "rise")
    out_edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
    return ref_edges, fb_edges, out_edges


def judge_transistors(twin, stepped, plan, vdd, kicks, f_out, model):
    ref_edges, fb_edges, out_edges = loop_edges(twin, plan, vdd)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if times.size != ref_edges.size:
        raise measure.MeasureError(f"{ref_edges.size - times.size} reference edges of the twin lack an fb edge")
    figures = {"transistor_start_error_ps": errors[0] * 1e12}

    # count over every fb cycle after the first comparison
    fb_loop = fb_edges[fb_edges > ref_edges[0] - 0.5 * PERIOD]
    counts = measure.edge_counts(fb_loop, out_edges)
    figures["transistor_count_ok"] = int(bool(np.all(counts == RATIO)))
    figures["transistor_cycles_counted"] = int(counts.size)

    # lock band over the whole twin, spur and power over the first settled window
    # The lock band is judged while the loop is whole; from the first step on the
    # integral path is held, so the drift there is shown but not judged
    band = 0.01 * PERIOD
    closed = np.abs(errors[1:STEP_FIRST + 1])
    figures["transistor_worst_error_ps"] = float(np.max(closed)) * 1e12
    figures["transistor_held_worst_error_ps"] = float(np.max(np.abs(errors[STEP_FIRST + 1:]))) * 1e12
    figures["transistor_in_band"] = int(bool(np.all(closed <= band)))
    last_start = STEP_FIRST - SPUR_CYCLES
    start = measure.settled_window(errors[:STEP_FIRST], SPUR_CYCLES, RESIDUAL, first=1)
    figures["spur_window_settled"] = int(start is not None)
    start = last_start if start is None else start
    window = slice(start, start + SPUR_CYCLES + 1)
    figures["spur_window_start_cycle"] = start
    figures["spur_window_mean_error_ps"] = float(np.mean(errors[start:start + SPUR_CYCLES])) * 1e12
    figures["spur_window_drift_ps"] = measure.drift(times[window], errors[window]) * 1e12
    window_start = ref_edges[start]
    figures["spur_dbc"] = measure.spur_dbc(out_edges, REF_HZ, window_start, SPUR_CYCLES)
    figures["power_mw"] = 1e3 * measure.average_power(twin["time"], -twin["i(vsup)"], np.full_like(twin["time"], vdd),
                                                      window_start, window_start + SPUR_CYCLES * PERIOD)
    figures["net_pulse_ps"] = 1e12 * measure.net_pulse(twin["time"], twin["v(xcore.xfront.up)"],
                                                       twin["v(xcore.xfront.dn)"], vdd / 2,
                                                       ref_edges[start:start + SPUR_CYCLES + 1] - 0.25 * PERIOD)

    # steps, read on the fb phase against the twin
    step_ref, step_fb, _ = loop_edges(stepped, plan, vdd)
    if step_ref.size != ref_edges.size:
        raise measure.MeasureError("the stepped run and its twin differ in reference edges")
    shift = step_ref - ref_edges
    _, fb_lead = measure.edge_advance(step_fb, fb_edges, ref_edges[0] - 0.25 * PERIOD, ref_edges[-1] + 0.25 * PERIOD)
    if fb_lead.size != ref_edges.size:
        raise measure.MeasureError("fb edges of the two runs do not pair one to one")
    relative = -fb_lead - shift
    steps_ok = True
    for label, first, kick in (("plus", STEP_FIRST, kicks["down"]), ("minus", STEP_FIRST + STEP_CYCLES, kicks["up"])):
        expected = abs(kick) / f_out
        flag, rates = measure.step_settles(relative[first:first + 5], expected)
        steps_ok &= flag
        figures[f"step_{label}_expected_rate"] = expected
        for cycle, rate in enumerate(rates, 1):
            figures[f"step_{label}_rate_{cycle}"] = float(rate)
        figures[f"step_{label}_error_ps"] = float(relative[first]) * 1e12
        figures[f"step_{label}_ok"] = int(flag)
    figures["transistor_steps_ok"] = int(steps_ok)
    figures["model_error_pct"] = step_model_error(*model, relative, float(errors[0]))
    return figures, (times, errors)


# ----------------------------------------------------------------------------
# Comparison with the z-domain model
# ----------------------------------------------------------------------------

def model_fit(preset, code, kicks):
    """A ring fit for the model from this bench's own measurements at the preset band.

    Every band carries the preset band's line through the rate at `code`, since
    the runs stay in one band. The kicks were measured at PROP_GAIN and the fit
    holds them at gain 1.
    """
    gain = zmodel.GAIN_STEPS[PROP_CODE]
    slope = preset["code_step_hz"]
    base = TARGET_GHZ * 1e9 - slope * code
    return zmodel.RingFit(corner="loop", base_hz=[base] * zmodel.BANDS, slope_hz=[slope] * zmodel.BANDS,
                          curve_hz=[0.0] * zmodel.BANDS, kv_hz_per_v=preset["kv_ghz_per_v"] * 1e9,
                          kick_up_hz=abs(kicks["up"]) / gain, kick_down_hz=abs(kicks["down"]) / gain)


def step_model_error(fit, code, relative, start_error):
    """Largest gap between the model's and the transistor run's response to both steps, in % of a step."""
    shifts = [STEP if STEP_FIRST <= cycle < STEP_FIRST + STEP_CYCLES else 0.0 for cycle in range(len(relative))]
    predicted = zmodel.response(fit, REF_HZ, 0, code, shifts, PROP_CODE, start_error)
    gaps = []
    for first in (STEP_FIRST, STEP_FIRST + STEP_CYCLES):
        window = slice(first, first + 5)
        gaps.extend(np.abs(predicted[window] - relative[window]))
    return 100 * float(np.max(gaps)) / STEP


def settling_model_error(fit, code, errors):
    """Largest gap between the model and the settling run over its acquisition, in % of the start error."""
    # The model starts from the first comparison, so its k-th error is the run's (k+1)-th
    cycles = min(TRACK_CYCLE, errors.size) - 1
    acc = min(int(round(code * 1024)), zmodel.ACC_MAX)
    run = zmodel.run_locked(fit, REF_HZ, 0, cycles, acc, PROP_CODE, track=False, start_error_s=float(errors[0]))
    return 100 * float(np.max(np.abs(run.errors - errors[1:cycles + 1]))) / abs(float(errors[0]))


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
                    "preset_code_step_mhz": preset["code_step_hz"] / 1e6})
    start_nodes = analog_op(runner, vdd, preset["band"], RESET_CODE, "op_start")
    preset_nodes = analog_op(runner, vdd, preset["band"], code, "op_preset")

    # open run on transistors beside the pulse decks on the transistor ring
    plan = pulse_plan()
    open_body, open_saved = open_deck(vdd, preset, start_nodes)
    open_job = runner.submit({"open": (open_body, ["run_done"])})["open"]
    for job in runner.submit(pulse_run_decks(vdd, preset, preset_nodes, plan)).values():
        job.result()
    response = ring_response(runner, plan)
    fit = fit_oscillator(response)
    kicks = {name: response[name]["kick"] for name in ("up", "down")}
    figures.update({
        "kick_up_mhz": kicks["up"] / 1e6, "kick_down_mhz": kicks["down"] / 1e6,
        "kick_ratio": abs(kicks["up"] / kicks["down"]),
        "ring_f0_ghz": fit["f0"] / 1e9, "ring_v0": fit["v0"],
        "control_pole_up_ps": fit["delays"][0] * 1e12, "control_pole_down_ps": fit["delays"][1] * 1e12,
        "fit_kv_ghz_per_v": fit["k_lin"] / 1e9,
    })

    # fitted pulse check, then the settling run while the open run finishes
    fitted_jobs = runner.submit(pulse_run_decks(vdd, preset, preset_nodes, plan, fit))
    settling = settling_plan(fit, start_nodes["vctl"])
    fitted_preset = dict(preset, code=code + (TARGET_GHZ * 1e9 - fit["f0"]) / preset["code_step_hz"])
    figures["settling_preset_code"] = fitted_preset["code"]
    fitted_saved = fitted_deck(vdd, fitted_preset, start_nodes, fit, settling["edges"], settling["hold"],
                               settling["stop"], "settling.txt", settling["track_on"], "2p")[1]
    settling_job = runner.pool.submit(run_settling, runner, lambda step: fitted_deck(
        vdd, fitted_preset, start_nodes, fit, settling["edges"], settling["hold"], settling["stop"],
        "settling.txt", settling["track_on"], step)[0])

    # The sweep's line misses the loop deck's own rate by a few MHz, so the code is
    # corrected by the rate seen in the open run at the code it applied
    open_job.result()
    open_run = open_figures(runner, vdd, open_saved)
    preset["code"] = open_run["code_applied"] + (TARGET_GHZ * 1e9 - open_run["f_open"]) / preset["code_step_hz"]
    figures.update({"open_f_ghz": open_run["f_open"] / 1e9, "open_code": open_run["code_applied"],
                    "ref_delay_ps": open_run["ref_delay"] * 1e12, "preset_code_corrected": preset["code"]})

    # transistor run and its twin
    transistor = transistor_plan(open_run, steps=False)
    stepped = transistor_plan(open_run, steps=True)

    def transistor_decks(step):
        decks = {}
        for name, item in (("twin", transistor), ("stepped", stepped)):
            body, saved = core_deck(vdd, preset, start_nodes, item["edges"], item["hold"], item["stop"],
                                    f"{name}.txt", step=step)
            decks[name] = (body, ["run_done"])
        return decks, saved

    decks, core_saved = transistor_decks(TRANSISTOR_STEPS[0])
    transistor_jobs = runner.submit(decks)
    for job in fitted_jobs.values():
        job.result()
    transistor_step = run_transistors(runner, transistor_jobs, transistor_decks)
    figures["settling_step_ps"] = float(settling_job.result().rstrip("p"))
    figures["transistor_step_ps"] = float(transistor_step.rstrip("p"))

    # fitted oscillator against the transistor ring
    moved_fit = fitted_moved(runner, plan, fit)
    ratios = [fitted / actual for fitted, actual in zip(moved_fit, response["moved"])]
    for width, actual, ratio in zip(PULSES, response["moved"], ratios):
        figures[f"pulse_{width * 1e12:.0f}ps_moved_ps"] = actual * 1e12
        figures[f"pulse_{width * 1e12:.0f}ps_ratio"] = ratio
    fitted_ok = all(abs(ratio - 1) <= PULSE_TOLERANCE for ratio in ratios)
    figures["fitted_ok"] = int(fitted_ok)

    # A loop that loses lock can leave edges unpaired, which ends its judgement with
    # locked = 0 rather than a failed bench
    wave = read(runner, "settling", fitted_saved)
    try:
        result, phase = judge_settling(wave, settling, vdd)
        figures.update(result)
        figures["settling_model_error_pct"] = settling_model_error(
            model_fit(preset, fitted_preset["code"], kicks), fitted_preset["code"], phase[1])
        write_trace(workdir, "", wave, phase, "v(vctl)")
    except measure.MeasureError as error:
        print(f"settling run not judged: {error}", file=sys.stderr)
        figures["settling_locked"] = 0

    twin, step_wave = read(runner, "twin", core_saved), read(runner, "stepped", core_saved)
    try:
        model = (model_fit(preset, preset["code"], kicks), preset["code"])
        result, phase = judge_transistors(twin, step_wave, transistor, vdd, kicks, TARGET_GHZ * 1e9, model)
        figures.update(result)
        write_trace(workdir, "transistor_", twin, phase, "v(xcore.vctl)")
    except measure.MeasureError as error:
        print(f"transistor run not judged: {error}", file=sys.stderr)
        figures.update(transistor_count_ok=0, transistor_in_band=0, transistor_steps_ok=0)

    figures["locked"] = int(bool(figures["settling_locked"] and fitted_ok and figures["transistor_count_ok"]
                                 and figures["transistor_in_band"] and figures["transistor_steps_ok"]))
    figures.update(runner.figures())
    figures["wall_s_bench"] = clock.monotonic() - started
    runner.pool.shutdown()
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")


if __name__ == "__main__":
    main()
