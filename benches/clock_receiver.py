#!/usr/bin/env python3
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402
from kit import kit_cells, signoff_env  # noqa: E402

PERIOD = 1e-9
EDGE = 250e-12
SWINGS_MV = (150, 600)
MEAN_SHIFTS_MV = (-150, 0, 150)
DUTY_LOW, DUTY_HIGH = 45.0, 55.0
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)

# DUTY CASES
# Opening settle at 5 ns, before the coupling node has followed the wire's first step,
# leaves it off the trip point, and that decays with the feedback time constant (near
# 40 ns at slow). The duty cycle is read five time constants later.
FIRST_EDGE = 1e-9
SETTLE_OPEN = 5e-9
DUTY_FROM = 200e-9
DUTY_STOP = 222e-9

# START-UP
# The lane's clock wire, started at VDD, reaches its level at slow with a time constant
# near 8 ns, so the stimulus adds that decay to the clock.
STARTUP_SWING_MV = 150
STARTUP_SHIFT_MV = -150
STARTUP_DECAY = 8e-9
STARTUP_STOP = 80e-9
STARTUP_TAIL_PERIODS = 10

# HOLD
# hold rises 100 ns before the stop and falls 100 ns after the restart, as the sequencer does.
HOLD_SWING_MV = 300
HOLD_REST_MV = 200  # the lane's clock wire rests 206 to 234 mV under its running mean after the stop
HOLD_ON = 200e-9
HOLD_STOP = 300e-9
HOLD_REST = 1.5e-6
HOLD_AFTER = 150e-9
HOLD_QUIET = 2e-9  # the output's last edge follows the pad's last fall by well under this
HOLD_PARKED = 10e-9  # the wire has reached its rest level


class MeasureError(Exception):
    pass


def env(name):
    return signoff_env(name, "clock_receiver")


# STIMULUS

def clock_points(mean, swing, period, first, stop, edge=EDGE):
    """Corners of a trapezoid clock that starts low, rises at first and runs whole periods until stop."""
    low, high = mean - swing / 2, mean + swing / 2
    points = []
    rise = first
    while rise + period <= stop + 1e-15:
        fall = rise + period / 2
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
        rise += period
    return points


def pwl(points):
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times must increase")
    return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def duty_wave(mean, swing, period, stop):
    return [(0.0, mean - swing / 2)] + clock_points(mean, swing, period, FIRST_EDGE, stop)


def startup_wave(vdd, mean, swing, stop):
    # The decay from VDD is added at every corner of the clock and at extra points on the
    # flat parts, so that the linear segments follow the exponential.
    points = [(0.0, mean - swing / 2)] + clock_points(mean, swing, PERIOD, FIRST_EDGE, stop)
    times = sorted({t for t, _ in points} | set(np.arange(0.0, stop, EDGE / 2).round(15)))
    base = np.interp(times, [t for t, _ in points], [v for _, v in points])
    return [(t, v + (vdd - mean + swing / 2) * math.exp(-t / STARTUP_DECAY)) for t, v in zip(times, base)]


def hold_wave(mean, swing, rest_level, restart, stop):
    low = mean - swing / 2
    points = [(0.0, low)] + clock_points(mean, swing, PERIOD, FIRST_EDGE, HOLD_STOP)
    # the far end falls on to the wire's DC low level over a few ns
    points += [(HOLD_STOP + 2e-9, low), (HOLD_STOP + 6e-9, rest_level), (restart - 2e-9, rest_level), (restart - EDGE, low)]
    return points + clock_points(mean, swing, PERIOD, restart, stop)


def control(name, edges, vdd):
    """A control pin driven by a kit buffer. edges is a list of (time, level)."""
    points = [(0.0, vdd * edges[0][1])]
    for at, level in edges[1:]:
        points += [(at, vdd * (1 - level)), (at + 50e-12, vdd * level)]
    return (
        f"V{name} {name}_src 0 {pwl(points)}\n"
        f"X{name}_buf {name}_src vss vss vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"
    )


# DECK

def deck(corner_dir, vdd, wave, settle, hold, stop, max_step):
    return (
        "* clock receiver block\n"
        f".include {env('SIGNOFF_HEADER')}\n"
        f".include {env('SIGNOFF_NETLIST')}\n"
        f".include {corner_dir / 'kit_cells.spice'}\n"
        "Vvss vss 0 0\n"
        "Vbench vdd_bench 0 {vdd}\n"
        "Vrx vdd_rx 0 {vdd}\n"
        "Vdiv vdd_div 0 {vdd}\n"
        "\n* FAR END OF THE CLOCK WIRE\n"
        f"Vwire wire 0 {pwl(wave)}\n"
        "Rwire wire pad 200\n"
        "Cbump pad vss 96f\n"
        "Xesd pad vdd_bench vss pad_esd\n"
        "\n* CONTROLS\n"
        + control("settle", settle, vdd)
        + control("hold", hold, vdd)
        + "\n* RECEIVER AND DIVIDER\n"
        "Xrx pad settle hold rx_out vdd_rx vss rx_clock_receiver\n"
        "Xdiv rx_out i q ib qb vdd_div vss rx_clock_divider\n"
        "\n* TWO PI INPUTS ON EACH PHASE\n"
        "Cpi_i i vss 10f\nCpi_q q vss 10f\nCpi_ib ib vss 10f\nCpi_qb qb vss 10f\n"
        ".ic v(xdiv.master)=0 v(xdiv.master_x)={vdd} v(xdiv.slave)={vdd} v(xdiv.slave_x)=0\n"
        ".options klu minbreak=1e-13\n"
        f".tran 5p {stop:.5e} 0 {max_step:.3e}\n"
    )


