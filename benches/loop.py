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
PHASE_ERROR = 100e-12     # fb late at the first comparison of the settling run
CYCLES = 100              # reference cycles of the settling run
TRACK_CYCLE = 40          # acquisition gain before, tracking gain after
LOCK_WINDOW = 32
IN_LOCK_ERROR = 15e-12    # fb late at the start of the transistor run, inside the lock band
IN_LOCK_CYCLES = 10       # reference cycles of the transistor run
SPUR_CYCLES = 8           # whole cycles of the transistor run for spur and power
SIGN_WINDOW = 150e-12     # vctl bump integrated after the first comparison
# Integration settings tried in turn. Trapezoidal integration rings on the kit cells'
# parasitic networks and stalls, and either method can stall on a co-simulation event
# at the larger step, so a run that stops with a collapsed step is repeated finer.
# Finer steps were tried on the fitted deck at tt and crawled for over ten minutes
# without passing the first reference edge, so they are not among the retries.
TRANSISTOR_SETTINGS = (("gear", "2p"),)
FITTED_SETTINGS = (("gear", "4p"), ("trap", "4p"))
PRESET_BAND_CODE = 8      # code at which the bands are compared
PROP_GAIN = (1, 0)        # gain0, gain1: Ip at its nominal value
DCC_NEUTRAL = 32
FIRST_EDGE = 0.6e-9       # first reference edge at the source
LOAD_EDGES = 1            # reference edges that load the preset
REFERENCE_EDGE = 20e-12
VVP = ROOT / "build/rtl/ustrel_integral.vvp"

PERIOD = 1 / REF_HZ


