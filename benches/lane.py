#!/usr/bin/env python3
import concurrent.futures
import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
import measure  # noqa: E402
from kit import kit_cells, released_control, signoff_env  # noqa: E402
from model import pulse  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

UI = 1e-9
HALF_UI = 2 * UI      # half-speed mode, forwarded clock at 500 MHz
WORD = 4
PREAMBLE = 48
CHECKED = 127
FILL = 9
TAIL = 40
CODE_DEFAULT = 11
LANE_UNDER_TEST = 7  # an interior lane of the bus, with both neighbours
FIRST_CLOCK = 1e-9
P0_DELAY = 0.4e-9
SETTLE_OPEN = 40e-9   # the clock wire's mean has reached its level by 34 ns at slow
NEIGHBOUR_START_UI = WORD + 0.3 - 8   # neighbour bit n + 4 starts 0.3 UI into data bit n, from t0
HISTORY = 8
LANE_RUNS = 2
HALF_LANE_RUNS = 2
NEAR_END_TARGET = 0.40
EYE_PHASES = 100

# SUPPLIES
# One source a block, so that energy is read by block. Bench sources, neighbours and the
# kit cells standing in for the RTL sit on vdd_bench and are left out of the slice energy.
SUPPLIES = [
    ("tx_clock_gate", "vdd_tx_gate"),
    ("tx_clock_divider", "vdd_tx_div"),
    ("tx_retimer", "vdd_tx_ret"),
    ("tx_serializer", "vdd_tx_ser"),
    ("tx_predriver", "vdd_tx_pre"),
    ("sc_driver", "vdd_tx_drv"),
    ("clock_predriver", "vdd_clk_pre"),
    ("clock_driver", "vdd_clk_drv"),
    ("pad_esd", "vdd_pad"),
    ("wire_hold", "vdd_wire_hold"),
    ("rx_clock_receiver", "vdd_rx_clk"),
    ("rx_clock_divider", "vdd_rx_div"),
    ("phase_interpolator", "vdd_pi"),
    ("slicer", "vdd_slicer"),
    ("reference_divider", "vdd_ref"),
    ("rx_demux", "vdd_demux"),
]


def env(name):
    return signoff_env(name, "lane")


def bits_to_pwl(bits, start, step, high, edge=40e-12):
    # bit n holds from start + n step; bits already under way at time zero give the first level
    first = max(0, min(len(bits) - 1, int(np.floor(-start / step)))) if start < 0 else 0
    points = [(0.0, high * bits[first])]
    for index in range(first + 1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * step
            points += [(at, high * bits[index - 1]), (at + edge, high * bits[index])]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def code_bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


# DECK PIECES

def header(corner_dir, ui=UI):
    lines = [
        "* articl lane",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'benches/channel_ladder.spice'}",
        f".include {corner_dir / 'kit_cells.spice'}",
        ".param half={vdd/2}",
        "Vvss vss 0 0",
        "Vbench vdd_bench 0 {vdd}",
        "Vmid mid 0 {half}",
    ]
    lines += [f"V{net} {net} 0 {{vdd}}" for _, net in SUPPLIES]
    return "\n".join(lines) + "\n" + start_controls(ui)


def settle_open(ui=UI):
    # The clock wire's mean settles by charge sharing at each edge, so it takes a number of
    # clock periods rather than a time.
    return SETTLE_OPEN * ui / UI


def start_controls(ui=UI):
    # The lane starts settled. wire_hold holds both wires at their low level from reset, so the
    # operating point leaves them there, and lets go as the clock starts. settle stays closed
    # until the clock wire has reached its level. The holds sit at the RX end, where the
    # receiver's coupling node parks against the pad and the same sequencer drives settle and hold.
    return released_control("wire_hold", FIRST_CLOCK) + released_control("settle", settle_open(ui))


def tie(bit, rail):
    return rail if bit else "vss"


def clock_source(ui=UI):
    period = ui
    return (
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK} 40p 40p {period / 2 - 40e-12:.4e} {period})\n"
        "Xclkbuf clk_src vss vss vdd_bench vdd_bench clk_1g sky130_fd_sc_hd__clkbuf_4\n"
        "Xidlebuf vss vss vss vdd_bench vdd_bench idle sky130_fd_sc_hd__buf_2\n"
        "Xgate clk_1g idle tx_clk vdd_tx_gate vss tx_clock_gate\n"
    )


def clock_wire():
    quiet = "".join(
        f"R{side}q {side}q_mid mid 200\nC{side}q {side}q_mid {side}q_near 220f\n"
        f"R{side}qb {side}q_near mid 100k\nXesd_{side}q {side}q_far vdd_bench vss pad_esd\n"
        for side in ("ca", "cb")
    )
    static = tie(0, "vdd_clk_drv")
    return (
        "Xpre_clk tx_clk cup cupb cdn cdnb vdd_clk_pre vss tx_predriver\n"
        f"Xdrv_clk cup cupb cdn cdnb {static} vdd_clk_drv {static} vdd_clk_drv "
        + code_pins(CODE_DEFAULT, 5, "vdd_clk_drv")
        + " clk_tx_pad vdd_clk_drv vss sc_driver\n"
        + kit.driver_wire_loads("Xdrv_clk", "clk_tx_pad")
        + "Xesd_ctx clk_tx_pad vdd_pad vss pad_esd\n"
        f"Xch_clk caq_near clk_tx_pad cbq_near caq_far clk_rx_pad cbq_far vss channel_ladder\n"
        + quiet
        + "Xesd_crx clk_rx_pad vdd_pad vss pad_esd\n"
        "Xhold_clk clk_rx_pad wire_hold vdd_wire_hold vss wire_hold\n"
    )


def code_pins(code, width, rail):
    return " ".join(tie(b, rail) for b in code_bits(code, width))


def half_speed_pin(ui):
    return tie(ui > UI, "vdd_pi")


def receiver_clocks(data_code, edge_code, ui=UI):
    half = half_speed_pin(ui)
    return (
        "Xcrx clk_rx_pad settle vss rx_clk vdd_rx_clk vss rx_clock_receiver\n"
        "Xrdiv rx_clk ii qq iib qqb vdd_rx_div vss rx_clock_divider\n"
        f"Xpi_data ii qq iib qqb {code_pins(data_code, 6, 'vdd_pi')} {half} dclk dclkb vdd_pi vss phase_interpolator\n"
        f"Xpi_edge ii qq iib qqb {code_pins(edge_code, 6, 'vdd_pi')} {half} eclk eclkb vdd_pi vss phase_interpolator\n"
        "Xref ref vdd_ref vss reference_divider\n"
    )


