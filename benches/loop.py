#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: block measurements and the closed loop on transistors
# ----------------------------------------------------------------------------

import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import ring  # noqa: E402
from model import measure, spice  # noqa: E402

# ---------------------------------------------------------------- plan
REF_HZ = 375e6
RATIO = 16
TARGET_GHZ = RATIO * REF_HZ / 1e9
PHASE_ERROR = 100e-12     # fb late at the first comparison
CYCLES = 100              # reference cycles after the first comparison
TRACK_CYCLE = 40          # acquisition gain before, tracking gain after
LOCK_WINDOW = 32
PRESET_BAND_CODE = 8      # code at which the bands are compared
PROP_GAIN = (1, 0)        # gain0, gain1: Ip at its nominal value
DCC_NEUTRAL = 32
FIRST_EDGE = 1.0e-9       # first reference edge at the source
LOAD_EDGES = 2            # reference edges that load the preset
REFERENCE_EDGE = 20e-12
VVP = ROOT / "build/rtl/ustrel_integral.vvp"

PERIOD = 1 / REF_HZ


# ---------------------------------------------------------------- ring at this corner
def ring_preset(header, netlist, workdir, vdd):
    """Band and mean DAC code that put the ring at 16 x f_ref at this corner."""
    plan = ring.segments(ring.BANDS, (PRESET_BAND_CODE,))
    spice.run("preset_bands", ring.fixture(plan, vdd) + "\n" + ring.control(plan, "bands.txt"),
              workdir, header, netlist, expect=["runs_done"])
    at_code = ring.tuning(workdir / "bands.txt", plan)
    band = min(ring.BANDS, key=lambda b: abs(at_code[b, PRESET_BAND_CODE][0] - TARGET_GHZ))

    plan = ring.segments([band], (0, 15))
    spice.run("preset_codes", ring.fixture(plan, vdd) + "\n" + ring.control(plan, "codes.txt"),
              workdir, header, netlist, expect=["runs_done"])
    ends = ring.tuning(workdir / "codes.txt", plan)
    (f_low, v_low), (f_high, v_high) = ends[band, 0], ends[band, 15]
    code = 15 * (TARGET_GHZ - f_low) / (f_high - f_low)
    return {
        "band": band,
        "code": code,
        "f_code0_ghz": f_low,
        "f_code15_ghz": f_high,
        "kv_ghz_per_v": (f_high - f_low) / (v_high - v_low),
    }


# ---------------------------------------------------------------- loop deck
def tie(name, level, supply="vdd_b"):
    cell = "TIEHIx1_ASAP7_75t_R" if level else "TIELOx1_ASAP7_75t_R"
    return f"xtie_{name} 0 {supply} {name} {cell}"


def driven(name, points, vdd):
    """A control line from a PWL source through a kit inverter (source carries the complement)."""
    text = " ".join(f"{time * 1e12:.1f}p {vdd * (1 - level):g}" for time, level in points)
    return [f"v{name}_in {name}_in 0 pwl({text})",
            f"xinv_{name} 0 vdd_b {name}_in {name} INVx1_ASAP7_75t_R"]


def step(level_before, time, level_after):
    return [(0.0, level_before), (time, level_before), (time + REFERENCE_EDGE, level_after)]


