#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py: ring tuning curves, range, overlap and Kv
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, spice  # noqa: E402

BANDS = range(32)
CODES = (0, 1, 14, 15)
TARGET_LOW_GHZ = 4.0
TARGET_HIGH_GHZ = 6.0
START = 0.5e-9      # supply ramp, bias core start and ring enable
RAMP = "40p"        # supply ramp
SETTLE = 0.25e-9    # after each change of band or code
PERIODS = 2         # measured periods a segment
EDGE = 20e-12


def typical_ghz(band):
    """Low guess of the frequency, only to size each segment so slow corners fit too."""
    return 0.75 * (2.4 + 0.2 * band)


def segments(bands=BANDS, codes=CODES, expected_ghz=None):
    """(band, code, start, stop) for one transient that steps through every setting."""
    expected_ghz = expected_ghz or typical_ghz
    plan, time = [], START
    for band in bands:
        for code in codes:
            length = SETTLE + PERIODS / (expected_ghz(band) * 1e9)
            plan.append((band, code, time, time + length))
            time += length
    return plan


def pwl(levels, plan, vdd):
    """A PWL source that holds each level over its segment, with real edges."""
    points = [(0.0, levels[0])]
    for (_, _, start, _), level, previous in zip(plan[1:], levels[1:], levels):
        if level != previous:
            points += [(start, previous), (start + EDGE, level)]
    text = " ".join(f"{time * 1e12:.1f}p {vdd * level:g}" for time, level in points)
    return f"pwl({text})"


BIAS_LINES = ("nbias_ring", "pbias_dac", "pbias_prop", "nbias_prop")


def bias_lines(header, netlist, workdir, vdd):
    """Settled bias line voltages at this corner, to preset the filter capacitors."""
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        f"ven_in en_in 0 0",
        "xien 0 vdd en_in en INVx1_ASAP7_75t_R",
        f"vset_in set_in 0 {vdd:g}",
        "xiset 0 vdd set_in settle INVx1_ASAP7_75t_R",
        "xbias en settle nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        ".control",
        "set num_threads=1",
        "op",
        *[f"echo {line} = $&v({line})" for line in BIAS_LINES],
        ".endc",
    ])
    figures, _ = spice.run("bias_lines", body, workdir, header, netlist, expect=list(BIAS_LINES))
    return figures


def supplies_and_presets(lines, vdd):
    """Supplies ramp from zero, and the bias filter capacitors start at their settled voltages.

    The kit flip-flops have no DC operating point at the fast corner, so every run starts
    from a supply ramp with the slow bias lines preset instead. The PMOS lines' capacitors
    hang from vdd, so their preset is taken below the supply that is still at zero.
    """
    start = {name: value - vdd if name.startswith("p") else value for name, value in lines.items()}
    presets = " ".join(f"v({name})={value:.5f}" for name, value in start.items())
    return [
        f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f".ic {presets}",
    ]


def fixture(plan, vdd, lines):
    """Bias, DAC, idle prop path and ring with their next stages; logic lines through kit inverters."""
    bands = " ".join(f"band{unit}" for unit in range(31))
    lines = [
        "* ---------------------------------------------------------------- supply",
        *supplies_and_presets(lines, vdd),
        "",
        "* ---------------------------------------------------------------- static logic",
        "vlow_in  low_in  0 {vdd}",
        "vhigh_in high_in 0 0",
        "xilow  0 vdd low_in  low  INVx1_ASAP7_75t_R",
        "xihigh 0 vdd high_in high INVx1_ASAP7_75t_R",
        f"vring_in ring_in 0 pwl(0 {vdd:g} 20p {vdd:g} 40p 0)",
        "xiring 0 vdd ring_in ring_en INVx1_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- stepped logic",
        "* Each line comes through a kit inverter, so the sources carry the complement",
    ]
    for bit in range(4):
        levels = [0 if code >> bit & 1 else 1 for _, code, _, _ in plan]
        lines += [f"vc{bit} c{bit}_in 0 {pwl(levels, plan, vdd)}",
                  f"xic{bit} 0 vdd c{bit}_in code{bit} INVx1_ASAP7_75t_R"]
    for unit in range(31):
        levels = [0 if unit < band else 1 for band, _, _, _ in plan]
        lines += [f"vb{unit} b{unit}_in 0 {pwl(levels, plan, vdd)}",
                  f"xib{unit} 0 vdd b{unit}_in band{unit} INVx1_ASAP7_75t_R"]
    lines += [
        "",
        "* ---------------------------------------------------------------- blocks",
        "xbias high low nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        "xdac code0 code1 code2 code3 pbias_dac vctl vdd 0 dac",
        "xprop low high low high low high low pbias_prop nbias_prop vctl vdd 0 prop",
        f"xring vctl ring_en ck ckb nbias_ring {bands} vdd 0 ring",
        "",
        "* ---------------------------------------------------------------- next stages",
        "xtrim ck low low low low low high cko vdd 0 dcc_trim",
        "xdiv ckb low fb div2 vdd 0 div16",
        "",
        "* Trapezoidal integration rings on the kit cells' parasitic networks and stalls, so gear is used",
        ".option klu method=gear",
    ]
    return "\n".join(lines)


