#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py: ring tuning curves, range, overlap, Kv and kicks
# ----------------------------------------------------------------------------

import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, spice, tuning  # noqa: E402

TARGET_LOW_GHZ = 4.0
TARGET_HIGH_GHZ = 6.0
START = 40e-12            # ring enable
SETTLE = 0.5e-9           # start-up of the ring before its edges are read
WINDOW = 1.2e-9           # measured part of a run
STEP_PS = 1.5             # largest time step up to 6 GHz: 2 ps drifted by 0.05 ps in period at ff
MIN_EDGES = 7
CREEP_LIMIT = 1.0         # MHz per ns
KICK_GAIN = (1, 1)        # gain0, gain1: the highest proportional gain, 1.5
KIT_INVERTER = "INVx1_ASAP7_75t_R"
WORKERS = 1               # ngspice runs at once: signoff counts a command bench as one core
# The fixture's operating point fails at a few settings with one solver or the other,
# so each setting tries these in turn. At ff, band 14 with code 8 or 15 failed the
# first three and solved with the stricter pivot threshold that the model bench uses.
# With the bias core at four times, KLU's Newton steps at ff, -40 C, wandered on by
# more than ngspice's 1 uV voltage tolerance at band 12 code 15 and every gmin and
# source step failed (55 CPU s), while a 10 uV tolerance solved it in 7 s; at tt it
# moved a setting's rate by 4 ppm against ngspice's own solver.
SOLVERS = ("klu", "klu vntol=1e-5", "", "reltol=1e-4", "klu pivrel=1e-2")
# A held drive in the settle state at ff (band 13 or 14, code 15) has no operating
# point with any of these, though a transient from the idle operating point with the
# drive turned on reaches a steady state (failure note on the ring kick run without an
# operating point). Such a setting first runs that transient with the ring stopped for
# HOLD_WAIT, by which the proportional path's replica loop and vctl have settled, and
# gives its last node voltages to the operating point as .nodeset lines. The point is
# then the held state's own: at ff, band 13 code 15 held down in the settle state read
# 4.66921 GHz either way.
HOLD_WAIT = 6e-9
HOLD_STEP = 5e-12         # the ring is stopped, so the held transient takes long steps
# At ff, -40 C, with the bias core at four times its current, a plain setting (band 0,
# code 15, no drive) had no operating point with any of SOLVERS, while the bias, DAC
# and proportional path alone, with ideal logic lines, solved in 3 s with ngspice's
# own solver. Such a setting takes that point's node voltages as .nodeset lines, with
# KLU and then with ngspice's own solver; with them band 0 code 15 solved with KLU.
DC_SOLVER = ""
DC_TRIES = ("klu", "")


class StartOrder:
    """Which try a setting makes first, from the settings this bench process has solved.

    At ff with the bias core at four times, most settings had no operating point with
    any of SOLVERS, and each failed try cost about 36 CPU seconds, so once a setting
    of a run has needed the DC point, every later one starts there (dc_first). And the
    try that last solved a setting of the same kind, driven or idle, goes first: with
    that bias, KLU had no operating point at tt at most settings where ngspice's own
    solver found one, and with the DC point's nodesets at ff likewise, each failed try
    costing about as much as the setting's run.
    """

    def __init__(self):
        self.dc_first = False
        self.last = {}

    def solved(self, kind, tried):
        """Remember the (solver, start) that solved a setting of this kind."""
        self.last[kind] = tried

    def arrange(self, kind, tries):
        """tries with the one that last solved a setting of this kind moved to the front."""
        first = self.last.get(kind)
        if first not in tries:
            return list(tries)
        return [first] + [tried for tried in tries if tried != first]


def setting_kind(item):
    return "driven" if item["drive"] in ("up", "down") else "idle"


START_ORDER = StartOrder()


# ----------------------------------------------------------------------------
# Settings, each simulated from its own operating point
# ----------------------------------------------------------------------------

def supply(vdd):
    return f"vsup vdd 0 {vdd:g}"


