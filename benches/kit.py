import os
import pathlib
import re
import resource

LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells(names):
    """The kit's standard-cell subcircuits of these names, as SPICE text."""
    text = LIBRARY.read_text()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise ValueError(f"kit cell {name} not found in {LIBRARY}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n"


def released_control(name, release):
    """A control pin held high from reset and released at `release`, driven by a kit buffer."""
    return (
        f"V{name} {name}_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 50e-12:.4e} 0)\n"
        f"X{name}_buf {name}_src vss vss vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2\n"
    )


def child_cpu_seconds():
    """CPU seconds used so far by finished child processes, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