def control(plan, wave="ring_wave.txt"):
    stop = plan[-1][3] + 0.1e-9
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"tran 2p {stop * 1e9:.3f}n uic",
        f"wrdata {wave} v(ck) v(vctl)",
        "echo runs_done = 1",
        ".endc",
    ])


def tuning(path, plan):
    """Frequency (GHz) and mean vctl of every segment, from one waveform file."""
    wave = measure.read_wrdata(path, ["v(ck)", "v(vctl)"])
    time, clock, vctl = wave["time"], wave["v(ck)"], wave["v(vctl)"]
    edges = measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), "rise")
    result = {}
    for band, code, start, stop in plan:
        inside = edges[(edges > start + SETTLE) & (edges < stop)]
        if len(inside) < 2:
            raise measure.MeasureError(f"band {band} code {code}: {len(inside)} edges in its segment")
        window = (time > start + SETTLE) & (time < stop)
        result[band, code] = (measure.frequency(inside) / 1e9, float(vctl[window].mean()))
    return result


def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = segments()
    lines = bias_lines(header, netlist, workdir, vdd)
    spice.run("ring", fixture(plan, vdd, lines) + "\n" + control(plan), workdir, header, netlist,
              expect=["runs_done"])

    curve = tuning(workdir / "ring_wave.txt", plan)
    with open(workdir / "tuning.csv", "w") as table:
        table.write("band,code,f_ghz,vctl_v\n")
        for (band, code), (f_ghz, vctl) in curve.items():
            table.write(f"{band},{code},{f_ghz:.5f},{vctl:.5f}\n")

    f = {key: value[0] for key, value in curve.items()}
    v = {key: value[1] for key, value in curve.items()}

    # adjacent pairs whose reach touches 4 to 6 GHz
    overlaps = []
    for band in range(31):
        if f[band + 1, 0] <= TARGET_HIGH_GHZ and f[band, 15] >= TARGET_LOW_GHZ:
            step = f[band + 1, 0] - f[band, 0]
            overlaps.append(100 * (f[band, 15] - f[band + 1, 0]) / step)

    # band in use at 6 GHz: the one whose mid-code lies nearest
    used = min(range(32), key=lambda band: abs(0.5 * (f[band, 0] + f[band, 15]) - TARGET_HIGH_GHZ))
    if used == 31:
        raise measure.MeasureError("6 GHz lies in the top band, so no band step can be measured there")
    step_mhz = 1e3 * (f[used + 1, 0] - f[used, 0])
    kv = (f[used, 15] - f[used, 0]) / (v[used, 15] - v[used, 0])

    print(f"f_low_ghz = {f[0, 1]:.4f}")
    print(f"f_high_ghz = {f[31, 14]:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"band_6g = {used}")
    print(f"kv_ghz_per_v = {kv:.4f}")
    print(f"band_step_mhz = {step_mhz:.2f}")
    print(f"reach_steps = {1e3 * (f[used, 15] - f[used, 0]) / step_mhz:.3f}")
    print(f"f_band0_code0_ghz = {f[0, 0]:.4f}")
    print(f"f_band31_code15_ghz = {f[31, 15]:.4f}")
    print(f"vctl_code0_v = {v[used, 0]:.4f}")
    print(f"vctl_code15_v = {v[used, 15]:.4f}")


if __name__ == "__main__":
    main()
