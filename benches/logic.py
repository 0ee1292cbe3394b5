#!/usr/bin/env python3
import concurrent.futures
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import kit  # noqa: E402
import simulate  # noqa: E402

# One cocotb test a process, each in its own run slot, longest first.
TESTS = ["constant_words", "train_failing", "train_typical", "train_slow", "train_fast",
         "idle", "word_starts", "loop_arithmetic"]

CASES = [
    "train_typical", "train_slow", "train_fast",
    "train_fail_dead_lane", "train_fail_closed_eye",
    "idle_relock", "idle_last_word_before_stop", "idle_last_word_equals_fill", "idle_last_word_equals_entry_fill",
    "idle_one_edge_dropped", "idle_three_edges_dropped",
    "word_start_positions", "constant_words_reversing_drift", "loop_matches_model",
]
FIRST_WORD_CASES = ["idle_relock", "idle_last_word_equals_fill", "idle_last_word_equals_entry_fill",
                    "idle_one_edge_dropped", "idle_three_edges_dropped"]


def run_test(build, folder, results, test):
    runner = simulate.build(build, always=False)
    with kit.run_slot():
        simulate.run(runner, build, "bench", [test], {"ARTICL_RESULTS": str(results)}, folder / test)


def reset_unknowns(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise ValueError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def reset_test(folder):
    completed = kit.run(["bash", str(ROOT / "tb/reset/run.sh"), str(folder / "reset")])
    if completed.returncode != 0:
        sys.stderr.write(completed.output)
        sys.exit("logic: the reset test did not run")
    return reset_unknowns(completed.output)


def summarise(records, unknowns):
    """Figures of the bench from the case records (None for a case that left no record).
    The relock and first-word figures are None when an idle case left no record."""
    failures = sum(1 for record in records.values() if record is None or not record["passed"])
    figures = {"cases": len(records) + 1, "failures": failures + (unknowns > 0), "reset_unknowns": unknowns,
               "relock_words": None, "first_word_errors": None}
    exits = [records.get(name) for name in FIRST_WORD_CASES]
    if all(record is not None for record in exits):
        figures["relock_words"] = exits[0]["figures"]["relock_words"]
        figures["first_word_errors"] = sum(record["figures"]["first_word_errors"] for record in exits)
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build = folder / "build"
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()

    simulate.build(build)
    with concurrent.futures.ThreadPoolExecutor(len(TESTS)) as pool:
        jobs = [pool.submit(run_test, build, folder, results, test) for test in TESTS]
        for job in jobs:
            job.result()

    records = {}
    for name in CASES:
        path = results / f"{name}.json"
        records[name] = json.loads(path.read_text()) if path.exists() else None
        if records[name] is None:
            print(f"case {name}: no result")
            continue
        print(f"case {name}: {'pass' if records[name]['passed'] else 'FAIL'}")
        for what, passed in records[name]["checks"]:
            if not passed:
                print(f"  failed check: {what}")

    figures = summarise(records, reset_test(folder))
    for name in ("cases", "failures", "reset_unknowns", "relock_words", "first_word_errors"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]}")
    kit.print_usage()
    if figures["relock_words"] is None:
        sys.exit("logic: the idle cases gave no relock or first-word figures")


if __name__ == "__main__":
    main()
