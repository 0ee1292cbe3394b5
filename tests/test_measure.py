import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "rc_wrdata.txt"
UI = 1e-9


# HELPERS

def stepped(levels, rise, fall, ui=UI):
    """Piecewise-linear NRZ: each bit ramps from the last level to its own."""
    time, value = [], []
    previous = levels[0]
    for n, level in enumerate(levels):
        edge = rise if level >= previous else fall
        time += [n * ui, (n + edge) * ui]
        value += [previous, level]
        previous = level
    time.append(len(levels) * ui)
    value.append(previous)
    return np.array(time), np.array(value)


def with_isi(bits, middle=0.9, main=0.2, post=0.03):
    signs = 2 * np.asarray(bits) - 1
    before = np.concatenate(([signs[0]], signs[:-1]))
    return middle + main * signs + post * before


def tent(bits, peak, middle=0.9, main=0.2, ui=UI):
    """Sum of triangular pulses one UI either side of bit_start + (n + peak) ui.

    The sum is exactly the straight line through the pulse peaks. Opposite
    bits are padded at both ends so every sampled phase is inside the record.
    """
    bits = np.asarray(bits)
    padded = np.concatenate(([1 - bits[0]], bits, [1 - bits[-1]]))
    time = (np.arange(-1, len(bits) + 1) + peak) * ui
    return time, middle + main * (2 * padded - 1)


def write(path, text):
    path.write_text(text)
    return path


# WRDATA READER

def test_reads_ngspice_sample():
    time, columns = measure.read_wrdata(SAMPLE, ["v(in)", "v(out)", "I(VIN)"])
    assert len(time) == 68
    assert time[0] == 0.0 and time[-1] == pytest.approx(4e-9)
    assert columns["v(in)"][0] == 0.0 and columns["v(in)"][-1] == pytest.approx(1.8)
    assert columns["v(out)"][-1] == pytest.approx(1.70825360)
    assert columns["I(VIN)"][-1] == pytest.approx(-9.17464012e-05)


