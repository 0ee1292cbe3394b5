import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import pulse  # noqa: E402

import measure  # noqa: E402

P = pulse.PHASES
UI = pulse.UI
VDD = 1.8


def bump(centre, width, height, length):
    index = np.arange(length) / P
    return height * np.exp(-0.5 * ((index - centre) / width) ** 2)


def truth():
    # data from lag 4 with its peak 6.5 UI after its bit starts, a post tap below zero,
    # and neighbours of either sign
    data = bump(2.5, 0.5, 0.15, 9 * P) - bump(3.6, 0.4, 0.02, 9 * P)
    return {
        "data": (4, data),
        "na": (0, bump(1.2, 0.3, 0.012, 4 * P)),
        "nb": (0, -bump(1.0, 0.3, 0.008, 4 * P)),
    }


def synthetic_records(mean=0.02, swap=False):
    known = truth()
    pulses = pulse.Pulses({name: response for name, (_, response) in known.items()},
                          {name: first for name, (first, _) in known.items()},
                          np.full(P, mean), 0.0, 1.4e-9)
    records = []
    for first, count in [(0, 72), (64, 72)]:
        bits, neighbours = pulse.launch_patterns(first, count)
        wave = pulse.waveform(pulses, bits, neighbours) + VDD / 2
        time = pulses.t0 + np.arange(len(wave)) * UI / P
        if swap:
            neighbours = {"na": neighbours["nb"], "nb": neighbours["na"]}
        records.append(pulse.Record(time, {"v(rx_pad)": wave}, pulses.t0, np.array(bits), neighbours,
                                    pulse.PREAMBLE + 8))
    return records, known


def window_of(pulses, name, known):
    first, response = known[name]
    padded = np.zeros((pulses.first[name] - first) * P + len(pulses.responses[name]) + 40 * P)
    offset = -min(0, (pulses.first[name] - first) * P)
    padded = np.zeros(offset + len(response) + 40 * P)
    padded[offset:offset + len(response)] = response
    start = offset + (pulses.first[name] - first) * P
    return padded[start:start + len(pulses.responses[name])]


def test_prbs_of_order_7_is_the_lane_sequence():
    assert np.array_equal(pulse.prbs(7, 200, 0x7F), measure.prbs7(200))


@pytest.mark.parametrize("order", [9, 11])
def test_prbs_is_maximal(order):
    period = (1 << order) - 1
    bits = pulse.prbs(order, 2 * period, 1)
    assert np.array_equal(bits[:period], bits[period:])
    assert bits[:period].sum() == 1 << (order - 1)
    assert not np.array_equal(bits[:period], np.roll(bits[:period], 1))


def test_prbs_refuses_bad_seeds():
    with pytest.raises(ValueError):
        pulse.prbs(9, 10, 0)
    with pytest.raises(ValueError):
        pulse.prbs(8, 10, 1)


def test_least_squares_recovers_every_source():
    records, known = synthetic_records()
    found = pulse.least_squares(records, "v(rx_pad)", VDD)
    for name in known:
        assert found.responses[name] == pytest.approx(window_of(found, name, known), abs=1e-6)
    assert found.mean == pytest.approx(np.full(P, 0.02), abs=1e-6)
    assert found.residual_mv < 1e-3


def test_least_squares_sees_swapped_neighbours():
    records, known = synthetic_records(swap=True)
    found = pulse.least_squares(records, "v(rx_pad)", VDD)
    assert found.responses["na"] == pytest.approx(window_of(found, "nb", {"nb": known["nb"]}), abs=1e-6)


def test_least_squares_refuses_a_short_record():
    records, _ = synthetic_records()
    short = pulse.Record(records[0].time[:70 * P], {"v(rx_pad)": records[0].waves["v(rx_pad)"][:70 * P]},
                         records[0].t0, records[0].data, records[0].neighbours, records[0].first_row)
    with pytest.raises(pulse.PulseError):
        pulse.least_squares([short], "v(rx_pad)", VDD)


def test_eye_on_bits_of_an_ideal_wave():
    bits = list(measure.prbs7(60))
    wave = np.repeat(0.1 * pulse.symbols(bits), P)
    wave = np.concatenate([np.zeros(2 * P), wave])
    height, width = pulse.eye_on_bits(wave, bits, 10, 40, 2)
    assert height == pytest.approx(0.2)
    assert width == pytest.approx(1.0)
    lower = wave.copy()
    lower[(2 + 20) * P:(2 + 21) * P] *= 0.5
    assert pulse.eye_on_bits(lower, bits, 10, 40, 2)[0] == pytest.approx(0.15)


def test_symbols_refuse_garbled_bits():
    with pytest.raises(ValueError):
        pulse.symbols([0, 1, 2])


# DECKS

import lane  # noqa: E402


def pwl_points(text):
    values = [float(field) for field in text[text.index("PWL(") + 4:-1].split()]
    return np.array(values).reshape(-1, 2)


def level_at(points, instant):
    return np.interp(instant, points[:, 0], points[:, 1])


def test_launch_neighbours_carry_the_given_patterns():
    bits, neighbours = pulse.launch_patterns(0, 32)
    text = pulse.transmitter(bits, neighbours, 1.4e-9, 1.8)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    for side, pattern in neighbours.items():
        points = pwl_points(lines[f"V{side}"])
        start = 1.4e-9 + pulse.NEIGHBOUR_START_UI * UI
        for n in range(10, 40):
            assert level_at(points, start + (n + 0.5) * UI) == pytest.approx(1.8 * pattern[n])
    assert lines["Vna"] != lines["Vnb"]


def test_driver_sweep_holds_each_code_in_its_window(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    codes = [7, 9, 11, 13, 15]
    text = pulse.driver_deck(tmp_path, codes, 1e-9, 1.8)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    for index, code in enumerate(codes):
        middle = 1e-9 + (index + 0.5) * pulse.DRIVER_HOLD_BITS * UI
        seen = sum(int(level_at(pwl_points(lines[f"Vpc{k}"]), middle) > 0.9) << k for k in range(5))
        assert seen == code
    main, post = pwl_points(lines["Vmain"]), pwl_points(lines["Vpost"])
    for n in range(1, 20):
        assert level_at(post, 1e-9 + (n + 0.5) * UI) == level_at(main, 1e-9 + (n - 0.5) * UI)
