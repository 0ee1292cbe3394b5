import os
import subprocess
import sys
from pathlib import Path

from kit_models import MODEL_FILES

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "channel.py"
GARBLED = ROOT / "tests" / "cases" / "garbled_pad_esd.spice"
PAD_ESD = ROOT / "circuits" / "pad_esd.spice"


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
    fit = [line for line in result.stdout.splitlines() if line.startswith("fit_error_pct = ")]
    assert len(fit) == 1 and 0 <= float(fit[0].split("=")[1]) < 5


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


# FIT AND PULSE MEASUREMENTS

sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402
import pytest  # noqa: E402

from model import channel  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import channel_fit  # noqa: E402


def rc_response(times, time_constant):
    # the trapezoid through a first-order low pass, by fine integration
    grid = np.arange(0, times.max() + 1e-12, 0.1e-12)
    source = channel.pulse_source(grid)
    output = np.zeros_like(grid)
    for n in range(1, len(grid)):
        output[n] = output[n - 1] + (source[n - 1] - output[n - 1]) * (grid[1] - grid[0]) / time_constant
    return np.interp(times, grid, output)


def test_fft_response_of_a_low_pass():
    frequencies = channel.STEP * np.arange(channel.POINTS + 1)
    time_constant = 200e-12
    transfer = 1 / (1 + 2j * np.pi * frequencies * time_constant)
    times = np.linspace(0, 6e-9, 601)
    expected = rc_response(times, time_constant)
    assert channel.pulse_error_pct(expected, channel.fft_response(frequencies, transfer, times)) < 1.0
    doubled = channel.fft_response(frequencies, 2 * transfer, times)
    assert channel.pulse_error_pct(expected, doubled) > 90


def test_onset_delay_finds_a_pure_delay():
    frequencies = channel.STEP * np.arange(channel.POINTS + 1)
    delay = 200e-12
    transfer = np.exp(-2j * np.pi * frequencies * delay) / (1 + 2j * np.pi * frequencies * 5e-12)
    found = channel.onset_delay(frequencies, transfer)
    assert delay - 20e-12 < found < delay + 20e-12
    assert channel.onset_delay(frequencies, transfer * np.exp(-2j * np.pi * frequencies * 300e-12)) > found + 250e-12


def test_pulse_error_both_orders():
    reference = np.array([0.0, 1.0, 2.0, 1.0])
    other = np.array([0.0, 1.0, 1.9, 1.0])
    assert channel.pulse_error_pct(reference, other) == pytest.approx(5.0)
    assert channel.pulse_error_pct(other, reference) == pytest.approx(100 * 0.1 / 1.9)


@pytest.mark.parametrize("reference, other", [
    (np.zeros(4), np.ones(4)),
    (np.ones(4), np.ones(3)),
    (np.array([0.0, np.nan, 1.0]), np.ones(3)),
])
def test_pulse_error_refuses_bad_input(reference, other):
    with pytest.raises(ValueError):
        channel.pulse_error_pct(reference, other)


def test_fft_response_refuses_a_ragged_grid():
    frequencies = np.array([0.0, 1e6, 2.5e6, 3e6, 4e6, 5e6, 6e6, 7e6])
    with pytest.raises(ValueError):
        channel.fft_response(frequencies, np.ones(8), np.array([0.0]))


def test_fit_subcircuit_reproduces_its_model(tmp_path):
    # a two-port with one real and one complex pole, read back by an ngspice AC run
    poles = np.array([-2e9 + 0j, -5e9 + 2e10j])
    residues = np.array([[1e8, 2e8 + 1e8j], [3e8, -1e8 + 4e8j], [3e8, -1e8 + 4e8j], [2e8, 1e8 - 1e8j]])
    constants = np.array([0.3, 0.1, 0.1, 0.2])
    delay = 100e-12
    (tmp_path / "fit.spice").write_text(channel_fit.fit_subcircuit(poles, residues, constants, delay))
    deck = (
        "fit readback\n.include fit.spice\n"
        "Vs s 0 dc 0 ac 1\nRs s p1 50\nRl p2 0 50\nXfit p1 p2 channel_fit\n"
        ".control\nset wr_vecnames\nset wr_singlescale\nac lin 4 1e9 4e9\n"
        "let v1r = real(v(p1))\nlet v1i = imag(v(p1))\nlet v2r = real(v(p2))\nlet v2i = imag(v(p2))\n"
        "wrdata out.txt v1r v1i v2r v2i\n.endc\n.end\n"
    )
    channel_fit.run_ngspice(tmp_path, "readback", deck)
    frequency, columns = channel_fit.read_table(tmp_path / "out.txt", ["v1r", "v1i", "v2r", "v2i"])
    s = 1j * 2 * np.pi * frequency

    def model(term):
        total = constants[term] + 0j
        for pole, residue in zip(poles, residues[term]):
            total = total + residue / (s - pole)
            if pole.imag:
                total = total + np.conj(residue) / (s - np.conj(pole))
        return total

    s11 = 2 * (columns["v1r"] + 1j * columns["v1i"]) - 1
    s21 = 2 * (columns["v2r"] + 1j * columns["v2i"])
    assert np.allclose(s11, model(0), atol=1e-4)
    assert np.allclose(s21, model(2) * np.exp(-s * delay), atol=1e-4)


def test_read_table_refuses_garbled_files(tmp_path):
    (tmp_path / "bad.txt").write_text("frequency v1r\n1e9 abc\n")
    with pytest.raises(channel.ChannelError):
        channel_fit.read_table(tmp_path / "bad.txt", ["v1r"])
    with pytest.raises(channel.ChannelError):
        channel_fit.read_table(tmp_path / "absent.txt", ["v1r"])
