# ----------------------------------------------------------------------------
# test_loop_model.py: loop bench comparison with the z-domain model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from model import measure, zmodel  # noqa: E402

PRESET = {"code_step_hz": 18e6, "kv_ghz_per_v": 8.2}
KICKS = {"up": 0.9e9, "down": -1.0e9}
CODE = 7.3
COMPARISONS = loop.TRANSISTOR_CYCLES + 1


def dithered():
    """Codes 7 and 8 in the first-order pattern of a 7.3 mean."""
    return np.array([8 if (cycle * 3) % 10 < 3 else 7 for cycle in range(COMPARISONS - 1)])


def stepped_run(lock_code=CODE, start=2e-12):
    fit = loop.model_fit(PRESET, lock_code, KICKS)
    return loop.follow(fit, dithered(), loop.reference_shifts(COMPARISONS), start)


def test_fit_holds_target_and_gain_one_kicks():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    assert fit.frequency(0, CODE) == pytest.approx(loop.TARGET_GHZ * 1e9)
    assert fit.frequency(0, CODE + 1) - fit.frequency(0, CODE) == pytest.approx(18e6)
    gain = zmodel.GAIN_STEPS[loop.PROP_CODE]
    assert fit.kick_up_hz == pytest.approx(0.9e9 / gain)
    assert fit.kick_down_hz == pytest.approx(1.0e9 / gain)


def test_shifts_step_the_second_window_back():
    shifts = loop.reference_shifts(COMPARISONS)
    assert shifts[loop.STEP_FIRST - 1] == 0 and shifts[loop.STEP_FIRST] == pytest.approx(30e-12)
    assert shifts[loop.STEP_FIRST + loop.STEP_CYCLES - 1] == pytest.approx(30e-12)
    assert shifts[loop.STEP_FIRST + loop.STEP_CYCLES] == 0 and shifts.size == COMPARISONS


def test_follow_starts_at_the_start_error_and_stays_at_lock():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    calm = loop.follow(fit, np.full(COMPARISONS - 1, CODE), np.zeros(COMPARISONS), 0.0)
    assert calm[0] == 0 and np.max(np.abs(calm)) < 1e-15


def test_follow_matches_the_twin_response():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    shifts = loop.reference_shifts(COMPARISONS)
    codes = np.full(COMPARISONS - 1, CODE)
    difference = loop.follow(fit, codes, shifts, 4e-12) - loop.follow(fit, codes, np.zeros_like(shifts), 4e-12)
    twin = zmodel.response(fit, loop.REF_HZ, 0, CODE, list(shifts[1:]), loop.PROP_CODE, 4e-12)
    assert np.allclose(difference[1:], twin, atol=1e-16)
    # a reference step later makes fb early by the step, then the down kick corrects it
    first = loop.STEP_FIRST
    assert difference[first] == pytest.approx(-30e-12, abs=0.5e-12)
    rate = 1 - difference[first + 1] / difference[first]
    assert rate == pytest.approx(1.0e9 / (loop.TARGET_GHZ * 1e9), rel=0.35)


def test_a_code_above_lock_drifts_fb_early():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    errors = loop.follow(fit, np.full(COMPARISONS - 1, CODE + 1), np.zeros(COMPARISONS), 0.0)
    # 18 MHz fast gives about 8 ps a cycle before the proportional path holds it
    assert errors[1] == pytest.approx(-18e6 / 6e9 * loop.PERIOD, rel=0.1)
    assert np.all(errors[1:] < 0)


@pytest.mark.parametrize("lock_code", [7.1, 7.45])
def test_lock_code_is_found_from_the_cycles_before_the_step(lock_code):
    errors = stepped_run(lock_code)
    found = loop.fit_lock_code(PRESET, KICKS, dithered(), errors)
    assert found == pytest.approx(lock_code, abs=1e-3)


