import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402


def model_file(folder, phase, ui_ps=1000.0):
    path = folder / "model.json"
    path.write_text(json.dumps({"corner": "slow", "ui_ps": ui_ps, "pi_phase_ui": [float(p) for p in phase]}))
    return path


def wrapped(phase):
    return (np.asarray(phase) + 0.5) % 1.0 - 0.5


# MODEL PI TABLE

def test_even_table_steps_one_32nd_of_a_ui(tmp_path):
    steps = plots.model_steps(model_file(tmp_path, wrapped(np.arange(64) / 32)))[0]
    assert steps == pytest.approx(np.full(64, 31.25))


def test_table_running_backwards_steps_down(tmp_path):
    steps = plots.model_steps(model_file(tmp_path, wrapped(-np.arange(64) / 32)))[0]
    assert steps == pytest.approx(np.full(64, -31.25))


def test_long_step_lands_on_the_code_it_leaves(tmp_path):
    codes = np.arange(64)
    steps = plots.model_steps(model_file(tmp_path, wrapped((codes + (codes > 10)) / 32), ui_ps=500.0))[0]
    assert steps[10] == pytest.approx(31.25)
    assert steps[63] == pytest.approx(0.0)
    assert steps[20] == pytest.approx(15.625)


def test_short_table_is_refused(tmp_path):
    with pytest.raises(plots.InputError):
        plots.model_steps(model_file(tmp_path, np.zeros(32)))


def test_missing_model_file_is_refused(tmp_path):
    with pytest.raises(plots.InputError):
        plots.model_steps(tmp_path / "model.json")


# PI BENCH SWEEPS

def test_down_sweep_steps_are_put_in_code_order(monkeypatch):
    # each code's own step, unequal so that a step put on the wrong code shows
    step = 20.0 + np.arange(64) * 0.5
    down = [0] + list(range(63, 0, -1)) + [0]

    def sweep_steps(folder, codes, direction):
        if direction == 1:
            return [step.copy(), step.copy()]
        return [np.array([step[(code - 1) % 64] for code in down[:-1]])] * 2

    monkeypatch.setattr(plots, "pi_sweep_steps", sweep_steps)
    rows = plots.bench_steps(pathlib.Path("unused"))
    assert rows.shape == (4, 64)
    for row in rows:
        assert row == pytest.approx(step)


# BATHTUB

def bathtub_file(folder, offset, ratio, header="offset_ui,error_ratio"):
    path = folder / "bathtub.csv"
    path.write_text(header + "\n" + "".join(f"{x:.5f},{r:.4e}\n" for x, r in zip(offset, ratio)))
    return path


@pytest.mark.parametrize("wide_first", [True, False])
def test_bathtub_width_is_the_widest_run_under_the_target(tmp_path, wide_first):
    offset = np.round(np.arange(-100, 101) * 0.01, 5)
    wide, narrow = (-0.5, -0.1), (0.3, 0.4)
    if not wide_first:
        wide, narrow = (0.1, 0.5), (-0.4, -0.3)
    ratio = np.where(((offset >= wide[0]) & (offset <= wide[1])) | ((offset >= narrow[0]) & (offset <= narrow[1])),
                     1e-15, 1e-3)
    read = plots.read_bathtub(bathtub_file(tmp_path, offset, ratio))
    assert plots.bathtub_width(*read, 1e-12) == pytest.approx(0.41)


def test_bathtub_with_a_garbled_line_is_refused(tmp_path):
    path = bathtub_file(tmp_path, [-0.1, 0.0, 0.1], [1e-3, 1e-15, 1e-3])
    path.write_text(path.read_text() + "0.2,none\n")
    with pytest.raises(plots.InputError):
        plots.read_bathtub(path)


def test_bathtub_with_another_header_is_refused(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_bathtub(bathtub_file(tmp_path, [-0.1, 0.0], [1e-3, 1e-15], header="offset,ratio"))


def test_missing_bathtub_is_refused(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_bathtub(tmp_path / "bathtub.csv")


# TRAINING TRACE

def trace_file(folder, rows):
    path = folder / "trace.csv"
    path.write_text("word,state,pi_code_0,pi_code_1\n" + "".join(",".join(map(str, row)) + "\n" for row in rows))
    return path


def test_trace_is_read_by_word_and_lane(tmp_path):
    words, states, codes = plots.read_trace(trace_file(tmp_path, [(0, "START", 0, 63), (1, "LOCK", 1, 62)]))
    assert list(words) == [0, 1]
    assert states == ["START", "LOCK"]
    assert codes[:, 1].tolist() == [63, 62]


def test_trace_with_a_garbled_code_is_refused(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_trace(trace_file(tmp_path, [(0, "START", 0, 63), (1, "LOCK", "x", 62)]))


def test_trace_code_out_of_range_is_refused(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_trace(trace_file(tmp_path, [(0, "START", 0, 64)]))


def test_states_fall_in_their_rows():
    rows = plots.state_rows(["SETTLE", "LOCK", "ALIGN_RUN", "SCAN_DWELL", "FINISH_LOCK", "READY"])
    assert rows == [0, 1, 2, 3, 4, 5]


def test_state_outside_training_is_refused():
    with pytest.raises(plots.InputError):
        plots.state_rows(["READY", "IDLE_WAIT"])
