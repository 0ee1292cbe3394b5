#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402
from kit import kit_cells  # noqa: E402

CODES = 64
FULL_PERIOD = 2e-9
HALF_PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
SETTLE_PERIODS = 5
WATCH_PERIODS = 4
# A hold of a whole number of periods plus an eighth moves each code change an eighth of a
# period against the inputs, so the steps meet every phase of the update strobe. At full speed
# every code is held for the four watched periods only, and its settled place is read from the
# sweep in the other direction.
FULL_HOLD_PERIODS = 4.125
HALF_HOLD_PERIODS = 3.125
# The up and down sweeps must put each code within a tenth of a period of each other, or a
# sweep has gone wrong. Their actual difference is printed.
SETTLED_AGREEMENT = 0.1 * FULL_PERIOD
# A code pin's change passes a kit buffer, the decode and a latch that opens only in the update
# strobe before it reaches a mixer switch, and the mix node then moves through its resistors, so
# no output edge moves within 50 ps of the pin change. Edges still settle by up to about 20 ps a
# period at the end of a hold at half speed, so the settled edge is found by its place against
# the change, with a tenth of a period to spare, and not by counting edges in a fixed window.
SETTLED_GUARD = 50e-12
SETTLED_DRIFT = 0.1   # of a period
INPUT_SPREAD = 100e-12
# The time step is held under 30 ps, against 20 ps in the lane, to keep the run time down. In a
# 40 ns check at typical a 50 ps limit moved the absolute edge times by 4 to 6 ps.
MAX_STEP = 30e-12
INPUT_EDGE = 40e-12
SLICER_OFFSET = 0.03
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_2")

# Input drivers: a kit clock buffer and wire on each phase. rx_clock_divider gives its i output
# these rise and fall times (20 to 80 %, ps) into two interpolators, measured once at each
# corner from a 1 GHz kit clock buffer, and a clkbuf_2 with 10 fF matches them within 25 ps.
INPUT_LOAD = "10f"
DIVIDER_EDGES_PS = {"typical": (102, 90), "slow": (124, 133), "fast": (89, 70)}

CODE_VECTORS = tuple(f"v(code{bit})" for bit in range(6))
EDGE_NAMES = ("clk_rise", "clk_fall", "clkb_rise", "clkb_fall")
SAMPLING_EDGES = ("clk_rise", "clkb_rise")


class MeasureError(Exception):
    pass


def code_bits(code):
    return [(code >> k) & 1 for k in range(6)]


# SWEEPS

def sweep(codes, period, hold_periods):
    """Code change instants of a sweep: the first code from time zero, each later one a hold
    apart, and a stop one period after the last hold so that its watched edges are all in."""
    settle = FIRST_EDGE + SETTLE_PERIODS * period
    changes = [0.0] + [settle + k * hold_periods * period for k in range(len(codes) - 1)]
    stop = changes[-1] + (hold_periods + 1) * period
    return changes, stop


def code_sources(codes, changes, vdd):
    text = ""
    for bit in range(6):
        points = [(0.0, vdd * code_bits(codes[0])[bit])]
        for code, previous, at in zip(codes[1:], codes[:-1], changes[1:]):
            old, new = code_bits(previous)[bit], code_bits(code)[bit]
            if old != new:
                points += [(at, vdd * old), (at + INPUT_EDGE, vdd * new)]
        pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
        text += (f"Vcode{bit} code{bit}_src 0 PWL({pwl})\n"
                 f"Xcode_buffer{bit} code{bit}_src 0 0 vdd_bench vdd_bench code{bit} sky130_fd_sc_hd__buf_2\n")
    return text


def phase_sources(period):
    text = ""
    for name, quarter in (("i", 0), ("q", 1), ("ib", 2), ("qb", 3)):
        delay = FIRST_EDGE + quarter * period / 4 - INPUT_EDGE / 2
        width = period / 2 - INPUT_EDGE
        text += (f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.5e} {INPUT_EDGE:.3e} {INPUT_EDGE:.3e} "
                 f"{width:.5e} {period:.5e})\n"
                 f"X{name}_buffer {name}_src 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__clkbuf_2\n"
                 f"Cw_{name} {name} 0 {INPUT_LOAD} $ est. wire and the second interpolator\n")
    return text


