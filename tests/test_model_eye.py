import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from model import eye  # noqa: E402

STEPS = 128


def ideal_victim(cursor, isi=()):
    # a flat cursor of one UI, then one UI a tap
    response = np.concatenate([np.full(STEPS, cursor)] + [np.full(STEPS, tap) for tap in isi])
    return eye.Source(response, 0)


def test_q_at_the_usual_ratios():
    assert eye.q_of(1e-12) == pytest.approx(7.034, abs=0.001)
    assert eye.q_of(1e-9) == pytest.approx(5.998, abs=0.001)


def test_spread_of_one_tap():
    pdf = np.zeros(801)
    pdf[400] = 1
    out = eye.spread(pdf, [0.1])
    assert out.sum() == pytest.approx(1)
    assert out[600] == pytest.approx(0.5) and out[200] == pytest.approx(0.5)


def test_error_ratio_against_threshold_both_signs():
    stat = eye.statistical_eye(ideal_victim(0.1), [], np.zeros(STEPS), STEPS, np.arange(STEPS))
    assert np.all(eye.error_ratio(stat, 0.0) == 0)
    assert np.all(eye.error_ratio(stat, 0.15) == pytest.approx(0.5))
    assert np.all(eye.error_ratio(stat, -0.15) == pytest.approx(0.5))
    assert np.all(eye.error_ratio(stat, 0.09) == 0)


def test_interference_and_mean_close_the_eye_by_the_right_amount():
    aggressor = eye.Source(np.full(STEPS, 0.03), 0)
    stat = eye.statistical_eye(ideal_victim(0.1, [0.04]), [aggressor], np.full(STEPS, 0.01), STEPS, np.arange(STEPS))
    # worst one at 0.1 - 0.04 - 0.03 + 0.01 = 0.04, worst zero at -0.02
    assert np.all(eye.error_ratio(stat, 0.035) == 0)
    assert np.all(eye.error_ratio(stat, 0.045) > 0)
    assert np.all(eye.error_ratio(stat, -0.015) == 0)
    assert np.all(eye.error_ratio(stat, -0.025) > 0)
    assert eye.inner_height(stat, 1e-12) == pytest.approx(0.06, abs=2 * eye.VOLT_STEP)


def test_jitter_narrows_an_ideal_eye_by_q_sigma_each_side():
    ratio = np.full(3 * STEPS, 0.5)
    ratio[STEPS:2 * STEPS] = 0
    jittered = eye.with_jitter(ratio, 0.015 * STEPS)
    width, centre = eye.opening(jittered, 1e-12, STEPS)
    # each edge is half the ratio's step, so a tail of 2e-12 is allowed
    assert width == pytest.approx(1 - 2 * eye.q_of(2e-12) * 0.015, abs=1.5 / STEPS)
    assert centre == pytest.approx(1.5 * STEPS - 0.5, abs=1)
    assert eye.opening(ratio, 1e-12, STEPS)[0] == pytest.approx(1.0)


def test_opening_takes_the_longest_run_in_either_order():
    ratio = np.array([0.5, 0, 0, 0.5, 0, 0, 0, 0.5])
    assert eye.opening(ratio, 1e-12, 4) == (0.75, 5.0)
    assert eye.opening(ratio[::-1], 1e-12, 4) == (0.75, 2.0)
    assert eye.opening(np.full(5, 0.5), 1e-12, 4) == (0.0, None)


def test_upsample_keeps_the_samples():
    response = np.array([0.0, 1.0, 0.5])
    fine = eye.upsample(response, 4)
    assert fine[::4] == pytest.approx(response)
    assert fine[2] == pytest.approx(0.5)
    periodic = eye.upsample_periodic(np.array([1.0, 3.0]), 2)
    assert periodic == pytest.approx([1.0, 2.0, 3.0, 2.0])


# PI TABLE

from model import characterise  # noqa: E402


def ideal_table(duty=0.0, start=0.3):
    return [(code, (start + code / 32) % 1.0, (start + code / 32 + duty) % 1.0) for code in range(64)]


