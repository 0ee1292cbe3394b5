import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
RESET_RUN = ROOT / "tb" / "reset" / "run.sh"


# HELPERS

def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def sources(rtl=RTL):
    package = rtl / "articl_pkg.sv"
    return [package] + sorted(p for p in rtl.glob("*.sv") if p != package)


def yosys_lint(files, top):
    need("yosys")
    names = " ".join(str(f) for f in files)
    script = (f"read_slang {names} --top {top}; hierarchy -top {top}; proc; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": "/tmp"}, timeout=120)


def reset_unknowns(work, rtl=RTL):
    need("iverilog")
    run = subprocess.run(["bash", str(RESET_RUN), str(work), str(rtl)],
                         capture_output=True, text=True, timeout=120)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    return run.returncode, (int(found[0]) if found else None)


def planted_copy(tmp_path, file_name, old, new):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    text = (copy / file_name).read_text()
    assert old in text, f"{old!r} not found in {file_name}"
    (copy / file_name).write_text(text.replace(old, new, 1))
    return copy


# LINT

def test_icarus_compiles(tmp_path):
    need("iverilog")
    run = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "logic.vvp"),
                          "-s", "articl_logic", *map(str, sources())],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stderr.strip() == ""


def test_yosys_finds_no_latch_or_double_driver():
    run = yosys_lint(sources(), "articl_logic")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Warning" not in run.stdout + run.stderr


def test_yosys_lint_rejects_latch_and_double_driver(tmp_path):
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch(input logic a, b, output logic y);\n"
                     "  always_latch if (a) y = b;\nendmodule\n")
    double = tmp_path / "double.sv"
    double.write_text("module double(input logic a, b, output logic y);\n"
                      "  assign y = a;\n  assign y = b;\nendmodule\n")
    assert yosys_lint([latch], "latch").returncode != 0
    assert yosys_lint([double], "double").returncode != 0


# RESET TEST

def test_reset_leaves_no_unknown_output(tmp_path):
    code, unknowns = reset_unknowns(tmp_path)
    assert code == 0
    assert unknowns == 0


def test_reset_counts_an_unreset_output(tmp_path):
    # rx_word left without reset is 128 unknown bits, seen at both sample points.
    rtl = planted_copy(tmp_path, "articl_word_merge.sv", "      rx_word       <= '0;\n", "")
    code, unknowns = reset_unknowns(tmp_path / "work", rtl)
    assert code == 0
    assert unknowns == 256


def test_reset_fails_on_rtl_that_does_not_compile(tmp_path):
    rtl = planted_copy(tmp_path, "articl_word_merge.sv", "endmodule", "endmodul")
    code, unknowns = reset_unknowns(tmp_path / "work", rtl)
    assert code != 0
    assert unknowns is None


# SEQUENCER

def run_sequencer_cases(tmp_path, rtl=RTL, cases=None):
    need("iverilog")
    runner = get_runner("icarus")
    runner.build(sources=sources(rtl), hdl_toplevel="articl_control", build_dir=tmp_path,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    for path in (str(ROOT / "tb"), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = tmp_path / "sequencer.xml"
    # The runner exits when a case fails, and the results file still holds every case.
    try:
        runner.test(test_module="sequencer", hdl_toplevel="articl_control", build_dir=tmp_path,
                    test_dir=tmp_path, testcase=cases, seed=1, results_xml=str(results),
                    log_file=tmp_path / "sequencer.log")
    except SystemExit:
        pass
    return get_results(results)


def test_sequencer_half_speed_cases(tmp_path):
    tests, failed = run_sequencer_cases(tmp_path)
    assert tests == 3
    assert failed == 0, (tmp_path / "sequencer.log").read_text()[-4000:]


# Each planted change undoes one rule, and the case written for that rule must fail on it.
PLANTS = {
    "half_speed_outside_idle_ignored": ("if (idle_active && reg_wdata[2] != half_speed) begin",
                                        "if (reg_wdata[2] != half_speed) begin"),
    "speed_change_through_idle_clears_train_done": ("if (speed_change) train_done <= 1'b0;", ""),
    "dwell_counts_words_in_half_speed": ("if (!timer_done && word_tick) timer <= timer_next;",
                                         "if (!timer_done) timer <= timer_next;"),
}


@pytest.mark.parametrize("case", sorted(PLANTS))
def test_sequencer_case_fails_on_its_planted_change(tmp_path, case):
    old, new = PLANTS[case]
    rtl = planted_copy(tmp_path, "articl_control.sv", old, new)
    tests, failed = run_sequencer_cases(tmp_path / "work", rtl, [case])
    assert tests == 1
    assert failed == 1