def build_deck(header, netlist, codes, changes, stop, period, half_speed, vdd):
    half = "{vdd}" if half_speed else "0"
    return f"""phase interpolator bench
.include {header}
.include kit_cells.spice
.include {netlist}

* SUPPLIES
Vbench vdd_bench 0 {{vdd}}
Vpi vdd_pi 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Vref ref 0 {{vdd/2}}
Vdata data 0 {{vdd/2+{SLICER_OFFSET}}}

* PHASES
{phase_sources(period)}
* CODES
{code_sources(codes, changes, vdd)}Vhalf half_src 0 {half}
Xhalf_buffer half_src 0 0 vdd_bench vdd_bench half_speed sky130_fd_sc_hd__buf_2

* INTERPOLATOR
Xpi i q ib qb code0 code1 code2 code3 code4 code5 half_speed clk clkb vdd_pi 0 phase_interpolator

* LOADS
* The slicers see a fixed 30 mV, since a slicer resolving from zero at every clock only slows the solver.
Xslicer_even data ref clk even even_b vdd_load 0 slicer
Xslicer_odd data ref clkb odd odd_b vdd_load 0 slicer
Xdemux even odd clk clkb lane_clk q0 q1 q2 q3 vdd_load vdd_load 0 rx_demux
Clane_clk lane_clk 0 20f $ the logic's flops on the lane clock
.ic v(xdemux.lane_div)=0

.options klu minbreak=1e-13
.save v(i) v(clk) v(clkb) i(vpi) {' '.join(CODE_VECTORS)}
.tran 5p {stop:.5e} 0 {MAX_STEP:.0e}
.control
set wr_vecnames
set wr_singlescale
run
wrdata waves.txt v(i) v(clk) v(clkb) i(vpi) {' '.join(CODE_VECTORS)}
.endc
.end
"""


def simulate(folder, header, netlist, codes, changes, stop, period, half_speed, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    (folder / "pi.sp").write_text(build_deck(header, netlist, codes, changes, stop, period, half_speed, vdd))
    data = folder / "waves.txt"
    if data.exists():
        data.unlink()
    with open(folder / "pi.log", "w") as log:
        result = kit.run(["ngspice", "-b", "pi.sp"], cwd=folder, log=log)
    if result.returncode != 0 or not data.exists():
        raise MeasureError(f"ngspice failed on {folder / 'pi.sp'}, see pi.log")
    time, waves = measure.read_wrdata(data, ["v(i)", "v(clk)", "v(clkb)", "i(vpi)", *CODE_VECTORS])
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"{folder.name}: simulation stopped at {time[-1] * 1e9:.3f} ns")
    return time, waves


# MEASUREMENT

def output_edges(time, waves, vdd):
    return {
        "clk_rise": measure.crossings(time, waves["v(clk)"], vdd / 2, +1),
        "clk_fall": measure.crossings(time, waves["v(clk)"], vdd / 2, -1),
        "clkb_rise": measure.crossings(time, waves["v(clkb)"], vdd / 2, +1),
        "clkb_fall": measure.crossings(time, waves["v(clkb)"], vdd / 2, -1),
    }


def pin_changes(time, waves, changes, vdd):
    """Instant at which the code pins first move after each scheduled change, the first
    entry kept as it is."""
    moves = np.sort(np.concatenate([measure.crossings(time, waves[name], vdd / 2) for name in CODE_VECTORS]))
    found = [changes[0]]
    for index, at in enumerate(changes[1:], start=1):
        end = changes[index + 1] if index + 1 < len(changes) else time[-1]
        after = moves[(moves >= at) & (moves < end)]
        if after.size == 0:
            raise MeasureError(f"the code pins do not move after change {index}")
        found.append(float(after[0]))
    return found


def transition_times(time, wave, vdd):
    """Median 20 to 80 % rise and fall times of a periodic wave."""
    result = []
    for direction, first, second in ((+1, 0.2, 0.8), (-1, 0.8, 0.2)):
        starts = measure.crossings(time, wave, first * vdd, direction)
        ends = measure.crossings(time, wave, second * vdd, direction)
        spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if not spans:
            raise MeasureError("the input has no complete edge")
        result.append(float(np.median(spans)))
    return tuple(result)


def reference_start(time, i_wave, period, vdd):
    """Time of the first i rise on the nominal grid, the median over all i rises. The i edge
    moves a little with the interpolator's own selection, as it would behind the divider, so
    that part stays in the measured phases."""
    rises = measure.crossings(time, i_wave, vdd / 2, +1)
    rises = rises[rises > FIRST_EDGE + period]
    if rises.size < 3:
        raise MeasureError("the i input does not toggle")
    index = np.round((rises - FIRST_EDGE) / period)
    offsets = rises - FIRST_EDGE - index * period
    if np.ptp(offsets) > INPUT_SPREAD:
        raise MeasureError(f"the i rises spread over {np.ptp(offsets) * 1e12:.0f} ps")
    return FIRST_EDGE + float(np.median(offsets))


