import math
import re


class ReportError(ValueError):
    pass


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def _number(value, what):
    try:
        number = float(value)
    except ValueError:
        raise ReportError(f"{what}: '{value}' is not a number") from None
    if not math.isfinite(number):
        raise ReportError(f"{what}: '{value}' is not finite")
    return number


# TIMING

def worst_slack(text, check):
    """Worst slack in ns from OpenSTA's report_worst_slack; check is 'max' (setup) or 'min' (hold)."""
    value = _single(rf"^worst slack {check} (\S+)\s*$", text, f"worst {check} slack")
    slack = _number(value, f"worst {check} slack")
    # A slack of 1e30 means that nothing was constrained.
    if abs(slack) >= 1e6:
        raise ReportError(f"worst {check} slack {value}: no constrained path")
    return slack


# ROUTING

def drc_violations(text):
    """Number of violations in a detailed-route DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise ReportError(f"DRC report: unexpected line '{line.strip()}'")
        elif count == 0:
            raise ReportError("DRC report: detail before the first violation")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas' log lines."""
    nets = _single(r"Found (\S+) net violations\.", text, "antenna net count")
    pins = _single(r"Found (\S+) pin violations\.", text, "antenna pin count")
    nets, pins = int(_number(nets, "antenna nets")), int(_number(pins, "antenna pins"))
    if (nets == 0) != (pins == 0):
        raise ReportError(f"antenna report: {nets} nets but {pins} pins")
    return nets


# SIZE

def design_area(text):
    """Standard-cell area in um^2 and core utilisation in percent, from report_design_area."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"design area: expected one line, found {len(found)}")
    area, utilisation = (_number(v, "design area") for v in found[0])
    if area <= 0 or not 0 < utilisation <= 100:
        raise ReportError(f"design area {area} um^2 at {utilisation}%: out of range")
    return area, utilisation


# Hardened lanes are counted from their own design, so the top leaves its macros out.
NOT_COUNTED = ("Fill cell", "Tap cell", "Endcap cell", "Macro")


def cell_count(text):
    """Standard cells that carry logic, from report_cell_usage: the total less fill, tap and
    endcap cells and macros."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise ReportError(f"cell usage: expected one table, found {len(starts)}")
    counts = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*", line)
        if row is None:
            break
        counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise ReportError("cell usage: no Total row")
    parts = sum(value for name, value in counts.items() if name != "Total")
    if parts != counts["Total"]:
        raise ReportError(f"cell usage: rows add to {parts}, Total says {counts['Total']}")
    return counts["Total"] - sum(counts.get(name, 0) for name in NOT_COUNTED)


# RUN TIME

def elapsed_seconds(text):
    """Wall time of one flow step from the 'Elapsed time' line that ORFS appends to its log."""
    value = _single(r"^Elapsed time: ([\d:.]+)\[h:\]min:sec\.", text, "elapsed time")
    parts = value.split(":")
    if not 2 <= len(parts) <= 3:
        raise ReportError(f"elapsed time '{value}' is not [h:]min:sec")
    seconds = 0.0
    for part in parts:
        seconds = 60 * seconds + _number(part, "elapsed time")
    return seconds


# WHOLE LOGIC

def whole_logic(top, lane, lanes):
    """Figures of the whole logic from the top's and one hardened lane's: the worst slack of the
    two, violations and cells with every placed copy of the lane counted, wall times added."""
    needed = ("route_drc_violations", "antenna_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
              "setup_slack_fast_ns", "hold_slack_fast_ns", "cells", "wall_seconds")
    for name, part in (("top", top), ("lane", lane)):
        missing = [figure for figure in needed if figure not in part]
        if missing:
            raise ReportError(f"{name}: no {', '.join(missing)}")
    if lanes < 1:
        raise ReportError(f"{lanes} lanes")
    whole = {}
    for name in ("route_drc_violations", "antenna_violations", "cells"):
        whole[name] = top[name] + lanes * lane[name]
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        whole[name] = min(top[name], lane[name])
    whole["wall_seconds"] = top["wall_seconds"] + lane["wall_seconds"]
    return whole
