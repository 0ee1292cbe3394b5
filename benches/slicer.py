#!/usr/bin/env python3
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402
from demux import MeasureError, check_waveform  # noqa: E402
from kit import kit_cells  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OFFSET_DECK = ROOT / "benches" / "slicer_offset.sp"

PERIOD = 2e-9
FIRST_EDGE = 1e-9               # source edge of the first slicer clock
SOURCE_EDGE = 50e-12
INPUT_MV = 20
WARMUP_CYCLES = 2
MEASURED_CYCLES = 6
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4",)
PROBES = ["v(clk)", "v(q)", "v(in)", "v(ref)"]


# INPUT PATTERN

def input_signs(cycles):
    """Sign of the slicer input at each clock edge, alternating so that q toggles on every edge."""
    return [1 if k % 2 == 0 else -1 for k in range(cycles)]


def input_pwl(signs, amplitude, mid):
    """Input level for each clock edge, switched at the falling clock edge before it."""
    points = [(0.0, mid + signs[0] * amplitude)]
    for k in range(1, len(signs)):
        change = FIRST_EDGE + (k - 0.5) * PERIOD
        points += [(change - SOURCE_EDGE / 2, mid + signs[k - 1] * amplitude),
                   (change + SOURCE_EDGE / 2, mid + signs[k] * amplitude)]
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.5f}" for t, v in points) + ")"


# RESOLVE TIME

def resolve_times(time, clock, output, signs, vdd, skip):
    """Delay from each rising clock edge at vdd/2 to the output reaching 90 % of vdd (positive
    input) or 10 % (negative input), for the edges after the first skip. The output must get
    there before the next edge."""
    time, clock = check_waveform(time, clock, "clock")
    _, output = check_waveform(time, output, "output")
    edges = measure.crossings(time, clock, vdd / 2, +1)
    if edges.size != len(signs):
        raise MeasureError(f"{edges.size} clock edges, expected {len(signs)}")
    rises = measure.crossings(time, output, 0.9 * vdd, +1)
    falls = measure.crossings(time, output, 0.1 * vdd, -1)
    delays = {+1: [], -1: []}
    for k in range(skip, len(signs)):
        edge = edges[k]
        end = edges[k + 1] if k + 1 < edges.size else time[-1]
        arrivals = rises if signs[k] > 0 else falls
        arrivals = arrivals[(arrivals > edge) & (arrivals < end)]
        if arrivals.size == 0:
            raise MeasureError(f"no full {'rising' if signs[k] > 0 else 'falling'} output "
                               f"after the clock edge at {edge * 1e9:.3f} ns")
        delays[signs[k]].append(arrivals[0] - edge)
    if not delays[+1] or not delays[-1]:
        raise MeasureError("both input polarities must be measured")
    return delays


def worst(delays):
    return max(max(delays[+1]), max(delays[-1]))


def input_at_edges(time, difference, clock, vdd, skip):
    """Slicer input (in - ref) one source edge ahead of each rising clock edge after the first skip."""
    edges = measure.crossings(time, clock, vdd / 2, +1)[skip:]
    return measure.sample(time, difference, edges - SOURCE_EDGE)


# DECKS

def resolve_deck(header, netlist, vdd):
    cycles = WARMUP_CYCLES + MEASURED_CYCLES
    stop = FIRST_EDGE + cycles * PERIOD
    clock = (f"{SOURCE_EDGE * 1e12:.0f}p {SOURCE_EDGE * 1e12:.0f}p "
             f"{(PERIOD / 2 - SOURCE_EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n")
    pwl = input_pwl(input_signs(cycles), INPUT_MV * 1e-3, vdd / 2)
    return f"""slicer resolve bench, {INPUT_MV} mV both polarities
.include {header}
.include kit_cells.spice
.include {netlist}

* SUPPLIES
Vbench vdd_bench 0 {{vdd}}
Vslicer vdd_slicer 0 {{vdd}}
Vreference vdd_reference 0 {{vdd}}
Vdemux vdd_demux 0 {{vdd}}

* CLOCKS
Vclk clk_source 0 PULSE(0 {{vdd}} {FIRST_EDGE * 1e9:.4f}n {clock})
Vclkb clkb_source 0 PULSE({{vdd}} 0 {FIRST_EDGE * 1e9:.4f}n {clock})
Xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
Xclkb_buffer clkb_source 0 0 vdd_bench vdd_bench clkb sky130_fd_sc_hd__clkbuf_4

* INPUT
Vin in_source 0 {pwl}
Rin in_source in 200
Xpad in vdd_bench 0 pad_esd

* SLICER AND ITS LOADS
Xreference ref vdd_reference 0 reference_divider
Xslicer in ref clk q qb vdd_slicer 0 slicer
Xdemux q 0 clk clkb 0 capture0 capture1 capture2 capture3 0 vdd_demux 0 rx_demux

.options klu minbreak=1e-13
.save {' '.join(PROBES)}
.tran 2p {stop * 1e9:.4f}n 0 5p
.control
set wr_vecnames
set wr_singlescale
run
wrdata resolve.txt {' '.join(PROBES)}
.endc
.end
""", stop