def settled_phases(edges, changes, stop, period, hold_periods):
    """Phase (in periods, against the i rise) of each edge kind at the end of every code's hold:
    the last edge at most SETTLED_GUARD after the next change, since a code caught at that change
    moves no edge that soon. That edge must lie within the hold's last period, give or take
    SETTLED_DRIFT, and come more than half a period after the edge before it, or the output has
    lost or gained an edge."""
    phases = {}
    for name, instants in edges.items():
        instants = np.asarray(instants, dtype=float)
        values = []
        for index, start in enumerate(changes):
            end = (changes[index + 1] if index + 1 < len(changes) else stop) + SETTLED_GUARD
            before = instants[instants <= end]
            if before.size == 0 or before[-1] <= end - (1 + SETTLED_DRIFT) * period:
                raise MeasureError(f"no {name} edge in the last period of code {index} of the sweep")
            if before.size > 1 and before[-1] - before[-2] <= period / 2:
                raise MeasureError(f"two {name} edges within half a period at the end of code {index} "
                                   f"of the sweep")
            values.append(float(before[-1]))
        phases[name] = np.array(values)
    return phases


def code_steps(phases, period, direction):
    """Steps in seconds between neighbouring codes of a sweep that visits every code once and
    returns to its first. Each step is taken the short way round, and the steps must add up to
    exactly one period."""
    phases = np.asarray(phases, dtype=float)
    if phases.size != CODES + 1:
        raise MeasureError(f"{phases.size} settled phases, expected {CODES + 1}")
    steps = direction * measure.wrap(np.diff(phases)) * period
    turn = steps.sum() / period
    if abs(turn - 1) > 0.01:
        raise MeasureError(f"the steps add up to {turn:.3f} periods, not one")
    return steps


def disturbance(edges, settled, changes, t_ref, period):
    """Largest distance of an edge from its settled place in the watched periods after each
    code change, in seconds. settled holds the phase (in periods) of each edge kind for the code
    of each change. A lost or added edge counts as a whole period."""
    worst = 0.0
    where = None
    for name, instants in edges.items():
        for index in range(1, len(changes)):
            start = changes[index]
            phase = settled[name][index]
            first = np.ceil((start - t_ref) / period - phase)
            for k in range(WATCH_PERIODS):
                expected = t_ref + (first + k + phase) * period
                near = instants[(instants > expected - period / 2) & (instants <= expected + period / 2)]
                distance = period if near.size != 1 else abs(near[0] - expected)
                if distance > worst:
                    worst, where = distance, (name, index, k, near.size)
    return worst, where


def check_settled(phases, period, tolerance=SETTLED_AGREEMENT):
    """The settled phase (in periods) of each code must agree between the sweeps that visit it."""
    worst = 0.0
    for first, second in phases:
        worst = max(worst, abs(measure.wrap(first - second)) * period)
    if worst > tolerance:
        raise MeasureError(f"settled phases of the same code differ by {worst * 1e12:.1f} ps")
    return worst


def other_sweep(phases):
    """Phases of an up sweep (codes 0 to 63 and 0) in the order of a down sweep (0, 63 to 1, 0),
    and the other way round."""
    phases = np.asarray(phases)
    if phases.size != CODES + 1:
        raise MeasureError(f"{phases.size} settled phases, expected {CODES + 1}")
    return np.concatenate([phases[:1], phases[-2:0:-1], phases[-1:]])


# RUNS

def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def header_vdd(header):
    with open(header) as text:
        for line in text:
            words = line.replace("=", " ").split()
            if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
                return float(words[2])
    raise MeasureError("no .param vdd in the header")


def run_sweep(args):
    folder, header, netlist, codes, period, hold_periods, half_speed, vdd = args
    changes, stop = sweep(codes, period, hold_periods)
    time, waves = simulate(folder, header, netlist, codes, changes, stop, period, half_speed, vdd)
    edges = output_edges(time, waves, vdd)
    t_ref = reference_start(time, waves["v(i)"], period, vdd)
    changes = pin_changes(time, waves, changes, vdd)
    settled = settled_phases(edges, changes, stop, period, hold_periods)
    span = time >= changes[1] if len(changes) > 1 else time >= 0
    power = -vdd * float(np.trapezoid(waves["i(vpi)"][span], time[span]) / np.ptp(time[span]))
    return changes, edges, settled, t_ref, power, transition_times(time, waves["v(i)"], vdd)


