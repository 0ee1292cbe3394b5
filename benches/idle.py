#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from kit import kit_cells, signoff_env  # noqa: E402

UI = 1e-9
PI_PERIOD = 2 * UI
WORD_UI = 8
EDGE = 40e-12
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2")

# The PI sits at code 0, where clk follows i alone. The receiver's rising and falling pad
# edges reach i and q separately, so a single-phase code passes a shift of either whole, and a
# mixed code averages the two.
PI_CODE = 0

# SEQUENCE
# Pulse n of the 1 GHz source rises at FIRST_CLOCK + n UI. The gate holds back pulses
# STOP_PULSE to RESTART_PULSE - 1, so the idle lasts exactly IDLE_PULSES periods.
FIRST_CLOCK = lane.FIRST_CLOCK
SETTLE_OPEN = lane.SETTLE_OPEN
HOLD_ON = 70e-9  # the coupling node has settled from the opening of settle
STOP_PULSE = 170
GATE_LATENCY = 3  # idle moving in the low half of period n first holds back pulse n + 3
IDLE_PULSES = 10_000
RESTART_PULSE = STOP_PULSE + IDLE_PULSES
FILL_BEFORE_WORDS = 3
FILL_AFTER_WORDS = 2
HOLD_AFTER = 101e-9  # hold falls this long after the restart pulse
TAIL = 4e-9
IDLE_PHASE = 0.6  # idle moves this far into a source period, in its low half
WIRE_HOLD_DELAY = 8e-9  # after the last pulse passed
# The source pauses in the quiet span, so that the solver can take long steps there. It runs
# SOURCE_MARGIN periods past the stop and from SOURCE_MARGIN periods before the restart, so the
# gate stops and starts with its input running.
SOURCE_MARGIN = 4

# MEASUREMENT WINDOWS
# The word's sampling edges follow its clock pulses at the receiver by the divider and PI
# delay, 1.5 to 3.5 UI over the codes, so the window runs 4 UI past the word's eight edges.
REFERENCE_UI = (20, 4)  # sampling edges from 20 to 4 UI before the stop pulse
WORD_START_UI = FILL_AFTER_WORDS * WORD_UI
WORD_STOP_UI = WORD_START_UI + WORD_UI + 4
COUNT_FROM = 80e-9  # edge count starts once the receiver runs after settle opens
EXIT_DUTY_EDGES = 8

# ngspice has one step limit for the whole run, and 20 ps, as in the lane, would cost 500,000
# steps in the quiet span. The steps are left to the truncation error instead, with trtol at 1.
# In a 60 ns run of this deck at typical, the PI edges then lay within 0.5 ps of a period
# apart, against 8 ps with the lane's trtol of 10 and no step limit.
OPTIONS = "klu minbreak=1e-13 reltol=2e-3 trtol=1 bypass=1"
MAX_STEP = 20e-9


class MeasureError(Exception):
    pass


def env(name):
    return signoff_env(name, "idle")


def pulse_rise(n):
    return FIRST_CLOCK + n * UI


def schedule():
    """Instants of the idle sequence in seconds."""
    stop = pulse_rise(STOP_PULSE)
    restart = pulse_rise(RESTART_PULSE)
    times = {
        "settle_open": SETTLE_OPEN,
        "hold_on": HOLD_ON,
        "fill_before": stop - FILL_BEFORE_WORDS * WORD_UI * UI,
        "idle_on": pulse_rise(STOP_PULSE - GATE_LATENCY) + IDLE_PHASE * UI,
        "stop": stop,
        "wire_hold_on": stop + WIRE_HOLD_DELAY,
        "source_pause": pulse_rise(STOP_PULSE + SOURCE_MARGIN),
        "source_resume": pulse_rise(RESTART_PULSE - SOURCE_MARGIN),
        "idle_off": pulse_rise(RESTART_PULSE - GATE_LATENCY) + IDLE_PHASE * UI,
        "restart": restart,
        "word": restart + WORD_START_UI * UI,
        "hold_off": restart + HOLD_AFTER,
    }
    times["end"] = times["hold_off"] + TAIL
    if times["stop"] - times["hold_on"] < 100e-9 or times["hold_off"] - times["restart"] < 100e-9:
        raise ValueError("hold must rise 100 ns before the stop and fall 100 ns after the restart")
    return times


