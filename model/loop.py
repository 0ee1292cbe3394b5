import numpy as np

# LOOP ARITHMETIC
CODES = 64
CODES_PER_UI = 32
EDGE_OFFSET = 16
WORD_BITS = 8
WORD_NS = 8.0
PHASE_FRACTION_BITS = 14            # phase accumulator below one code, the integral's LSB
STEP_SHIFT = 6                      # proportional step of gain 0 is 1/256 code
INTEGRAL_LIMIT = 1 << 15            # 16-bit signed integral, saturating
GAIN_LIMIT = 12
GAIN_P = 4                          # loop_gain_p at reset: 1/16 code a vote
GAIN_I = 2                          # loop_gain_i at reset
APPLY_WORDS = 5                     # loop phase to the samples it steers, with the capture and vote ahead
RELOCK_BOOST = 3                    # added to gain_p for the first votes after idle
RELOCK_VOTES = 64

# SAMPLING AND RELOCK
Q_1E12 = 7.034
LOCK_WORDS = 1500
FILL_WORDS_AFTER_IDLE = 2


def wrap_ui(phase):
    return (np.asarray(phase) + 0.5) % 1.0 - 0.5


def opening_ui(width_ui, jitter_rms_ui):
    """Eye opening without random jitter, from a width quoted at 1e-12 with that jitter."""
    return width_ui + 2 * Q_1E12 * jitter_rms_ui


def slice_bits(bits, instants, opening, rng, uniform=None):
    """Slicer decisions at instants of a bit array, in bits with the eye centres on the
    integers along the last axis.

    Inside the opening the decision is the bit itself. Towards the crossing the chance of
    taking the neighbouring bit rises linearly to one half, which stands in for the
    crossing spread of ISI and crosstalk. An opening below zero gives errors at the centre.
    """
    instants = np.asarray(instants, dtype=float)
    nearest = np.rint(instants).astype(np.int64)
    offset = instants - nearest
    neighbour = nearest + np.where(offset >= 0, 1, -1)
    half = np.minimum(np.asarray(opening, dtype=float), 0.999) / 2
    if half.ndim:
        half = half.reshape(half.shape + (1,) * (instants.ndim - half.ndim))
    wrong = 0.5 * np.clip((np.abs(offset) - half) / (0.5 - half), 0.0, 1.0)
    if uniform is None:
        uniform = rng.random(instants.shape)
    chosen = np.where(uniform < wrong, neighbour, nearest)
    if bits.ndim == 2:
        return bits[np.arange(bits.shape[0])[:, None], chosen].astype(np.int8)
    return np.take_along_axis(bits, chosen, axis=-1).astype(np.int8)


def bang_bang_vote(data, edge):
    """Majority vote of one word: data holds q0..q8 (q8 opens the next word), edge e0..e7.

    +1 means the clock is early and the code steps up.
    """
    data = np.asarray(data, dtype=np.int8)
    edge = np.asarray(edge, dtype=np.int8)
    transition = data[..., :-1] != data[..., 1:]
    early = np.sum(transition & (edge == data[..., :-1]), axis=-1)
    late = np.sum(transition & (edge == data[..., 1:]), axis=-1)
    return np.sign(early - late).astype(np.int64)


class Loop:
    """Second-order bang-bang loop of a set of lanes, stepped once a word.

    The registers follow the RTL, which loads all of them on the same word edge: the vote
    sets the proportional step and the integral, the next word adds both into the phase
    step, and the word after adds that to the phase, so a vote reaches the phase two words
    later.
    """

    def __init__(self, lanes, gain_p=GAIN_P, gain_i=GAIN_I, codes=0):
        self.shift_p = min(gain_p, GAIN_LIMIT)
        self.shift_i = min(gain_i, GAIN_LIMIT)
        codes = np.broadcast_to(np.asarray(codes, dtype=np.int64), (lanes,))
        self.phase = (codes << PHASE_FRACTION_BITS) % (CODES << PHASE_FRACTION_BITS)
        self.proportional = np.zeros(lanes, dtype=np.int64)
        self.integral = np.zeros(lanes, dtype=np.int64)
        self.phase_step = np.zeros(lanes, dtype=np.int64)
        self.voted = np.zeros(lanes, dtype=bool)
        self.boost_left = np.zeros(lanes, dtype=np.int64)

    def relock(self):
        """Start the larger proportional step that the logic applies after idle."""
        self.boost_left[:] = RELOCK_VOTES

    @property
    def code(self):
        return self.phase >> PHASE_FRACTION_BITS

    def update(self, vote, freeze=False):
        vote = np.asarray(vote, dtype=np.int64)
        self.voted |= vote != 0

        if not freeze:
            self.phase = (self.phase + self.phase_step) % (CODES << PHASE_FRACTION_BITS)
        self.phase_step = self.proportional + self.integral
        shift = np.minimum(self.shift_p + np.where(self.boost_left > 0, RELOCK_BOOST, 0), GAIN_LIMIT)
        self.proportional = vote << (shift + STEP_SHIFT)
        self.boost_left -= (vote != 0) & (self.boost_left > 0)
        if not freeze:
            self.integral = np.clip(self.integral + (vote << self.shift_i), -INTEGRAL_LIMIT, INTEGRAL_LIMIT - 1)
        return self.code


