import collections
import pathlib
import sys

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import loop, word  # noqa: E402

LANES = word.LANES

# REGISTERS
CONTROL = 0x00
STATUS = 0x01
LOOP = 0x02
WORDS = 0x03
LANE = 0x10

TRAIN_START = 1 << 0
IDLE = 1 << 1
HALF_SPEED = 1 << 2
PRBS_MODE = 1 << 4

TRAIN_DONE = 1 << 0
TRAIN_FAIL = 1 << 1
IDLE_ACTIVE = 1 << 2

UNKNOWN = str.maketrans("xXzZuUwW-", "000000000")


def value_of(handle):
    """Integer value of a signal, with unknown bits read as 0."""
    # The raw bit string skips building a LogicArray, which was most of the link's time.
    bits = handle._handle.get_signal_val_binstr()
    try:
        return int(bits, 2)
    except ValueError:
        return int(bits.translate(UNKNOWN), 2)


async def register_write(dut, clock, address, data):
    await FallingEdge(clock)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(clock)
    dut.reg_write.value = 0


async def register_read(dut, clock, address):
    """Reads a register. The data comes two clock edges after reg_read is taken."""
    await FallingEdge(clock)
    dut.reg_addr.value = address
    dut.reg_read.value = 1
    await FallingEdge(clock)
    dut.reg_read.value = 0
    await FallingEdge(clock)
    return value_of(dut.reg_rdata)


def word_bytes(value):
    return np.frombuffer(int(value).to_bytes(LANES, "little"), dtype=np.uint8).copy()


def counting_words(seed):
    """User words that differ from word to word and from lane to lane."""
    offsets = np.random.default_rng(seed).integers(0, 256, LANES)
    return lambda index: ((index * 37 + offsets) % 256).astype(np.uint8)