def setting(band, code, drive="off", gain=(1, 0), start="operating"):
    """One ring setting: band, DAC code, proportional drive (off, idle, up, down), gain and starting state.

    start "operating" holds the bias in its operating state from the operating point
    on, and "settle" holds it in the settle state through the operating point and
    leaves it as the ring starts, as the bypass opens at the end of the settle wait.
    """
    if start not in ("operating", "settle"):
        raise ValueError(f"starting state {start!r} must be 'operating' or 'settle'")
    return {"band": band, "code": code, "drive": drive, "gain": gain, "start": start}


def parameters(item):
    """The deck parameters that select a setting."""
    return {
        "band": item["band"],
        "code": item["code"],
        "prop_en": int(item["drive"] != "off"),
        "up": int(item["drive"] == "up"),
        "dn": int(item["drive"] == "down"),
        "gain0": item["gain"][0],
        "gain1": item["gain"][1],
    }


def line(name, level, switched=False):
    """A logic line from a DC source through a kit inverter (the source carries the complement).

    A switched line is low through the operating point and takes its level at 20 to 40 ps.
    """
    if switched:
        source = f"v{name}_in {name}_in 0 pwl(0 {{vdd}} 20p {{vdd}} 40p {{({level}) ? 0 : vdd}})"
    else:
        source = f"v{name}_in {name}_in 0 {{({level}) ? 0 : vdd}}"
    return [source, f"xi{name} 0 vdd {name}_in {name} {KIT_INVERTER}"]


def fixture(vdd, item, solver, held=False):
    """Bias, DAC, proportional path and ring with their next stages, at one setting.

    Every setting starts from its own operating point with the ring stopped and the
    divider in reset, so no band or code change disturbs the filtered bias lines. With
    held set, the point is solved with the drive idle, the drive turns on at 20 to 40 ps
    and the ring stays stopped: the transient that feeds a held setting's nodesets.
    """
    lines = [
        "* ---------------------------------------------------------------- supply and setting",
        supply(vdd),
        ".param " + " ".join(f"{name}={value}" for name, value in parameters(item).items()),
        "",
        "* ---------------------------------------------------------------- logic lines",
        "* Static lines share one kit cell per level",
        *line("high", "1"),
        *line("low", "0"),
        f"vstart_in start_in 0 {vdd:g}" if held else f"vstart_in start_in 0 pwl(0 {vdd:g} 20p {vdd:g} 40p 0)",
        f"xistart 0 vdd start_in ring_en {KIT_INVERTER}",
        f"xidrst 0 vdd ring_en div_rst {KIT_INVERTER}",
    ]
    for bit in range(4):
        lines += line(f"code{bit}", f"floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}) > 0.5")
    for unit in range(31):
        lines += line(f"band{unit}", f"band > {unit}.5")
    for name in ("prop_en", "up", "dn", "gain0", "gain1"):
        lines += line(name, f"{name} > 0.5", switched=held and name in ("up", "dn"))
    lines += [
        f"xiupb 0 vdd up upb {KIT_INVERTER}",
        f"xidnb 0 vdd dn dnb {KIT_INVERTER}",
    ]
    settle = "low"
    if item.get("start", "operating") == "settle":
        settle = "settle"
        lines += ["* Settle state through the operating point, left as the ring starts",
                  f"xisettle 0 vdd ring_en settle {KIT_INVERTER}"]
    lines += [
        "",
        "* ---------------------------------------------------------------- blocks",
        f"xbias high {settle} nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        "xdac code0 code1 code2 code3 pbias_dac vctl vmid vdd 0 dac",
        "xprop up upb dn dnb prop_en gain0 gain1 pbias_prop nbias_prop vctl vdd 0 prop",
        "xring vctl vmid ring_en ck ckb nbias_ring " + " ".join(f"band{unit}" for unit in range(31)) + " vdd 0 ring",
        "",
        "* ---------------------------------------------------------------- next stages",
        "xtrim ck low low low low low high cko vdd 0 dcc_trim",
        "xdiv ckb div_rst fb div2 vdd 0 div16",
        "",
        f".option method=gear {solver}",
    ]
    return "\n".join(lines)


