import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402


def flat_params(width_ui=0.3, height_mv=200.0):
    table = (np.arange(64) / 32 + 0.5) % 1.0 - 0.5
    return {"pi_phase_ui": list(table), "eye": {"11": {"centre_ui": 0.0, "width_ui": width_ui, "height_mv": height_mv}},
            "bus_edge_width_gain_ui": 0.0, "jitter_rms_ui": 0.015, "drift_ui_per_us": 0.01}


# PHASE DETECTOR

def test_edge_equal_to_the_earlier_bit_votes_up():
    data = [0, 1, 1, 0, 0, 1, 0, 1, 1]
    assert loop.bang_bang_vote(data, data[:-1]) == 1
    assert loop.bang_bang_vote(data, data[1:]) == -1


def test_vote_without_transitions_is_zero():
    assert loop.bang_bang_vote([1] * 9, [0] * 8) == 0


def test_vote_follows_the_majority():
    data = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0])
    edge = data[:-1].copy()
    edge[:3] = data[1:4]
    assert loop.bang_bang_vote(data, edge) == 1
    edge[:5] = data[1:6]
    assert loop.bang_bang_vote(data, edge) == -1


# LOOP ARITHMETIC

def test_one_vote_reaches_the_phase_two_words_later():
    lanes = loop.Loop(1, gain_p=6, gain_i=2, codes=10)
    start = lanes.phase.copy()
    lanes.update([1])
    assert lanes.phase[0] == start[0]
    lanes.update([0])
    assert lanes.phase[0] == start[0]
    lanes.update([0])
    assert lanes.phase[0] - start[0] == (64 << loop.STEP_SHIFT) + 4
    assert lanes.integral[0] == 4


def test_down_vote_steps_the_code_down_across_zero():
    lanes = loop.Loop(1, gain_p=8, gain_i=0, codes=0)
    for _ in range(3):
        lanes.update([-1])
    # one code down and one LSB of integral
    assert lanes.phase[0] == (64 << loop.PHASE_FRACTION_BITS) - (1 << loop.PHASE_FRACTION_BITS) - 1
    assert lanes.code[0] == 62


def test_integral_moves_the_phase_alike_for_both_signs():
    up = loop.Loop(1, gain_p=0, gain_i=0, codes=32)
    down = loop.Loop(1, gain_p=0, gain_i=0, codes=32)
    for vote in (1, -1, 1, 0, 0, 0, 0):
        up.update([vote])
        down.update([-vote])
    start = 32 << loop.PHASE_FRACTION_BITS
    assert up.integral[0] == 1 and down.integral[0] == -1
    assert up.phase[0] - start == start - down.phase[0]
    assert up.phase[0] - start == (1 << loop.STEP_SHIFT) + 4


def test_freeze_holds_phase_and_integral():
    lanes = loop.Loop(1, gain_p=8, gain_i=4, codes=5)
    for _ in range(5):
        lanes.update([1], freeze=True)
    assert lanes.code[0] == 5
    assert lanes.integral[0] == 0


def test_unwrap_takes_the_short_way_round():
    assert loop.unwrap_codes(63, 1) == 65
    assert loop.unwrap_codes(64, 62) == 62
    assert loop.unwrap_codes(-1, 0) == 0


# SLICER AND PI TABLE

def test_open_eye_slices_its_own_bits():
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 40).astype(np.int8)
    instants = np.arange(2, 38) + 0.2
    assert np.array_equal(loop.slice_bits(bits, instants, 0.6, rng), bits[2:38])


def test_sample_on_the_crossing_is_a_coin():
    rng = np.random.default_rng(2)
    bits = np.tile([0, 1], 2000).astype(np.int8)
    instants = np.arange(1, 3999) + 0.5
    share = np.mean(loop.slice_bits(bits, instants, 0.5, rng) == bits[2:4000])
    assert 0.45 < share < 0.55


def test_closed_eye_errs_at_the_centre():
    rng = np.random.default_rng(3)
    bits = np.tile([0, 1], 2000).astype(np.int8)
    instants = np.arange(1, 3999).astype(float)
    errors = np.mean(loop.slice_bits(bits, instants, -1.0, rng) != bits[1:3999])
    assert errors > 0.2


def test_table_phase_unwraps_and_repeats_every_two_ui():
    table = (np.arange(64) / 32 + 0.3 + 0.5) % 1.0 - 0.5
    phase = loop.table_phase(table)
    assert phase(40) - phase(8) == pytest.approx(1.0)
    assert phase(70) - phase(6) == pytest.approx(2.0)


def test_short_table_is_refused():
    with pytest.raises(ValueError):
        loop.table_phase([0.0] * 63)


# RELOCK AND DITHER

def test_relock_counts_words_to_the_locked_band():
    locked = np.linspace(-0.02, 0.02, 101)
    error = np.array([0.1, 0.08, 0.05, 0.03, 0.01, 0.0])
    assert loop.relock_words(error, locked) == 4
    assert loop.relock_words(-error, locked) == 4


def test_lane_that_never_returns_gives_the_record_length():
    assert loop.relock_words(np.full(50, 0.3), np.zeros(10)) == 50


def test_more_gain_gives_more_dither():
    low = loop.loop_dither(4, 2, 0.01, 0.015, 0.3, 300, seed=5, lanes=4)
    high = loop.loop_dither(8, 2, 0.01, 0.015, 0.3, 300, seed=5, lanes=4)
    assert high["rms_ui"] > 1.5 * low["rms_ui"]
    assert low["peak_ui"] >= low["rms_ui"]


def test_relock_after_idle_on_an_open_eye():
    result = loop.relock_after_idle(flat_params(), 10, 0.1, seed=4, lanes=2, lock_words=1000)
    assert result["first_word_errors"] == 0
    assert 0 < result["relock_words"] <= 100


def test_closed_eye_fails_the_first_word():
    result = loop.relock_after_idle(flat_params(height_mv=-10.0), 10, 0.1, seed=4, lanes=2, lock_words=300)
    assert result["first_word_errors"] > 0


def test_missing_eye_is_refused():
    params = flat_params()
    del params["eye"]["11"]
    with pytest.raises(KeyError):
        loop.relock_after_idle(params, 10, 0.1, seed=1, lanes=2)


def test_relock_boost_lasts_its_votes_then_ends():
    lanes = loop.Loop(1, gain_p=4, gain_i=0, codes=0)
    lanes.relock()
    steps = []
    for _ in range(loop.RELOCK_VOTES + 2):
        lanes.update([1])
        steps.append(int(lanes.proportional[0]))
    boosted = 1 << (4 + loop.RELOCK_BOOST + loop.STEP_SHIFT)
    assert steps[:loop.RELOCK_VOTES] == [boosted] * loop.RELOCK_VOTES
    assert steps[loop.RELOCK_VOTES:] == [1 << (4 + loop.STEP_SHIFT)] * 2


def test_relock_boost_counts_only_votes():
    lanes = loop.Loop(1, gain_p=4, gain_i=0, codes=0)
    lanes.relock()
    for _ in range(10):
        lanes.update([0])
    assert lanes.boost_left[0] == loop.RELOCK_VOTES
    lanes.update([-1])
    assert lanes.boost_left[0] == loop.RELOCK_VOTES - 1
    assert lanes.proportional[0] == -(1 << (4 + loop.RELOCK_BOOST + loop.STEP_SHIFT))
