import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def pwl_points(text):
    values = [float(field) for field in text[len("PWL("):-1].split()]
    return np.array(values).reshape(-1, 2)


def level_at(points, instant):
    return np.interp(instant, points[:, 0], points[:, 1])


def test_pwl_holds_each_bit_from_its_own_start():
    points = pwl_points(lane.bits_to_pwl([0, 1, 1, 0], 1e-9, 1e-9, 1.8))
    assert level_at(points, 0.5e-9) == pytest.approx(0.0)
    assert level_at(points, 1.5e-9) == pytest.approx(0.0)
    assert level_at(points, 2.5e-9) == pytest.approx(1.8)
    assert level_at(points, 3.5e-9) == pytest.approx(1.8)
    assert level_at(points, 4.5e-9) == pytest.approx(0.0)


def test_pwl_starts_with_the_bit_under_way_at_time_zero():
    points = pwl_points(lane.bits_to_pwl([1, 0, 1, 1], -1.5e-9, 1e-9, 1.0))
    assert points[0, 0] == 0.0
    assert level_at(points, 0.2e-9) == pytest.approx(0.0)
    assert level_at(points, 0.7e-9) == pytest.approx(1.0)
    assert level_at(points, 1.7e-9) == pytest.approx(1.0)
    assert np.all(np.diff(points[:, 0]) > 0)


def test_code_sweep_holds_each_code_in_its_window():
    codes = [5, 6, 7, 8]
    _, sources = lane.code_pins(codes, "dcode", 1.8)
    lines = {line.split()[0]: line for line in sources.splitlines() if line.startswith("V")}
    for index, code in enumerate(codes):
        middle = lane.SWEEP_SETTLE + (index + 0.5) * lane.CODE_HOLD
        seen = 0
        for bit in range(6):
            text = lines[f"Vdcode{bit}"].split(" ", 3)[3]
            seen |= int(level_at(pwl_points(text), middle) > 0.9) << bit
        assert seen == code


def test_static_code_ties_the_rails():
    pins, sources = lane.code_pins([37], "dcode", 1.8)
    assert sources == ""
    assert pins.split() == ["vdd_pi", "vss", "vdd_pi", "vss", "vss", "vdd_pi"]


# SPLIT PRBS7 BLOCK

def test_one_run_carries_the_whole_pattern():
    (bits, first, count), = lane.lane_runs(1)
    assert bits[:lane.PREAMBLE] == [1, 0] * (lane.PREAMBLE // 2)
    assert first == lane.PREAMBLE and count == lane.CHECKED
    assert bits[first:first + count] == list(lane.measure.prbs7(lane.CHECKED))
    assert bits[-lane.TAIL:] == [1, 0] * (lane.TAIL // 2)
    assert bits == lane.lane_pattern()


def test_split_runs_check_every_bit_once_with_its_history():
    prbs = list(lane.measure.prbs7(lane.CHECKED + lane.FILL))
    runs = lane.lane_runs(2)
    checked = []
    for index, (bits, first, count) in enumerate(runs):
        assert bits[:lane.PREAMBLE] == [1, 0] * (lane.PREAMBLE // 2)
        assert len(bits) % lane.WORD == 0
        checked += bits[first:first + count]
        if index:
            # the unchecked lead repeats the bits just before the share
            start = len(checked) - count
            assert first == lane.PREAMBLE + lane.HISTORY
            assert bits[lane.PREAMBLE:first] == prbs[start - lane.HISTORY:start]
    assert checked == prbs[:lane.CHECKED]
    lengths = [len(bits) for bits, _, _ in runs]
    assert max(lengths) - min(lengths) <= lane.WORD


def test_split_into_too_many_runs_fails():
    with pytest.raises(ValueError):
        lane.lane_runs(8)
    with pytest.raises(ValueError):
        lane.lane_runs(0)


def test_splice_lays_the_checked_spans_end_to_end():
    ui = lane.UI
    time = np.arange(0, 40e-9, 10e-12)
    first = (time, np.where(time < 20e-9, 1.0, 9.0), 5e-9, 10)
    second = (time, np.where(time < 20e-9, 9.0, 2.0), 22e-9, 6)
    spliced_time, spliced = lane.splice([first, second])
    assert np.all(np.diff(spliced_time) > 0)
    assert spliced_time[0] == pytest.approx(5e-9 - ui, abs=15e-12)
    assert np.interp(10e-9, spliced_time, spliced) == pytest.approx(1.0)
    # the second piece's span starts right after the first's 10 UI
    assert np.interp(15.5e-9, spliced_time, spliced) == pytest.approx(2.0)
    assert spliced_time[-1] < 5e-9 + 17 * ui


def test_splice_of_an_empty_span_fails():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError):
        lane.splice([(time, time, 2e-9, 3), (time, time, 20e-9, 3)])


# CODE CHOICE

def test_code_centres_both_slicer_clocks():
    phases = [(10, 0.30, 0.40), (11, 0.45, 0.52), (12, 0.50, 0.70)]
    assert lane.choose_code(phases, 0.5)[0] == 11
    assert lane.choose_code(phases[::-1], 0.5)[0] == 11
    code, predicted = lane.choose_code(phases, 0.5)
    assert predicted == pytest.approx(-0.015)


def test_code_choice_wraps_the_phase():
    phases = [(3, 0.97, 0.99), (4, 0.50, 0.50)]
    code, predicted = lane.choose_code(phases, 0.02)
    assert code == 3
    assert predicted == pytest.approx(-0.04)


def test_no_phases_fails():
    with pytest.raises(ValueError):
        lane.choose_code([], 0.5)


def test_clock_path_slicers_see_a_fixed_difference():
    deck = lane.slicer_stand_in("quiet_pad")
    assert "Rquiet quiet_src quiet_pad 200" in deck
    assert f"{{half+{lane.SLICER_STAND_IN}}}" in deck
    assert 0 < lane.SLICER_STAND_IN <= 0.05
