# ----------------------------------------------------------------------------
# harness.py: ustrel_ctrl in Icarus closing the loop around the model
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from cocotb.triggers import Timer

from model import zmodel

PS = 1e-12
READ_DELAY_PS = 1

# ---------------------------------------------------------------- registers
ADDR_CONTROL = 0x0
ADDR_STATUS = 0x1
ADDR_BAND = 0x2
ADDR_DAC = 0x3
ADDR_DCC = 0x4
ADDR_PROP_GAIN = 0x5
ADDR_KI_ACQUIRE = 0x6
ADDR_KI_TRACK = 0x7
ADDR_ACC = 0x8
ADDR_COUNT = 0x9
ADDR_DUTY = 0xA

CONTROL_RELOCK = 1 << 0
CONTROL_FORCE_BAND = 1 << 1
CONTROL_FORCE_DAC = 1 << 2
CONTROL_FORCE_DCC = 1 << 3
CONTROL_RESTART = 1 << 4
CONTROL_LOL_CLEAR = 1 << 5

STATUS_FAIL_RANGE = 1 << 8
STATUS_FAIL_ACQUIRE = 1 << 9
STATUS_FAIL_TIMEOUT = 1 << 10
STATUS_FAIL_DUTY = 1 << 11

STATES = ("reset", "bias", "search", "acquire", "track", "duty", "ready", "fail")


class HarnessError(RuntimeError):
    """The logic presented something the loop cannot take."""


@dataclass
class Sample:
    """Ports read just after one rising clk edge, with the model's answer."""
    index: int
    time_s: float
    band: int
    dac_code: int
    dcc_code: int
    dcc_swap: int
    sclk: int
    prop_en: int
    prop_gain: int
    ring_en: int
    bias_en: int
    bias_settle: int
    locked: int
    lol: int
    ready: int
    fail: int
    state: str
    counting: int
    bb: int
    phase_error_s: float


def band_from_therm(value):
    """Band number of a thermometer code, which must be a run of ones from bit 0."""
    value = int(value)
    band = bin(value).count("1")
    if value != (1 << band) - 1:
        raise HarnessError(f"band_therm {value:031b} is not a thermometer code")
    return band


class LoopHarness:
    """Steps the model once a reference cycle with the codes the logic presents."""

    def __init__(self, dut, fit, ref_hz, duty_plant=None, phase_error_s=0.0):
        self.dut = dut
        self.fit = fit
        self.duty_plant = duty_plant
        self.loop = zmodel.Loop(fit, ref_hz, phase_error_s=phase_error_s)
        self.ref_hz = ref_hz
        self.time_ps = 0.0
        self.index = 0
        self.release_s = None
        self.pending = []
        self.writes = []
        self.samples = []
        self.checks = []
        self.last = None

        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.bb.value = 0
        dut.duty_cmp.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0

    # ---------------------------------------------------------------- reference
    def set_reference(self, ref_hz):
        """New reference frequency from the next cycle on, phase carried over."""
        error = self.last.phase_error_s if self.last else 0.0
        self.loop = zmodel.Loop(self.fit, ref_hz, phase_error_s=error)
        self.ref_hz = ref_hz

    # ---------------------------------------------------------------- one cycle
    async def cycle(self, release=False, read_addr=None):
        dut = self.dut
        period_ps = 1.0 / self.ref_hz / PS
        start = round(self.time_ps)
        length = round(self.time_ps + period_ps) - start
        self.time_ps += period_ps

        dut.clk.value = 1
        await Timer(READ_DELAY_PS, "ps")
        elapsed = READ_DELAY_PS

        band = band_from_therm(dut.band_therm.value)
        dac_code = int(dut.dac_code.value)
        prop_en = int(dut.prop_en.value)
        prop_gain = int(dut.prop_gain.value)
        ring_en = int(dut.ring_en.value)
        result = self.loop.step(band, dac_code, bool(prop_en), prop_gain, bool(ring_en))

        sample = Sample(
            index=self.index, time_s=start * PS, band=band, dac_code=dac_code,
            dcc_code=int(dut.dcc_code.value), dcc_swap=int(dut.dcc_swap.value),
            sclk=int(dut.sclk.value), prop_en=prop_en, prop_gain=prop_gain, ring_en=ring_en,
            bias_en=int(dut.bias_en.value), bias_settle=int(dut.bias_settle.value),
            locked=int(dut.locked.value), lol=int(dut.lol.value), ready=int(dut.ready.value),
            fail=int(dut.fail.value), state=STATES[int(dut.sequencer.state.value) % len(STATES)],
            counting=int(dut.band_search.counting.value), bb=result.bb,
            phase_error_s=result.phase_error_s)
        self.samples.append(sample)
        self.last = sample
        for check in self.checks:
            check(sample)

        # Decisions for the next edge
        dut.bb.value = result.bb
        if self.duty_plant is not None and sample.sclk:
            dut.duty_cmp.value = self.duty_plant.decide(sample.dcc_code, sample.dcc_swap)
        else:
            dut.duty_cmp.value = 0
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
        else:
            dut.reg_we.value = 0
            dut.reg_addr.value = ADDR_STATUS if read_addr is None else read_addr

        # fb_clk edges and the falling clk edge, in time order
        events = self.pending
        self.pending = []
        if result.fb_edges:
            half_fb = 0.5 * 16 / result.f_out_hz / PS
            for edge in result.fb_edges:
                rise = max(edge / PS, elapsed)
                events.append((rise, 1))
                events.append((rise + half_fb, 0))
        events = sorted(events, key=lambda event: event[0])
        events.append((0.5 * length, "clk"))
        if release:
            events.append((0.5 * length, "release"))
        events.sort(key=lambda event: event[0])

        read_value = None
        for time, value in events:
            if time >= length:
                self.pending.append((time - length, value))
                continue
            target = max(round(time), elapsed)
            if target > elapsed:
                await Timer(target - elapsed, "ps")
                elapsed = target
            if value == "clk":
                dut.clk.value = 0
                if read_addr is not None:
                    read_value = int(dut.reg_rdata.value)
            elif value == "release":
                dut.rst_n.value = 1
                self.release_s = (start + elapsed) * PS
            else:
                dut.fb_clk.value = value
        if length > elapsed:
            await Timer(length - elapsed, "ps")
        self.index += 1
        return read_value

    # ---------------------------------------------------------------- sequences
    async def reset(self, cycles=4):
        for _ in range(cycles - 1):
            await self.cycle()
        await self.cycle(release=True)

    async def run(self, cycles, until=None):
        """Run up to cycles, stopping early when until(sample) holds; returns that sample."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self.last):
                return self.last
        return None

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.cycle()
        await self.cycle()

    async def read(self, address):
        return await self.cycle(read_addr=address)

    def since_release_s(self, sample):
        if self.release_s is None:
            raise HarnessError("reset was never released")
        return sample.time_s - self.release_s
