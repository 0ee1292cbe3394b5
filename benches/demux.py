#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import kit_cells  # noqa: E402
from measure import align, crossings, read_wrdata  # noqa: E402

UI = 1e-9
CLOCK_EDGE = 50e-12
AMPLITUDES_MV = (5, 20, 100, 300)
WARMUP_BITS = 8
PATTERN = "1010101000101110011010000111011110010001100010111101011000110100"
MEASURE_FROM = 10e-9
# Flop edges up to this long after an amplitude step still carry bits of the previous one.
PIPELINE_DELAY = 1e-9
POWER_AMPLITUDE_MV = 100
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1")

# Flop name, D net, clock net (the flop's clk_p) inside one demux instance
DEMUX_FLOPS = (
    ("capture_even", "d_even", "clkb"),
    ("capture_odd", "d_odd", "clk"),
    ("delay_even", "even_capture", "clk"),
    ("first_even", "even_hold", "lane_p"),
    ("first_odd", "odd_capture", "lane_p"),
    ("out_q0", "first_even", "lane_n"),
    ("out_q1", "first_odd", "lane_n"),
    ("out_q2", "even_hold", "lane_n"),
    ("out_q3", "odd_capture", "lane_n"),
)
SUPPLIES = ("slicers", "reference", "demux_data", "demux_edge")

# Bench nets on the ports of each demux instance
PORT_NETS = {
    "xdemux_data": {"d_even": "slicer_a", "d_odd": "slicer_b", "clk": "clk_d", "clkb": "clkb_d"},
    "xdemux_edge": {"d_even": "slicer_c", "d_odd": "slicer_d", "clk": "clk_e", "clkb": "clkb_e"},
}


def flop_probe(instance, net):
    outer = PORT_NETS[instance].get(net)
    return f"v({outer})" if outer else f"v({instance}.{net})"


class MeasureError(Exception):
    pass


# WAVEFORM MEASUREMENT

def check_waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasureError(f"{name}: waveform missing or of the wrong shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time is not increasing")
    return time, values


def flop_margins(time, data, clock, level, start=0.0, end=np.inf):
    """Smallest setup and hold of data around the rising clock edges in [start, end), in seconds."""
    time, data = check_waveform(time, data, "data")
    _, clock = check_waveform(time, clock, "clock")
    edges = crossings(time, clock, level, +1)
    edges = edges[(edges >= start) & (edges < end)]
    if edges.size == 0:
        raise MeasureError("no clock edge in the measured span")
    changes = crossings(time, data, level)
    if changes.size == 0:
        raise MeasureError("data never crosses the threshold")

    setups, holds = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size:
            setups.append(edge - before[-1])
        if after.size:
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise MeasureError("no data change on one side of the clock edges")
    return min(setups), min(holds)


def sample_after_edges(time, clock, signal, level, delay, start=0.0):
    """Logic value of signal a fixed delay after each rising clock edge."""
    edges = crossings(time, clock, level, +1)
    edges = edges[(edges >= start) & (edges + delay <= time[-1])]
    return [bool(np.interp(edge + delay, time, signal) > level) for edge in edges]


def align_bits(received, sent):
    """Errors of received against sent at the best alignment that lies wholly inside sent,
    and that alignment as the index in sent of the first received bit."""
    received = np.array(received, dtype=int)
    sent = np.array(sent, dtype=int)
    if received.size < 16:
        raise MeasureError("too few received bits to align")
    if received.size > sent.size:
        raise MeasureError("received stream longer than the pattern")
    lag, errors, compared = align(sent, received, sent.size - received.size)
    if compared != received.size:
        raise MeasureError(f"best alignment compares {compared} of {received.size} bits")
    return errors, -lag


def segment_errors(received, sent, shift, starts):
    """Errors of received against sent at a known alignment, split into the segments of sent
    that begin at the given bit indices (bits before the first segment go to the first)."""
    received = np.array(received, dtype=int)
    sent = np.array(sent, dtype=int)
    if shift < 0 or shift + received.size > sent.size:
        raise MeasureError("alignment outside the pattern")
    wrong = np.nonzero(received != sent[shift:shift + received.size])[0] + shift
    segment = np.searchsorted(np.asarray(starts), wrong, side="right") - 1
    return [int(np.sum(np.maximum(segment, 0) == k)) for k in range(len(starts))]


