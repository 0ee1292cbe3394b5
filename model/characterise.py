import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

from model import eye, loop, pulse

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import kit  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import slicer  # noqa: E402

UI = lane.UI
PHASES = pulse.PHASES
STEPS = PHASES * eye.UPSAMPLE
SCAN_CODES = [7, 9, 11, 13, 15]
DEFAULT_CODE = 11
EDGE_OFFSET = 16
JITTER_RMS_UI = 0.015
DRIFT_UI_PER_US = 0.01
SLICER_RANDOM_OFFSET = 0.040      # the specification's 3 sigma bound, applied as a static offset of either sign
TARGET = 1e-12
WORKERS = int(os.environ.get("MODEL_WORKERS", "2"))
CLOCK_CHUNKS = 1
DITHER_WORDS = 10000
PRBS_BLOCKS = [(0, 96)]
LANE_NEIGHBOUR_SEEDS = {"na": 0x35, "nb": 0x5A}


class ModelError(RuntimeError):
    pass


# BLOCK RUNS

def block_runs(corner_dir, vdd):
    """Launch, clock-path and driver runs at the corner, side by side."""
    t0 = lane.FIRST_CLOCK + lane.P0_DELAY
    chunks = pulse.sweep_codes(CLOCK_CHUNKS)
    jobs = {}
    for index, (first, count) in enumerate(PRBS_BLOCKS):
        bits, neighbours = pulse.launch_patterns(first, count)
        jobs[f"launch{index}"] = (pulse.run_launch, corner_dir, f"launch{index}", bits, neighbours, t0, vdd)
    for index, codes in enumerate(chunks):
        jobs[f"clock{index}"] = (pulse.clock_phases, corner_dir, f"clock{index}", codes, vdd)
    jobs["driver"] = (pulse.driver_swings, corner_dir, "driver", SCAN_CODES, vdd)
    jobs["slicer"] = (slicer.characterise, corner_dir / "slicer", os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], vdd)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        for name, future in futures.items():
            results[name] = future.result()

    records = []
    for index, (first, count) in enumerate(PRBS_BLOCKS):
        bits, neighbours = pulse.launch_patterns(first, count)
        time, waves = results[f"launch{index}"]
        records.append(pulse.Record(time, waves, t0, np.array(bits), neighbours, pulse.PREAMBLE + 8))
    table = pulse.whole_turn([row for index in range(len(chunks)) for row in results[f"clock{index}"][0]])
    late = sorted(code for index in range(len(chunks)) for code in results[f"clock{index}"][1])
    return records, table, late, results["driver"], results["slicer"]


# PULSES AND EYES

def bus_sources(pulses, records, scale):
    """Victim and aggressors of a bus lane on the fine grid, the aggressors moved to launch with the victim."""
    data_delay = pulse.near_end_delay(records, "v(tx_pad)", "data")
    victim = eye.Source(eye.upsample(pulses.responses["data"]) * scale, pulses.first["data"] * STEPS)
    aggressors = {}
    for side in ("na", "nb"):
        # a neighbour lane launches its bit n with the victim's bit n
        own_delay = pulse.near_end_delay(records, f"v({side}_near)", side)
        start = pulses.first[side] * STEPS + int(round((data_delay - own_delay) * STEPS))
        aggressors[side] = eye.Source(eye.upsample(pulses.responses[side]) * scale, start)
    return victim, aggressors, data_delay


def lane_eye(victim, aggressors, mean, threshold_offsets):
    """Width at TARGET with jitter, its centre, and the inner height, for the worst threshold offset."""
    peak = victim.start + int(np.argmax(victim.response))
    positions = np.arange(peak - STEPS, peak + STEPS)
    stat = eye.statistical_eye(victim, list(aggressors), mean, STEPS, positions)
    worst = None
    for offset in threshold_offsets:
        ratio = eye.with_jitter(eye.error_ratio(stat, offset), JITTER_RMS_UI * STEPS)
        width, centre = eye.opening(ratio, TARGET, STEPS)
        if centre is None:
            # a closed eye is centred on its lowest error ratio
            centre = float(np.argmin(ratio))
        if worst is None or width < worst["width"]:
            worst = {"width": width, "ratio": ratio, "offset": offset, "centre": positions[0] + centre}
    worst["height"] = eye.inner_height(stat, TARGET)
    worst["positions"] = positions
    return worst


