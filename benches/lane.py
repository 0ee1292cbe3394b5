#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from kit import kit_cells  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

UI = 1e-9
WORD = 4
PREAMBLE = 48
CHECKED = 127
FILL = 9
TAIL = 40
CODE_DEFAULT = 11
CODE_WORKERS = 4
FIRST_CLOCK = 1e-9
P0_DELAY = 0.4e-9
PI_PERIOD = 2 * UI
CODE_HOLD = 5 * PI_PERIOD
SWEEP_SETTLE = 25e-9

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
    ("rx_clock_receiver", "vdd_rx_clk"),
    ("rx_clock_divider", "vdd_rx_div"),
    ("phase_interpolator", "vdd_pi"),
    ("slicer", "vdd_slicer"),
    ("reference_divider", "vdd_ref"),
    ("rx_demux", "vdd_demux"),
]


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"lane: {name} is not set")
    return value


def bits_to_pwl(bits, start, step, high, edge=40e-12):
    # bit n holds from start + n step; bits already under way at time zero give the first level
    first = max(0, min(len(bits) - 1, int(np.floor(-start / step)))) if start < 0 else 0
    points = [(0.0, high * bits[first])]
    for index in range(first + 1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = start + index * step
            points += [(at, high * bits[index - 1]), (at + edge, high * bits[index])]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def lane_pattern():
    prbs = measure.prbs7(CHECKED + FILL)
    return [1, 0] * (PREAMBLE // 2) + list(prbs) + [1, 0] * (TAIL // 2)


def code_bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


# DECK PIECES

def header(corner_dir):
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
    return "\n".join(lines) + "\n"


def tie(bit, rail):
    return rail if bit else "vss"


def clock_source():
    period = UI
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
        + " ".join(tie(b, "vdd_clk_drv") for b in code_bits(CODE_DEFAULT, 5))
        + " clk_tx_pad vdd_clk_drv vss sc_driver\n"
        "Xesd_ctx clk_tx_pad vdd_pad vss pad_esd\n"
        f"Xch_clk caq_near clk_tx_pad cbq_near caq_far clk_rx_pad cbq_far vss channel_ladder\n"
        + quiet
        + "Xesd_crx clk_rx_pad vdd_pad vss pad_esd\n"
    )


def code_pins(codes, prefix, vdd):
    # Static codes are tied to the rails. A sweep steps the codes through kit buffers, the first
    # from time zero through the settling time and each later one from its own window.
    if len(codes) == 1:
        return " ".join(tie(b, "vdd_pi") for b in code_bits(codes[0], 6)), ""
    sources = ""
    for k in range(6):
        values = [code_bits(code, 6)[k] for code in codes]
        pwl = bits_to_pwl(values, SWEEP_SETTLE, CODE_HOLD, vdd)
        sources += (
            f"V{prefix}{k} {prefix}{k}_src 0 {pwl}\n"
            f"X{prefix}buf{k} {prefix}{k}_src vss vss vdd_bench vdd_bench {prefix}{k} sky130_fd_sc_hd__buf_2\n"
        )
    return " ".join(f"{prefix}{k}" for k in range(6)), sources


def receiver_clocks(codes, vdd):
    data, data_sources = code_pins(codes, "dcode", vdd)
    edge, edge_sources = code_pins([(code + 16) % 64 for code in codes], "ecode", vdd)
    return (
        data_sources
        + edge_sources
        + "Xcrx clk_rx_pad rx_clk vdd_rx_clk vss rx_clock_receiver\n"
        "Xrdiv rx_clk ii qq iib qqb vdd_rx_div vss rx_clock_divider\n"
        f"Xpi_data ii qq iib qqb {data} vss dclk dclkb vdd_pi vss phase_interpolator\n"
        f"Xpi_edge ii qq iib qqb {edge} vss eclk eclkb vdd_pi vss phase_interpolator\n"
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


def transmitter(bits, t0, vdd):
    words = len(bits) // WORD
    rtl = ""
    for k in range(WORD):
        values = [bits[WORD * n + k] for n in range(words)]
        # Each word is launched on p0's rise; D moves half a p0 period ahead of it.
        pwl = bits_to_pwl(values, t0 - 2 * UI, WORD * UI, vdd)
        rtl += (
            f"Vd{k} d{k}_src 0 {pwl}\n"
            f"Xdbuf{k} d{k}_src vss vss vdd_bench vdd_bench d{k}_in sky130_fd_sc_hd__buf_2\n"
            f"Xrtl_d{k} p0 d{k}_in vss vss vdd_bench vdd_bench d{k} sky130_fd_sc_hd__dfxtp_1\n"
        )
    neighbours = ""
    for side, seed in (("na", 0x35), ("nb", 0x5A)):
        pattern = list(measure.prbs7(len(bits) + 8, seed=seed))
        pwl = bits_to_pwl(pattern, t0 + WORD * UI + 0.3 * UI - 8 * UI, UI, vdd)
        neighbours += (
            f"V{side} {side}_src 0 {pwl}\n"
            f"R{side} {side}_src {side}_mid 200\nC{side} {side}_mid {side}_near 220f\n"
            f"R{side}b {side}_near mid 100k\nXesd_{side} {side}_far vdd_bench vss pad_esd\n"
        )
    codes = " ".join(tie(b, "vdd_tx_drv") for b in code_bits(CODE_DEFAULT, 5))
    return (
        "Xdiv tx_clk p0 p1 p2 p3 vdd_tx_div vss tx_clock_divider\n"
        + rtl
        + "Xret d0 d1 d2 d3 p0 p1 p2 p3 m0 m1 m2 m3 s0 s1 s2 s3 vdd_tx_ret vss tx_retimer\n"
        "Xser_main m0 m1 m2 m3 p0 p1 p2 p3 ser_main vdd_tx_ser vss tx_serializer\n"
        "Xser_post s0 s1 s2 s3 p0 p1 p2 p3 ser_post vdd_tx_ser vss tx_serializer\n"
        "Xpre_main ser_main up upb dn dnb vdd_tx_pre vss tx_predriver\n"
        "Xpre_post ser_post pup pupb pdn pdnb vdd_tx_pre vss tx_predriver\n"
        f"Xdrv up upb dn dnb pup pupb pdn pdnb {codes} tx_pad vdd_tx_drv vss sc_driver\n"
        "Xesd_tx tx_pad vdd_pad vss pad_esd\n"
        f"Xch na_near tx_pad nb_near na_far rx_pad nb_far vss channel_ladder\n"
        + neighbours
        + "Xesd_rx rx_pad vdd_pad vss pad_esd\n"
    )


# RUNS

def run_deck(folder, name, body, stop, vectors, initial=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    deck = (
        body
        + initial
        + ".options klu minbreak=1e-13\n"
        + f".tran 5p {stop:.5e} 0 20p\n"
        + ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        + f"wrdata {data.name} " + " ".join(vectors) + "\n"
        + ".endc\n.end\n"
    )
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not data.exists():
        sys.exit(f"lane: ngspice failed on {folder / name}.sp, see {name}.log")
    return measure.read_wrdata(data, [v.lower() for v in vectors])


# CLOCK PATH AT EVERY CODE

def clock_path_deck(corner_dir, codes, vdd):
    return (
        header(corner_dir)
        + clock_source()
        + clock_wire()
        + receiver_clocks(codes, vdd)
        + receiver_data("ref")
    )


def clock_phases(corner_dir, vdd):
    # Each run settles the clock wire once and then steps through its share of the codes.
    # A code is held for five PI periods and the clk and clkb rises of the last two are
    # kept, as a code step disturbs the PI's output for up to three periods.
    def one(first):
        codes = list(range(first, first + 64 // CODE_WORKERS))
        folder = corner_dir / f"codes{first:02d}"
        stop = SWEEP_SETTLE + len(codes) * CODE_HOLD
        time, waves = run_deck(folder, "clock", clock_path_deck(corner_dir, codes, vdd), stop,
                               ["v(dclk)", "v(dclkb)"])
        rows = []
        for index, code in enumerate(codes):
            start = SWEEP_SETTLE + index * CODE_HOLD
            phases = []
            for name in ("v(dclk)", "v(dclkb)"):
                edges = measure.rising_crossings(time, waves[name], vdd / 2, start + 3 * PI_PERIOD)
                edges = edges[edges < start + CODE_HOLD][-2:]
                if len(edges) != 2 or abs(edges[1] - edges[0] - PI_PERIOD) > 0.05 * PI_PERIOD:
                    sys.exit(f"lane: no steady {name} in the window of code {code}")
                phases.append(measure.phase_of(edges, UI))
            rows.append((code, *phases))
        return rows

    with concurrent.futures.ThreadPoolExecutor(CODE_WORKERS) as pool:
        return sorted(row for rows in pool.map(one, range(0, 64, 64 // CODE_WORKERS)) for row in rows)


# WHOLE LANE

LANE_VECTORS = (
    ["v(tx_pad)", "v(rx_pad)", "v(p0)", "v(dclk)", "v(dclkb)", "v(lane_clk)"]
    + [f"v(r{k})" for k in range(4)]
    + [f"i(v{net})" for _, net in SUPPLIES]
)
LAUNCH_VECTORS = ["v(tx_pad)", "v(rx_pad)", "v(p0)"]


def lane_deck(corner_dir, bits, code, t0, vdd):
    return (
        header(corner_dir)
        + clock_source()
        + transmitter(bits, t0, vdd)
        + clock_wire()
        + receiver_clocks([code], vdd)
        + receiver_data("rx_pad")
    )


def launch_deck(corner_dir, bits, t0, vdd):
    # the receiver's input gates stand as capacitors, as nothing here clocks them
    return (
        header(corner_dir)
        + clock_source()
        + transmitter(bits, t0, vdd)
        + clock_wire()
        + "Cslicer_inputs rx_pad vss 20f\nCclock_input clk_rx_pad vss 5f\n"
    )


# p0 rises on the first clock edge from this start state
TX_START = ".ic v(xdiv.state_a)=0 v(xdiv.state_an)={vdd} v(xdiv.state_b)=0 v(xdiv.state_bn)={vdd}\n"


def run_lane(corner_dir, name, bits, code, t0, vdd):
    stop = t0 + (len(bits) // WORD + 4) * WORD * UI
    if code is None:
        deck, vectors = launch_deck(corner_dir, bits, t0, vdd), LAUNCH_VECTORS
    else:
        deck, vectors = lane_deck(corner_dir, bits, code, t0, vdd), LANE_VECTORS
    return run_deck(corner_dir / name, "lane", deck, stop, vectors, TX_START)


def check_launch(time, waves, t0, vdd):
    edges = measure.rising_crossings(time, waves["v(p0)"], vdd / 2)
    if len(edges) < 4:
        sys.exit("lane: p0 does not toggle")
    miss = measure.wrap((edges[1] - t0) / (WORD * UI)) * WORD * UI
    if abs(miss) > 0.8e-9:
        sys.exit(f"lane: p0 rises {miss * 1e12:.0f} ps away from the data launch plan")


def pad_eye(time, pad, bits, first, count, t0, vdd):
    # bit n of the pattern leaves the serializer one p0 period after its word is launched
    best = None
    for latency in range(WORD, 3 * WORD):
        start = t0 + (latency + first) * UI
        height, phase = measure.inner_eye(time, pad, start, UI, bits[first:first + count], vdd / 2)[:2]
        if best is None or height > best[1]:
            best = (start, height, phase)

    # fold again with the best sampling point in the middle of the UI
    start = best[0] + (best[2] - 0.5) * UI
    height, phase, width, centre = measure.inner_eye(time, pad, start, UI, bits[first:first + count], vdd / 2)
    if width == 0:
        centre = phase
    return start, {"height": height, "width": width, "centre": centre}


def received_bits(time, waves, vdd):
    edges = measure.rising_crossings(time, waves["v(lane_clk)"], vdd / 2)
    instants = edges[:-1] + 0.5 * WORD * UI
    samples = [measure.sample(time, waves[f"v(r{k})"], instants) > vdd / 2 for k in range(4)]
    return [int(samples[k][n]) for n in range(len(instants)) for k in range(4)]


def main():
    corner = env("SIGNOFF_CORNER")
    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    (corner_dir / "kit_cells.spice").write_text(
        kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]))
    bits = lane_pattern()
    t0 = FIRST_CLOCK + P0_DELAY

    # data launch: pad-eye centre against the 1 GHz source
    short = bits[:PREAMBLE + 64]
    short += [0] * (-len(short) % WORD)
    time, waves = run_lane(corner_dir, "launch", short, None, t0, vdd)
    check_launch(time, waves, t0, vdd)
    start, eye = pad_eye(time, waves["v(rx_pad)"], short, PREAMBLE, 64, t0, vdd)
    centre = (start / UI + eye["centre"]) % 1.0
    print(f"launch pad eye {eye['height'] * 1e3:.1f} mV {eye['width']:.3f} UI, centre phase {centre:.3f} UI")

    # clock path: choose the code that centres both data slicers
    phases = clock_phases(corner_dir, vdd)
    choice = min(phases, key=lambda p: max(abs(measure.wrap(p[1] - centre)), abs(measure.wrap(p[2] - centre))))
    code = choice[0]
    predicted = (measure.wrap(choice[1] - centre) + measure.wrap(choice[2] - centre)) / 2
    with open(corner_dir / "clock_phases.csv", "w") as table:
        table.write("code,clk_phase_ui,clkb_phase_ui\n")
        table.writelines(f"{c},{a:.4f},{b:.4f}\n" for c, a, b in phases)

    # whole lane at the chosen code
    time, waves = run_lane(corner_dir, "prbs", bits, code, t0, vdd)
    check_launch(time, waves, t0, vdd)
    received = received_bits(time, waves, vdd)
    lag, errors, compared = measure.align(bits[PREAMBLE:PREAMBLE + CHECKED], received, len(received))

    pad = waves["v(rx_pad)"]
    start, eye = pad_eye(time, pad, bits, PREAMBLE, CHECKED, t0, vdd)
    first, last = measure.eye_drift(time, pad, start, UI, bits[PREAMBLE:PREAMBLE + CHECKED], vdd / 2)
    eye_centre = (start / UI + eye["centre"]) % 1.0
    checked_from, checked_to = start, start + CHECKED * UI
    clock_edges = [measure.rising_crossings(time, waves[name], vdd / 2, checked_from) for name in ("v(dclk)", "v(dclkb)")]
    clock_edges = [e[e < checked_to] for e in clock_edges]
    sampled = [measure.wrap(measure.phase_of(e, UI) - eye_centre) for e in clock_edges]
    offset = sum(sampled) / 2

    tail_from = start + (len(bits) - PREAMBLE - TAIL + 8) * UI
    tail_to = start + (len(bits) - PREAMBLE) * UI
    mean_prbs = measure.mean_offset(time, pad, checked_from, checked_to, vdd / 2)
    mean_preamble = measure.mean_offset(time, pad, checked_from - 16 * UI, checked_from, vdd / 2)
    mean_tail = measure.mean_offset(time, pad, tail_from, tail_to, vdd / 2)

    # Last 16 preamble bits at the near end. Each level is read 0.1 UI ahead of the next
    # crossing, because the near-end edge starts some 80 ps before it crosses VDD/2.
    preamble_end = start - 2 * UI
    near_swing = measure.settled_swing(time, waves["v(tx_pad)"], preamble_end - 16 * UI, preamble_end, vdd / 2, 0.1 * UI)

    # energy over whole words of the checked block, at the TX launch
    energy_from = t0 + (PREAMBLE // WORD + 1) * WORD * UI
    energy_to = energy_from + 32 * WORD * UI
    per_block = {}
    for block, net in SUPPLIES:
        joules = measure.energy(time, np.full_like(time, vdd), waves[f"i(v{net})"], energy_from, energy_to)
        per_block[block] = per_block.get(block, 0.0) + joules / 128
    total = sum(per_block.values())

    print(f"corner {corner}, pi code {code}, lag {lag}")
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {compared}")
    print(f"mean_offset_prbs_mv = {mean_prbs * 1e3:.2f}")
    print(f"mean_offset_1010_mv = {mean_tail * 1e3:.2f}")
    print(f"mean_offset_preamble_mv = {mean_preamble * 1e3:.2f}")
    print(f"pad_eye_height_mv = {eye['height'] * 1e3:.1f}")
    print(f"pad_eye_width_ui = {eye['width']:.3f}")
    print(f"eye_first_mv = {first * 1e3:.1f}")
    print(f"eye_last_mv = {last * 1e3:.1f}")
    print(f"eye_drift_mv = {(first - last) * 1e3:.2f}")
    print(f"near_end_swing_mv = {near_swing * 1e3:.1f}")
    print(f"pi_code = {code}")
    print(f"sampling_offset_ui = {offset:.4f}")
    print(f"sampling_offset_clk_ui = {sampled[0]:.4f}")
    print(f"sampling_offset_clkb_ui = {sampled[1]:.4f}")
    print(f"sampling_offset_predicted_ui = {predicted:.4f}")
    print(f"sampling_offset_error_ui = {offset - predicted:.4f}")
    for block, joules in per_block.items():
        print(f"energy_{block}_pj = {joules * 1e12:.3f}")
    print(f"energy_pj_per_bit = {total * 1e12:.3f}")


def run_model():
    from model import characterise

    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    figures = characterise.run(corner_dir, float(env("SIGNOFF_VDD")), env("SIGNOFF_CORNER"))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    stage = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if stage == "model":
        run_model()
    elif stage == "lane":
        main()
    else:
        sys.exit(f"lane: unknown stage {stage!r}, expected model or lane")
