import numpy as np

from model import eye, loop, pulse

UI = pulse.UI
PHASES = pulse.PHASES
STEPS = PHASES * eye.UPSAMPLE
SCAN_CODES = [7, 9, 11, 13, 15]
DEFAULT_CODE = 11
EDGE_OFFSET = pulse.EDGE_OFFSET
JITTER_RMS_UI = 0.015
DRIFT_UI_PER_US = 0.01
SLICER_RANDOM_OFFSET = 0.040      # the specification's 3 sigma bound, applied as a static offset of either sign
TARGET = 1e-12
DITHER_WORDS = 10000


class ModelError(RuntimeError):
    pass


# PULSES AND EYES

def bus_sources(pulses, delays, scale):
    """Victim and aggressors of a bus lane on the fine grid, the aggressors moved to launch with the victim.

    delays holds each source's delay in UI from its bit start to its edge at its near end.
    """
    victim = eye.Source(eye.upsample(pulses.responses["data"]) * scale, pulses.first["data"] * STEPS)
    aggressors = {}
    for side in ("na", "nb"):
        # a neighbour lane launches its bit n with the victim's bit n
        start = pulses.first[side] * STEPS + int(round((delays["data"] - delays[side]) * STEPS))
        aggressors[side] = eye.Source(eye.upsample(pulses.responses[side]) * scale, start)
    return victim, aggressors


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
        edge_mean = edge[1] + loop.wrap_ui(edge[2] - edge[1]) / 2
        for phase in (clk, clkb):
            errors.append(loop.wrap_ui(phase + 0.5 - edge_mean))
    return max(errors) - min(errors)


def pi_phases(table, centre):
    phases = []
    for code, clk, clkb in table:
        phases.append((loop.wrap_ui(clk - centre) + loop.wrap_ui(clkb - centre)) / 2)
    return [float(loop.wrap_ui(p)) for p in phases]


# MODEL

def characterise(blocks, pattern, corner, vdd):
    """The model at a corner from its block results.

    blocks holds the launch run's pulses and near-end delays, the PI table and its late codes, the
    driver swings at each pre-charge code and the slicer figures. pattern is the lane's own
    (bits, first checked bit, checked count), over which the sampling reference is found.
    """
    pulses, delays, table = blocks["pulses"], blocks["delays"], blocks["table"]
    swings, slicer_figures = blocks["swings"], blocks["slicer"]
    notes = []
    if blocks["late"]:
        notes.append(f"PI codes {blocks['late']} had no clock rise in the last period of their hold, "
                     "so an earlier rise stands for them")
    data_cursor = pulses.extras["data_cursor"]
    mean = eye.upsample_periodic(pulses.mean)

    systematic = float(slicer_figures["offset_mv"]) * 1e-3
    offsets = [systematic - SLICER_RANDOM_OFFSET, systematic + SLICER_RANDOM_OFFSET]

    # eyes at each pre-charge code, the response scaled by the settled swing
    eyes, edge_gain, bus_aggressors = {}, {}, {}
    for code in SCAN_CODES:
        scale = swings[code] / swings[DEFAULT_CODE]
        victim, aggressors = bus_sources(pulses, delays, scale)
        bus_aggressors[code] = aggressors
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
    statistical = ((pulses.t0 / pulses.ui) + eyes[DEFAULT_CODE]["nominal"]["centre"] / STEPS) % 1.0
    centres = lane_centres(pulses, swings, data_cursor, notes, statistical, pattern)
    centre_phase = centres[DEFAULT_CODE]
    pi_phase = pi_phases(table, centre_phase)
    inl = pi_losses(table)

    best_code = max(SCAN_CODES, key=lambda code: (eyes[code]["interior"]["width"], -abs(code - DEFAULT_CODE)))
    before_dither = eyes[best_code]["interior"]["width"] - inl

    result = {
        "corner": corner, "vdd": vdd, "pulses": pulses, "table": table,
        "swings": swings, "eyes": eyes, "edge_gain": edge_gain, "pi_phase": pi_phase, "inl": inl,
        "best_code": best_code, "before_dither": before_dither, "dither": None, "relock": None,
        "offsets": offsets, "systematic": systematic, "notes": notes, "data_cursor": data_cursor,
        "centre_phase": centre_phase, "centres": centres, "slicer": slicer_figures,
        "late_codes": blocks["late"],
    }

    if before_dither > 0:
        result["dither"] = loop.loop_dither(loop.GAIN_P, loop.GAIN_I, DRIFT_UI_PER_US, JITTER_RMS_UI,
                                            before_dither, DITHER_WORDS, seed=1)
    else:
        notes.append("the eye is closed before loop dither, so dither is not run")
    result["relock"] = loop.relock_after_idle(model_file(result), idle_us=10.0, drift_ui=0.1, seed=1)
    result["width"] = before_dither - (2 * result["dither"]["peak_ui"] if result["dither"] else 0.0)

    # crosstalk at the best code, read where the statistical eye samples the victim
    position = int(round(eyes[best_code]["nominal"]["centre"]))
    result["crosstalk"] = eye.crosstalk(bus_aggressors[best_code].values(), position, STEPS)
    return result


