#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
LANES = 16

# The top reads the lane's abstract Liberty at each corner, and the lane is timed on its own.
DESIGNS = {
    "top": {"steps": "sky130hd/articl_logic/base", "sdc": "flow/articl_logic.sdc"},
    "lane": {"steps": "sky130hd/articl_logic_articl_rx_lane/base", "sdc": "flow/articl_rx_lane/articl_rx_lane.sdc"},
}
LANE_LIBERTY = DESIGNS["lane"]["steps"] + "/articl_rx_lane_{corner}.lib"


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise reports.ReportError(f"cannot read {path}: {error.strerror}") from None


def time_corner(run, design, corner, physical):
    """One openroad session on a routed design with this corner's Liberty alone; returns its log."""
    folder = run / "measure"
    folder.mkdir(exist_ok=True)
    stem = f"{design}_{corner}"
    for old in folder.glob(f"{stem}*"):
        old.unlink()
    drc = folder / f"{design}_drc.rpt"
    if physical:
        drc.unlink(missing_ok=True)
    liberty = [str(pathlib.Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY / CORNERS[corner])]
    if design == "top":
        liberty.append(str(run / "results" / LANE_LIBERTY.format(corner=corner)))
    environment = {
        **os.environ,
        "ARTICL_LIBERTY": " ".join(liberty),
        "ARTICL_RESULTS": str(run / "results" / DESIGNS[design]["steps"]),
        "ARTICL_SDC": str(ROOT / DESIGNS[design]["sdc"]),
        "ARTICL_PATHS": str(folder / stem),
    }
    if physical:
        environment["ARTICL_DRC"] = str(drc)
    log = folder / f"{stem}.log"
    with open(log, "w") as output:
        completed = subprocess.run(["openroad", "-exit", "-no_init", "-threads", os.environ.get("NUM_CORES", "4"),
                                    str(ROOT / "flow" / "measure.tcl")],
                                   stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    if completed.returncode != 0:
        raise reports.ReportError(f"the {design} {corner} timing session failed, see {log}")
    return read(log)


def step_seconds(run, steps):
    logs = sorted((run / "logs" / steps).glob("*.log"))
    if not logs:
        raise reports.ReportError(f"the flow left no step logs in {steps}")
    seconds = {}
    for log in logs:
        try:
            seconds[log.stem] = reports.elapsed_seconds(read(log))
        except reports.ReportError as error:
            raise reports.ReportError(f"{log.name}: {error}") from None
    return seconds


def design_figures(run, design, failures):
    """Figures of one routed design; a report that can't be read leaves its figure out."""
    figures = {}

    def take(names, reader):
        try:
            values = reader()
        except reports.ReportError as error:
            failures.append(str(error))
            return
        for name, value in zip(names, values if isinstance(values, tuple) else (values,)):
            figures[name] = value

    logs = {}
    for corner in CORNERS:
        take(["log"], lambda corner=corner: time_corner(run, design, corner, corner == "slow"))
        logs[corner] = figures.pop("log", None)

    take(["route_drc_violations"],
         lambda: reports.drc_violations(read(run / "measure" / f"{design}_drc.rpt")))
    if logs["slow"] is not None:
        take(["antenna_violations"], lambda: reports.antenna_violations(logs["slow"]))
    for corner, log in logs.items():
        if log is not None:
            take([f"setup_slack_{corner}_ns"], lambda: reports.worst_slack(log, "max"))
            take([f"hold_slack_{corner}_ns"], lambda: reports.worst_slack(log, "min"))
    if logs["slow"] is not None:
        take(["cells"], lambda: reports.cell_count(logs["slow"]))
        take(["area_um2", "utilisation_pct"], lambda: reports.design_area(logs["slow"]))
    take(["wall_seconds"], lambda: sum(step_seconds(run, DESIGNS[design]["steps"]).values()))
    return figures


def main(argv):
    measure_only = "--measure-only" in argv
    folders = [arg for arg in argv if not arg.startswith("--")]
    run = pathlib.Path(folders[0] if folders else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()

    if not measure_only:
        run.mkdir(parents=True, exist_ok=True)
        with open(run / "flow.log", "w") as output:
            completed = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(run)],
                                       stdout=output, stderr=subprocess.STDOUT)
        if completed.returncode != 0:
            print(f"flow: the OpenROAD flow failed, see {run / 'flow.log'}", file=sys.stderr)
            return 1

    failures = []
    parts = {design: design_figures(run, design, failures) for design in DESIGNS}
    figures = {}
    try:
        figures.update(reports.whole_logic(parts["top"], parts["lane"], LANES))
    except reports.ReportError as error:
        failures.append(str(error))
    for design, part in parts.items():
        for name, value in part.items():
            figures[f"{design}_{name}"] = value

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        print(f"flow: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