def control(item, wave):
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"tran {item['step_ps']:.2f}p {item['stop'] * 1e9:.3f}n",
        f"wrdata {wave} v(ck) v(vctl)",
        "echo runs_done = 1",
        ".endc",
    ])


def segments(settings, expected_ghz):
    """Stop time of each setting's run: start-up, settling, then the read window.

    The window holds at least MIN_EDGES edges at a pessimistic rate. The edge times carry
    a numerical wobble of about 0.015 ps, whose effect on the creep grows as the square
    of the rate, so the window grows with it above 6 GHz, and the largest step falls
    from STEP_PS as the inverse square of the rate there. At ff with 2 ps, the setting at
    band 28 and 8.5 GHz drifted by 0.05 ps in period (-2.07 MHz/ns; -0.09 at 1 ps, and its
    rate moved by 0.35 %), and band 11 code 15 at 5.3 GHz by 0.05 ps (1.08 MHz/ns; 0.10
    at 1.5 ps).
    """
    plan = []
    for item in settings:
        expected = expected_ghz(item)
        low = max(0.8 * expected - 0.3, 0.5)
        window = max(WINDOW, (MIN_EDGES + 1) / (low * 1e9), WINDOW * (expected / 6.0) ** 2)
        # A forced drive leaves a period wobble of about 0.05 ps and 1.7 ns at ff,
        # which a short window reads as creep
        if item["drive"] in ("up", "down"):
            window *= 2
        step = STEP_PS * min(1.0, (6.0 / expected) ** 2)
        plan.append({**item, "stop": START + SETTLE + window, "step_ps": step})
    return plan


def nodesets_from(name, kind, circuit, analysis, header, netlist, folder):
    """.nodeset lines from the last point of one analysis of a circuit, run as NAME_KIND."""
    raw = f"{name}_{kind}.raw"
    body = circuit + "\n" + "\n".join([
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        analysis,
        f"write {raw}",
        f"echo {kind}_done = 1",
        ".endc",
    ])
    spice.run(f"{name}_{kind}", body, folder, header, netlist, expect=[f"{kind}_done"])
    voltages = measure.read_raw_last(Path(folder) / raw)
    return [f".nodeset v({node})={volts:.6g}" for node, volts in voltages.items()]


def held_nodesets(name, item, header, netlist, folder, vdd):
    """.nodeset lines from the last point of the held transient of a driven setting.

    The transient's own operating point tries SOLVERS in turn, the one that last
    solved a held transient first: with the bias core at four times, at ff the held
    transient of band 14 code 0 up had none with KLU and solved with ngspice's own
    solver.
    """
    # an explicit largest step: with a start time the default falls to a fiftieth of the saved span
    analysis = (f"tran {HOLD_STEP * 1e12:g}p {HOLD_WAIT * 1e9:g}n {(HOLD_WAIT - 2 * HOLD_STEP) * 1e9:g}n "
                f"{HOLD_STEP * 1e12:g}p")
    solvers = START_ORDER.arrange("held", list(SOLVERS))
    for index, solver in enumerate(solvers, 1):
        try:
            nodesets = nodesets_from(name, "held", fixture(vdd, item, solver, held=True), analysis, header,
                                     netlist, folder)
        except spice.SpiceError as error:
            if "operating point" not in str(error) or index == len(solvers):
                raise
            print(f"{name}: the held transient found no operating point with '{solver}', "
                  f"trying '{solvers[index]}'", file=sys.stderr)
            continue
        START_ORDER.solved("held", solver)
        return nodesets


def dc_deck(deck):
    """The DC deck of a setting's fixture: bias, DAC and proportional path with ideal logic lines.

    Each kit inverter of a logic line becomes a behavioural source of vdd less its
    input, and the ring and the next stages are left out (the ring loads the bias
    lines with gates alone). The solver line stays as the fixture wrote it.
    """
    lines, inverters = [], 0
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 6 and words[0].lower().startswith("xi") and words[1:3] == ["0", "vdd"] \
                and words[5] == KIT_INVERTER:
            lines.append(f"b{words[0][1:]} {words[4]} 0 v = v(vdd) - v({words[3]})")
            inverters += 1
        elif words and words[0].lower() in ("xring", "xtrim", "xdiv"):
            continue
        else:
            lines.append(line)
    if not inverters or not any(line.lower().startswith("xbias ") for line in lines):
        raise measure.MeasureError("the fixture holds no kit inverter lines or no bias block")
    return "\n".join(lines)


