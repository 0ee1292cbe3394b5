import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "idle.py"
spec = importlib.util.spec_from_file_location("idle_bench", BENCH)
idle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle)

UI = 1e-9
VDD = 1.8


def clock(rises, duty, stop, step=1e-12, ramp=20e-12):
    """A rail-to-rail clock rising at the given instants, high for duty of a UI each time."""
    time = np.arange(0, stop, step)
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        fall = rise + duty * UI
        corners_t += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    return time, np.interp(time, corners_t, corners_v)


# SCHEDULE

def test_schedule_keeps_the_sequence_in_order():
    times = idle.schedule()
    order = ["settle_open", "hold_on", "fill_before", "idle_on", "stop", "wire_hold_on", "idle_off", "restart",
             "word", "hold_off", "end"]
    assert [times[name] for name in order] == sorted(times[name] for name in order)
    assert times["stop"] < times["source_pause"] < times["source_resume"] < times["idle_off"]
    assert times["stop"] - times["hold_on"] >= 100e-9
    assert times["hold_off"] - times["restart"] >= 100e-9
    assert times["restart"] - times["stop"] == pytest.approx(10e-6, abs=1e-15)
    assert times["word"] - times["restart"] == pytest.approx(16 * UI)


def test_idle_moves_in_the_low_half_of_the_source():
    times = idle.schedule()
    for name in ("idle_on", "idle_off"):
        phase = ((times[name] - idle.FIRST_CLOCK) / UI) % 1.0
        assert 0.5 < phase < 0.8


def test_source_pulses_keep_the_unbroken_grid():
    times = idle.schedule()
    points = idle.clock_points(VDD, times)
    rises = [t for (t, v), (_, nxt) in zip(points, points[1:]) if v == 0.0 and nxt == VDD]
    offsets = (np.array(rises) - idle.FIRST_CLOCK) / UI
    assert np.allclose(offsets, np.round(offsets), atol=1e-6)
    assert not any(times["source_pause"] <= t < times["source_resume"] for t in rises)
    assert idle.pulse_rise(idle.STOP_PULSE) in rises and idle.pulse_rise(idle.RESTART_PULSE) in rises


# PHASE STEP

def reference_and_after(shift_clk, shift_clkb):
    period = 2 * UI
    before = {"dclk": 1.3e-9 + period * np.arange(10), "dclkb": 2.3e-9 + period * np.arange(10)}
    after = {"dclk": 1.3e-9 + period * np.arange(95, 110) + shift_clk,
             "dclkb": 2.3e-9 + period * np.arange(95, 110) + shift_clkb}
    return before, after


def test_phase_step_of_a_known_late_shift():
    before, after = reference_and_after(30e-12, 10e-12)
    shift, name, _ = idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)
    assert shift == pytest.approx(30e-12, abs=1e-15)
    assert name == "dclk"


def test_phase_step_early_is_negative():
    before, after = reference_and_after(-30e-12, -10e-12)
    assert idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)[0] == pytest.approx(-30e-12, abs=1e-15)


def test_phase_step_picks_the_larger_size_in_both_orders():
    for first, second, larger in ((-40e-12, 25e-12, -40e-12), (25e-12, -40e-12, -40e-12),
                                  (40e-12, -25e-12, 40e-12), (-25e-12, 40e-12, 40e-12)):
        before, after = reference_and_after(first, second)
        assert idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)[0] == pytest.approx(larger, abs=1e-15)


def test_a_lost_divider_edge_reads_half_a_pi_period():
    before, after = reference_and_after(1e-9, 1e-9)
    assert abs(idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)[0]) == pytest.approx(1e-9, abs=1e-15)


def test_phase_step_with_missing_edges_fails():
    before, after = reference_and_after(0.0, 0.0)
    after["dclk"] = np.delete(after["dclk"], 8)
    with pytest.raises(idle.MeasureError):
        idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)


def test_phase_step_without_reference_fails():
    before, after = reference_and_after(0.0, 0.0)
    before["dclkb"] = before["dclkb"][:1]
    with pytest.raises(idle.MeasureError):
        idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)


def test_phase_step_with_a_garbled_reference_fails():
    before, after = reference_and_after(0.0, 0.0)
    before["dclk"] = np.sort(np.concatenate([before["dclk"], [before["dclk"][3] + 0.7e-9]]))
    with pytest.raises(idle.MeasureError):
        idle.phase_step(after, before, (201e-9, 213e-9), 2 * UI)


# EDGE COUNT

def count_case(latency, drop=(), extra=()):
    pulses = 1e-9 + UI * np.concatenate([np.arange(0, 200), np.arange(1200, 1400)])
    toggles = pulses + latency
    toggles = np.delete(toggles, list(drop))
    toggles = np.sort(np.concatenate([toggles, np.asarray(extra, dtype=float)]))
    return idle.edge_counts(pulses, toggles, 50e-9, 1380e-9, (150e-9, 190e-9), UI)