def loop_deck(vdd, preset, timing, closed):
    """The whole IP on transistors around the co-simulated integral path."""
    band = preset["band"]
    acc = int(round(min(max(preset["code"], 0.0), 15.0) * 1024))
    acc = min(acc, 15 * 1024)
    first_compare, release, stop = timing["first_compare"], timing["release"], timing["stop"]
    prop_on = first_compare - 0.3e-9 if closed else stop + 1e-9
    hold_off = first_compare + 0.5 * PERIOD if closed else stop + 1e-9
    load_off = FIRST_EDGE + (LOAD_EDGES - 0.5) * PERIOD
    track_on = first_compare + (TRACK_CYCLE - 0.5) * PERIOD
    bands = " ".join(f"band{unit}" for unit in range(31))
    high, low = "dhigh", "dlow"
    value_bits = " ".join(high if acc >> bit & 1 else low for bit in range(13, -1, -1))

    lines = [
        "* ---------------------------------------------------------------- supplies",
        "* The IP draws from vdd alone; bench drivers and the ADC input have their own",
        "vsup   vdd   0 {vdd}",
        "vbench vdd_b 0 {vdd}",
        "vadc   vmid  0 {vdd/2}",
        "",
        "* ---------------------------------------------------------------- reference",
        f"vref_in ref_src 0 pulse({vdd:g} 0 {FIRST_EDGE * 1e12:.1f}p {REFERENCE_EDGE * 1e12:.0f}p "
        f"{REFERENCE_EDGE * 1e12:.0f}p {(PERIOD / 2 - REFERENCE_EDGE) * 1e12:.1f}p {PERIOD * 1e12:.3f}p)",
        "xinv_ref 0 vdd_b ref_src ref_in INVx1_ASAP7_75t_R",
        "xrefbuf ref_in ref vdd 0 refbuf",
        "",
        "* ---------------------------------------------------------------- detectors",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xbbpd ref fb bb vdd 0 bbpd",
        "xload_ref 0 vdd_b ref ref_logic BUFx2_ASAP7_75t_R",
        "xload_bb  0 vdd_b bb  bb_logic  BUFx2_ASAP7_75t_R",
        "xload_fb  0 vdd_b fb  fb_logic  BUFx2_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- controls",
    ]
    lines += driven("ring_en", step(0, 20e-12, 1), vdd)
    lines += driven("div_rst", step(1, release, 0), vdd)
    lines += driven("prop_en", step(0, prop_on, 1), vdd)
    lines += [tie("bias_en", 1), tie("settle", 0), tie("gain0", PROP_GAIN[0]), tie("gain1", PROP_GAIN[1]),
              tie("swap", 0)]
    lines += [tie(f"band{unit}", unit < band) for unit in range(31)]
    lines += [tie(f"dcc{bit}", DCC_NEUTRAL >> bit & 1) for bit in range(6)]
    lines += [
        f"vsclk_in sclk_in 0 pulse({vdd:g} 0 {FIRST_EDGE * 1e12 + 500:.1f}p 20p 20p "
        f"{4 * PERIOD * 1e12:.1f}p {8 * PERIOD * 1e12:.1f}p)",
        "xinv_sclk 0 vdd_b sclk_in sclk INVx1_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- integral path",
        "* Icarus resets only on a falling rst_n, so it starts high and falls at once",
        f"vrst_in  rst_in  0 pwl(0 {vdd:g} 5p {vdd:g} 7p 0 {(FIRST_EDGE - 0.5e-9) * 1e12:.1f}p 0 "
        f"{(FIRST_EDGE - 0.48e-9) * 1e12:.1f}p {vdd:g})",
        f"vload_in load_in 0 pwl(0 {vdd:g} {load_off * 1e12:.1f}p {vdd:g} {load_off * 1e12 + 20:.1f}p 0)",
        f"vhold_in hold_in 0 pwl(0 {vdd:g} {hold_off * 1e12:.1f}p {vdd:g} {hold_off * 1e12 + 20:.1f}p 0)",
        f"vtrk_in  trk_in  0 pwl(0 0 {track_on * 1e12:.1f}p 0 {track_on * 1e12 + 20:.1f}p {vdd:g})",
        f".model to_digital adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        "abridge [ref bb rst_in load_in hold_in trk_in] [clk_d bb_d rst_d load_d hold_d trk_d] to_digital",
        f"ahigh {high} tie_high",
        f"alow  {low} tie_low",
        ".model tie_high d_pullup (load=1f)",
        ".model tie_low  d_pulldown (load=1f)",
        f".model integral d_cosim (simulation=\"ivlng\" sim_args=[\"{VVP}\"] delay=5p)",
        f"alogic [clk_d rst_d bb_d hold_d trk_d load_d {value_bits}]",
        "+ [d3 d2 d1 d0 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] integral",
        f".model to_analog dac_bridge (out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=1f t_rise=10p t_fall=10p)",
        "acode [d3 d2 d1 d0] [c3_a c2_a c1_a c0_a] to_analog",
        "xbuf_c0 0 vdd_b c0_a code0 BUFx2_ASAP7_75t_R",
        "xbuf_c1 0 vdd_b c1_a code1 BUFx2_ASAP7_75t_R",
        "xbuf_c2 0 vdd_b c2_a code2 BUFx2_ASAP7_75t_R",
        "xbuf_c3 0 vdd_b c3_a code3 BUFx2_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- analog blocks",
        "xbias bias_en settle nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        "xdac code0 code1 code2 code3 pbias_dac vctl vdd 0 dac",
        "xprop up upb dn dnb prop_en gain0 gain1 pbias_prop nbias_prop vctl vdd 0 prop",
        f"xring vctl ring_en ck ckb nbias_ring {bands} vdd 0 ring",
        "xdiv ckb div_rst fb div2 vdd 0 div16",
        "xtrim ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 cko vdd 0 dcc_trim",
        "xclkbuf cko clk_out vdd 0 clkbuf",
        "xduty clk_out swap sclk cmp vdd 0 duty_det",
        "xload_cmp 0 vdd_b cmp cmp_logic BUFx2_ASAP7_75t_R",
        "xload_div2 0 vdd_b div2 div2_logic INVx1_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- ADC sampling switch",
        "Nsw   hold clk_out vin 0 nmos_rvt l=20n nfin=16",
        "chold hold 0 20f",
        "rin   vin vmid 1k",
        "",
        ".option klu method=trap",
        ".save v(ref) v(fb) v(clk_out) v(vctl) i(vsup) v(code0) v(code1) v(code2) v(code3) v(up) v(dn)",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop * 1e9:.4f}n",
        "wrdata loop_wave.txt v(ref) v(fb) v(clk_out) v(vctl) i(vsup) v(code0) v(code1) v(code2) v(code3)",
        "echo loop_done = 1",
        ".endc",
    ]
    return "\n".join(lines)


