# ----------------------------------------------------------------------------
# test_zmodel.py: sampled loop model, ring fit and integral-path mirror
# ----------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import zmodel
from model.zmodel import ModelError, RingFit

ROOT = Path(__file__).resolve().parents[1]
REF = 375e6
BAND = 19


def make_fit(kick_up=0.9e9, kick_down=0.5e9, tau=0.0, curve=0.0):
    return RingFit(corner="tt", base_hz=[2.6e9 + 0.175e9 * band for band in range(32)],
                   slope_hz=[18e6] * 32, curve_hz=[curve] * 32, kv_hz_per_v=8.2e9,
                   kick_up_hz=kick_up, kick_down_hz=kick_down, control_tau_s=tau)


def locked_code(fit, band=BAND, ref=REF):
    return fit.code_for(band, 16 * ref)


# ---------------------------------------------------------------- ring fit
def test_frequency_follows_base_slope_and_curve():
    fit = make_fit(curve=0.1e6)
    assert fit.frequency(3, 10) == pytest.approx(2.6e9 + 3 * 0.175e9 + 10 * 18e6 + 100 * 0.1e6)
    assert fit.code_for(3, fit.frequency(3, 6.3)) == pytest.approx(6.3)


def test_fit_round_trip_keeps_every_field(tmp_path):
    fit = make_fit(tau=0.1e-9)
    fit.save(tmp_path / "fit.json", note="made by the test")
    again = RingFit.load(tmp_path / "fit.json")
    assert again == fit
    assert json.loads((tmp_path / "fit.json").read_text())["generated"] == "made by the test"


@pytest.mark.parametrize("change", [
    {"base_hz": [1e9] * 31},
    {"slope_hz": ["fast"] * 32},
    {"kick_up_hz": -0.5e9},
    {"kick_down_hz": float("nan")},
    {"control_tau_s": -1e-12},
    {"code_delay_s": -1e-12},
    {"code_delay_s": "late"},
    {"corner": ""},
])
def test_bad_fit_raises(change):
    fields = {"corner": "tt", "base_hz": [4e9] * 32, "slope_hz": [18e6] * 32, "curve_hz": [0.0] * 32,
              "kv_hz_per_v": 8e9, "kick_up_hz": 0.9e9, "kick_down_hz": 0.9e9, "control_tau_s": 0.0}
    fields.update(change)
    with pytest.raises(ModelError):
        RingFit(**fields)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}',
                                  '{"corner": "tt", "base_hz": [], "spare": 1}'])
