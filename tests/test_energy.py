import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import energy_blocks  # noqa: E402
from model import energy  # noqa: E402


def zero_table():
    return {block: {event: 0.0 for event in events} for block, events in energy.EVENTS.items()}


def one_figure(block, event, value=1.0):
    blocks = zero_table()
    blocks[block][event] = value
    return blocks


def toy_table():
    blocks = zero_table()
    blocks["tx_clock_gate"]["clock_cycle"] = 0.1
    blocks["tx_clock_divider"]["clock_cycle"] = 0.2
    blocks["tx_retimer"].update(clock_cycle=0.05, word_toggle=0.08)
    blocks["tx_serializer"].update(clock_cycle=0.02, transition=0.04, word_toggle=0.01)
    blocks["tx_predriver_main"]["transition"] = 0.7
    blocks["tx_predriver_post"]["transition"] = 0.5
    blocks["sc_driver"].update(transition=1.8, static=0.03)
    blocks["clock_predriver"]["clock_cycle"] = 1.4
    blocks["clock_driver"]["clock_cycle"] = 2.8
    blocks["rx_clock_receiver"]["clock_cycle"] = 0.12
    blocks["rx_clock_divider"]["clock_cycle"] = 0.4
    blocks["phase_interpolator_data"]["pi_cycle"] = 1.0
    blocks["phase_interpolator_edge"]["pi_cycle"] = 0.8
    blocks["slicer"]["pi_cycle"] = 0.1
    blocks["reference_divider"]["static"] = 0.02
    blocks["rx_demux_data"]["pi_cycle"] = 0.24
    blocks["rx_demux_edge"]["pi_cycle"] = 0.14
    return blocks


# ACTIVITY

def test_transitions_count_the_wrap_from_the_last_bit():
    assert energy.transitions_per_bit([1, 0]) == pytest.approx(1.0)
    assert energy.transitions_per_bit([1, 1, 0, 0]) == pytest.approx(0.5)
    assert energy.transitions_per_bit([1, 0, 0]) == pytest.approx(2 / 3)
    assert energy.transitions_per_bit([0, 0, 0, 0]) == 0.0


def test_word_toggles_compare_each_bit_with_the_one_a_word_before():
    assert energy.word_toggles_per_bit([1, 0]) == 0.0
    assert energy.word_toggles_per_bit([1, 1, 0, 0]) == 0.0
    assert energy.word_toggles_per_bit([1, 1, 1, 1, 0, 0, 0, 0]) == pytest.approx(1.0)
    assert energy.word_toggles_per_bit([1, 0, 0, 0, 0]) == pytest.approx(2 / 5)


def test_prbs7_has_64_transitions_in_127_bits():
    bits = energy_blocks.measure.prbs7(127)
    assert energy.transitions_per_bit(bits) == pytest.approx(64 / 127)


# SLICE ENERGY ON KNOWN TABLES

def test_driver_energy_scales_with_transitions():
    blocks = one_figure("sc_driver", "transition")
    assert energy.slice_energy_pj_per_bit(blocks, [1, 0] * 8) == pytest.approx(1.0)
    assert energy.slice_energy_pj_per_bit(blocks, [1, 1, 0, 0] * 4) == pytest.approx(0.5)
    assert energy.slice_energy_pj_per_bit(blocks, [1, 0, 0]) == pytest.approx(2 / 3)


def test_slicers_fire_once_a_pi_cycle_each():
    blocks = one_figure("slicer", "pi_cycle")
    assert energy.slice_energy_pj_per_bit(blocks, [1, 0]) == pytest.approx(2.0)


def test_static_power_in_mw_is_pj_a_bit_at_1_gbps():
    blocks = one_figure("reference_divider", "static", 0.5)
    assert energy.slice_energy_pj_per_bit(blocks, [1, 1, 0]) == pytest.approx(0.5)


def test_clock_wire_pads_see_two_transitions_a_bit():
    blocks = one_figure("pad_esd", "transition")
    assert energy.slice_energy_pj_per_bit(blocks, [1, 0]) == pytest.approx(2 * 1.0 + 2 * 2.0)
    assert energy.slice_energy_pj_per_bit(blocks, [0, 0]) == pytest.approx(4.0)


def test_post_stream_follows_the_data():
    blocks = one_figure("tx_predriver_post", "transition")
    assert energy.slice_energy_pj_per_bit(blocks, [1, 1, 0, 0, 0, 0]) == pytest.approx(2 / 6)


