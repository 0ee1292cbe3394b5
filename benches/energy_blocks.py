#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from kit import driver_wire_loads, kit_cells, released_control  # noqa: E402
from model import energy  # noqa: E402
from model.energy import transitions_per_bit, word_toggles_per_bit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1")

UI = 1e-9
WORD = 4
FIRST_CLOCK = 1e-9
P0_DELAY = 0.4e-9
CODE_DEFAULT = 11
DATA_CODE = 18  # the typical lane's code in the last sign-off run
EDGE_OFFSET = 16

# TRANSMIT SEGMENTS
# Each segment repeats its pattern for SEGMENT bits, and energy is read over the middle
# SEGMENT - 2 GUARD bits. The patterns are balanced and set the transitions a bit and the
# word-bit changes (bit n against bit n - 4) a bit independently.
PREAMBLE = 8
SEGMENT = 16
GUARD = 4
SEGMENT_PATTERNS = ("10", "1100", "11110000")
TAIL = 4

# Bits from a word's launch on p0 to the block's activity for that word
LATENCY = {"tx_clock_gate": 0, "tx_clock_divider": 0, "tx_retimer": 2, "tx_serializer": 4}
LINE_LATENCY = 5

# RECEIVE WINDOW
# With settle closed the receiver follows the clock wire's start only once its rise slows:
# at slow rx_clk runs from 15 ns and both PIs from 20 ns, so the window opens at 26 ns.
RECEIVE_FROM = 26e-9
RECEIVE_SPAN = 12e-9
SLICER_SWING = 0.15

# (block figure, supply net) of each run
TRANSMIT_SUPPLIES = (
    ("tx_clock_gate", "vdd_gate"),
    ("tx_clock_divider", "vdd_tx_div"),
    ("tx_retimer", "vdd_retimer"),
    ("tx_serializer", "vdd_serializer"),
    ("tx_predriver_main", "vdd_pre_main"),
    ("tx_predriver_post", "vdd_pre_post"),
    ("sc_driver", "vdd_driver"),
    ("pad_esd", "vdd_pad"),
)
RECEIVE_SUPPLIES = (
    ("clock_predriver", "vdd_clk_pre"),
    ("clock_driver", "vdd_clk_drv"),
    ("rx_clock_receiver", "vdd_rx_clk"),
    ("rx_clock_divider", "vdd_rx_div"),
    ("phase_interpolator_data", "vdd_pi_data"),
    ("phase_interpolator_edge", "vdd_pi_edge"),
    ("slicer", "vdd_slicer"),
    ("reference_divider", "vdd_ref"),
    ("rx_demux_data", "vdd_demux_data"),
    ("rx_demux_edge", "vdd_demux_edge"),
)


class EnergyError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise EnergyError(f"{name} is not set")
    return value


# PATTERN ACTIVITY