# STIMULUS

def pwl(points):
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times must increase")
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def clock_points(vdd, times):
    """The 1 GHz source with its pause, each pulse where the unbroken source puts it."""
    last = int(np.ceil((times["end"] - FIRST_CLOCK) / UI))
    pulses = [n for n in range(last) if pulse_rise(n) < times["source_pause"] or pulse_rise(n) >= times["source_resume"]]
    points = [(0.0, 0.0)]
    for n in pulses:
        rise = pulse_rise(n)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + UI / 2, vdd), (rise + UI / 2 + EDGE, 0.0)]
    return points


def control(name, edges, vdd):
    """A control pin driven by a kit buffer; edges is a list of (time, level), the first at time zero."""
    points = [(0.0, vdd * edges[0][1])]
    for at, level in edges[1:]:
        points += [(at, vdd * (1 - level)), (at + 50e-12, vdd * level)]
    return (f"V{name} {name}_src 0 {pwl(points)}\n"
            f"X{name}_buf {name}_src vss vss vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n")


# DECK

SUPPLIES = ("vdd_tx_gate", "vdd_tx_div", "vdd_clk_pre", "vdd_clk_drv", "vdd_pad", "vdd_wire_hold",
            "vdd_rx_clk", "vdd_rx_div", "vdd_pi")


def deck(corner_dir, vdd, times):
    return (
        "* idle of the forwarded clock path\n"
        f".include {env('SIGNOFF_HEADER')}\n"
        f".include {env('SIGNOFF_NETLIST')}\n"
        f".include {lane.ROOT / 'benches/channel_ladder.spice'}\n"
        f".include {corner_dir / 'kit_cells.spice'}\n"
        ".param half={vdd/2}\n"
        "Vvss vss 0 0\n"
        "Vbench vdd_bench 0 {vdd}\n"
        "Vmid mid 0 {half}\n"
        + "".join(f"V{net} {net} 0 {{vdd}}\n" for net in SUPPLIES)

        + "\n* CONTROLS\n"
        "* wire_hold holds the wires from reset until the clock starts and again through the idle.\n"
        + control("wire_hold", [(0.0, 1), (FIRST_CLOCK, 0), (times["wire_hold_on"], 1), (times["idle_off"], 0)], vdd)
        + control("settle", [(0.0, 1), (times["settle_open"], 0)], vdd)
        + control("hold", [(0.0, 0), (times["hold_on"], 1), (times["hold_off"], 0)], vdd)
        + control("idle", [(0.0, 0), (times["idle_on"], 1), (times["idle_off"], 0)], vdd)

        + "\n* 1 GHZ SOURCE AND CLOCK GATE\n"
        "* The source pauses through the quiet span of the idle, so that the solver takes long steps\n"
        "* there. Every pulse it gives sits on the unbroken 1 GHz grid.\n"
        f"Vclk clk_src 0 {pwl(clock_points(vdd, times))}\n"
        "Rclk clk_src clk_in 50 $ source impedance\n"
        "Xclkbuf clk_in vss vss vdd_bench vdd_bench clk_1g sky130_fd_sc_hd__clkbuf_4\n"
        "Xgate clk_1g idle tx_clk vdd_tx_gate vss tx_clock_gate\n"
        "Xdiv tx_clk p0 p1 p2 p3 vdd_tx_div vss tx_clock_divider\n"
        + "".join(f"Cp{k} p{k} vss 10f $ est. retimer, serializer and RTL clock pins\n" for k in range(4))

        + "\n* CLOCK WIRE\n"
        "* As in the lane, the clock wire's two neighbours in the channel model are quiet. Each near\n"
        "* end sits at VDD/2 through 220 fF and 200 ohm in series, with 100 kohm beside them, and each\n"
        "* far end has its pad_esd. In the bus they are data wires, held low in idle, and their\n"
        "* crosstalk onto the clock at exit is not in this bench.\n"
        + lane.clock_wire()

        + "\n* RECEIVE CLOCK PATH\n"
        "Xcrx clk_rx_pad settle hold rx_clk vdd_rx_clk vss rx_clock_receiver\n"
        "Xrdiv rx_clk ii qq iib qqb vdd_rx_div vss rx_clock_divider\n"
        + "".join(f"Cpi_{name} {name} vss 10f $ the edge PI's inputs\n" for name in ("ii", "qq", "iib", "qqb"))
        + f"Xpi ii qq iib qqb {lane.code_pins(PI_CODE, 6, 'vdd_pi')} vss dclk dclkb vdd_pi vss phase_interpolator\n"

        + "\n* PI LOADS\n"
        "* 12 fF puts the PI edges within 1 ps of a slicer and the demux on each output, and costs a\n"
        "* quarter less CPU time (60 ns of this deck at typical).\n"
        "Cload_clk dclk vss 12f\n"
        "Cload_clkb dclkb vss 12f\n"
        + lane.TX_START
        + ".ic v(xrdiv.master)=0 v(xrdiv.master_x)={vdd} v(xrdiv.slave)={vdd} v(xrdiv.slave_x)=0\n"
    )