def test_lock_code_needs_the_cycles_before_the_step():
    with pytest.raises(measure.MeasureError):
        loop.fit_lock_code(PRESET, KICKS, dithered()[:3], np.zeros(4))


def test_step_model_takes_the_local_code_step():
    # The run steps 24 MHz a code at the lock codes, the sweep's average 18 MHz
    local = dict(PRESET, code_step_hz=24e6)
    errors = loop.follow(loop.model_fit(local, CODE, KICKS), dithered(), loop.reference_shifts(COMPARISONS), 2e-12)
    preset = dict(PRESET, open_step_hz=24e6)
    lock_code, fit = loop.step_model(preset, KICKS, dithered(), errors)
    assert lock_code == pytest.approx(CODE, abs=1e-3)
    assert fit.slope_hz[0] == pytest.approx(24e6)
    predicted = loop.follow(fit, dithered(), loop.reference_shifts(COMPARISONS), 2e-12)
    assert loop.step_gap_pct(predicted, errors) < 0.1


def test_step_model_with_the_average_step_misses_a_dither_code():
    local = dict(PRESET, code_step_hz=24e6)
    errors = loop.follow(loop.model_fit(local, CODE, KICKS), dithered(), loop.reference_shifts(COMPARISONS), 2e-12)
    average = dict(PRESET, open_step_hz=PRESET["code_step_hz"])
    _, fit = loop.step_model(average, KICKS, dithered(), errors)
    predicted = loop.follow(fit, dithered(), loop.reference_shifts(COMPARISONS), 2e-12)
    assert loop.step_gap_pct(predicted, errors) > 3


def test_step_model_needs_the_rate_runs_step():
    with pytest.raises(KeyError):
        loop.step_model(PRESET, KICKS, dithered(), stepped_run())


def test_step_gap_is_zero_for_the_model_itself():
    errors = stepped_run()
    assert loop.step_gap_pct(errors, errors) == pytest.approx(0.0, abs=1e-9)


def test_step_gap_catches_a_halved_correction():
    model = stepped_run()
    slow = model.copy()
    for first in (loop.STEP_FIRST, loop.STEP_FIRST + loop.STEP_CYCLES):
        window = slice(first, first + loop.STEP_CYCLES)
        slow[window] = model[first] + 0.5 * (model[window] - model[first])
    assert loop.step_gap_pct(model, slow) > 20


def test_step_gap_catches_a_swapped_sign():
    model = stepped_run()
    assert loop.step_gap_pct(model, -model) > 100


def test_settling_error_zero_for_the_model_itself():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    acc = int(round(CODE * 1024))
    run = zmodel.run_locked(fit, loop.REF_HZ, 0, loop.MODEL_CYCLES - 1, acc, loop.PROP_CODE,
                            start_error_s=100e-12, schedule=zmodel.GainSchedule())
    errors = np.concatenate(([100e-12], run.errors))
    assert loop.settling_model_error(fit, CODE, errors) == pytest.approx(0.0, abs=1e-6)
    # a loop that ignores its error keeps the start error
    assert loop.settling_model_error(fit, CODE, np.full_like(errors, 100e-12)) > 50


def test_short_or_garbled_inputs_raise():
    with pytest.raises((ValueError, IndexError)):
        loop.step_gap_pct(np.zeros(3), np.zeros(3))
    with pytest.raises(ValueError):
        loop.model_fit({"code_step_hz": float("nan"), "kv_ghz_per_v": 8.2}, CODE, KICKS)
    with pytest.raises(zmodel.ModelError):
        zmodel.follow(loop.model_fit(PRESET, CODE, KICKS), loop.REF_HZ, 0, [7, 7], [0.0], loop.PROP_CODE)


def test_transistor_step_is_fine_only_above_the_nominal_supply():
    assert loop.transistor_step(0.735) == "1p"
    assert loop.transistor_step(0.700) == "2p"
    assert loop.transistor_step(0.665) == "2p"


