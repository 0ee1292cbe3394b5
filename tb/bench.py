import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

import harness
from harness import CONTROL, IDLE, LANES, PRBS_MODE, Bench
from model import loop, word

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RESULTS = pathlib.Path(os.environ.get("ARTICL_RESULTS", ROOT / "build" / "logic"))
TRAIN_LIMIT_US = 400.0              # about twice a full training of healthy lanes
READY_LIMIT_US = 60.0
CHECK_US = 2.0
STOP_US = 1.5
IDLE_US = 10.0
CONSTANT_US = 200.0
SCAN_SET = word.SCAN_SET


def params(corner):
    return word.read_params(CASES / f"model_{corner}.json")


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, what, passed):
        self.checks.append([what, bool(passed)])
        return passed

    @property
    def passed(self):
        return bool(self.checks) and all(passed for _, passed in self.checks)

    def save(self):
        RESULTS.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "passed": self.passed, "checks": self.checks, "figures": self.figures}
        (RESULTS / f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")


def finish(dut, *cases):
    for case in cases:
        case.save()
        for what, passed in case.checks:
            dut._log.info(f"{case.name}: {'pass' if passed else 'FAIL'} {what}")
    failed = [case.name for case in cases if not case.passed]
    assert not failed, f"failed: {', '.join(failed)}"


class Words:
    """Counting user words that can be switched to a constant or to words read from the logic."""

    def __init__(self, seed):
        self.counting = harness.counting_words(seed)
        self.constant = None
        self.follow = None

    def __call__(self, index):
        if self.follow is not None:
            return self.follow()
        if self.constant is not None:
            return np.full(LANES, self.constant, dtype=np.uint8)
        return self.counting(index)


async def start(dut, bus, words):
    bench = Bench(dut, bus, words)
    cocotb.start_soon(bench.link())
    return bench


async def check_traffic(bench, case, duration_us=CHECK_US):
    """Runs user words for a while, then PRBS7 again, and checks every received word."""
    since = get_sim_time("ns")
    await bench.write(CONTROL, 0)
    case.check("user words delivered", await bench.wait_words(1, READY_LIMIT_US))
    await Timer(duration_us, "us")

    # Delivery stops at a word mark about 64 words after the write.
    await bench.write(CONTROL, PRBS_MODE)
    await Timer(STOP_US, "us")
    stopped = len(bench.received)
    await Timer(STOP_US, "us")
    case.check("no words delivered in PRBS mode", len(bench.received) == stopped)

    first, wrong = bench.compare(since)
    case.figures["words_compared"] = int(len(wrong))
    case.figures["bit_errors"] = int(wrong.sum())
    case.check("the first word delivered is a user word", bench.compare_skipped == 0)
    case.check("received words match the words sent", len(wrong) > 100 and wrong.sum() == 0)


# TRAINING

async def train_case(dut, corner, seed):
    case = Case(f"train_{corner}")
    bench = await start(dut, word.Bus(params(corner), seed=seed), Words(seed))
    result = await bench.train(TRAIN_LIMIT_US)
    case.figures.update({key: result[key] for key in ("train_fail", "train_us", "words")})
    case.check("sequencer finished within its time-outs", result["finished"])
    case.check("train_fail clear", result["train_fail"] == 0)
    case.check("every lane on a scan-set code", all(code in SCAN_SET for code in result["precharge_code"]))
    case.check("every lane has an open width", min(result["lane_width"]) > 0)
    case.check("no words delivered while training", not bench.received)
    await check_traffic(bench, case)
    finish(dut, case)


@cocotb.test()
async def train_typical(dut):
    await train_case(dut, "typical", 11)


@cocotb.test()
async def train_slow(dut):
    await train_case(dut, "slow", 12)


@cocotb.test()
async def train_fast(dut):
    await train_case(dut, "fast", 13)


@cocotb.test()
async def train_failing(dut):
    dead_lane, closed_lane = 3, 12
    dead = Case("train_fail_dead_lane")
    closed = Case("train_fail_closed_eye")
    bus = word.Bus(params("typical"), seed=14, dead={dead_lane: 0}, closed={closed_lane})
    bench = await start(dut, bus, Words(14))
    result = await bench.train(TRAIN_LIMIT_US)
    for case, lane in ((dead, dead_lane), (closed, closed_lane)):
        case.figures.update({"train_fail": result["train_fail"], "train_us": result["train_us"],
                             "precharge_code": result["precharge_code"][lane], "lane_width": result["lane_width"][lane]})
        case.check("sequencer finished within its time-outs", result["finished"])
        case.check("train_fail set", result["train_fail"] == 1)
        case.check("failed lane keeps code 11", result["precharge_code"][lane] == 11)
        others = [width for index, width in enumerate(result["lane_width"]) if index not in (dead_lane, closed_lane)]
        case.check("the other lanes train", min(others) > 0)
    finish(dut, dead, closed)


# IDLE

async def ready(bench, case):
    await bench.reset()
    await bench.write(CONTROL, 0)
    case.check("user words delivered after lock", await bench.wait_words(1, READY_LIMIT_US))
    await Timer(CHECK_US, "us")


FAILED_EXIT = {"idle_us": 0.0, "relock_words": 512, "first_word_errors": 8 * LANES, "bit_errors": 8 * LANES,
               "words_compared": 0, "last_word_before_stop": False, "slips": [0] * LANES}


async def wait_for(count, limit_us):
    """Waits until count() changes. Returns False on a time-out."""
    start, now = count(), get_sim_time("us")
    while count() == start:
        if get_sim_time("us") - now > limit_us:
            return False
        await Timer(100, "ns")
    return True


def keystream_words(dut):
    """Each TX lane's keystream word for the next word it takes, which the harness reads in
    the cycle before the take, so a user word equal to it goes out as zeros."""
    handles = [dut.dut.tx_lane[lane].lane.word.keystream_next for lane in range(LANES)]
    return lambda: np.array([harness.value_of(handle) for handle in handles], dtype=np.uint8)


def trailing_zero_bits(bus):
    """Shortest run of zeros over the lanes at the end of what the bus has sent."""
    index = (bus.sent_bits - 1 - np.arange(word.HISTORY_BITS)) % word.HISTORY_BITS
    recent = bus.history[:, index]
    ones = recent.any(axis=1)
    return int(min(np.argmax(row) if found else word.HISTORY_BITS for row, found in zip(recent, ones)))


async def idle_cycle(bench, drop=0, zero_last=False, keystream_last=False):
    """One idle of IDLE_US with the clock stopped. Returns the figures of the exit, or None
    when the clock never stopped or never restarted."""
    before = np.array(bench.error_log)
    slips_before = [field["idle_slips"] for field in await bench.lanes()]

    if zero_last:
        bench.words.constant = 0
    if keystream_last:
        bench.words.follow = keystream_words(bench.dut)
    switched = len(bench.sent)
    await bench.write(CONTROL, IDLE)
    if not await wait_for(lambda: len(bench.stops), READY_LIMIT_US):
        return None
    stop_ns = bench.stops[-1]
    last_before = len(bench.sent) - 1
    bench.words.constant = None
    bench.words.follow = None
    zero_bits = trailing_zero_bits(bench.bus)
    switched = len(bench.sent) - switched
    if drop:
        bench.bus.drop_edges(drop)

    await Timer(stop_ns + IDLE_US * 1e3 - get_sim_time("ns"), "ns")
    await bench.write(CONTROL, 0)
    if not await wait_for(lambda: len(bench.starts), READY_LIMIT_US):
        return None
    restart_ns = bench.starts[-1]
    bench.record = []
    first_after = len(bench.sent)
    await bench.wait_words(400, READY_LIMIT_US)
    after = np.array(bench.record)
    bench.record = None
    slips_after = [field["idle_slips"] for field in await bench.lanes()]

    first, wrong = bench.compare()
    last_received = last_before - first + bench.compare_skipped
    delivered_before_stop = 0 <= last_received < len(bench.received) and bench.received[last_received][0] < stop_ns
    return {
        "idle_us": (restart_ns - stop_ns) / 1e3,
        "relock_words": harness.relock(before[-512:], after),
        "first_word_errors": bench.word_errors(first_after, first, wrong),
        "bit_errors": int(wrong.sum()),
        "words_compared": int(len(wrong)),
        "last_word_before_stop": bool(delivered_before_stop and bench.word_errors(last_before, first, wrong) == 0),
        "slips": [after_count - before_count for before_count, after_count in zip(slips_before, slips_after)],
        "switched_words": switched,
        "zero_bits_before_stop": zero_bits,
    }


@cocotb.test()
async def idle(dut):
    relock = Case("idle_relock")
    last_word = Case("idle_last_word_before_stop")
    fill = Case("idle_last_word_equals_fill")
    entry_fill = Case("idle_last_word_equals_entry_fill")
    drop_one = Case("idle_one_edge_dropped")
    drop_three = Case("idle_three_edges_dropped")

    signs = np.where(np.random.default_rng(21).random(LANES) < 0.5, -1.0, 1.0)
    model = params("typical")
    bus = word.Bus(model, seed=21, drift=word.linear_drift(model["drift_ui_per_us"], signs))
    bench = await start(dut, bus, Words(21))
    await ready(bench, relock)

    result = await idle_cycle(bench) or FAILED_EXIT
    relock.figures.update({key: result[key] for key in ("idle_us", "relock_words", "first_word_errors", "bit_errors")})
    relock.check("clock stopped for the idle time", result["idle_us"] >= IDLE_US)
    relock.check("relock within 100 words", result["relock_words"] <= 100)
    relock.check("first word after idle correct", result["first_word_errors"] == 0)
    relock.check("no slip counted", max(result["slips"]) == 0)
    relock.check("every word correct", result["bit_errors"] == 0)
    last_word.check("last user word delivered before the clock stopped", result["last_word_before_stop"])

    result = await idle_cycle(bench, zero_last=True) or FAILED_EXIT
    fill.figures.update({key: result[key] for key in ("first_word_errors", "bit_errors")})
    fill.check("zero user words delivered once each, fill words never", result["bit_errors"] == 0)
    fill.check("first word after idle correct", result["first_word_errors"] == 0)

    # User words equal to each lane's keystream go out as zeros, as the entry fill does, up
    # to the last one before the stop. The first of them may still be a counting word.
    result = await idle_cycle(bench, keystream_last=True) or FAILED_EXIT
    entry_fill.figures.update({key: result.get(key) for key in ("first_word_errors", "bit_errors", "switched_words",
                                                                "zero_bits_before_stop")})
    zero_bits = min(word.HISTORY_BITS, 8 * (result.get("switched_words", 1) - 1) + 24)
    entry_fill.check("the last user words and the entry fill went out as zeros",
                     result.get("zero_bits_before_stop", 0) >= zero_bits)
    entry_fill.check("last user word delivered before the clock stopped", result["last_word_before_stop"])
    entry_fill.check("user words delivered once each, fill words never", result["bit_errors"] == 0)
    entry_fill.check("first word after idle correct", result["first_word_errors"] == 0)

    for case, count in ((drop_one, 1), (drop_three, 3)):
        result = await idle_cycle(bench, drop=count) or FAILED_EXIT
        case.figures.update({key: result[key] for key in ("first_word_errors", "bit_errors")})
        case.figures["slips"] = result["slips"]
        case.check("first word after idle correct", result["first_word_errors"] == 0)
        case.check("every word correct", result["bit_errors"] == 0)
        case.check("a slip counted on every lane", min(result["slips"]) >= 1)
    finish(dut, relock, last_word, fill, entry_fill, drop_one, drop_three)


# LOOP ARITHMETIC

def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


@cocotb.test()
async def loop_arithmetic(dut):
    """Replays the RTL's own votes of lane 0 through model.loop and compares the phase, and
    recomputes each vote from the samples the model gave."""
    case = Case("loop_matches_model")
    bench = await start(dut, word.Bus(params("typical"), seed=51), Words(51))
    await ready(bench, case)
    gains = await bench.read(harness.LOOP)
    case.figures["gains_at_reset"] = [gains & 0xF, (gains >> 4) & 0xF]
    case.check("gains at reset are the model's", gains & 0xFF == loop.GAIN_P | loop.GAIN_I << 4)
    rtl = dut.dut.rx_lane[0].lane.word.loop
    samples, words = [], []

    def watch(data, edge):
        samples.append((data[0].copy(), edge[0].copy()))
        words.append((harness.value_of(rtl.enable), harness.value_of(rtl.vote_up) - harness.value_of(rtl.vote_down),
                      harness.value_of(rtl.phase), signed(harness.value_of(rtl.integral), 16),
                      signed(harness.value_of(rtl.proportional), 20), signed(harness.value_of(rtl.phase_step), 20),
                      harness.value_of(rtl.boost_left), harness.value_of(rtl.data_code)))

    bench.watch = watch
    await Timer(8, "us")
    bench.watch = None

    # Every loop register loads on the word edge, after which the enable reads 0.
    ends = [index for index in range(1, len(words)) if words[index][0] == 0]
    votes = np.array([words[index][1] for index in ends])
    phases = np.array([words[index][2] for index in ends])
    codes = np.array([words[index][7] for index in ends])
    _, vote, phase, integral, proportional, phase_step, boost_left, _ = words[ends[0]]
    model = loop.Loop(1, loop.GAIN_P, loop.GAIN_I)
    model.phase[:] = phase
    model.phase_step[:] = phase_step
    model.proportional[:] = proportional
    model.integral[:] = integral
    model.boost_left[:] = boost_left
    mismatches = 0
    for vote, phase in zip(votes[:-1], phases[1:]):
        model.update([vote])
        mismatches += int(model.phase[0] != phase)
    case.figures["loop_words"] = len(votes) - 1
    case.figures["phase_mismatches"] = mismatches
    case.check("phase of the RTL equals the model's, word by word", len(votes) > 400 and mismatches == 0)
    late_codes = int(np.sum(codes[1:] != (phases[:-1] >> loop.PHASE_FRACTION_BITS)))
    case.figures["code_mismatches"] = late_codes
    case.check("the data code follows the phase one word later", late_codes == 0)

    # Each vote comes from eight data and eight edge samples taken a fixed number of
    # cycles earlier. Every lag is tried and the best one must agree on every word.
    data = np.concatenate([sample[0] for sample in samples])
    edge = np.concatenate([sample[1] for sample in samples])
    best, best_lag = 0, 0
    for lag in range(1, 9):
        agree = 0
        for index, vote in zip(ends[4:], votes[4:]):
            first = 4 * (index + 1 - 2 - lag)
            if first < 0:
                continue
            agree += int(loop.bang_bang_vote(data[first:first + 9], edge[first:first + 8]) == vote)
        if agree > best:
            best, best_lag = agree, lag
    case.figures["vote_agreement"] = best / max(1, len(votes) - 4)
    case.check("every RTL vote equals the model's vote on the same samples", best == len(votes) - 4)

    # From the first sample of a word to the first sample taken with the code that its vote
    # set: the vote's lag, four word edges to the code and the cycle that reads it.
    delay_cycles = best_lag + 8 + 1
    case.figures["loop_delay_words"] = delay_cycles / 2
    case.check("the model's loop delay is the RTL's", delay_cycles == 2 * (loop.APPLY_WORDS + 2))
    finish(dut, case)


# ALIGNMENT AND CONSTANT WORDS

@cocotb.test()
async def word_starts(dut):
    case = Case("word_start_positions")
    bus = word.Bus(params("typical"), seed=31, starts=[lane % 8 for lane in range(LANES)])
    bench = await start(dut, bus, Words(31))
    await ready(bench, case)
    first, wrong = bench.compare()
    case.figures["bit_errors"] = int(wrong.sum())
    case.check("all eight start positions deliver correct words", len(wrong) > 100 and wrong.sum() == 0)
    finish(dut, case)


@cocotb.test()
async def constant_words(dut):
    case = Case("constant_words_reversing_drift")
    signs = np.where(np.random.default_rng(41).random(LANES) < 0.5, -1.0, 1.0)
    model = params("typical")
    drift = word.reversing_drift(model["drift_ui_per_us"], CONSTANT_US / 2, signs)
    words = Words(41)
    words.constant = 0
    bench = await start(dut, word.Bus(model, seed=41, drift=drift), words)
    await ready(bench, case)
    start_ns = get_sim_time("ns")
    await Timer(CONSTANT_US, "us")
    end_ns = get_sim_time("ns")
    first, wrong = bench.compare()
    sent = sum(1 for time, _ in bench.sent if start_ns <= time < end_ns)
    received = sum(1 for time, _ in bench.received if start_ns <= time < end_ns)
    case.figures.update({"bit_errors": int(wrong.sum()), "words_sent": sent, "words_received": received})
    case.check("every constant word correct", wrong.sum() == 0)
    case.check("as many words received as sent", abs(sent - received) <= 1)
    finish(dut, case)