# The receiver's two coupling nodes and the side of the shared replica's level where each parks:
# the first under it with the wire at its held level, the second over it, because the first
# stage inverts.
RECEIVER_STAGES = (("v(xcrx.bias)", +1), ("v(xcrx.bias2)", -1))
VECTORS = ["v(tx_clk)", "v(clk_rx_pad)", "v(rx_clk)", "v(ii)", "v(dclk)", "v(dclkb)", "v(xcrx.replica)"] + [
    node for node, _ in RECEIVER_STAGES]


def run(folder, text, stop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    data = folder / "idle.dat"
    if data.exists():
        data.unlink()
    text += (
        ".save " + " ".join(VECTORS) + "\n"
        f".options {OPTIONS}\n"
        f".tran 5p {stop:.6e} 0 {MAX_STEP:.1e}\n"
        ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        f"wrdata {data.name} " + " ".join(VECTORS) + "\n.endc\n.end\n"
    )
    (folder / "idle.sp").write_text(text)
    with open(folder / "idle.log", "w") as log:
        result = kit.run(["ngspice", "-b", "idle.sp"], cwd=folder, log=log)
    if result.returncode != 0 or not data.exists():
        raise MeasureError(f"ngspice failed on {folder / 'idle.sp'}, see idle.log")
    time, waves = measure.read_wrdata(data, VECTORS)
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"the run stopped at {time[-1] * 1e9:.3f} ns")
    return time, waves


# MEASUREMENT

def phase_step(edges, reference, window, period):
    """Largest shift of the edges in window against the reference edges carried forward at period.

    edges and reference map a name (one family of edges, such as the rises of one clock) to its
    edge instants. Each family's grid is the circular mean of its reference edges. Returns the
    shift of largest size, later positive, in seconds, with the family and instant it came from.
    """
    if not edges:
        raise MeasureError("no edges")
    start, stop = window
    worst = None
    for name, instants in edges.items():
        instants = np.asarray(instants, dtype=float)
        known = np.asarray(reference.get(name, []), dtype=float)
        if known.size < 2:
            raise MeasureError(f"{known.size} reference edges of {name}")
        spacing = np.diff(known)
        if np.any(np.abs(spacing / period - np.round(spacing / period)) > 0.25) or np.any(spacing < 0.5 * period):
            raise MeasureError(f"the reference edges of {name} are not one period apart")
        grid = measure.phase_of(known, period)
        inside = instants[(instants >= start) & (instants < stop)]
        expected = int(round((stop - start) / period))
        if len(inside) != expected:
            raise MeasureError(f"{len(inside)} edges of {name} from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, expected {expected}")
        for at in inside:
            shift = measure.wrap(at / period - grid) * period
            if worst is None or abs(shift) > abs(worst[0]):
                worst = (float(shift), name, float(at))
    return worst