def resolve_times(time, clock, output, vdd, start=0.0, end=np.inf):
    """Delays from each rising clock edge in [start, end) to the slicer output reaching 10 % or
    90 % of vdd."""
    edges = crossings(time, clock, vdd / 2, +1)
    arrivals = np.concatenate([crossings(time, output, 0.9 * vdd, +1),
                               crossings(time, output, 0.1 * vdd, -1)])
    delays = []
    for arrival in arrivals:
        earlier = edges[edges < arrival]
        if earlier.size and start <= earlier[-1] < end:
            delays.append(arrival - earlier[-1])
    return delays


def amplitude_windows(stop):
    """Time span of each amplitude's flop edges. The first starts at MEASURE_FROM and the last
    ends at stop, so together they hold every edge that is measured."""
    bounds = [MEASURE_FROM]
    for k in range(1, len(AMPLITUDES_MV)):
        bounds.append((WARMUP_BITS + k * len(PATTERN)) * UI + PIPELINE_DELAY)
    bounds.append(stop)
    return list(zip(bounds[:-1], bounds[1:]))


# DECK

def square_clock(first_rise, high_at_zero):
    """PULSE text for a 500 MHz clock with rising edges at first_rise + k * 2 UI (mid edge)."""
    period = 2 * UI
    first_edge = first_rise - UI if high_at_zero else first_rise
    while first_edge - period >= CLOCK_EDGE / 2:
        first_edge -= period
    start, end = ("{vdd}", "0") if high_at_zero else ("0", "{vdd}")
    delay = first_edge - CLOCK_EDGE / 2
    width = UI - CLOCK_EDGE
    return (f"PULSE({start} {end} {delay * 1e9:.4f}n {CLOCK_EDGE * 1e12:.0f}p "
            f"{CLOCK_EDGE * 1e12:.0f}p {width * 1e9:.4f}n {period * 1e9:.4f}n)")


def data_pwl(bits, amplitudes, first_change):
    """Differential data around ref, one bit a UI at its own amplitude, changing at
    first_change + k UI."""
    corners = []
    value = amplitudes[0] if bits[0] == "1" else -amplitudes[0]
    corners.append((0.0, value))
    for k in range(1, len(bits)):
        new = amplitudes[k] if bits[k] == "1" else -amplitudes[k]
        if new != value:
            centre = first_change + (k - 1) * UI
            corners.append((centre - CLOCK_EDGE / 2, value))
            corners.append((centre + CLOCK_EDGE / 2, new))
            value = new
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in corners)