def test_sample_energy_matches_capacitor_charge():
    time, columns = measure.read_wrdata(SAMPLE, ["v(in)", "v(out)", "i(vin)"])
    start, stop = 1.05e-9, 4e-9
    out = measure.sample(time, columns["v(out)"], [start, stop])
    expected = 1.8 * 1e-12 * (out[1] - out[0])
    delivered = measure.energy(time, columns["v(in)"], columns["i(vin)"], start, stop)
    assert delivered == pytest.approx(expected, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(in)"])


def test_missing_name_fails():
    with pytest.raises(ValueError, match="no column"):
        measure.read_wrdata(SAMPLE, ["v(in)", "v(pad)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1e-9 2.0\n", "not time"),
    (" time v(in)\n 0.0 1.0\n", "at least 2"),
    (" time v(in)\n 0.0 1.0\n 1e-9\n", "values"),
    (" time v(in)\n 0.0 1.0\n 1e-9 2.0 3.0\n", "values"),
    (" time v(in)\n 0.0 1.0\n 1e-9 1.2.3\n", "not a number"),
    (" time v(in)\n 0.0 1.0\n 1e-9 nan\n", "non-finite"),
    (" time v(in)\n 0.0 1.0\n 2e-9 1.0\n 1e-9 1.0\n", "increase"),
    (" time v(in)\n 0.0 1.0\n 1e-9 1.0\n 1e-9 1.0\n", "increase"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path, ["v(in)"])


def test_truncated_sample_fails(tmp_path):
    lines = SAMPLE.read_text().splitlines()
    lines[-1] = lines[-1][:30]
    path = write(tmp_path / "cut.txt", "\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="values"):
        measure.read_wrdata(path, ["v(out)"])


# PRBS7

def test_prbs7_first_bits():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert list(measure.prbs7(20)) == expected


def test_prbs7_period_and_balance():
    bits = measure.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(not np.array_equal(bits[:127], bits[shift:shift + 127]) for shift in range(1, 127))
    assert bits[:127].sum() == 64


def test_prbs7_recurrence_and_runs():
    bits = measure.prbs7(300)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    text = "".join(map(str, bits[:127])) * 2
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_other_seed_is_a_rotation():
    reference = "".join(map(str, measure.prbs7(127))) * 2
    assert "".join(map(str, measure.prbs7(127, seed=0x35))) in reference


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=seed)


# ALIGNMENT

def flipped(bits, positions):
    bits = np.array(bits)
    bits[positions] ^= 1
    return bits


def test_align_finds_delay_and_planted_errors():
    sent = measure.prbs7(150)
    received = np.concatenate(([1, 1, 0, 1, 0, 0, 1], flipped(sent, [3, 70, 149])))
    assert measure.align(sent, received, 20) == (7, 3, 150)


def test_align_finds_negative_lag():
    sent = measure.prbs7(150)
    received = flipped(sent[5:], [0, 40])
    assert measure.align(sent, received, 20) == (-5, 2, 145)


@pytest.mark.parametrize("lag", [-6, 6])
def test_align_best_at_either_end_of_search(lag):
    sent = measure.prbs7(140)
    if lag < 0:
        received, compared = sent[-lag:], 140 + lag
    else:
        received, compared = np.concatenate((np.ones(lag, dtype=int), sent)), 140
    assert measure.align(sent, received, 6) == (lag, 0, compared)


def test_align_ranks_by_error_fraction():
    sent = measure.prbs7(60)
    received = flipped(sent, np.arange(1, 55, 3))
    assert measure.align(sent, received, 30) == (0, 18, 60)


def test_align_ignores_short_overlaps():
    sent = measure.prbs7(40)
    received = flipped(sent, [20])
    assert measure.align(sent, received, 39) == (0, 1, 40)


def test_align_counts_inverted_polarity_as_errors():
    sent = measure.prbs7(127)
    lag, errors, compared = measure.align(sent, 1 - sent, 10)
    assert errors / compared > 0.3


def test_align_stuck_lane_is_not_clean():
    sent = measure.prbs7(127)
    lag, errors, compared = measure.align(sent, np.zeros(127, dtype=int), 10)
    assert errors / compared > 0.4


@pytest.mark.parametrize("sent, received, max_lag", [
    ([0, 1, 2], [0, 1, 1], 1),
    ([0, 1, 1], [0.5, 1, 1], 1),
    ([0, 1, 1], [0, 1, 1], -1),
    ([], [0, 1, 1], 1),
])
def test_align_bad_input_fails(sent, received, max_lag):
    with pytest.raises(ValueError):
        measure.align(sent, received, max_lag)


# SAMPLING

def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 3e-9])
    value = np.array([0.0, 1.0, -1.0])
    assert measure.sample(time, value, [0.5e-9, 2e-9, 3e-9]) == pytest.approx([0.5, 0.0, -1.0])


@pytest.mark.parametrize("time, instants", [
    ([0.0, 1e-9, 2e-9], [2.1e-9]),
    ([0.0, 1e-9, 2e-9], [-1e-12]),
    ([0.0, 2e-9, 1e-9], [0.5e-9]),
])
def test_sample_outside_or_unordered_fails(time, instants):
    with pytest.raises(ValueError):
        measure.sample(time, [0.0, 1.0, 2.0], instants)


# MEAN AND ENERGY

def test_mean_of_sine_over_whole_periods():
    time = np.linspace(0, 8e-9, 4001)
    value = 0.93 + 0.2 * np.sin(2 * np.pi * time / 2e-9)
    assert measure.mean_offset(time, value, 1e-9, 7e-9, 0.9) == pytest.approx(0.03, abs=1e-6)


def test_mean_of_quarter_sine():
    time = np.linspace(0, 4e-9, 40001)
    value = np.sin(2 * np.pi * time / 4e-9)
    assert measure.mean_offset(time, value, 0, 1e-9, 0.0) == pytest.approx(2 / np.pi, rel=1e-5)


def test_mean_interpolates_window_edges():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.mean_offset(time, value, 0.25e-9, 2.5e-9, 0.5) == pytest.approx(0.875)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 2e-9), (2e-9, 1e-9)])
def test_mean_bad_window_fails(start, stop):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        measure.mean_offset(time, np.ones(4), start, stop, 0.0)


def test_energy_of_constant_supply():
    time = np.linspace(0, 20e-9, 11)
    current = np.full(11, -1e-3)
    assert measure.energy(time, 1.8, current, 5e-9, 15e-9) == pytest.approx(18e-12)
    assert measure.energy(time, np.full(11, 1.8), -current, 5e-9, 15e-9) == pytest.approx(-18e-12)