def segment_bits():
    bits = [1, 0] * (PREAMBLE // 2)
    for pattern in SEGMENT_PATTERNS:
        cycle = [int(c) for c in pattern]
        bits += (cycle * (SEGMENT // len(cycle) + 1))[:SEGMENT]
    return bits + [1, 0] * (TAIL // 2)


def segment_features():
    """Rows of (1, transitions a bit, word-bit changes a bit), one a segment."""
    rows = []
    for pattern in SEGMENT_PATTERNS:
        cycle = [int(c) for c in pattern] * (8 // len(pattern))
        rows.append((1.0, transitions_per_bit(cycle), word_toggles_per_bit(cycle)))
    return np.array(rows)


def block_latency(block):
    return LATENCY.get(block, LINE_LATENCY)


def segment_window(index, latency, t0):
    start = PREAMBLE + index * SEGMENT + GUARD + latency
    return t0 + start * UI, t0 + (start + SEGMENT - 2 * GUARD) * UI


# NETLIST PORTS

def subckt_ports(netlist_text, name):
    """Port names of a subcircuit, continuation lines included."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise EnergyError(f"no subcircuit {name} in the netlist")
    return [port for port in found.group(1).split() if "=" not in port and port.lower() != "params:"]


def instance(label, cell, ports, nets):
    """One instance line, its nets given by port name so that a changed port list fails loudly."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise EnergyError(f"{cell} has ports {unknown} that the energy runs do not connect")
    return f"X{label} " + " ".join(nets[port] for port in ports) + f" {cell}\n"


def numbered(prefix, nets):
    return {f"{prefix}{k}": net for k, net in enumerate(nets)}


def tie(bit, rail):
    return rail if bit else "vss"


def code_bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def bits_to_pwl(bits, start, step, low, high, edge=40e-12):
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * step
            points += [(at, high if bits[index - 1] else low), (at + edge, high if bits[index] else low)]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


# DECK PIECES

def header(title, supplies, folder):
    lines = [
        f"* articl energy, {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'benches/channel_ladder.spice'}",
        f".include {folder / 'kit_cells.spice'}",
        "Vvss vss 0 0",
        "Vbench vdd_bench 0 {vdd}",
        "Vmid mid 0 {vdd/2}",
    ]
    lines += [f"V{net} {net} 0 {{vdd}}" for _, net in supplies]
    return "\n".join(lines) + "\n"


def quiet_neighbours(prefix):
    return "".join(
        f"R{prefix}{side} {prefix}{side}_mid mid 200\nC{prefix}{side} {prefix}{side}_mid {prefix}{side}_near 220f\n"
        f"R{prefix}{side}b {prefix}{side}_near mid 100k\nXesd_{prefix}{side} {prefix}{side}_far vdd_bench vss pad_esd\n"
        for side in ("a", "b")
    )


def clock_wire(ports, predriver_supply, driver_supply, pad_supply, clock_in, far_pad):
    # post switches held static, as a 1-UI post tap is in phase with a 1 GHz clock
    nets = {"up": "cup", "upb": "cupb", "dn": "cdn", "dnb": "cdnb",
            "post_up": "vss", "post_upb": driver_supply, "post_dn": "vss", "post_dnb": driver_supply,
            "pad": "clk_tx_pad", "vdd": driver_supply, "vss": "vss"}
    nets.update(numbered("code", [tie(b, driver_supply) for b in code_bits(CODE_DEFAULT, 5)]))
    return (
        instance("pre_clk", "tx_predriver", ports["tx_predriver"],
                 {"in": clock_in, "up": "cup", "upb": "cupb", "dn": "cdn", "dnb": "cdnb",
                  "vdd": predriver_supply, "vss": "vss"})
        + instance("drv_clk", "sc_driver", ports["sc_driver"], nets)
        + driver_wire_loads("Xdrv_clk", "clk_tx_pad")
        + instance("esd_ctx", "pad_esd", ports["pad_esd"], {"pad": "clk_tx_pad", "vdd": pad_supply, "vss": "vss"})
        + f"Xch_clk cqa_near clk_tx_pad cqb_near cqa_far {far_pad} cqb_far vss channel_ladder\n"
        + quiet_neighbours("cq")
        + instance("esd_crx", "pad_esd", ports["pad_esd"], {"pad": far_pad, "vdd": pad_supply, "vss": "vss"})
    )


# TRANSMIT RUN

def transmit_supplies(ports):
    return TRANSMIT_SUPPLIES + ((("wire_hold", "vdd_wire_hold"),) if "wire_hold" in ports else ())


def transmit_deck(folder, ports, bits, t0, vdd):
    deck = header("transmit side", transmit_supplies(ports), folder)
    deck += (
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK} 40p 40p {UI / 2 - 40e-12:.4e} {UI})\n"
        "Xclkbuf clk_src vss vss vdd_bench vdd_bench clk_1g sky130_fd_sc_hd__clkbuf_4\n"
        "Xidlebuf vss vss vss vdd_bench vdd_bench idle sky130_fd_sc_hd__buf_2\n"
    )
    deck += instance("gate", "tx_clock_gate", ports["tx_clock_gate"],
                     {"clk_in": "clk_1g", "idle": "idle", "clk_out": "tx_clk", "vdd": "vdd_gate", "vss": "vss"})
    deck += instance("div", "tx_clock_divider", ports["tx_clock_divider"],
                     {"clk": "tx_clk", **numbered("p", ["p0", "p1", "p2", "p3"]), "vdd": "vdd_tx_div", "vss": "vss"})

    # kit flops stand in for the RTL 8:4 stage, word n launched on p0's rise at t0 + 4n UI
    words = len(bits) // WORD
    for k in range(WORD):
        values = [bits[WORD * n + k] for n in range(words)]
        deck += (
            f"Vd{k} d{k}_src 0 {bits_to_pwl(values, t0 - 2 * UI, WORD * UI, 0.0, vdd)}\n"
            f"Xdbuf{k} d{k}_src vss vss vdd_bench vdd_bench d{k}_in sky130_fd_sc_hd__buf_2\n"
            f"Xrtl_d{k} p0 d{k}_in vss vss vdd_bench vdd_bench d{k} sky130_fd_sc_hd__dfxtp_1\n"
        )

    phases = numbered("p", ["p0", "p1", "p2", "p3"])
    deck += instance("ret", "tx_retimer", ports["tx_retimer"], {
        **numbered("d", [f"d{k}" for k in range(4)]), **phases,
        **numbered("main", [f"m{k}" for k in range(4)]), **numbered("post", [f"s{k}" for k in range(4)]),
        "vdd": "vdd_retimer", "vss": "vss"})
    for label, inputs, out in (("ser_main", "m", "ser_main"), ("ser_post", "s", "ser_post")):
        deck += instance(label, "tx_serializer", ports["tx_serializer"], {
            **numbered("d", [f"{inputs}{k}" for k in range(4)]), **phases,
            "out": out, "vdd": "vdd_serializer", "vss": "vss"})
    for label, source, prefix, supply in (("pre_main", "ser_main", "", "vdd_pre_main"),
                                          ("pre_post", "ser_post", "p", "vdd_pre_post")):
        deck += instance(label, "tx_predriver", ports["tx_predriver"], {
            "in": source, "up": f"{prefix}up", "upb": f"{prefix}upb", "dn": f"{prefix}dn", "dnb": f"{prefix}dnb",
            "vdd": supply, "vss": "vss"})
    driver = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
              "post_up": "pup", "post_upb": "pupb", "post_dn": "pdn", "post_dnb": "pdnb",
              "pad": "tx_pad", "vdd": "vdd_driver", "vss": "vss"}
    driver.update(numbered("code", [tie(b, "vdd_driver") for b in code_bits(CODE_DEFAULT, 5)]))
    deck += instance("drv", "sc_driver", ports["sc_driver"], driver)
    deck += driver_wire_loads("Xdrv", "tx_pad")
    deck += instance("esd_tx", "pad_esd", ports["pad_esd"], {"pad": "tx_pad", "vdd": "vdd_pad", "vss": "vss"})
    deck += "Xch dqa_near tx_pad dqb_near dqa_far rx_pad dqb_far vss channel_ladder\n"
    deck += quiet_neighbours("dq")
    deck += instance("esd_rx", "pad_esd", ports["pad_esd"], {"pad": "rx_pad", "vdd": "vdd_pad", "vss": "vss"})

    # The clock copy is measured in the receive run. Here its predriver only loads the gate.
    deck += instance("pre_clk", "tx_predriver", ports["tx_predriver"],
                     {"in": "tx_clk", "up": "cup", "upb": "cupb", "dn": "cdn", "dnb": "cdnb",
                      "vdd": "vdd_bench", "vss": "vss"})

    # The slicers' input gates stand as a capacitor, as in the lane's launch run.
    deck += "Cslicer_inputs rx_pad vss 20f\n"
    deck += wire_hold_load(ports, "rx_pad")

    # The wire starts at mid-rail, so a short preamble settles it.
    deck += (
        lane.TX_START
        + ".ic v(tx_pad)={vdd/2} v(rx_pad)={vdd/2}\n"
    )
    return deck


def wire_hold_load(ports, pad):
    # enable low, as in operation, so that the figure is the hold's leakage
    if "wire_hold" not in ports:
        return ""
    return instance("hold_data", "wire_hold", ports["wire_hold"],
                    {"pad": pad, "enable": "vss", "vdd": "vdd_wire_hold", "vss": "vss"})


def transmit_figures(time, currents, t0, vdd):
    features = segment_features()
    per_bit = {}
    for block, net in TRANSMIT_SUPPLIES + (("wire_hold", "vdd_wire_hold"),):
        name = f"i(v{net})"
        if name not in currents:
            if block == "wire_hold":
                continue
            raise EnergyError(f"no current of {net} for {block}")
        energies = []
        for index in range(len(SEGMENT_PATTERNS)):
            start, stop = segment_window(index, block_latency(block), t0)
            energies.append(measure.energy(time, vdd, currents[name], start, stop) / ((stop - start) / UI))
        per_bit[block] = np.array(energies)

    def fit(block, columns, instances=1):
        matrix = features[:, columns]
        solution, *_ = np.linalg.lstsq(matrix, per_bit[block] / instances, rcond=None)
        residual = matrix @ solution - per_bit[block] / instances
        return solution * 1e12, float(np.max(np.abs(residual)) * instances * 1e12)

    figures, residuals = {}, {}
    for block in ("tx_clock_gate", "tx_clock_divider"):
        (cycle,), residuals[block] = fit(block, [0])
        figures[block] = {"clock_cycle": cycle}
    (cycle, toggle), residuals["tx_retimer"] = fit("tx_retimer", [0, 2])
    figures["tx_retimer"] = {"clock_cycle": cycle, "word_toggle": toggle}
    (cycle, transition, toggle), residuals["tx_serializer"] = fit("tx_serializer", [0, 1, 2], instances=2)
    figures["tx_serializer"] = {"clock_cycle": cycle, "transition": transition, "word_toggle": toggle}

    # The constant term of a line block is its static energy a bit, given as power.
    for block in ("tx_predriver_main", "tx_predriver_post", "sc_driver"):
        (static, transition), residuals[block] = fit(block, [0, 1])
        figures[block] = {"transition": transition, "static": static / (UI * 1e9)}
    (static, transition), residuals["pad_esd"] = fit("pad_esd", [0, 1], instances=2)
    figures["pad_esd"] = {"transition": transition, "static": static / (UI * 1e9)}
    if "wire_hold" in per_bit:
        figures["wire_hold"] = {"static": float(np.mean(per_bit["wire_hold"])) * 1e12 / (UI * 1e9)}
    return figures, residuals, {block: energies * 1e12 for block, energies in per_bit.items()}


# RECEIVE RUN

def receive_deck(folder, ports, vdd):
    deck = header("receive side", RECEIVE_SUPPLIES, folder)

    # forwarded clock, the gate on the bench supply
    deck += (
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK} 40p 40p {UI / 2 - 40e-12:.4e} {UI})\n"
        "Xclkbuf clk_src vss vss vdd_bench vdd_bench clk_1g sky130_fd_sc_hd__clkbuf_4\n"
        "Xidlebuf vss vss vss vdd_bench vdd_bench idle sky130_fd_sc_hd__buf_2\n"
    )
    deck += instance("gate", "tx_clock_gate", ports["tx_clock_gate"],
                     {"clk_in": "clk_1g", "idle": "idle", "clk_out": "tx_clk", "vdd": "vdd_bench", "vss": "vss"})
    deck += lane.GATE_START
    deck += clock_wire(ports, "vdd_clk_pre", "vdd_clk_drv", "vdd_bench", "tx_clk", "clk_rx_pad")

    receiver = {"in": "clk_rx_pad", "out": "rx_clk", "vdd": "vdd_rx_clk", "vss": "vss"}
    if "settle" in ports["rx_clock_receiver"]:
        # settle stays closed through the window, and the clock wire starts as in the lane:
        # wire_hold holds it at its low level until the clock starts. Started at mid-rail, the
        # wire was still falling to its own level in the window (85 mV under mid-rail at slow),
        # which the 5 ns settle path could not follow, and the receiver stopped at slow.
        receiver.update({"settle": "vdd_bench", "hold": "vss"})
    if "wire_hold" in ports:
        deck += released_control("wire_hold", FIRST_CLOCK)
        deck += instance("hold_clk", "wire_hold", ports["wire_hold"],
                         {"pad": "clk_rx_pad", "enable": "wire_hold", "vdd": "vdd_bench", "vss": "vss"})
    deck += instance("crx", "rx_clock_receiver", ports["rx_clock_receiver"], receiver)
    deck += instance("rdiv", "rx_clock_divider", ports["rx_clock_divider"],
                     {"clk": "rx_clk", "i": "ii", "q": "qq", "ib": "iib", "qb": "qqb", "vdd": "vdd_rx_div", "vss": "vss"})
    for label, code, clk, clkb, supply in (("pi_data", DATA_CODE, "dclk", "dclkb", "vdd_pi_data"),
                                           ("pi_edge", (DATA_CODE + EDGE_OFFSET) % 64, "eclk", "eclkb", "vdd_pi_edge")):
        deck += instance(label, "phase_interpolator", ports["phase_interpolator"], {
            "i": "ii", "q": "qq", "ib": "iib", "qb": "qqb",
            **numbered("code", [tie(b, supply) for b in code_bits(code, 6)]),
            "half_speed": "vss", "clk": clk, "clkb": clkb, "vdd": supply, "vss": "vss"})
    deck += instance("ref", "reference_divider", ports["reference_divider"], {"ref": "ref", "vdd": "vdd_ref", "vss": "vss"})

    # PRBS7 at the far-end pad through the wire's impedance
    pattern = list(measure.prbs7(int((RECEIVE_FROM + RECEIVE_SPAN) / UI) + 4))
    deck += (
        f"Vdata data_src 0 {bits_to_pwl(pattern, 0.3 * UI, UI, vdd / 2 - SLICER_SWING, vdd / 2 + SLICER_SWING, 100e-12)}\n"
        "Rdata data_src rx_pad 200\nCbump rx_pad vss 96f\n"
    )
    deck += instance("esd_rx", "pad_esd", ports["pad_esd"], {"pad": "rx_pad", "vdd": "vdd_bench", "vss": "vss"})
    for label, clock, out in (("sl_de", "dclk", "de"), ("sl_do", "dclkb", "do"),
                              ("sl_ee", "eclk", "ee"), ("sl_eo", "eclkb", "eo")):
        deck += instance(label, "slicer", ports["slicer"],
                         {"in": "rx_pad", "ref": "ref", "clk": clock, "q": out, "qb": f"{out}b", "vdd": "vdd_slicer", "vss": "vss"})
    for label, even, odd, clk, clkb, out, divide, supply in (
            ("dmx_d", "de", "do", "dclk", "dclkb", "q", "vdd_demux_data", "vdd_demux_data"),
            ("dmx_e", "ee", "eo", "eclk", "eclkb", "e", "vss", "vdd_demux_edge")):
        deck += instance(label, "rx_demux", ports["rx_demux"], {
            "d_even": even, "d_odd": odd, "clk": clk, "clkb": clkb, "lane_clk": "lane_clk",
            **numbered("q", [f"{out}{k}" for k in range(4)]), "divide": divide, "vdd": supply, "vss": "vss"})
    deck += "".join(
        f"Xrtl_{name}{k} lane_clk {name}{k} vss vss vdd_bench vdd_bench {name}r{k} sky130_fd_sc_hd__dfxtp_1\n"
        for name in ("q", "e") for k in range(4)
    )
    if "wire_hold" not in ports:
        deck += ".ic v(clk_tx_pad)={vdd/2} v(clk_rx_pad)={vdd/2}\n"
    return deck


