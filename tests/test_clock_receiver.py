import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "clock_receiver.py"
spec = importlib.util.spec_from_file_location("clock_receiver_bench", BENCH)
receiver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(receiver)

VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12


def square(duty, periods=20, first=0.3e-9, step=1e-12):
    """Clock with rises at first + n PERIOD and the given high fraction, 20 ps ramps."""
    time = np.arange(0, first + (periods + 0.5) * PERIOD, step)
    corners_t, corners_v = [0.0], [0.0]
    for n in range(periods):
        rise = first + n * PERIOD
        fall = rise + duty * PERIOD
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return time, np.interp(time, corners_t, corners_v)


# DUTY CYCLE

def test_duty_of_a_known_clock():
    time, value = square(0.40)
    starts, duties = receiver.period_duties(time, value, VDD / 2)
    assert duties == pytest.approx(40.0, abs=0.05)
    assert starts[0] == pytest.approx(0.3e-9, abs=1e-12)


def test_inverted_clock_reads_the_other_half():
    time, value = square(0.40)
    assert receiver.window_duty(time, VDD - value, VDD / 2, 2e-9, 15e-9, PERIOD) == pytest.approx(60.0, abs=0.05)


def test_window_with_missing_periods_fails():
    time, value = square(0.5, periods=6)
    with pytest.raises(receiver.MeasureError):
        receiver.window_duty(time, value, VDD / 2, 1e-9, 15e-9, PERIOD)


def test_stuck_output_reads_0_or_100():
    time = np.arange(0, 20e-9, 1e-12)
    assert receiver.window_duty(time, np.full_like(time, VDD), VDD / 2, 1e-9, 15e-9, PERIOD) == 100.0
    assert receiver.window_duty(time, np.zeros_like(time), VDD / 2, 1e-9, 15e-9, PERIOD) == 0.0


def test_output_stuck_after_early_edges_reads_its_level():
    time, value = square(0.5, periods=14)
    value = np.where(time > 7e-9, 0.0, value)
    assert receiver.window_duty(time, value, VDD / 2, 9e-9, 14e-9, PERIOD) == 0.0


def test_window_outside_the_run_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(receiver.MeasureError):
        receiver.window_duty(time, np.full_like(time, VDD), VDD / 2, 30e-9, 40e-9, PERIOD)


def test_extra_edge_in_a_period_fails():
    time, value = square(0.5, periods=12)
    value = np.where((time > 4.0e-9) & (time < 4.05e-9), VDD, value)
    with pytest.raises(receiver.MeasureError):
        receiver.window_duty(time, value, VDD / 2, 1e-9, 10e-9, PERIOD)


def test_worst_duty_in_both_orders():
    assert receiver.worst_duty({"a": 47.0, "b": 54.0}) == ("b", 54.0)
    assert receiver.worst_duty({"b": 54.0, "a": 47.0}) == ("b", 54.0)
    assert receiver.worst_duty({"a": 53.0, "b": 46.0}) == ("b", 46.0)
    assert receiver.worst_duty({"b": 46.0, "a": 53.0}) == ("b", 46.0)
    with pytest.raises(receiver.MeasureError):
        receiver.worst_duty({})


# START-UP

def test_settled_after_the_last_bad_period():
    starts = np.arange(10) * 1e-9
    duties = np.array([80, 62, 56, 54, 44, 51, 50, 49, 50, 50], dtype=float)
    assert receiver.settled_after(starts, duties, 45, 55, 3) == pytest.approx(5e-9)
    assert receiver.settled_after(starts, duties[::-1].copy()[::-1], 45, 55, 3) == pytest.approx(5e-9)


def test_settled_from_the_start():
    starts = np.arange(6) * 1e-9
    assert receiver.settled_after(starts, np.full(6, 50.0), 45, 55, 3) == 0.0


def test_never_settled_fails():
    starts = np.arange(10) * 1e-9
    duties = np.array([50, 50, 50, 50, 50, 50, 50, 50, 56, 50], dtype=float)
    with pytest.raises(receiver.MeasureError):
        receiver.settled_after(starts, duties, 45, 55, 3)
    with pytest.raises(receiver.MeasureError):
        receiver.settled_after(starts[:2], duties[:2], 45, 55, 3)


# HOLD

