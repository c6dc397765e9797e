#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py: ring tuning curves, range, overlap, Kv and kicks
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, spice, tuning  # noqa: E402

TARGET_LOW_GHZ = 4.0
TARGET_HIGH_GHZ = 6.0
COARSE_BANDS = (4, 12, 20, 28)
COARSE_CODE = 8
START = 40e-12            # ring enable
SETTLE = 0.5e-9           # start-up of the ring before its edges are read
WINDOW = 1.2e-9           # measured part of a run
STEP_PS = 1.5             # largest time step up to 6 GHz: 2 ps drifted by 0.05 ps in period at ff
MIN_EDGES = 7
CREEP_LIMIT = 1.0         # MHz per ns
KICK_GAIN = (1, 1)        # gain0, gain1: the highest proportional gain, 1.5
KIT_INVERTER = "INVx1_ASAP7_75t_R"
WORKERS = 3               # ngspice runs side by side, one thread each
# The fixture's operating point fails at a few settings with one solver or the other,
# so each setting tries these in turn
SOLVERS = ("klu", "", "reltol=1e-4")


# ----------------------------------------------------------------------------
# Settings, each simulated from its own operating point
# ----------------------------------------------------------------------------

def supply(vdd):
    return f"vsup vdd 0 {vdd:g}"


def setting(band, code, drive="off", gain=(1, 0)):
    """One ring setting: band, DAC code, proportional drive (off, idle, up, down) and gain."""
    return {"band": band, "code": code, "drive": drive, "gain": gain}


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


def line(name, level):
    """A logic line from a DC source through a kit inverter (the source carries the complement)."""
    return [f"v{name}_in {name}_in 0 {{({level}) ? 0 : vdd}}",
            f"xi{name} 0 vdd {name}_in {name} {KIT_INVERTER}"]


