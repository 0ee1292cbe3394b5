import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def schematic_driver_netlist(monkeypatch):
    # the driver's wire loads are written for the schematic sc_driver
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "circuits" / "sc_driver.spice"))