# ---------------------------------------------------------------- settling run length
def test_settle_cycle_known_answers():
    errors = np.array([100, 60, -20, 12, -5, 3, 1]) * 1e-12
    assert loop.settle_cycle(errors, 13.3e-12) == 3
    assert loop.settle_cycle(errors, 25e-12) == 2
    assert loop.settle_cycle(-errors, 13.3e-12) == 3
    assert loop.settle_cycle(errors, 200e-12) == 0
    assert loop.settle_cycle(np.array([100, 1, 20]) * 1e-12, 13.3e-12) is None


@pytest.mark.parametrize("errors", [np.array([]), np.array([1e-12, np.nan])])
def test_settle_cycle_garbled_raises(errors):
    with pytest.raises(measure.MeasureError):
        loop.settle_cycle(errors, 13.3e-12)


def test_settling_run_covers_the_model_settle_and_the_window():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    cycles, settled = loop.settling_cycles(fit, CODE)
    assert settled is not None and 5 < settled <= 32
    assert settled + loop.SETTLE_MARGIN + loop.LOCK_WINDOW <= cycles <= loop.SETTLING_CAP
    # a preset off by the spread settles later than one at the lock code
    late = loop.settling_model(fit, CODE - loop.PRESET_SPREAD, loop.SETTLING_ERROR, loop.SETTLING_CAP)
    assert loop.settle_cycle(late, loop.SETTLE_FRACTION * loop.PERIOD) in (None, *range(settled + 1, 97))
    # a loop without its proportional kick never settles, so the run takes the cap
    weak = loop.model_fit(PRESET, CODE, {"up": 1e6, "down": -1e6})
    assert loop.settling_cycles(weak, CODE) == (loop.SETTLING_CAP, None)


def test_settling_plan_rejects_a_run_shorter_than_the_window():
    fit = {"f0": 6e9, "v0": 0.35, "k_lin": 8e9, "k_quad": 0.0, "tau": 1e-11}
    plan = loop.settling_plan(fit, 0.35, 40)
    assert len(plan["edges"]) == 42
    with pytest.raises(ValueError):
        loop.settling_plan(fit, 0.35, loop.LOCK_WINDOW)
    with pytest.raises(ValueError):
        loop.settling_plan(fit, 0.35, loop.SETTLING_CAP + 1)


# ---------------------------------------------------------------- gain schedule at each corner
# Kicks at gain 1.5, low and high ends of the loop bench's range, and the code
# step from the band step and the DAC reach at 6 GHz
CORNERS = {
    "tt": {"up": (892e6, 951e6), "down": (965e6, 1003e6), "step": 179e6 * 1.60 / 15},
    "ss": {"up": (560e6, 632e6), "down": (708e6, 729e6), "step": 155e6 * 1.42 / 15},
    "ff": {"up": (1144e6, 1195e6), "down": (1142e6, 1209e6), "step": 200e6 * 1.66 / 15},
}
HALF_BAND = 0.005 / loop.REF_HZ


def settling_cases():
    for corner, figures in CORNERS.items():
        for up, down in ((figures["up"][0], figures["down"][1]), (figures["up"][1], figures["down"][0])):
            for gain in (0.91, 1.0, 1.09):
                for start in (110e-12, -110e-12):
                    yield pytest.param(up, down, figures["step"] * gain, start,
                                       id=f"{corner}-{up / 1e6:.0f}-{down / 1e6:.0f}-{gain}-{start * 1e12:+.0f}")


@pytest.mark.parametrize("up, down, step, start", list(settling_cases()))
def test_schedule_settles_a_110ps_start(up, down, step, start):
    fit = loop.model_fit({"code_step_hz": step, "kv_ghz_per_v": 8.0}, CODE, {"up": up, "down": -down})
    errors = loop.settling_model(fit, CODE, start, 64)
    settled = loop.settle_cycle(errors, HALF_BAND)
    overshoot = float(np.max(-np.sign(start) * errors))
    assert settled is not None and settled <= 32
    assert overshoot < 20e-12


