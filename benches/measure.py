import numpy as np


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns the time column and a dict of the named columns. Names are
    matched without regard to case, as ngspice does.
    """
    if isinstance(names, str):
        names = [names]
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {lines[0][0]!r}, not time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing}, have {lines[0]}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} values, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {fields}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    time = table[:, 0]
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time does not increase")
    columns = {name: table[:, header.index(name.lower())] for name in names}
    return time, columns


# BIT PATTERNS

def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, each bit the XOR of the bits 6 and 7 before it."""
    if not 0 < seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    state = seed
    bits = np.zeros(count, dtype=int)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def _as_bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{what} must be a sequence of 0 and 1")
    return bits.astype(int)


def align(sent, received, max_lag):
    """Find the lag at which received[j] best matches sent[j - lag].

    Lags from -max_lag to max_lag are tried and the lowest error fraction
    wins, ties going to the longer overlap and then the smaller lag.
    Returns (lag, errors, compared).
    """
    sent = _as_bits(sent, "sent")
    received = _as_bits(received, "received")
    if max_lag < 0:
        raise ValueError(f"negative max_lag {max_lag}")

    # Lags that overlap less than half the shorter sequence are skipped,
    # because a few bits at the far end can match by chance.
    shortest = min(len(sent), len(received))
    best = None
    for lag in range(-max_lag, max_lag + 1):
        first = max(0, lag)
        last = min(len(received), len(sent) + lag)
        compared = last - first
        if compared <= 0 or 2 * compared < shortest:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first - lag:last - lag]))
        score = (errors / compared, -compared, abs(lag))
        if best is None or score < best[0]:
            best = (score, lag, errors, compared)
    if best is None:
        raise ValueError("sent and received overlap by less than half at every lag")
    return best[1], best[2], best[3]


# SAMPLING AND INTEGRALS

def _check_time(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be equal 1-D arrays of 2 or more points")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time does not increase")
    return time, value


def sample(time, value, instants):
    """Linear interpolation at the instants, which must lie inside the record."""
    time, value = _check_time(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s "
            f"outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, value)


def _window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is empty or outside the record")
    inside = time[(time > start) & (time < stop)]
    return np.concatenate(([start], inside, [stop]))


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def mean_offset(time, value, start, stop, level):
    """Time average of value over [start, stop) minus level."""
    time, value = _check_time(time, value)
    points = _window(time, start, stop)
    return _trapezoid(points, np.interp(points, time, value)) / (stop - start) - level


def energy(time, voltage, current, start, stop):
    """Energy delivered by a supply over [start, stop), positive when delivered.

    current is the branch current of the ngspice voltage source, which is
    negative while the source delivers. voltage may be a constant.
    """
    time, current = _check_time(time, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    points = _window(time, start, stop)
    power = np.interp(points, time, voltage) * np.interp(points, time, current)
    return -_trapezoid(points, power)


# EYE

def inner_eye(time, value, bit_start, ui, bits, threshold, phases=100):
    """Fold a waveform carrying known bits and measure its inner eye.

    Bit n occupies [bit_start + n ui, bit_start + (n + 1) ui), and the eye
    is sampled at phases evenly spaced points of each UI. Returns
    (height, height_phase, width, centre), with phases in UI from the bit
    start. The height is the best over phases of the lowest one minus the
    highest zero, negative when closed. The width is the longest run of
    phases at which every one is above and every zero below the threshold,
    with centre its middle, or nan when no phase is open.
    """
    bits = _as_bits(bits, "bits")
    if bits.all() or not bits.any():
        raise ValueError("bits need both ones and zeros for an eye")
    if ui <= 0 or phases < 2:
        raise ValueError(f"need ui > 0 and phases >= 2, got {ui} and {phases}")

    fractions = np.arange(phases) / phases
    instants = bit_start + (np.arange(len(bits))[:, None] + fractions[None, :]) * ui
    folded = sample(time, value, instants)
    lowest_one = folded[bits == 1].min(axis=0)
    highest_zero = folded[bits == 0].max(axis=0)

    heights = lowest_one - highest_zero
    best = int(np.argmax(heights))

    # The run is not wrapped from the end of the UI back to its start.
    # Phase 0 of bit n + 1 follows phase 1 of bit n in time but carries the
    # next label, so a run cut there means bit_start is misplaced.
    open_phases = (lowest_one > threshold) & (highest_zero < threshold)
    run_start, run_length, length = 0, 0, 0
    for index, is_open in enumerate(open_phases):
        length = length + 1 if is_open else 0
        if length > run_length:
            run_start, run_length = index - length + 1, length
    width = run_length / phases
    centre = (run_start + (run_length - 1) / 2) / phases if run_length else float("nan")
    return float(heights[best]), float(fractions[best]), width, centre


def eye_drift(time, value, bit_start, ui, bits, threshold, block=64, phases=100):
    """Inner eye heights of the first and of the last block of bits."""
    bits = _as_bits(bits, "bits")
    if len(bits) < block:
        raise ValueError(f"{len(bits)} bits, fewer than the block of {block}")
    first = inner_eye(time, value, bit_start, ui, bits[:block], threshold, phases)[0]
    last_start = bit_start + (len(bits) - block) * ui
    last = inner_eye(time, value, last_start, ui, bits[-block:], threshold, phases)[0]
    return first, last


# EDGES AND PHASES

def crossings(time, value, level, direction=0):
    """Instants at which value passes level, linearly interpolated (+1 rising, -1 falling, 0 both)."""
    time, value = _check_time(time, value)
    offset = value - level
    below = offset < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    if direction > 0:
        index = index[below[index]]
    elif direction < 0:
        index = index[~below[index]]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_crossings(time, value, level, start=None):
    """Instants at which value rises through level, from start on."""
    rises = crossings(time, value, level, +1)
    return rises if start is None else rises[rises >= start]


def phase_of(instants, period):
    """Circular mean of instants modulo period, as a fraction of the period."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no instants to take a phase of")
    angle = np.angle(np.mean(np.exp(2j * np.pi * instants / period)))
    return float((angle / (2 * np.pi)) % 1.0)


def wrap(phase):
    """A phase in periods, wrapped into [-0.5, 0.5)."""
    return (phase + 0.5) % 1.0 - 0.5


def settled_swing(time, value, start, stop, level, before):
    """Mean settled high minus mean settled low, each taken `before` ahead of the next crossing of level."""
    passes = crossings(time, value, level)
    passes = passes[(passes >= start) & (passes <= stop)]
    if len(passes) < 3:
        raise ValueError(f"{len(passes)} crossings of {level} between {start:.4g} and {stop:.4g} s, need 3")
    settled = sample(time, value, passes[1:] - before)
    highs, lows = settled[settled > level], settled[settled < level]
    if not len(highs) or not len(lows):
        raise ValueError("no settled high or low level before the crossings")
    return float(highs.mean() - lows.mean())
