#!/usr/bin/env python3
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import simulate  # noqa: E402
from kit import child_cpu_seconds  # noqa: E402

WORKERS = 3

# Longest first, so that the three workers finish close together.
GROUPS = [
    ["constant_words"],
    ["train_failing"],
    ["train_typical"],
    ["train_slow"],
    ["train_fast"],
    ["idle", "word_starts"],
]

CASES = [
    "train_typical", "train_slow", "train_fast",
    "train_fail_dead_lane", "train_fail_closed_eye",
    "idle_relock", "idle_last_word_before_stop", "idle_last_word_equals_fill",
    "idle_one_edge_dropped", "idle_three_edges_dropped",
    "word_start_positions", "constant_words_reversing_drift",
]
FIRST_WORD_CASES = ["idle_relock", "idle_last_word_equals_fill", "idle_one_edge_dropped", "idle_three_edges_dropped"]


def run_group(build, folder, results, index, cases):
    runner = simulate.build(build, always=False)
    simulate.run(runner, build, "bench", cases, {"ARTICL_RESULTS": str(results)}, folder / f"group{index}")


def reset_test(folder):
    completed = subprocess.run(["bash", str(ROOT / "tb/reset/run.sh"), str(folder / "reset")],
                               capture_output=True, text=True)
    found = re.search(r"^reset_unknowns = (\d+)$", completed.stdout, re.M)
    if completed.returncode != 0 or not found:
        sys.stderr.write(completed.stdout + completed.stderr)
        sys.exit("logic: the reset test did not run")
    return int(found.group(1))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build = folder / "build"
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()

    simulate.build(build)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_group, build, folder, results, index, cases) for index, cases in enumerate(GROUPS)]
        for job in jobs:
            job.result()

    records = {}
    for name in CASES:
        path = results / f"{name}.json"
        records[name] = json.loads(path.read_text()) if path.exists() else None
    for name, record in records.items():
        if record is None:
            print(f"case {name}: no result")
        else:
            print(f"case {name}: {'pass' if record['passed'] else 'FAIL'}")
            for what, passed in record["checks"]:
                if not passed:
                    print(f"  failed check: {what}")

    unknowns = reset_test(folder)
    failures = sum(1 for record in records.values() if record is None or not record["passed"])
    print(f"cases = {len(records) + 1}")
    print(f"failures = {failures + (unknowns > 0)}")
    print(f"reset_unknowns = {unknowns}")

    relock = records["idle_relock"]
    exits = [records[name] for name in FIRST_WORD_CASES]
    if relock is None or any(record is None for record in exits):
        print(f"cpu_seconds = {child_cpu_seconds():.1f}")
        sys.exit("logic: the idle cases gave no relock or first-word figures")
    print(f"relock_words = {relock['figures']['relock_words']}")
    print(f"first_word_errors = {sum(record['figures']['first_word_errors'] for record in exits)}")
    print(f"cpu_seconds = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