def test_fixed_acquisition_gain_winds_up():
    fit = loop.model_fit({"code_step_hz": CORNERS["ss"]["step"], "kv_ghz_per_v": 8.0}, CODE,
                         {"up": 596e6, "down": -718e6})
    run = zmodel.run_locked(fit, loop.REF_HZ, 0, 40, int(CODE * 1024), loop.PROP_CODE, track=False,
                            start_error_s=110e-12)
    assert -np.min(run.errors) > 20e-12


def test_drift_check_sees_a_preset_off_by_most_of_a_code():
    free = np.zeros(loop.STEP_FIRST)
    codes = dithered()
    run = loop.follow(loop.model_fit(PRESET, CODE, KICKS), codes, free, 2e-12)
    exact = loop.follow(loop.model_fit(PRESET, CODE, KICKS), codes, free, 2e-12)
    assert measure.gap_per_cycle(run, exact) == pytest.approx(0.0, abs=1e-15)
    # a ring that meets the target 0.7 of a code higher than the model's is slow, so fb falls behind
    low = loop.follow(loop.model_fit(PRESET, CODE - 0.7, KICKS), codes, free, 2e-12)
    high = loop.follow(loop.model_fit(PRESET, CODE + 0.7, KICKS), codes, free, 2e-12)
    assert measure.gap_per_cycle(high, exact) > loop.DRIFT_LIMIT
    assert measure.gap_per_cycle(low, exact) < -loop.DRIFT_LIMIT


# ---------------------------------------------------------------- PFD offset in the drift check
def pulse_wave(up_widths, dn_widths, vdd=0.7):
    """up and dn lines of a few reference cycles, each pulse starting 0.2 ns after its edge."""
    edges = np.arange(len(up_widths) + 1) * loop.PERIOD + 1e-9
    time = np.arange(0.0, edges[-1] + loop.PERIOD, 0.25e-12)
    up, dn = np.zeros_like(time), np.zeros_like(time)
    for edge, high_up, high_dn in zip(edges, up_widths, dn_widths):
        up[(time >= edge + 0.2e-9) & (time < edge + 0.2e-9 + high_up)] = vdd
        dn[(time >= edge + 0.2e-9) & (time < edge + 0.2e-9 + high_dn)] = vdd
    return {"time": time, "v(xcore.xfront.up)": up, "v(xcore.xfront.dn)": dn}, edges


def test_pfd_offset_known_answer_and_sign():
    errors = np.array([3e-12, -1e-12, -2e-12, 0.5e-12])
    common = 70e-12
    offset = 4.9e-12
    up = common + np.maximum(errors + offset, 0)
    dn = common + np.maximum(-(errors + offset), 0)
    wave, edges = pulse_wave(up, dn)
    assert loop.pfd_offset(wave, edges, errors, 0.7) == pytest.approx(offset, abs=0.3e-12)
    swapped = {"time": wave["time"], "v(xcore.xfront.up)": wave["v(xcore.xfront.dn)"],
               "v(xcore.xfront.dn)": wave["v(xcore.xfront.up)"]}
    assert loop.pfd_offset(swapped, edges, -errors, 0.7) == pytest.approx(-offset, abs=0.3e-12)


def test_pfd_offset_garbled_input_fails():
    errors = np.array([3e-12, -1e-12])
    wave, edges = pulse_wave([75e-12, 70e-12], [70e-12, 72e-12])
    with pytest.raises(measure.MeasureError):
        loop.pfd_offset(wave, edges[:-1], errors, 0.7)
    with pytest.raises(KeyError):
        loop.pfd_offset({"time": wave["time"]}, edges, errors, 0.7)


