#!/usr/bin/env python3
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
import measure  # noqa: E402
from kit import kit_cells, signoff_env  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")

# HOT WIRE
# Leakage is largest at 125 C, so every deck sets .temp 125 after the corner's header, whose
# own .temp is that of the corner (-40 C at fast).
HOT_C = 125

# RUNNING CLOCK
# 16 whole periods from 24 ns, as the driver's clock check reads them. The far end starts at
# VDD/2 and has settled well before 24 ns.
PERIOD = 1e-9
FIRST_CLOCK = 0.5e-9
RUN_STOP = 40e-9
LOW_FROM = 24e-9

# PARKED NODE
# The coupling node keeps its charge when hold opens, so it parks k (mean - held) under the
# trip point, and leakage then moves it over the idle.
IDLE = 10e-6
IDLE_STEPS = 10000
PROBE_HZ = 1e5  # well under the held pad's corner near 2 MHz, so the pad is an AC ground
SWEEP_STEP = 0.025
KEPT_MARGIN = 0.1
COUPLING = (("first", "xreceiver.bias", "xreceiver.replica"),)  # name, node, trip-point replica


class MeasureError(Exception):
    pass


def env(name):
    return signoff_env(name, "held_levels")


# DECKS

def common(corner_dir, title):
    return (
        f"* {title}\n"
        f".include {env('SIGNOFF_HEADER')}\n"
        f".include {env('SIGNOFF_NETLIST')}\n"
        f".include {ROOT / 'benches/channel_ladder.spice'}\n"
        f".include {corner_dir / 'kit_cells.spice'}\n"
        f".temp {HOT_C}\n"
        "Btemp deck_temp 0 V=temper\n"
        "Vvss vss 0 0\n"
        "Vbench vdd_bench 0 {vdd}\n"
        "Vpre vdd_pre 0 {vdd}\n"
        "Vdrv vdd_drv 0 {vdd}\n"
        "Vpad vdd_pad 0 {vdd}\n"
        "Vhold vdd_hold 0 {vdd}\n"
        "Vrx vdd_rx 0 {vdd}\n"
        "Vmid mid 0 {vdd/2}\n"
    )


def level(name, high):
    """A static control pin driven by a kit buffer."""
    source = "vdd_bench" if high else "vss"
    return f"X{name}_buf {source} vss vss vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"


def quiet_neighbours(prefix):
    # At DC the neighbours only close their own pads, because the wires couple through capacitors.
    return "".join(
        f"R{prefix}{side} {prefix}{side}_near mid 100k\nXesd_{prefix}{side} {prefix}{side}_far vdd_pad vss pad_esd\n"
        for side in ("a", "b")
    )


CODE_11 = "vdd_drv vdd_drv vss vdd_drv vss"


def idle_deck(corner_dir, pinned=None):
    """Both wires and their loads as idle leaves them. pinned names a coupling node that a swept source holds."""
    text = common(corner_dir, "held wire levels in idle")
    text += (
        "\n* IDLE CONTROLS\n"
        "* The clock stops low after three zero fill words, so every predriver input rests low.\n"
        + "Venable enable_src 0 {vdd}\nXenable_buf enable_src vss vss vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_2\n"
        + level("stopped", False) + level("hold", True)
        + level("settle", False) + level("slicer_clock", False)
        + "\n* DATA WIRE\n"
        "Xpre_main stopped up upb dn dnb vdd_pre vss tx_predriver\n"
        "Xpre_post stopped pup pupb pdn pdnb vdd_pre vss tx_predriver\n"
        f"Xdriver up upb dn dnb pup pupb pdn pdnb {CODE_11} data_near vdd_drv vss sc_driver\n"
        "Xesd_data_near data_near vdd_pad vss pad_esd\n"
        "Xdata_wire da_near data_near db_near da_far data_far db_far vss channel_ladder\n"
        + quiet_neighbours("d")
        + "Xesd_data_far data_far vdd_pad vss pad_esd\n"
        "Vsense_data data_far data_hold 0\n"
        "Xhold_data data_hold enable vdd_hold vss wire_hold\n"
        "Xref ref vdd_rx vss reference_divider\n"
        + "".join(f"Xslicer_{name} data_far ref slicer_clock {name} {name}b vdd_rx vss slicer\n"
                  for name in ("de", "do", "ee", "eo"))
        + "\n* CLOCK WIRE\n"
        "Xpre_clock stopped cup cupb cdn cdnb vdd_pre vss tx_predriver\n"
        f"Xdriver_clock cup cupb cdn cdnb vss vdd_drv vss vdd_drv {CODE_11} clock_near vdd_drv vss sc_driver\n"
        "Xesd_clock_near clock_near vdd_pad vss pad_esd\n"
        "Xclock_wire ca_near clock_near cb_near ca_far clock_far cb_far vss channel_ladder\n"
        + quiet_neighbours("c")
        + "Xesd_clock_far clock_far vdd_pad vss pad_esd\n"
        "Vsense_clock clock_far clock_hold 0\n"
        "Xhold_clock clock_hold enable vdd_hold vss wire_hold\n"
        "Xreceiver clock_far settle hold rx_clock vdd_rx vss rx_clock_receiver\n"
    )
    if pinned is None:
        return text + held_control()
    return text + f"\nVpin {pinned} 0 0\n" + sweep_control()


