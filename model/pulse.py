from dataclasses import dataclass, field

import numpy as np

UI = 1e-9
PHASES = 32                       # samples a UI, one PI code each
BEFORE_CURSOR = 2
AFTER_CURSOR = 10
CURSOR_SEARCH = 16
NEIGHBOUR_SHIFT = 4               # neighbour bit n + 4 starts 0.3 UI into data bit n
NEIGHBOUR_ORDERS = {"na": (9, 0x1A5), "nb": (11, 0x5C3)}
EDGE_OFFSET = 16                  # edge-PI code less data-PI code, as in the lane
HALF_TURN = 32


class PulseError(RuntimeError):
    pass


# PATTERNS

def prbs(order, count, seed):
    """Bits of a maximal-length sequence of order 7, 9, 11 or 15, each the XOR of two earlier bits."""
    taps = {7: 6, 9: 5, 11: 9, 15: 14}
    if order not in taps:
        raise ValueError(f"no PRBS of order {order}")
    if not 0 < seed < 1 << order:
        raise ValueError(f"seed {seed} out of range for order {order}")
    state, mask = seed, (1 << order) - 1
    bits = np.zeros(count, dtype=int)
    for n in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (taps[order] - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[n] = bit
    return bits


def neighbour_patterns(count):
    """Bits of both neighbours of the data wire, each its own sequence."""
    return {side: prbs(order, count, seed) for side, (order, seed) in NEIGHBOUR_ORDERS.items()}


def symbols(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    return 2.0 * bits - 1.0


# LEAST SQUARES

@dataclass
class Record:
    """One launch run in the frame t0 + n UI: samples[wave][n, p] is the wave at t0 + (n + p / PHASES) UI,
    over the whole UIs of the run, and the bits behind it."""
    samples: dict
    t0: float
    data: np.ndarray
    neighbours: dict
    first_row: int
    ui: float = UI

    @property
    def length(self):
        return min(len(grid) for grid in self.samples.values())


def aligned(record, source):
    if source == "data":
        return symbols(record.data), 0
    return symbols(record.neighbours[source]), NEIGHBOUR_SHIFT


def sample_grid(record, wave, rows):
    return record.samples[wave][np.asarray(rows, dtype=int)]


def usable_rows(record, lags_by_source):
    # every regressor inside its pattern and every sample inside the record
    rows = []
    for n in range(record.first_row, len(record.data) + CURSOR_SEARCH + AFTER_CURSOR):
        if n + 1 > record.length:
            break
        inside = True
        for source, lags in lags_by_source.items():
            values, shift = aligned(record, source)
            if n + shift - max(lags) < 0 or n + shift - min(lags) >= len(values):
                inside = False
        if inside:
            rows.append(n)
    return np.array(rows, dtype=int)


def correlate(records, grids, source, lag_range):
    """Lag and phase at which the sampled grids correlate best with a source's bits."""
    best = None
    for lag in lag_range:
        total, count = np.zeros(PHASES), 0
        for record, (rows, grid) in zip(records, grids):
            values, shift = aligned(record, source)
            keep = (rows + shift - lag >= 0) & (rows + shift - lag < len(values))
            if not keep.any():
                continue
            centred = grid[keep] - grid[keep].mean(axis=0)
            total += values[rows[keep] + shift - lag] @ centred
            count += int(keep.sum())
        if not count:
            continue
        score = np.abs(total) / count
        phase = int(np.argmax(score))
        if best is None or score[phase] > best[0]:
            best = (score[phase], lag, phase)
    if best is None:
        raise PulseError(f"no rows to correlate with {source}")
    return best[1], best[2]


def cursor(records, wave, source):
    """Lag and phase at which a wave correlates best with a source's bits."""
    grids = []
    for record in records:
        rows = usable_rows(record, {source: [-BEFORE_CURSOR, CURSOR_SEARCH]})
        grids.append((rows, sample_grid(record, wave, rows) if len(rows) else np.zeros((0, PHASES))))
    return correlate(records, grids, source, range(-BEFORE_CURSOR, CURSOR_SEARCH))


@dataclass
class Pulses:
    """Symbol responses on a grid of UI / PHASES, from lag `first` of each source.

    responses[source][i] is the change at the pad, in volts, for a +1 symbol against a -1 symbol
    halved, i fine steps after the start of lag `first[source]`. mean[p] is the pad voltage
    minus VDD/2 with every symbol averaged out, at phase p of the UI.
    """
    responses: dict
    first: dict
    mean: np.ndarray
    residual_mv: float
    t0: float
    extras: dict = field(default_factory=dict)
    ui: float = UI

    def window(self, source):
        return np.arange(len(self.responses[source])) / PHASES + self.first[source]


def solve(records, wave, vdd, lags):
    blocks, targets, kept = [], [], []
    for record in records:
        rows = usable_rows(record, lags)
        kept.append(rows)
        if not len(rows):
            continue
        columns = [np.ones(len(rows))]
        for source, source_lags in lags.items():
            values, shift = aligned(record, source)
            columns += [values[rows + shift - lag] for lag in source_lags]
        blocks.append(np.column_stack(columns))
        targets.append(sample_grid(record, wave, rows) - vdd / 2)
    if not blocks:
        raise PulseError("no usable rows for the least-squares fit")
    matrix, target = np.vstack(blocks), np.vstack(targets)
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise PulseError(f"{matrix.shape[0]} rows for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise PulseError("the bit patterns do not separate the sources")
    residuals, start = [], 0
    for rows in kept:
        residuals.append((rows, (target - matrix @ solution)[start:start + len(rows)]))
        start += len(rows)
    return solution, residuals


def least_squares(records, wave, vdd, neighbours=("na", "nb")):
    # The data cursor is found on the wave itself. The neighbours' couplings are small
    # against the data, so their cursors are found on what the data fit leaves.
    data_cursor = cursor(records, wave, "data")[0]
    lags = {"data": list(range(data_cursor - BEFORE_CURSOR, data_cursor + AFTER_CURSOR + 1))}
    _, residuals = solve(records, wave, vdd, lags)
    for side in neighbours:
        lag = correlate(records, residuals, side, range(-BEFORE_CURSOR, CURSOR_SEARCH))[0]
        lags[side] = list(range(lag - BEFORE_CURSOR, lag + AFTER_CURSOR + 1))

    solution, residuals = solve(records, wave, vdd, lags)
    misfit = np.concatenate([grid for _, grid in residuals])
    responses, first, column = {}, {}, 1
    for source, source_lags in lags.items():
        responses[source] = solution[column:column + len(source_lags)].reshape(-1)
        first[source] = source_lags[0]
        column += len(source_lags)
    pulses = Pulses(responses, first, solution[0], float(np.sqrt(np.mean(misfit ** 2)) * 1e3), records[0].t0,
                    ui=records[0].ui)
    pulses.extras["data_cursor"] = data_cursor
    return pulses


# EYE ON KNOWN BITS

def waveform(pulses, data, neighbours, shifts=None):
    """Pad voltage minus VDD/2 on the fine grid, sample i at t0 + i UI / PHASES, from known bits."""
    shifts = shifts or {"na": NEIGHBOUR_SHIFT, "nb": NEIGHBOUR_SHIFT}
    count = len(data) * PHASES
    total = np.tile(pulses.mean, len(data))
    streams = {"data": (symbols(data), 0)}
    streams.update({side: (symbols(bits), shifts[side]) for side, bits in neighbours.items()})
    for source, response in pulses.responses.items():
        if source not in streams:
            continue
        values, shift = streams[source]
        impulses = np.zeros(count)
        for n in range(len(data)):
            index = n + shift
            if 0 <= index < len(values):
                impulses[n * PHASES] = values[index]
        offset = pulses.first[source] * PHASES
        shaped = np.convolve(impulses, response)
        if offset >= 0:
            shaped = np.concatenate([np.zeros(offset), shaped])[:count]
        else:
            shaped = shaped[-offset:][:count]
        total[:len(shaped)] += shaped
    return total


def eye_on_bits(wave, bits, first, count, cursor_lag):
    """Inner eye height (V) and open width (UI) at the pad over bits[first:first + count].

    Bit n is read from fine samples (n + lag) PHASES + j, the lag running over cursor_lag - 1 to
    cursor_lag + 1, and the best start of the fold is kept.
    """
    bits = np.asarray(bits[first:first + count])
    if bits.all() or not bits.any():
        raise ValueError("bits need both ones and zeros for an eye")
    best = None
    for start in range((cursor_lag - 1) * PHASES, (cursor_lag + 1) * PHASES):
        index = (first + np.arange(count)) * PHASES + start
        if index[-1] + PHASES > len(wave) or index[0] < 0:
            continue
        folded = wave[index[:, None] + np.arange(PHASES)[None, :]]
        ones = folded[bits == 1].min(axis=0)
        zeros = folded[bits == 0].max(axis=0)
        heights = ones - zeros
        opened = (ones > 0) & (zeros < 0)
        run = longest_run(opened)
        score = (heights.max(), run)
        if best is None or score > best[0]:
            best = (score, start)
    if best is None:
        raise ValueError("bits fall outside the waveform")
    (height, run), _ = best
    return float(height), run / PHASES


def open_run_on_bits(wave, bits, first, count, cursor_lag, factor=4):
    """Open width (UI) at VDD/2 over bits[first:first + count] and the middle of the open run in UI
    from t0, by the same rule as the lane's pad eye.

    The fold start runs over three UI from cursor_lag - 1 with the bit labels held, so the run is
    never cut by the fold, and the wave is interpolated to factor times the fine grid.
    """
    bits = np.asarray(bits[first:first + count])
    if bits.all() or not bits.any():
        raise ValueError("bits need both ones and zeros for an eye")
    steps = PHASES * factor
    fine = np.interp(np.arange(len(wave) * factor) / factor, np.arange(len(wave)), wave)
    offsets = np.arange((cursor_lag - 1) * steps, (cursor_lag + 2) * steps)
    index = (first + np.arange(count))[:, None] * steps + offsets[None, :]
    if index.min() < 0 or index.max() >= len(fine):
        raise ValueError("bits fall outside the waveform")
    folded = fine[index]
    opened = (folded[bits == 1].min(axis=0) > 0) & (folded[bits == 0].max(axis=0) < 0)
    length = longest_run(opened)
    if not length:
        return 0.0, None
    ends = np.flatnonzero(np.convolve(opened, np.ones(length), mode="valid") == length)
    return length / steps, float(offsets[ends[0]] + (length - 1) / 2) / steps


def longest_run(flags):
    best = length = 0
    for flag in flags:
        length = length + 1 if flag else 0
        best = max(best, length)
    return best


# PI TABLE

def whole_turn(rows):
    """Rows of all 64 codes from the swept rows of codes 0 to 31.

    Code c + 32 feeds both mixers the complements of the inputs of code c, which the divider
    gives one UI later, so its clk and clkb rise at the phases of code c. Both halves were swept
    once and agreed within 2.6 ps at typical and slow.
    """
    rows = sorted(rows)
    if [row[0] for row in rows] != list(range(HALF_TURN)):
        raise PulseError("the clock-path sweep did not give codes 0 to 31 once each")
    return rows + [(code + HALF_TURN, clk, clkb) for code, clk, clkb in rows]