def test_follow_offset_zero_is_follow_and_late_pfd_runs_fast():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    codes = dithered()[:6]
    plain = loop.follow(fit, codes, np.zeros(codes.size), 2e-12)
    assert np.allclose(loop.follow_offset(fit, codes, 2e-12, 0.0), plain, atol=1e-16)
    late = loop.follow_offset(fit, codes, 2e-12, 5e-12)
    assert late[0] == pytest.approx(2e-12)
    # a PFD that sees fb late pumps up, so the ring gains on the reference
    assert np.all(np.diff(late - plain) < 0)
    early = loop.follow_offset(fit, codes, 2e-12, -5e-12)
    assert np.all(np.diff(early - plain) > 0)


# ---------------------------------------------------------------- drift model from the run's own cycles
def ring_edges(ref_edges, rates, jumps, at=0.3e-9, grid=0.05e-12):
    """Output edges of a ring at rates[k] in cycle k that jumps by jumps[k] cycles at k's edge plus at."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    time = np.arange(ref_edges[0] - 0.5e-9, ref_edges[-1] + 0.5e-9, grid)
    cycle = np.clip(np.searchsorted(ref_edges, time, side="right") - 1, 0, len(rates) - 1)
    phase = np.cumsum(np.asarray(rates, dtype=float)[cycle]) * grid
    for edge, jump in zip(ref_edges, jumps):
        phase += jump * (time >= edge + at)
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, time)


REF_EDGES = 1e-9 + np.arange(4) * loop.PERIOD


@pytest.mark.parametrize("order", [(6.00e9, 6.02e9, 5.99e9), (5.99e9, 6.02e9, 6.00e9)])
def test_cycle_phase_reads_each_rate_and_the_pulse_phase(order):
    jumps = (0.0, 0.02, -0.01, 0.0)
    edges = ring_edges(REF_EDGES, order, jumps)
    rates, moved = loop.cycle_phase(edges, REF_EDGES, 6e9)
    assert np.allclose(rates, order, rtol=2e-5)
    # A phase gained before the quiet part is a positive move and a lost one
    # negative. The phase at a reference edge is interpolated between output
    # edges across the rate change, which costs a few hundredths of a ps.
    assert np.allclose(moved, np.array(jumps[:3]) / 6e9, atol=0.1e-12)


def test_cycle_phase_garbled_input_fails():
    edges = ring_edges(REF_EDGES, (6e9, 6e9, 6e9), (0, 0, 0, 0))
    with pytest.raises(measure.MeasureError):
        loop.cycle_phase(edges[:40], REF_EDGES, 6e9)
    with pytest.raises(measure.MeasureError):
        loop.cycle_phase(edges[::-1], REF_EDGES, 6e9)
    with pytest.raises(measure.MeasureError):
        loop.cycle_phase(edges, REF_EDGES[:1], 6e9)


@pytest.mark.parametrize("codes", [(8, 9, 8, 8), (9, 8, 9, 9)])
def test_run_code_step_known_answer_in_both_orders(codes):
    rates = np.array([6.000e9 + 23e6 * (code - 8) for code in codes])
    home = codes[0]
    assert loop.run_code_step(rates, codes, home) == pytest.approx(23e6)
    assert loop.run_code_step([6.000e9, 6.046e9], [8, 10], 8) == pytest.approx(23e6)
    assert loop.run_code_step([6.046e9, 6.000e9], [10, 8], 10) == pytest.approx(23e6)


def test_run_code_step_needs_its_home_code():
    assert loop.run_code_step([6.0e9, 6.0e9], [8, 8], 8) is None
    with pytest.raises(measure.MeasureError):
        loop.run_code_step([6.0e9, 6.02e9], [9, 10], 8)
    with pytest.raises(measure.MeasureError):
        loop.run_code_step([6.0e9], [8, 9], 8)
    with pytest.raises(measure.MeasureError):
        loop.run_code_step([6.0e9, np.nan], [8, 9], 8)


def code_wave(changes, vdd=0.7):
    """DAC code lines of a run whose code becomes value at each (time, value)."""
    time = np.arange(0.0, 12e-9, 1e-12)
    code = np.full(time.size, 7)
    for when, value in changes:
        code[time >= when] = value
    return {"time": time, **{f"v(dac_code{bit})": vdd * (code >> bit & 1) for bit in range(4)}}


def test_code_arrival_takes_the_last_change_after_each_edge():
    edges = REF_EDGES
    # 9 to 10 passes through 8 for 2 ps, as the code lines cross apart
    wave = code_wave([(edges[0] + 12e-12, 9), (edges[1] + 15e-12, 8), (edges[1] + 17e-12, 10),
                      (edges[3] + 14e-12, 9)])
    assert loop.code_arrival(wave, edges, 0.7) == pytest.approx(np.mean([12e-12, 17e-12, 14e-12]), abs=1.1e-12)
    assert loop.code_arrival(code_wave([]), edges, 0.7) is None
    with pytest.raises(KeyError):
        loop.code_arrival({"time": wave["time"]}, edges, 0.7)


@pytest.mark.parametrize("offset", [4e-12, -6e-12])
def test_proportional_offset_known_answer_with_its_own_kick(offset):
    kicks = {"up": 0.9e9, "down": -0.6e9}
    errors = np.array([1.5e-12, -2e-12, 0.5e-12, 3e-12])
    pulse = errors + offset
    moved = np.where(pulse > 0, 0.9e9, 0.6e9) * pulse / 6e9
    assert loop.proportional_offset(moved, errors, kicks, 6e9) == pytest.approx(offset, abs=1e-16)
    swapped = {"up": 0.6e9, "down": -0.9e9}
    assert abs(loop.proportional_offset(moved, errors, swapped, 6e9) - offset) > 1e-12


def test_proportional_offset_garbled_input_fails():
    kicks = {"up": 0.9e9, "down": -0.9e9}
    with pytest.raises(measure.MeasureError):
        loop.proportional_offset([1e-13], [1e-12, 2e-12], kicks, 6e9)
    with pytest.raises(measure.MeasureError):
        loop.proportional_offset([np.nan], [1e-12], kicks, 6e9)
    with pytest.raises(measure.MeasureError):
        loop.proportional_offset([1e-9], [1e-12], kicks, 6e9)


def test_drift_model_meets_the_rate_run_at_its_start_code():
    preset = dict(PRESET, start_code=8, start_hz=5.995e9)
    fit = loop.drift_model(preset, KICKS, 23e6, 15e-12, 60e-12)
    assert fit.frequency(0, 8) == pytest.approx(5.995e9)
    assert fit.frequency(0, 9) - fit.frequency(0, 8) == pytest.approx(23e6)
    assert fit.code_delay_s == pytest.approx(15e-12) and fit.control_tau_s == pytest.approx(60e-12)


def test_drift_model_sees_a_rate_run_off_by_a_third_of_a_code():
    preset = dict(PRESET, start_code=8, start_hz=6.0e9 - 0.3 * 23e6)
    true = loop.drift_model(preset, KICKS, 23e6, 15e-12, 60e-12)
    codes = np.array([8, 8, 9, 8])
    run = loop.follow_offset(true, codes, 1e-12, 3e-12)
    for shift, sign in ((-0.3, -1), (0.3, 1)):
        # rate runs that call the ring slower than it is put the run's fb ahead of the model's
        told = loop.drift_model(dict(preset, start_hz=preset["start_hz"] + shift * 23e6), KICKS, 23e6, 15e-12, 60e-12)
        gap = measure.gap_per_cycle(run, loop.follow_offset(told, codes, 1e-12, 3e-12))
        assert sign * gap > loop.DRIFT_LIMIT


def test_printed_figures_are_read_back_and_an_empty_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("bands0_01: no operating point with 'klu', trying the next solver setting\n"
                   "preset_band = 18.0000\nkick_down_mhz = -925.3159\nsweep_settings = 5\nsmall = 1.5e-3\n")
    assert loop.printed_figures(log) == {"preset_band": 18.0, "kick_down_mhz": -925.3159, "sweep_settings": 5.0,
                                         "small": 1.5e-3}
    log.write_text("run stopped\n")
    with pytest.raises(measure.MeasureError):
        loop.printed_figures(log)
    with pytest.raises(OSError):
        loop.printed_figures(tmp_path / "absent.log")


def test_rejudge_of_a_folder_without_waves_fails(tmp_path):
    (tmp_path / "command.log").write_text("preset_band = 18.0000\n")
    (tmp_path / "header.spice").write_text("* corner\n")
    with pytest.raises(measure.MeasureError):
        loop.rejudge(tmp_path)
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    with pytest.raises(KeyError):
        loop.rejudge(tmp_path)


def cycle_code_wave(codes, vdd=0.7):
    """DAC code lines that take codes[k] 20 ps after reference edge k, and the edges."""
    edges = 1e-9 + np.arange(len(codes) + 1) * loop.PERIOD
    time = np.arange(0.0, edges[-1] + 0.6 * loop.PERIOD, 2e-12)
    code = np.full(time.size, 7)
    for edge, value in zip(edges, codes):
        code[time >= edge + 20e-12] = value
    return {"time": time, **{f"v(dac_code{bit})": vdd * (code >> bit & 1) for bit in range(4)}}, edges


@pytest.mark.parametrize("tail, mean", [((8, 8, 9), 8 + 1 / 3), ((9, 9, 8), 9 - 1 / 3)])
def test_settling_lock_code_is_the_mean_over_the_judged_window(tail, mean):
    codes = [3] * 5 + list(tail) * 16
    wave, edges = cycle_code_wave(codes)
    # sixteen cycles of a three-cycle pattern, so close to its mean but not on it
    window = codes[-loop.LOCK_WINDOW:]
    assert loop.settling_lock_code(wave, edges, 0.7) == pytest.approx(np.mean(window))
    assert abs(loop.settling_lock_code(wave, edges, 0.7) - mean) < 0.05


def test_settling_lock_code_needs_the_whole_window():
    wave, edges = cycle_code_wave([8] * loop.LOCK_WINDOW)
    with pytest.raises(measure.MeasureError):
        loop.settling_lock_code(wave, edges[:-2], 0.7)
    with pytest.raises(measure.MeasureError):
        loop.settling_lock_code({**wave, "time": wave["time"][:100],
                                 **{f"v(dac_code{bit})": wave[f"v(dac_code{bit})"][:100] for bit in range(4)}},
                                edges, 0.7)


def test_second_step_is_judged_on_its_own_response():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    codes = np.full(COMPARISONS - 1, CODE)
    errors = loop.follow(fit, codes, loop.reference_shifts(COMPARISONS), 0.0)
    references = loop.step_references(fit, codes, COMPARISONS, 0.0)
    first, second = loop.STEP_FIRST, loop.STEP_FIRST + loop.STEP_CYCLES
    plus = errors - references["plus"]
    minus = errors - references["minus"]
    assert plus[first] == pytest.approx(-30e-12, rel=0.02)
    assert minus[second] == pytest.approx(30e-12, rel=0.1)
    assert np.max(np.abs(minus[:second])) < 1e-15
    # the unshifted run leaves the second step starting from the first one's residual
    assert abs(plus[second]) < 0.8 * abs(minus[second])
    for window, expected in ((plus[first:first + loop.STEP_CYCLES], KICKS["down"]),
                             (minus[second:second + loop.STEP_CYCLES], KICKS["up"])):
        flag, mean, _ = measure.step_settles(window, abs(expected) / loop.TARGET_GHZ / 1e9,
                                             cycles=loop.STEP_CYCLES - 1)
        assert flag


def test_second_step_that_does_not_correct_fails():
    fit = loop.model_fit(PRESET, CODE, KICKS)
    codes = np.full(COMPARISONS - 1, CODE)
    references = loop.step_references(fit, codes, COMPARISONS, 0.0)
    second = loop.STEP_FIRST + loop.STEP_CYCLES
    frozen = references["minus"].copy()
    frozen[second:] += 30e-12
    minus = frozen - references["minus"]
    flag, mean, _ = measure.step_settles(minus[second:second + loop.STEP_CYCLES], 0.15, cycles=loop.STEP_CYCLES - 1)
    assert not flag and mean == pytest.approx(0.0, abs=1e-9)


def test_pulse_level_is_the_slope_of_area_against_width():
    widths = np.array(loop.PULSES)
    level = -0.128
    areas = level * (widths - 5e-12)
    assert loop.pulse_level(widths, areas) == pytest.approx(level)
    assert loop.pulse_level(widths, -areas) == pytest.approx(-level)
    # twice the level is told apart
    assert loop.pulse_level(widths, 2 * areas) == pytest.approx(2 * level)


def test_pulse_level_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        loop.pulse_level([20e-12], [1e-12])
    with pytest.raises(measure.MeasureError):
        loop.pulse_level([20e-12, 40e-12], [1e-12, float("nan")])
    with pytest.raises(measure.MeasureError):
        loop.pulse_level([20e-12, 20e-12], [1e-12, 2e-12])


def test_start_point_rounds_the_preset_and_takes_that_run_rate():
    assert loop.start_point(5.4, 5, 5.99e9, 20e6) == {"start_code": 5, "start_hz": 5.99e9}
    assert loop.start_point(5.6, 5, 5.99e9, 20e6) == {"start_code": 6, "start_hz": pytest.approx(6.01e9)}
    assert loop.start_point(-0.7, 0, 5.99e9, 20e6)["start_code"] == 0
    assert loop.start_point(15.8, 14, 5.99e9, 20e6)["start_code"] == 15


def loop_edges(sizes, shifts):
    """clk_out edges at the target rate and an fb edge after each group of the given sizes, moved by shifts."""
    out = 0.5e-9 + np.arange(sum(sizes) + 40) / (loop.TARGET_GHZ * 1e9)
    index = 3 + np.concatenate(([0], np.cumsum(sizes)))
    return np.asarray(out[index] + np.resize(shifts, index.size)), out


def test_count_meets_the_ratio_with_edges_on_either_side_of_fb():
    fb, out = loop_edges([16] * 15, [0.7e-12, -0.7e-12, 0.04e-12, -0.3e-12])
    figures = loop.count_figures(fb, out)
    assert figures["transistor_count_ok"] == 1
    assert figures["transistor_cycles_counted"] == 15
    assert figures["transistor_count_low"] == figures["transistor_count_high"] == 16
    assert figures["transistor_count_offset_ps"] == pytest.approx(-0.5e3 / loop.TARGET_GHZ, abs=1.0)


def test_count_misses_on_15_or_17_edges():
    for sizes in ([16] * 7 + [15] + [16] * 7, [16] * 3 + [17] + [16] * 11):
        fb, out = loop_edges(sizes, [0.5e-12, -0.5e-12])
        figures = loop.count_figures(fb, out)
        assert figures["transistor_count_ok"] == 0
        assert (figures["transistor_count_low"], figures["transistor_count_high"]) == (min(sizes), max(sizes))


def test_count_refuses_missing_edges():
    fb, out = loop_edges([16] * 15, [0.2e-12])
    with pytest.raises(measure.MeasureError):
        loop.count_figures(fb, out[out < fb[-1] - 2e-10])
    with pytest.raises(measure.MeasureError):
        loop.count_figures(fb[:1], out)
    with pytest.raises(measure.MeasureError):
        loop.count_figures(fb, out[::-1])