class Bench:
    """Closes the logic's loops around the word-accurate model, one model step a lane cycle."""

    def __init__(self, dut, bus, words=None):
        self.dut = dut
        self.bus = bus
        self.words = words or counting_words(0)
        self.sent = []                  # (time in ns, word) of every user word taken
        self.received = []              # (time in ns, word) of every valid received word
        self.stops = []                 # times in ns at which the clocks stopped
        self.starts = []                # and restarted
        self.error_log = collections.deque(maxlen=1024)
        self.record = None
        self.watch = None
        self.compare_skipped = 0
        self.ran_last = False
        self.lane_cycles = 0
        self.precharge = np.full(LANES, 11)

    # MODEL LINK

    async def link(self):
        dut = self.dut
        bus = self.bus
        tick = RisingEdge(dut.bench_clk)
        next_word = self.words(0)
        dut.tx_word.value = int.from_bytes(next_word.tobytes(), "little")
        while True:
            await tick
            now = get_sim_time("ns")
            run = value_of(dut.clock_run) == 1

            # A slot that ran had one TX edge and one edge of every lane clock.
            if self.ran_last:
                bus.transmit(word.unpack(value_of(dut.tx_bits)))
                if value_of(dut.rx_word_valid):
                    self.received.append((now, word_bytes(value_of(dut.rx_word))))

            if run and not self.ran_last:
                self.starts.append(now)
            if self.ran_last and not run:
                self.stops.append(now)
            self.ran_last = run
            if not run:
                continue

            if self.lane_cycles % 16 == 0:
                self.precharge = word.unpack_fields(value_of(dut.precharge_code), LANES, 5)
            data_code = word.unpack_fields(value_of(dut.pi_data_code), LANES, 6)
            edge_code = word.unpack_fields(value_of(dut.pi_edge_code), LANES, 6)
            data, edge = bus.receive(data_code, edge_code, self.precharge, now)
            dut.rx_data.value = word.pack(data)
            dut.rx_edge.value = word.pack(edge)
            if self.watch is not None:
                self.watch(data, edge)
            if self.lane_cycles % 2 == 0:
                self.error_log.append(bus.error_ui.copy())
                if self.record is not None:
                    self.record.append(bus.error_ui.copy())
            self.lane_cycles += 1

            if value_of(dut.tx_word_ready):
                self.sent.append((now, next_word))
                next_word = self.words(len(self.sent))
                dut.tx_word.value = int.from_bytes(next_word.tobytes(), "little")

    # REGISTER PORT

    async def write(self, address, data):
        await register_write(self.dut, self.dut.cfg_clk, address, data)

    async def read(self, address):
        return await register_read(self.dut, self.dut.cfg_clk, address)

    async def reset(self):
        dut = self.dut
        dut.cfg_rst_n.value = 0
        for _ in range(8):
            await FallingEdge(dut.cfg_clk)
        dut.cfg_rst_n.value = 1
        for _ in range(8):
            await FallingEdge(dut.cfg_clk)

    async def wait_status(self, mask, expected, limit_us, poll_us=0.5):
        """Polls the status register until (status & mask) == expected. Returns the status and
        the time waited in us, or None for the status on a time-out."""
        start = get_sim_time("us")
        while get_sim_time("us") - start < limit_us:
            status = await self.read(STATUS)
            if status & mask == expected:
                return status, get_sim_time("us") - start
            await Timer(poll_us, "us")
        return None, get_sim_time("us") - start

    async def lanes(self):
        fields = []
        for lane in range(LANES):
            value = await self.read(LANE + lane)
            fields.append({"precharge_code": value & 0x1F, "pi_code": (value >> 8) & 0x3F,
                           "lane_width": (value >> 16) & 0x3F, "idle_slips": (value >> 24) & 0xF})
        return fields

    async def wait_words(self, count, limit_us):
        """Waits until count more words have been received. Returns False on a time-out."""
        target = len(self.received) + count
        start = get_sim_time("us")
        while len(self.received) < target:
            if get_sim_time("us") - start > limit_us:
                return False
            await Timer(100, "ns")
        return True

    async def train(self, limit_us, mode=0):
        """Reset, lock, alignment and the margin scan, as the sequencer runs them. mode adds
        control bits (HALF_SPEED) to the start."""
        await self.reset()
        status = 0
        if mode & HALF_SPEED:
            # The logic takes a new speed only in idle, and a change starts the margin scan
            # after the exit, so the start-up runs at the bench's clocks and half speed is set
            # in a first idle.
            await self.write(CONTROL, IDLE | PRBS_MODE)
            status, _ = await self.wait_status(IDLE_ACTIVE, IDLE_ACTIVE, limit_us)
            await self.write(CONTROL, IDLE | PRBS_MODE | mode)
        if status is not None:
            await self.write(CONTROL, TRAIN_START | PRBS_MODE | mode)
            status, waited = await self.wait_status(TRAIN_DONE, TRAIN_DONE, limit_us)
        else:
            waited = limit_us
        fields = await self.lanes()
        edge = word.unpack_fields(value_of(self.dut.pi_edge_code), LANES, 6)
        return {
            "finished": status is not None,
            "train_fail": int(bool(status & TRAIN_FAIL)) if status is not None else 1,
            "train_us": waited,
            "pi_code": [field["pi_code"] for field in fields],
            "edge_code": [int(code) for code in edge],
            "precharge_code": [field["precharge_code"] for field in fields],
            "lane_width": [field["lane_width"] for field in fields],
            "words": await self.read(WORDS),
        }

    # SCOREBOARD

    def compare(self, since_ns=0.0):
        """Lines the received words up with the user words sent, one to one, from the first
        word received after since_ns that was sent as a user word. Returns the index in the
        sent list of that word and the bit errors of each received word from it on."""
        sent = np.array([value for _, value in self.sent])
        received = np.array([value for time, value in self.received if time >= since_ns])
        self.compare_skipped = 0
        if not len(received) or not len(sent):
            return 0, np.zeros(0, dtype=int)
        for lead in range(min(len(received), 64)):
            candidates = np.nonzero((sent == received[lead]).all(axis=1))[0]
            if len(candidates):
                break
        else:
            return 0, np.full(len(received), 8 * LANES)
        first = int(candidates[0])
        count = min(len(received) - lead, len(sent) - first)
        wrong = np.unpackbits(received[lead:lead + count] ^ sent[first:first + count], axis=1).sum(axis=1)
        self.compare_skipped = lead
        return first, wrong

    def word_errors(self, index, first, wrong):
        """Bit errors of the received copy of sent word index, all bits when it never came."""
        position = index - first
        if position < 0 or position >= len(wrong):
            return 8 * LANES
        return int(wrong[position])


def relock(before, after):
    """Worst relock over the lanes, with the model's own definition."""
    before = np.asarray(before)
    after = np.asarray(after)
    return max(loop.relock_words(after[:, lane], before[:, lane]) for lane in range(after.shape[1]))
