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
    assert demux.align_bits(received, sent) == (0, 5)
    received[3] = not received[3]
    received[20] = not received[20]
    assert demux.align_bits(received, sent) == (2, 5)
    assert demux.align_bits(sent[:40], sent) == (0, 0)
    assert demux.align_bits(sent[24:], sent) == (0, 24)


@pytest.mark.parametrize("case", ["short", "long", "not_bits"])
def test_bad_bit_streams_fail(case):
    sent = [int(b) for b in demux.PATTERN]
    received = {"short": sent[:10], "long": sent + sent[:4], "not_bits": [2] * 32}[case]
    with pytest.raises((demux.MeasureError, ValueError)):
        demux.align_bits(received, sent)


def test_window_picks_its_own_edges():
    rises = [1e-9, 3e-9, 5e-9, 7e-9]
    data = wave([0.8e-9, 2.3e-9, 4.6e-9, 6.3e-9, 8.3e-9])
    early = demux.flop_margins(TIME, data, clock(rises), VDD / 2, 0.5e-9, 4e-9)
    late = demux.flop_margins(TIME, data, clock(rises), VDD / 2, 4e-9)
    assert early == (pytest.approx(0.2e-9, abs=2e-12), pytest.approx(1.3e-9, abs=2e-12))
    assert late == (pytest.approx(0.4e-9, abs=2e-12), pytest.approx(1.3e-9, abs=2e-12))
    with pytest.raises(demux.MeasureError):
        demux.flop_margins(TIME, data, clock(rises), VDD / 2, 7.5e-9, 9e-9)


def test_errors_split_by_segment():
    sent = [bool(int(b)) for b in demux.PATTERN * 3]
    received = sent[10:150]
    for index in (5, 60, 61, 130):
        received[index] = not received[index]
    starts = [0, 64, 128]
    assert demux.segment_errors(received, sent, 10, starts) == [1, 2, 1]
    assert demux.segment_errors(received, sent, 10, [20, 64, 128]) == [1, 2, 1]
    with pytest.raises(demux.MeasureError):
        demux.segment_errors(received, sent, 60, starts)


def test_resolve_time_in_window():
    clk = clock([1e-9, 3e-9, 5e-9])
    output = wave([1.3e-9, 3.15e-9, 5.4e-9])
    delays = demux.resolve_times(TIME, clk, output, VDD, 2e-9, 4e-9)
    # 10 % and 90 % of a 50 ps ramp are 20 ps past its centre
    assert delays == [pytest.approx(0.17e-9, abs=2e-12)]
    delays = demux.resolve_times(TIME, clk, output, VDD, 0.0)
    assert sorted(delays) == [pytest.approx(d, abs=2e-12)
                              for d in (0.17e-9, 0.32e-9, 0.42e-9)]


def test_windows_cover_every_edge_once():
    stop = 270e-9
    windows = demux.amplitude_windows(stop)
    assert len(windows) == len(demux.AMPLITUDES_MV)
    assert windows[0][0] == demux.MEASURE_FROM
    assert windows[-1][1] == stop
    for (_, end), (start, _) in zip(windows[:-1], windows[1:]):
        assert end == start
    assert windows[1][0] == pytest.approx(
        (demux.WARMUP_BITS + len(demux.PATTERN)) * demux.UI + demux.PIPELINE_DELAY)


def test_data_steps_in_amplitude():
    text = demux.data_pwl("11101", [0.005, 0.005, 0.02, 0.02, 0.02], 0.6e-9)
    values = [float(v) for v in text.split()[1::2]]
    times = [float(t.rstrip("n")) for t in text.split()[0::2]]
    assert values == [0.005, 0.005, 0.02, 0.02, -0.02, -0.02, 0.02]
    assert times[1:] == pytest.approx([1.575, 1.625, 2.575, 2.625, 3.575, 3.625])


def test_clock_edges_where_asked():
    for first_rise, high in ((2e-9, True), (1e-9, False), (0.5e-9, False), (1.5e-9, True)):
        words = demux.square_clock(first_rise, high).strip("PULSE()").split()
        start = 1.8 if words[0] == "{vdd}" else 0.0
        end = 1.8 - start
        delay, edge, _, width, period = (float(w.rstrip("np")) * (1e-12 if w.endswith("p") else 1e-9)
                                         for w in words[2:])
        corners_t = [0.0]
        corners_v = [start]
        t = delay
        while t < 8e-9:
            corners_t += [t, t + edge, t + edge + width, t + 2 * edge + width]
            corners_v += [start, end, end, start]
            t += period
        level = np.interp(TIME, corners_t, corners_v)
        rises = demux.crossings(TIME, level, 0.9, +1)
        assert (start > 0) == high
        assert rises[0] == pytest.approx(first_rise % 2e-9 or 2e-9, abs=1e-12)
        assert np.diff(rises) == pytest.approx(2e-9, abs=1e-12)


def write_wrdata(path, names, table):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        np.savetxt(handle, table)


def test_result_file_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    time = np.arange(0, 10e-9, 1e-12)
    write_wrdata(path, ["v(b)", "v(a)"], np.column_stack([time, np.ones_like(time), 2 * time]))
    read_time, columns = demux.read_waves(str(path), ["v(a)", "v(b)"], time[-1])
    assert read_time[-1] == pytest.approx(time[-1])
    assert columns["v(a)"][-1] == pytest.approx(2 * time[-1])
    assert columns["v(b)"][-1] == 1.0


@pytest.mark.parametrize("case", ["missing", "columns", "stopped", "garbled"])
def test_bad_result_files_fail(tmp_path, case):
    path = tmp_path / "waves.txt"
    time = np.arange(0, 10e-9, 1e-12)
    table = np.column_stack([time, np.zeros_like(time), np.ones_like(time)])
    names = ["v(a)", "v(b)"]
    if case == "columns":
        names = ["v(a)", "v(c)"]
    elif case == "stopped":
        table = table[: time.size // 2]
    if case != "missing":
        write_wrdata(path, names, table)
    if case == "garbled":
        with open(path, "a") as handle:
            handle.write("1e-8 0.5\n")
    with pytest.raises((demux.MeasureError, ValueError, OSError)):
        demux.read_waves(str(path), ["v(a)", "v(b)"], time[-1])