def main():
    try:
        header = os.path.abspath(env("SIGNOFF_HEADER"))
        netlist = os.path.abspath(env("SIGNOFF_NETLIST"))
        folder = pathlib.Path(os.path.abspath(env("SIGNOFF_DIR")))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd = header_vdd(header)

        up = list(range(CODES)) + [0]
        down = [0] + list(range(CODES - 1, 0, -1)) + [0]
        middle = CODES // 2
        full_runs = [
            (folder / "full_up", header, netlist, up, FULL_PERIOD, FULL_HOLD_PERIODS, False, vdd),
            (folder / "full_down", header, netlist, down, FULL_PERIOD, FULL_HOLD_PERIODS, False, vdd),
        ]
        half_runs = [
            (folder / "half_low", header, netlist, up[:middle + 1], HALF_PERIOD, HALF_HOLD_PERIODS, True, vdd),
            (folder / "half_high", header, netlist, up[middle:], HALF_PERIOD, HALF_HOLD_PERIODS, True, vdd),
        ]
        with concurrent.futures.ThreadPoolExecutor(len(full_runs) + len(half_runs)) as pool:
            full = pool.map(run_sweep, full_runs)
            half = pool.map(run_sweep, half_runs)
            full, half = list(full), list(half)

        # full speed: steps from both sweeps, disturbance over every change of both
        phases = [{name: (settled[name] - t_ref) / FULL_PERIOD for name in EDGE_NAMES}
                  for _, _, settled, t_ref, _, _ in full]
        steps_full = []
        for run, direction in zip(phases, (1, -1)):
            for name in SAMPLING_EDGES:
                steps_full.append(code_steps(run[name], FULL_PERIOD, direction))
        agreement = max(check_settled(zip(phases[0][name], other_sweep(phases[1][name])), FULL_PERIOD)
                        for name in EDGE_NAMES)
        worst_disturbance, worst_where = 0.0, None
        for (changes, edges, _, t_ref, _, _), run, other in zip(full, ("up", "down"), phases[::-1]):
            reference = {name: other_sweep(other[name]) for name in EDGE_NAMES}
            distance, where = disturbance(edges, reference, changes, t_ref, FULL_PERIOD)
            if distance > worst_disturbance:
                worst_disturbance, worst_where = distance, (run,) + where

        # half speed: the two runs share code 32
        steps_half = []
        for name in SAMPLING_EDGES:
            low = (half[0][2][name] - half[0][3]) / HALF_PERIOD
            high = (half[1][2][name] - half[1][3]) / HALF_PERIOD
            phases = np.concatenate([low, high[1:]])
            steps_half.append(code_steps(phases, HALF_PERIOD, 1))
    except (MeasureError, ValueError) as problem:
        print(f"pi bench: {problem}", file=sys.stderr)
        return 1

    steps_full = np.concatenate(steps_full)
    steps_half = np.concatenate(steps_half)
    if worst_where is not None:
        run, name, index, k, count = worst_where
        print(f"# largest disturbance: {run} sweep, {name}, change {index}, period {k + 1} after it, "
              f"{count} edge(s) in its window")
    divider = DIVIDER_EDGES_PS.get(corner)
    if divider:
        print(f"# i input rise and fall {divider[0]} and {divider[1]} ps from the divider at {corner}")
    print(f"# i input rise and fall {full[0][5][0] * 1e12:.0f} and {full[0][5][1] * 1e12:.0f} ps in this bench")
    print(f"# settled phases of the same code in the up and down sweeps differ by up to {agreement * 1e12:.2f} ps")
    print(f"# interpolator supply power {full[0][4] * 1e6:.0f} uW at 500 MHz, {half[0][4] * 1e6:.0f} uW at 250 MHz")
    print(f"min_step_full_ps = {steps_full.min() * 1e12:.2f}")
    print(f"max_step_full_ps = {steps_full.max() * 1e12:.2f}")
    print(f"min_step_half_ps = {steps_half.min() * 1e12:.2f}")
    print(f"max_step_half_ps = {steps_half.max() * 1e12:.2f}")
    print(f"step_disturbance_ps = {worst_disturbance * 1e12:.2f}")
    kit.print_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
