import math
from dataclasses import dataclass

import numpy as np
from scipy.special import erfcinv

VOLT_STEP = 0.5e-3
UPSAMPLE = 4
TARGETS = (1e-6, 1e-9, 1e-12)


def q_of(ber):
    """Gaussian Q at a bit error ratio, 7.03 at 1e-12."""
    return float(math.sqrt(2) * erfcinv(2 * ber))


# RESPONSES ON A FINE GRID

def upsample(response, factor=UPSAMPLE):
    """Linear interpolation onto a grid factor times finer, zero past the last sample."""
    response = np.asarray(response, dtype=float)
    fine = np.arange(len(response) * factor) / factor
    return np.interp(fine, np.arange(len(response)), response, right=0.0)


def upsample_periodic(values, factor=UPSAMPLE):
    values = np.asarray(values, dtype=float)
    fine = np.arange(len(values) * factor) / factor
    return np.interp(fine, np.arange(len(values) + 1), np.append(values, values[0]))


@dataclass
class Source:
    """A symbol response on the fine grid, response[0] lying `start` steps after the victim bit starts."""
    response: np.ndarray
    start: int


def taps_at(source, position, steps):
    """The source's response at position + k steps-per-UI for every whole k, and the k = 0 value."""
    index = position - source.start
    values = source.response[index % steps::steps]
    own = source.response[index] if 0 <= index < len(source.response) else 0.0
    return values, own


def crosstalk(aggressors, position, steps):
    """Peak crosstalk at a sampling position: the sum over aggressors of every whole-UI tap's
    magnitude, so the worst case of all their bits lining up against the victim."""
    return float(sum(np.abs(taps_at(aggressor, position, steps)[0]).sum() for aggressor in aggressors))


# DISTRIBUTIONS

def spread(pdf, taps):
    """Distribution of pdf plus the sum of +-tap, each sign equally likely, on bins of VOLT_STEP."""
    for tap in taps:
        shift = abs(tap) / VOLT_STEP
        low = int(math.floor(shift))
        fraction = shift - low
        moved = np.zeros_like(pdf)
        for offset, weight in ((low, 1 - fraction), (low + 1, fraction)):
            if weight == 0 or offset >= len(pdf):
                continue
            if offset == 0:
                moved += weight * pdf
                continue
            moved[offset:] += 0.5 * weight * pdf[:-offset]
            moved[:-offset] += 0.5 * weight * pdf[offset:]
        pdf = moved
    return pdf


@dataclass
class Eye:
    """Cursor and interference distribution at each sampling position, in steps of 1 / steps UI."""
    positions: np.ndarray
    cursor: np.ndarray
    mean: np.ndarray
    cdf: np.ndarray
    grid: np.ndarray
    steps: int


def statistical_eye(victim, aggressors, mean, steps, positions):
    """Eye of a victim with random data on itself and its aggressors.

    mean holds the pad voltage minus VDD/2 at each of the steps phases of a UI, from the victim
    bit's start.
    """
    positions = np.asarray(positions, dtype=int)
    taps, cursors = [], []
    for position in positions:
        values, own = taps_at(victim, position, steps)
        others = list(values[np.abs(values) > 0])
        if own:
            others.remove(own)
        for aggressor in aggressors:
            values, _ = taps_at(aggressor, position, steps)
            others += list(values)
        taps.append(others)
        cursors.append(own)
    reach = max(sum(abs(t) for t in row) for row in taps) + 0.05
    bins = int(math.ceil(reach / VOLT_STEP))
    grid = (np.arange(2 * bins + 1) - bins) * VOLT_STEP
    cdf = np.zeros((len(positions), len(grid)))
    for row, others in enumerate(taps):
        pdf = np.zeros(len(grid))
        pdf[bins] = 1.0
        cdf[row] = np.cumsum(spread(pdf, others))
    mean = np.asarray(mean, dtype=float)
    return Eye(positions, np.array(cursors), mean[positions % steps], cdf, grid, steps)


def below(eye, row, level):
    """Probability that the interference at a row lies below level."""
    index = int(math.floor((level - eye.grid[0]) / VOLT_STEP))
    if index < 0:
        return 0.0
    return float(eye.cdf[row, min(index, len(eye.grid) - 1)])


def error_ratio(eye, threshold):
    """Bit error ratio at each position for a slicer threshold (V from VDD/2), ones and zeros equally likely."""
    ratio = np.zeros(len(eye.positions))
    for row in range(len(eye.positions)):
        one_low = below(eye, row, threshold - eye.mean[row] - eye.cursor[row])
        zero_high = 1 - below(eye, row, threshold - eye.mean[row] + eye.cursor[row])
        ratio[row] = 0.5 * (one_low + max(zero_high, 0.0))
    return ratio


def with_jitter(ratio, rms_steps):
    """Error ratio with Gaussian jitter of the sampling instant, by convolution over position."""
    if rms_steps <= 0:
        return np.array(ratio, dtype=float)
    reach = int(math.ceil(9 * rms_steps))
    offsets = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (offsets / rms_steps) ** 2)
    weights /= weights.sum()
    padded = np.concatenate([np.full(reach, 0.5), ratio, np.full(reach, 0.5)])
    return np.convolve(padded, weights, mode="valid")


def opening(ratio, target, steps):
    """Longest run of positions with an error ratio at or under target: (width in UI, centre index)."""
    best_start, best_length, length = 0, 0, 0
    for index, value in enumerate(ratio):
        length = length + 1 if value <= target else 0
        if length > best_length:
            best_start, best_length = index - length + 1, length
    if not best_length:
        return 0.0, None
    return best_length / steps, best_start + (best_length - 1) / 2


def inner_height(eye, target):
    """Largest over positions of the lowest one minus the highest zero, each exceeded with probability target."""
    best = -np.inf
    for row in range(len(eye.positions)):
        low = np.searchsorted(eye.cdf[row], target)
        high = np.searchsorted(eye.cdf[row], 1 - target)
        spread_low = eye.grid[min(low, len(eye.grid) - 1)]
        spread_high = eye.grid[min(high, len(eye.grid) - 1)]
        height = 2 * eye.cursor[row] + spread_low - spread_high
        best = max(best, height)
    return float(best)