def pi_losses(table):
    """Spread of the data sampling instant around the edge-locked point, over codes and both clocks (UI)."""
    errors = []
    for code, clk, clkb in table:
        edge = table[(code + EDGE_OFFSET) % 64]
        edge_mean = edge[1] + measure.wrap(edge[2] - edge[1]) / 2
        for phase in (clk, clkb):
            errors.append(measure.wrap(phase + 0.5 - edge_mean))
    return max(errors) - min(errors)


def pi_phases(table, centre):
    phases = []
    for code, clk, clkb in table:
        phases.append((measure.wrap(clk - centre) + measure.wrap(clkb - centre)) / 2)
    return [float(measure.wrap(p)) for p in phases]


# MODEL

def characterise(corner_dir, vdd, corner):
    corner_dir = pathlib.Path(corner_dir).resolve()
    corner_dir.mkdir(parents=True, exist_ok=True)
    (corner_dir / "kit_cells.spice").write_text(
        kit.kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]))
    notes = []

    records, table, late, swings, slicer_figures = block_runs(corner_dir, vdd)
    if late:
        notes.append(f"PI codes {late} had no clock rise in the last period of their hold, "
                     "so an earlier rise stands for them")
    pulses = pulse.least_squares(records, "v(rx_pad)", vdd)
    data_cursor = pulses.extras["data_cursor"]
    mean = eye.upsample_periodic(pulses.mean)

    systematic = float(slicer_figures["offset_mv"]) * 1e-3
    offsets = [systematic - SLICER_RANDOM_OFFSET, systematic + SLICER_RANDOM_OFFSET]

    # eyes at each pre-charge code, the response scaled by the settled swing
    eyes, edge_gain = {}, {}
    for code in SCAN_CODES:
        scale = swings[code] / swings[DEFAULT_CODE]
        victim, aggressors, _ = bus_sources(pulses, records, scale)
        interior = lane_eye(victim, aggressors.values(), mean, offsets)
        nominal = lane_eye(victim, aggressors.values(), mean, [systematic])
        edges = [lane_eye(victim, [aggressors[side]], mean, offsets)["width"] for side in aggressors]
        eyes[code] = {"interior": interior, "nominal": nominal}
        edge_gain[code] = min(edges) - interior["width"]
        if nominal["width"] == 0:
            notes.append(f"the eye at pre-charge code {code} is closed at {TARGET:g}")

    # The sampling reference is the middle of the open pad eye over the lane's own bits and
    # neighbours, by the lane's own rule, rather than the statistical eye's centre, whose
    # aggressors launch with the victim as in the bus and not 0.3 UI later as in the lane.
    statistical = ((pulses.t0 / UI) + eyes[DEFAULT_CODE]["nominal"]["centre"] / STEPS) % 1.0
    centres = lane_centres(pulses, swings, data_cursor, notes, statistical)
    centre_phase = centres[DEFAULT_CODE]
    pi_phase = pi_phases(table, centre_phase)
    inl = pi_losses(table)

    best_code = max(SCAN_CODES, key=lambda code: (eyes[code]["interior"]["width"], -abs(code - DEFAULT_CODE)))
    before_dither = eyes[best_code]["interior"]["width"] - inl

    result = {
        "corner": corner, "vdd": vdd, "pulses": pulses, "records": records, "table": table,
        "swings": swings, "eyes": eyes, "edge_gain": edge_gain, "pi_phase": pi_phase, "inl": inl,
        "best_code": best_code, "before_dither": before_dither, "dither": None, "relock": None,
        "offsets": offsets, "systematic": systematic, "notes": notes, "data_cursor": data_cursor,
        "centre_phase": centre_phase, "centres": centres, "slicer": slicer_figures, "corner_dir": corner_dir,
        "late_codes": late,
    }

    if before_dither > 0:
        result["dither"] = loop.loop_dither(loop.GAIN_P, loop.GAIN_I, DRIFT_UI_PER_US, JITTER_RMS_UI,
                                            before_dither, DITHER_WORDS, seed=1)
    else:
        notes.append("the eye is closed before loop dither, so dither is not run")
    result["relock"] = loop.relock_after_idle(model_file(result), idle_us=10.0, drift_ui=0.1, seed=1)
    result["width"] = before_dither - (2 * result["dither"]["peak_ui"] if result["dither"] else 0.0)

    # crosstalk at the best code, read where the statistical eye samples the victim
    scale = swings[best_code] / swings[DEFAULT_CODE]
    _, aggressors, _ = bus_sources(pulses, records, scale)
    position = int(round(eyes[best_code]["nominal"]["centre"]))
    result["crosstalk"] = eye.crosstalk(aggressors.values(), position, STEPS)
    return result


