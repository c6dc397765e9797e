# ----------------------------------------------------------------------------
# ctrl_cases.py: cocotb cases of ustrel_ctrl around the loop model
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import cocotb

from harness import (ADDR_CONTROL, ADDR_DAC, ADDR_DUTY, ADDR_STATUS, CONTROL_FORCE_DAC,
                     CONTROL_RELOCK, STATUS_FAIL_DUTY, STATUS_FAIL_RANGE, LoopHarness)
from model import zmodel
from model.duty import DutyPlant, chopped_search

ROOT = Path(__file__).resolve().parents[2]
FIT_DIR = Path(os.environ.get("USTREL_FIT_DIR", ROOT / "tests" / "cases"))

CORNERS = ("tt", "ss", "ff")
PS = 1e-12

# Cycle limits
LOCK_CYCLES = 4000
READY_CYCLES = 1500
SEARCH_START = 130
SEARCH_TIMEOUT = 2048
SETTLED_CYCLES = 256
MEAN_CYCLES = 16

# Duty trims and detectors
BINARY_WEIGHTS = [0.0025, 0.005, 0.01, 0.02, 0.04, 0.08]
UNEVEN_WEIGHTS = [0.0028, 0.0046, 0.0108, 0.0187, 0.0415, 0.0770]
TYPICAL_PLANT = DutyPlant(0.49, BINARY_WEIGHTS, offset=0.005)
DUTY_TOLERANCE = 0.005


def load_fit(corner):
    return zmodel.RingFit.load(FIT_DIR / f"fit_{corner}.json")


# ---------------------------------------------------------------- watches
class SearchWatch:
    """Every band-search count runs with the bias settled and the proportional path off."""

    def __init__(self):
        self.counted = 0

    def __call__(self, sample):
        if not sample.counting:
            return
        self.counted += 1
        assert sample.prop_en == 0, f"prop_en high during a band-search count at cycle {sample.index}"
        assert sample.bias_en == 1 and sample.bias_settle == 0, \
            f"bias not settled during a band-search count at cycle {sample.index}"
        assert sample.ring_en == 1, f"ring off during a band-search count at cycle {sample.index}"


async def start(dut, fit, ref_hz, plant=TYPICAL_PLANT):
    harness = LoopHarness(dut, fit, ref_hz, duty_plant=plant)
    watch = SearchWatch()
    harness.checks.append(watch)
    await harness.reset()
    return harness, watch


async def lock(harness):
    sample = await harness.run(LOCK_CYCLES, until=lambda s: s.locked or s.fail)
    assert sample is not None and sample.locked, \
        f"no lock in {LOCK_CYCLES} cycles (state {harness.last.state}, band {harness.last.band})"
    assert not sample.fail and not sample.lol, f"fail {sample.fail} lol {sample.lol} at lock"
    harness.dut._log.info("locked in band %d after %.3f us", sample.band,
                          harness.since_release_s(sample) * 1e6)
    return sample


async def settled(harness, limit_ps=50.0):
    """Lock holds and the phase error stays inside limit_ps for SETTLED_CYCLES."""
    await harness.run(SETTLED_CYCLES)
    window = harness.samples[-SETTLED_CYCLES:]
    assert all(s.locked for s in window), "lock dropped after it was reported"
    worst = max(abs(s.phase_error_s) for s in window) / PS
    assert worst < limit_ps, f"phase error reached {worst:.1f} ps after lock"


async def ready(harness):
    sample = await harness.run(READY_CYCLES, until=lambda s: s.ready or s.fail)
    assert sample is not None and sample.ready and not sample.fail, \
        f"not ready in {READY_CYCLES} cycles (state {harness.last.state})"
    return sample


# ---------------------------------------------------------------- lock at both ends of the reference range
def lock_case(corner, ref_hz):
    async def case(dut):
        harness, watch = await start(dut, load_fit(corner), ref_hz)
        await lock(harness)
        await settled(harness)
        assert watch.counted >= 5 * 32 + 2 * 256
    return case


# ---------------------------------------------------------------- target midway between two bands
def midway_case(corner, counts):
    async def case(dut):
        fit = load_fit(corner)
        band = fit.band_for(5.0e9)
        target = 0.5 * (fit.frequency(band, 7.5) + fit.frequency(band + 1, 7.5))
        ref_hz = target * (1 + counts / 256) / 16
        harness, _ = await start(dut, fit, ref_hz)
        sample = await lock(harness)
        assert sample.band in (band, band + 1), f"band {sample.band}, expected {band} or {band + 1}"
        await settled(harness)
    return case


# ---------------------------------------------------------------- references beyond the ring's reach
def out_of_range_case(corner, ref_hz):
    async def case(dut):
        harness, _ = await start(dut, load_fit(corner), ref_hz)
        limit = SEARCH_START + SEARCH_TIMEOUT
        sample = await harness.run(limit, until=lambda s: s.fail or s.locked)
        assert sample is not None and sample.fail, f"no failure within {limit} cycles"
        assert not any(s.locked for s in harness.samples), "locked beyond the ring's reach"
        status = await harness.read(ADDR_STATUS)
        assert status & STATUS_FAIL_RANGE, f"status {status:#06x} lacks the range failure"
    return case