def dc_nodesets(name, item, header, netlist, folder, vdd):
    """.nodeset lines from the DC operating point of the setting's bias, DAC and proportional path."""
    return nodesets_from(name, "dc", dc_deck(fixture(vdd, item, DC_SOLVER)), "op", header, netlist, folder)


def setting_tries(item, dc_first=False):
    """(solver, start) of each try: SOLVERS, the held transient for a driven setting, then the DC point.

    With dc_first, the DC point comes first, after the held transient for a driven setting.
    """
    plain = [(solver, None) for solver in SOLVERS]
    held = [(SOLVERS[0], "held")] if item["drive"] in ("up", "down") else []
    dc = [(solver, "dc") for solver in DC_TRIES]
    return held + dc + plain if dc_first else plain + held + dc


def run_setting(name, item, header, netlist, folder, vdd):
    """One setting in its own folder, trying each solver setting until the operating point solves.

    A driven setting that no solver setting starts tries nodesets from held_nodesets, and
    any setting that still has no operating point tries nodesets from dc_nodesets, in the
    order of setting_tries, less the try that last solved a setting of the same kind,
    which goes first (START_ORDER). A start that gives no nodesets is passed over.
    """
    kind = setting_kind(item)
    tries = START_ORDER.arrange(kind, setting_tries(item, START_ORDER.dc_first))
    starts = {"held": held_nodesets, "dc": dc_nodesets}
    found = {}
    for attempt, (solver, start) in enumerate(tries, 1):
        if start and start not in found:
            try:
                found[start] = starts[start](name, item, header, netlist, folder, vdd)
            except spice.SpiceError:
                # in the bench's own words: ngspice's would read as a failed run
                found[start] = None
                print(f"{name}: the {start} start gave no nodesets, its run having stopped "
                      f"(log {name}_{start}.log)", file=sys.stderr)
        if start and found[start] is None:
            if attempt == len(tries):
                raise spice.SpiceError(f"{name}: no operating point with any solver setting or start")
            continue
        nodesets = found.get(start, [])
        try:
            spice.run(name, "\n".join([fixture(vdd, item, solver), *nodesets, control(item, f"{name}.txt")]),
                      folder, header, netlist, expect=["runs_done"])
            START_ORDER.solved(kind, (solver, start))
            if start == "dc" and not START_ORDER.dc_first:
                START_ORDER.dc_first = True
                print(f"{name}: solved from the DC point; later settings try it first", file=sys.stderr)
            return read_setting(Path(folder) / f"{name}.txt", item)
        except spice.SpiceError as error:
            if "operating point" not in str(error) or attempt == len(tries):
                raise
            following, then = tries[attempt]
            label = {"held": "the held transient's nodesets", "dc": f"'{following}' with the DC point's nodesets"}
            print(f"{name}: no operating point with '{solver}', trying {label.get(then, repr(following))}",
                  file=sys.stderr)


def run_plan(name, plan, header, netlist, workdir, vdd, workers=WORKERS):
    """Simulate every setting in its own ngspice run, up to `workers` side by side."""
    def one(index):
        label = f"{name}_{index:02d}"
        return run_setting(label, plan[index], header, netlist, Path(workdir) / label, vdd)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(plan))))


def read_setting(path, item):
    """Frequency (GHz), creep (MHz per ns) and mean vctl (V) of one setting's run."""
    wave = measure.read_wrdata(path, ["v(ck)", "v(vctl)"])
    time, clock, vctl = wave["time"], wave["v(ck)"], wave["v(vctl)"]
    begin = START + SETTLE
    edges = measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), "rise")
    inside = edges[edges > begin]
    if inside.size < MIN_EDGES:
        raise measure.MeasureError(f"band {item['band']} code {item['code']} {item['drive']}: "
                                   f"{inside.size} edges after settling")
    rate, creep = tuning.segment_rate(inside, MIN_EDGES)
    return {**item, "f_ghz": rate / 1e9, "creep": creep / 1e15, "vctl": float(vctl[time > begin].mean())}