def receiver_data(pad):
    return (
        f"Xsl_de {pad} ref dclk de deb vdd_slicer vss slicer\n"
        f"Xsl_do {pad} ref dclkb do dob vdd_slicer vss slicer\n"
        f"Xsl_ee {pad} ref eclk ee eeb vdd_slicer vss slicer\n"
        f"Xsl_eo {pad} ref eclkb eo eob vdd_slicer vss slicer\n"
        "Xdmx_d de do dclk dclkb lane_clk q0 q1 q2 q3 vdd_demux vdd_demux vss rx_demux\n"
        "Xdmx_e ee eo eclk eclkb lane_clk e0 e1 e2 e3 vss vdd_demux vss rx_demux\n"
        + "".join(
            f"Xrtl_{name}{k} lane_clk {name}{k} vss vss vdd_bench vdd_bench {out}{k} sky130_fd_sc_hd__dfxtp_1\n"
            for name, out in (("q", "r"), ("e", "f"))
            for k in range(4)
        )
    )


def neighbour(side, bits, start, vdd, ui=UI):
    """A neighbour of the data wire as a bus lane drives it: main and post streams from kit buffers,
    each through its own predriver, into its own driver at code 11, with pads at both ends and
    its own hold. Everything sits on vdd_bench, out of the slice energy."""
    post = [0] + list(bits[:-1])
    text = ""
    for stream, pattern in (("main", bits), ("post", post)):
        text += (f"V{side}_{stream} {side}_{stream}_src 0 {bits_to_pwl(list(pattern), start, ui, vdd)}\n"
                 f"X{side}_{stream}_buf {side}_{stream}_src vss vss vdd_bench vdd_bench {side}_{stream} "
                 "sky130_fd_sc_hd__buf_2\n"
                 f"X{side}_pre_{stream} {side}_{stream} {side}_{stream}_up {side}_{stream}_upb "
                 f"{side}_{stream}_dn {side}_{stream}_dnb vdd_bench vss tx_predriver\n")
    gates = " ".join(f"{side}_{stream}_{pin}" for stream in ("main", "post") for pin in ("up", "upb", "dn", "dnb"))
    return (
        text
        + f"X{side}_drv {gates} {code_pins(CODE_DEFAULT, 5, 'vdd_bench')} {side}_near vdd_bench vss sc_driver\n"
        + kit.driver_wire_loads(f"X{side}_drv", f"{side}_near")
        + f"Xesd_{side}_tx {side}_near vdd_bench vss pad_esd\n"
        + f"Xesd_{side} {side}_far vdd_bench vss pad_esd\n"
        + f"X{side}_hold {side}_far wire_hold vdd_bench vss wire_hold\n"
    )


def neighbour_bits(bits):
    return pulse.neighbour_patterns(len(bits) + 16)


def transmitter(bits, t0, vdd, post_static=False, precharge=CODE_DEFAULT, neighbours=None, ui=UI):
    rtl = stand_ins(bits, t0, vdd, ui)
    neighbours = neighbour_bits(bits) if neighbours is None else neighbours
    codes = code_pins(precharge, 5, "vdd_tx_drv")
    # With its serializer inputs held the post tap stays static, and the near end shows the main tap alone.
    post = "vss vss vss vss" if post_static else "s0 s1 s2 s3"
    return (
        "Xdiv tx_clk p0 p1 p2 p3 vdd_tx_div vss tx_clock_divider\n"
        + rtl
        + "Xret d0 d1 d2 d3 p0 p1 p2 p3 m0 m1 m2 m3 s0 s1 s2 s3 vdd_tx_ret vss tx_retimer\n"
        "Xser_main m0 m1 m2 m3 p0 p1 p2 p3 ser_main vdd_tx_ser vss tx_serializer\n"
        f"Xser_post {post} p0 p1 p2 p3 ser_post vdd_tx_ser vss tx_serializer\n"
        "Xpre_main ser_main up upb dn dnb vdd_tx_pre vss tx_predriver\n"
        "Xpre_post ser_post pup pupb pdn pdnb vdd_tx_pre vss tx_predriver\n"
        f"Xdrv up upb dn dnb pup pupb pdn pdnb {codes} tx_pad vdd_tx_drv vss sc_driver\n"
        + kit.driver_wire_loads("Xdrv", "tx_pad")
        + "Xesd_tx tx_pad vdd_pad vss pad_esd\n"
        "Xch na_near tx_pad nb_near na_far rx_pad nb_far vss channel_ladder\n"
        + "".join(neighbour(side, neighbours[side], t0 + NEIGHBOUR_START_UI * ui, vdd, ui) for side in ("na", "nb"))
        + "Xesd_rx rx_pad vdd_pad vss pad_esd\n"
        "Xhold_data rx_pad wire_hold vdd_wire_hold vss wire_hold\n"
    )


# TX STAND-INS
# The 8:4 stage launches on tx_clk's falling edge at full speed and on its rising edge at half speed.
# tx_clk is p0 through the logic's clock tree, and four kit flops stand in for the 8:4 flops behind it.
# Figures in ns from tx_clk's launching edge, as the flow's timing sessions give them for the routed
# logic: the tree's insertion delay to the flops' clock pins, and for each bit the port path from
# its flop's clock pin to its tx_bits port (clock to output, wire and hold padding) and its arrival
# window at the port, each as the least and the most over that bit's tx_bits ports of the top.
LAUNCH_RUN = "flow bench run on 2026-12-22 of the flow at d8b86bd"
LAUNCH_TIMING = {
    # (corner, speed): insertion (min, max), then d0 to d3 as (port min, port max, earliest, latest)
    ("slow", "full"): ((0.993, 1.158), ((1.419, 2.300, 2.455, 3.422), (2.122, 3.575, 3.116, 4.702),
                        (1.388, 2.464, 2.424, 3.566), (2.402, 3.579, 3.444, 4.704))),
    ("slow", "half"): ((1.031, 1.218), ((1.300, 2.390, 2.386, 3.561), (1.295, 2.521, 2.381, 3.661),
                        (1.282, 2.538, 2.368, 3.682), (1.302, 2.487, 2.388, 3.657))),
    ("typical", "full"): ((0.578, 0.671), ((0.730, 1.165, 1.332, 1.816), (1.128, 1.795, 1.706, 2.449),
                           (0.711, 1.281, 1.313, 1.921), (1.233, 1.794, 1.838, 2.447))),
    ("typical", "half"): ((0.604, 0.713), ((0.669, 1.210, 1.305, 1.895), (0.664, 1.288, 1.300, 1.956),
                           (0.658, 1.294, 1.294, 1.963), (0.671, 1.269, 1.307, 1.954))),
    ("fast", "full"): ((0.405, 0.472), ((0.476, 0.791, 0.900, 1.249), (0.720, 1.223, 1.125, 1.683),
                        (0.462, 0.869, 0.886, 1.317), (0.822, 1.229, 1.248, 1.688))),
    ("fast", "half"): ((0.423, 0.500), ((0.433, 0.764, 0.881, 1.245), (0.429, 0.820, 0.877, 1.287),
                        (0.424, 0.824, 0.872, 1.292), (0.434, 0.806, 0.882, 1.286))),
}