def receive_figures(time, currents, vdd):
    start, stop = RECEIVE_FROM, RECEIVE_FROM + RECEIVE_SPAN
    clock_cycles = RECEIVE_SPAN / UI
    pi_cycles = RECEIVE_SPAN / (2 * UI)

    def joules(net):
        return measure.energy(time, vdd, currents[f"i(v{net})"], start, stop)

    supply = dict(RECEIVE_SUPPLIES)
    figures = {
        "clock_predriver": {"clock_cycle": joules(supply["clock_predriver"]) / clock_cycles * 1e12},
        "clock_driver": {"clock_cycle": joules(supply["clock_driver"]) / clock_cycles * 1e12},
        "rx_clock_receiver": {"clock_cycle": joules(supply["rx_clock_receiver"]) / clock_cycles * 1e12},
        "rx_clock_divider": {"clock_cycle": joules(supply["rx_clock_divider"]) / clock_cycles * 1e12},
        "slicer": {"pi_cycle": joules(supply["slicer"]) / (4 * pi_cycles) * 1e12},
        "reference_divider": {"static": joules(supply["reference_divider"]) / RECEIVE_SPAN * 1e3},
    }
    for block in ("phase_interpolator_data", "phase_interpolator_edge", "rx_demux_data", "rx_demux_edge"):
        figures[block] = {"pi_cycle": joules(supply[block]) / pi_cycles * 1e12}
    return figures