def lane_wave(pulses, swings, bits, code=DEFAULT_CODE):
    """Pad voltage minus VDD/2 for the lane's own pattern, the neighbours carrying the lane's bench
    patterns with the lane's timing and the response scaled to the pre-charge code."""
    neighbours = {side: measure.prbs7(len(bits) + 8, seed=seed) for side, seed in LANE_NEIGHBOUR_SEEDS.items()}
    wave = pulse.waveform(pulses, list(bits), neighbours)
    if code != DEFAULT_CODE:
        if code not in swings:
            raise ModelError(f"no driver swing at pre-charge code {code}")
        scale = swings[code] / swings[DEFAULT_CODE]
        wave = np.tile(pulses.mean, len(bits)) + (wave - np.tile(pulses.mean, len(bits))) * scale
    return wave


def lane_centres(pulses, swings, data_cursor, notes, fallback):
    """Middle of the open pad eye over the lane's checked bits at each pre-charge code, as a phase
    of the 1 GHz source. Where the eye at the default code is closed, fallback (the statistical
    eye's centre) stands for it, so that a closed eye still gives the model's figures."""
    bits = lane.lane_pattern()
    centres = {}
    for code in [DEFAULT_CODE] + [code for code in SCAN_CODES if code != DEFAULT_CODE]:
        wave = lane_wave(pulses, swings, bits, code)
        _, middle = pulse.open_run_on_bits(wave, bits, lane.PREAMBLE, lane.CHECKED, data_cursor)
        if middle is None:
            standing = "the statistical eye's centre" if code == DEFAULT_CODE else f"the centre of code {DEFAULT_CODE}"
            notes.append(f"the pad eye over the lane's bits is closed at pre-charge code {code}, "
                         f"so {standing} stands for it")
            centres[code] = fallback if code == DEFAULT_CODE else centres[DEFAULT_CODE]
        else:
            centres[code] = (pulses.t0 / UI + middle) % 1.0
    return centres


def lane_eye_height_mv(model, bits, first, count, code=DEFAULT_CODE):
    """The model's inner eye at the RX pad over bits[first:first + count] of the lane's own pattern."""
    wave = lane_wave(model["pulses"], model["swings"], bits, code)
    height, _ = pulse.eye_on_bits(wave, bits, first, count, model["data_cursor"])
    return height * 1e3


def model_file(model):
    eyes = model["eyes"]
    centres = model["centres"]
    return {
        "corner": model["corner"], "ui_ps": round(UI * 1e12, 3), "vdd": model["vdd"],
        "pi_phase_ui": model["pi_phase"],
        "edge_offset": EDGE_OFFSET,
        "eye": {str(code): {"centre_ui": float(measure.wrap(centres[code] - centres[DEFAULT_CODE])),
                            "width_ui": float(eyes[code]["interior"]["width"] - model["inl"]),
                            "height_mv": float(eyes[code]["interior"]["height"] * 1e3)}
                for code in SCAN_CODES},
        "bus_edge_width_gain_ui": float(model["edge_gain"][model["best_code"]]),
        "jitter_rms_ui": JITTER_RMS_UI, "drift_ui_per_us": DRIFT_UI_PER_US,
    }


