import os
import pathlib
import re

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