@pytest.mark.parametrize("latency", [0.3e-9, 1.7e-9, 3.45e-9])
def test_unbroken_count_at_any_latency(latency):
    expected, found, lost, added = count_case(latency)
    assert (lost, added) == (0, 0)
    assert expected == found


def test_lost_edge_counts_as_lost():
    assert count_case(1.7e-9, drop=[205])[2:] == (1, 0)


def test_added_edge_counts_as_added():
    assert count_case(1.7e-9, extra=[700e-9])[2:] == (0, 1)


def test_three_lost_edges():
    assert count_case(0.3e-9, drop=[199, 200, 201])[2:] == (3, 0)


def test_count_without_steady_pulses_fails():
    with pytest.raises(idle.MeasureError):
        idle.edge_counts(np.array([]), np.array([]), 50e-9, 1380e-9, (150e-9, 190e-9), UI)


# PARKED MARGIN

def test_parked_margin_is_trip_minus_node():
    time = np.linspace(0, 10e-6, 101)
    node = np.linspace(0.60, 0.65, 101)
    trip = np.full_like(time, 0.80)
    assert idle.parked_margins(time, [(node, trip, +1)], 10e-6) == pytest.approx([0.15])


def test_parked_margin_above_trip_is_negative():
    time = np.linspace(0, 10e-6, 101)
    assert idle.parked_margins(time, [(np.full_like(time, 0.9), np.full_like(time, 0.8), +1)], 5e-6)[0] == pytest.approx(-0.1)


def test_parked_margin_of_a_node_that_parks_over_its_trip_point():
    time = np.linspace(0, 10e-6, 101)
    over = (np.full_like(time, 1.1), np.full_like(time, 0.8), -1)
    under = (np.full_like(time, 1.1), np.full_like(time, 0.8), +1)
    assert idle.parked_margins(time, [over, under], 5e-6) == pytest.approx([0.3, -0.3])


def test_parked_margin_needs_a_side():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(idle.MeasureError):
        idle.parked_margins(time, [(np.full_like(time, 0.6), np.full_like(time, 0.8), 0)], 5e-6)


def test_parked_margin_of_each_stage():
    time = np.linspace(0, 10e-6, 101)
    stages = [(np.full_like(time, 0.6), np.full_like(time, 0.8), +1), (np.full_like(time, 0.75), np.full_like(time, 0.8), +1)]
    assert idle.parked_margins(time, stages, 9e-6) == pytest.approx([0.2, 0.05])


def test_parked_margin_outside_the_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(idle.MeasureError):
        idle.parked_margins(time, [(time, time, +1)], 11e-6)


# EXIT DUTY

def test_exit_duty_of_a_known_clock():
    time, value = clock(5e-9 + UI * np.arange(14), 0.40, 22e-9)
    duties = idle.exit_duties(time, value, VDD / 2, 4e-9, 8, UI)
    assert len(duties) == 8
    assert duties == pytest.approx([40.0] * 8, abs=0.1)


def test_exit_duty_of_an_output_resting_high():
    time, value = clock(5e-9 + UI * np.arange(14), 0.40, 22e-9)
    value = np.where(time < 5.2e-9, VDD, value)  # rests high, as the receiver does in idle
    duties = idle.exit_duties(time, value, VDD / 2, 4e-9, 8, UI)
    assert duties == pytest.approx([40.0] * 8, abs=0.1)


def test_exit_duty_of_a_stretched_first_cycle():
    rises = 5e-9 + UI * np.arange(14)
    time, value = clock(rises, 0.50, 22e-9)
    stretched = (time > 5.5e-9) & (time < 5.7e-9)
    value = np.where(stretched, VDD, value)
    duties = idle.exit_duties(time, value, VDD / 2, 4e-9, 8, UI)
    assert duties[0] == pytest.approx(70.0, abs=0.2)
    assert idle.worst_from_half(duties) == pytest.approx(70.0, abs=0.2)


def test_exit_duty_with_too_few_edges_fails():
    time, value = clock(5e-9 + UI * np.arange(4), 0.5, 12e-9)
    with pytest.raises(idle.MeasureError):
        idle.exit_duties(time, value, VDD / 2, 4e-9, 8, UI)


def test_exit_duty_with_a_missing_cycle_fails():
    rises = 5e-9 + UI * np.delete(np.arange(14), 3)
    time, value = clock(rises, 0.5, 22e-9)
    with pytest.raises(idle.MeasureError):
        idle.exit_duties(time, value, VDD / 2, 4e-9, 8, UI)


def test_worst_from_half_in_both_orders():
    assert idle.worst_from_half([47.0, 54.0]) == 54.0
    assert idle.worst_from_half([54.0, 47.0]) == 54.0
    assert idle.worst_from_half([53.0, 46.0]) == 46.0
    assert idle.worst_from_half([46.0, 53.0]) == 46.0
    with pytest.raises(idle.MeasureError):
        idle.worst_from_half([])