def edge_counts(pulses, toggles, start, stop, steady, period):
    """Divider toggles against the gate pulses that they must follow.

    pulses are the gate's rising edges and toggles the divider's edges of either direction, one
    for each pulse. Their steady delay, taken modulo a period over the span steady, places the
    two counting windows: the toggles from start to stop, each end moved half a period from the
    nearest toggle, and the pulses over the same span shifted back by that delay. Returns
    (pulses expected, toggles found, lost, added).
    """
    pulses = np.asarray(pulses, dtype=float)
    toggles = np.asarray(toggles, dtype=float)
    low, high = steady
    steady_pulses = pulses[(pulses >= low) & (pulses < high)]
    steady_toggles = toggles[(toggles >= low) & (toggles < high)]
    if len(steady_pulses) < 4 or abs(len(steady_toggles) - len(steady_pulses)) > 1:
        raise MeasureError(f"{len(steady_pulses)} pulses and {len(steady_toggles)} toggles in the steady span")
    delay = ((measure.phase_of(steady_toggles, period) - measure.phase_of(steady_pulses, period)) % 1.0) * period

    def between(at):
        near = toggles[np.argmin(np.abs(toggles - at))] if len(toggles) else at
        return near + period / 2

    first, last = between(start), between(stop)
    found = int(np.count_nonzero((toggles >= first) & (toggles < last)))
    expected = int(np.count_nonzero((pulses >= first - delay) & (pulses < last - delay)))
    return expected, found, max(expected - found, 0), max(found - expected, 0)


def parked_margins(time, stages, at):
    """Each coupling node's distance from its trip point on the side where it parks, at the instant at, in volts.

    stages is a list of (coupling node, trip point, side) with two waveforms and side +1 for a node
    that parks under its trip point and -1 for one that parks over it. A node on the wrong side
    of its trip point reads negative."""
    if not stages:
        raise MeasureError("no receiver stages")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.3f} ns is outside the record")
    margins = []
    for node, trip, side in stages:
        if side not in (+1, -1):
            raise MeasureError(f"side {side} is neither +1 nor -1")
        margins.append(side * float(measure.sample(time, trip, [at])[0] - measure.sample(time, node, [at])[0]))
    return margins


def exit_duties(time, value, level, after, count, period):
    """High fraction in percent of the cycle that starts at each of the first count edges after after.

    Each cycle runs from an edge to the second edge after it, and must last a period within 20%."""
    rises = measure.crossings(time, value, level, +1)
    falls = measure.crossings(time, value, level, -1)
    edges = sorted([(t, +1) for t in rises if t > after] + [(t, -1) for t in falls if t > after])
    if len(edges) < count + 2:
        raise MeasureError(f"{len(edges)} receiver edges after {after * 1e9:.3f} ns, need {count + 2}")
    duties = []
    for k in range(count):
        (first, direction), (middle, _), (last, _) = edges[k], edges[k + 1], edges[k + 2]
        if edges[k + 1][1] == direction or edges[k + 2][1] != direction:
            raise MeasureError(f"receiver edges out of turn after {first * 1e9:.3f} ns")
        length = last - first
        if abs(length - period) > 0.2 * period:
            raise MeasureError(f"a receiver cycle from {first * 1e9:.3f} ns lasts {length * 1e12:.0f} ps")
        high_time = middle - first if direction > 0 else last - middle
        duties.append(100 * high_time / length)
    return duties


def worst_from_half(values):
    """The value furthest from 50."""
    if not len(values):
        raise MeasureError("no values")
    return max(values, key=lambda value: abs(value - 50.0))


# FIGURES