def held_control():
    # The two small-signal runs give each coupling node its share of a pad step (k) and its
    # capacitance, which turn the held level into a parked level and a leakage into a drift.
    probes = "Iprobe_pad 0 clock_far dc 0 ac 1\n" + "".join(
        f"Iprobe_{name} 0 {node} dc 0 ac 0\n" for name, node, _ in COUPLING)
    lines = [
        "op",
        "let supply = v(vdd_hold)",
        "echo deck_temp_c = $&v(deck_temp)",
        "echo vdd_v = $&supply",
        "echo data_held_v = $&v(data_far)",
        "echo clock_held_v = $&v(clock_far)",
        "echo data_sink_a = $&i(vsense_data)",
        "echo clock_sink_a = $&i(vsense_clock)",
    ]
    for name, node, replica in COUPLING:
        lines += [f"echo {name}_relaxed_v = $&v({node})", f"echo {name}_trip_v = $&v({replica})"]
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for name, node, _ in COUPLING:
        lines += [f"let ratio = real(v({node}) / v(clock_far))", f"echo {name}_share = $&ratio"]
    for name, node, _ in COUPLING:
        lines += ["alter iprobe_pad acmag = 0"] + [
            f"alter iprobe_{other} acmag = {1 if other == name else 0}" for other, _, _ in COUPLING
        ] + [
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"let admittance = 1 / v({node})",
            f"let farads = imag(admittance) / (2 * pi * {PROBE_HZ:g})",
            f"echo {name}_capacitance_f = $&farads",
        ]
    # Released, the wires go where their own leakage balances, which a long idle would reach.
    lines += [
        "alter venable dc = 0",
        "op",
        "echo data_float_v = $&v(data_far)",
        "echo clock_float_v = $&v(clock_far)",
    ]
    return "\n* SMALL-SIGNAL PROBES\n" + probes + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def sweep_control():
    vdd = float(env("SIGNOFF_VDD"))
    return (
        ".control\n"
        "set wr_vecnames\nset wr_singlescale\n"
        f"dc vpin 0 {vdd:.4f} {SWEEP_STEP}\n"
        "wrdata sweep.dat i(vpin)\n"
        ".endc\n.end\n"
    )


def running_deck(corner_dir):
    """The clock's predriver, driver copy and wire as the lane has them, running."""
    return (
        common(corner_dir, "clock wire running")
        + "\n* CLOCK SOURCE\n"
        f"Vclock clock_src 0 PULSE(0 {{vdd}} {FIRST_CLOCK:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})\n"
        "Xclock_buf clock_src vss vss vdd_bench vdd_bench clock sky130_fd_sc_hd__clkbuf_4\n"
        + level("release", False) + level("settle", True)
        + "\n* DRIVER COPY\n"
        "* The post switches are static, as in the lane's clock copy.\n"
        "Xpre_clock clock cup cupb cdn cdnb vdd_pre vss tx_predriver\n"
        f"Xdriver_clock cup cupb cdn cdnb vss vdd_drv vss vdd_drv {CODE_11} clock_near vdd_drv vss sc_driver\n"
        + kit.driver_wire_loads("Xdriver_clock", "clock_near")
        + "Xesd_clock_near clock_near vdd_pad vss pad_esd\n"
        "\n* WIRE\n"
        "* Both neighbours quiet, each through 220 fF and 200 ohm to mid-rail\n"
        "Xclock_wire ca_near clock_near cb_near ca_far clock_far cb_far vss channel_ladder\n"
        + "".join(
            f"Rquiet_{side} quiet_{side} mid 200\nCquiet_{side} quiet_{side} c{side}_near 220f\n"
            f"Rbias_{side} c{side}_near mid 100k\nXesd_far_{side} c{side}_far vdd_pad vss pad_esd\n"
            for side in ("a", "b"))
        + "\n* FAR END\n"
        "* wire_hold let go and settle closed, as the lane runs before settle opens\n"
        "Xesd_clock_far clock_far vdd_pad vss pad_esd\n"
        "Xhold_clock clock_far release vdd_bench vss wire_hold\n"
        "Xreceiver clock_far settle vss rx_clock vdd_rx vss rx_clock_receiver\n"
        ".ic v(clock_near)={vdd/2} v(clock_far)={vdd/2} v(ca_near)={vdd/2} v(cb_near)={vdd/2} "
        "v(ca_far)={vdd/2} v(cb_far)={vdd/2}\n"
        ".options klu minbreak=1e-13\n"
        ".save v(clock_far) v(deck_temp)\n"
        f".tran 10p {RUN_STOP:.4e} 0 20p\n"
        ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        "wrdata running.dat v(clock_far) v(deck_temp)\n"
        ".endc\n.end\n"
    )


