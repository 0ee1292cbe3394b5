import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import corner_cases  # noqa: E402


def model_file(corner, vdd):
    eye = {str(code): {"centre_ui": 0.01 * code, "width_ui": 0.3 + 0.001 * code, "height_mv": 180.0 + code}
           for code in (7, 9, 11, 13, 15)}
    return {"corner": corner, "ui_ps": 1000.0, "vdd": vdd, "pi_phase_ui": list((np.arange(64) / 32 + 0.5) % 1.0 - 0.5),
            "edge_offset": 16, "eye": eye, "bus_edge_width_gain_ui": 0.05, "jitter_rms_ui": 0.015,
            "drift_ui_per_us": 0.01}


def write_run(folder, corners=corner_cases.CORNERS, log="eye_width_ui = 0.2\ncpu_seconds = 700.0\n"):
    for corner, vdd in zip(corners, (1.8, 1.71, 1.89)):
        where = folder / "spec" / "model" / corner
        where.mkdir(parents=True)
        (where / "model.json").write_text(json.dumps(model_file(corner, vdd)))
        (where / "command.log").write_text(log)
    return folder


def test_cases_carry_the_run_and_its_figures(tmp_path):
    run = write_run(tmp_path / "run")
    out = tmp_path / "cases"
    corner_cases.main([str(run), "--commit", "892b0ab", "--out", str(out)])
    for corner, vdd in zip(corner_cases.CORNERS, (1.8, 1.71, 1.89)):
        case = json.loads((out / f"model_{corner}.json").read_text())
        assert list(case)[0] == "note"
        assert "python3 tb/corner_cases.py" in case["note"] and "892b0ab" in case["note"]
        assert f"{corner} corner" in case["note"] and str(run) in case["note"]
        assert case["corner"] == corner
        assert case["vdd"] == vdd
        assert case["eye"]["13"] == {"centre_ui": 0.13, "width_ui": 0.313, "height_mv": 193.0}
        assert case["pi_phase_ui"][40] == pytest.approx(0.25)


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    run = write_run(tmp_path / "run", corners=("typical", "slow"))
    out = tmp_path / "cases"
    with pytest.raises(FileNotFoundError):
        corner_cases.main([str(run), "--commit", "892b0ab", "--out", str(out)])
    assert not list(out.glob("*.json"))


def test_unfinished_bench_fails(tmp_path):
    run = write_run(tmp_path / "run", log="eye_width_ui = 0.2\n")
    with pytest.raises(ValueError):
        corner_cases.main([str(run), "--commit", "892b0ab", "--out", str(tmp_path / "cases")])


@pytest.mark.parametrize("garble", ["truncated", "short_table", "text_width", "no_eye_code", "wrong_corner"])
def test_garbled_model_file_fails(tmp_path, garble):
    run = write_run(tmp_path / "run")
    path = run / "spec" / "model" / "slow" / "model.json"
    params = json.loads(path.read_text())
    if garble == "truncated":
        path.write_text(path.read_text()[:200])
    else:
        if garble == "short_table":
            params["pi_phase_ui"] = params["pi_phase_ui"][:63]
        elif garble == "text_width":
            params["eye"]["9"]["width_ui"] = "0.3"
        elif garble == "no_eye_code":
            del params["eye"]["15"]
        else:
            params["corner"] = "fast"
        path.write_text(json.dumps(params))
    with pytest.raises((ValueError, KeyError)):
        corner_cases.main([str(run), "--commit", "892b0ab", "--out", str(tmp_path / "cases")])


def test_commit_must_be_a_hash(tmp_path):
    run = write_run(tmp_path / "run")
    with pytest.raises(SystemExit):
        corner_cases.main([str(run), "--commit", "latest", "--out", str(tmp_path / "cases")])
