import csv
import json
import os
import pathlib
import re

import cocotb

from harness import CONTROL, HALF_SPEED, Bench, value_of
from model import word

TRAIN_LIMIT_US = 400.0
CONTROL_RTL = pathlib.Path(__file__).resolve().parents[1] / "rtl/articl_control.sv"


def sequencer_states():
    """Names of the sequencer states in the order of their encoding."""
    found = re.search(r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{(.*?)\}\s*state_t\s*;", CONTROL_RTL.read_text(), re.S)
    if not found:
        raise ValueError(f"no state_t in {CONTROL_RTL}")
    return [name.strip() for name in found.group(1).split(",")]


class Trace:
    """Every lane's data PI code and the sequencer state, one CSV row a word."""

    def __init__(self, dut, path):
        self.dut = dut
        self.states = sequencer_states()
        self.handle = open(path, "w", newline="")
        self.writer = csv.writer(self.handle)
        self.writer.writerow(["word", "state"] + [f"pi_code_{lane}" for lane in range(word.LANES)])
        self.cycles = 0

    def __call__(self, data, edge):
        if self.cycles % 2 == 0:
            codes = word.unpack_fields(value_of(self.dut.pi_data_code), word.LANES, 6)
            state = value_of(self.dut.dut.control.state)
            name = self.states[state] if state < len(self.states) else str(state)
            self.writer.writerow([self.cycles // 2, name] + [int(code) for code in codes])
        self.cycles += 1

    def close(self):
        self.handle.close()


@cocotb.test()
async def train(dut):
    model = word.read_params(os.environ["ARTICL_MODEL"])
    bench = Bench(dut, word.Bus(model, seed=int(os.environ.get("ARTICL_SEED", "1"))))
    trace = None
    if os.environ.get("ARTICL_TRACE"):
        trace = Trace(dut, os.environ["ARTICL_TRACE"])
        bench.watch = trace
    # Words take twice as long in half-speed mode, so the training may too.
    half_speed = os.environ.get("ARTICL_HALF_SPEED") == "1"
    limit_us = TRAIN_LIMIT_US * (2 if half_speed else 1)
    cocotb.start_soon(bench.link())
    try:
        result = await bench.train(limit_us, HALF_SPEED if half_speed else 0)
        control = await bench.read(CONTROL)
    finally:
        if trace:
            trace.close()
    assert result["finished"], f"training did not finish within {limit_us:g} us"
    assert bool(control & HALF_SPEED) == half_speed, f"half_speed reads {int(bool(control & HALF_SPEED))}"
    assert bool(value_of(dut.half_speed)) == half_speed, "the half_speed output does not follow its register"

    codes = {key: result[key] for key in ("pi_code", "edge_code", "precharge_code", "lane_width", "train_fail")}
    word_ns = word.loop.WORD_NS * (2 if half_speed else 1)
    codes["words"] = int(round(result["train_us"] * 1e3 / word_ns))
    codes["half_speed"] = int(half_speed)
    # The model had moved each lane's sampling instant by its skew less the drift, and a
    # drift-free lane must move its codes by the same phase to sample where the model did.
    codes["model_shift_ui"] = [float(shift) for shift in bench.bus.shift_ui]
    pathlib.Path(os.environ["ARTICL_CODES"]).write_text(json.dumps(codes) + "\n")
    dut._log.info(f"trained in {result['train_us']:.1f} us, train_fail {result['train_fail']}")