# RUNS

def run(folder, name, text, data=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    if data is not None:
        (folder / data).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = kit.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, log=log)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise MeasureError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    if data is not None and not (folder / data).is_file():
        raise MeasureError(f"ngspice wrote no {data} in {folder}")
    return output


def echoed(text, names):
    """Values echoed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{name} is echoed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    return values


# MEASUREMENT

def period_lows(time, value, start, period, count):
    """Lowest value in each of count whole periods from start."""
    if count < 1:
        raise MeasureError("no periods to read")
    stop = start + count * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"periods from {start * 1e9:.2f} to {stop * 1e9:.2f} ns lie outside the run")
    lows = []
    for n in range(count):
        begin, end = start + n * period, start + (n + 1) * period
        inside = value[(time >= begin) & (time < end)]
        if len(inside) < 4:
            raise MeasureError(f"{len(inside)} samples in the period from {begin * 1e9:.2f} ns")
        lows.append(float(inside.min()))
    return np.array(lows)


def low_level(time, value, start, period, count):
    """Lowest far-end value over the periods, and how far the later half's lows sit above the earlier half's."""
    if count < 2 or count % 2:
        raise MeasureError(f"need an even count of periods, got {count}")
    lows = period_lows(time, value, start, period, count)
    half = count // 2
    return float(lows.min()), float(lows[half:].mean() - lows[:half].mean())


def parked_start(trip, share, mean, held):
    """Coupling node level once the wire has moved from its running mean to its held level."""
    if not 0 < share < 1:
        raise MeasureError(f"coupling share {share} is not between 0 and 1")
    return trip + share * (held - mean)


def leakage_curve(voltages, currents):
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.shape != currents.shape or len(voltages) < 2:
        raise MeasureError("the leakage sweep needs two or more points")
    if not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(currents)):
        raise MeasureError("the leakage sweep holds a value that is not finite")
    if not np.all(np.diff(voltages) > 0):
        raise MeasureError("the leakage sweep does not rise")
    return voltages, currents


def drift(voltages, currents, capacitance, start, duration, steps):
    """Level of a node of capacitance C that starts at start and is charged by the current
    currents(voltage) for duration, in steps of Heun's method. The current is positive into the node."""
    voltages, currents = leakage_curve(voltages, currents)
    if capacitance <= 0 or duration <= 0 or steps < 1:
        raise MeasureError(f"no drift for capacitance {capacitance} over {duration} s")

    def slope(level):
        if not voltages[0] <= level <= voltages[-1]:
            raise MeasureError(f"the node leaves the sweep at {level:.4f} V")
        return np.interp(level, voltages, currents) / capacitance

    step = duration / steps
    level = start
    for _ in range(steps):
        first = slope(level)
        second = slope(level + step * first)
        level += step * (first + second) / 2
    return float(level)


def time_to_reach(voltages, currents, capacitance, start, target, points=2001):
    """Time the leakage takes to carry the node from start to target, inf where it stops on the way."""
    voltages, currents = leakage_curve(voltages, currents)
    if capacitance <= 0:
        raise MeasureError(f"capacitance {capacitance} is not positive")
    for value in (start, target):
        if not voltages[0] <= value <= voltages[-1]:
            raise MeasureError(f"{value:.4f} V lies outside the sweep")
    if target == start:
        return 0.0
    path = np.linspace(start, target, points)
    towards = np.interp(path, voltages, currents) * np.sign(target - start)
    if np.any(towards <= 0):
        return float("inf")
    inverse = 1 / towards
    return float(capacitance * abs(path[1] - path[0]) * (inverse.sum() - (inverse[0] + inverse[-1]) / 2))


def worst(margins):
    """The node with the least margin."""
    if not margins:
        raise MeasureError("no coupling node")
    return min(margins.items(), key=lambda item: item[1])


# BENCH