def build_deck(header, netlist, amplitudes, bits, stop):
    wave = "wrdata waves.txt"
    probes = ["v(clk_d)", "v(clk_e)", "v(clkb_d)", "v(clkb_e)", "v(lane_clk)", "v(ref)"]
    for instance in ("xdemux_data", "xdemux_edge"):
        for _, data_net, clock_net in DEMUX_FLOPS:
            for net in (data_net, clock_net):
                probe = flop_probe(instance, net)
                if probe not in probes:
                    probes.append(probe)
    for instance in ("rtl_data", "rtl_edge"):
        for k in range(4):
            probes.append(f"v({instance}{k})")
    supplies = " ".join(f"i(vdd_{name})" for name in SUPPLIES)

    # Slicer A fires on clk_d at 2k UI, so bit k is centred near k UI plus the buffer delay.
    deck = f"""demux margin bench, {' '.join(str(a) for a in AMPLITUDES_MV)} mV
.include {header}
.include kit_cells.spice
.include {netlist}

* SUPPLIES
vdd_bench vdd 0 {{vdd}}
vdd_slicers vdd_slicers 0 {{vdd}}
vdd_reference vdd_reference 0 {{vdd}}
vdd_demux_data vdd_demux_data 0 {{vdd}}
vdd_demux_edge vdd_demux_edge 0 {{vdd}}

* CLOCKS
vclk_d clk_d_source 0 {square_clock(2 * UI, True)}
vclkb_d clkb_d_source 0 {square_clock(1 * UI, False)}
vclk_e clk_e_source 0 {square_clock(0.5 * UI, False)}
vclkb_e clkb_e_source 0 {square_clock(1.5 * UI, True)}
xbuffer_clk_d clk_d_source 0 0 vdd vdd clk_d sky130_fd_sc_hd__clkbuf_4
xbuffer_clkb_d clkb_d_source 0 0 vdd vdd clkb_d sky130_fd_sc_hd__clkbuf_4
xbuffer_clk_e clk_e_source 0 0 vdd vdd clk_e sky130_fd_sc_hd__clkbuf_4
xbuffer_clkb_e clkb_e_source 0 0 vdd vdd clkb_e sky130_fd_sc_hd__clkbuf_4

* REFERENCE AND SLICER INPUTS
xreference ref vdd_reference 0 reference_divider
ereference_copy ref_copy 0 ref 0 1
vdata data_source ref_copy PWL({data_pwl(bits, amplitudes, 0.5 * UI + 0.1e-9)})
vedge edge_source ref_copy PWL({data_pwl(bits, amplitudes, 1.0 * UI + 0.1e-9)})
rdata data_source in_data 200
redge edge_source in_edge 200
cpad_data in_data 0 150f
cpad_edge in_edge 0 150f

* SLICERS
xslicer_a in_data ref clk_d slicer_a slicer_a_b vdd_slicers 0 slicer
xslicer_b in_data ref clkb_d slicer_b slicer_b_b vdd_slicers 0 slicer
xslicer_c in_edge ref clk_e slicer_c slicer_c_b vdd_slicers 0 slicer
xslicer_d in_edge ref clkb_e slicer_d slicer_d_b vdd_slicers 0 slicer

* DEMUX
xdemux_data slicer_a slicer_b clk_d clkb_d lane_clk data0 data1 data2 data3 vdd_demux_data vdd_demux_data 0 rx_demux
xdemux_edge slicer_c slicer_d clk_e clkb_e lane_clk edge0 edge1 edge2 edge3 0 vdd_demux_edge 0 rx_demux
.ic v(xdemux_data.lane_div)=0

* LOGIC STAGE
"""
    for instance, prefix in (("rtl_data", "data"), ("rtl_edge", "edge")):
        for k in range(4):
            deck += f"x{instance}{k} lane_clk {prefix}{k} 0 0 vdd vdd {instance}{k} sky130_fd_sc_hd__dfxtp_1\n"
    # Without minbreak, trap stopped on "timestep too small" where two clock corners
    # coincide to within rounding.
    deck += f"""
.options klu minbreak=1e-13
.save {' '.join(probes)} {supplies}
.tran 5p {stop * 1e9:.1f}n 0 20p
.control
set wr_vecnames
set wr_singlescale
run
{wave} {' '.join(probes)}
wrdata supplies.txt {supplies}
.endc
.end
"""
    return deck, probes


def read_waves(path, names, stop):
    time, columns = read_wrdata(path, names)
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"{path}: simulation stopped at {time[-1] * 1e9:.3f} ns")
    return time, columns


# RUN

