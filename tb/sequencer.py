import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (CONTROL, HALF_SPEED, IDLE, IDLE_ACTIVE, PRBS_MODE, STATUS, TRAIN_DONE, TRAIN_START, register_read,
                     register_write, value_of)
from training import sequencer_states

LANES = 16
LANE_RUN = 2
ROUND_TRIP = 4                      # cycles between the returns of the stand-in exchanges
LIMIT_CYCLES = 40_000
DWELL_WORDS = 64
STATES = sequencer_states()


class Lanes:
    """Stands in for the exchanges around articl_control: every lane locked and running, the
    clear toggles returned, and errors only at scan offsets of three steps or more."""

    def __init__(self, dut):
        self.dut = dut
        self.cycles = 0
        self.count = 0

    async def run(self):
        dut = self.dut
        dut.lane_locked.value = (1 << LANES) - 1
        dut.lane_state.value = sum(LANE_RUN << (2 * lane) for lane in range(LANES))
        dut.lane_code.value = 0
        dut.lane_slips.value = 0
        while True:
            await FallingEdge(dut.clk)
            self.cycles += 1
            done = self.cycles % ROUND_TRIP == 0
            if done:
                self.count += 2 * ROUND_TRIP
                offsets = value_of(dut.lane_offset)
                errors = 0
                for lane in range(LANES):
                    offset = (offsets >> (6 * lane)) & 0x3F
                    magnitude = 64 - offset if offset & 0x20 else offset
                    if magnitude >= 3:
                        errors |= 5 << (16 * lane)
                dut.lane_errors.value = errors
                dut.lane_cleared.value = value_of(dut.clear_toggle)
                dut.tx_count.value = self.count
                dut.tx_gap.value = value_of(dut.idle_arm)
            mask = (1 << LANES) - 1 if done else 0
            dut.lane_done.value = mask
            dut.tx_done.value = int(done)
            dut.merge_done.value = int(done)


async def write(dut, address, data):
    await register_write(dut, dut.clk, address, data)


async def read(dut, address):
    return await register_read(dut, dut.clk, address)


async def wait_status(dut, mask, expected):
    for _ in range(LIMIT_CYCLES // 3):
        status = await read(dut, STATUS)
        if status & mask == expected:
            return status
    raise AssertionError(f"status & {mask:#x} never read {expected:#x}")


async def clock(dut):
    while True:
        dut.clk.value = 0
        await Timer(4, "ns")
        dut.clk.value = 1
        await Timer(4, "ns")


async def start(dut):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    dut.reg_read.value = 0
    for name in ("tx_done", "tx_count", "tx_gap", "lane_done", "lane_errors", "lane_cleared", "merge_done"):
        getattr(dut, name).value = 0
    cocotb.start_soon(clock(dut))
    cocotb.start_soon(Lanes(dut).run())
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def dwell_lengths(dut, visits):
    """Cycles spent in each of the next visits to SCAN_DWELL."""
    dwell = STATES.index("SCAN_DWELL")
    lengths = []
    cycles = 0
    for _ in range(LIMIT_CYCLES):
        await RisingEdge(dut.clk)
        if value_of(dut.state) == dwell:
            cycles += 1
        elif cycles:
            lengths.append(cycles)
            cycles = 0
            if len(lengths) == visits:
                return lengths
    raise AssertionError(f"{len(lengths)} of {visits} dwells seen")


async def train(dut):
    await write(dut, CONTROL, TRAIN_START | PRBS_MODE)
    await wait_status(dut, TRAIN_DONE, TRAIN_DONE)


async def enter_idle(dut, mode=0):
    await write(dut, CONTROL, IDLE | PRBS_MODE | mode)
    await wait_status(dut, IDLE_ACTIVE, IDLE_ACTIVE)


@cocotb.test()
async def half_speed_outside_idle_ignored(dut):
    await start(dut)
    await train(dut)
    await write(dut, CONTROL, PRBS_MODE | HALF_SPEED)
    control = await read(dut, CONTROL)
    assert not control & HALF_SPEED, "half_speed taken outside idle"
    assert value_of(dut.half_speed) == 0
    status = await read(dut, STATUS)
    assert status & TRAIN_DONE, "train_done cleared by an ignored write"


@cocotb.test()
async def speed_change_through_idle_clears_train_done(dut):
    await start(dut)
    await train(dut)
    await enter_idle(dut)
    await write(dut, CONTROL, IDLE | PRBS_MODE | HALF_SPEED)
    control = await read(dut, CONTROL)
    status = await read(dut, STATUS)
    assert control & HALF_SPEED, "half_speed not taken in idle"
    assert value_of(dut.half_speed) == 1
    assert not status & TRAIN_DONE, "train_done still set after a change of speed"

    # The same speed written again is no change, and the scan started by the change
    # finishes after the exit.
    await write(dut, CONTROL, PRBS_MODE | HALF_SPEED)
    await wait_status(dut, TRAIN_DONE, TRAIN_DONE)
    await enter_idle(dut, HALF_SPEED)
    await write(dut, CONTROL, IDLE | PRBS_MODE | HALF_SPEED)
    status = await read(dut, STATUS)
    assert status & TRAIN_DONE, "train_done cleared by a write of the same speed"


@cocotb.test()
async def dwell_counts_words_in_half_speed(dut):
    await start(dut)
    await write(dut, CONTROL, TRAIN_START | PRBS_MODE)
    full = await dwell_lengths(dut, 2)
    await wait_status(dut, TRAIN_DONE, TRAIN_DONE)
    await enter_idle(dut)
    await write(dut, CONTROL, IDLE | PRBS_MODE | HALF_SPEED)
    await write(dut, CONTROL, PRBS_MODE | HALF_SPEED)
    half = await dwell_lengths(dut, 2)
    dut._log.info(f"dwell cycles at full speed {full}, at half speed {half}")
    # The state lasts one cycle more than its timer, which runs from DWELL_WORDS - 1 to -1.
    assert all(length == DWELL_WORDS + 1 for length in full), full
    assert all(2 * DWELL_WORDS <= length <= 2 * DWELL_WORDS + 2 for length in half), half