WAVES = ["v(ref)", "v(fb)", "v(clk_out)", "v(vctl)", "i(vsup)", "v(code0)", "v(code1)", "v(code2)",
         "v(code3)"]


def edges(wave, name, vdd):
    return measure.crossings(wave["time"], wave[name], vdd / 2, "rise")


def open_loop_timing(header, netlist, workdir, vdd, preset):
    """Delay from divider release to the first fb edge, and from the source to ref."""
    release = FIRST_EDGE + LOAD_EDGES * PERIOD
    timing = {"first_compare": release, "release": release, "stop": release + 3e-9}
    spice.run("open_loop", loop_deck(vdd, preset, timing, closed=False), workdir, header, netlist,
              expect=["loop_done"])
    wave = measure.read_wrdata(workdir / "loop_wave.txt", WAVES)
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    fb_first = fb_edges[fb_edges > release][0]
    return {"fb_delay": fb_first - release, "ref_delay": ref_edges[0] - FIRST_EDGE}


def closed_loop(header, netlist, workdir, vdd, preset, delays):
    """Release the divider so the first fb edge trails a reference edge by PHASE_ERROR."""
    compare_edge = LOAD_EDGES + 1
    first_compare = FIRST_EDGE + delays["ref_delay"] + compare_edge * PERIOD
    timing = {
        "first_compare": first_compare,
        "release": first_compare + PHASE_ERROR - delays["fb_delay"],
        "stop": first_compare + (CYCLES + 0.5) * PERIOD,
    }
    spice.run("loop", loop_deck(vdd, preset, timing, closed=True), workdir, header, netlist,
              expect=["loop_done"])
    return measure.read_wrdata(workdir / "loop_wave.txt", WAVES), timing


def judge(wave, timing, vdd):
    """Lock, spur and power over the last LOCK_WINDOW reference cycles."""
    ref_edges = edges(wave, "v(ref)", vdd)
    fb_edges = edges(wave, "v(fb)", vdd)
    out_edges = edges(wave, "v(clk_out)", vdd)
    ref_edges = ref_edges[ref_edges > timing["first_compare"] - 0.25 * PERIOD]
    flag, details = measure.locked(ref_edges, fb_edges, out_edges, ratio=RATIO, last=LOCK_WINDOW)

    window_start = ref_edges[-LOCK_WINDOW - 1]
    window_stop = window_start + LOCK_WINDOW * PERIOD
    spur = measure.spur_dbc(out_edges, REF_HZ, window_start, LOCK_WINDOW)
    power = measure.average_power(wave["time"], -wave["i(vsup)"], np.full_like(wave["time"], vdd),
                                  window_start, window_stop)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    return {
        "locked": int(bool(flag)),
        "phase_error_ps": details["phase_error"] * 1e12,
        "frequency_error_ppm": details["frequency_error"] * 1e6,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
    }, (times, errors)


def write_trace(workdir, wave, phase, timing):
    """Phase error and vctl against time, for the lock-transient plot."""
    times, errors = phase
    with open(workdir / "phase_error.csv", "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["time_ns", "phase_error_ps"])
        for time, error in zip(times, errors):
            out.writerow([f"{time * 1e9:.4f}", f"{error * 1e12:.3f}"])
    step = max(1, len(wave["time"]) // 20000)
    with open(workdir / "vctl.csv", "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["time_ns", "vctl_v"])
        for time, value in zip(wave["time"][::step], wave["v(vctl)"][::step]):
            out.writerow([f"{time * 1e9:.4f}", f"{value:.5f}"])


def main():
    header, netlist, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not VVP.is_file():
        raise SystemExit(f"{VVP} is missing: build the logic first (make rtl)")

    preset = ring_preset(header, netlist, workdir, vdd)
    for key, value in preset.items():
        print(f"preset_{key} = {value:.4f}")

    delays = open_loop_timing(header, netlist, workdir, vdd, preset)
    wave, timing = closed_loop(header, netlist, workdir, vdd, preset, delays)
    figures, phase = judge(wave, timing, vdd)
    write_trace(workdir, wave, phase, timing)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