def simulate(folder, header, netlist, bits, amplitudes, stop):
    deck, probes = build_deck(header, netlist, amplitudes, bits, stop)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(folder, "demux.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "demux.log"), "w") as log:
        result = kit.run(["ngspice", "-b", "demux.sp"], cwd=folder, log=log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed, see {folder}/demux.log")
    time, waves = read_waves(os.path.join(folder, "waves.txt"), probes, stop)
    supply_time, currents = read_waves(os.path.join(folder, "supplies.txt"),
                                       [f"i(vdd_{name})" for name in SUPPLIES], stop)
    return time, waves, supply_time, currents


def measure(time, waves, supply_time, currents, bits, stop, vdd):
    level = vdd / 2
    windows = amplitude_windows(stop)

    margins = []
    for amplitude_mv, (start, end) in zip(AMPLITUDES_MV, windows):
        for instance in ("xdemux_data", "xdemux_edge"):
            for flop, data_net, clock_net in DEMUX_FLOPS:
                setup, hold = flop_margins(time, waves[flop_probe(instance, data_net)],
                                           waves[flop_probe(instance, clock_net)], level,
                                           start, end)
                margins.append((amplitude_mv, instance, flop, setup, hold))

    # bits before the first amplitude are the 1010 warm-up, counted with it
    sent = [b == "1" for b in bits]
    starts = [WARMUP_BITS + k * len(PATTERN) for k in range(len(AMPLITUDES_MV))]
    errors = [0] * len(AMPLITUDES_MV)
    for instance in ("rtl_data", "rtl_edge"):
        words = [sample_after_edges(time, waves["v(lane_clk)"], waves[f"v({instance}{k})"],
                                    level, 1.0e-9, MEASURE_FROM) for k in range(4)]
        received = [word[k] for word in zip(*words) for k in range(4)]
        total, shift = align_bits(received, sent)
        found = segment_errors(received, sent, shift, starts)
        print(f"# {instance}: {len(received)} bits, {total} errors, "
              f"first bit is pattern bit {shift}")
        for k, amplitude_mv in enumerate(AMPLITUDES_MV):
            checked = min(shift + len(received), starts[k] + len(PATTERN)) - max(shift, starts[k])
            print(f"# {amplitude_mv:3d} mV {instance}: {checked} bits checked, {found[k]} errors")
            errors[k] += found[k]

    resolve = {}
    for amplitude_mv, (start, end) in zip(AMPLITUDES_MV, windows):
        resolve[amplitude_mv] = []
        for net, clock in (("slicer_a", "v(clk_d)"), ("slicer_b", "v(clkb_d)"),
                           ("slicer_c", "v(clk_e)"), ("slicer_d", "v(clkb_e)")):
            resolve[amplitude_mv] += resolve_times(time, waves[clock], waves[f"v({net})"], vdd,
                                                   start, end)

    measured = time >= MEASURE_FROM
    reference_swing = np.ptp(waves["v(ref)"][measured])

    start, end = windows[AMPLITUDES_MV.index(POWER_AMPLITUDE_MV)]
    window = (supply_time >= start) & (supply_time <= end)
    span = supply_time[window][-1] - supply_time[window][0]
    power = {}
    for name in SUPPLIES:
        current = currents[f"i(vdd_{name})"][window]
        power[name] = -vdd * np.trapezoid(current, supply_time[window]) / span
    return margins, errors, resolve, power, reference_swing


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"demux bench: {missing} is not set", file=sys.stderr)
        return 2
    header, netlist, folder = (os.path.abspath(p) for p in (header, netlist, folder))
    vdd = None
    with open(header) as text:
        for line in text:
            words = line.replace("=", " ").split()
            if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
                vdd = float(words[2])
    if vdd is None:
        print("demux bench: no .param vdd in the header", file=sys.stderr)
        return 2

    # One run steps the amplitude every pattern, after a 1010 warm-up at the first amplitude.
    bits = "10" * (WARMUP_BITS // 2) + PATTERN * len(AMPLITUDES_MV)
    amplitudes = [AMPLITUDES_MV[0] * 1e-3] * WARMUP_BITS
    for amplitude_mv in AMPLITUDES_MV:
        amplitudes += [amplitude_mv * 1e-3] * len(PATTERN)
    stop = (len(bits) + 2) * UI

    os.makedirs(folder, exist_ok=True)
    try:
        with open(os.path.join(folder, "kit_cells.spice"), "w") as cells:
            cells.write(kit_cells(KIT_CELLS))
        results = simulate(folder, header, netlist, bits, amplitudes, stop)
        margins, errors, resolve, power, reference_swing = measure(*results, bits, stop, vdd)
    except (MeasureError, ValueError, OSError) as problem:
        print(f"demux bench: {problem}", file=sys.stderr)
        return 1

    for amplitude_mv, instance, flop, setup, hold in margins:
        print(f"# {amplitude_mv:3d} mV {instance:12s} {flop:13s} "
              f"setup {setup * 1e12:6.0f} ps hold {hold * 1e12:6.0f} ps")
    for amplitude_mv in AMPLITUDES_MV:
        if not resolve[amplitude_mv]:
            print(f"demux bench: no slicer decision at {amplitude_mv} mV", file=sys.stderr)
            return 1
        print(f"# {amplitude_mv:3d} mV slowest slicer decision "
              f"{max(resolve[amplitude_mv]) * 1e12:.0f} ps")
    print(f"setup_margin_ps = {min(m[3] for m in margins) * 1e12:.1f}")
    print(f"hold_margin_ps = {min(m[4] for m in margins) * 1e12:.1f}")
    print(f"demux_bit_errors = {sum(errors)}")
    print(f"slicer_resolve_20mv_ps = {max(resolve[20]) * 1e12:.1f}")
    print(f"reference_swing_mv = {reference_swing * 1e3:.2f}")
    for name in SUPPLIES:
        print(f"{name}_power_uw = {power[name] * 1e6:.1f}")
    kit.print_usage()
    return 0


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    sys.exit(main())
