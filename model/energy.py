import numpy as np

UI_NS = 1.0
CLOCK_CYCLES_PER_BIT = 1.0
PI_CYCLES_PER_BIT = 0.5
WORD = 4

# EVENTS OF EACH BLOCK
# Energies are in pJ an event, and "static" is in mW, which is pJ a nanosecond.
EVENTS = {
    "tx_clock_gate": ("clock_cycle",),
    "tx_clock_divider": ("clock_cycle",),
    "tx_retimer": ("clock_cycle", "word_toggle"),
    "tx_serializer": ("clock_cycle", "transition", "word_toggle"),
    "tx_predriver_main": ("transition", "static"),
    "tx_predriver_post": ("transition", "static"),
    "sc_driver": ("transition", "static"),
    "clock_predriver": ("clock_cycle",),
    "clock_driver": ("clock_cycle",),
    "pad_esd": ("transition", "static"),
    "rx_clock_receiver": ("clock_cycle",),
    "rx_clock_divider": ("clock_cycle",),
    "phase_interpolator_data": ("pi_cycle",),
    "phase_interpolator_edge": ("pi_cycle",),
    "slicer": ("pi_cycle",),
    "reference_divider": ("static",),
    "rx_demux_data": ("pi_cycle",),
    "rx_demux_edge": ("pi_cycle",),
}

# The wire hold counts only when the block table has it, as a lane built before the hold has none.
OPTIONAL_EVENTS = {"wire_hold": ("static",)}

# INSTANCES OF A SLICE
# (block figure, the lane's supply it sits on, the stream it carries, shared by a bus)
# A bus shares the forwarded clock from the TX gate to the RX divider, as the plan's budget does.
# The shared blocks keep the figures they have with one lane's load. The buffers that would
# carry the shared clocks to 16 lanes are not designed, and the bus figure leaves them out.
SLICE = (
    ("tx_clock_gate", "tx_clock_gate", "clock", True),
    ("tx_clock_divider", "tx_clock_divider", "clock", False),
    ("tx_retimer", "tx_retimer", "data", False),
    ("tx_serializer", "tx_serializer", "data", False),
    ("tx_serializer", "tx_serializer", "post", False),
    ("tx_predriver_main", "tx_predriver", "data", False),
    ("tx_predriver_post", "tx_predriver", "post", False),
    ("sc_driver", "sc_driver", "data", False),
    ("clock_predriver", "clock_predriver", "clock", True),
    ("clock_driver", "clock_driver", "clock", True),
    ("pad_esd", "pad_esd", "data", False),
    ("pad_esd", "pad_esd", "data", False),
    ("pad_esd", "pad_esd", "clock", True),
    ("pad_esd", "pad_esd", "clock", True),
    ("rx_clock_receiver", "rx_clock_receiver", "clock", True),
    ("rx_clock_divider", "rx_clock_divider", "clock", True),
    ("phase_interpolator_data", "phase_interpolator", "clock", False),
    ("phase_interpolator_edge", "phase_interpolator", "clock", False),
    ("slicer", "slicer", "data", False),
    ("slicer", "slicer", "data", False),
    ("slicer", "slicer", "data", False),
    ("slicer", "slicer", "data", False),
    ("reference_divider", "reference_divider", None, False),
    ("rx_demux_data", "rx_demux", "data", False),
    ("rx_demux_edge", "rx_demux", "data", False),
    ("wire_hold", "wire_hold", "data", False),
    ("wire_hold", "wire_hold", "clock", True),
)


# ACTIVITY
# A pattern is taken as sent over and over, so bit 0 follows the last bit.

def as_pattern(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a pattern must be a non-empty sequence of 0 and 1")
    return bits.astype(int)


def transitions_per_bit(bits):
    bits = as_pattern(bits)
    return float(np.mean(bits != np.roll(bits, 1)))


def word_toggles_per_bit(bits):
    """Changes of each retimer input from one 4-bit word to the next, a bit."""
    bits = as_pattern(bits)
    return float(np.mean(bits != np.roll(bits, WORD)))


def stream_activity(bits):
    data = as_pattern(bits)
    post = np.roll(data, 1)
    return {
        "data": {"transition": transitions_per_bit(data), "word_toggle": word_toggles_per_bit(data)},
        "post": {"transition": transitions_per_bit(post), "word_toggle": word_toggles_per_bit(post)},
        "clock": {"transition": 2 * CLOCK_CYCLES_PER_BIT, "word_toggle": 0.0},
        None: {"transition": 0.0, "word_toggle": 0.0},
    }


def events_per_bit(event, activity):
    if event == "clock_cycle":
        return CLOCK_CYCLES_PER_BIT
    if event == "pi_cycle":
        return PI_CYCLES_PER_BIT
    if event == "static":
        return UI_NS
    return activity[event]


# ENERGY

def block_events(blocks):
    """The events of every block in the table, which must hold each figure the slice needs."""
    events = dict(EVENTS)
    events.update({block: kinds for block, kinds in OPTIONAL_EVENTS.items() if block in blocks})
    for block, kinds in events.items():
        if block not in blocks:
            raise ValueError(f"no figure for block {block}")
        for event in kinds:
            value = blocks[block].get(event)
            if value is None or not np.isfinite(value):
                raise ValueError(f"no {event} figure for block {block}")
    unknown = sorted(set(blocks) - set(events))
    if unknown:
        raise ValueError(f"blocks {unknown} have no place in the slice")
    return events


def instance_energy(blocks, events, block, activity):
    """E = sum over the block's events of energy an event times events a bit."""
    return sum(blocks[block][event] * events_per_bit(event, activity) for event in events[block])


def slice_breakdown(blocks, bits, shared=None):
    """Energy a bit of each of the lane's supplies, in pJ. shared picks the bus-shared or the
    per-wire instances, or all of them when None."""
    events = block_events(blocks)
    streams = stream_activity(bits)
    breakdown = {}
    for block, supply, stream, on_bus in SLICE:
        if block not in events or (shared is not None and on_bus != shared):
            continue
        breakdown[supply] = breakdown.get(supply, 0.0) + instance_energy(blocks, events, block, streams[stream])
    return breakdown


def slice_energy_pj_per_bit(blocks, bits):
    return sum(slice_breakdown(blocks, bits).values())


def bus_energy_pj_per_bit(blocks, bits, wires=16):
    """Energy a bit of a bus of wires that share one forwarded clock path.

    bits is one pattern for every wire, or one pattern a wire.
    """
    if wires < 1:
        raise ValueError(f"a bus needs at least one wire, got {wires}")
    patterns = np.asarray(bits)
    if patterns.ndim == 1:
        patterns = np.tile(patterns, (wires, 1))
    if patterns.ndim != 2 or patterns.shape[0] != wires:
        raise ValueError(f"expected one pattern or {wires} patterns")

    per_wire = np.mean([sum(slice_breakdown(blocks, pattern, shared=False).values()) for pattern in patterns])
    clock_path = sum(slice_breakdown(blocks, patterns[0], shared=True).values())
    return float(per_wire + clock_path / wires)
