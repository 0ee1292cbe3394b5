import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "clock_gate.py"
spec = importlib.util.spec_from_file_location("clock_gate_bench", BENCH)
gate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate)

UI = 1e-9
VDD = 1.8
RAMP = 20e-12
STOP = 28e-9
DELAY = 0.18e-9  # source to clk_out
ON = gate.pulse_rise(gate.ENTRY_PULSE) + 0.09e-9
OFF = gate.pulse_rise(gate.EXIT_PULSE) + 0.09e-9
LAST_EDGE = gate.schedule()["last_edge"]


def trace(shapes, stop=STOP, step=2e-12):
    """A waveform of trapezoids (rise, fall, peak), each edge RAMP long and centred on its instant."""
    time = np.arange(0, stop, step)
    corners_t, corners_v = [0.0], [0.0]
    for rise, fall, peak in sorted(shapes):
        corners_t += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        corners_v += [0.0, peak, peak, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    return time, np.interp(time, corners_t, corners_v)


def levels(toggles, stop=STOP, step=2e-12):
    """A rail-to-rail signal that starts low and changes level at each toggle."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for at in sorted(toggles):
        value = np.where(time >= at, VDD - value, value)
    return time, value


def source_pulses(skip=(), last=gate.LAST_PULSE):
    return [n for n in range(last + 1) if n not in skip]


def gated_clock(passed, extra=()):
    shapes = [(gate.pulse_rise(n) + DELAY, gate.pulse_rise(n) + DELAY + UI / 2, VDD) for n in passed]
    return trace(shapes + list(extra))


def divider(rises, drop=(), extra=()):
    """p0 and p1 toggling in turn, one step 0.2 ns after each clk_out rise."""
    steps = [rise + 0.2e-9 for index, rise in enumerate(rises) if index not in drop] + list(extra)
    return {"p0": levels(steps[0::2])[1], "p1": levels(steps[1::2])[1]}


def idle_pin(on=ON, off=OFF):
    return trace([(on, off, VDD)])[1]


STOPPED = range(gate.ENTRY_PULSE + 1, gate.EXIT_PULSE + 1)


def copy_case(passed=None, extra_shapes=(), drop=(), extra_steps=(), on=ON, off=OFF):
    passed = source_pulses(skip=STOPPED) if passed is None else passed
    time, clock = gated_clock(passed, extra_shapes)
    rises = sorted(gate.pulse_rise(n) + DELAY for n in passed)
    rises += [rise for rise, _, peak in extra_shapes if peak > VDD / 2]
    return gate.copy_figures(time, clock, divider(sorted(rises), drop, extra_steps), idle_pin(on, off), VDD, LAST_EDGE)


# SCHEDULE AND DECK

def test_schedule_sweeps_one_period_with_clean_clock_around_it():
    times = gate.schedule()
    offsets = np.array(times["idle_on"]) - gate.pulse_rise(gate.ENTRY_PULSE)
    assert offsets == pytest.approx(np.arange(100) * 10e-12, abs=1e-15)
    assert np.array(times["idle_off"]) - np.array(times["idle_on"]) == pytest.approx([8e-9] * 100, abs=1e-15)
    assert min(times["idle_on"]) - gate.FIRST_CLOCK >= 4 * UI
    assert times["source_stop"] - max(times["idle_off"]) > (gate.RESTART_WITHIN + 4) * UI
    assert times["end"] - times["source_stop"] >= 2e-9


def test_start_state_names_each_gate_and_divider():
    lines = gate.start_state(7)
    assert "v(xdiv_7.state_a)=0" in lines and "v(xdiv_7.state_bn)={vdd}" in lines
    assert "v(xgate_7.sync1)={vdd}" in lines and "v(xgate_7.held)=0" in lines
    assert "xdiv." not in lines and "xgate." not in lines


def test_runs_hold_every_copy_once():
    copies = [copy for group in gate.groups() for copy in group]
    assert copies == list(range(100))
    assert max(len(group) for group in gate.groups()) == 10


def test_deck_holds_every_copy_of_its_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = gate.deck(tmp_path, VDD, gate.schedule(), gate.groups()[3])
    assert text.count(" tx_clock_gate\n") == 10
    assert text.count(" tx_clock_divider\n") == 10
    assert text.count(" tx_predriver\n") == 10
    assert "Xgate_30 " in text and "Xgate_39 " in text and "Xgate_40 " not in text
    assert f" {gate.LAST_PULSE + 1})" in text.split("Vclk ", 1)[1].split("\n", 1)[0]


def test_log_errors_finds_a_failed_run():
    assert gate.log_errors("Doing analysis\nError: no such vector clk_out_3\n") == ["Error: no such vector clk_out_3"]
    assert gate.log_errors("Doing analysis at TEMP = 27\nNo. of Data Rows : 1820\n") == []


# PULSES AND RUNTS

def test_known_pulse_width():
    time, value = trace([(2e-9, 2.3e-9, VDD), (3e-9, 3.3e-9, VDD)])
    pulses, runts = gate.clock_pulses(time, value, VDD)
    assert [width for _, width, _ in pulses] == pytest.approx([0.3e-9, 0.3e-9], abs=1e-12)
    assert [rise for rise, _, _ in pulses] == pytest.approx([2e-9, 3e-9], abs=1e-12)
    assert all(full for _, _, full in pulses)
    assert runts == []


def test_runts_below_and_above_half_supply():
    time, value = trace([(2e-9, 2.5e-9, VDD), (3e-9, 3.1e-9, 0.5), (4e-9, 4.1e-9, 1.3), (5e-9, 5.5e-9, 0.1)])
    pulses, runts = gate.clock_pulses(time, value, VDD)
    assert [start for start, _ in runts] == pytest.approx([3e-9 - RAMP / 2 + RAMP * 0.18 / 0.5, 4e-9 - RAMP / 2 + RAMP * 0.18 / 1.3], abs=1e-12)
    assert [peak for _, peak in runts] == pytest.approx([0.5, 1.3])
    assert [full for _, _, full in pulses] == [True, False]


def test_narrowest_pulse_in_either_order():
    for shapes in ([(2e-9, 2.5e-9, VDD), (3e-9, 3.15e-9, VDD)], [(2e-9, 2.15e-9, VDD), (3e-9, 3.5e-9, VDD)]):
        time, value = trace(shapes)
        widths = [width for _, width, full in gate.clock_pulses(time, value, VDD)[0] if full]
        assert min(widths) == pytest.approx(0.15e-9, abs=1e-12)


def test_narrowest_over_copies_in_either_order():
    wide = copy_case()
    narrow = copy_case(extra_shapes=[(gate.pulse_rise(3) + 0.75e-9, gate.pulse_rise(3) + 0.87e-9, VDD)])
    assert narrow["narrowest"] == pytest.approx(0.12e-9, abs=1e-12)
    for copies in ([wide, narrow], [narrow, wide]):
        assert gate.totals(copies)["narrowest_pulse"] == pytest.approx(0.12e-9, abs=1e-12)


def test_runt_that_misses_full_height_is_left_out_of_the_narrowest():
    shapes = [(2e-9, 2.5e-9, VDD), (3e-9, 3.08e-9, 1.3)]
    time, value = trace(shapes)
    case = gate.copy_figures(time, value, {"p0": levels([2.2e-9])[1], "p1": levels([3.2e-9])[1]},
                             idle_pin(), VDD, 2.5e-9)
    assert case["runts"] == 1
    assert case["narrowest"] == pytest.approx(0.5e-9, abs=1e-12)


# EDGE COUNT

def test_clean_copy():
    case = copy_case()
    assert case["pulses"] == case["edges"] == gate.LAST_PULSE + 1 - len(STOPPED)
    assert case["runts"] == 0 and case["stopped"] and case["restarted"]
    assert case["restart_latency"] == pytest.approx((gate.pulse_rise(gate.EXIT_PULSE + 1) + DELAY - OFF) / UI, abs=1e-3)
    assert case["stop_latency"] == pytest.approx((gate.pulse_rise(gate.ENTRY_PULSE) + DELAY + UI / 2 - ON) / UI, abs=0.02)
    assert gate.totals([case]) == {"runt_pulses": 0, "narrowest_pulse": pytest.approx(0.5e-9, abs=1e-12),
                                   "lost_edges": 0, "added_edges": 0, "unstopped_copies": 0, "unrestarted_copies": 0}


def test_lost_edge():
    case = copy_case(drop=[9])
    assert case["edges"] == case["pulses"] - 1
    assert gate.totals([copy_case(), case])["lost_edges"] == 1
    assert gate.totals([copy_case(), case])["added_edges"] == 0


def test_added_edge():
    case = copy_case(extra_steps=[gate.pulse_rise(10) + 0.7e-9])
    assert case["edges"] == case["pulses"] + 1
    found = gate.totals([case])
    assert (found["lost_edges"], found["added_edges"]) == (0, 1)


def test_lost_and_added_in_two_copies_do_not_cancel():
    found = gate.totals([copy_case(drop=[3]), copy_case(extra_steps=[gate.pulse_rise(10) + 0.7e-9])])
    assert (found["lost_edges"], found["added_edges"]) == (1, 1)


def test_runt_passed_as_a_pulse_and_lost_by_the_divider():
    runt = (gate.pulse_rise(gate.ENTRY_PULSE + 1) + DELAY, gate.pulse_rise(gate.ENTRY_PULSE + 1) + DELAY + 0.08e-9, 1.2)
    time, clock = gated_clock(source_pulses(skip=STOPPED), [runt])
    rises = [gate.pulse_rise(n) + DELAY for n in source_pulses(skip=STOPPED)]
    case = gate.copy_figures(time, clock, divider(rises), idle_pin(), VDD, LAST_EDGE)
    assert (case["runts"], case["pulses"] - case["edges"]) == (1, 1)
    assert gate.totals([case])["runt_pulses"] == 1


# STOP AND RESTART

def test_copy_that_never_stops():
    case = copy_case(passed=source_pulses())
    assert not case["stopped"] and case["restarted"]
    assert gate.totals([copy_case(), case])["unstopped_copies"] == 1


def test_copy_that_stops_late():
    case = copy_case(passed=source_pulses(skip=range(gate.ENTRY_PULSE + 5, gate.EXIT_PULSE + 1)))
    assert not case["stopped"]


def test_runt_in_the_stopped_span_counts_as_unstopped():
    glitch = gate.pulse_rise(gate.EXIT_PULSE - 2) + DELAY
    case = copy_case(extra_shapes=[(glitch, glitch + 0.1e-9, 0.4)])
    assert not case["stopped"] and case["runts"] == 1


def test_copy_that_stops_within_four_periods():
    case = copy_case(passed=source_pulses(skip=range(gate.ENTRY_PULSE + 4, gate.EXIT_PULSE + 1)))
    assert case["stopped"]
    assert case["stop_latency"] == pytest.approx(3 + (DELAY + UI / 2 - 0.09e-9) / UI, abs=0.02)


def test_copy_that_never_restarts():
    case = copy_case(passed=range(gate.ENTRY_PULSE + 1))
    assert case["stopped"] and not case["restarted"] and case["restart_latency"] is None
    assert gate.totals([case, copy_case()])["unrestarted_copies"] == 1


def test_copy_that_restarts_late():
    case = copy_case(passed=source_pulses(skip=range(gate.ENTRY_PULSE + 1, gate.EXIT_PULSE + 4)))
    assert not case["restarted"]
    assert case["restart_latency"] == pytest.approx(4 + (DELAY - 0.09e-9) / UI, abs=1e-3)


def test_copy_that_restarts_then_misses_a_pulse():
    assert not copy_case(passed=source_pulses(skip=list(STOPPED) + [gate.EXIT_PULSE + 5]))["restarted"]


def test_copy_that_misses_the_last_pulse():
    assert not copy_case(passed=source_pulses(skip=STOPPED, last=gate.LAST_PULSE - 1))["restarted"]


def test_copy_with_a_runt_after_the_restart():
    late = gate.pulse_rise(gate.EXIT_PULSE + 5) + 0.75e-9
    assert not copy_case(extra_shapes=[(late, late + 0.05e-9, 0.6)])["restarted"]


# GARBLED INPUT

def test_empty_arrays_fail():
    with pytest.raises(gate.MeasureError):
        gate.clock_pulses(np.array([]), np.array([]), VDD)


def test_nan_fails():
    time, value = trace([(2e-9, 2.5e-9, VDD)])
    value[1000] = np.nan
    with pytest.raises(gate.MeasureError):
        gate.clock_pulses(time, value, VDD)


def test_unequal_arrays_fail():
    time, value = trace([(2e-9, 2.5e-9, VDD)])
    with pytest.raises(gate.MeasureError):
        gate.clock_pulses(time, value[:-1], VDD)


def test_clock_high_at_the_end_fails():
    time, value = trace([(2e-9, 2.5e-9, VDD)])
    value[-50:] = VDD
    with pytest.raises(gate.MeasureError):
        gate.clock_pulses(time, value, VDD)


def test_idle_without_crossings_fails():
    time, clock = gated_clock(source_pulses(skip=STOPPED))
    with pytest.raises(gate.MeasureError):
        gate.copy_figures(time, clock, divider([]), np.zeros_like(time), VDD, LAST_EDGE)


def test_idle_with_two_rises_fails():
    time, clock = gated_clock(source_pulses(skip=STOPPED))
    idle = trace([(ON, ON + 2e-9, VDD), (ON + 3e-9, OFF, VDD)])[1]
    with pytest.raises(gate.MeasureError):
        gate.copy_figures(time, clock, divider([]), idle, VDD, LAST_EDGE)


def test_no_full_pulse_in_any_copy_fails():
    case = copy_case(passed=[])
    assert case["narrowest"] is None
    with pytest.raises(gate.MeasureError):
        gate.totals([case, case])


def test_no_copies_fail():
    with pytest.raises(gate.MeasureError):
        gate.totals([])


def test_missing_vector_fails():
    times = gate.schedule()
    time = np.arange(0, times["end"] + 1e-12, 2e-12)
    waves = {f"v({name}_{copy})": np.zeros_like(time) for copy in range(gate.COPIES)
             for name in ("clk_out", "p0", "p1", "idle")}
    del waves["v(p1_12)"]
    with pytest.raises(gate.MeasureError, match="p1_12"):
        gate.figures(time, waves, VDD, times)


def test_short_record_fails():
    times = gate.schedule()
    with pytest.raises(gate.MeasureError):
        gate.check_record(np.linspace(0, times["end"] - 1e-9, 100), times["end"])