# Kit cells that give those delays, chosen from a characterisation of single cells at each corner
# and timed again by every run that carries them. The clock chain's first cell is the one load on
# p0, as the tree's root buffer is on the chip, and an odd number of inverters makes the full-speed
# launch on p0's falling edge. Each port chain follows its bit's flop.
CLOCK_CHAINS = {
    ("slow", "full"): ["clkbuf_1", "clkinv_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1", "clkdlybuf4s18_1", "clkbuf_1", "dlygate4sd1_1", "clkbuf_1"],
    ("slow", "half"): ["clkbuf_1", "clkdlybuf4s50_1", "dlygate4sd1_1", "dlymetal6s2s_1", "dlymetal6s6s_1", "clkbuf_1"],
    ("typical", "full"): ["clkbuf_1", "clkinv_1", "dlygate4sd1_1", "dlymetal6s4s_1", "dlymetal6s4s_1", "dlymetal6s4s_1", "clkbuf_1"],
    ("typical", "half"): ["clkbuf_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1", "dlymetal6s2s_1", "dlymetal6s4s_1", "clkbuf_1"],
    ("fast", "full"): ["clkbuf_1", "clkinv_1", "clkdlybuf4s50_1", "clkbuf_1"],
    ("fast", "half"): ["clkbuf_1", "clkdlybuf4s50_1", "dlymetal6s2s_1", "clkbuf_1"],
}
# The full-speed bank's bits are padded for hold and the half-speed bank's are not, so each speed
# has its own port chains.
PORT_CHAINS = {
    # (corner, speed): cells after the flops of d0, d1, d2 and d3
    ("slow", "full"): (
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "dlygate4sd2_1", "dlymetal6s4s_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s18_1", "dlymetal6s2s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1"],
    ),
    ("slow", "half"): (
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s18_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s15_1", "clkdlybuf4s15_1", "dlygate4sd2_1", "dlygate4sd2_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1", "dlymetal6s4s_1", "dlymetal6s6s_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "dlygate4sd1_1", "dlygate4sd1_1", "dlygate4sd1_1", "dlygate4sd1_1"],
    ),
    ("typical", "full"): (
        ["clkdlybuf4s50_1", "clkdlybuf4s25_1", "dlygate4sd1_1", "dlygate4sd1_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkbuf_1", "dlygate4sd2_1", "dlymetal6s6s_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s50_1", "clkbuf_1", "dlygate4sd2_1", "dlymetal6s2s_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkdlybuf4s15_1", "clkdlybuf4s15_1", "dlymetal6s2s_1"],
    ),
    ("typical", "half"): (
        ["clkdlybuf4s50_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1", "dlymetal6s2s_1"],
        ["clkdlybuf4s18_1", "dlymetal6s2s_1", "dlymetal6s6s_1", "dlymetal6s6s_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s25_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1", "clkdlybuf4s25_1", "clkdlybuf4s15_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s25_1", "dlygate4sd2_1", "dlymetal6s4s_1"],
    ),
    ("fast", "full"): (
        ["clkdlybuf4s50_1", "clkdlybuf4s15_1", "clkdlybuf4s15_1", "clkbuf_2"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkbuf_2", "dlygate4sd2_1", "dlymetal6s6s_1"],
        ["clkdlybuf4s50_1", "dlygate4sd2_1", "dlygate4sd2_1", "dlymetal6s2s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s50_1", "clkbuf_2", "dlygate4sd2_1", "dlymetal6s4s_1", "dlymetal6s4s_1"],
    ),
    ("fast", "half"): (
        ["clkdlybuf4s50_1", "clkdlybuf4s15_1", "dlymetal6s4s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s25_1", "clkbuf_1", "clkbuf_2"],
        ["clkdlybuf4s50_1", "dlygate4sd2_1", "dlymetal6s2s_1", "dlymetal6s2s_1"],
        ["clkdlybuf4s50_1", "clkdlybuf4s25_1", "clkdlybuf4s18_1"],
    ),
}
INSERTION_TOLERANCE = 20e-12
PORT_TOLERANCE = 20e-12
INVERTING = ("clkinv_",)
BASE_KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]
STAND_IN_CLOCK = "rtl_clk"
STAND_IN_VECTORS = ["v(p0)", f"v({STAND_IN_CLOCK})"] + [f"v(d{k})" for k in range(WORD)]
STAND_IN_TIMING = []   # measured insertion and port delays of every run, for printing


class Launch:
    """The stand-ins' launch at one corner and speed, in seconds.

    The lane benches make one launch a word, so the stand-ins take the middle of the tree's
    insertion range, and each bit a port path that puts its arrival at the middle of its own
    window. tx_path sweeps the whole window of each bit."""

    def __init__(self, insertion, bits):
        self.insertion_range = tuple(value * 1e-9 for value in insertion)
        self.insertion = sum(self.insertion_range) / 2
        self.port_ranges = [tuple(value * 1e-9 for value in bit[:2]) for bit in bits]
        self.windows = [tuple(value * 1e-9 for value in bit[2:]) for bit in bits]
        self.ports = [sum(window) / 2 - self.insertion for window in self.windows]


def speed(ui=UI):
    return "half" if ui > UI else "full"


def launch_timing(ui=UI, corner=None):
    corner = env("SIGNOFF_CORNER") if corner is None else corner
    key = (corner, speed(ui))
    if key not in LAUNCH_TIMING or key not in CLOCK_CHAINS or key not in PORT_CHAINS:
        sys.exit(f"lane: no launch timing of the routed logic at corner {corner}, {key[1]} speed")
    insertion, bits = LAUNCH_TIMING[key]
    if len(bits) != WORD or len(PORT_CHAINS[key]) != WORD:
        sys.exit(f"lane: the launch timing at corner {corner}, {key[1]} speed, does not hold {WORD} bits")
    return Launch(insertion, bits)


def launch_shift(ui=UI):
    """Launching edge of p0 for the word whose p0 rise is at zero: the fall before it at full speed."""
    return -2 * ui if ui <= UI else 0.0


def inverts(cells):
    return sum(cell.startswith(INVERTING) for cell in cells) % 2 == 1


def chain(cells, source, target, name):
    """Kit cells in a row from source to target, on the bench supply."""
    nodes = [source] + [f"{name}_{index}" for index in range(1, len(cells))] + [target]
    return "".join(
        f"X{name}{index} {nodes[index]} vss vss vdd_bench vdd_bench {nodes[index + 1]} sky130_fd_sc_hd__{cell}\n"
        for index, cell in enumerate(cells))


def chain_cells(corner, ui=UI):
    """The clock chain and the port chains of d0 to d3."""
    return CLOCK_CHAINS[(corner, speed(ui))], list(PORT_CHAINS[(corner, speed(ui))])