# ---------------------------------------------------------------- forced DAC code released
async def forced_dac_release(dut):
    harness, _ = await start(dut, load_fit("tt"), 250e6)
    await lock(harness)
    await ready(harness)
    code = harness.last.dac_code
    forced = code + 4 if code <= 11 else code - 4
    await harness.write(ADDR_DAC, forced)
    await harness.write(ADDR_CONTROL, CONTROL_RELOCK | CONTROL_FORCE_DAC)
    await harness.run(1000)
    assert all(s.dac_code == forced for s in harness.samples[-990:]), "forced code not held"
    await harness.write(ADDR_CONTROL, CONTROL_RELOCK)
    released = harness.index - 1
    await harness.run(400, until=lambda s: s.locked and s.index > released + 200)
    after = harness.samples[released:]
    assert not any(s.lol for s in after), "lol set by the release"
    # The modulator's limit cycle alone peaks near 20 ps at 4 GHz, so the error is averaged
    means = [sum(s.phase_error_s for s in after[start:start + MEAN_CYCLES]) / MEAN_CYCLES / PS
             for start in range(100, 200)]
    worst = max(abs(mean) for mean in means)
    assert worst < 20.0, f"mean phase error {worst:.1f} ps from 100 to 200 cycles after release"
    assert harness.last.locked, "no lock again after release"


# ---------------------------------------------------------------- loss of lock after a reference jump
async def reference_jump(dut):
    harness, _ = await start(dut, load_fit("tt"), 250e6)
    await lock(harness)
    await ready(harness)
    harness.set_reference(260e6)
    sample = await harness.run(2000, until=lambda s: s.lol)
    assert sample is not None, "no loss of lock after a 4 % reference jump"
    sample = await harness.run(LOCK_CYCLES, until=lambda s: s.locked)
    assert sample is not None, "no lock again after the jump"
    assert sample.lol, "lol is not sticky"


# ---------------------------------------------------------------- proportional path during band search
async def prop_off_in_search(dut):
    harness, watch = await start(dut, load_fit("tt"), 300e6)
    await lock(harness)
    assert watch.counted >= 5 * 32 + 2 * 256, f"only {watch.counted} counting cycles seen"
    first_prop = next(s.index for s in harness.samples if s.prop_en)
    last_count = max(s.index for s in harness.samples if s.counting)
    assert first_prop > last_count, "prop_en rose before the last band-search count ended"


# ---------------------------------------------------------------- duty search
def duty_case(plant):
    async def case(dut):
        harness, _ = await start(dut, load_fit("tt"), 375e6, plant)
        await lock(harness)
        sample = await ready(harness)
        first, second, kept, _ = chopped_search(plant)
        duty = await harness.read(ADDR_DUTY)
        assert (duty & 0x3F, duty >> 8 & 0x3F) == (first, second), \
            f"searches ended at {duty & 0x3F} and {duty >> 8 & 0x3F}, expected {first} and {second}"
        assert sample.dcc_code == kept, f"kept code {sample.dcc_code}, expected {kept}"
        error = plant.duty(sample.dcc_code) - 0.5
        assert abs(error) <= DUTY_TOLERANCE, f"duty {100 * (0.5 + error):.2f} % at the kept code"
    return case


async def duty_unreachable(dut):
    plant = DutyPlant(0.60, BINARY_WEIGHTS, offset=0.01)
    harness, _ = await start(dut, load_fit("tt"), 250e6, plant)
    await lock(harness)
    sample = await harness.run(READY_CYCLES, until=lambda s: s.fail or s.ready)
    assert sample is not None and sample.fail and not sample.ready, "unreachable trim not reported"
    status = await harness.read(ADDR_STATUS)
    assert status & STATUS_FAIL_DUTY, f"status {status:#06x} lacks the duty failure"


# ---------------------------------------------------------------- case list
CASES = {}
for corner in CORNERS:
    for ref_mhz in (250, 375):
        CASES[f"lock_{corner}_{ref_mhz}"] = lock_case(corner, ref_mhz * 1e6)
for corner in CORNERS:
    for counts, label in ((-1, "below"), (0, "middle"), (1, "above")):
        CASES[f"midway_{corner}_{label}"] = midway_case(corner, counts)
for corner in CORNERS:
    for ref_mhz in (120, 900):
        CASES[f"out_of_range_{corner}_{ref_mhz}"] = out_of_range_case(corner, ref_mhz * 1e6)
CASES["forced_dac_release"] = forced_dac_release
CASES["reference_jump"] = reference_jump
CASES["prop_off_in_search"] = prop_off_in_search
CASES["duty_offset_positive"] = duty_case(DutyPlant(0.47, BINARY_WEIGHTS, offset=0.02))
CASES["duty_offset_negative"] = duty_case(DutyPlant(0.535, UNEVEN_WEIGHTS, offset=-0.025))
CASES["duty_unreachable"] = duty_unreachable

for name, function in CASES.items():
    function.__name__ = function.__qualname__ = name
    globals()[name] = cocotb.test(name=name)(function)