def figures(time, waves, vdd, times, result=None):
    """The bench's figures, filled into result as they are found, so that a failed step leaves the earlier ones."""
    level = vdd / 2
    result = {} if result is None else result

    # EDGE COUNT
    pulses = measure.crossings(time, waves["v(tx_clk)"], level, +1)
    toggles = measure.crossings(time, waves["v(ii)"], level)
    steady = (times["stop"] - REFERENCE_UI[0] * UI, times["stop"] - REFERENCE_UI[1] * UI)
    expected, found, lost, added = edge_counts(pulses, toggles, COUNT_FROM, times["end"] - 4 * UI, steady, UI)
    result.update(gate_pulses=expected, divider_edges=found, lost_edges=lost, added_edges=added)
    result["idle_pulses"] = int(np.count_nonzero((pulses > times["stop"]) & (pulses < times["restart"])))

    # PARKED MARGIN
    stages = [(waves[node], waves["v(xcrx.replica)"], side) for node, side in RECEIVER_STAGES]
    margins = parked_margins(time, stages, times["restart"])
    result["parked_margins_mv"] = [margin * 1e3 for margin in margins]
    result["parked_margin_mv"] = min(margins) * 1e3

    # EXIT DUTY
    duties = exit_duties(time, waves["v(rx_clk)"], level, times["restart"], EXIT_DUTY_EDGES, UI)
    result["exit_duties_pct"] = duties
    result["exit_duty_worst_pct"] = worst_from_half(duties)

    before = exit_duties(time, waves["v(rx_clk)"], level, steady[0], EXIT_DUTY_EDGES, UI)
    result["duty_before_pct"] = float(np.mean(before))

    # PHASE STEP
    rises = {name: measure.crossings(time, waves[f"v({name})"], level, +1) for name in ("dclk", "dclkb")}
    reference = {name: edges[(edges >= steady[0]) & (edges < steady[1])] for name, edges in rises.items()}
    first_edge = measure.crossings(time, waves["v(rx_clk)"], level)
    first_edge = first_edge[first_edge > times["restart"]]
    if not len(first_edge):
        raise MeasureError("the receiver gives no edge after the restart")
    window = (first_edge[0] + WORD_START_UI * UI, first_edge[0] + WORD_STOP_UI * UI)
    shift, name, at = phase_step(rises, reference, window, PI_PERIOD)
    result.update(phase_step_ps=shift * 1e12, phase_step_edge=name, phase_step_at_ns=at * 1e9)
    return result


def main():
    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    (corner_dir / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    times = schedule()
    found = {}
    try:
        time, waves = run(corner_dir / "idle", deck(corner_dir, vdd, times), times["end"])
        figures(time, waves, vdd, times, found)
    except MeasureError as error:
        for name, value in found.items():
            if isinstance(value, (int, float)):
                print(f"# {name} {value}")
        kit.print_usage()
        sys.exit(f"idle: {error}")

    print(f"pi_code = {PI_CODE}")
    print(f"idle_ns = {(times['restart'] - times['stop']) * 1e9:.0f}")
    print(f"gate_pulses = {found['gate_pulses']}")
    print(f"divider_edges = {found['divider_edges']}")
    print(f"idle_pulses = {found['idle_pulses']}")
    print(f"lost_edges = {found['lost_edges']}")
    print(f"added_edges = {found['added_edges']}")
    if len(found["parked_margins_mv"]) > 1:
        for stage, margin in enumerate(found["parked_margins_mv"], start=1):
            print(f"parked_margin_stage{stage}_mv = {margin:.1f}")
    print(f"parked_margin_mv = {found['parked_margin_mv']:.1f}")
    print("# exit duty cycles " + " ".join(f"{duty:.1f}" for duty in found["exit_duties_pct"]))
    print(f"exit_duty_worst_pct = {found['exit_duty_worst_pct']:.2f}")
    print(f"duty_before_pct = {found['duty_before_pct']:.2f}")
    print(f"# largest shift on {found['phase_step_edge']} at {found['phase_step_at_ns']:.3f} ns")
    print(f"phase_step_ps = {found['phase_step_ps']:.1f}")
    kit.print_usage()


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    main()
