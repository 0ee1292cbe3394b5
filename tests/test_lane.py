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
