import importlib.util
import math
import os
import pathlib
import re

import numpy as np
import pytest

from kit_models import MODEL_FILES

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "held_levels.py"
spec = importlib.util.spec_from_file_location("held_levels_bench", BENCH)
held = importlib.util.module_from_spec(spec)
spec.loader.exec_module(held)

VDD = 1.8
PERIOD = 1e-9


# CLOCK LOW LEVEL

def clock(lows, high=1.1, step=5e-12):
    """A clock that falls to lows[n] in the middle of period n and rises to high between."""
    corners_t, corners_v = [], []
    for n, low in enumerate(lows):
        corners_t += [n * PERIOD, (n + 0.45) * PERIOD, (n + 0.5) * PERIOD, (n + 0.55) * PERIOD]
        corners_v += [high, high, low, high]
    corners_t.append(len(lows) * PERIOD)
    corners_v.append(high)
    time = np.arange(0, len(lows) * PERIOD + step / 2, step)
    return time, np.interp(time, corners_t, corners_v)


def test_period_lows_read_each_period():
    lows = [0.80, 0.82, 0.79, 0.81]
    time, value = clock(lows)
    assert held.period_lows(time, value, 0.0, PERIOD, 4) == pytest.approx(lows, abs=1e-9)


def test_low_level_is_the_lowest_and_drift_has_its_sign():
    lows = [0.85, 0.85, 0.84, 0.85, 0.87, 0.87, 0.87, 0.87]
    time, value = clock(lows)
    low, drift = held.low_level(time, value, 0.0, PERIOD, 8)
    assert low == pytest.approx(0.84, abs=1e-9)
    assert drift == pytest.approx(0.87 - 0.8475, abs=1e-9)
    low, drift = held.low_level(*clock(lows[::-1]), 0.0, PERIOD, 8)
    assert low == pytest.approx(0.84, abs=1e-9)
    assert drift == pytest.approx(0.8475 - 0.87, abs=1e-9)


def test_low_level_outside_the_run_fails():
    time, value = clock([0.8] * 8)
    with pytest.raises(held.MeasureError):
        held.low_level(time, value, 2 * PERIOD, PERIOD, 8)
    with pytest.raises(held.MeasureError):
        held.low_level(time, value, 0.0, PERIOD, 3)


def test_sparse_record_fails():
    time = np.array([0.0, 4e-9, 8e-9])
    with pytest.raises(held.MeasureError):
        held.period_lows(time, np.array([0.8, 0.8, 0.8]), 0.0, PERIOD, 8)


# PARKED NODE

def test_parked_start_follows_the_wire_down():
    # node at 0.9 V while the wire runs at 0.95 V; the wire is then held at 0.65 V
    assert held.parked_start(0.9, 0.8, 0.95, 0.65) == pytest.approx(0.66, abs=1e-12)
    assert held.parked_start(0.9, 0.8, 0.65, 0.95) == pytest.approx(1.14, abs=1e-12)
    for share in (0.0, 1.0, -0.2, 1.3):
        with pytest.raises(held.MeasureError):
            held.parked_start(0.9, share, 0.95, 0.65)


SWEEP = np.linspace(0.0, VDD, 73)


def test_constant_leak_drifts_linearly():
    # 20 pA into 160 fF for 10 us is 1.25 mV up; out of it, 1.25 mV down
    up = held.drift(SWEEP, np.full_like(SWEEP, 20e-12), 160e-15, 0.6, 10e-6, 100)
    down = held.drift(SWEEP, np.full_like(SWEEP, -20e-12), 160e-15, 0.6, 10e-6, 100)
    assert up == pytest.approx(0.60125, abs=1e-9)
    assert down == pytest.approx(0.59875, abs=1e-9)


def test_resistive_leak_drifts_exponentially():
    # 100 Gohm to VDD on 200 fF is a 20 ms time constant; over 10 ms the node covers 1 - 1/e^0.5
    currents = (VDD - SWEEP) / 100e9
    end = held.drift(SWEEP, currents, 200e-15, 0.5, 10e-3, 2000)
    assert end == pytest.approx(VDD - (VDD - 0.5) * math.exp(-0.5), abs=1e-6)


def test_node_leaving_the_sweep_fails():
    with pytest.raises(held.MeasureError):
        held.drift(SWEEP, np.full_like(SWEEP, 1e-6), 100e-15, 1.7, 10e-6, 100)
    with pytest.raises(held.MeasureError):
        held.drift(SWEEP[::-1].copy(), np.zeros_like(SWEEP), 100e-15, 0.5, 10e-6, 100)
    with pytest.raises(held.MeasureError):
        held.drift(SWEEP, np.full_like(SWEEP, np.nan), 100e-15, 0.5, 10e-6, 100)