def pi_steps_ps(table):
    means = [clk + measure.wrap(clkb - clk) / 2 for _, clk, clkb in table]
    return [measure.wrap(means[(code + 1) % 64] - means[code]) * UI * 1e12 for code in range(64)]


def launch_check(model):
    """Transistor pad eye height over the PRBS bits of the launch run and the model's on the same bits,
    and the centres of both eyes as phases of the 1 GHz source."""
    record = model["records"][0]
    count = len(record.data) - pulse.PREAMBLE - model["data_cursor"] - 2
    start, measured = lane.pad_eye(record.time, record.waves["v(rx_pad)"], list(record.data), pulse.PREAMBLE,
                                   count, record.t0, model["vdd"])
    wave = pulse.waveform(model["pulses"], list(record.data), record.neighbours)
    fitted, _ = pulse.eye_on_bits(wave, list(record.data), pulse.PREAMBLE, count, model["data_cursor"])
    _, middle = pulse.open_run_on_bits(wave, list(record.data), pulse.PREAMBLE, count, model["data_cursor"])
    if middle is None or measured["width"] == 0:
        return measured["height"], fitted, None, None
    centre = (start / UI + measured["centre"]) % 1.0
    return measured["height"], fitted, centre, (record.t0 / UI + middle) % 1.0


def write_bathtub(model, path):
    best = model["eyes"][model["best_code"]]["interior"]
    centre = best["centre"]
    with open(path, "w") as handle:
        handle.write("offset_ui,error_ratio\n")
        for position, ratio in zip(best["positions"], best["ratio"]):
            handle.write(f"{(position - centre) / STEPS:.5f},{ratio:.4e}\n")


def build(corner_dir, vdd, corner):
    """The model at a corner, with model.json and bathtub.csv written into the run folder."""
    model = characterise(corner_dir, vdd, corner)
    (model["corner_dir"] / "model.json").write_text(json.dumps(model_file(model), indent=2) + "\n")
    write_bathtub(model, model["corner_dir"] / "bathtub.csv")
    return model


def run(corner_dir, vdd, corner):
    model = build(corner_dir, vdd, corner)

    for note in model["notes"]:
        print(f"note: {note}")
    best = model["eyes"][model["best_code"]]["interior"]
    steps = pi_steps_ps(model["table"])
    launch, fitted, launch_centre, fitted_centre = launch_check(model)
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
    leading["precharge_code"] = model["best_code"]
    for target in eye.TARGETS:
        width, _ = eye.opening(best["ratio"], target, STEPS)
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
    print(f"estimate at {TARGET:g} from the model at pre-charge code {model['best_code']}: "
          f"{JITTER_RMS_UI} UI rms Gaussian jitter, slicer offset {model['systematic'] * 1e3:.1f} mV systematic "
          f"and {SLICER_RANDOM_OFFSET * 1e3:.0f} mV of either sign as the random part (the specification's 3 sigma "
          f"bound), far-end mean from the pulse fit, PI INL {model['inl']:.3f} UI, {dither}, no other noise. "
          f"The bathtub widths above are before INL and dither.")
    figures = {"eye_width_ui": round(model["width"], 4),
               "eye_height_mv": round(lane_eye_height_mv(model, lane.lane_pattern(), lane.PREAMBLE, lane.CHECKED), 1)}
    figures["crosstalk_mv"] = round(model["crosstalk"] * 1e3, 2)
    if model["relock"]:
        figures["relock_words"] = model["relock"]["relock_words"]
        figures["first_word_errors"] = model["relock"]["first_word_errors"]
    figures["cpu_seconds"] = round(kit.child_cpu_seconds(), 1)
    return figures