def unwrap_codes(previous_unwrapped, code):
    """Unwrapped code after a change to code, taking the shorter way round the 64 codes."""
    step = (np.asarray(code) - previous_unwrapped + CODES // 2) % CODES - CODES // 2
    return previous_unwrapped + step


def relock_words(error_ui, locked_ui):
    """Words after the restart until the sampling error is back in its locked band.

    locked_ui is the error of the same lane while locked before idle, and the band is its
    5 to 95 % range, where the locked loop spends nine words in ten. A lane that never gets
    back gives the length of the record.
    """
    low, high = np.percentile(np.asarray(locked_ui, dtype=float), [5, 95])
    error_ui = np.asarray(error_ui, dtype=float)
    back = np.nonzero((error_ui >= low) & (error_ui <= high))[0]
    return int(back[0]) if len(back) else len(error_ui)


# LANE SIMULATION

def ideal_phase(code):
    return np.asarray(code) / CODES_PER_UI


def table_phase(pi_phase_ui):
    """Sampling instant in UI of any unwrapped code, from the 64-entry wrapped table."""
    table = np.asarray(pi_phase_ui, dtype=float)
    if table.shape != (CODES,):
        raise ValueError(f"pi_phase_ui needs {CODES} entries, got {table.shape}")
    ramp = np.arange(CODES) / CODES_PER_UI
    absolute = table[0] + ramp + wrap_ui(table - table[0] - ramp)

    def phase(code):
        code = np.asarray(code, dtype=np.int64)
        return absolute[code % CODES] + 2.0 * (code // CODES)
    return phase


def simulate(loop, words, phase_of_code, drift_ui, jitter_rms_ui, opening, rng, freeze=None):
    """Run the loop over words of random data. Returns the data sampling error in UI
    (sampling instant minus eye centre, random jitter left out) of each word and lane,
    and the unwrapped codes that sampled each word.

    drift_ui(word) is the data phase of each lane, freeze(word) true holds the loop.
    """
    lanes = loop.phase.shape[0]
    unwrapped = loop.code.copy()
    pipeline = [unwrapped.copy() for _ in range(APPLY_WORDS)]
    errors = np.zeros((words, lanes))
    codes = np.zeros((words, lanes), dtype=np.int64)
    samples = 2 * WORD_BITS + 1
    base = 2.0 + np.concatenate([np.arange(WORD_BITS + 1), np.arange(WORD_BITS)])
    opening = np.broadcast_to(np.asarray(opening, dtype=float), (lanes,))[:, None]
    bits = rng.integers(0, 2, (words, lanes, WORD_BITS + 5), dtype=np.int8)
    jitter = jitter_rms_ui * rng.standard_normal((words, lanes, samples))
    uniform = rng.random((words, lanes, samples))
    for word in range(words):
        applied = pipeline.pop(0)
        codes[word] = applied
        data_phase = phase_of_code(applied) - drift_ui(word)
        errors[word] = data_phase

        # Random data is framing-free, so the sampling phase is folded into one UI.
        folded = wrap_ui(data_phase)
        edge_phase = folded + phase_of_code(applied + EDGE_OFFSET) - phase_of_code(applied)
        phases = np.concatenate([np.repeat(folded[:, None], WORD_BITS + 1, axis=1),
                                 np.repeat(edge_phase[:, None], WORD_BITS, axis=1)], axis=1)
        sliced = slice_bits(bits[word], base + phases + jitter[word], opening, rng, uniform[word])
        vote = bang_bang_vote(sliced[:, :WORD_BITS + 1], sliced[:, WORD_BITS + 1:])

        loop.update(vote, freeze=bool(freeze(word)) if freeze else False)
        unwrapped = unwrap_codes(unwrapped, loop.code)
        pipeline.append(unwrapped.copy())
    return errors, codes


def drift_per_word(drift_ui_per_us):
    return drift_ui_per_us * WORD_NS * 1e-3


# CONTRACT FUNCTIONS

def loop_dither(gain_p, gain_i, drift_ui_per_us, jitter_rms_ui, eye_width_ui, words, seed, lanes=16):
    """Sampling-phase error of the locked loop with an ideal PI, over words after lock.

    peak_ui is the largest distance of the data sampling instant from the eye centre and
    rms_ui its rms, both with quantisation and drift lag, random jitter left out.
    """
    rng = np.random.default_rng(seed)
    start = rng.integers(0, CODES, lanes)
    loop = Loop(lanes, gain_p, gain_i, codes=start)
    skew = rng.uniform(-1.0, 1.0, lanes)
    slope = drift_per_word(drift_ui_per_us)
    opening = opening_ui(eye_width_ui, jitter_rms_ui)
    errors, _ = simulate(loop, LOCK_WORDS + words, ideal_phase, lambda word: skew + slope * word,
                         jitter_rms_ui, opening, rng)
    locked = wrap_ui(errors[LOCK_WORDS:])
    return {"peak_ui": float(np.max(np.abs(locked))), "rms_ui": float(np.sqrt(np.mean(locked ** 2))),
            "mean_ui": float(np.mean(locked))}


def lane_openings(params, precharge="11", lanes=16):
    eye = params["eye"][str(precharge)]
    width = np.full(lanes, float(eye["width_ui"]))
    width[[0, lanes - 1]] += float(params.get("bus_edge_width_gain_ui", 0.0))
    if float(eye.get("height_mv", 1.0)) <= 0:
        width[:] = -1.0
    return opening_ui(width, float(params["jitter_rms_ui"]))


def relock_after_idle(params, idle_us, drift_ui, seed, lanes=16, gain_p=GAIN_P, gain_i=GAIN_I, lock_words=LOCK_WORDS):
    """Relock of every lane after idle_us of idle in which the data moves by drift_ui, or by
    the drift rate over the idle time where that is more.

    The lanes lock with the corner's PI table and eye at pre-charge code 11, hold their codes
    through idle, and restart on two fill words before the first user word. Both signs of
    the idle drift are run. relock_words is the worst lane, first_word_errors the bit errors
    of the first user word over all lanes and both runs.
    """
    rng = np.random.default_rng(seed)
    phase = table_phase(params["pi_phase_ui"])
    jitter = float(params["jitter_rms_ui"])
    slope = drift_per_word(float(params.get("drift_ui_per_us", 0.01)))
    opening = lane_openings(params, "11", lanes)
    idle_drift = max(abs(drift_ui), abs(idle_us * float(params.get("drift_ui_per_us", 0.01))))

    worst_relock = 0
    first_errors = 0
    for sign in (1.0, -1.0):
        loop = Loop(lanes, gain_p, gain_i, codes=rng.integers(0, CODES, lanes))
        skew = rng.uniform(-1.0, 1.0, lanes)
        errors, _ = simulate(loop, lock_words, phase, lambda word: skew + sign * slope * word, jitter, opening, rng)
        locked_ui = wrap_ui(errors[-lock_words // 3:])

        # The codes are held through idle while the data moves by the idle drift.
        loop.relock()
        resume = skew + sign * slope * lock_words + sign * idle_drift
        after, _ = simulate(loop, 512, phase, lambda word: resume + sign * slope * word,
                                jitter, opening, rng)
        after = wrap_ui(after)
        for lane in range(lanes):
            worst_relock = max(worst_relock, relock_words(after[:, lane], locked_ui[:, lane]))

        # The first user word follows the fill words and is sampled with the codes then applied.
        first = after[FILL_WORDS_AFTER_IDLE]
        bits = rng.integers(0, 2, (lanes, WORD_BITS + 4), dtype=np.int8)
        instants = 2.0 + np.arange(WORD_BITS) + first[:, None] + jitter * rng.standard_normal((lanes, WORD_BITS))
        sampled = slice_bits(bits, instants, opening, rng)
        first_errors += int(np.sum(sampled != bits[:, 2:2 + WORD_BITS]))
    return {"relock_words": int(worst_relock), "first_word_errors": int(first_errors)}