def test_toy_table_by_hand():
    blocks = toy_table()
    # 1010: one transition a bit and no word-bit changes
    assert energy.slice_energy_pj_per_bit(blocks, [1, 0] * 4) == pytest.approx(9.53)
    # 11110000: a quarter transition and one word-bit change a bit
    expected = 9.53 - (2 * 0.04 + 0.7 + 0.5 + 1.8) * 0.75 + 0.08 + 2 * 0.01
    assert energy.slice_energy_pj_per_bit(blocks, [1, 1, 1, 1, 0, 0, 0, 0]) == pytest.approx(expected)


def test_breakdown_uses_the_lanes_supply_names():
    breakdown = energy.slice_breakdown(toy_table(), [1, 0])
    assert breakdown["tx_serializer"] == pytest.approx(2 * (0.02 + 0.04))
    assert breakdown["tx_predriver"] == pytest.approx(1.2)
    assert breakdown["phase_interpolator"] == pytest.approx(0.9)
    assert breakdown["rx_demux"] == pytest.approx(0.19)


def test_wire_hold_counts_on_both_wires_when_present():
    blocks = zero_table()
    assert "wire_hold" not in energy.slice_breakdown(blocks, [1, 0])
    blocks["wire_hold"] = {"static": 0.25}
    assert energy.slice_breakdown(blocks, [1, 0])["wire_hold"] == pytest.approx(0.5)
    assert energy.bus_energy_pj_per_bit(blocks, [1, 0], wires=4) == pytest.approx(0.25 + 0.25 / 4)


# BUS

def test_bus_shares_the_clock_path():
    blocks = toy_table()
    shared = 0.1 + 1.4 + 2.8 + 0.12 + 0.4
    per_wire = 9.53 - shared
    assert energy.bus_energy_pj_per_bit(blocks, [1, 0] * 4) == pytest.approx(per_wire + shared / 16)
    assert energy.bus_energy_pj_per_bit(blocks, [1, 0] * 4, wires=1) == pytest.approx(9.53)


def test_bus_averages_its_wires_in_either_order():
    blocks = one_figure("sc_driver", "transition")
    patterns = [[1, 0, 1, 0], [1, 1, 0, 0]]
    assert energy.bus_energy_pj_per_bit(blocks, patterns, wires=2) == pytest.approx(0.75)
    assert energy.bus_energy_pj_per_bit(blocks, patterns[::-1], wires=2) == pytest.approx(0.75)


def test_bus_rejects_a_wrong_number_of_patterns():
    with pytest.raises(ValueError):
        energy.bus_energy_pj_per_bit(toy_table(), [[1, 0], [0, 1]], wires=16)


# MISSING OR GARBLED INPUT

def test_missing_block_fails():
    blocks = toy_table()
    del blocks["phase_interpolator_edge"]
    with pytest.raises(ValueError, match="phase_interpolator_edge"):
        energy.slice_energy_pj_per_bit(blocks, [1, 0])


def test_missing_event_fails():
    blocks = toy_table()
    del blocks["tx_serializer"]["word_toggle"]
    with pytest.raises(ValueError, match="word_toggle"):
        energy.bus_energy_pj_per_bit(blocks, [1, 0])


def test_nan_figure_fails():
    blocks = toy_table()
    blocks["sc_driver"]["transition"] = math.nan
    with pytest.raises(ValueError):
        energy.slice_energy_pj_per_bit(blocks, [1, 0])


def test_unknown_block_fails():
    blocks = toy_table()
    blocks["nokit_buffer"] = {"clock_cycle": 1.0}
    with pytest.raises(ValueError, match="nokit_buffer"):
        energy.slice_energy_pj_per_bit(blocks, [1, 0])


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[1, 0], [0, 1]]])
def test_garbled_pattern_fails(bits):
    with pytest.raises(ValueError):
        energy.slice_energy_pj_per_bit(toy_table(), bits)


# BLOCK RUNS

def test_segment_features_by_hand():
    features = energy_blocks.segment_features()
    assert features.tolist() == [[1, 1, 0], [1, 0.5, 0], [1, 0.25, 1]]
    assert len(energy_blocks.segment_bits()) % energy_blocks.WORD == 0


def test_subckt_ports_follow_continuation_lines():
    text = ".subckt rx_clock_receiver in settle\n+ hold out vdd vss params: size=1\n.ends\n"
    assert energy_blocks.subckt_ports(text, "rx_clock_receiver") == ["in", "settle", "hold", "out", "vdd", "vss"]
    with pytest.raises(energy_blocks.EnergyError):
        energy_blocks.subckt_ports(text, "rx_clock_divider")


def test_instance_fails_on_an_unconnected_port():
    line = energy_blocks.instance("a", "cell", ["in", "vdd"], {"in": "x", "vdd": "vdd_a", "spare": "y"})
    assert line == "Xa x vdd_a cell\n"
    with pytest.raises(energy_blocks.EnergyError, match="settle"):
        energy_blocks.instance("a", "cell", ["in", "settle"], {"in": "x"})