def test_energy_of_rising_current():
    time = np.linspace(0, 10e-9, 10001)
    voltage = 1e9 * time
    current = -2e6 * time
    expected = 2e15 * ((8e-9) ** 3 - (3e-9) ** 3) / 3
    assert measure.energy(time, voltage, current, 3e-9, 8e-9) == pytest.approx(expected, rel=1e-6)


# EYE

@pytest.mark.parametrize("rise, fall", [(0.2, 0.5), (0.5, 0.2)])
def test_eye_of_nrz_with_isi(rise, fall):
    bits = measure.prbs7(127)
    time, value = stepped(with_isi(bits), rise, fall)
    height, _, width, centre = measure.inner_eye(time, value, 0.0, UI, bits, 0.9, phases=200)

    # lowest one 0.9 + 0.2 - 0.03, highest zero 0.9 - 0.2 + 0.03
    assert height == pytest.approx(0.34, abs=1e-9)

    # the slow edge from the far level 0.67 or 1.13 crosses 0.9 at 0.23 / 0.40 of it
    crossing = 0.5 * 0.23 / 0.40
    assert width == pytest.approx(1 - crossing, abs=0.01)
    assert centre == pytest.approx((1 + crossing) / 2, abs=0.01)


@pytest.mark.parametrize("peak", [0.3, 0.7])
def test_eye_height_peaks_at_pulse_centre(peak):
    bits = measure.prbs7(127)
    time, value = tent(bits, peak)
    height, phase, _, _ = measure.inner_eye(time, value, 0.0, UI, bits, 0.9)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert phase == pytest.approx(peak)


def test_eye_cut_at_bit_start_is_not_wrapped():
    bits = measure.prbs7(127)
    time, value = tent(bits, 0.305)
    _, _, width, centre = measure.inner_eye(time, value, 0.0, UI, bits, 0.9)
    assert width == pytest.approx(0.81)
    assert centre == pytest.approx(0.40)

    # same waveform folded half a UI before its peak shows the whole eye
    _, _, width, centre = measure.inner_eye(time, value, -0.2 * UI, UI, bits, 0.9)
    assert width == pytest.approx(0.99)
    assert centre == pytest.approx(0.50)


def test_eye_width_takes_longest_run():
    bits = measure.prbs7(127)
    shape = [(0.0, 1), (0.1, 1), (0.31, -1), (0.5, -1), (0.71, 1), (0.999, 1)]
    time = np.array([n + fraction for n in range(len(bits)) for fraction, _ in shape] + [len(bits)]) * UI
    value = 0.9 + 0.2 * np.array([(2 * bit - 1) * sign for bit in bits for _, sign in shape] + [0.0])
    _, _, width, centre = measure.inner_eye(time, value, 0.0, UI, bits, 0.9)
    assert width == pytest.approx(0.39)
    assert centre == pytest.approx(0.80)


@pytest.mark.parametrize("where", ["first", "last"])
def test_eye_uses_worst_one_and_worst_zero(where):
    bits = measure.prbs7(127)
    levels = np.where(bits == 1, 1.1, 0.7)
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    pick = 0 if where == "first" else -1
    levels[ones[pick]] = 1.02
    levels[zeros[pick]] = 0.80
    time, value = stepped(levels, 0.1, 0.1)
    height, _, _, _ = measure.inner_eye(time, value, 0.0, UI, bits, 0.9)
    assert height == pytest.approx(0.22)


def test_closed_eye_is_negative_and_has_no_width():
    bits = measure.prbs7(127)
    time, value = stepped(with_isi(1 - bits), 0.2, 0.2)
    height, _, width, centre = measure.inner_eye(time, value, 0.0, UI, bits, 0.9)
    assert height == pytest.approx(-0.46, abs=1e-9)
    assert width == 0.0 and np.isnan(centre)


@pytest.mark.parametrize("bits, ui, phases, length", [
    ([1, 1, 1, 1], UI, 100, 4),
    ([0, 1, 2, 1], UI, 100, 4),
    ([0, 1, 0, 1], 0.0, 100, 4),
    ([0, 1, 0, 1], UI, 1, 4),
    ([0, 1, 0, 1], UI, 100, 3),
])
def test_eye_bad_input_fails(bits, ui, phases, length):
    time, value = stepped([0.7, 1.1] * length, 0.1, 0.1)
    time = time[time <= length * UI]
    value = value[:len(time)]
    with pytest.raises(ValueError):
        measure.inner_eye(time, value, 0.0, ui, bits, 0.9, phases=phases)