# ----------------------------------------------------------------------------
# Band nearest a target rate
# ----------------------------------------------------------------------------

def nearest_band(fit, target, bands):
    return min(bands, key=lambda band: abs(fit(band) - target))


# ----------------------------------------------------------------------------
# The bench: a walk over the bands, the range ends and the kicks
# ----------------------------------------------------------------------------

def read_edges(f_ghz):
    """Rising edges read at a rate of f_ghz.

    The edge times carry the wobble of the time step, which reads as creep that
    grows with the rate, so faster settings read more edges. Within the 1.5 ps
    runs at tt, any 7 edges in a row read up to 0.96 MHz/ns at 6.1 GHz and any 8
    up to 0.57, against 0.47 for 8 edges below 5.1 GHz and 0.04 for 7 at 2.5 GHz.
    Above 6 GHz the step falls, so 10 edges serve up to band 31.
    """
    return int(min(10, max(MIN_EDGES, math.ceil(7.5 * (f_ghz / 5.0) ** 1.2))))


def read_plan(item, f_ghz, f_read, f_band):
    """A setting read over read_edges(f_ghz) edges at f_read, a rate it should not fall below.

    The step follows the band's mid-code rate f_band, as in segments.
    """
    window = read_edges(f_ghz) / (f_read * 1e9)
    step = STEP_PS * min(1.0, (6.0 / f_band) ** 2)
    return {**item, "stop": START + SETTLE + window, "step_ps": step}


def nominal_ghz(band, code=7.5):
    """Rate on a nominal line, for settings run before any other."""
    return 2.6 + 0.17 * band + 0.25 * (code - 7.5) / 15


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    """Runs settings one at a time, each predicted from those run before it."""

    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, Path(workdir), vdd
        self.runs = []
        self.off = {}

    def run(self, item, f_ghz, f_read, f_band):
        name = f"ring_{len(self.runs):02d}"
        before = children_cpu()
        result = run_setting(name, read_plan(item, f_ghz, f_read, f_band), self.header, self.netlist,
                             self.workdir / name, self.vdd)
        result["cpu_s"] = children_cpu() - before
        self.runs.append(result)
        return result

    def predict(self, band, code):
        if not self.off:
            estimate, uncertainty = nominal_ghz(band, code), 0.25
        else:
            estimate, uncertainty = tuning.predict_rate(self.off, band, code)
        return estimate, estimate * (1 - uncertainty)

    def rate(self, band, code):
        """Rate (GHz) of one band and code with the proportional path off."""
        estimate, low = self.predict(band, code)
        mid, _ = self.predict(band, 7.5)
        self.off[band, code] = self.run(setting(band, code), estimate, low, mid)["f_ghz"]
        return self.off[band, code]

    def kicks(self, band, start):
        """Idle, up and down rates at codes 0 and 15 of band at the highest gain."""
        mid, _ = self.predict(band, 7.5)
        result = {}
        for code in (tuning.CODE_LOW, tuning.CODE_HIGH):
            # The settle state moves vctl by a few mV, so the idle rate gets a margin
            off = self.off[band, code]
            idle = self.run(setting(band, code, "idle", KICK_GAIN, start), off, 0.95 * off, mid)["f_ghz"]
            up = self.run(setting(band, code, "up", KICK_GAIN, start), 1.15 * idle, idle, mid)["f_ghz"]
            # A down kick up to 1.5 times the up kick still fills the window
            kick = abs(up - idle)
            down = self.run(setting(band, code, "down", KICK_GAIN, start), idle - kick,
                            max(idle - 1.5 * kick, 0.5 * idle), mid)["f_ghz"]
            result[code] = tuning.kick_ratio(idle, up, down)
        return result


def split_codes(off):
    low = {band: f for (band, code), f in off.items() if code == tuning.CODE_LOW}
    high = {band: f for (band, code), f in off.items() if code == tuning.CODE_HIGH}
    return low, high


