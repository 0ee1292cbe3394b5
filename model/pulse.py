import pathlib
import sys
from dataclasses import dataclass, field

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import lane  # noqa: E402
import measure  # noqa: E402

UI = lane.UI
WORD = lane.WORD
PREAMBLE = lane.PREAMBLE
PHASES = 32                       # samples a UI, one PI code each
BEFORE_CURSOR = 2
AFTER_CURSOR = 10
CURSOR_SEARCH = 16
NEIGHBOUR_START_UI = WORD + 0.3 - 8          # as the lane's neighbour sources, from t0
NEIGHBOUR_SHIFT = 4                           # neighbour bit n + 4 starts 0.3 UI into data bit n
NEIGHBOUR_ORDERS = {"na": (9, 0x1A5), "nb": (11, 0x5C3)}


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


def symbols(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    return 2.0 * bits - 1.0


def launch_patterns(prbs_from, prbs_count):
    """A 1010 preamble and a block of the lane's PRBS7, padded to whole words, with independent neighbours."""
    data = [1, 0] * (PREAMBLE // 2) + list(measure.prbs7(prbs_from + prbs_count)[prbs_from:])
    data += [0] * (-len(data) % WORD)
    neighbours = {side: prbs(order, len(data) + 16, seed) for side, (order, seed) in NEIGHBOUR_ORDERS.items()}
    return data, neighbours


# LAUNCH DECK

def transmitter(bits, neighbours, t0, vdd):
    # the lane's transmitter with the neighbour patterns given
    text = lane.transmitter(bits, t0, vdd)
    lines, replaced = [], 0
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.startswith("V") and name[1:] in neighbours:
            side = name[1:]
            start = t0 + NEIGHBOUR_START_UI * UI
            line = f"V{side} {side}_src 0 {lane.bits_to_pwl(list(neighbours[side]), start, UI, vdd)}"
            replaced += 1
        lines.append(line)
    if replaced != len(neighbours):
        raise PulseError("the lane's transmitter no longer has the neighbour sources this deck replaces")
    return "\n".join(lines) + "\n"


LAUNCH_VECTORS = ["v(tx_pad)", "v(rx_pad)", "v(p0)", "v(na_near)", "v(nb_near)"]


def launch_deck(corner_dir, bits, neighbours, t0, vdd):
    # The clock predriver stays as the gate's load. The driver copy and clock wire behind it
    # are left out to save run time, as they do not move the data.
    return (
        lane.header(corner_dir)
        + lane.clock_source()
        + transmitter(bits, neighbours, t0, vdd)
        + "Xpre_clk tx_clk cup cupb cdn cdnb vdd_clk_pre vss tx_predriver\n"
        + "Cslicer_inputs rx_pad vss 20f\n"
    )


def run_launch(corner_dir, name, bits, neighbours, t0, vdd):
    stop = t0 + (len(bits) // WORD + 4) * WORD * UI
    deck = launch_deck(corner_dir, bits, neighbours, t0, vdd)
    time, waves = lane.run_deck(corner_dir / name, "launch", deck, stop, LAUNCH_VECTORS, lane.TX_START)
    lane.check_launch(time, waves, t0, vdd)
    return time, waves


# LEAST SQUARES

@dataclass
class Record:
    """One launch run: waveforms and the bits behind them, in the frame t0 + n UI."""
    time: np.ndarray
    waves: dict
    t0: float
    data: np.ndarray
    neighbours: dict
    first_row: int


def aligned(record, source):
    if source == "data":
        return symbols(record.data), 0
    return symbols(record.neighbours[source]), NEIGHBOUR_SHIFT


def sample_grid(record, wave, rows):
    instants = record.t0 + (np.asarray(rows)[:, None] + np.arange(PHASES)[None, :] / PHASES) * UI
    return measure.sample(record.time, record.waves[wave], instants)


def usable_rows(record, lags_by_source):
    # every regressor inside its pattern and every sample inside the record
    rows = []
    for n in range(record.first_row, len(record.data) + CURSOR_SEARCH + AFTER_CURSOR):
        if record.t0 + (n + 1) * UI > record.time[-1]:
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
    pulses = Pulses(responses, first, solution[0], float(np.sqrt(np.mean(misfit ** 2)) * 1e3), records[0].t0)
    pulses.extras["data_cursor"] = data_cursor
    return pulses


def near_end_delay(records, wave, source):
    """Delay in UI from a source's bit start to its edge at a near-end node.

    The whole UI comes from the correlation peak, the fraction from the crossings of the node's
    own mean, which are sharp at the near end.
    """
    lag, phase = cursor(records, wave, source)
    crossings = []
    for record in records:
        values = record.waves[wave]
        crossings.append(measure.crossings(record.time, values, float(np.mean(values))) - record.t0)
    fraction = measure.phase_of(np.concatenate(crossings), UI)
    guess = lag + phase / PHASES - 0.5
    return guess + measure.wrap(fraction - guess)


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


# CLOCK PATH

# When settle opens at 40 ns the clock receiver's coupling node is 1 to 7 mV off where it ends,
# and the PI phases move by up to 8 ps while that decays (slow and fast). In the clock-path deck
# of this sweep they were within 2 ps of their final place 24 ns later, so codes are read after
# a wait of 56 ns, which the check below holds. The lane's sequencer trains long after start-up.
SETTLE_WAIT = 56e-9
SWEEP_START = lane.SETTLE_OPEN + SETTLE_WAIT
SETTLED_DRIFT_PS = 5.0            # largest phase move over the last 40 ns of the wait
CODE_PERIODS = 4                  # PI periods a code is held; the last one is read
PI_PERIOD = 2 * UI
EDGE_OFFSET = 16                  # edge-PI code less data-PI code, as in the lane
HALF_TURN = 32
SLICER_INPUT_OFFSET = 0.02        # keeps the slicers off metastability in a deck that only times clocks
PI_OUTPUTS = {"data": ("v(dclk)", "v(dclkb)"), "edge": ("v(eclk)", "v(eclkb)")}


def sweep_codes(chunks):
    """Data-PI codes of each clock-path run. The edge PI runs EDGE_OFFSET codes ahead, so the data
    PI takes codes 0 to 15 and the edge PI codes 16 to 31, each stepping one code at a time."""
    codes = list(range(EDGE_OFFSET))
    if not 1 <= chunks <= len(codes):
        raise ValueError(f"{chunks} clock-path runs for {len(codes)} code pairs")
    size = -(-len(codes) // chunks)
    return [codes[start:start + size] for start in range(0, len(codes), size)]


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


def code_sources(codes, prefix, vdd):
    sources = ""
    for k in range(6):
        values = [(code >> k) & 1 for code in codes]
        pwl = lane.bits_to_pwl(values, SWEEP_START, CODE_PERIODS * PI_PERIOD, vdd)
        sources += (f"V{prefix}{k} {prefix}{k}_src 0 {pwl}\n"
                    f"X{prefix}buf{k} {prefix}{k}_src vss vss vdd_bench vdd_bench {prefix}{k} sky130_fd_sc_hd__buf_2\n")
    return " ".join(f"{prefix}{k}" for k in range(6)), sources


def clock_path_deck(corner_dir, codes, vdd):
    data, data_sources = code_sources(codes, "dcode", vdd)
    edge, edge_sources = code_sources([(code + EDGE_OFFSET) % 64 for code in codes], "ecode", vdd)
    return (
        lane.header(corner_dir)
        + lane.clock_source()
        + lane.clock_wire()
        + data_sources + edge_sources
        + "Xcrx clk_rx_pad settle vss rx_clk vdd_rx_clk vss rx_clock_receiver\n"
        + "Xrdiv rx_clk ii qq iib qqb vdd_rx_div vss rx_clock_divider\n"
        + f"Xpi_data ii qq iib qqb {data} vss dclk dclkb vdd_pi vss phase_interpolator\n"
        + f"Xpi_edge ii qq iib qqb {edge} vss eclk eclkb vdd_pi vss phase_interpolator\n"
        + "Xref ref vdd_ref vss reference_divider\n"
        + f"Vslicer_in slicer_in 0 {{half+{SLICER_INPUT_OFFSET}}}\n"
        # each PI loaded as in the lane; the kit flops behind the demuxes load neither PI
        + "Xsl_de slicer_in ref dclk de deb vdd_slicer vss slicer\n"
        + "Xsl_do slicer_in ref dclkb do dob vdd_slicer vss slicer\n"
        + "Xsl_ee slicer_in ref eclk ee eeb vdd_slicer vss slicer\n"
        + "Xsl_eo slicer_in ref eclkb eo eob vdd_slicer vss slicer\n"
        + "Xdmx_d de do dclk dclkb lane_clk q0 q1 q2 q3 vdd_demux vdd_demux vss rx_demux\n"
        + "Xdmx_e ee eo eclk eclkb lane_clk e0 e1 e2 e3 vss vdd_demux vss rx_demux\n"
    )


def clock_phases(corner_dir, name, codes, vdd):
    """Phase in UI (absolute time modulo 1 ns) of the clk and clkb rises at each code, the data PI
    at the codes given and the edge PI EDGE_OFFSET codes ahead, and the codes whose last held
    period had no rise of one of them."""
    stop = SWEEP_START + len(codes) * CODE_PERIODS * PI_PERIOD
    vectors = [vector for pair in PI_OUTPUTS.values() for vector in pair]
    time, waves = lane.run_deck(corner_dir / name, "clock", clock_path_deck(corner_dir, codes, vdd), stop, vectors)
    drift = settle_drift_ps(time, waves, vdd)
    if drift > SETTLED_DRIFT_PS:
        raise PulseError(f"the PI phase still moved {drift:.1f} ps over the last 40 ns before the sweep "
                         f"in {name}, so the clock path has not settled")
    rows, late = sweep_phases(time, waves, codes, vdd, PI_OUTPUTS["data"])
    edge_rows, edge_late = sweep_phases(time, waves, [(code + EDGE_OFFSET) % 64 for code in codes], vdd,
                                        PI_OUTPUTS["edge"])
    return rows + edge_rows, late + edge_late


def settle_drift_ps(time, waves, vdd):
    """Largest move of a PI output's rises from the first to the last 8 ns of the 40 ns before
    the sweep, while both PIs still hold their first code."""
    moves = []
    for vector in (PI_OUTPUTS["data"][0], PI_OUTPUTS["edge"][0]):
        edges = measure.rising_crossings(time, waves[vector], vdd / 2, SWEEP_START - 40e-9)
        early = edges[edges < SWEEP_START - 32e-9]
        recent = edges[(edges >= SWEEP_START - 8e-9) & (edges < SWEEP_START)]
        if not len(early) or not len(recent):
            raise PulseError(f"no {vector} rise to check the clock path's settling by")
        moves.append(abs(measure.wrap(measure.phase_of(recent, UI) - measure.phase_of(early, UI))) * UI * 1e12)
    return max(moves)


def sweep_phases(time, waves, codes, vdd, vectors=PI_OUTPUTS["data"]):
    # The last rise of each hold is kept. A PI that loses an edge after a code step can leave
    # the last period empty, and such codes are returned so that the bench reports them.
    rows, late = [], []
    for index, code in enumerate(codes):
        window = SWEEP_START + index * CODE_PERIODS * PI_PERIOD
        phases = []
        for vector in vectors:
            edges = measure.rising_crossings(time, waves[vector], vdd / 2, window)
            edges = edges[edges < window + CODE_PERIODS * PI_PERIOD]
            if not len(edges):
                raise PulseError(f"no {vector} rise while code {code} is held")
            if edges[-1] < window + (CODE_PERIODS - 1) * PI_PERIOD and code not in late:
                late.append(code)
            phases.append(measure.phase_of(edges[-1:], UI))
        rows.append((code, *phases))
    return rows, late


# PRE-CHARGE CODE SWEEP

DRIVER_HOLD_BITS = 24
DRIVER_READ_BITS = 8


def driver_deck(corner_dir, codes, t0, vdd):
    bits = [1, 0] * (DRIVER_HOLD_BITS * len(codes) // 2 + 4)
    post = [0] + bits[:-1]
    sources = ""
    for name, pattern in (("main", bits), ("post", post)):
        sources += (f"V{name} {name}_src 0 {lane.bits_to_pwl(pattern, t0, UI, vdd)}\n"
                    f"X{name}buf {name}_src vss vss vdd_bench vdd_bench {name}_in sky130_fd_sc_hd__buf_2\n")
    for k in range(5):
        values = [(code >> k) & 1 for code in codes]
        sources += (f"Vpc{k} pc{k}_src 0 {lane.bits_to_pwl(values, t0, DRIVER_HOLD_BITS * UI, vdd)}\n"
                    f"Xpcbuf{k} pc{k}_src vss vss vdd_bench vdd_bench pc{k} sky130_fd_sc_hd__buf_2\n")
    quiet = "".join(
        f"R{side} {side}_mid mid 200\nC{side} {side}_mid {side}_near 220f\n"
        f"R{side}b {side}_near mid 100k\nXesd_{side} {side}_far vdd_bench vss pad_esd\n"
        for side in ("na", "nb"))
    return (
        lane.header(corner_dir)
        + sources
        + "Xpre_main main_in up upb dn dnb vdd_tx_pre vss tx_predriver\n"
        + "Xpre_post post_in pup pupb pdn pdnb vdd_tx_pre vss tx_predriver\n"
        + "Xdrv up upb dn dnb pup pupb pdn pdnb pc0 pc1 pc2 pc3 pc4 tx_pad vdd_tx_drv vss sc_driver\n"
        + "Xesd_tx tx_pad vdd_pad vss pad_esd\n"
        + "Xch na_near tx_pad nb_near na_far rx_pad nb_far vss channel_ladder\n"
        + quiet
        + "Xesd_rx rx_pad vdd_pad vss pad_esd\nXhold_data rx_pad wire_hold vdd_wire_hold vss wire_hold\n"
        + "Cslicer_inputs rx_pad vss 20f\n"
    )


def driver_swings(corner_dir, name, codes, vdd):
    """Settled swing at the RX pad on 1010 at each pre-charge code, from the last bits of its window."""
    t0 = 1e-9
    stop = t0 + len(codes) * DRIVER_HOLD_BITS * UI
    time, waves = lane.run_deck(corner_dir / name, "driver", driver_deck(corner_dir, codes, t0, vdd), stop,
                                ["v(rx_pad)"])
    swings = {}
    for index, code in enumerate(codes):
        end = t0 + (index + 1) * DRIVER_HOLD_BITS * UI
        swings[code] = measure.settled_swing(time, waves["v(rx_pad)"], end - DRIVER_READ_BITS * UI, end,
                                             vdd / 2, 0.1 * UI)
    return swings
