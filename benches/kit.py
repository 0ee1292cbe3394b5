import os
import pathlib
import re
import resource
import sys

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


def signoff_env(name, bench):
    """A variable that signoff sets for a bench run; the bench stops without it."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: {name} is not set")
    return value


def child_cpu_seconds():
    """CPU seconds used so far by finished child processes, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# DRIVER WIRE LOADS

CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"


def subckt_text(text, name):
    """The body of subcircuit `name` in a netlist, from its .subckt line to its .ends."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found.group(0)


def element_names(body):
    """Lower-case names of the element lines of a subcircuit body."""
    names = set()
    for line in body.splitlines()[1:]:
        word = line.strip().split(maxsplit=1)[0] if line.strip() else ""
        if word and word[0].isalpha():
            names.add(word.lower())
    return names


def driver_wire_loads(instance, pad, ground="vss"):
    """Include and instance of the driver's estimated wire loads for a schematic sc_driver, or "" for an extracted one.

    The netlist in $SIGNOFF_NETLIST is the schematic when its sc_driver holds every element of
    circuits/sc_driver.spice by name, and an extraction when it holds none of them (Magic names its
    devices itself and carries the wiring capacitance). Anything in between is refused.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise RuntimeError("SIGNOFF_NETLIST is not set")
    netlist = pathlib.Path(path)
    if not netlist.is_file():
        raise FileNotFoundError(f"SIGNOFF_NETLIST {netlist} does not exist")
    try:
        found = element_names(subckt_text(netlist.read_text(), "sc_driver"))
    except ValueError:
        raise ValueError(f"{netlist} holds no sc_driver") from None
    if not found:
        raise ValueError(f"sc_driver in {netlist} has no devices")
    schematic = element_names(subckt_text((CIRCUITS / "sc_driver.spice").read_text(), "sc_driver"))
    shared = schematic & found
    if not shared:
        return ""
    if shared != schematic:
        missing = ", ".join(sorted(schematic - found))
        raise ValueError(f"sc_driver in {netlist} is neither the schematic nor an extraction (lacks {missing})")

    wires = CIRCUITS / "sc_driver_wires.spice"
    ports = subckt_text(wires.read_text(), "sc_driver_wires").split("\n", 1)[0].split("params:")[0].split()[2:]
    inner = instance.lower()
    nets = [pad if port == "pad" else ground if port == "vss" else f"{inner}.{port}" for port in ports]
    return f".include {wires}\n{instance}_wires {' '.join(nets)} sc_driver_wires\n"