def lane_wave(pulses, swings, bits, code=DEFAULT_CODE):
    """Pad voltage minus VDD/2 for the lane's own pattern, the neighbours carrying the lane's bench
    patterns with the lane's timing and the response scaled to the pre-charge code."""
    neighbours = pulse.neighbour_patterns(len(bits) + 16)
    wave = pulse.waveform(pulses, list(bits), neighbours)
    if code != DEFAULT_CODE:
        if code not in swings:
            raise ModelError(f"no driver swing at pre-charge code {code}")
        scale = swings[code] / swings[DEFAULT_CODE]
        wave = np.tile(pulses.mean, len(bits)) + (wave - np.tile(pulses.mean, len(bits))) * scale
    return wave


def lane_centres(pulses, swings, data_cursor, notes, fallback, pattern):
    """Middle of the open pad eye over the lane's checked bits at each pre-charge code, as a phase
    of the 1 GHz source. Where the eye at the default code is closed, fallback (the statistical
    eye's centre) stands for it, so that a closed eye still gives the model's figures."""
    bits, first, count = pattern
    centres = {}
    for code in [DEFAULT_CODE] + [code for code in SCAN_CODES if code != DEFAULT_CODE]:
        wave = lane_wave(pulses, swings, bits, code)
        _, middle = pulse.open_run_on_bits(wave, bits, first, count, data_cursor)
        if middle is None:
            standing = "the statistical eye's centre" if code == DEFAULT_CODE else f"the centre of code {DEFAULT_CODE}"
            notes.append(f"the pad eye over the lane's bits is closed at pre-charge code {code}, "
                         f"so {standing} stands for it")
            centres[code] = fallback if code == DEFAULT_CODE else centres[DEFAULT_CODE]
        else:
            centres[code] = (pulses.t0 / pulses.ui + middle) % 1.0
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
        "corner": model["corner"], "ui_ps": round(model["pulses"].ui * 1e12, 3), "vdd": model["vdd"],
        "pi_phase_ui": model["pi_phase"],
        "edge_offset": EDGE_OFFSET,
        "eye": {str(code): {"centre_ui": float(loop.wrap_ui(centres[code] - centres[DEFAULT_CODE])),
                            "width_ui": float(eyes[code]["interior"]["width"] - model["inl"]),
                            "height_mv": float(eyes[code]["interior"]["height"] * 1e3)}
                for code in SCAN_CODES},
        "bus_edge_width_gain_ui": float(model["edge_gain"][model["best_code"]]),
        "jitter_rms_ui": JITTER_RMS_UI, "drift_ui_per_us": DRIFT_UI_PER_US,
    }


def pi_steps_ps(table):
    means = [clk + loop.wrap_ui(clkb - clk) / 2 for _, clk, clkb in table]
    return [loop.wrap_ui(means[(code + 1) % 64] - means[code]) * UI * 1e12 for code in range(64)]


def bathtub(model):
    """Offset from the eye centre (UI) and error ratio at the best code."""
    best = model["eyes"][model["best_code"]]["interior"]
    return [((position - best["centre"]) / STEPS, ratio) for position, ratio in zip(best["positions"], best["ratio"])]
