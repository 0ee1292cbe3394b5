#!/usr/bin/env python3
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import simulate  # noqa: E402
from model import word  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Train all lanes of the logic on the word-accurate model.")
    parser.add_argument("--params", required=True, help="model.json of the corner")
    parser.add_argument("--out", required=True, help="codes.json to write")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace", help="CSV to write with every lane's data PI code and the sequencer state a word")
    parser.add_argument("--half-speed", action="store_true",
                        help="train in half-speed mode, the TX and lane clocks at half rate and half_speed set")
    arguments = parser.parse_args()

    params = pathlib.Path(arguments.params).resolve()
    out = pathlib.Path(arguments.out).resolve()
    if not params.is_file():
        sys.exit(f"train: {params} not found")
    try:
        word.read_params(params)
    except (KeyError, ValueError) as error:
        sys.exit(f"train: {params} is not a usable model file ({error})")
    out.unlink(missing_ok=True)
    folder = out.parent / "logic_train"
    folder.mkdir(parents=True, exist_ok=True)

    settings = {"ARTICL_MODEL": str(params), "ARTICL_CODES": str(out), "ARTICL_SEED": str(arguments.seed)}
    trace = None
    if arguments.trace:
        trace = pathlib.Path(arguments.trace).resolve()
        trace.unlink(missing_ok=True)
        settings["ARTICL_TRACE"] = str(trace)

    plusargs = []
    if arguments.half_speed:
        settings["ARTICL_HALF_SPEED"] = "1"
        plusargs.append("+half_speed")
    runner = simulate.build(folder)
    simulate.run(runner, folder, "training", ["train"], settings, plusargs=plusargs)
    if not out.is_file():
        sys.exit(f"train: no codes written, see {folder / 'training.log'}")
    if trace and not trace.is_file():
        sys.exit(f"train: no trace written, see {folder / 'training.log'}")
    codes = json.loads(out.read_text())
    print(f"train_fail = {codes['train_fail']}")
    print(f"train_words = {codes['words']}")


if __name__ == "__main__":
    main()