def test_garbled_or_missing_fit_file_raises(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        RingFit.load(path)
    with pytest.raises(ModelError):
        RingFit.load(tmp_path / "absent.json")


def test_code_outside_the_dac_raises():
    with pytest.raises(ModelError):
        make_fit().frequency(3, 15.5)
    with pytest.raises(ModelError):
        make_fit().frequency(32, 3)


# ---------------------------------------------------------------- one cycle
def test_locked_loop_keeps_one_edge_at_the_reference():
    fit = make_fit()
    loop = zmodel.Loop(fit, REF, phase_error_s=1e-15)
    rate = fit.frequency(BAND, locked_code(fit))
    for _ in range(20):
        cycle = loop.step_at(rate, True, 1)
        assert len(cycle.fb_edges) == 1
        assert abs(cycle.phase_error_s) < 1e-14
        assert cycle.f_out_hz == pytest.approx(16 * REF, rel=1e-6)


def test_fast_ring_pulls_fb_early_by_its_rate_error():
    fit = make_fit()
    code = round(locked_code(fit))
    rate = fit.frequency(BAND, code)
    loop = zmodel.Loop(fit, REF)
    errors = [loop.step(BAND, code, False, 1).phase_error_s for _ in range(4)]
    drift = 16 / rate - 1 / REF
    assert np.allclose(np.diff(errors), drift, rtol=1e-6)
    sign = int(rate < 16 * REF)
    assert [loop.step(BAND, code, False, 1).bb for _ in range(2)] == [sign, sign]


def test_late_fb_is_pulled_in_by_the_up_kick_and_early_by_the_down_kick():
    fit = make_fit(kick_up=0.9e9, kick_down=0.5e9)
    rate = fit.frequency(BAND, locked_code(fit))
    late = zmodel.Loop(fit, REF, phase_error_s=20e-12)
    first, second = (late.step_at(rate, True, 1) for _ in range(2))
    assert first.bb == 1 and first.fb_edges[0] == pytest.approx(20e-12 * rate / (rate + 0.9e9))
    assert second.phase_error_s / first.phase_error_s == pytest.approx(rate / (rate + 0.9e9), rel=1e-6)

    early = zmodel.Loop(fit, REF, phase_error_s=-20e-12)
    first, second = (early.step_at(rate, True, 3) for _ in range(2))
    assert first.bb == 0 and first.phase_error_s < 0
    assert second.phase_error_s / first.phase_error_s == pytest.approx(1 - 1.5 * 0.5e9 / rate, rel=1e-6)


def test_bb_offset_moves_the_decision():
    fit = make_fit()
    rate = fit.frequency(BAND, locked_code(fit))
    assert zmodel.Loop(fit, REF, phase_error_s=2e-12).step_at(rate, False, 1).bb == 1
    assert zmodel.Loop(fit, REF, phase_error_s=2e-12, bb_offset_s=3e-12).step_at(rate, False, 1).bb == 0


def test_edges_count_the_ring_divided_by_the_ratio():
    fit = make_fit()
    loop = zmodel.Loop(fit, 120e6)
    cycles = [loop.step(31, 15, False, 1) for _ in range(32)]
    count = sum(len(cycle.fb_edges) for cycle in cycles)
    assert count == pytest.approx(32 / 120e6 * fit.frequency(31, 15) / 16, abs=1)
    assert all(0 <= edge < 1 / 120e6 for cycle in cycles for edge in cycle.fb_edges)


def test_stopped_ring_gives_no_edges():
    fit = make_fit()
    loop = zmodel.Loop(fit, REF)
    cycle = loop.step(BAND, 4, False, 1, ring_en=False)
    assert cycle.fb_edges == [] and cycle.bb == 1 and cycle.f_out_hz == 0
    assert len(loop.step(BAND, 4, False, 1).fb_edges) == 1


@pytest.mark.parametrize("band, code, gain", [(32, 4, 1), (-1, 4, 1), (3, 16, 1), (3, 4.5, 1), (3, 4, 4),
                                              (3, True, 1)])
def test_bad_controls_raise(band, code, gain):
    with pytest.raises(ModelError):
        zmodel.Loop(make_fit(), REF).step(band, code, True, gain)


def test_control_pole_keeps_the_kick_area():
    sharp = zmodel.phase_step(make_fit(), REF, BAND, 4.2, 30e-12, 6)
    slow = zmodel.phase_step(make_fit(tau=0.1e-9), REF, BAND, 4.2, 30e-12, 6)
    assert np.allclose(sharp, slow, atol=0.2e-12)


def test_code_delay_holds_the_last_rate_for_its_own_time():
    fit = make_fit()
    rate = fit.frequency(BAND, locked_code(fit))
    step = 18e6
    plain, late = zmodel.Loop(fit, REF), zmodel.Loop(replace(fit, code_delay_s=0.2e-9), REF)
    rates = [rate, rate + step, rate, rate - step, rate]
    plain_errors = [plain.step_at(value, False, 1).phase_error_s for value in rates]
    late_errors = [late.step_at(value, False, 1).phase_error_s for value in rates]
    lag = np.array(late_errors) - np.array(plain_errors)
    # a faster code reaches the ring late, so fb falls behind by its step over the delay
    assert lag[1] == pytest.approx(step * 0.2e-9 / rate, rel=0.01)
    assert lag[3] == pytest.approx(-step * 0.2e-9 / rate, rel=0.01)
    # the old code's share returns when the next code arrives as late
    assert abs(lag[2]) < 1e-16 and abs(lag[4]) < 1e-16


def test_code_delay_leaves_a_steady_code_alone():
    fit = make_fit()
    rate = fit.frequency(BAND, locked_code(fit)) + 5e6
    plain = zmodel.Loop(fit, REF, phase_error_s=3e-12)
    late = zmodel.Loop(replace(fit, code_delay_s=0.3e-9), REF, phase_error_s=3e-12)
    for _ in range(6):
        assert late.step_at(rate, True, 3).phase_error_s == pytest.approx(plain.step_at(rate, True, 3).phase_error_s,
                                                                         abs=1e-18)


# ---------------------------------------------------------------- step and bandwidth
def test_phase_step_decays_by_the_kick_of_its_own_sign():
    fit = make_fit(kick_up=0.9e9, kick_down=0.5e9)
    code = locked_code(fit)
    rate = 16 * REF
    later = zmodel.phase_step(fit, REF, BAND, code, 30e-12, 5, settle=3)
    assert later[0] == pytest.approx(-30e-12, rel=1e-6)
    assert np.allclose(later[1:] / later[:-1], 1 - 0.5e9 / rate, rtol=1e-6)
    earlier = zmodel.phase_step(fit, REF, BAND, code, -30e-12, 5)
    assert earlier[0] > 0
    assert np.allclose(earlier[1:] / earlier[:-1], rate / (rate + 0.9e9), rtol=1e-6)


@pytest.mark.parametrize("gain, scale", [(1, 1.0), (3, 1.5), (0, 0.75)])
def test_bandwidth_follows_the_kick(gain, scale):
    fit = make_fit(kick_up=0.6e9, kick_down=0.6e9)
    expected = scale * 0.6e9 / (2 * math.pi * 16)
    assert zmodel.bandwidth(fit, REF, BAND, locked_code(fit), gain) == pytest.approx(expected, rel=0.06)


def test_bandwidth_does_not_follow_the_reference():
    fit = make_fit(kick_up=0.6e9, kick_down=0.6e9)
    band = fit.band_for(4e9)
    low = zmodel.bandwidth(fit, 250e6, band, locked_code(fit, band, 250e6))
    assert low == pytest.approx(zmodel.bandwidth(fit, REF, BAND, locked_code(fit)), rel=0.1)


def test_error_gain_is_high_pass():
    fit = make_fit(kick_up=0.6e9, kick_down=0.6e9)
    transfer = zmodel.Transfer(fit, REF, BAND, locked_code(fit))
    low, high = transfer.error_gain([0.1e6, 100e6])
    assert low < 0.03 and high > 0.9


# ---------------------------------------------------------------- integral path
def test_accumulator_clamps_at_both_ends():
    accumulator = zmodel.Accumulator()
    for _ in range(200):
        accumulator.clock(1)
    assert accumulator.value == zmodel.ACC_MAX and accumulator.at_high
    for _ in range(2000):
        accumulator.clock(0, track=True)
    assert accumulator.value == 0 and accumulator.at_low
    accumulator.clock(0, load=True, load_value=16000)
    assert accumulator.value == zmodel.ACC_MAX


def test_schedule_starts_low_and_raises_after_a_long_run():
    schedule = zmodel.GainSchedule()
    schedule.clock(1, load=True)
    gains = []
    for _ in range(30):
        gains.append(schedule.ki())
        schedule.clock(1)
    assert gains[:zmodel.RUN_LIMIT] == [zmodel.KI_TRACK] * zmodel.RUN_LIMIT
    assert gains[zmodel.RUN_LIMIT:] == [zmodel.KI_ACQUIRE] * (30 - zmodel.RUN_LIMIT)


def test_schedule_halves_at_each_change_and_restarts_on_load():
    schedule = zmodel.GainSchedule()
    for _ in range(zmodel.RUN_LIMIT + 1):
        schedule.clock(0)
    gains = []
    for bit in (1, 0, 1, 0, 1):
        gains.append(schedule.ki())
        schedule.clock(bit)
    assert gains == [64, 32, 16, 8, 8]
    for _ in range(zmodel.RUN_LIMIT + 1):
        schedule.clock(1)
    assert schedule.ki() == 64 and schedule.ki(track=True) == 8
    schedule.clock(1, hold=True)
    assert schedule.ki() == 64
    schedule.clock(1, load=True)
    assert schedule.ki() == 8


def test_schedule_never_below_the_tracking_gain():
    schedule = zmodel.GainSchedule(ki_acquire=12, ki_track=8)
    for _ in range(zmodel.RUN_LIMIT + 1):
        schedule.clock(1)
    assert schedule.ki() == 12
    schedule.clock(0)
    assert schedule.ki() == 8


def test_schedule_rejects_garbled_settings():
    with pytest.raises(zmodel.ModelError):
        zmodel.GainSchedule(ki_acquire=300)
    with pytest.raises(zmodel.ModelError):
        zmodel.GainSchedule(run_limit=0)


@pytest.mark.parametrize("acc", [0, 1, 5 * 1024 + 37, 7680, 15 * 1024])
def test_modulator_mean_is_the_accumulator(acc):
    modulator = zmodel.Modulator()
    codes = [modulator.clock(acc) for _ in range(4096)]
    assert np.mean(codes[1:]) == pytest.approx(acc / 1024, abs=2 / 1024)
    assert 0 <= min(codes) and max(codes) <= 15


def test_locked_run_holds_its_mean_code():
    fit = make_fit(kick_up=0.6e9, kick_down=0.6e9)
    code = locked_code(fit)
    run = zmodel.run_locked(fit, REF, BAND, 3000, int(code * 1024) + 200)
    assert np.mean(run.codes[1000:]) == pytest.approx(code, abs=0.02)
    assert np.max(np.abs(run.errors[1000:])) < 20e-12


MIRROR_BENCH = """
`timescale 1ns/1ps
module tb_mirror;
  logic clk = 0, rst_n = 1, bb = 0, hold = 0, track = 0, load = 0;
  logic [7:0] ki;
  logic [13:0] acc;
  logic [3:0] code;
  logic at_low, at_high;
  logic [0:{last}] pattern = {count}'b{bits};
  logic [0:{last}] holds = {count}'b{holds};
  logic [0:{last}] loads = {count}'b{loads};
  ustrel_gain_schedule schedule (.clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .track(track), .load(load),
      .ki_acquire(8'd64), .ki_track(8'd8), .ki(ki));
  ustrel_accumulator accumulator (.clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .ki(ki), .load(load),
      .load_value(14'd{load_value}), .acc(acc), .at_low(at_low), .at_high(at_high));
  ustrel_modulator modulator (.clk(clk), .rst_n(rst_n), .acc(acc), .code(code));
  initial begin
    #1 rst_n = 0;
    #1 rst_n = 1;
    for (int index = 0; index < {count}; index++) begin
      bb = pattern[index];
      hold = holds[index];
      load = loads[index];
      track = index >= {track_from};
      #1 clk = 1;
      #1 clk = 0;
      $display("%0d %0d", acc, code);
    end
    $finish;
  end
endmodule
"""

LOAD_VALUE = 5000


def test_mirror_matches_the_rtl(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog is not on PATH")
    rng = np.random.default_rng(7)
    count = 900
    bits = [int(value) for value in (rng.random(count) < 0.55)]
    bits[100:330] = [1] * 230
    bits[420:470] = [0] * 50
    holds = [0] * count
    holds[350:360] = [1] * 10
    holds[480:490] = [1] * 10
    loads = [0] * count
    loads[400] = loads[600] = 1
    bench = tmp_path / "tb_mirror.sv"
    bench.write_text(MIRROR_BENCH.format(last=count - 1, count=count, bits="".join(map(str, bits)),
                                         holds="".join(map(str, holds)), loads="".join(map(str, loads)),
                                         load_value=LOAD_VALUE, track_from=700))
    binary = tmp_path / "tb_mirror.vvp"
    sources = [ROOT / "rtl/ustrel_gain_schedule.sv", ROOT / "rtl/ustrel_accumulator.sv",
               ROOT / "rtl/ustrel_modulator.sv", bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_mirror", *map(str, sources)],
                   check=True, capture_output=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    rtl = [tuple(map(int, line.split())) for line in lines if line.strip() and line.split()[0].isdigit()]

    schedule, accumulator, modulator, mirror = zmodel.GainSchedule(), zmodel.Accumulator(), zmodel.Modulator(), []
    for index, bit in enumerate(bits):
        track = index >= 700
        modulator.clock(accumulator.value)
        accumulator.clock(bit, hold=holds[index], load=loads[index], load_value=LOAD_VALUE,
                          ki=schedule.ki(track))
        schedule.clock(bit, hold=holds[index], track=track, load=loads[index])
        mirror.append((accumulator.value, modulator.code))
    assert len(rtl) == len(bits)
    assert rtl == mirror
    assert max(value for value, _ in mirror) == zmodel.ACC_MAX
    steps = {abs(later[0] - earlier[0]) for earlier, later in zip(mirror, mirror[1:])}
    assert {8, 16, 32, 64} <= steps