def test_edges_are_counted_in_the_window_only():
    time, value = square(0.5, periods=10)
    assert receiver.edges_between(time, value, VDD / 2, 2.0e-9, 5.0e-9) == 6
    assert receiver.edges_between(time, np.full_like(time, 0.2), VDD / 2, 0.0, 9e-9) == 0


def test_parked_margin_takes_the_highest_point():
    time = np.linspace(0, 2e-6, 2001)
    bias = 0.70 + 0.01 * time / 1e-6
    margin, slope = receiver.parked(time, bias, 0.85, 0.1e-6, 1.9e-6)
    assert margin == pytest.approx(0.85 - 0.719, abs=2e-5)
    assert slope == pytest.approx(0.01 / 1e-6, rel=1e-6)
    margin, slope = receiver.parked(time, bias[::-1].copy(), 0.85, 0.1e-6, 1.9e-6)
    assert margin == pytest.approx(0.85 - 0.719, abs=2e-5)
    assert slope == pytest.approx(-0.01 / 1e-6, rel=1e-6)
    with pytest.raises(receiver.MeasureError):
        receiver.parked(time, bias, 0.85, 3e-6, 4e-6)


def test_parked_margin_over_the_trip_point_takes_the_lowest_point():
    time = np.linspace(0, 2e-6, 2001)
    bias = 1.20 - 0.01 * time / 1e-6
    margin, _ = receiver.parked(time, bias, 0.85, 0.1e-6, 1.9e-6, side=-1)
    assert margin == pytest.approx(1.181 - 0.85, abs=2e-5)
    margin, _ = receiver.parked(time, bias[::-1].copy(), 0.85, 0.1e-6, 1.9e-6, side=-1)
    assert margin == pytest.approx(1.181 - 0.85, abs=2e-5)
    margin, _ = receiver.parked(time, bias, 0.85, 0.1e-6, 1.9e-6, side=+1)
    assert margin == pytest.approx(0.85 - 1.199, abs=2e-5)
    with pytest.raises(receiver.MeasureError):
        receiver.parked(time, bias, 0.85, 0.1e-6, 1.9e-6, side=0)


def test_first_edge_shift_sign():
    # pad rises every ns; the output falls 200 ps after each, but 260 ps after the first one at 10.3 ns
    time = np.arange(0, 15e-9, 1e-12)
    pad_rises = [0.3e-9 + n * PERIOD for n in range(15)]
    pad = np.interp(time, *zip(*sorted([(0, 0.8)] + [(t - EDGE / 2, 0.8) for t in pad_rises]
                                       + [(t + EDGE / 2, 1.0) for t in pad_rises]
                                       + [(t + 0.5e-9 - EDGE / 2, 1.0) for t in pad_rises]
                                       + [(t + 0.5e-9 + EDGE / 2, 0.8) for t in pad_rises])))
    delays = [0.26e-9 if abs(t - 10.3e-9) < 1e-12 else 0.2e-9 for t in pad_rises]
    corners = [(0, VDD)]
    for t, d in zip(pad_rises, delays):
        corners += [(t + d - EDGE / 2, VDD), (t + d + EDGE / 2, 0.0), (t + 0.5e-9 - EDGE / 2, 0.0), (t + 0.5e-9 + EDGE / 2, VDD)]
    out = np.interp(time, *zip(*corners))
    shift, steady = receiver.first_edge_shift(time, pad, out, 0.9, VDD, 2e-9, 8e-9, 10.3e-9)
    assert steady == pytest.approx(0.2e-9, abs=2e-12)
    assert shift == pytest.approx(0.06e-9, abs=2e-12)


# STIMULUS

def test_clock_points_levels_and_period():
    points = receiver.clock_points(0.9, 0.3, PERIOD, 1e-9, 4e-9)
    rises = [t for t, v in points[1::4]]
    assert rises == pytest.approx([1e-9 + receiver.EDGE + n * PERIOD for n in range(3)])
    assert {round(v, 6) for _, v in points} == {0.75, 1.05}
    assert points[-1][1] == pytest.approx(0.75)


def test_hold_wave_rests_at_its_level():
    points = receiver.hold_wave(0.9, 0.3, 0.7, 2e-6, 2.1e-6)
    times, values = zip(*points)
    assert np.interp(1e-6, times, values) == pytest.approx(0.7)
    assert all(b > a for a, b in zip(times, times[1:]))


def test_pwl_rejects_time_going_back():
    with pytest.raises(ValueError):
        receiver.pwl([(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)])