def synthetic_currents(truth, vdd, t0):
    """Supply currents that deliver a known energy a bit in each segment window."""
    features = energy_blocks.segment_features()
    time = np.arange(0, 80e-9, 10e-12)
    currents = {}
    for block, net in energy_blocks.TRANSMIT_SUPPLIES:
        current = np.zeros_like(time)
        latency = energy_blocks.block_latency(block)
        instances = 2 if block in ("tx_serializer", "pad_esd") else 1
        for index, row in enumerate(features):
            start, stop = energy_blocks.segment_window(index, latency, t0)
            per_bit = instances * float(np.dot(row, truth[block]))
            current[(time >= start - 1e-9) & (time <= stop + 1e-9)] = -per_bit / (vdd * energy_blocks.UI)
        currents[f"i(v{net})"] = current
    return time, currents


def test_transmit_fit_recovers_known_energies():
    vdd, t0 = 1.8, 1.4e-9
    truth = {block: np.zeros(3) for block, _ in energy_blocks.TRANSMIT_SUPPLIES}
    truth["tx_clock_gate"] = np.array([0.125e-12, 0, 0])
    truth["tx_retimer"] = np.array([0.06e-12, 0, 0.07e-12])
    truth["tx_serializer"] = np.array([0.02e-12, 0.045e-12, 0.005e-12])
    truth["sc_driver"] = np.array([0.03e-12, 1.8e-12, 0])
    truth["pad_esd"] = np.array([0, 0.01e-12, 0])
    time, currents = synthetic_currents(truth, vdd, t0)
    figures, residuals, _ = energy_blocks.transmit_figures(time, currents, t0, vdd)
    assert figures["tx_clock_gate"]["clock_cycle"] == pytest.approx(0.125)
    assert figures["tx_retimer"]["word_toggle"] == pytest.approx(0.07)
    assert figures["tx_retimer"]["clock_cycle"] == pytest.approx(0.06)
    assert figures["tx_serializer"]["transition"] == pytest.approx(0.045)
    assert figures["tx_serializer"]["word_toggle"] == pytest.approx(0.005, abs=1e-9)
    assert figures["sc_driver"]["transition"] == pytest.approx(1.8)
    assert figures["sc_driver"]["static"] == pytest.approx(0.03)
    assert figures["pad_esd"]["transition"] == pytest.approx(0.01)
    assert max(residuals.values()) < 1e-6


def test_transmit_fit_fails_without_a_supply():
    vdd, t0 = 1.8, 1.4e-9
    truth = {block: np.zeros(3) for block, _ in energy_blocks.TRANSMIT_SUPPLIES}
    time, currents = synthetic_currents(truth, vdd, t0)
    del currents["i(vvdd_driver)"]
    with pytest.raises(energy_blocks.EnergyError, match="sc_driver"):
        energy_blocks.transmit_figures(time, currents, t0, vdd)


def square_waves(vdd, skip=None):
    time = np.arange(0, energy_blocks.RECEIVE_FROM + energy_blocks.RECEIVE_SPAN + 6e-9, 5e-12)
    middle = energy_blocks.RECEIVE_FROM + energy_blocks.RECEIVE_SPAN / 2
    waves = {}
    for name, period in (("v(rx_clk)", 1e-9), ("v(dclk)", 2e-9), ("v(eclk)", 2e-9), ("v(lane_clk)", 4e-9)):
        phase = (time / period + 0.3) % 1.0
        wave = np.where(phase < 0.5, vdd, 0.0)
        if name == skip:
            # one missing period in the middle of the window
            lost = (time > middle) & (time < middle + period)
            wave[lost] = 0.0
        waves[name] = wave
    return time, waves


def test_receive_clocks_pass_when_steady():
    energy_blocks.check_receive_clocks(*square_waves(1.8), 1.8)


@pytest.mark.parametrize("name", ["v(rx_clk)", "v(dclk)", "v(lane_clk)"])
def test_receive_clocks_fail_on_a_lost_edge(name):
    with pytest.raises(energy_blocks.EnergyError, match=name.replace("(", r"\(").replace(")", r"\)")):
        energy_blocks.check_receive_clocks(*square_waves(1.8, skip=name), 1.8)


def test_wire_hold_without_its_figure_fails():
    blocks = zero_table()
    blocks["wire_hold"] = {}
    with pytest.raises(ValueError, match="wire_hold"):
        energy.slice_energy_pj_per_bit(blocks, [1, 0])
