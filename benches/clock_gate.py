#!/usr/bin/env python3
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from kit import kit_cells, signoff_env  # noqa: E402

UI = 1e-9
EDGE = 50e-12
# A gate whose enable latch takes idle straight from its pin leaves runts over only 15 to 35 ps of
# idle phase at each corner, so the copies step the phase by 10 ps. A run of 20 copies held 2 GB,
# nearly all of it the model cards that the kit copies for each transistor, so the copies run ten
# at a time to stay inside a run slot.
COPIES = 100
OFFSET_STEP = 10e-12  # idle moves this much later in each copy, so the copies cover one period
RUN_COPIES = 10
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__buf_2")
PREDRIVER_LOAD = "5f"  # each of up, upb, dn and dnb, beside the predriver's own wire estimate
LOW, HIGH = 0.1, 0.9  # runt thresholds, fractions of VDD

# SEQUENCE
# Pulse n of the 1 GHz source rises at FIRST_CLOCK + n UI, and the source stops low after
# LAST_PULSE. Copy k sees idle rise at pulse ENTRY_PULSE and fall at pulse EXIT_PULSE, each
# moved k OFFSET_STEP later.
FIRST_CLOCK = 1e-9
ENTRY_PULSE = 6
EXIT_PULSE = ENTRY_PULSE + 8
LAST_PULSE = EXIT_PULSE + 10
TAIL = 2e-9
STOP_WITHIN = 4  # periods from idle rising at the gate to a stopped clk_out
RESTART_WITHIN = 4  # periods from idle falling at the gate to the first full pulse
SPACING_TOLERANCE = 0.25  # of a period, between full pulses after the restart

OPTIONS = "klu"
MAX_STEP = 20e-12


class MeasureError(Exception):
    pass


def env(name):
    return signoff_env(name, "clock_gate")


def pulse_rise(n):
    return FIRST_CLOCK + n * UI


def schedule():
    """Instants of the sequence in seconds, the idle edges as lists over the copies."""
    offsets = [copy * OFFSET_STEP for copy in range(COPIES)]
    last = pulse_rise(LAST_PULSE)
    times = {
        "idle_on": [pulse_rise(ENTRY_PULSE) + offset for offset in offsets],
        "idle_off": [pulse_rise(EXIT_PULSE) + offset for offset in offsets],
        "last_edge": last + EDGE / 2,
        "source_stop": last + UI / 2 + EDGE / 2,
    }
    times["end"] = pulse_rise(LAST_PULSE + 1) + TAIL
    return times


# DECK

SUPPLIES = ("vdd_tx_gate", "vdd_tx_div", "vdd_clk_pre")


def idle_source(copy, on, off, vdd):
    points = [(0.0, 0.0), (on, 0.0), (on + EDGE, vdd), (off, vdd), (off + EDGE, 0.0)]
    return (f"Vidle_{copy} idle_src_{copy} 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")\n"
            f"Xidlebuf_{copy} idle_src_{copy} vss vss vdd_bench vdd_bench idle_{copy} sky130_fd_sc_hd__buf_2\n")


def start_state(copy):
    """The .ic lines that set one copy's start-up state."""
    lines = lane.TX_START.replace("xdiv.", f"xdiv_{copy}.").replace("xgate.", f"xgate_{copy}.")
    if "xdiv." in lines or "xgate." in lines or f"xgate_{copy}." not in lines or f"xdiv_{copy}." not in lines:
        raise ValueError("the lane's start state does not name both the gate and the divider")
    return lines


def one_copy(copy, times, vdd):
    return (
        f"\n* COPY {copy}\n"
        f"Xclkbuf_{copy} clk_src vss vss vdd_bench vdd_bench clk_in_{copy} sky130_fd_sc_hd__clkbuf_16\n"
        + idle_source(copy, times["idle_on"][copy], times["idle_off"][copy], vdd)
        + f"Xgate_{copy} clk_in_{copy} idle_{copy} clk_out_{copy} vdd_tx_gate vss tx_clock_gate\n"
        f"Xdiv_{copy} clk_out_{copy} " + " ".join(f"p{k}_{copy}" for k in range(4)) + " vdd_tx_div vss tx_clock_divider\n"
        + "".join(f"Cp{k}_{copy} p{k}_{copy} vss 10f $ est. retimer, serializer and RTL clock pins\n" for k in range(4))
        + f"Xpre_{copy} clk_out_{copy} up_{copy} upb_{copy} dn_{copy} dnb_{copy} vdd_clk_pre vss tx_predriver\n"
        + "".join(f"C{name}_{copy} {name}_{copy} vss {PREDRIVER_LOAD}\n" for name in ("up", "upb", "dn", "dnb"))
        + start_state(copy)
    )


def groups():
    """The copies of each run."""
    return [range(first, min(first + RUN_COPIES, COPIES)) for first in range(0, COPIES, RUN_COPIES)]