def stand_ins(bits, t0, vdd, ui=UI, corner=None):
    """The four kit flops of the 8:4 stage, clocked from p0 through a chain that gives the routed
    tree's insertion delay and driving d0 to d3 through chains that give the port paths."""
    corner = env("SIGNOFF_CORNER") if corner is None else corner
    insertion = launch_timing(ui, corner).insertion
    clock, ports = chain_cells(corner, ui)
    if inverts(clock) != (speed(ui) == "full"):
        raise ValueError(f"the {speed(ui)}-speed clock chain at {corner} launches on the wrong edge of p0")
    if any(inverts(port) for port in ports):
        raise ValueError(f"a {speed(ui)}-speed port chain at {corner} inverts its bit")
    used = sorted({f"sky130_fd_sc_hd__{cell}" for cell in clock + sum(ports, [])} - set(BASE_KIT_CELLS))
    text = kit_cells(used) if used else ""
    text += chain(clock, "p0", STAND_IN_CLOCK, "tree")
    words = len(bits) // WORD
    # D moves half a p0 period ahead of the flop's own clock edge.
    start = t0 + launch_shift(ui) + insertion - 2 * ui
    initial = []
    for k in range(WORD):
        values = [bits[WORD * n + k] for n in range(words)]
        pwl = bits_to_pwl(values, start, WORD * ui, vdd)
        port = ports[k]
        flop_out = f"d{k}_q" if port else f"d{k}"
        text += (
            f"Vd{k} d{k}_src 0 {pwl}\n"
            f"Xdbuf{k} d{k}_src vss vss vdd_bench vdd_bench d{k}_in sky130_fd_sc_hd__buf_2\n"
            f"Xrtl_d{k} {STAND_IN_CLOCK} d{k}_in vss vss vdd_bench vdd_bench {flop_out} sky130_fd_sc_hd__dfxtp_1\n"
        )
        if port:
            text += chain(port, flop_out, f"d{k}", f"port{k}")
        # At full speed the first word's launching edge comes before p0's first rise, so the flop
        # starts holding it. Its clock is high there, with the master holding and the slave open.
        if speed(ui) == "full":
            held, inverse = ("{vdd}", "0") if values[0] else ("0", "{vdd}")
            initial += [f"v(xrtl_d{k}.a_466_413#)={inverse}", f"v(xrtl_d{k}.a_634_159#)={held}",
                        f"v(xrtl_d{k}.a_891_413#)={held}", f"v(xrtl_d{k}.a_1059_315#)={inverse}"]
    if initial:
        text += ".ic " + " ".join(initial) + "\n"
    return text


def running_edges(time, wave, level, direction, period):
    """Crossings of one direction of a running clock: each comes a period after the one before it,
    within a tenth of a period. A crossing that the operating point makes at the start, and the
    clock's first edge, have none before them and are left out."""
    edges = measure.crossings(time, wave, level, direction)
    if len(edges) < 2:
        return edges[:0]
    return edges[1:][np.abs(np.diff(edges) - period) <= period / 10]


def launch_edges(time, reference, target, level, reference_direction, expected, span):
    """Each running reference edge of one direction, with a period of span, and the rising target
    edge nearest expected after it. Every such edge with a record of span after it must find one."""
    edges = running_edges(time, reference, level, reference_direction, span)
    rises = measure.crossings(time, target, level, +1)
    edges = edges[edges + span <= time[-1]]
    if len(edges) == 0 or len(rises) == 0:
        raise ValueError("no edges to time the stand-in clock by")
    found = []
    for edge in edges:
        near = rises[(rises > edge) & (rises < edge + span)]
        if len(near) == 0:
            raise ValueError(f"no stand-in clock edge within {span * 1e9:.2f} ns of the p0 edge at {edge * 1e9:.3f} ns")
        found.append(near[np.argmin(np.abs(near - edge - expected))])
    return edges, np.asarray(found)


def edge_delays(time, reference, target, level, reference_direction, expected, span):
    """Delay from each running reference edge of one direction to the rising target edge nearest
    expected after it (launch_edges)."""
    edges, found = launch_edges(time, reference, target, level, reference_direction, expected, span)
    return found - edges


def port_delays(time, launches, data, level, span):
    """Rising and falling delays of a data pin from the launch before each of its crossings.
    launches are the stand-in clock's rises timed from running p0 edges, so crossings that the
    start of the run makes before the first of them are left out, as are crossings more than
    span after a launch."""
    launches = np.asarray(launches, dtype=float)
    if len(launches) == 0:
        raise ValueError("the stand-in clock has no timed rising edge")
    found = {}
    for direction in (+1, -1):
        passes = measure.crossings(time, data, level, direction)
        passes = passes[passes > launches[0]]
        before = launches[np.searchsorted(launches, passes) - 1]
        found[direction] = (passes - before)[passes - before < span]
    if len(found[+1]) == 0 or len(found[-1]) == 0:
        raise ValueError("a data pin has no rising or no falling edge after the stand-in clock")
    return found[+1], found[-1]


def compare_stand_ins(measured, launch, ports_only=False):
    """Fails if a measured delay of the stand-ins is outside its tolerance of the launch timing."""
    checks = [] if ports_only else [("insertion", launch.insertion, INSERTION_TOLERANCE)]
    checks += [(f"port_d{k}", launch.ports[k], PORT_TOLERANCE) for k in range(WORD)]
    for name, target, tolerance in checks:
        if name not in measured:
            sys.exit(f"lane: no measured stand-in {name} delay")
        if abs(measured[name] - target) > tolerance:
            sys.exit(f"lane: stand-in {name} delay {measured[name] * 1e12:.0f} ps, table {target * 1e12:.0f} ps "
                     f"+- {tolerance * 1e12:.0f} ps")


def check_stand_ins(time, waves, vdd, ui=UI, corner=None):
    """Measured insertion delay and port path of each bit of the stand-ins against the launch timing.

    Returns the mean insertion delay and, for each bit, the mean of its rising and falling port
    delays; fails if any is outside its tolerance or finds no edge."""
    missing = [name for name in STAND_IN_VECTORS if name not in waves]
    if missing:
        sys.exit(f"lane: the run saved no {', '.join(missing)} to time the stand-ins by")
    launch = launch_timing(ui, corner)
    period = WORD * ui
    try:
        edges, launches = launch_edges(time, waves["v(p0)"], waves[f"v({STAND_IN_CLOCK})"], vdd / 2,
                                       -1 if speed(ui) == "full" else +1, launch.insertion, period)
        clock = launches - edges
        ports = [port_delays(time, launches, waves[f"v(d{k})"], vdd / 2, period) for k in range(WORD)]
    except ValueError as error:
        sys.exit(f"lane: {error}")
    measured = {"insertion": float(np.mean(clock))}
    for k, (rises, falls) in enumerate(ports):
        measured[f"port_d{k}"] = float((np.mean(rises) + np.mean(falls)) / 2)
        measured[f"port_d{k}_rise"] = float(np.mean(rises))
        measured[f"port_d{k}_fall"] = float(np.mean(falls))
    compare_stand_ins(measured, launch)
    if np.ptp(clock) > INSERTION_TOLERANCE:
        sys.exit(f"lane: stand-in insertion delay spreads over {np.ptp(clock) * 1e12:.0f} ps")
    STAND_IN_TIMING.append(measured)
    return measured


