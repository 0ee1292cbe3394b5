import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "channel.py"
GARBLED = ROOT / "tests" / "cases" / "garbled_pad_esd.spice"
PAD_ESD = ROOT / "circuits" / "pad_esd.spice"
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/tt.spice", "rescap/res_typical__cap_typical.spice",
]


def run_bench(tmp_path, netlist, header):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_TEMP="25")
    return subprocess.run([sys.executable, str(BENCH)], env=environment,
                          capture_output=True, text=True)


def typical_header(tmp_path):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in MODEL_FILES]
    lines += [".temp 25", ".param vdd=1.8"]
    header = tmp_path / "typical.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def test_typical_loss_near_three_db(tmp_path):
    result = run_bench(tmp_path, PAD_ESD, typical_header(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("loss_500mhz_db = ")]
    assert len(lines) == 1
    # The middle wire alone, as a chain of 200 RLC sections into an open end, loses 2.99 dB
    # at 500 MHz; the neighbours' coupling and terminations add a little.
    assert 2.95 < float(lines[0].split("=")[1]) < 3.4


def test_garbled_netlist_fails(tmp_path):
    result = run_bench(tmp_path, GARBLED, typical_header(tmp_path))
    assert result.returncode != 0
    assert "loss_500mhz_db" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.spice", typical_header(tmp_path))
    assert result.returncode != 0
    assert "loss_500mhz_db" not in result.stdout


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "loss_500mhz_db" not in result.stdout
