import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pi  # noqa: E402

PERIOD = pi.FULL_PERIOD


def linear_phases(step_periods=1 / 64, start=0.1):
    codes = np.arange(pi.CODES + 1)
    return start + codes * step_periods


# STEPS

def test_even_steps_are_one_sixty_fourth():
    steps = pi.code_steps(linear_phases(), PERIOD, 1)
    assert steps.size == 64
    assert np.allclose(steps, PERIOD / 64)


def test_down_sweep_steps_count_positive():
    down = linear_phases(-1 / 64)
    assert np.allclose(pi.code_steps(down, PERIOD, -1), PERIOD / 64)


def test_backward_step_is_negative_and_kept():
    phases = linear_phases()
    phases[10] = phases[11] + 0.002
    steps = pi.code_steps(phases, PERIOD, 1)
    assert steps[10] < 0
    assert steps.max() > 2 * PERIOD / 64


def test_steps_that_miss_a_turn_fail():
    with pytest.raises(pi.MeasureError):
        pi.code_steps(linear_phases(1 / 128), PERIOD, 1)


def test_wrong_direction_fails():
    with pytest.raises(pi.MeasureError):
        pi.code_steps(linear_phases(), PERIOD, -1)


def test_short_sweep_fails():
    with pytest.raises(pi.MeasureError):
        pi.code_steps(linear_phases()[:40], PERIOD, 1)


# SWEEP ORDER

def test_other_sweep_reorders_codes():
    up = np.arange(pi.CODES + 1) % pi.CODES
    down = pi.other_sweep(up)
    assert list(down[:3]) == [0, 63, 62]
    assert down[-2] == 1 and down[-1] == 0
    assert list(pi.other_sweep(down)) == list(up)


def test_sweep_schedule():
    changes, stop = pi.sweep([0, 1, 2], PERIOD, 4.125)
    settle = pi.FIRST_EDGE + pi.SETTLE_PERIODS * PERIOD
    assert changes == [0.0, settle, settle + 4.125 * PERIOD]
    assert stop == pytest.approx(changes[-1] + 5.125 * PERIOD)


# SETTLED PLACES

def edge_train(phase, start, stop, period=PERIOD):
    first = np.ceil(start / period - phase)
    times = (np.arange(first, stop / period) + phase) * period
    return times[times < stop]


def test_settled_phase_is_read_in_the_last_period():
    changes = [0.0, 10e-9, 20e-9]
    stop = 30e-9
    instants = np.concatenate([edge_train(0.10, 0, 10e-9), edge_train(0.20, 10e-9, 20e-9),
                               edge_train(0.30, 20e-9, stop)])
    settled = pi.settled_phases({"clk_rise": instants}, changes, stop, PERIOD, 5)
    assert np.allclose(settled["clk_rise"] / PERIOD % 1, [0.10, 0.20, 0.30])


def test_settled_edge_just_after_the_next_change_is_kept():
    # the last edge of code 0 still settles: 17 ps before its last period, then 5 ps after the change
    changes, stop = [0.0, 10e-9], 20e-9
    code0 = np.array([4.0e-9, 6.0e-9, 8.0e-9 - 17e-12, 10e-9 + 5e-12])
    code1 = edge_train(0.4, 10.5e-9, stop)
    settled = pi.settled_phases({"clk_rise": np.concatenate([code0, code1])}, changes, stop, PERIOD, 5)
    assert settled["clk_rise"][0] == pytest.approx(10e-9 + 5e-12)
    assert settled["clk_rise"][1] / PERIOD % 1 == pytest.approx(0.4)


def test_settled_edge_a_picosecond_past_the_guard_is_left_to_the_next_code():
    # code 0 settles an edge exactly a period before the guard's end, then one 1 ps after it
    changes, stop = [0.0, 10e-9], 20e-9
    end = 10e-9 + pi.SETTLED_GUARD
    code0 = np.array([end - 3 * PERIOD, end - 2 * PERIOD, end - PERIOD, end + 1e-12])
    code1 = edge_train(0.4, 10.5e-9, stop)
    settled = pi.settled_phases({"clk_rise": np.concatenate([code0, code1])}, changes, stop, PERIOD, 5)
    assert settled["clk_rise"][0] == pytest.approx(end - PERIOD)


def test_missing_or_doubled_edge_in_the_last_period_fails():
    changes, stop = [0.0, 10e-9], 20e-9
    instants = edge_train(0.1, 0, stop)
    with pytest.raises(pi.MeasureError):
        pi.settled_phases({"clk_rise": instants[instants < 17.5e-9]}, changes, stop, PERIOD, 5)
    with pytest.raises(pi.MeasureError):
        pi.settled_phases({"clk_rise": np.sort(np.append(instants, 19.0e-9))}, changes, stop, PERIOD, 5)


