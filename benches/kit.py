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


def child_cpu_seconds():
    """CPU seconds used so far by finished child processes, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
