# ----------------------------------------------------------------------------
# ctrl_lock_time.py: lock time of ustrel_ctrl driving the model
# ----------------------------------------------------------------------------

import json
import os

import cocotb

from harness import LoopHarness
from model import zmodel

LOCK_CYCLES = 4000


@cocotb.test()
async def lock_time(dut):
    fit = zmodel.RingFit.load(os.environ["USTREL_FIT"])
    ref_hz = float(os.environ["USTREL_REF_HZ"])
    harness = LoopHarness(dut, fit, ref_hz)
    await harness.reset()
    sample = await harness.run(LOCK_CYCLES, until=lambda s: s.locked or s.fail)
    assert sample is not None and sample.locked, \
        f"no lock in {LOCK_CYCLES} cycles (state {harness.last.state}, fail {harness.last.fail})"
    seconds = harness.since_release_s(sample)
    with open(os.environ["USTREL_RESULT"], "w") as result:
        json.dump({"lock_time_s": seconds, "band": sample.band, "cycles": sample.index}, result)