RUN_VECTORS = ["v(pad)", "v(rx_out)", "v(xrx.bias)", "v(xrx.bias2)"]


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    data = folder / "receiver.dat"
    if data.exists():
        data.unlink()
    text += (
        ".save " + " ".join(RUN_VECTORS) + "\n"
        ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        f"wrdata {data.name} " + " ".join(RUN_VECTORS) + "\n.endc\n.end\n"
    )
    (folder / "receiver.sp").write_text(text)
    with open(folder / "receiver.log", "w") as log:
        result = kit.run(["ngspice", "-b", "receiver.sp"], cwd=folder, log=log)
    if result.returncode != 0 or not data.exists():
        raise MeasureError(f"ngspice failed on {folder / 'receiver.sp'}, see receiver.log")
    return measure.read_wrdata(data, RUN_VECTORS)


# MEASUREMENT

def period_duties(time, value, level):
    """Start of each whole period (a rising crossing) and its high fraction in percent."""
    rises = measure.crossings(time, value, level, +1)
    falls = measure.crossings(time, value, level, -1)
    starts, duties = [], []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the period from {rise * 1e9:.3f} ns")
        starts.append(rise)
        duties.append(100 * (inside[0] - rise) / (following - rise))
    return np.array(starts), np.array(duties)


def window_duty(time, value, level, start, stop, period):
    """Mean duty of the whole periods that start in [start, stop), each of which must last one period.
    An output that never crosses level in the window is stuck, and its duty is 0 or 100 %."""
    passes = measure.crossings(time, value, level)
    inside = (time >= start) & (time < stop)
    if not np.count_nonzero((passes >= start) & (passes < stop)):
        if not np.count_nonzero(inside):
            raise MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        return 100.0 if float(np.mean(value[inside])) > level else 0.0
    starts, duties = period_duties(time, value, level)
    rises = measure.crossings(time, value, level, +1)
    lengths = np.diff(rises)[:len(starts)]
    keep = (starts >= start) & (starts < stop)
    expected = int(round((stop - start) / period)) - 1
    if np.count_nonzero(keep) < expected:
        raise MeasureError(f"{np.count_nonzero(keep)} whole periods from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, expected {expected}")
    if np.any(np.abs(lengths[keep] - period) > 0.1 * period):
        raise MeasureError(f"a period from {start * 1e9:.1f} to {stop * 1e9:.1f} ns is off by more than 10%")
    return float(duties[keep].mean())


def settled_after(starts, duties, low, high, tail):
    """Start of the first period from which every duty stays within low to high, with at least tail periods after it."""
    good = (duties >= low) & (duties <= high)
    if len(good) < tail or not good[-tail:].all():
        raise MeasureError("the duty cycle is not within its limits at the end of the run")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    return float(starts[first])


def worst_duty(cases):
    """The case whose duty lies furthest from 50 %."""
    if not cases:
        raise MeasureError("no duty cases")
    return max(cases.items(), key=lambda item: abs(item[1] - 50.0))


def edges_between(time, value, level, start, stop):
    passes = measure.crossings(time, value, level)
    return int(np.count_nonzero((passes >= start) & (passes <= stop)))


def parked(time, bias, trip, start, stop, side=+1):
    """Smallest distance of bias from the trip point over [start, stop] on the side where it parks
    (+1 under the trip point, -1 over it), and the drift of bias in V/s."""
    if side not in (+1, -1):
        raise MeasureError(f"side {side} is neither +1 nor -1")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no parked span from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    margin = float(np.min(side * (trip - bias[inside])))
    slope = float(np.polyfit(time[inside] - start, bias[inside], 1)[0])
    return margin, slope