@pytest.mark.parametrize("settled_first", [False, True])
def test_eye_drift_over_block(settled_first):
    bits = measure.prbs7(254)
    levels = np.where(bits == 1, 1.1, 0.7)
    droop = np.where(np.arange(254) < 64, 0.05, 0.0)
    if settled_first:
        droop = droop[::-1]
    levels = levels - droop * (2 * bits - 1)
    time, value = stepped(levels, 0.1, 0.1)
    first, last = measure.eye_drift(time, value, 0.0, UI, bits, 0.9)
    expected = (0.4, 0.3) if settled_first else (0.3, 0.4)
    assert (first, last) == pytest.approx(expected)


# EDGES AND PHASES

def test_rising_crossings_finds_rises_only():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.8)
    ramp = np.convolve(square, np.ones(5) / 5, mode="same")
    rises = measure.rising_crossings(time, ramp, 0.9)
    assert len(rises) == 4
    assert np.allclose(rises[:3] % 1e-9, 0.5e-9, atol=15e-12)


def test_rising_crossings_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 2.0])
    assert measure.rising_crossings(time, value, 0.5)[0] == pytest.approx(1.25)
    assert measure.rising_crossings(time, value[::-1], 0.5).size == 0
    assert measure.rising_crossings(time, value, 0.5, start=1.5).size == 0


def test_phase_of_wraps_across_zero():
    period = 1e-9
    near_zero = np.array([0.98e-9, 2.02e-9, 3.0e-9])
    assert measure.wrap(measure.phase_of(near_zero, period)) == pytest.approx(0.0, abs=1e-9)
    assert measure.phase_of(np.array([0.25e-9, 1.25e-9]), period) == pytest.approx(0.25)
    assert measure.phase_of(np.array([0.75e-9]), period) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        measure.phase_of(np.array([]), period)


def test_wrap_range():
    assert measure.wrap(0.7) == pytest.approx(-0.3)
    assert measure.wrap(-0.7) == pytest.approx(0.3)
    assert measure.wrap(0.2) == pytest.approx(0.2)


def test_settled_swing_ignores_the_peak():
    # 1010 with a 0.3 V peak decaying to +/-0.2 V around 0.9 V, 1 ns bits
    time = np.linspace(0, 20e-9, 20001)
    bit = np.floor(time / 1e-9).astype(int)
    sign = np.where(bit % 2 == 0, 1.0, -1.0)
    since = time - bit * 1e-9
    value = 0.9 + sign * (0.2 + 0.3 * np.exp(-since / 80e-12))
    swing = measure.settled_swing(time, value, 2e-9, 18e-9, 0.9, 30e-12)
    assert swing == pytest.approx(0.4, abs=0.005)


def test_settled_swing_positive_whatever_the_first_bit():
    time = np.linspace(0, 20e-9, 20001)
    bit = np.floor(time / 1e-9).astype(int)
    for phase in (0, 1):
        value = 0.9 + np.where((bit + phase) % 2 == 0, 0.25, -0.15)
        assert measure.settled_swing(time, value, 2e-9, 18e-9, 0.9, 30e-12) == pytest.approx(0.4, abs=0.005)


def test_settled_swing_needs_transitions():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        measure.settled_swing(time, np.full_like(time, 1.2), 1e-9, 9e-9, 0.9, 30e-12)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, value, 1.0, +1) == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, -1) == pytest.approx([2.5])
    assert measure.crossings(time, value, 1.0) == pytest.approx([0.5, 2.5])
    with pytest.raises(ValueError):
        measure.crossings(time[:-1], value, 1.0)


def test_settled_swing_reads_ahead_of_a_slow_edge():
    # 1010 at +/-0.2 V around 0.9 V with 160 ps linear edges, so each crossing comes 80 ps into its edge
    time = np.linspace(0, 20e-9, 40001)
    bit = np.floor(time / 1e-9).astype(int)
    level = np.where(bit % 2 == 0, 0.2, -0.2)
    previous = np.where(bit % 2 == 0, -0.2, 0.2)
    since = time - bit * 1e-9
    value = 0.9 + np.where(since < 160e-12, previous + (level - previous) * since / 160e-12, level)
    assert measure.settled_swing(time, value, 2e-9, 18e-9, 0.9, 100e-12) == pytest.approx(0.4, abs=0.005)
    assert measure.settled_swing(time, value, 2e-9, 18e-9, 0.9, 30e-12) < 0.2
