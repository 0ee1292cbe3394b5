import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402

SCHEMATIC = (ROOT / "circuits" / "sc_driver.spice").read_text()

# Magic-style extraction: its own device names, schematic net names, wiring capacitance
EXTRACTED = """* flat extraction
.subckt sc_driver up upb dn dnb post_up post_upb post_dn post_dnb code0 code1 code2 code3 code4 pad vdd vss
X0 pad upb_buf up_line vdd sky130_fd_pr__pfet_01v8 ad=4.35 pd=31.74 as=5.8 ps=42.32 w=5 l=0.15
X1 up_line up_line_pcb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X2 up_line up_plate sky130_fd_pr__cap_mim_m3_1 l=10.3 w=10.3
C0 up_plate vss 11.2f
C1 pad vss 7.6f
.ends
"""


def netlist(tmp_path, monkeypatch, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_schematic_gets_the_loads(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, "* cells\n" + SCHEMATIC + "\n.subckt pad_esd pad vdd vss\n.ends\n")
    text = kit.driver_wire_loads("Xdrv_clk", "clk_pad")
    include, line = text.strip().splitlines()
    assert include == f".include {ROOT / 'circuits' / 'sc_driver_wires.spice'}"
    words = line.split()
    assert words[0] == "Xdrv_clk_wires" and words[-1] == "sc_driver_wires"
    wires = (ROOT / "circuits" / "sc_driver_wires.spice").read_text().splitlines()[0].split()[2:]
    assert len(words) == len(wires) + 2
    for port, net in zip(wires, words[1:-1]):
        expected = {"pad": "clk_pad", "vss": "vss"}.get(port, f"xdrv_clk.{port}")
        assert net == expected


def test_ground_name(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, SCHEMATIC)
    words = kit.driver_wire_loads("Xdriver", "near_m", ground="0").splitlines()[1].split()
    assert words[-2] == "0" and words[-3] == "near_m"


def test_extraction_gets_none(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, EXTRACTED)
    assert kit.driver_wire_loads("Xdrv", "tx_pad") == ""


def test_partial_schematic_fails(tmp_path, monkeypatch):
    lines = SCHEMATIC.splitlines()
    cut = [line for line in lines if not line.startswith("Xpass_up ")]
    netlist(tmp_path, monkeypatch, "\n".join(cut))
    with pytest.raises(ValueError, match="xpass_up"):
        kit.driver_wire_loads("Xdrv", "tx_pad")


def test_truncated_netlist_fails(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, SCHEMATIC.split(".ends")[0])
    with pytest.raises(ValueError, match="no sc_driver"):
        kit.driver_wire_loads("Xdrv", "tx_pad")


def test_empty_driver_fails(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, ".subckt sc_driver pad vdd vss\n* nothing\n.ends\n")
    with pytest.raises(ValueError, match="no devices"):
        kit.driver_wire_loads("Xdrv", "tx_pad")


def test_missing_driver_fails(tmp_path, monkeypatch):
    netlist(tmp_path, monkeypatch, ".subckt pad_esd pad vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="no sc_driver"):
        kit.driver_wire_loads("Xdrv", "tx_pad")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(FileNotFoundError):
        kit.driver_wire_loads("Xdrv", "tx_pad")


def test_unset_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(RuntimeError):
        kit.driver_wire_loads("Xdrv", "tx_pad")