def offset_deck(header, netlist):
    """The mismatch bench's own bisection, run on this header and netlist."""
    lines = OFFSET_DECK.read_text().split("\n")
    return (f"{lines[0]}\n.include {header}\n.include kit_cells.spice\n.include {netlist}\n"
            + "\n".join(lines[1:]) + "\n.end\n")


def run_ngspice(folder, name, text):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = kit.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, log=log)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small", output):
        raise MeasureError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return output


def offset_from_log(text):
    found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"the offset search printed {len(found)} offsets, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"offset_mv is not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise MeasureError("offset_mv is not finite")
    return value


# RUNS

def resolve(folder, header, netlist, vdd):
    folder = pathlib.Path(folder)
    data = folder / "resolve.txt"
    if data.exists():
        data.unlink()
    text, stop = resolve_deck(header, netlist, vdd)
    run_ngspice(folder, "resolve", text)
    time, waves = measure.read_wrdata(data, PROBES)
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"the resolve run stopped at {time[-1] * 1e9:.3f} ns")
    signs = input_signs(WARMUP_CYCLES + MEASURED_CYCLES)
    delays = resolve_times(time, waves["v(clk)"], waves["v(q)"], signs, vdd, WARMUP_CYCLES)
    inputs = input_at_edges(time, waves["v(in)"] - waves["v(ref)"], waves["v(clk)"], vdd,
                            WARMUP_CYCLES)
    return delays, inputs


def input_offset(folder, header, netlist):
    return offset_from_log(run_ngspice(pathlib.Path(folder), "offset", offset_deck(header, netlist)))


def characterise(folder, header, netlist, vdd, resolve_time=True):
    """Resolve time for a 20 mV input and systematic offset of the slicer at one corner, or the
    offset alone. The runs go in a slicer folder under folder, apart from the caller's own files."""
    folder = pathlib.Path(folder) / "slicer"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    figures = {}
    if resolve_time:
        delays, _ = resolve(folder, header, netlist, vdd)
        figures["resolve_ps"] = float(worst(delays) * 1e12)
    figures["offset_mv"] = input_offset(folder, header, netlist)
    return figures


def main(arguments):
    # "offset" alone is the mismatch bench, where each sample's header carries its own seed
    if arguments not in ([], ["offset"]):
        print("usage: slicer.py [offset]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = (os.path.abspath(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"slicer bench: {missing} is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)

    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
        if not arguments:
            delays, inputs = resolve(folder, header, netlist, vdd)
        offset_mv = input_offset(folder, header, netlist)
    except (MeasureError, ValueError, OSError) as problem:
        print(f"slicer bench: {problem}", file=sys.stderr)
        return 1

    if arguments:
        print(f"offset_mv = {offset_mv:.3f}")
    else:
        print(f"# input at the clock edges {inputs.min() * 1e3:+.2f} to {inputs.max() * 1e3:+.2f} mV")
        for sign, name in ((+1, "positive"), (-1, "negative")):
            print(f"# {name} input, slowest of {len(delays[sign])} edges "
                  f"{max(delays[sign]) * 1e12:.1f} ps")
        print(f"resolve_ps = {worst(delays) * 1e12:.1f}")
        print(f"systematic_offset_mv = {offset_mv:.2f}")
    kit.print_usage()
    return 0


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    sys.exit(main(sys.argv[1:]))
