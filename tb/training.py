import json
import os
import pathlib

import cocotb

from harness import Bench
from model import word

TRAIN_LIMIT_US = 400.0


@cocotb.test()
async def train(dut):
    model = word.read_params(os.environ["ARTICL_MODEL"])
    bench = Bench(dut, word.Bus(model, seed=int(os.environ.get("ARTICL_SEED", "1"))))
    cocotb.start_soon(bench.link())
    result = await bench.train(TRAIN_LIMIT_US)
    assert result["finished"], f"training did not finish within {TRAIN_LIMIT_US} us"

    codes = {key: result[key] for key in ("pi_code", "edge_code", "precharge_code", "lane_width", "train_fail")}
    codes["words"] = int(round(result["train_us"] * 1e3 / word.loop.WORD_NS))
    pathlib.Path(os.environ["ARTICL_CODES"]).write_text(json.dumps(codes) + "\n")
    dut._log.info(f"trained in {result['train_us']:.1f} us, train_fail {result['train_fail']}")
