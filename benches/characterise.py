import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import slicer  # noqa: E402
from model import characterise as model_eye  # noqa: E402
from model import eye, pulse  # noqa: E402

UI = lane.UI
WORD = lane.WORD
PREAMBLE = lane.PREAMBLE
PHASES = pulse.PHASES
CLOCK_CHUNKS = 1       # each run settles at its own first code, so a split moves the PI table
PRBS_BLOCKS = [(0, 96)]


# LAUNCH RUN

def launch_patterns(prbs_from, prbs_count):
    """A 1010 preamble and a block of the lane's PRBS7, padded to whole words, with the lane's neighbours."""
    data = [1, 0] * (PREAMBLE // 2) + list(measure.prbs7(prbs_from + prbs_count)[prbs_from:])
    data += [0] * (-len(data) % WORD)
    return data, lane.neighbour_bits(data)


LAUNCH_VECTORS = ["v(tx_pad)", "v(rx_pad)", "v(p0)", "v(na_near)", "v(nb_near)"]


def launch_deck(corner_dir, bits, neighbours, t0, vdd, ui=UI):
    # The clock predriver stays as the gate's load. The driver copy and clock wire behind it
    # are left out to save run time, as they do not couple to the data wire.
    return (
        lane.header(corner_dir, ui)
        + lane.clock_source(ui)
        + lane.transmitter(bits, t0, vdd, neighbours=neighbours, ui=ui)
        + "Xpre_clk tx_clk cup cupb cdn cdnb vdd_clk_pre vss tx_predriver\n"
        + lane.data_wire_loads()
    )


def run_launch(corner_dir, name, bits, neighbours, t0, vdd, ui=UI):
    stop = t0 + (len(bits) // WORD + 4) * WORD * ui
    deck = launch_deck(corner_dir, bits, neighbours, t0, vdd, ui)
    time, waves = lane.run_deck(corner_dir / name, "launch", deck, stop, LAUNCH_VECTORS, lane.TX_START)
    lane.check_launch(time, waves, t0, vdd, ui)
    return time, waves


def launch_record(time, waves, t0, data, neighbours, first_row, ui=UI):
    """The launch run's waves on the model's fine grid, over the whole UIs after t0."""
    whole = int((time[-1] - t0) / ui) + 1
    while t0 + whole * ui > time[-1]:
        whole -= 1
    instants = t0 + (np.arange(whole)[:, None] + np.arange(PHASES)[None, :] / PHASES) * ui
    samples = {name: measure.sample(time, wave, instants) for name, wave in waves.items() if name != "time"}
    return pulse.Record(samples, t0, np.asarray(data), neighbours, first_row, ui)


def near_end_delay(records, raws, wave, source):
    """Delay in UI from a source's bit start to its edge at a near-end node.

    The whole UI comes from the correlation peak, the fraction from the crossings of the node's
    own mean, which are sharp at the near end.
    """
    lag, phase = pulse.cursor(records, wave, source)
    crossings = []
    for record, (time, waves) in zip(records, raws):
        values = waves[wave]
        crossings.append(measure.crossings(time, values, float(np.mean(values))) - record.t0)
    fraction = measure.phase_of(np.concatenate(crossings), records[0].ui)
    guess = lag + phase / PHASES - 0.5
    return guess + measure.wrap(fraction - guess)


# CLOCK PATH

# When settle opens at 40 ns the clock receiver's coupling node is still off where it ends, and
# the PI phases move while that decays. With the driver whose lines pre-charge in their own idle
# phase they still moved 8.7 ps over 56 to 96 ns at slow, against 2.7 ps before, decaying with
# about 25 ns, so codes are read after a wait of 96 ns, which the check below holds. The lane's
# sequencer trains long after start-up.
SETTLE_WAIT = 96e-9
SWEEP_START = lane.SETTLE_OPEN + SETTLE_WAIT
SETTLED_DRIFT_PS = 5.0            # largest phase move over the last 40 ns of the wait
CODE_PERIODS = 4                  # PI periods a code is held; the last one is read
HALF_CODE_PERIODS = 3
PI_PERIOD = 2 * UI
EDGE_OFFSET = pulse.EDGE_OFFSET
HALF_TURN = pulse.HALF_TURN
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


def sweep_timing(ui=UI):
    """Start of the code sweep, the hold of each code and the PI period."""
    periods = CODE_PERIODS if ui == UI else HALF_CODE_PERIODS
    return lane.settle_open(ui) + SETTLE_WAIT, periods * 2 * ui, 2 * ui


def code_sources(codes, prefix, vdd, ui=UI):
    start, hold, _ = sweep_timing(ui)
    sources = ""
    for k in range(6):
        values = [(code >> k) & 1 for code in codes]
        pwl = lane.bits_to_pwl(values, start, hold, vdd)
        sources += (f"V{prefix}{k} {prefix}{k}_src 0 {pwl}\n"
                    f"X{prefix}buf{k} {prefix}{k}_src vss vss vdd_bench vdd_bench {prefix}{k} sky130_fd_sc_hd__buf_2\n")
    return " ".join(f"{prefix}{k}" for k in range(6)), sources


def clock_path_deck(corner_dir, codes, vdd, ui=UI):
    data, data_sources = code_sources(codes, "dcode", vdd, ui)
    edge, edge_sources = code_sources([(code + EDGE_OFFSET) % 64 for code in codes], "ecode", vdd, ui)
    half = lane.half_speed_pin(ui)
    return (
        lane.header(corner_dir, ui)
        + lane.clock_source(ui)
        + lane.clock_wire()
        + data_sources + edge_sources
        + "Xcrx clk_rx_pad settle vss rx_clk vdd_rx_clk vss rx_clock_receiver\n"
        + "Xrdiv rx_clk ii qq iib qqb vdd_rx_div vss rx_clock_divider\n"
        + f"Xpi_data ii qq iib qqb {data} {half} dclk dclkb vdd_pi vss phase_interpolator\n"
        + f"Xpi_edge ii qq iib qqb {edge} {half} eclk eclkb vdd_pi vss phase_interpolator\n"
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


def clock_phases(corner_dir, name, codes, vdd, ui=UI):
    """Phase in UI (absolute time modulo one UI) of the clk and clkb rises at each code, the data PI
    at the codes given and the edge PI EDGE_OFFSET codes ahead, and the codes whose last held
    period had no rise of one of them."""
    start, hold, _ = sweep_timing(ui)
    stop = start + len(codes) * hold
    vectors = [vector for pair in PI_OUTPUTS.values() for vector in pair]
    deck = clock_path_deck(corner_dir, codes, vdd, ui)
    time, waves = lane.run_deck(corner_dir / name, "clock", deck, stop, vectors)
    drift = settle_drift_ps(time, waves, vdd, ui)
    if drift > SETTLED_DRIFT_PS * ui / UI:
        raise pulse.PulseError(f"the PI phase still moved {drift:.1f} ps over the last 40 ns before the sweep "
                               f"in {name}, so the clock path has not settled")
    rows, late = sweep_phases(time, waves, codes, vdd, PI_OUTPUTS["data"], ui)
    edge_rows, edge_late = sweep_phases(time, waves, [(code + EDGE_OFFSET) % 64 for code in codes], vdd,
                                        PI_OUTPUTS["edge"], ui)
    return rows + edge_rows, late + edge_late


def settle_drift_ps(time, waves, vdd, ui=UI):
    """Largest move of a PI output's rises from the first to the last 8 ns of the 40 ns before
    the sweep, while both PIs still hold their first code."""
    start = sweep_timing(ui)[0]
    moves = []
    for vector in (PI_OUTPUTS["data"][0], PI_OUTPUTS["edge"][0]):
        edges = measure.rising_crossings(time, waves[vector], vdd / 2, start - 40e-9)
        early = edges[edges < start - 32e-9]
        recent = edges[(edges >= start - 8e-9) & (edges < start)]
        if not len(early) or not len(recent):
            raise pulse.PulseError(f"no {vector} rise to check the clock path's settling by")
        moves.append(abs(measure.wrap(measure.phase_of(recent, ui) - measure.phase_of(early, ui))) * ui * 1e12)
    return max(moves)


def sweep_phases(time, waves, codes, vdd, vectors=PI_OUTPUTS["data"], ui=UI):
    # The last rise of each hold is kept. A PI that loses an edge after a code step can leave
    # the last period empty, and such codes are returned so that the bench reports them.
    start, hold, period = sweep_timing(ui)
    rows, late = [], []
    for index, code in enumerate(codes):
        window = start + index * hold
        phases = []
        for vector in vectors:
            edges = measure.rising_crossings(time, waves[vector], vdd / 2, window)
            edges = edges[edges < window + hold]
            if not len(edges):
                raise pulse.PulseError(f"no {vector} rise while code {code} is held")
            if edges[-1] < window + hold - period and code not in late:
                late.append(code)
            phases.append(measure.phase_of(edges[-1:], ui))
        rows.append((code, *phases))
    return rows, late


# PRE-CHARGE CODE SWEEP

DRIVER_HOLD_BITS = 24
DRIVER_READ_BITS = 8


def driver_deck(corner_dir, codes, t0, vdd, ui=UI):
    bits = [1, 0] * (DRIVER_HOLD_BITS * len(codes) // 2 + 4)
    post = [0] + bits[:-1]
    sources = ""
    for name, pattern in (("main", bits), ("post", post)):
        sources += (f"V{name} {name}_src 0 {lane.bits_to_pwl(pattern, t0, ui, vdd)}\n"
                    f"X{name}buf {name}_src vss vss vdd_bench vdd_bench {name}_in sky130_fd_sc_hd__buf_2\n")
    for k in range(5):
        values = [(code >> k) & 1 for code in codes]
        sources += (f"Vpc{k} pc{k}_src 0 {lane.bits_to_pwl(values, t0, DRIVER_HOLD_BITS * ui, vdd)}\n"
                    f"Xpcbuf{k} pc{k}_src vss vss vdd_bench vdd_bench pc{k} sky130_fd_sc_hd__buf_2\n")
    quiet = "".join(
        f"R{side} {side}_mid mid 200\nC{side} {side}_mid {side}_near 220f\n"
        f"R{side}b {side}_near mid 100k\nXesd_{side} {side}_far vdd_bench vss pad_esd\n"
        for side in ("na", "nb"))
    return (
        lane.header(corner_dir, ui)
        + sources
        + "Xpre_main main_in up upb dn dnb vdd_tx_pre vss tx_predriver\n"
        + "Xpre_post post_in pup pupb pdn pdnb vdd_tx_pre vss tx_predriver\n"
        + "Xdrv up upb dn dnb pup pupb pdn pdnb pc0 pc1 pc2 pc3 pc4 tx_pad vdd_tx_drv vss sc_driver\n"
        + kit.driver_wire_loads("Xdrv", "tx_pad")
        + "Xesd_tx tx_pad vdd_pad vss pad_esd\n"
        + "Xch na_near tx_pad nb_near na_far rx_pad nb_far vss channel_ladder\n"
        + quiet
        + "Xesd_rx rx_pad vdd_pad vss pad_esd\nXhold_data rx_pad wire_hold vdd_wire_hold vss wire_hold\n"
        + "Cslicer_inputs rx_pad vss 20f\n"
    )


def driver_swings(corner_dir, name, codes, vdd, ui=UI):
    """Settled swing at the RX pad on 1010 at each pre-charge code, from the last bits of its window."""
    t0 = 1e-9
    stop = t0 + len(codes) * DRIVER_HOLD_BITS * ui
    time, waves = lane.run_deck(corner_dir / name, "driver", driver_deck(corner_dir, codes, t0, vdd, ui), stop,
                                ["v(rx_pad)"])
    swings = {}
    for index, code in enumerate(codes):
        end = t0 + (index + 1) * DRIVER_HOLD_BITS * ui
        swings[code] = measure.settled_swing(time, waves["v(rx_pad)"], end - DRIVER_READ_BITS * ui, end,
                                             vdd / 2, 0.1 * ui)
    return swings


# BLOCK RUNS

def block_runs(corner_dir, vdd, ui=UI):
    """Launch, clock-path, driver and slicer runs at the corner, side by side, and what the model takes from them.

    In half-speed mode the slicer gives its offset alone, because its resolve time does not
    enter the model.
    """
    t0 = lane.FIRST_CLOCK + lane.P0_DELAY
    chunks = sweep_codes(CLOCK_CHUNKS)
    jobs = {}
    for index, (first, count) in enumerate(PRBS_BLOCKS):
        bits, neighbours = launch_patterns(first, count)
        jobs[f"launch{index}"] = (run_launch, corner_dir, f"launch{index}", bits, neighbours, t0, vdd, ui)
    for index, codes in enumerate(chunks):
        jobs[f"clock{index}"] = (clock_phases, corner_dir, f"clock{index}", codes, vdd, ui)
    jobs["driver"] = (driver_swings, corner_dir, "driver", model_eye.SCAN_CODES, vdd, ui)
    jobs["slicer"] = (slicer.characterise, corner_dir / "slicer", os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], vdd, ui == UI)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        for name, future in futures.items():
            results[name] = future.result()

    records, raws = [], []
    for index, (first, count) in enumerate(PRBS_BLOCKS):
        bits, neighbours = launch_patterns(first, count)
        time, waves = results[f"launch{index}"]
        records.append(launch_record(time, waves, t0, bits, neighbours, PREAMBLE + 8, ui))
        raws.append((time, waves))
    pulses = pulse.least_squares(records, "v(rx_pad)", vdd)
    delays = {"data": near_end_delay(records, raws, "v(tx_pad)", "data")}
    for side in ("na", "nb"):
        delays[side] = near_end_delay(records, raws, f"v({side}_near)", side)
    table = pulse.whole_turn([row for index in range(len(chunks)) for row in results[f"clock{index}"][0]])
    late = sorted(code for index in range(len(chunks)) for code in results[f"clock{index}"][1])
    blocks = {"pulses": pulses, "delays": delays, "table": table, "late": late,
              "swings": results["driver"], "slicer": results["slicer"]}
    return blocks, records, raws


def launch_check(model, records, raws):
    """Transistor pad eye height over the PRBS bits of the launch run and the model's on the same bits,
    and the centres of both eyes as phases of the 1 GHz source."""
    record, (time, waves) = records[0], raws[0]
    count = len(record.data) - PREAMBLE - model["data_cursor"] - 2
    start, measured = lane.pad_eye(time, waves["v(rx_pad)"], list(record.data), PREAMBLE, count, record.t0, model["vdd"])
    wave = pulse.waveform(model["pulses"], list(record.data), record.neighbours)
    fitted, _ = pulse.eye_on_bits(wave, list(record.data), PREAMBLE, count, model["data_cursor"])
    _, middle = pulse.open_run_on_bits(wave, list(record.data), PREAMBLE, count, model["data_cursor"])
    if middle is None or measured["width"] == 0:
        return measured["height"], fitted, None, None
    centre = (start / UI + measured["centre"]) % 1.0
    return measured["height"], fitted, centre, (record.t0 / UI + middle) % 1.0


def neighbour_swings(record, raw, vdd):
    """Settled swing of each neighbour at its near end over the launch run's PRBS block, in mV."""
    time, waves = raw
    start = record.t0 + PREAMBLE * UI
    stop = record.t0 + len(record.data) * UI
    return {f"neighbour_{side}_swing_mv": round(measure.settled_swing(time, waves[f"v({side}_near)"], start, stop,
                                                                       vdd / 2, 0.1 * UI) * 1e3, 1)
            for side in ("na", "nb")}


# MODEL AT THE CORNER

def lane_pattern():
    """The lane's own pattern as the model takes it: bits, first checked bit and checked count."""
    return lane.lane_pattern(), PREAMBLE, lane.CHECKED


def build(corner_dir, vdd, corner, ui=UI):
    """The model at a corner, with model.json and bathtub.csv written into the run folder."""
    corner_dir = pathlib.Path(corner_dir).resolve()
    corner_dir.mkdir(parents=True, exist_ok=True)
    (corner_dir / "kit_cells.spice").write_text(
        kit.kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]))
    blocks, records, raws = block_runs(corner_dir, vdd, ui)
    model = model_eye.characterise(blocks, lane_pattern(), corner, vdd)
    model.update({"corner_dir": corner_dir, "records": records, "raws": raws})
    (corner_dir / "model.json").write_text(json.dumps(model_eye.model_file(model), indent=2) + "\n")
    with open(corner_dir / "bathtub.csv", "w") as handle:
        handle.write("offset_ui,error_ratio\n")
        for offset, ratio in model_eye.bathtub(model):
            handle.write(f"{offset:.5f},{ratio:.4e}\n")
    return model


def run(corner_dir, vdd, corner):
    model = build(corner_dir, vdd, corner)

    for note in model["notes"]:
        print(f"note: {note}")
    best = model["eyes"][model["best_code"]]["interior"]
    steps = model_eye.pi_steps_ps(model["table"])
    launch, fitted, launch_centre, fitted_centre = launch_check(model, model["records"], model["raws"])
    leading = {
        "pulse_residual_mv": round(model["pulses"].residual_mv, 2),
        "far_end_mean_mv": round(float(np.mean(model["pulses"].mean)) * 1e3, 2),
        "launch_eye_height_mv": round(launch * 1e3, 1),
    }
    if launch_centre is None:
        print("note: the launch run's pad eye is closed, so the fit's height and centre are not checked against it")
    else:
        leading["launch_fit_error_pct"] = round(100 * (fitted - launch) / launch, 2)
        leading["launch_centre_error_ui"] = round(float(measure.wrap(model["centre_phase"] - launch_centre)), 4)
        leading["launch_fit_centre_error_ui"] = round(float(measure.wrap(fitted_centre - launch_centre)), 4)
    leading.update(neighbour_swings(model["records"][0], model["raws"][0], model["vdd"]))
    leading["precharge_code"] = model["best_code"]
    for target in eye.TARGETS:
        width, _ = eye.opening(best["ratio"], target, model_eye.STEPS)
        leading[f"bathtub_width_ui_{target:.0e}".replace("-", "m")] = round(width, 4)
    leading["pi_table_min_step_ps"] = round(min(steps), 1)
    leading["pi_table_max_step_ps"] = round(max(steps), 1)
    leading["pi_sweep_late_codes"] = len(model["late_codes"])
    leading["pi_inl_loss_ui"] = round(model["inl"], 4)
    if model["dither"]:
        leading["loop_dither_peak_ui"] = round(model["dither"]["peak_ui"], 4)
    leading["width_before_dither_ui"] = round(model["before_dither"], 4)
    for name, value in leading.items():
        print(f"{name} = {value}")

    # the figures below are printed by the caller, the estimate's assumptions just above them
    dither = (f"loop dither {2 * model['dither']['peak_ui']:.3f} UI peak to peak"
              if model["dither"] else "no loop dither")
    print(f"estimate at {model_eye.TARGET:g} from the model at pre-charge code {model['best_code']}: "
          f"{model_eye.JITTER_RMS_UI} UI rms Gaussian jitter, slicer offset {model['systematic'] * 1e3:.1f} mV "
          f"systematic and {model_eye.SLICER_RANDOM_OFFSET * 1e3:.0f} mV of either sign as the random part (the "
          f"specification's 3 sigma bound), far-end mean from the pulse fit, PI INL {model['inl']:.3f} UI, {dither}, "
          f"no other noise. The bathtub widths above are before INL and dither.")
    bits, first, count = lane_pattern()
    figures = {"eye_width_ui": round(model["width"], 4),
               "eye_height_mv": round(model_eye.lane_eye_height_mv(model, bits, first, count), 1)}
    figures["crosstalk_mv"] = round(model["crosstalk"] * 1e3, 2)
    if model["relock"]:
        figures["relock_words"] = model["relock"]["relock_words"]
        figures["first_word_errors"] = model["relock"]["first_word_errors"]
    figures["cpu_seconds"] = round(kit.child_cpu_seconds(), 1)
    figures["peak_rss_mb"] = round(kit.peak_resident_mb())
    return figures
