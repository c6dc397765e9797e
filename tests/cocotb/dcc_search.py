# ----------------------------------------------------------------------------
# dcc_search.py: ustrel_ctrl's duty search against measured plants
# ----------------------------------------------------------------------------

import json
import os

import cocotb

from harness import ADDR_DUTY, ADDR_STATUS, STATUS_FAIL_DUTY, LoopHarness
from model import zmodel
from model.dcc import TrimPlant

LOCK_CYCLES = 4000
DUTY_CYCLES = 1500


@cocotb.test()
async def dcc_search(dut):
    """Lock on the corner's fit, then let the sequencer run the chopped duty search."""
    request = json.loads(open(os.environ["USTREL_DCC_REQUEST"]).read())
    fit = zmodel.RingFit.load(request["fit"])
    results = []
    for case in request["cases"]:
        plant = TrimPlant.from_dict(case["plant"])
        harness = LoopHarness(dut, fit, float(case["ref_hz"]), duty_plant=plant)
        await harness.reset()

        sample = await harness.run(LOCK_CYCLES, until=lambda s: s.locked or s.fail)
        assert sample is not None and sample.locked and not sample.fail, \
            f"{case['name']}: no lock in {LOCK_CYCLES} cycles (state {harness.last.state})"

        sample = await harness.run(DUTY_CYCLES, until=lambda s: s.ready or s.fail)
        assert sample is not None, f"{case['name']}: neither ready nor fail in {DUTY_CYCLES} cycles"
        duty = await harness.read(ADDR_DUTY)
        status = await harness.read(ADDR_STATUS)
        results.append({
            "name": case["name"],
            "first": duty & 0x3F,
            "second": (duty >> 8) & 0x3F,
            "kept": harness.last.dcc_code,
            "ready": sample.ready,
            "fail": sample.fail,
            "fail_duty": int(bool(status & STATUS_FAIL_DUTY)),
            "swap_seen": sorted({s.dcc_swap for s in harness.samples if s.sclk}),
        })

    with open(os.environ["USTREL_DCC_RESULT"], "w") as handle:
        json.dump(results, handle, indent=1)