def deck(corner_dir, vdd, times, copies=range(COPIES)):
    width = UI / 2 - EDGE
    return (
        "* forwarded-clock gate with idle edges at every phase of the clock\n"
        f".include {env('SIGNOFF_HEADER')}\n"
        f".include {env('SIGNOFF_NETLIST')}\n"
        f".include {corner_dir / 'kit_cells.spice'}\n"
        "Vvss vss 0 0\n"
        "Vbench vdd_bench 0 {vdd}\n"
        + "".join(f"V{net} {net} 0 {{vdd}}\n" for net in SUPPLIES)
        + "\n* 1 GHZ SOURCE\n"
        "* The last PULSE value counts the pulses, so the source stops low after the last one.\n"
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {UI:.4e} {LAST_PULSE + 1})\n"
        + "".join(one_copy(copy, times, vdd) for copy in copies)
    )


def vectors(copies=range(COPIES)):
    return [f"v({name}_{copy})" for copy in copies for name in ("clk_out", "p0", "p1", "idle")]


ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small", re.M)


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(folder, text, stop, copies=range(COPIES)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    data = folder / "clock_gate.dat"
    if data.exists():
        data.unlink()
    names = vectors(copies)
    text += (
        ".save " + " ".join(names) + "\n"
        f".options {OPTIONS}\n"
        f".tran 5p {stop:.6e} 0 {MAX_STEP:.1e}\n"
        ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        f"wrdata {data.name} " + " ".join(names) + "\n.endc\n.end\n"
    )
    (folder / "clock_gate.sp").write_text(text)
    with open(folder / "clock_gate.log", "w") as log:
        result = kit.run(["ngspice", "-b", "clock_gate.sp"], cwd=folder, log=log)
    errors = log_errors((folder / "clock_gate.log").read_text())
    if result.returncode != 0 or errors or not data.exists():
        raise MeasureError(f"ngspice failed on {folder / 'clock_gate.sp'}, see clock_gate.log"
                           + (f": {errors[0]}" if errors else ""))
    try:
        time, waves = measure.read_wrdata(data, names)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    check_record(time, stop)
    return time, waves


# MEASUREMENT

def check_record(time, stop):
    if len(time) < 2 or time[-1] < stop - 1e-12:
        raise MeasureError(f"the run stopped at {time[-1] * 1e9 if len(time) else 0:.3f} ns, short of {stop * 1e9:.3f} ns")


def wave(time, value, name):
    """time and value as checked arrays."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError(f"{name}: time and value must be equal 1-D arrays of 2 or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError(f"{name}: non-finite value")
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, value


def spans(time, value, level, name):
    """(start, stop, peak) of each stretch that value spends above level.

    The record must start and end below level, so that every stretch is whole."""
    if value[0] >= level or value[-1] >= level:
        raise MeasureError(f"{name} does not start and end below {level:.3f} V")
    starts = measure.crossings(time, value, level, +1)
    stops = measure.crossings(time, value, level, -1)
    if len(starts) != len(stops) or np.any(stops <= starts):
        raise MeasureError(f"{name}: crossings of {level:.3f} V out of turn")
    first = np.searchsorted(time, starts, side="right")
    last = np.searchsorted(time, stops, side="left")
    peaks = [float(value[a:b].max()) for a, b in zip(first, last)]
    return list(zip(starts.tolist(), stops.tolist(), peaks))


def clock_pulses(time, value, vdd, name="clk_out"):
    """The pulses of a gated clock: (rise, width, full) at VDD/2, full when the pulse reaches
    90 % of VDD, and the runts, (start, peak) of each excursion above 10 % of VDD that misses 90 %."""
    time, value = wave(time, value, name)
    pulses = [(start, stop - start, peak >= HIGH * vdd) for start, stop, peak in spans(time, value, vdd / 2, name)]
    runts = [(start, peak) for start, _, peak in spans(time, value, LOW * vdd, name) if peak < HIGH * vdd]
    return pulses, runts


def divider_edges(time, phases, vdd):
    """Crossings of VDD/2 in either direction, summed over the divider phases."""
    count = 0
    for name, value in phases.items():
        time, value = wave(time, value, name)
        count += len(measure.crossings(time, value, vdd / 2))
    return count


def idle_edges(time, value, vdd, name="idle"):
    """The single rise and fall of idle at the gate, at VDD/2."""
    time, value = wave(time, value, name)
    rises = measure.crossings(time, value, vdd / 2, +1)
    falls = measure.crossings(time, value, vdd / 2, -1)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{name} has {len(rises)} rises and {len(falls)} falls, expected one of each in that order")
    return float(rises[0]), float(falls[0])


def peak_between(time, value, start, stop):
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    return float(max(ends.max(), inside.max() if len(inside) else ends.max()))


def copy_figures(time, clock, phases, idle, vdd, last_edge):
    """Figures of one copy. clock is clk_out, phases maps p0 and p1 to their waveforms, idle is the
    gate's idle pin, and last_edge is the middle of the source's last rising edge."""
    pulses, runts = clock_pulses(time, clock, vdd)
    time, clock = wave(time, clock, "clk_out")
    on, off = idle_edges(time, idle, vdd)
    if off - on <= STOP_WITHIN * UI:
        raise MeasureError(f"idle is high for {(off - on) / UI:.2f} periods, no longer than the {STOP_WITHIN} allowed to stop")
    edges = divider_edges(time, phases, vdd)
    full = [(rise, width) for rise, width, whole in pulses if whole]

    # STOP
    stopped = peak_between(time, clock, on + STOP_WITHIN * UI, off) <= LOW * vdd
    before_off = [stop for start, stop, _ in spans(time, clock, LOW * vdd, "clk_out") if start < off]
    stop_latency = (before_off[-1] - on) / UI if before_off else None

    # RESTART
    after = np.array([rise for rise, _ in full if rise > off])
    restart_latency = (after[0] - off) / UI if len(after) else None
    restarted = (
        restart_latency is not None
        and restart_latency <= RESTART_WITHIN
        and after[-1] > last_edge
        and bool(np.all(np.abs(np.diff(after) - UI) <= SPACING_TOLERANCE * UI))
        and not any(start > after[0] for start, _ in runts)
    )

    return {
        "pulses": len(pulses),
        "edges": edges,
        "runts": len(runts),
        "runt_at": [start for start, _ in runts],
        "narrowest": min((width for _, width in full), default=None),
        "stopped": bool(stopped),
        "restarted": bool(restarted),
        "stop_latency": stop_latency,
        "restart_latency": restart_latency,
    }


def totals(copies):
    """The bench's figures over the copies' own."""
    if not copies:
        raise MeasureError("no copies")
    widths = [copy["narrowest"] for copy in copies if copy["narrowest"] is not None]
    if not widths:
        raise MeasureError("no clk_out pulse reaches 90 % of VDD in any copy")
    return {
        "runt_pulses": sum(copy["runts"] for copy in copies),
        "narrowest_pulse": min(widths),
        "lost_edges": sum(max(copy["pulses"] - copy["edges"], 0) for copy in copies),
        "added_edges": sum(max(copy["edges"] - copy["pulses"], 0) for copy in copies),
        "unstopped_copies": sum(not copy["stopped"] for copy in copies),
        "unrestarted_copies": sum(not copy["restarted"] for copy in copies),
    }


def figures(time, waves, vdd, times, copies=range(COPIES)):
    """Each copy's figures and the totals over them."""
    check_record(time, times["end"])
    missing = [name for name in vectors(copies) if name not in waves]
    if missing:
        raise MeasureError(f"no vector {', '.join(missing)}")
    found = []
    for copy in copies:
        clock, p0, p1, idle = (waves[f"v({name}_{copy})"] for name in ("clk_out", "p0", "p1", "idle"))
        try:
            found.append(copy_figures(time, clock, {"p0": p0, "p1": p1}, idle, vdd, times["last_edge"]))
        except MeasureError as error:
            raise MeasureError(f"copy {copy}: {error}") from None
    return found, totals(found)


# REPORT

def periods(value):
    return "none" if value is None else f"{value:.2f}"


def report(copies, found):
    for copy, figures_of in enumerate(copies):
        narrowest = figures_of["narrowest"]
        runts = " ".join(f"{at * 1e9:.3f}" for at in figures_of["runt_at"])
        print(f"# copy {copy} at +{copy * OFFSET_STEP * 1e12:.0f} ps: "
              f"{figures_of['pulses']} pulses, {figures_of['edges']} divider edges, "
              f"{figures_of['runts']} runts{' at ' + runts + ' ns' if runts else ''}, "
              f"narrowest {'none' if narrowest is None else f'{narrowest * 1e9:.3f} ns'}, "
              f"stop {periods(figures_of['stop_latency'])} and restart {periods(figures_of['restart_latency'])} periods")
    print(f"copies = {len(copies)}")
    print(f"offset_step_ps = {OFFSET_STEP * 1e12:.0f}")
    print(f"runt_pulses = {found['runt_pulses']}")
    print(f"narrowest_pulse_ns = {found['narrowest_pulse'] * 1e9:.3f}")
    print(f"lost_edges = {found['lost_edges']}")
    print(f"added_edges = {found['added_edges']}")
    print(f"unstopped_copies = {found['unstopped_copies']}")
    print(f"unrestarted_copies = {found['unrestarted_copies']}")


def main():
    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    (corner_dir / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    times = schedule()
    copies = []
    try:
        for number, group in enumerate(groups()):
            time, waves = run(corner_dir / f"clock_gate_{number}", deck(corner_dir, vdd, times, group),
                              times["end"], group)
            copies += figures(time, waves, vdd, times, group)[0]
        found = totals(copies)
    except MeasureError as error:
        kit.print_usage()
        sys.exit(f"clock_gate: {error}")
    report(copies, found)
    kit.print_usage()


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    main()