def used_band(off, target):
    """The band, measured at both codes and with the next band at code 0, whose mid-code rate is nearest target."""
    low, high = split_codes(off)
    inner = [band for band in high if band in low and band + 1 in low]
    if not inner:
        raise measure.MeasureError("no band with its upper neighbour was measured")
    return min(inner, key=lambda band: abs(0.5 * (low[band] + high[band]) - target))


def figures(off, range_low, range_high, kicks, runs):
    """Rows and the figures that the documents quote, from the walk, the range ends and the kicks."""
    low, high = split_codes(off)
    overlaps = tuning.band_overlaps(low, high, TARGET_LOW_GHZ, TARGET_HIGH_GHZ)
    vctl = {(item["band"], item["code"]): item["vctl"] for item in runs if item["drive"] == "off"}

    result = {
        "f_low_ghz": [range_low],
        "f_high_ghz": [range_high],
        "overlap_pct": [min(overlaps.values())],
    }
    for label, target in (("6g", TARGET_HIGH_GHZ), ("4g", TARGET_LOW_GHZ)):
        band = used_band(off, target)
        step = low[band + 1] - low[band]
        result[f"band_{label}"] = [band]
        result[f"kv_{label}_ghz_per_v"] = [(high[band] - low[band]) / (vctl[band, tuning.CODE_HIGH]
                                                                      - vctl[band, tuning.CODE_LOW])]
        result[f"band_step_{label}_mhz"] = [1e3 * step]
        result[f"reach_{label}_steps"] = [(high[band] - low[band]) / step]
    kick_band = used_band(off, TARGET_HIGH_GHZ)
    result["vctl_code0_v"] = [vctl[kick_band, tuning.CODE_LOW]]
    result["vctl_code15_v"] = [vctl[kick_band, tuning.CODE_HIGH]]

    # Operating state first, then the settle state, each at code 0 then 15
    result.update(kick_band=[kick_band], kick_up_mhz=[], kick_down_mhz=[], kick_ratio=[])
    for start in ("operating", "settle"):
        for code in (tuning.CODE_LOW, tuning.CODE_HIGH):
            up, down, ratio = kicks[start][code]
            result["kick_up_mhz"].append(1e3 * up)
            result["kick_down_mhz"].append(1e3 * down)
            result["kick_ratio"].append(ratio)
    result["creep_mhz_per_ns"] = [abs(tuning.worst_creep(item["creep"] for item in runs))]
    return result


def write_table(path, runs):
    with open(path, "w") as table:
        table.write("band,code,drive,start,f_ghz,creep_mhz_per_ns,vctl_v,stop_ns,step_ps,cpu_s\n")
        for item in runs:
            table.write(f"{item['band']},{item['code']},{item['drive']},{item['start']},{item['f_ghz']:.5f},"
                        f"{item['creep']:.3f},{item['vctl']:.5f},{item['stop'] * 1e9:.3f},{item['step_ps']:.2f},"
                        f"{item['cpu_s']:.1f}\n")


def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(header, netlist, workdir, vdd)

    # Bands from the one nearest 5 GHz on the nominal line outwards
    start = min(range(32), key=lambda band: abs(nominal_ghz(band) - 0.5 * (TARGET_LOW_GHZ + TARGET_HIGH_GHZ)))
    tuning.walk_bands(bench.rate, start, TARGET_LOW_GHZ, TARGET_HIGH_GHZ)

    ends = []
    for band, code in ((0, 1), (31, 14)):
        estimate, low = bench.predict(band, code)
        mid, _ = bench.predict(band, 7.5)
        ends.append(bench.run(setting(band, code), estimate, low, mid)["f_ghz"])

    off = dict(bench.off)
    kick_band = used_band(off, TARGET_HIGH_GHZ)
    kicks = {start: bench.kicks(kick_band, start) for start in ("operating", "settle")}

    write_table(Path(workdir) / "tuning.csv", bench.runs)
    result = figures(off, ends[0], ends[1], kicks, bench.runs)
    result["settings"] = [len(bench.runs)]
    result["cpu_s"] = [sum(item["cpu_s"] for item in bench.runs)]
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
