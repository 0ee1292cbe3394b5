import fcntl
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile
import time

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


# MEMORY
# A transistor lane run holds about 2.3 GB, nearly all of it the kit's device models, which ngspice
# copies for every device instance. Benches that run side by side in a sign-off run ran the machine
# out of memory, so a large run starts only once enough memory is free, and while memory is short
# the next one waits until this one has loaded.

LANE_RUN_BYTES = 2_500_000_000
MEMORY_LOCK = pathlib.Path(tempfile.gettempdir()) / "articl-ngspice-memory.lock"
MEMORY_POLL = 2.0      # seconds between reads of /proc
LOADED_POLLS = 5       # reads in a row with under 2 % growth count as loaded
SHORT_FACTOR = 4       # memory is short under this many runs' worth free


def meminfo_bytes(text, field):
    """One field of /proc/meminfo text, in bytes."""
    found = re.search(rf"^{field}:\s+(\d+) kB$", text, re.M)
    if not found:
        raise ValueError(f"no {field} in meminfo")
    return int(found.group(1)) * 1024


def resident_bytes(status_text):
    """Resident memory from /proc/PID/status text in bytes, 0 for a process that has exited."""
    if re.search(r"^State:\s+[ZX]", status_text, re.M):
        return 0
    found = re.search(r"^VmRSS:\s+(\d+) kB$", status_text, re.M)
    if not found:
        raise ValueError("no VmRSS in process status")
    return int(found.group(1)) * 1024


def process_resident(pid):
    try:
        return resident_bytes(pathlib.Path(f"/proc/{pid}/status").read_text())
    except FileNotFoundError:
        return 0


def start_large_run(command, need=LANE_RUN_BYTES, **options):
    """Popen of a run that needs `need` bytes, started once that much memory is free.

    The child is not reaped here, so the caller can still take its own CPU time with os.wait4.
    """
    meminfo = pathlib.Path("/proc/meminfo")
    if meminfo_bytes(meminfo.read_text(), "MemTotal") < need:
        raise RuntimeError(f"this machine has less than the {need / 1e9:.1f} GB that one run needs")
    with open(MEMORY_LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        free = meminfo_bytes(meminfo.read_text(), "MemAvailable")
        while free < need:
            time.sleep(MEMORY_POLL)
            free = meminfo_bytes(meminfo.read_text(), "MemAvailable")
        process = subprocess.Popen(command, **options)
        if free >= SHORT_FACTOR * need:
            return process

        # hold the lock until the run has loaded, so the next one sees its memory taken
        last, steady = process_resident(process.pid), 0
        while steady < LOADED_POLLS and last > 0:
            time.sleep(MEMORY_POLL)
            now = process_resident(process.pid)
            steady = steady + 1 if now < 1.02 * last else 0
            last = now
    return process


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