def test_time_to_reach_a_level():
    # 16 pA into 160 fF moves 0.1 mV a microsecond, so 185 mV takes 1.85 ms
    currents = np.full_like(SWEEP, 16e-12)
    assert held.time_to_reach(SWEEP, currents, 160e-15, 0.68, 0.865) == pytest.approx(1.85e-3, rel=1e-9)
    assert held.time_to_reach(SWEEP, -currents, 160e-15, 0.68, 0.865) == math.inf
    assert held.time_to_reach(SWEEP, -currents, 160e-15, 0.865, 0.68) == pytest.approx(1.85e-3, rel=1e-9)


def test_time_to_reach_past_a_balance_is_infinite():
    # a leak that balances at 0.8 V never carries the node to 0.9 V
    currents = (0.8 - SWEEP) * 1e-10
    assert held.time_to_reach(SWEEP, currents, 160e-15, 0.5, 0.9) == math.inf
    rc = 160e-15 / 1e-10
    assert held.time_to_reach(SWEEP, currents, 160e-15, 0.5, 0.7) == pytest.approx(rc * math.log(3), rel=1e-4)


def test_worst_node_in_both_orders():
    assert held.worst({"first": 150.0, "second": 120.0}) == ("second", 120.0)
    assert held.worst({"second": 120.0, "first": 150.0}) == ("second", 120.0)
    assert held.worst({"first": 90.0, "second": 120.0}) == ("first", 90.0)
    with pytest.raises(held.MeasureError):
        held.worst({})


# OUTPUT OF THE RUNS

def test_echoed_values_are_read_once_each():
    text = "note\nclock_held_v = 6.5995e-01\ndata_held_v = 0.66489\n"
    assert held.echoed(text, ["clock_held_v", "data_held_v"]) == {"clock_held_v": 0.65995, "data_held_v": 0.66489}


@pytest.mark.parametrize("text", [
    "data_held_v = 0.66\n",                               # clock_held_v missing
    "clock_held_v = 0.66\nclock_held_v = 0.67\n",        # twice
    "clock_held_v = v(clock_far)\n",                      # not a number
    "clock_held_v = nan\n",                               # not finite
])
def test_missing_or_garbled_echo_fails(text):
    with pytest.raises(held.MeasureError):
        held.echoed(text, ["clock_held_v"])


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(vpin)\n 0.0 3.8e-10\n 0.025 3.1e-10\n 0.05 2.5e-10\n")
    voltages, currents = held.read_sweep(path)
    assert voltages == pytest.approx([0.0, 0.025, 0.05])
    assert currents * 1e10 == pytest.approx([3.8, 3.1, 2.5])


@pytest.mark.parametrize("text", [
    None,                                                  # no file
    " v-sweep i(vpin)\n",                                  # no rows
    " v-sweep i(vother)\n 0 1e-10\n 0.1 1e-10\n",          # another vector
    " v-sweep i(vpin)\n 0 1e-10\n 0.1 1e-1x\n",            # not a number
])
def test_missing_or_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(held.MeasureError):
        held.read_sweep(path)


# IDLE DECK ON STAND-IN CELLS
# A 0.30 divider of 42k Thevenin behind a switch, 10 Mohm from each pad to VDD, 5 Mohm from
# each slicer input to ground, and a receiver
# whose coupling node has 150 fF to the pad, 50 fF to ground and 1 Gohm to VDD, beside a
# replica at VDD/2. The header sets -40 C, as the fast corner's does.

STAND_INS = """
.subckt wire_hold pad enable vdd vss
Bhold pad vss I = v(enable, vss) > 0.9 ? (v(pad, vss) - 0.3 * v(vdd, vss)) / 42k : 0
.ends
.subckt pad_esd pad vdd vss
Rleak pad vdd 10Meg
.ends
.subckt rx_clock_receiver in settle hold out vdd vss
Ccouple in bias 150f
Cgate bias vss 50f
Rleak bias vdd 1G
Rtop vdd replica 10k
Rbottom replica vss 10k
Rout out vss 1k
.ends
.subckt tx_predriver in up upb dn dnb vdd vss
Rup up vss 1k
Rupb upb vss 1k
Rdn dn vss 1k
Rdnb dnb vss 1k
.ends
.subckt sc_driver up upb dn dnb post_up post_upb post_dn post_dnb code0 code1 code2 code3 code4 pad vdd vss
Rpad pad vss 1e15
.ends
.subckt slicer in ref clk q qb vdd vss
Rleak in vss 5Meg
Rq q vss 1k
Rqb qb vss 1k
.ends
.subckt reference_divider ref vdd vss
Rtop vdd ref 10k
Rbottom ref vss 10k
.ends
"""