# ---------------------------------------------------------------- ring at this corner
def ring_preset(header, netlist, workdir, vdd, lines):
    """Band and mean DAC code that put the ring at 16 x f_ref at this corner."""
    plan = ring.segments(ring.BANDS, (PRESET_BAND_CODE,))
    spice.run("preset_bands", ring.fixture(plan, vdd, lines) + "\n" + ring.control(plan, "bands.txt"),
              workdir, header, netlist, expect=["runs_done"])
    at_code = ring.tuning(workdir / "bands.txt", plan)
    band = min(ring.BANDS, key=lambda b: abs(at_code[b, PRESET_BAND_CODE][0] - TARGET_GHZ))

    plan = ring.segments([band], (0, 15))
    spice.run("preset_codes", ring.fixture(plan, vdd, lines) + "\n" + ring.control(plan, "codes.txt"),
              workdir, header, netlist, expect=["runs_done"])
    ends = ring.tuning(workdir / "codes.txt", plan)
    (f_low, v_low), (f_high, v_high) = ends[band, 0], ends[band, 15]
    code = 15 * (TARGET_GHZ - f_low) / (f_high - f_low)
    return {
        "band": band,
        "code": code,
        "f_code0_ghz": f_low,
        "f_code15_ghz": f_high,
        "v_code0": v_low,
        "v_code15": v_high,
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


def loop_deck(vdd, preset, lines_preset, timing, closed, fitted=None, wave="loop_wave.txt", method="gear",
              step_max="2p"):
    """The IP around the co-simulated integral path: all on transistors, or with a fitted ring and divider."""
    band = preset["band"]
    acc = min(int(round(min(max(preset["code"], 0.0), 15.0) * 1024)), 15 * 1024)
    first_compare, release, stop = timing["first_compare"], timing["release"], timing["stop"]
    # Before the first fb edge the PFD holds up high, so the loop closes half a cycle after it
    prop_on = first_compare + 0.5 * PERIOD if closed else stop + 1e-9
    hold_off = first_compare + 0.5 * PERIOD if closed else stop + 1e-9
    load_off = FIRST_EDGE + (LOAD_EDGES - 0.5) * PERIOD
    track_on = first_compare + (timing.get("track_cycle", TRACK_CYCLE) - 0.5) * PERIOD
    bands = " ".join(f"band{unit}" for unit in range(31))
    high, low = "dhigh", "dlow"
    value_bits = " ".join(high if acc >> bit & 1 else low for bit in range(13, -1, -1))

    lines = [
        "* ---------------------------------------------------------------- supplies",
        "* The IP draws from vdd alone; bench drivers and the ADC input have their own",
        *ring.supplies_and_presets(lines_preset, vdd),
        f"vbench vdd_b 0 pwl(0 0 {ring.RAMP} {{vdd}})",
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
        "xload_ref 0 vdd_b ref ref_logic INVx1_ASAP7_75t_R",
        "xload_bb  0 vdd_b bb  bb_logic  INVx1_ASAP7_75t_R",
        "xload_fb  0 vdd_b fb  fb_logic  INVx1_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- controls",
    ]
    lines += driven("div_rst", step(1, release, 0), vdd)
    lines += driven("prop_en", step(0, prop_on, 1), vdd)
    lines += [tie("bias_en", 1), tie("settle", 0), tie("gain0", PROP_GAIN[0]), tie("gain1", PROP_GAIN[1])]
    lines += [
        "",
        "* ---------------------------------------------------------------- integral path",
        "* Icarus resets only on a falling rst_n, so it starts high and falls at once",
        f"vrst_in  rst_in  0 pwl(0 {vdd:g} 5p {vdd:g} 7p 0 {(FIRST_EDGE - 0.3e-9) * 1e12:.1f}p 0 "
        f"{(FIRST_EDGE - 0.28e-9) * 1e12:.1f}p {vdd:g})",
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
        "* Each code line leaves the logic through a kit inverter, so the bridge carries the complement",
        f".model to_analog dac_bridge (out_low={vdd:g} out_high=0 out_undef={vdd / 2:g} "
        "input_load=1f t_rise=10p t_fall=10p)",
        "acode [d3 d2 d1 d0] [c3_a c2_a c1_a c0_a] to_analog",
        "xinv_c0 0 vdd_b c0_a code0 INVx1_ASAP7_75t_R",
        "xinv_c1 0 vdd_b c1_a code1 INVx1_ASAP7_75t_R",
        "xinv_c2 0 vdd_b c2_a code2 INVx1_ASAP7_75t_R",
        "xinv_c3 0 vdd_b c3_a code3 INVx1_ASAP7_75t_R",
        "",
        "* ---------------------------------------------------------------- control voltage",
        "xbias bias_en settle nbias_ring pbias_dac pbias_prop nbias_prop vdd 0 bias",
        "xdac code0 code1 code2 code3 pbias_dac vctl vdd 0 dac",
        "xprop up upb dn dnb prop_en gain0 gain1 pbias_prop nbias_prop vctl vdd 0 prop",
        "",
    ]
    if fitted is None:
        lines += driven("ring_en", step(0, 20e-12, 1), vdd)
        lines += [tie(f"band{unit}", unit < band) for unit in range(31)]
        lines += [tie(f"dcc{bit}", DCC_NEUTRAL >> bit & 1) for bit in range(6)]
        lines += [tie("swap", 0)]
        lines += [
            f"vsclk_in sclk_in 0 pulse({vdd:g} 0 {FIRST_EDGE * 1e12 + 500:.1f}p 20p 20p "
            f"{4 * PERIOD * 1e12:.1f}p {8 * PERIOD * 1e12:.1f}p)",
            "xinv_sclk 0 vdd_b sclk_in sclk INVx1_ASAP7_75t_R",
            "",
            "* ---------------------------------------------------------------- ring and output path",
            f"xring vctl ring_en ck ckb nbias_ring {bands} vdd 0 ring",
            "xdiv ckb div_rst fb div2 vdd 0 div16",
            "xtrim ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 cko vdd 0 dcc_trim",
            "xclkbuf cko clk_out vdd 0 clkbuf",
            "xduty clk_out swap sclk cmp vdd 0 duty_det",
            "xload_cmp  0 vdd_b cmp  cmp_logic  INVx1_ASAP7_75t_R",
            "xload_div2 0 vdd_b div2 div2_logic INVx1_ASAP7_75t_R",
            "",
            "* ---------------------------------------------------------------- ADC sampling switch",
            "Nsw   hold clk_out vin 0 nmos_rvt l=20n nfin=16",
            "chold hold 0 20f",
            "rin   vin vmid 1k",
        ]
        saved = "v(ref) v(fb) v(clk_out) v(vctl) i(vsup) v(up) v(dn)"
    else:
        lines += [
            "* ---------------------------------------------------------------- fitted ring and divider",
            "* Bench-only stand-in fitted to the ring at this corner: a quadrature oscillator at the",
            "* divided rate, following the measured line through codes 0 and 15, so every proportional",
            "* pulse is integrated as phase. It is frozen while div_rst is high. The ring's tuning",
            "* device stays as the load on vctl, and fb keeps the divider's kit output buffer.",
            "Nvload ps_load vctl st_load 0 nmos_lvt l=20n nfin=16",
            "vps_load ps_load 0 {vdd*0.6}",
            "rst_load st_load 0 {18k*rfac}",
            f".param f_low={fitted['f_low'] / RATIO:.6e} v_low={fitted['v_low']:.6f}",
            f".param kv_fit={(fitted['f_high'] - fitted['f_low']) / (fitted['v_high'] - fitted['v_low']) / RATIO:.6e}",
            ".func rate() {6.283185*(f_low + kv_fit*(v(vctl) - v_low))*0.5*(1 - tanh(40*(v(div_rst) - vdd/2)))}",
            ".func hold_radius() {1e9*(1 - v(osc_x)*v(osc_x) - v(osc_y)*v(osc_y))}",
            "bosc_x 0 osc_x i = 1p*(-rate()*v(osc_y) + hold_radius()*v(osc_x))",
            "bosc_y 0 osc_y i = 1p*(rate()*v(osc_x) + hold_radius()*v(osc_y))",
            "cosc_x osc_x 0 1p",
            "cosc_y osc_y 0 1p",
            "* The first fb edge comes a quarter of a cycle after release",
            ".ic v(osc_x)=-1 v(osc_y)=0",
            "bfb fb_a 0 v = {vdd/2}*(1 + tanh(50*v(osc_x)))",
            "xbuf_fb 0 vdd fb_a fb BUFx2_ASAP7_75t_R",
        ]
        saved = "v(ref) v(fb) v(vctl) i(vsup) v(up) v(dn)"
    lines += [
        "",
        f".option klu method={method}",
        f".save {saved}",
        ".control",
        "set num_threads=1",
        f"tran {step_max} {stop * 1e9:.4f}n 0 {step_max} uic",
        f"wrdata {wave} {saved}",
        "echo loop_done = 1",
        ".endc",
    ]
    return "\n".join(lines)


WAVES = ["v(ref)", "v(fb)", "v(clk_out)", "v(vctl)", "i(vsup)", "v(up)", "v(dn)"]
FITTED_WAVES = ["v(ref)", "v(fb)", "v(vctl)", "i(vsup)", "v(up)", "v(dn)"]


def waves(fitted):
    return WAVES if fitted is None else FITTED_WAVES


def edges(wave, name, vdd):
    return measure.crossings(wave["time"], wave[name], vdd / 2, "rise")


def run_with_retries(name, header, netlist, workdir, make_deck, fitted):
    """Run a loop deck, finer or with the other method after a collapsed time step."""
    settings = TRANSISTOR_SETTINGS if fitted is None else FITTED_SETTINGS
    for attempt, (method, step_max) in enumerate(settings, 1):
        try:
            spice.run(name, make_deck(method, step_max), workdir, header, netlist, expect=["loop_done"])
            return
        except spice.SpiceError as error:
            if "imestep too small" not in str(error) or attempt == len(settings):
                raise
            print(f"{name}: attempt {attempt} ({method}, {step_max}) stopped, trying again", file=sys.stderr)


def start_delays(name, header, netlist, workdir, vdd, preset, lines, fitted=None):
    """Open loop: delay from divider release to the first fb edge, and from the source to ref."""
    release = FIRST_EDGE + (LOAD_EDGES + 0.3) * PERIOD
    timing = {"first_compare": release, "release": release, "stop": release + 3.2e-9}
    run_with_retries(name, header, netlist, workdir,
                     lambda method, step_max: loop_deck(vdd, preset, lines, timing, closed=False, fitted=fitted,
                                                        wave=f"{name}.txt", method=method, step_max=step_max),
                     fitted)
    wave = measure.read_wrdata(workdir / f"{name}.txt", waves(fitted))
    ref_edges, fb_edges = edges(wave, "v(ref)", vdd), edges(wave, "v(fb)", vdd)
    fb_first = fb_edges[fb_edges > release][0]
    delays = {"fb_delay": fb_first - release, "ref_delay": ref_edges[0] - FIRST_EDGE}
    if fitted is None:
        # output rate and vctl in this very deck, over the last two reference cycles
        start = timing["stop"] - 2 * PERIOD
        out_edges = edges(wave, "v(clk_out)", vdd)
        delays["f_open_ghz"] = measure.frequency(out_edges[out_edges > start]) / 1e9
        delays["v_open"] = float(wave["v(vctl)"][wave["time"] > start].mean())
    return delays


def closed_run(name, header, netlist, workdir, vdd, preset, lines, delays, phase_error, cycles, fitted=None,
               track_cycle=TRACK_CYCLE):
    """Release the divider so the first fb edge trails a reference edge by phase_error."""
    first_compare = FIRST_EDGE + delays["ref_delay"] + (LOAD_EDGES + 1) * PERIOD
    timing = {
        "first_compare": first_compare,
        "release": first_compare + phase_error - delays["fb_delay"],
        "stop": first_compare + (cycles + 0.5) * PERIOD,
        "track_cycle": track_cycle,
    }
    run_with_retries(name, header, netlist, workdir,
                     lambda method, step_max: loop_deck(vdd, preset, lines, timing, closed=True, fitted=fitted,
                                                        wave=f"{name}.txt", method=method, step_max=step_max),
                     fitted)
    return measure.read_wrdata(workdir / f"{name}.txt", waves(fitted)), timing


def compared(wave, timing, vdd):
    """Reference, fb and output edges from the first comparison on."""
    ref_edges = edges(wave, "v(ref)", vdd)
    ref_edges = ref_edges[ref_edges > timing["first_compare"] - 0.25 * PERIOD]
    return ref_edges, edges(wave, "v(fb)", vdd), edges(wave, "v(clk_out)", vdd)


def judge_settling(wave, timing, vdd):
    """Lock over the last LOCK_WINDOW cycles of the settling run, its output rate taken as 16 x fb."""
    ref_edges = edges(wave, "v(ref)", vdd)
    ref_edges = ref_edges[ref_edges > timing["first_compare"] - 0.25 * PERIOD]
    fb_edges = edges(wave, "v(fb)", vdd)
    # the fitted deck has no output clock, so fb stands for it at ratio 1
    flag, details = measure.locked(ref_edges, fb_edges, fb_edges, ratio=1, last=LOCK_WINDOW)
    return {
        "settling_locked": int(bool(flag)),
        "settling_phase_error_ps": details["phase_error"] * 1e12,
        "settling_frequency_error_ppm": details["frequency_error"] * 1e6,
    }, measure.phase_errors(ref_edges, fb_edges)


def pulse_width(time, value, level, start, stop):
    """Time that value spends above level within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"no samples between {start:.3e} and {stop:.3e}")
    return float(np.trapezoid((value[inside] > level).astype(float), time[inside]))


def judge_transistors(wave, timing, vdd):
    """Count, correction sign, lock, spur and power of the run on transistors alone."""
    time = wave["time"]
    ref_edges, fb_edges, out_edges = compared(wave, timing, vdd)
    fb_edges = fb_edges[fb_edges > ref_edges[0] - 0.5 * PERIOD]

    counts = [int(((out_edges > early) & (out_edges <= late)).sum()) for early, late in zip(fb_edges, fb_edges[1:])]
    count_ok = bool(counts) and all(count == RATIO for count in counts)

    first = ref_edges[1]
    net_pulse = (pulse_width(time, wave["v(up)"], vdd / 2, first - 0.1 * PERIOD, first + 0.4 * PERIOD)
                 - pulse_width(time, wave["v(dn)"], vdd / 2, first - 0.1 * PERIOD, first + 0.4 * PERIOD))
    before = float(np.interp(first - 10e-12, time, wave["v(vctl)"]))
    window = (time >= first) & (time <= first + SIGN_WINDOW)
    bump = float(np.trapezoid(wave["v(vctl)"][window] - before, time[window]))
    sign_ok = net_pulse > 0 and bump > 0

    flag, details = measure.locked(ref_edges, fb_edges, out_edges, ratio=RATIO, last=len(ref_edges) - 1)
    window_start = ref_edges[-SPUR_CYCLES - 1]
    spur = measure.spur_dbc(out_edges, REF_HZ, window_start, SPUR_CYCLES)
    power = measure.average_power(time, -wave["i(vsup)"], np.full_like(time, vdd),
                                  window_start, window_start + SPUR_CYCLES * PERIOD)
    return {
        "transistor_count_ok": int(count_ok),
        "transistor_cycles_counted": len(counts),
        "transistor_sign_ok": int(sign_ok),
        "transistor_net_pulse_ps": net_pulse * 1e12,
        "transistor_vctl_bump_mv_ps": bump * 1e15,
        "transistor_in_lock": int(bool(flag)),
        "transistor_phase_error_ps": details["phase_error"] * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
    }


def write_trace(workdir, wave, phase):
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
    figures = {}

    # ring at this corner, then the transistor run started in lock
    lines = ring.bias_lines(header, netlist, workdir, vdd)
    preset = ring_preset(header, netlist, workdir, vdd, lines)
    figures.update({f"preset_{key}": value for key, value in preset.items()})
    delays = start_delays("open_loop", header, netlist, workdir, vdd, preset, lines)

    # The tuning line comes from a sweep whose control nodes settle for a quarter of a
    # nanosecond only, so the code is corrected by the rate seen in the loop deck itself.
    code_hz = (preset["f_code15_ghz"] - preset["f_code0_ghz"]) / 15
    preset["code"] -= (delays["f_open_ghz"] - TARGET_GHZ) / code_hz
    figures.update({"open_loop_f_ghz": delays["f_open_ghz"], "preset_code_corrected": preset["code"]})
    wave, timing = closed_run("in_lock", header, netlist, workdir, vdd, preset, lines, delays, IN_LOCK_ERROR,
                              IN_LOCK_CYCLES, track_cycle=0)
    transistors = judge_transistors(wave, timing, vdd)
    figures.update(transistors)

    # settling run with the ring and divider fitted to their measurements
    # slope from the sweep, anchored at the rate and vctl of the open-loop run
    kv = preset["kv_ghz_per_v"] * 1e9
    fitted = {
        "v_low": delays["v_open"], "v_high": delays["v_open"] + 0.1,
        "f_low": delays["f_open_ghz"] * 1e9, "f_high": delays["f_open_ghz"] * 1e9 + 0.1 * kv,
    }
    settling_delays = start_delays("open_loop_fitted", header, netlist, workdir, vdd, preset, lines, fitted)
    wave, timing = closed_run("settling", header, netlist, workdir, vdd, preset, lines, settling_delays,
                              PHASE_ERROR, CYCLES, fitted)
    settling, phase = judge_settling(wave, timing, vdd)
    figures.update(settling)
    write_trace(workdir, wave, phase)

    figures["locked"] = int(settling["settling_locked"] and transistors["transistor_count_ok"]
                            and transistors["transistor_sign_ok"] and transistors["transistor_in_lock"])
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")


if __name__ == "__main__":
    main()
