import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "demux.py"
spec = importlib.util.spec_from_file_location("demux_bench", BENCH)
demux = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux)

VDD = 1.8
EDGE = 50e-12
TIME = np.arange(0, 10e-9, 1e-12)


def wave(changes, start_high=False):
    """Logic waveform with 50 ps ramps centred on the given times."""
    corners_t, corners_v = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for centre in changes:
        corners_t += [centre - EDGE / 2, centre + EDGE / 2]
        corners_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    return np.interp(TIME, corners_t, corners_v)


def clock(rises, period=2e-9):
    changes = []
    for rise in rises:
        changes += [rise - period / 2, rise]
    return wave(sorted(changes), start_high=True)


def test_known_margins():
    rises = [1e-9, 3e-9, 5e-9, 7e-9]
    data = wave([0.3e-9, 2.3e-9, 4.3e-9, 6.3e-9, 8.3e-9])
    setup, hold = demux.flop_margins(TIME, data, clock(rises), VDD / 2, 0.5e-9)
    assert setup == pytest.approx(0.7e-9, abs=2e-12)
    assert hold == pytest.approx(1.3e-9, abs=2e-12)


def test_worst_edge_in_both_orders():
    rises = [2e-9, 4e-9]
    setup, hold = demux.flop_margins(TIME, wave([1.5e-9, 2.4e-9, 3.7e-9, 4.9e-9]),
                                     clock(rises), VDD / 2, 1.5e-9)
    assert (setup, hold) == (pytest.approx(0.3e-9, abs=2e-12), pytest.approx(0.4e-9, abs=2e-12))
    setup, hold = demux.flop_margins(TIME, wave([1.7e-9, 2.9e-9, 3.5e-9, 4.4e-9]),
                                     clock(rises), VDD / 2, 1.5e-9)
    assert (setup, hold) == (pytest.approx(0.3e-9, abs=2e-12), pytest.approx(0.4e-9, abs=2e-12))


def test_threshold_is_half_supply():
    ramp = np.interp(TIME, [0, 1e-9, 2e-9], [0, 0, VDD])
    assert demux.crossings(TIME, ramp, VDD / 2, +1) == pytest.approx([1.5e-9], abs=1e-12)
    assert demux.crossings(TIME, ramp, VDD / 2, -1).size == 0


@pytest.mark.parametrize("case", ["empty", "nan", "flat", "no_clock", "short", "backwards"])
def test_bad_waveforms_fail(case):
    data = wave([0.3e-9, 2.3e-9])
    clk = clock([1e-9, 3e-9])
    time = TIME
    if case == "empty":
        time, data, clk = np.array([]), np.array([]), np.array([])
    elif case == "nan":
        data = data.copy()
        data[500] = np.nan
    elif case == "flat":
        data = np.zeros_like(TIME)
    elif case == "no_clock":
        clk = np.full_like(TIME, VDD)
    elif case == "short":
        data = data[:-10]
    elif case == "backwards":
        time = TIME[::-1].copy()
    with pytest.raises(demux.MeasureError):
        demux.flop_margins(time, data, clk, VDD / 2)


def test_bit_errors_found_at_best_alignment():
    sent = [bool(int(b)) for b in demux.PATTERN]
    received = sent[5:37]
    assert demux.count_bit_errors(received, sent) == (0, 5)
    received[3] = not received[3]
    received[20] = not received[20]
    assert demux.count_bit_errors(received, sent) == (2, 5)