def check_receive_clocks(time, waves, vdd):
    # The PIs start irregularly from the operating point (data clock edges at 4.0, 5.2 and
    # 8.9 ns at typical), so every clock must run at its own period through the window.
    for name, period in (("v(rx_clk)", UI), ("v(dclk)", 2 * UI), ("v(eclk)", 2 * UI), ("v(lane_clk)", 4 * UI)):
        edges = measure.rising_crossings(time, waves[name], vdd / 2)
        edges = edges[(edges > RECEIVE_FROM - period) & (edges < RECEIVE_FROM + RECEIVE_SPAN + period)]
        expected = round(RECEIVE_SPAN / period) + 1
        if len(edges) < expected or np.max(np.abs(np.diff(edges) - period)) > 0.1 * period:
            raise EnergyError(f"{name} does not run at its period through the receive window")


# RUNS

def run_deck(folder, body, stop, vectors, level=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    data = folder / "energy.dat"
    if data.exists():
        data.unlink()
    deck = (
        body
        + ".options klu minbreak=1e-13\n"
        + f".save {' '.join(vectors)}\n"
        + f".tran 5p {stop:.5e} 0 20p\n"
        + ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        + f"wrdata {data.name} " + " ".join(vectors) + "\n"
        + ".endc\n.end\n"
    )
    (folder / "energy.sp").write_text(deck)
    with open(folder / "energy.log", "w") as log:
        result = kit.run(["ngspice", "-b", "energy.sp"], cwd=folder, log=log, level=level)
    if result.returncode != 0 or not data.exists():
        raise EnergyError(f"ngspice failed on {folder / 'energy.sp'}, see energy.log")
    time, waves = measure.read_wrdata(data, [v.lower() for v in vectors])
    if time[-1] < stop * (1 - 1e-6):
        raise EnergyError(f"{folder / 'energy.sp'} stopped at {time[-1] * 1e9:.2f} ns")
    return time, waves, result.cpu_seconds


def netlist_ports():
    text = pathlib.Path(env("SIGNOFF_NETLIST")).read_text()
    cells = ["tx_clock_gate", "tx_clock_divider", "tx_retimer", "tx_serializer", "tx_predriver", "sc_driver",
             "pad_esd", "rx_clock_receiver", "rx_clock_divider", "phase_interpolator", "slicer",
             "reference_divider", "rx_demux"]
    ports = {cell: subckt_ports(text, cell) for cell in cells}
    if re.search(r"^\.subckt\s+wire_hold\s", text, re.M | re.I):
        ports["wire_hold"] = subckt_ports(text, "wire_hold")
    return ports


def run_blocks(folder, vdd, level=None):
    """Block figures, the fit residual of each transmit block, its energy a bit in each segment,
    and the CPU seconds of each run."""
    folder = pathlib.Path(folder).resolve()
    ports = netlist_ports()
    t0 = FIRST_CLOCK + P0_DELAY
    bits = segment_bits()
    transmit_stop = segment_window(len(SEGMENT_PATTERNS) - 1, LINE_LATENCY, t0)[1] + 0.5 * UI
    receive_stop = RECEIVE_FROM + RECEIVE_SPAN + 0.2 * UI

    transmit_vectors = [f"i(v{net})" for _, net in transmit_supplies(ports)] + ["v(tx_pad)", "v(p0)"]
    receive_vectors = [f"i(v{net})" for _, net in RECEIVE_SUPPLIES] + ["v(rx_clk)", "v(dclk)", "v(eclk)", "v(lane_clk)"]

    def transmit():
        run = folder / "energy_transmit"
        run.mkdir(parents=True, exist_ok=True)
        (run / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
        return run_deck(run, transmit_deck(run, ports, bits, t0, vdd), transmit_stop, transmit_vectors, level)

    def receive():
        run = folder / "energy_receive"
        run.mkdir(parents=True, exist_ok=True)
        (run / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
        return run_deck(run, receive_deck(run, ports, vdd), receive_stop, receive_vectors, level)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        transmit_run, receive_run = pool.submit(transmit), pool.submit(receive)
        transmit_time, transmit_waves, transmit_cpu = transmit_run.result()
        receive_time, receive_waves, receive_cpu = receive_run.result()

    launched = measure.rising_crossings(transmit_time, transmit_waves["v(p0)"], vdd / 2)
    if len(launched) < 4:
        raise EnergyError("p0 does not toggle in the transmit run")
    check_receive_clocks(receive_time, receive_waves, vdd)

    figures, residuals, segments = transmit_figures(transmit_time, transmit_waves, t0, vdd)
    figures.update(receive_figures(receive_time, receive_waves, vdd))
    return figures, residuals, segments, {"transmit": transmit_cpu, "receive": receive_cpu}


def characterise(folder, vdd, level=None):
    """Energy of every block a clock cycle, a transition or a word-bit change, and static power.

    Returns {block: {event: value}}, in pJ an event and in mW for "static".
    """
    return run_blocks(folder, vdd, level)[0]


def main():
    try:
        folder = pathlib.Path(env("SIGNOFF_DIR"))
        vdd = float(env("SIGNOFF_VDD"))
        blocks, residuals, segments, cpu = run_blocks(folder, vdd)
    except (EnergyError, ValueError) as problem:
        print(f"energy_blocks: {problem}", file=sys.stderr)
        return 1

    print(f"# CPU seconds of the transmit run {cpu['transmit']:.1f}, receive run {cpu['receive']:.1f}")
    for block, energies in segments.items():
        print(f"# {block}: " + ", ".join(f"{pattern} {value:.4f}" for pattern, value in zip(SEGMENT_PATTERNS, energies))
              + f" pJ/b, fit residual {residuals.get(block, 0.0):.4f} pJ/b")
    for block, events in blocks.items():
        for event, value in events.items():
            unit = "mw" if event == "static" else "pj"
            print(f"{block}_{event}_{unit} = {value:.5f}")

    # PRBS7 sent over and over, as in the lane's checked block
    bits = measure.prbs7(127)
    for block, value in energy.slice_breakdown(blocks, bits).items():
        print(f"model_{block}_pj = {value:.3f}")
    print(f"model_slice_pj_per_bit = {energy.slice_energy_pj_per_bit(blocks, bits):.3f}")
    print(f"model_bus_pj_per_bit = {energy.bus_energy_pj_per_bit(blocks, bits):.3f}")
    print(f"fit_residual_pj = {max(residuals.values()):.4f}")
    kit.print_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