def test_settled_agreement_picks_the_worst_in_either_order():
    small, large = (0.1, 0.1 + 1e-12 / PERIOD), (0.2, 0.2 + 2e-12 / PERIOD)
    assert pi.check_settled([small, large], PERIOD) == pytest.approx(2e-12)
    assert pi.check_settled([large, small], PERIOD) == pytest.approx(2e-12)
    with pytest.raises(pi.MeasureError):
        pi.check_settled([(0.1, 0.35)], PERIOD)


# DISTURBANCE

def disturbed(displacements):
    """Edges of one kind settled at phase 0.25 from the change at 10 ns on, with the given
    displacements (seconds) of the first watched edges."""
    instants = edge_train(0.25, 0, 30e-9)
    watched = np.nonzero(instants >= 10e-9)[0]
    for k, shift in enumerate(displacements):
        instants[watched[k]] += shift
    return instants


def test_displacement_of_one_edge():
    edges = {"clk_rise": disturbed([-31e-12, 12e-12])}
    settled = {"clk_rise": [0.25, 0.25]}
    worst, where = pi.disturbance(edges, settled, [0.0, 10e-9], 0.0, PERIOD)
    assert worst == pytest.approx(31e-12)
    assert where[0] == "clk_rise" and where[2] == 0


def test_disturbance_picks_the_worst_in_either_order():
    settled = {"clk_rise": [0.25, 0.25], "clkb_rise": [0.25, 0.25]}
    first = {"clk_rise": disturbed([40e-12]), "clkb_rise": disturbed([0, 70e-12])}
    second = {"clk_rise": disturbed([0, 70e-12]), "clkb_rise": disturbed([40e-12])}
    assert pi.disturbance(first, settled, [0.0, 10e-9], 0.0, PERIOD)[0] == pytest.approx(70e-12)
    assert pi.disturbance(second, settled, [0.0, 10e-9], 0.0, PERIOD)[0] == pytest.approx(70e-12)


def test_lost_and_added_edges_count_a_period():
    settled = {"clk_rise": [0.25, 0.25]}
    instants = disturbed([])
    lost = np.delete(instants, np.nonzero(instants >= 10e-9)[0][1])
    added = np.sort(np.append(instants, 13.9e-9))
    for edges in (lost, added):
        worst, _ = pi.disturbance({"clk_rise": edges}, settled, [0.0, 10e-9], 0.0, PERIOD)
        assert worst == pytest.approx(PERIOD)


def test_edges_after_the_watch_are_not_counted():
    settled = {"clk_rise": [0.25, 0.25]}
    instants = disturbed([0, 0, 0, 0, 90e-12])
    worst, _ = pi.disturbance({"clk_rise": instants}, settled, [0.0, 10e-9], 0.0, PERIOD)
    assert worst == pytest.approx(0, abs=1e-15)


# WAVEFORMS

def square(time, period, delay, vdd=1.8, edge=40e-12):
    phase = ((time - delay) % period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase * period - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_reference_start_finds_the_i_rise():
    time = np.arange(0, 40e-9, 5e-12)
    wave = square(time, PERIOD, pi.FIRST_EDGE + 30e-12)
    start = pi.reference_start(time, wave, PERIOD, 1.8)
    assert start == pytest.approx(pi.FIRST_EDGE + 50e-12, abs=1e-13)


def test_reference_start_of_a_still_input_fails():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(pi.MeasureError):
        pi.reference_start(time, np.zeros_like(time), PERIOD, 1.8)


def test_pin_changes_follow_the_first_moving_pin():
    time = np.arange(0, 30e-9, 5e-12)
    waves = {name: np.zeros_like(time) for name in pi.CODE_VECTORS}
    waves["v(code1)"] = np.where(time > 12.3e-9, 1.8, 0.0)
    waves["v(code0)"] = np.where(time > 22.1e-9, 1.8, 0.0)
    found = pi.pin_changes(time, waves, [0.0, 11e-9, 21e-9], 1.8)
    assert found[0] == 0.0
    assert found[1] == pytest.approx(12.3e-9, abs=1e-11)
    assert found[2] == pytest.approx(22.1e-9, abs=1e-11)


def test_still_code_pins_fail():
    time = np.arange(0, 30e-9, 5e-12)
    waves = {name: np.zeros_like(time) for name in pi.CODE_VECTORS}
    with pytest.raises(pi.MeasureError):
        pi.pin_changes(time, waves, [0.0, 11e-9], 1.8)


# CORNER HEADER

def test_header_vdd_is_read(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.option seed=1 reltol=1e-3\n.temp 125\n.param vdd=1.71\n")
    assert pi.header_vdd(header) == pytest.approx(1.71)


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n")
    with pytest.raises(pi.MeasureError):
        pi.header_vdd(header)


def test_transition_times_of_a_trapezoid():
    time = np.arange(0, 40e-9, 1e-12)
    rise, fall = pi.transition_times(time, square(time, PERIOD, 1e-9, edge=100e-12), 1.8)
    assert rise == pytest.approx(60e-12, abs=2e-12)
    assert fall == pytest.approx(60e-12, abs=2e-12)
