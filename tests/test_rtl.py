import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
