import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from model import pulse  # noqa: E402

import characterise as bench  # noqa: E402
import lane  # noqa: E402


pytestmark = pytest.mark.usefixtures("schematic_driver_netlist")

UI = bench.UI
VDD = 1.8
HOLD = bench.CODE_PERIODS * bench.PI_PERIOD


def clock(time, rises, edge=20e-12):
    # 20 ps ramps, so that crossings fall between the 5 ps samples exactly
    points, levels = [time[0]], [0.0]
    for rise in sorted(rises):
        fall = rise + bench.PI_PERIOD / 2
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, levels)


def sweep_waves(codes, phase_of_code, drift_ps=(0.0, 0.0)):
    """Both PIs' outputs over a sweep of codes. While the first codes are held through the wait,
    each PI's rises move linearly by its drift_ps over the last 40 ns before the sweep."""
    time = np.arange(bench.SWEEP_START - 60e-9, bench.SWEEP_START + len(codes) * HOLD, 5e-12)
    waves = {}
    for (name, (clk, clkb)), drift in zip(bench.PI_OUTPUTS.items(), drift_ps):
        offset = 0 if name == "data" else bench.EDGE_OFFSET
        rises = []
        for at in np.arange(bench.SWEEP_START - 60e-9, bench.SWEEP_START, bench.PI_PERIOD):
            moved = drift * 1e-12 * min(1.0, max(0.0, (at - bench.SWEEP_START + 40e-9) / 40e-9))
            rises.append(at + phase_of_code((codes[0] + offset) % 64) * UI + moved)
        for index, code in enumerate(codes):
            for period in range(bench.CODE_PERIODS):
                rises.append(bench.SWEEP_START + index * HOLD + period * bench.PI_PERIOD
                             + phase_of_code((code + offset) % 64) * UI + drift * 1e-12)
        waves[clk] = clock(time, rises)
        waves[clkb] = clock(time, np.array(rises) + UI)
    return time, waves


def linear(code):
    return 0.05 + code / 32 % 1.0 * 0.9


def test_each_code_of_a_half_turn_once_and_a_pi_steps_one_code_at_a_time():
    for chunks in (1, 2, 4, 16):
        runs = bench.sweep_codes(chunks)
        assert len(runs) == chunks
        data = [code for codes in runs for code in codes]
        edge = [code + bench.EDGE_OFFSET for code in data]
        assert sorted(data + edge) == list(range(bench.HALF_TURN))
        for codes in runs:
            assert np.all(np.diff(codes) == 1)


def test_the_second_half_turn_repeats_the_first():
    rows = [(code, 0.01 * code, 0.5 + 0.01 * code) for code in reversed(range(32))]
    table = pulse.whole_turn(rows)
    assert [row[0] for row in table] == list(range(64))
    assert table[5] == (5, 0.05, 0.55)
    assert table[37] == (37, 0.05, 0.55)
    assert table[63] == (63, 0.31, 0.81)


@pytest.mark.parametrize("codes", [range(31), list(range(32)) + [3], range(1, 33), range(64)])
def test_a_sweep_without_each_half_turn_code_once_is_refused(codes):
    with pytest.raises(pulse.PulseError):
        pulse.whole_turn([(code, 0.1, 0.6) for code in codes])


@pytest.mark.parametrize("chunks", [0, -1, 17])
def test_impossible_chunk_counts_are_refused(chunks):
    with pytest.raises(ValueError):
        bench.sweep_codes(chunks)


def test_settle_drift_is_read_in_picoseconds_from_either_pi():
    codes = bench.sweep_codes(2)[0][:3]
    for drift in [(6.0, 1.0), (1.0, -6.0)]:
        time, waves = sweep_waves(codes, linear, drift)
        # the first window sits 4 to 12 ps along the ramp and the last at the top of it
        assert bench.settle_drift_ps(time, waves, VDD) == pytest.approx(6.0 * 0.8, abs=0.6)
    time, waves = sweep_waves(codes, linear)
    assert bench.settle_drift_ps(time, waves, VDD) < 0.1


def test_settle_drift_needs_rises_before_the_sweep():
    codes = bench.sweep_codes(2)[0][:3]
    time, waves = sweep_waves(codes, linear)
    keep = time >= bench.SWEEP_START - 20e-9
    with pytest.raises(pulse.PulseError):
        bench.settle_drift_ps(time[keep], {name: wave[keep] for name, wave in waves.items()}, VDD)


def run_on(monkeypatch, tmp_path, drift):
    codes = bench.sweep_codes(4)[1]
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    decks = []

    def fake_run(folder, name, body, stop, vectors, initial=""):
        decks.append(body)
        time, waves = sweep_waves(codes, linear, drift)
        assert stop == pytest.approx(bench.SWEEP_START + len(codes) * HOLD)
        return time, {vector: waves[vector] for vector in vectors}

    monkeypatch.setattr(lane, "run_deck", fake_run)
    return codes, decks, bench.clock_phases(tmp_path, "clock1", codes, VDD)


def test_both_pis_are_read_each_at_its_own_code(monkeypatch, tmp_path):
    codes, _, (rows, late) = run_on(monkeypatch, tmp_path, (0.0, 0.0))
    assert late == []
    assert [row[0] for row in rows] == codes + [code + bench.EDGE_OFFSET for code in codes]
    for code, clk, clkb in rows:
        assert clk == pytest.approx(linear(code), abs=0.002)
        assert clkb == pytest.approx(linear(code), abs=0.002)


def test_an_unsettled_clock_path_fails_the_sweep(monkeypatch, tmp_path):
    with pytest.raises(pulse.PulseError, match="not settled"):
        run_on(monkeypatch, tmp_path, (0.0, 2 * bench.SETTLED_DRIFT_PS))


def test_each_pi_is_loaded_as_in_the_lane(monkeypatch, tmp_path):
    _, decks, _ = run_on(monkeypatch, tmp_path, (0.0, 0.0))
    loads = [line for line in lane.receiver_data("slicer_in").splitlines() if not line.startswith("Xrtl")]
    lines = decks[0].splitlines()
    for line in loads:
        assert line in lines