def first_edge_shift(time, pad, out, mid, vdd, steady_from, steady_to, restart):
    """Delay of the first output edge after the rest minus the steady delay, in seconds."""
    def delays(start, stop, count=None):
        pad_rises = measure.crossings(time, pad, mid, +1)
        pad_rises = pad_rises[(pad_rises >= start) & (pad_rises < stop)]
        out_falls = measure.crossings(time, out, vdd / 2, -1)
        found = []
        for rise in pad_rises[:count]:
            later = out_falls[out_falls > rise]
            if not len(later):
                raise MeasureError(f"no output edge after the pad edge at {rise * 1e9:.3f} ns")
            found.append(later[0] - rise)
        if not found:
            raise MeasureError(f"no pad edge from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        return np.array(found)

    steady = delays(steady_from, steady_to).mean()
    first = delays(restart - EDGE, restart + PERIOD, 1)[0]
    return first - steady, steady


# CASES

def duty_case(corner_dir, vdd, swing_mv, shift_mv, period, name):
    mean = vdd / 2 + shift_mv * 1e-3
    stop = DUTY_STOP if period == PERIOD else DUTY_FROM + 2 * (DUTY_STOP - DUTY_FROM)
    wave = duty_wave(mean, swing_mv * 1e-3, period, stop)
    text = deck(corner_dir, vdd, wave, [(0, 1), (SETTLE_OPEN, 0)], [(0, 0)], stop, 20e-12)
    time, waves = run(corner_dir / name, text)
    return window_duty(time, waves["v(rx_out)"], vdd / 2, DUTY_FROM, stop - period, period)


def startup_case(corner_dir, vdd):
    mean = vdd / 2 + STARTUP_SHIFT_MV * 1e-3
    wave = startup_wave(vdd, mean, STARTUP_SWING_MV * 1e-3, STARTUP_STOP)
    text = deck(corner_dir, vdd, wave, [(0, 1)], [(0, 0)], STARTUP_STOP, 20e-12)
    time, waves = run(corner_dir / "startup", text)
    starts, duties = period_duties(time, waves["v(rx_out)"], vdd / 2)
    return settled_after(starts, duties, DUTY_LOW, DUTY_HIGH, STARTUP_TAIL_PERIODS)


def hold_case(corner_dir, vdd):
    mean = vdd / 2
    swing = HOLD_SWING_MV * 1e-3
    restart = HOLD_STOP + HOLD_REST
    stop = restart + HOLD_AFTER
    wave = hold_wave(mean, swing, mean - HOLD_REST_MV * 1e-3, restart, stop)
    text = deck(corner_dir, vdd, wave, [(0, 1), (SETTLE_OPEN, 0)], [(0, 0), (HOLD_ON, 1), (restart + 100e-9, 0)], stop, 50e-12)
    time, waves = run(corner_dir / "hold", text)

    bias = waves["v(xrx.bias)"]
    trip = float(bias[0])  # operating point with settle closed, so bias sits at the replica's level
    edges = edges_between(time, waves["v(rx_out)"], vdd / 2, HOLD_STOP + HOLD_QUIET, restart - EDGE)
    margin, slope = parked(time, bias, trip, HOLD_STOP + HOLD_PARKED, restart - EDGE)
    # The second coupling node parks over the replica's level, because the first stage inverts.
    margin2, slope2 = parked(time, waves["v(xrx.bias2)"], trip, HOLD_STOP + HOLD_PARKED, restart - EDGE, side=-1)
    shift, steady = first_edge_shift(time, waves["v(pad)"], waves["v(rx_out)"], mean, vdd,
                                     HOLD_STOP - 20e-9, HOLD_STOP - PERIOD, restart)
    return {
        "hold_edges": edges,
        "parked_margin_mv": margin * 1e3,
        "parked_drift_mv_per_us": slope * 1e-3,  # V/s to mV/us
        "parked_margin_stage2_mv": margin2 * 1e3,
        "parked_drift_stage2_mv_per_us": slope2 * 1e-3,
        "trip_point_mv": trip * 1e3,
        "steady_delay_ps": steady * 1e12,
        "first_edge_shift_ps": shift * 1e12,
    }


def main():
    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    (corner_dir / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(len(SWINGS_MV) * len(MEAN_SHIFTS_MV) + 3) as pool:
        jobs["hold"] = pool.submit(hold_case, corner_dir, vdd)
        jobs["startup"] = pool.submit(startup_case, corner_dir, vdd)
        for swing in SWINGS_MV:
            for shift in MEAN_SHIFTS_MV:
                name = f"duty_{swing}mv_{'m' if shift < 0 else 'p'}{abs(shift)}"
                jobs[name] = pool.submit(duty_case, corner_dir, vdd, swing, shift, PERIOD, name)
        jobs["duty_half_speed"] = pool.submit(duty_case, corner_dir, vdd, SWINGS_MV[0], 0, 2 * PERIOD, "half_speed")
        results = {}
        for name, job in jobs.items():
            if name != "startup":
                try:
                    results[name] = job.result()
                except MeasureError as error:
                    sys.exit(f"clock_receiver: {name}: {error}")
        # A start-up that never settles is a result, not a failed run: it is printed after the
        # duty figures, which the rows judge.
        startup_error = None
        try:
            results["startup"] = jobs["startup"].result()
        except MeasureError as error:
            startup_error = error

    duties = {name: value for name, value in results.items() if name.startswith("duty_") and name != "duty_half_speed"}
    worst_name, worst = worst_duty(duties)
    print(f"worst duty case {worst_name}")
    for name, value in duties.items():
        print(f"{name}_pct = {value:.2f}")
    print(f"duty_worst_pct = {worst:.2f}")
    print(f"duty_half_speed_pct = {results['duty_half_speed']:.2f}")
    for name, value in results["hold"].items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    kit.print_usage()
    if startup_error is not None:
        print(f"start-up not settled: {startup_error}")
        print("startup_settled = 0")
    else:
        print("startup_settled = 1")
        print(f"startup_ns = {results['startup'] * 1e9:.1f}")


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    main()