def test_ideal_pi_loses_nothing():
    assert characterise.pi_losses(ideal_table()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("duty", [0.05, -0.05])
def test_duty_error_of_either_sign_is_lost_once(duty):
    assert characterise.pi_losses(ideal_table(duty)) == pytest.approx(0.05)


def test_one_late_code_costs_its_error_twice():
    # code 20 late by 0.04 UI moves its own sample and, as the edge of code 4, the sample of code 4
    table = ideal_table()
    code, clk, clkb = table[20]
    table[20] = (code, clk + 0.04, clkb + 0.04)
    assert characterise.pi_losses(table) == pytest.approx(0.08)


def test_pi_phases_relative_to_the_eye_centre():
    phases = characterise.pi_phases(ideal_table(0.02, start=0.7), 0.7)
    assert phases[0] == pytest.approx(0.01)
    assert phases[16] == pytest.approx(-0.49)
    assert all(-0.5 <= phase < 0.5 for phase in phases)


# CENTRE ON THE LANE'S BITS

from model import pulse  # noqa: E402

import lane  # noqa: E402

LANE_PATTERN = (lane.lane_pattern(), lane.PREAMBLE, lane.CHECKED)


def symmetric_pulses(delay=0, t0=1.4e-9):
    # a symbol response rising over samples 8 to 16 and falling over 40 to 48, symmetric about 28
    index = np.arange(3 * pulse.PHASES) - delay
    response = 0.1 * np.clip(np.minimum(index - 8, 48 - index) / 8, 0.0, 1.0)
    return pulse.Pulses({"data": response}, {"data": 2}, np.zeros(pulse.PHASES), 0.0, t0)


def test_lane_centre_is_the_middle_of_a_symmetric_pulse():
    swings = {code: 0.3 for code in characterise.SCAN_CODES}
    centres = characterise.lane_centres(symmetric_pulses(), swings, 2, [], 0.9, LANE_PATTERN)
    assert centres[characterise.DEFAULT_CODE] == pytest.approx((1.4 + 2 + 28 / 32) % 1.0, abs=0.005)
    assert set(centres) == set(characterise.SCAN_CODES)


def test_lane_centre_follows_the_pulse_and_t0():
    swings = {code: 0.3 for code in characterise.SCAN_CODES}
    base = characterise.lane_centres(symmetric_pulses(), swings, 2, [], 0.9, LANE_PATTERN)[11]
    later = characterise.lane_centres(symmetric_pulses(delay=8), swings, 2, [], 0.9, LANE_PATTERN)[11]
    moved = characterise.lane_centres(symmetric_pulses(t0=1.5e-9), swings, 2, [], 0.9, LANE_PATTERN)[11]
    assert (later - base) % 1.0 == pytest.approx(0.25, abs=0.005)
    assert (moved - base) % 1.0 == pytest.approx(0.1, abs=0.005)


def test_closed_lane_eye_takes_the_fallback_centre_and_says_so():
    closed = symmetric_pulses()
    closed.mean[:] = 0.2
    swings = {code: 0.3 for code in characterise.SCAN_CODES}
    notes = []
    centres = characterise.lane_centres(closed, swings, 2, notes, 0.37, LANE_PATTERN)
    assert all(centre == pytest.approx(0.37) for centre in centres.values())
    assert any("closed" in note for note in notes)


def test_lane_centre_with_a_missing_swing_fails():
    swings = {code: 0.3 for code in characterise.SCAN_CODES}
    del swings[13]
    with pytest.raises(characterise.ModelError):
        characterise.lane_centres(symmetric_pulses(), swings, 2, [], 0.9, LANE_PATTERN)


def test_crosstalk_sums_every_tap_of_both_aggressors_at_the_position():
    # +30 mV for half a UI, then -5 mV for a UI; the other aggressor -8 mV for a UI
    first = eye.Source(np.concatenate([np.full(STEPS // 2, 0.030), np.full(STEPS, -0.005)]), 0)
    second = eye.Source(np.full(STEPS, -0.008), 0)
    assert eye.crosstalk([first, second], STEPS // 4, STEPS) == pytest.approx(0.043)
    assert eye.crosstalk([second, first], STEPS // 4, STEPS) == pytest.approx(0.043)
    assert eye.crosstalk([first, second], 3 * STEPS // 4, STEPS) == pytest.approx(0.013)

    # a later start moves the taps with it
    late = eye.Source(first.response, STEPS // 2)
    assert eye.crosstalk([late], 3 * STEPS // 4, STEPS) == pytest.approx(0.035)
    assert eye.crosstalk([], STEPS // 4, STEPS) == 0