def data_wire_loads():
    """The data wire's next stage with its clocks held: the four slicers and the reference divider.
    The clocks are held low, where each slicer rests between decisions."""
    return (
        "Xref ref vdd_ref vss reference_divider\n"
        + "".join(f"Xsl_{name} rx_pad ref vss {name} {name}b vdd_slicer vss slicer\n" for name in ("de", "do", "ee", "eo"))
    )


# RUNS

RUN_COSTS = []


# A deck that two benches build alike, as the lane and model benches do with the model's block
# runs at each corner, is simulated once: its results are kept under the content key of the deck,
# in which every included file stands as the hash of its content less its comment lines, with the
# simulator's own file.
DECK_CACHE = ROOT / "build" / "deck_cache"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)


def deck_key(folder, deck):
    """Content key of a deck run in folder. Fails on an included file that is missing."""
    digest = hashlib.sha256()
    for line in deck.splitlines(keepends=True):
        found = INCLUDE.match(line)
        if found:
            path = pathlib.Path(found.group(2).strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if not path.is_file():
                raise FileNotFoundError(f"the deck includes {path}, which is missing")
            # comment lines are left out, as the netlist that each bench is given names its bench
            content = "".join(text for text in path.read_text().splitlines(keepends=True)
                              if not text.lstrip().startswith("*"))
            line = f".{found.group(1).lower()} {hashlib.sha256(content.encode()).hexdigest()}{found.group(3)}\n"
        digest.update(line.encode())
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise FileNotFoundError("ngspice is not on PATH")
    state = os.stat(simulator)
    digest.update(f"{os.path.realpath(simulator)} {state.st_size} {state.st_mtime_ns}".encode())
    return digest.hexdigest()


def run_deck(folder, name, body, stop, vectors, initial="", level=None):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(spiceinit)
    data = folder / f"{name}.dat"
    if f" {STAND_IN_CLOCK} " in body:
        vectors = list(vectors) + [name for name in STAND_IN_VECTORS if name not in vectors]
    if data.exists():
        data.unlink()
    deck = (
        body
        + initial
        # Looser reltol and trtol with device bypass cut the lane's CPU time by about a third
        # and moved no clock or pad crossing by more than 3 ps against the defaults.
        + ".options klu minbreak=1e-13 reltol=2e-3 trtol=10 bypass=1\n"
        + f".save {' '.join(vectors)}\n"
        + f".tran 5p {stop:.5e} 0 20p\n"
        + ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        + f"wrdata {data.name} " + " ".join(vectors) + "\n"
        + ".endc\n.end\n"
    )
    (folder / f"{name}.sp").write_text(deck)
    try:
        key = deck_key(folder, spiceinit + deck)
    except FileNotFoundError as error:
        sys.exit(f"lane: {folder / name}.sp: {error}")
    DECK_CACHE.mkdir(parents=True, exist_ok=True)
    kept = DECK_CACHE / f"{key}.dat"
    # The lock is taken before the run slot, so a bench that waits for another's run holds none.
    with open(DECK_CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            shutil.copyfile(kept, data)
            shutil.copyfile(DECK_CACHE / f"{key}.log", folder / f"{name}.log")
            RUN_COSTS.append((f"{folder.name}/{name} (reused, run once for an identical deck)", 0.0, 0.0, stop, 0))
        else:
            with open(folder / f"{name}.log", "w") as log:
                result = kit.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, log=log, level=level)
            RUN_COSTS.append((f"{folder.name}/{name}", result.cpu_seconds, result.wall_seconds, stop, result.peak_bytes))
            if result.returncode != 0 or not data.exists():
                sys.exit(f"lane: ngspice failed on {folder / name}.sp, see {name}.log")
            for source, target in ((data, kept), (folder / f"{name}.log", DECK_CACHE / f"{key}.log")):
                partial = target.with_name(target.name + ".partial")
                shutil.copyfile(source, partial)
                os.replace(partial, target)
    return measure.read_wrdata(data, [v.lower() for v in vectors])


# TRAINING

def train_logic(corner_dir, model_file, ui=UI):
    """Codes that the logic finds for every lane when trained on the model of this corner."""
    out = corner_dir / "codes.json"
    out.unlink(missing_ok=True)
    command = [sys.executable, str(ROOT / "tb/train.py"), "--params", str(model_file), "--out", str(out)]
    if ui > UI:
        command.append("--half-speed")
    with open(corner_dir / "train.log", "w") as log:
        result = kit.run(command, cwd=ROOT, log=log)
    if result.returncode != 0 or not out.is_file():
        sys.exit(f"lane: the training run failed, see {corner_dir / 'train.log'}")
    codes = json.loads(out.read_text())
    for name in ("pi_code", "edge_code", "precharge_code", "lane_width", "model_shift_ui"):
        if len(codes.get(name, [])) != 16:
            sys.exit(f"lane: {out} has no 16 values of {name}")
    return codes


def drift_free_code(pi_phase_ui, code, shift_ui):
    """Code at which a lane without the model's skew and drift samples where the trained code
    sampled in the model, whose sampling instant had moved by shift_ui.

    The code is looked up in the PI table within half a UI of codes (16) of the plain
    code step, so that it stays on the same clock of the pair.
    """
    table = np.asarray(pi_phase_ui, dtype=float)
    if table.shape != (64,) or not np.all(np.isfinite(table)):
        raise ValueError("the PI table needs 64 finite phases")
    if not 0 <= code < 64 or not np.isfinite(shift_ui):
        raise ValueError(f"no drift-free code for code {code} and shift {shift_ui}")
    nominal = code + shift_ui * 32
    codes = np.arange(64)
    distance = np.abs((codes - nominal + 32) % 64 - 32)
    error = np.abs(measure.wrap(table - (table[code] + shift_ui)))
    error[distance > 16] = np.inf
    return int(np.argmin(error))


def predicted_offset(model_file, data_code, precharge):
    """Sampling offset from the pad-eye centre that the model predicts for these codes, in UI."""
    eye = model_file["eye"].get(str(precharge))
    if eye is None:
        raise ValueError(f"the model has no eye at pre-charge code {precharge}")
    return float(measure.wrap(model_file["pi_phase_ui"][data_code] - eye["centre_ui"]))


# WHOLE LANE

LANE_VECTORS = (
    ["v(tx_pad)", "v(rx_pad)", "v(p0)", "v(dclk)", "v(dclkb)", "v(lane_clk)"]
    + [f"v(r{k})" for k in range(4)]
    + [f"i(v{net})" for _, net in SUPPLIES]
)
LAUNCH_VECTORS = ["v(tx_pad)", "v(rx_pad)", "v(p0)"]


def lane_deck(corner_dir, bits, codes, t0, vdd, ui=UI):
    data_code, edge_code, precharge = codes
    return (
        header(corner_dir, ui)
        + clock_source(ui)
        + transmitter(bits, t0, vdd, precharge=precharge, ui=ui)
        + clock_wire()
        + receiver_clocks(data_code, edge_code, ui)
        + receiver_data("rx_pad")
    )


def launch_deck(corner_dir, bits, t0, vdd):
    return (
        header(corner_dir)
        + clock_source()
        + transmitter(bits, t0, vdd, post_static=True)
        + clock_wire()
        + data_wire_loads()
        + "Xcrx clk_rx_pad settle vss rx_clk vdd_rx_clk vss rx_clock_receiver\n"
    )


# The gate's synchroniser masters hold while clk_in is low, so the operating point can't settle
# them. They start as idle low leaves them.
GATE_START = ".ic v(xgate.sync1)={vdd} v(xgate.sync2)=0 v(xgate.sync3)={vdd} v(xgate.held)=0\n"

# p0 rises on the first clock edge from this start state
TX_START = GATE_START + ".ic v(xdiv.state_a)=0 v(xdiv.state_an)={vdd} v(xdiv.state_b)=0 v(xdiv.state_bn)={vdd}\n"


def run_lane(corner_dir, name, bits, codes, t0, vdd, ui=UI, level=None):
    """A transistor run of bits; codes is (data PI, edge PI, pre-charge), or None for the launch run,
    which runs at full speed only."""
    stop = t0 + (len(bits) // WORD + 4) * WORD * ui
    if codes is None:
        deck, vectors = launch_deck(corner_dir, bits, t0, vdd), LAUNCH_VECTORS
    else:
        deck, vectors = lane_deck(corner_dir, bits, codes, t0, vdd, ui), LANE_VECTORS
    return run_deck(corner_dir / name, "lane", deck, stop, vectors, TX_START, level)


def check_launch(time, waves, t0, vdd, ui=UI):
    edges = measure.rising_crossings(time, waves["v(p0)"], vdd / 2)
    if len(edges) < 4:
        sys.exit("lane: p0 does not toggle")
    miss = measure.wrap((edges[1] - t0) / (WORD * ui)) * WORD * ui
    if abs(miss) > 0.8e-9:
        sys.exit(f"lane: p0 rises {miss * 1e12:.0f} ps away from the data launch plan")
    check_stand_ins(time, waves, vdd, ui)


def pad_eye(time, pad, bits, first, count, t0, vdd, ui=UI):
    # bit n of the pattern leaves the serializer one p0 period after its word is launched
    best = None
    for latency in range(WORD, 3 * WORD):
        start = t0 + (latency + first) * ui
        height, phase = measure.inner_eye(time, pad, start, ui, bits[first:first + count], vdd / 2)[:2]
        if best is None or height > best[1]:
            best = (start, height, phase)

    # Fold again with the middle of the open run in the middle of the UI. The run is traced
    # over a UI either side of the best sampling point, because the top of a wide eye is flat
    # and its best point can sit near one end, where a fold around it would cut the run.
    labels = np.asarray(bits[first:first + count])
    offsets = best[2] + np.arange(-EYE_PHASES, EYE_PHASES + 1) / EYE_PHASES
    folded = measure.sample(time, pad, best[0] + (np.arange(count)[:, None] + offsets[None, :]) * ui)
    opened = (folded[labels == 1].min(axis=0) > vdd / 2) & (folded[labels == 0].max(axis=0) < vdd / 2)
    middle = best[2]
    if opened[EYE_PHASES]:
        closed = np.flatnonzero(~opened)
        low = closed[closed < EYE_PHASES].max(initial=-1) + 1
        high = closed[closed > EYE_PHASES].min(initial=len(opened)) - 1
        middle = (offsets[low] + offsets[high]) / 2
    start = best[0] + (middle - 0.5) * ui
    height, phase, width, centre = measure.inner_eye(time, pad, start, ui, bits[first:first + count], vdd / 2)
    if width == 0:
        centre = phase
    return start, {"height": height, "width": width, "centre": centre}


def received_bits(time, waves, vdd, ui=UI):
    edges = measure.rising_crossings(time, waves["v(lane_clk)"], vdd / 2)
    instants = edges[:-1] + 0.5 * WORD * ui
    samples = [measure.sample(time, waves[f"v(r{k})"], instants) > vdd / 2 for k in range(4)]
    return [int(samples[k][n]) for n in range(len(instants)) for k in range(4)]


# SPLIT PRBS7 BLOCK

def lane_runs(parts, tail=TAIL):
    """Patterns of the transistor runs that share the checked PRBS7 block.

    Each run opens with its own 1010 preamble. A later run first repeats the HISTORY bits
    before its share, unchecked, so every checked bit sees its true history. Each share is
    followed by FILL more bits of the sequence, and the first run closes with a 1010 tail of
    tail bits. Returns a list of (bits, first checked index, checked count).
    """
    # equal run lengths: the first share is shorter by the tail and longer by the history
    first_share = (CHECKED - (parts - 1) * (tail - HISTORY)) // parts if parts > 0 else 0
    if first_share <= HISTORY:
        raise ValueError(f"cannot split {CHECKED} bits into {parts} runs")
    prbs = list(measure.prbs7(CHECKED + FILL))
    preamble = [1, 0] * (PREAMBLE // 2)
    later = first_share + tail - HISTORY
    bounds = [0] + [first_share + later * k for k in range(parts - 1)] + [CHECKED]
    runs = []
    for index in range(parts):
        first, last = bounds[index], bounds[index + 1]
        lead = HISTORY if index else 0
        bits = preamble + prbs[first - lead:last] + prbs[last:last + FILL]
        if index == 0:
            bits += [1, 0] * (tail // 2)
        bits += [0] * (-len(bits) % WORD)
        runs.append((bits, PREAMBLE + lead, last - first))
    return runs


def lane_pattern():
    """The whole pattern as one run: preamble, checked block, fill and 1010 tail."""
    return lane_runs(1)[0][0]


def splice(pieces, ui=UI):
    """One waveform from the checked spans of several runs, laid end to end.

    pieces holds (time, value, start, count): the span of count UI from start is kept, with
    a margin of one UI before the first. The result starts its first checked bit where the
    first piece did.
    """
    times, values = [], []
    at = pieces[0][2]
    for index, (time, value, start, count) in enumerate(pieces):
        begin = start - ui if index == 0 else start
        stop = start + count * ui + (ui if index == len(pieces) - 1 else 0)
        keep = (time >= begin) & (time < stop)
        if not keep.any():
            raise ValueError(f"piece {index} holds no samples from {begin:.4g} to {stop:.4g} s")
        times.append(time[keep] - start + at)
        values.append(value[keep])
        at += count * ui
    return np.concatenate(times), np.concatenate(values)


# FIGURES

def lane_figures(runs, results, code, t0, vdd, ui=UI):
    """Figures of the transistor lane from the waveforms of its runs."""
    figures = {"bit_errors": 0, "bits_checked": 0}
    pieces, checked_bits, clock_edges = [], [], [[], []]
    joules, energy_bits = {}, 0
    start = None
    for (bits, first, count), (time, waves) in zip(runs, results):
        check_launch(time, waves, t0, vdd, ui)
        received = received_bits(time, waves, vdd, ui)
        sent = bits[first:first + count]
        _, errors, compared = measure.align(sent, received, len(received))
        figures["bit_errors"] += errors
        figures["bits_checked"] += compared

        # every run has the first run's timing, shifted by its own history bits
        if start is None:
            start, _ = pad_eye(time, waves["v(rx_pad)"], bits, first, count, t0, vdd, ui)
            run_start = start
        else:
            run_start = start + (first - runs[0][1]) * ui
        pieces.append((time, waves["v(rx_pad)"], run_start, count))
        checked_bits += sent
        for k, name in enumerate(("v(dclk)", "v(dclkb)")):
            edges = measure.rising_crossings(time, waves[name], vdd / 2, run_start)
            clock_edges[k] += list(edges[edges < run_start + count * ui])

        # energy over the whole words of the checked share, at the TX launch
        energy_from = t0 + (first // WORD + 1) * WORD * ui
        words = count // WORD - 1
        energy_to = energy_from + words * WORD * ui
        for block, net in SUPPLIES:
            used = measure.energy(time, np.full_like(time, vdd), waves[f"i(v{net})"], energy_from, energy_to)
            joules[block] = joules.get(block, 0.0) + used
        energy_bits += words * WORD

    time, pad = splice(pieces, ui)
    eye_start = pieces[0][2]
    height, _, width, centre = measure.inner_eye(time, pad, eye_start, ui, checked_bits, vdd / 2)
    first_eye, last_eye = measure.eye_drift(time, pad, eye_start, ui, checked_bits, vdd / 2)
    eye_centre = (eye_start / ui + (centre if width else 0.5)) % 1.0
    sampled = [measure.wrap(measure.phase_of(edges, ui) - eye_centre) for edges in clock_edges]
    mean_prbs = measure.mean_offset(time, pad, eye_start, eye_start + len(checked_bits) * ui, vdd / 2)

    # preamble and closing 1010 of the first run, where it carries a tail
    bits, first, count = runs[0]
    time, waves = results[0]
    pad = waves["v(rx_pad)"]
    mean_preamble = measure.mean_offset(time, pad, start - 16 * ui, start, vdd / 2)
    if len(bits) >= first + count + FILL + TAIL:
        tail_from = start + (count + FILL + 8) * ui
        tail_to = start + (count + FILL + TAIL) * ui
        mean_tail = measure.mean_offset(time, pad, tail_from, tail_to, vdd / 2)
        figures["mean_offset_1010_mv"] = mean_tail * 1e3
        figures["preamble_settled_mv"] = (mean_preamble - mean_tail) * 1e3

    figures.update({
        "mean_offset_prbs_mv": mean_prbs * 1e3,
        "mean_offset_preamble_mv": mean_preamble * 1e3,
        "pad_eye_height_mv": height * 1e3,
        "pad_eye_width_ui": width,
        "eye_first_mv": first_eye * 1e3,
        "eye_last_mv": last_eye * 1e3,
        "eye_drift_mv": (first_eye - last_eye) * 1e3,
        "pi_code": code,
        "sampling_offset_ui": sum(sampled) / 2,
        "sampling_offset_clk_ui": sampled[0],
        "sampling_offset_clkb_ui": sampled[1],
    })
    per_block = {block: used / energy_bits for block, used in joules.items()}
    return figures, per_block


def trained_lane(corner_dir, model_file, codes, runs, t0, vdd, ui=UI):
    """The transistor runs at the codes trained on the model, and their figures and energies by block."""
    # The trained codes carry the model's skew and drift of this lane, which the transistor lane lacks.
    shift = codes["model_shift_ui"][LANE_UNDER_TEST]
    trained = (codes["pi_code"][LANE_UNDER_TEST], codes["edge_code"][LANE_UNDER_TEST])
    data_code, edge_code = (drift_free_code(model_file["pi_phase_ui"], code, shift) for code in trained)
    precharge = codes["precharge_code"][LANE_UNDER_TEST]
    predicted = predicted_offset(model_file, data_code, precharge)

    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        jobs = [pool.submit(run_lane, corner_dir, f"prbs{index}", bits, (data_code, edge_code, precharge), t0, vdd, ui)
                for index, (bits, _, _) in enumerate(runs)]
        results = [job.result() for job in jobs]
    figures, per_block = lane_figures(runs, results, data_code, t0, vdd, ui)
    figures.update({"precharge_code": precharge, "trained_pi_code": trained[0], "trained_edge_code": trained[1],
                    "model_shift_ui": shift, "edge_code": edge_code, "sampling_offset_predicted_ui": predicted,
                    "sampling_offset_error_ui": figures["sampling_offset_ui"] - predicted})
    return figures, per_block


# PRINTING

def print_runs():
    for name, cpu, wall, stop, peak in RUN_COSTS:
        print(f"run {name}: {cpu:.0f} CPU s, {wall:.0f} s wall, {stop * 1e9:.0f} ns, {cpu / (stop * 1e9):.2f} CPU s/ns, "
              f"{peak / 1e6:.0f} MB peak")


def print_codes(codes, figures):
    print(f"train_fail = {codes['train_fail']}")
    print(f"lane_width_codes = {codes['lane_width'][LANE_UNDER_TEST]}")
    print(f"precharge_code = {figures['precharge_code']}")
    print(f"trained_pi_code = {figures['trained_pi_code']}")
    print(f"trained_edge_code = {figures['trained_edge_code']}")
    print(f"model_shift_ui = {figures['model_shift_ui']:.4f}")
    print(f"edge_code = {figures['edge_code']}")
    for name in ("bit_errors", "bits_checked", "pi_code"):
        print(f"{name} = {figures[name]}")


def print_eye(figures):
    for name in ("mean_offset_prbs_mv", "mean_offset_1010_mv", "mean_offset_preamble_mv", "preamble_settled_mv",
                 "eye_first_mv", "eye_last_mv", "eye_drift_mv"):
        if name in figures:
            print(f"{name} = {figures[name]:.2f}")
    print(f"pad_eye_height_mv = {figures['pad_eye_height_mv']:.1f}")
    print(f"pad_eye_width_ui = {figures['pad_eye_width_ui']:.3f}")


def print_sampling(figures):
    for name in ("sampling_offset_ui", "sampling_offset_clk_ui", "sampling_offset_clkb_ui",
                 "sampling_offset_predicted_ui", "sampling_offset_error_ui"):
        print(f"{name} = {figures[name]:.4f}")


def print_stand_ins(ui=UI):
    """The stand-ins' launch timing, the table's and the worst measured of every run."""
    launch = launch_timing(ui)
    print(f"launch timing from the {LAUNCH_RUN}, {speed(ui)} speed")
    if not STAND_IN_TIMING:
        sys.exit("lane: no run timed the stand-ins")
    targets = [("insertion", launch.insertion)] + [(f"port_d{k}", launch.ports[k]) for k in range(WORD)]
    for name, target in targets:
        worst = max((timing[name] for timing in STAND_IN_TIMING), key=lambda value: abs(value - target))
        print(f"tx_{name}_table_ps = {target * 1e12:.0f}")
        print(f"tx_{name}_ps = {worst * 1e12:.1f}")


def print_energy(per_block):
    for block, joules in per_block.items():
        print(f"energy_{block}_pj = {joules * 1e12:.3f}")
    print(f"energy_pj_per_bit = {sum(per_block.values()) * 1e12:.3f}")


def print_cpu(runs):
    lane_cpu = sum(cpu for name, cpu, _, _, _ in RUN_COSTS if name.startswith("prbs"))
    lane_bits = sum(len(bits) for bits, _, _ in runs)
    kit.print_usage()
    print(f"cpu_seconds_per_bit = {lane_cpu / lane_bits:.2f}")


def corner_setup():
    """Corner name, run folder with the kit cells written into it, and supply."""
    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    (corner_dir / "kit_cells.spice").write_text(
        kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]))
    return env("SIGNOFF_CORNER"), corner_dir, float(env("SIGNOFF_VDD"))


def main():
    import characterise
    import energy_blocks
    from model import characterise as model_eye
    from model import energy

    corner, corner_dir, vdd = corner_setup()
    t0 = FIRST_CLOCK + P0_DELAY
    runs = lane_runs(LANE_RUNS)

    # MODEL, TRAINING, LAUNCH AND BLOCK ENERGIES
    # The launch run holds the post tap static and gives the main tap's near-end swing. It and
    # the block energies need no model, so they run beside its characterisation and the training,
    # and they wait behind the runs on the way to the PRBS runs, which are needed first.
    short = runs[0][0][:PREAMBLE + 64]
    short += [0] * (-len(short) % WORD)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        launch = pool.submit(run_lane, corner_dir, "launch", short, None, t0, vdd, UI, kit.NORMAL)
        blocks = pool.submit(energy_blocks.characterise, corner_dir / "energy", vdd, kit.NORMAL)
        model = characterise.build(corner_dir / "model", vdd, corner)
        model_file = json.loads((corner_dir / "model" / "model.json").read_text())
        codes = train_logic(corner_dir, corner_dir / "model" / "model.json")

        # WHOLE LANE AT THE TRAINED CODES
        figures, per_block = trained_lane(corner_dir, model_file, codes, runs, t0, vdd)
        time, waves = launch.result()
        blocks = blocks.result()
    check_launch(time, waves, t0, vdd)
    start, _ = pad_eye(time, waves["v(rx_pad)"], short, PREAMBLE, 64, t0, vdd)

    # Last 16 preamble bits at the near end. Each level is read 0.1 UI ahead of the next
    # crossing, because the near-end edge starts some 80 ps before it crosses VDD/2.
    preamble_end = start - 2 * UI
    near_swing = measure.settled_swing(time, waves["v(tx_pad)"], preamble_end - 16 * UI, preamble_end, vdd / 2, 0.1 * UI)
    figures["near_end_swing_mv"] = near_swing * 1e3

    # MODEL AGAINST THE TRANSISTORS
    pattern = lane_pattern()
    precharge = figures["precharge_code"]
    model_height = model_eye.lane_eye_height_mv(model, pattern, PREAMBLE, CHECKED, code=precharge)
    checked = pattern[PREAMBLE:PREAMBLE + CHECKED]
    lane_energy = sum(per_block.values()) * 1e12
    model_energy = energy.slice_energy_pj_per_bit(blocks, checked)

    print_runs()
    print(f"corner {corner}, lane {LANE_UNDER_TEST} of the trained bus, lane runs {len(runs)}")
    print_codes(codes, figures)
    print_eye(figures)
    print(f"model_eye_height_mv = {model_height:.1f}")
    print(f"model_error_pct = {100 * (model_height - figures['pad_eye_height_mv']) / figures['pad_eye_height_mv']:.2f}")
    print(f"near_end_swing_mv = {figures['near_end_swing_mv']:.1f}")
    print(f"near_end_swing_target_mv = {NEAR_END_TARGET * 1e3:.0f}")
    print_sampling(figures)
    print_stand_ins()
    print_energy(per_block)
    print(f"energy_model_pj_per_bit = {model_energy:.3f}")
    print(f"energy_model_error_pct = {100 * (model_energy - lane_energy) / lane_energy:.2f}")
    print(f"energy_bus_model_pj_per_bit = {energy.bus_energy_pj_per_bit(blocks, checked):.3f}")
    print_cpu(runs)


def main_half():
    import characterise

    corner, corner_dir, vdd = corner_setup()
    t0 = FIRST_CLOCK + P0_DELAY
    # The 1010 tail is left out, because it would lengthen every run by a tenth once the split
    # evens them out, and its mean figures are those of the full-speed lane's rows.
    runs = lane_runs(HALF_LANE_RUNS, tail=0)

    # MODEL IN HALF-SPEED MODE
    characterise.build(corner_dir / "model", vdd, corner, HALF_UI)
    model_file = json.loads((corner_dir / "model" / "model.json").read_text())

    # TRAINING AND THE WHOLE LANE AT THE CODES FOUND
    codes = train_logic(corner_dir, corner_dir / "model" / "model.json", HALF_UI)
    figures, per_block = trained_lane(corner_dir, model_file, codes, runs, t0, vdd, HALF_UI)

    print_runs()
    print(f"corner {corner}, half speed at {1e-9 / HALF_UI:g} Gb/s, lane {LANE_UNDER_TEST} of the trained bus, "
          f"lane runs {len(runs)}")
    print_codes(codes, figures)
    print_eye(figures)
    print_sampling(figures)
    print_stand_ins(HALF_UI)
    print_energy(per_block)
    print_cpu(runs)


def run_model():
    import characterise

    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    figures = characterise.run(corner_dir, float(env("SIGNOFF_VDD")), env("SIGNOFF_CORNER"))
    print_runs()
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    # the block runs import this file as `lane`, and their runs must land in the same RUN_COSTS
    sys.modules.setdefault("lane", sys.modules[__name__])
    stage = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if stage in ("lane", "half"):
        kit.priority = kit.URGENT
    if stage == "model":
        run_model()
    elif stage == "lane":
        main()
    elif stage == "half":
        main_half()
    else:
        sys.exit(f"lane: unknown stage {stage!r}, expected model, lane or half")
