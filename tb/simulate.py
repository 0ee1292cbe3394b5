import pathlib
import sys

from cocotb_tools.runner import get_runner

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
TOP = "articl_tb"


def sources():
    rtl = ROOT / "rtl"
    package = rtl / "articl_pkg.sv"
    if not package.exists():
        raise FileNotFoundError(f"{package} is missing")
    return [package] + sorted(path for path in rtl.glob("*.sv") if path != package) + [TB / "articl_tb.sv"]


def build(folder, always=True):
    """Compiles the logic and the clock wrapper with Icarus into folder, or only readies a
    runner for a compiled folder when always is false and nothing changed."""
    folder = pathlib.Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=always, log_file=folder / "build.log")
    return runner


def run(runner, folder, module, cases=None, env=None, test_folder=None, plusargs=()):
    """Runs cocotb test cases of module on the build in folder. Returns the results file."""
    folder = pathlib.Path(folder).resolve()
    test_folder = pathlib.Path(test_folder or folder).resolve()
    test_folder.mkdir(parents=True, exist_ok=True)
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=test_folder,
                       testcase=cases, extra_env=env or {}, seed=1, plusargs=list(plusargs),
                       results_xml=str(test_folder / f"{module}.xml"),
                       log_file=test_folder / f"{module}.log")