@pytest.fixture
def stand_in_corner(tmp_path, monkeypatch):
    combined = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in MODEL_FILES]
    lines += [".temp -40", f".param vdd={VDD}"]
    (tmp_path / "header.spice").write_text("\n".join(lines) + "\n")
    (tmp_path / "cells.spice").write_text(STAND_INS)
    (tmp_path / "kit_cells.spice").write_text(held.kit_cells(held.KIT_CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def held_level(pads, slicers):
    conductance = 1 / 42e3 + pads / 10e6 + slicers / 5e6
    return (0.3 * VDD / 42e3 + pads * VDD / 10e6) / conductance


def test_idle_deck_has_closed_form_figures(stand_in_corner):
    output = held.run(stand_in_corner / "held", "held", held.idle_deck(stand_in_corner))
    names = ["deck_temp_c", "vdd_v", "data_held_v", "clock_held_v", "data_sink_a", "clock_sink_a",
             "data_float_v", "clock_float_v", "first_relaxed_v", "first_trip_v", "first_share",
             "first_capacitance_f"]
    figures = held.echoed(output, names)
    data, clock = held_level(2, 4), held_level(2, 0)
    assert figures["deck_temp_c"] == pytest.approx(125)
    assert figures["data_held_v"] == pytest.approx(data, rel=1e-4)
    assert figures["clock_held_v"] == pytest.approx(clock, rel=1e-4)
    # both pads push 2 (VDD - level) / 10 Mohm into the divider, and the slicers take some of it
    assert figures["data_sink_a"] * 1e9 == pytest.approx(1e9 * (2 * (VDD - data) / 10e6 - 4 * data / 5e6), rel=1e-3)
    assert figures["clock_sink_a"] * 1e9 == pytest.approx(2e9 * (VDD - clock) / 10e6, rel=1e-3)
    assert figures["data_float_v"] == pytest.approx(VDD * 2 / 10e6 / (2 / 10e6 + 4 / 5e6), rel=1e-4)
    assert figures["clock_float_v"] == pytest.approx(VDD, abs=1e-3)
    assert figures["first_relaxed_v"] == pytest.approx(VDD, abs=1e-3)
    assert figures["first_trip_v"] == pytest.approx(VDD / 2, rel=1e-6)
    assert figures["first_share"] == pytest.approx(0.75, rel=2e-3)
    assert figures["first_capacitance_f"] * 1e15 == pytest.approx(200, rel=2e-3)


def test_pinned_sweep_reads_the_leak_into_the_node(stand_in_corner):
    folder = stand_in_corner / "sweep"
    held.run(folder, "sweep", held.idle_deck(stand_in_corner, pinned="xreceiver.bias"))
    voltages, currents = held.read_sweep(folder / "sweep.dat")
    assert voltages[0] == pytest.approx(0.0, abs=1e-9)
    assert voltages[-1] == pytest.approx(VDD, abs=1e-6)
    # 1 Gohm to VDD pushes current into the node, which is positive
    assert currents * 1e9 == pytest.approx(VDD - voltages, abs=1e-4)


def test_deck_sets_its_temperature_after_the_header(stand_in_corner):
    text = held.idle_deck(stand_in_corner)
    header = text.index(".include " + str(stand_in_corner / "header.spice"))
    assert re.search(r"^\.temp 125$", text[header:], re.M)


def test_unknown_cell_fails(stand_in_corner):
    text = held.idle_deck(stand_in_corner).replace(" wire_hold\n", " nokit_hold\n", 1)
    with pytest.raises(held.MeasureError):
        held.run(stand_in_corner / "bad", "held", text)


def test_bench_stops_when_a_cell_is_missing(stand_in_corner, monkeypatch, capsys):
    without = re.sub(r"\.subckt rx_clock_receiver .*?\.ends\n", "", STAND_INS, flags=re.S)
    assert "rx_clock_receiver" not in without
    (stand_in_corner / "cells.spice").write_text(without)
    monkeypatch.setenv("SIGNOFF_DIR", str(stand_in_corner))
    with pytest.raises(SystemExit) as stopped:
        held.main()
    assert str(stopped.value.code).startswith("held_levels:")
    assert "parked_margin_mv" not in capsys.readouterr().out