# WHOLE MEASUREMENT

def rail(time, rises, falls, ramp=10e-12):
    """A rail-to-rail signal rising and falling at the given instants, starting low."""
    corners = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points_t, points_v, level = [0.0], [0.0], 0
    for at, new in corners:
        points_t += [at - ramp / 2, at + ramp / 2]
        points_v += [VDD * level, VDD * new]
        level = new
    points_t.append(time[-1] + 1e-9)
    points_v.append(VDD * level)
    return np.interp(time, points_t, points_v)


def synthetic_run(shift=20e-12, exit_high=0.48, drop_toggle=None):
    times = idle.schedule()
    running = [(0.0, times["stop"] + 30e-9), (times["restart"] - 2e-9, times["end"])]
    time = np.unique(np.concatenate([np.arange(a, b, 2e-12) for a, b in running]
                                    + [np.linspace(times["stop"] + 30e-9, times["restart"] - 2e-9, 200)]))
    passed = [n for n in range(int((times["end"] - idle.FIRST_CLOCK) / UI) + 1)
              if n < idle.STOP_PULSE or n >= idle.RESTART_PULSE]
    pulses = np.array([idle.pulse_rise(n) + 0.15e-9 for n in passed])
    pulses = pulses[pulses < times["end"] - 1e-9]

    toggles = pulses + 1.3e-9
    if drop_toggle is not None:
        toggles = np.delete(toggles, drop_toggle)
    i_wave = rail(time, toggles[0::2], toggles[1::2])

    # receiver output: falls with each pulse, high for half a UI, exit_high in the first cycles after the restart
    falls = pulses + 0.6e-9
    highs = np.where(pulses > times["restart"], exit_high, 0.5)
    highs[np.flatnonzero(pulses > times["restart"])[10:]] = 0.5
    rises = falls - highs * UI
    rx = rail(time, rises[1:], falls)

    # PI outputs: rises 3.2 ns after every other pulse, moved by shift after the restart
    late = np.where(pulses > times["restart"], shift, 0.0)
    sampling = pulses + 3.2e-9 + late
    even = np.arange(len(pulses)) % 2 == 0
    clk = rail(time, sampling[even], sampling[even] + UI)
    clkb = rail(time, sampling[~even], sampling[~even] + UI)

    waves = {
        "v(tx_clk)": rail(time, pulses, pulses + UI / 2),
        "v(ii)": i_wave,
        "v(rx_clk)": rx,
        "v(dclk)": clk,
        "v(dclkb)": clkb,
        "v(xcrx.bias)": np.full_like(time, 0.70),
        "v(xcrx.bias2)": np.full_like(time, 1.24),
        "v(xcrx.replica)": np.full_like(time, 0.88),
        "v(clk_rx_pad)": np.full_like(time, 0.8),
    }
    return time, waves, times


def test_figures_of_a_known_run():
    time, waves, times = synthetic_run()
    found = idle.figures(time, waves, VDD, times)
    assert (found["lost_edges"], found["added_edges"]) == (0, 0)
    assert found["gate_pulses"] == found["divider_edges"] > 100
    assert found["parked_margin_mv"] == pytest.approx(180.0, abs=0.01)
    assert found["parked_margins_mv"] == pytest.approx([180.0, 360.0], abs=0.01)
    assert found["exit_duty_worst_pct"] == pytest.approx(48.0, abs=0.2)
    assert found["duty_before_pct"] == pytest.approx(50.0, abs=0.2)
    assert found["phase_step_ps"] == pytest.approx(20.0, abs=0.5)


def test_figures_take_the_second_stage_when_it_parks_closer():
    time, waves, times = synthetic_run()
    waves["v(xcrx.bias2)"] = np.full_like(time, 0.95)
    assert idle.figures(time, waves, VDD, times)["parked_margin_mv"] == pytest.approx(70.0, abs=0.01)
    waves["v(xcrx.bias2)"] = np.full_like(time, 0.80)
    assert idle.figures(time, waves, VDD, times)["parked_margin_mv"] == pytest.approx(-80.0, abs=0.01)


def test_figures_count_a_lost_toggle():
    time, waves, times = synthetic_run(drop_toggle=200)
    assert idle.figures(time, waves, VDD, times)["lost_edges"] == 1


def test_figures_without_a_waveform_fail():
    time, waves, times = synthetic_run()
    del waves["v(dclkb)"]
    with pytest.raises(KeyError):
        idle.figures(time, waves, VDD, times)


def test_failed_figures_keep_the_earlier_ones():
    time, waves, times = synthetic_run()
    waves["v(dclkb)"] = np.zeros_like(time)
    found = {}
    with pytest.raises(idle.MeasureError):
        idle.figures(time, waves, VDD, times, found)
    assert (found["lost_edges"], found["added_edges"]) == (0, 0)
    assert found["parked_margin_mv"] == pytest.approx(180.0, abs=0.01)