def fixture(vdd, item, solver):
    """Bias, DAC, proportional path and ring with their next stages, at one setting.

    Every setting starts from its own operating point with the ring stopped and the
    divider in reset, so no band or code change disturbs the filtered bias lines.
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
        f"vstart_in start_in 0 pwl(0 {vdd:g} 20p {vdd:g} 40p 0)",
        f"xistart 0 vdd start_in ring_en {KIT_INVERTER}",
        f"xidrst 0 vdd ring_en div_rst {KIT_INVERTER}",
    ]
    for bit in range(4):
        lines += line(f"code{bit}", f"floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}) > 0.5")
    for unit in range(31):
        lines += line(f"band{unit}", f"band > {unit}.5")
    for name in ("prop_en", "up", "dn", "gain0", "gain1"):
        lines += line(name, f"{name} > 0.5")
    lines += [
        f"xiupb 0 vdd up upb {KIT_INVERTER}",
        f"xidnb 0 vdd dn dnb {KIT_INVERTER}",
        "",
        "* ---------------------------------------------------------------- blocks",
        "xbias high low nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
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


def run_setting(name, item, header, netlist, folder, vdd):
    """One setting in its own folder, trying each solver setting until the operating point solves."""
    for attempt, solver in enumerate(SOLVERS, 1):
        try:
            spice.run(name, fixture(vdd, item, solver) + "\n" + control(item, f"{name}.txt"), folder, header,
                      netlist, expect=["runs_done"])
            return read_setting(Path(folder) / f"{name}.txt", item)
        except spice.SpiceError as error:
            if "operating point" not in str(error) or attempt == len(SOLVERS):
                raise
            print(f"{name}: no operating point with '{solver}', trying the next solver setting", file=sys.stderr)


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
# The two sweeps
# ----------------------------------------------------------------------------

def coarse(header, netlist, workdir, vdd):
    """Rate at code 8 of a few bands, fitted against band."""
    plan = segments([setting(band, COARSE_CODE) for band in COARSE_BANDS],
                    lambda item: 2.6 + 0.17 * item["band"])
    plan = run_plan("ring_coarse", plan, header, netlist, workdir, vdd)
    fit = tuning.fit_band_line([item["band"] for item in plan], [item["f_ghz"] for item in plan])
    return fit, plan


def bands_in_range(fit):
    """Bands whose reach may touch 4 to 6 GHz, with one spare band at each side."""
    chosen = []
    for band in range(32):
        step = abs(fit(min(band + 1, 31)) - fit(max(band - 1, 0))) / 2
        if fit(band) - step <= TARGET_HIGH_GHZ and fit(band) + step >= TARGET_LOW_GHZ:
            chosen.append(band)
    if not chosen:
        raise measure.MeasureError("no band reaches 4 to 6 GHz on the coarse fit")
    return list(range(max(chosen[0] - 1, 0), min(chosen[-1] + 1, 31) + 1))


def nearest_band(fit, target, bands):
    return min(bands, key=lambda band: abs(fit(band) - target))


def fine_settings(fit):
    bands = bands_in_range(fit)
    kick_band = nearest_band(fit, TARGET_HIGH_GHZ, bands)
    settings = [setting(0, 1), setting(31, 14)]
    settings += [setting(band, code) for band in bands for code in (0, 15)]
    settings += [setting(kick_band, code, drive, KICK_GAIN)
                 for code in (0, 15) for drive in ("idle", "up", "down")]
    return settings, bands, kick_band


def figures(plan, bands, kick_band):
    point = {(item["band"], item["code"], item["drive"]): item for item in plan}
    f = {(band, code): point[band, code, "off"]["f_ghz"] for band in bands for code in (0, 15)}
    v = {(band, code): point[band, code, "off"]["vctl"] for band in bands for code in (0, 15)}

    overlaps = tuning.band_overlaps({band: f[band, 0] for band in bands}, {band: f[band, 15] for band in bands},
                                    TARGET_LOW_GHZ, TARGET_HIGH_GHZ)

    def used(target):
        inner = [band for band in bands if band + 1 in bands]
        return min(inner, key=lambda band: abs(0.5 * (f[band, 0] + f[band, 15]) - target))

    result = {
        "f_low_ghz": [point[0, 1, "off"]["f_ghz"]],
        "f_high_ghz": [point[31, 14, "off"]["f_ghz"]],
        "overlap_pct": [min(overlaps.values())],
    }
    for label, target in (("6g", TARGET_HIGH_GHZ), ("4g", TARGET_LOW_GHZ)):
        band = used(target)
        step = f[band + 1, 0] - f[band, 0]
        result[f"band_{label}"] = [band]
        result[f"kv_{label}_ghz_per_v"] = [(f[band, 15] - f[band, 0]) / (v[band, 15] - v[band, 0])]
        result[f"band_step_{label}_mhz"] = [1e3 * step]
        result[f"reach_{label}_steps"] = [(f[band, 15] - f[band, 0]) / step]
    result["vctl_code0_v"] = [v[kick_band, 0]]
    result["vctl_code15_v"] = [v[kick_band, 15]]

    result.update(kick_band=[kick_band], kick_up_mhz=[], kick_down_mhz=[], kick_ratio=[])
    for code in (0, 15):
        up, down, ratio = tuning.kick_ratio(point[kick_band, code, "idle"]["f_ghz"],
                                            point[kick_band, code, "up"]["f_ghz"],
                                            point[kick_band, code, "down"]["f_ghz"])
        result["kick_up_mhz"].append(1e3 * up)
        result["kick_down_mhz"].append(1e3 * down)
        result["kick_ratio"].append(ratio)
    result["creep_mhz_per_ns"] = [abs(tuning.worst_creep(item["creep"] for item in plan))]
    return result


def preset(header, netlist, workdir, vdd, target_ghz, gain=(1, 0)):
    """Band and fractional DAC code for target_ghz, with the line through codes 0 and 15 and the kicks there."""
    fit, _ = coarse(header, netlist, workdir, vdd)
    band = nearest_band(fit, target_ghz, range(32))
    settings = [setting(band, 0), setting(band, 15)]
    settings += [setting(band, 8, drive, gain) for drive in ("idle", "up", "down")]
    plan = segments(settings, lambda item: float(fit(item["band"])))
    point = {item["code"] if item["drive"] == "off" else item["drive"]: item
             for item in run_plan("preset", plan, header, netlist, workdir, vdd, workers=WORKERS)}
    low, high = point[0], point[15]
    up, down, _ = tuning.kick_ratio(point["idle"]["f_ghz"], point["up"]["f_ghz"], point["down"]["f_ghz"])
    return {
        "band": band,
        "code": 15 * (target_ghz - low["f_ghz"]) / (high["f_ghz"] - low["f_ghz"]),
        "f_code0_ghz": low["f_ghz"],
        "f_code15_ghz": high["f_ghz"],
        "v_code0": low["vctl"],
        "v_code15": high["vctl"],
        "kv_ghz_per_v": (high["f_ghz"] - low["f_ghz"]) / (high["vctl"] - low["vctl"]),
        "kick_up_ghz": up,
        "kick_down_ghz": down,
        "creep_mhz_per_ns": abs(tuning.worst_creep(item["creep"] for item in point.values())),
    }


def write_table(path, plan):
    with open(path, "w") as table:
        table.write("band,code,drive,f_ghz,creep_mhz_per_ns,vctl_v\n")
        for item in plan:
            table.write(f"{item['band']},{item['code']},{item['drive']},{item['f_ghz']:.5f},"
                        f"{item['creep']:.3f},{item['vctl']:.5f}\n")


def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    fit, coarse_plan = coarse(header, netlist, workdir, vdd)
    settings, bands, kick_band = fine_settings(fit)
    plan = segments(settings, lambda item: float(fit(item["band"])))
    plan = run_plan("ring_fine", plan, header, netlist, workdir, vdd, workers=WORKERS)
    write_table(Path(workdir) / "tuning.csv", coarse_plan + plan)

    result = figures(plan, bands, kick_band)
    result["creep_mhz_per_ns"] = [max(result["creep_mhz_per_ns"][0],
                                      abs(tuning.worst_creep(item["creep"] for item in coarse_plan)))]
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