def main():
    corner_dir = pathlib.Path(env("SIGNOFF_DIR")).resolve()
    (corner_dir / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))
    names = ["deck_temp_c", "vdd_v", "data_held_v", "clock_held_v", "data_sink_a", "clock_sink_a",
             "data_float_v", "clock_float_v"]
    for name, _, _ in COUPLING:
        names += [f"{name}_relaxed_v", f"{name}_trip_v", f"{name}_share", f"{name}_capacitance_f"]

    try:
        held = echoed(run(corner_dir / "held", "held", idle_deck(corner_dir)), names)
        sweeps = {}
        for name, node, _ in COUPLING:
            folder = corner_dir / f"sweep_{name}"
            run(folder, "sweep", idle_deck(corner_dir, pinned=node), "sweep.dat")
            sweeps[name] = read_sweep(folder / "sweep.dat")
        run(corner_dir / "running", "running", running_deck(corner_dir), "running.dat")
        time, waves = measure.read_wrdata(corner_dir / "running/running.dat", ["v(clock_far)", "v(deck_temp)"])
        count = int(round((RUN_STOP - LOW_FROM) / PERIOD))
        low, low_drift = low_level(time, waves["v(clock_far)"], LOW_FROM, PERIOD, count)
        mean = measure.mean_offset(time, waves["v(clock_far)"], LOW_FROM, RUN_STOP, 0.0)
        running_temp = float(waves["v(deck_temp)"][-1])
    except (MeasureError, ValueError) as error:
        sys.exit(f"held_levels: {error}")

    vdd = held["vdd_v"]
    for temp in (held["deck_temp_c"], running_temp):
        if abs(temp - HOT_C) > 1e-6:
            sys.exit(f"held_levels: the deck ran at {temp} C, not {HOT_C} C")
    print(f"temperature {HOT_C} C, set by .temp after the corner's header")
    print(f"deck_temp_c = {held['deck_temp_c']:.1f}")

    print(f"clock_low_mv = {low * 1e3:.2f}")
    print(f"clock_low_vdd = {low / vdd:.4f}")
    print(f"clock_low_drift_mv = {low_drift * 1e3:.2f}")
    print(f"clock_mean_mv = {mean * 1e3:.2f}")
    for wire in ("data", "clock"):
        level_v = held[f"{wire}_held_v"]
        print(f"{wire}_held_mv = {level_v * 1e3:.2f}")
        print(f"{wire}_held_vdd = {level_v / vdd:.4f}")
        print(f"{wire}_held_minus_low_mv = {(level_v - low) * 1e3:.2f}")
        print(f"{wire}_hold_sink_na = {held[f'{wire}_sink_a'] * 1e9:.1f}")
        print(f"{wire}_float_vdd = {held[f'{wire}_float_v'] / vdd:.4f}")

    margins = {}
    for name, _, _ in COUPLING:
        trip = held[f"{name}_trip_v"]
        share = held[f"{name}_share"]
        capacitance = held[f"{name}_capacitance_f"]
        try:
            start = parked_start(trip, share, mean, held["clock_held_v"])
            voltages, currents = sweeps[name]
            end = drift(voltages, currents, capacitance, start, IDLE, IDLE_STEPS)
            kept = 0.0
            if trip - start > KEPT_MARGIN:
                kept = time_to_reach(voltages, currents, capacitance, start, trip - KEPT_MARGIN)
        except MeasureError as error:
            sys.exit(f"held_levels: {name}: {error}")
        leak = float(np.interp(start, voltages, currents))
        margins[name] = (trip - end) * 1e3
        print(f"{name}_trip_mv = {trip * 1e3:.2f}")
        print(f"{name}_share = {share:.4f}")
        print(f"{name}_node_ff = {capacitance * 1e15:.1f}")
        print(f"{name}_parked_start_margin_mv = {(trip - start) * 1e3:.2f}")
        print(f"{name}_parked_leak_pa = {leak * 1e12:.1f}")
        print(f"{name}_parked_margin_mv = {margins[name]:.2f}")
        print(f"{name}_relaxed_margin_mv = {(trip - held[f'{name}_relaxed_v']) * 1e3:.2f}")
        if np.isfinite(kept):
            print(f"{name}_margin_kept_us = {kept * 1e6:.1f}")
        else:
            print(f"the {name} coupling node keeps {KEPT_MARGIN * 1e3:.0f} mV of margin in any idle")
    name, margin = worst(margins)
    print(f"least parked margin on the {name} coupling node")
    print(f"parked_margin_mv = {margin:.2f}")
    kit.print_usage()


def read_sweep(path):
    """Pinned level and the leakage current into the node, from a wrdata file of a dc sweep."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    if len(lines) < 3 or [name.lower() for name in lines[0]] != ["v-sweep", "i(vpin)"]:
        raise MeasureError(f"{path} has no sweep of i(vpin)")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} is garbled")
    return table[:, 0], table[:, 1]


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    main()
