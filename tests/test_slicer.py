import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "slicer.py"
spec = importlib.util.spec_from_file_location("slicer_bench", BENCH)
slicer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer)

VDD = 1.8
EDGE = 40e-12
TIME = np.arange(0, 12e-9, 1e-12)
RISES = [1e-9, 3e-9, 5e-9, 7e-9, 9e-9]
SIGNS = [1, -1, 1, -1, 1]


def wave(changes, start_high=False):
    """Logic waveform with 40 ps ramps centred on the given times."""
    corners_t, corners_v = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for centre in changes:
        corners_t += [centre - EDGE / 2, centre + EDGE / 2]
        corners_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    return np.interp(TIME, corners_t, corners_v)


def clock(rises=RISES):
    changes = []
    for rise in rises:
        changes += [rise, rise + 1e-9]
    return wave(changes)


def output(delays, rises=RISES):
    """q toggling once after each clock edge, centred the given delay after it."""
    return wave([rise + delay for rise, delay in zip(rises, delays)])


# 90 % and 10 % of a 40 ps ramp lie 16 ps past its centre
RAMP = 0.4 * EDGE


# RESOLVE TIME

def test_known_delays_by_polarity():
    q = output([100e-12, 200e-12, 150e-12, 250e-12, 120e-12])
    delays = slicer.resolve_times(TIME, clock(), q, SIGNS, VDD, 0)
    assert delays[+1] == pytest.approx([d + RAMP for d in (100e-12, 150e-12, 120e-12)], abs=1e-12)
    assert delays[-1] == pytest.approx([d + RAMP for d in (200e-12, 250e-12)], abs=1e-12)
    assert slicer.worst(delays) == pytest.approx(250e-12 + RAMP, abs=1e-12)


def test_worst_in_both_orders():
    slow_rise = {+1: [300e-12, 100e-12], -1: [200e-12]}
    slow_fall = {+1: [100e-12], -1: [200e-12, 300e-12]}
    assert slicer.worst(slow_rise) == 300e-12
    assert slicer.worst(slow_fall) == 300e-12
    q = output([390e-12, 200e-12, 100e-12, 200e-12, 100e-12])
    assert slicer.worst(slicer.resolve_times(TIME, clock(), q, SIGNS, VDD, 0)) == \
        pytest.approx(390e-12 + RAMP, abs=1e-12)
    q = output([100e-12, 200e-12, 100e-12, 390e-12, 100e-12])
    assert slicer.worst(slicer.resolve_times(TIME, clock(), q, SIGNS, VDD, 0)) == \
        pytest.approx(390e-12 + RAMP, abs=1e-12)


def test_warmup_edges_skipped():
    q = output([900e-12, 200e-12, 150e-12, 150e-12, 150e-12])
    delays = slicer.resolve_times(TIME, clock(), q, SIGNS, VDD, 1)
    assert len(delays[+1]) == 2 and len(delays[-1]) == 2
    assert slicer.worst(delays) == pytest.approx(200e-12 + RAMP, abs=1e-12)


def test_timed_from_the_rising_clock_edge():
    # Timed from the falling edges, every output change lands on the wrong polarity.
    q = output([300e-12] * 5)
    inverted = VDD - clock()
    assert slicer.worst(slicer.resolve_times(TIME, clock(), q, SIGNS, VDD, 0)) == \
        pytest.approx(316e-12, abs=1e-12)
    with pytest.raises(slicer.MeasureError):
        slicer.resolve_times(TIME, inverted, q, SIGNS, VDD, 0)


def test_wrong_decision_fails():
    q = output([100e-12] * 5)
    with pytest.raises(slicer.MeasureError):
        slicer.resolve_times(TIME, clock(), q, [-s for s in SIGNS], VDD, 0)


def test_output_short_of_full_swing_fails():
    q = 0.85 * output([100e-12] * 5)
    with pytest.raises(slicer.MeasureError):
        slicer.resolve_times(TIME, clock(), q, SIGNS, VDD, 0)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "backwards", "missing_edge", "one_sign"])
def test_bad_waveforms_fail(case):
    time, clk, q, signs = TIME, clock(), output([100e-12] * 5), SIGNS
    if case == "empty":
        time, clk, q = np.array([]), np.array([]), np.array([])
    elif case == "nan":
        q = q.copy()
        q[3000] = np.nan
    elif case == "short":
        q = q[:-10]
    elif case == "backwards":
        time = TIME[::-1].copy()
    elif case == "missing_edge":
        clk = clock(RISES[:4])
    elif case == "one_sign":
        signs = [1] * 5
    with pytest.raises(slicer.MeasureError):
        slicer.resolve_times(time, clk, q, signs, VDD, 0)


# INPUT

def test_input_alternates_between_edges():
    signs = slicer.input_signs(4)
    assert signs == [1, -1, 1, -1]
    text = slicer.input_pwl(signs, 0.02, 0.9)
    words = text[len("PWL("):-1].split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    assert values == pytest.approx([0.92, 0.92, 0.88, 0.88, 0.92, 0.92, 0.88])
    # changes centred on the falling clock edges, half a period after each rising one
    centres = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
    expected = [slicer.FIRST_EDGE + (k - 0.5) * slicer.PERIOD for k in (1, 2, 3)]
    assert centres == pytest.approx(expected, abs=1e-13)


# OFFSET SEARCH

def test_offset_read_from_log():
    log = "q_end = 1.79\nslicer_offset: the output does not change sign\noffset_mv = -3.250000e+00\n"
    assert slicer.offset_from_log(log) == pytest.approx(-3.25)
    assert slicer.offset_from_log("offset_mv = 4.5e+00\n") == pytest.approx(4.5)


@pytest.mark.parametrize("log", [
    "",
    "slicer_offset: the output does not change sign between -100 and +100 mV\n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
    "offset_mv = nan\n",
    "offset_mv = failed\n",
])
def test_missing_or_garbled_offset_fails(log):
    with pytest.raises(slicer.MeasureError):
        slicer.offset_from_log(log)


def test_offset_deck_wraps_the_mismatch_bench():
    text = slicer.offset_deck("/corner/header.spice", "/corner/cells.spice")
    lines = text.split("\n")
    assert lines[0] == slicer.OFFSET_DECK.read_text().split("\n")[0]
    assert lines[1:4] == [".include /corner/header.spice", ".include kit_cells.spice",
                          ".include /corner/cells.spice"]
    assert "alterparam offset" in text and text.rstrip().endswith(".end")
    assert ".param vdd" not in text.lower()


# BENCH

def test_bench_fails_without_its_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(BENCH)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "resolve_ps" not in result.stdout


def test_unknown_mode_refused():
    assert slicer.main(["offsets"]) == 2
    assert slicer.main(["offset", "resolve"]) == 2
