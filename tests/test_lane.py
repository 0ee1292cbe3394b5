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


def test_static_code_ties_the_rails():
    assert lane.code_pins(37, 6, "vdd_pi").split() == ["vdd_pi", "vss", "vdd_pi", "vss", "vss", "vdd_pi"]
    assert lane.code_pins(11, 5, "vdd_tx_drv").split() == ["vdd_tx_drv", "vdd_tx_drv", "vss", "vdd_tx_drv", "vss"]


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


# TRAINED CODES

MODEL_FILE = {"pi_phase_ui": [((code / 32.0 + 0.5) % 1.0) - 0.5 for code in range(64)],
              "eye": {"11": {"centre_ui": 0.0}, "13": {"centre_ui": 0.1}}}


def test_prediction_takes_the_code_phase_from_the_eye_centre():
    assert lane.predicted_offset(MODEL_FILE, 4, 11) == pytest.approx(0.125)
    assert lane.predicted_offset(MODEL_FILE, 4, 13) == pytest.approx(0.025)
    assert lane.predicted_offset(MODEL_FILE, 8, 11) == pytest.approx(0.25)


def test_prediction_wraps_into_one_ui():
    assert lane.predicted_offset(MODEL_FILE, 30, 11) == pytest.approx(-0.0625)
    assert lane.predicted_offset(MODEL_FILE, 0, 13) == pytest.approx(-0.1)


def test_prediction_at_a_code_the_model_lacks_fails():
    with pytest.raises(ValueError):
        lane.predicted_offset(MODEL_FILE, 4, 7)


def test_lane_deck_uses_the_trained_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    bits = lane.lane_runs(1)[0][0]
    deck = lane.lane_deck(tmp_path, bits, (5, 21, 13), 1.4e-9, 1.8)
    data = [line for line in deck.splitlines() if line.startswith("Xpi_data")][0].split()
    edge = [line for line in deck.splitlines() if line.startswith("Xpi_edge")][0].split()
    driver = [line for line in deck.splitlines() if line.startswith("Xdrv ")][0].split()
    # code pins run from bit 0, after the four phase inputs
    assert data[5:11] == ["vdd_pi", "vss", "vdd_pi", "vss", "vss", "vss"]
    assert edge[5:11] == ["vdd_pi", "vss", "vdd_pi", "vss", "vdd_pi", "vss"]
    assert driver[9:14] == ["vdd_tx_drv", "vss", "vdd_tx_drv", "vdd_tx_drv", "vss"]
