import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import lef_antenna  # noqa: E402
from lef_antenna import LefError  # noqa: E402

LEF = """MACRO articl_rx_lane
  CLASS BLOCK ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.0 10.0 0.5 10.3 ;
    END
  END clk
  PIN word_edge
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.0 0.0 20.3 0.5 ;
    END
  END word_edge
  PIN rx_data[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.0 0.0 30.3 0.5 ;
    END
  END rx_data[2]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 13.0 0.0 14.6 200.0 ;
    END
  END VDD
END articl_rx_lane
"""


def pin_block(text, name):
    start = text.index(f"  PIN {name}\n")
    return text[start:text.index(f"  END {name}\n", start)]


def test_inputs_get_a_gate_area():
    text, added = lef_antenna.add_gate_area(LEF, 0.06)
    assert added == 2
    for name in ("clk", "rx_data[2]"):
        assert "    ANTENNAGATEAREA 0.06 ;" in pin_block(text, name)
    for name in ("word_edge", "VDD"):
        assert "ANTENNAGATEAREA" not in pin_block(text, name)
    assert text.count("ANTENNAGATEAREA") == 2


def test_a_pin_with_its_own_area_keeps_it():
    given = LEF.replace("  END clk\n", "    ANTENNAGATEAREA 0.5 ;\n  END clk\n")
    text, added = lef_antenna.add_gate_area(given, 0.06)
    assert added == 1
    assert "ANTENNAGATEAREA 0.06" not in pin_block(text, "clk")


@pytest.mark.parametrize("text", [
    "",
    LEF.replace("    DIRECTION INPUT ;\n", "    DIRECTION OUTPUT ;\n"),
    LEF.replace("  END rx_data[2]\n", ""),
    LEF.replace("  PIN word_edge\n    DIRECTION OUTPUT ;\n", "  PIN word_edge\n"),
])
def test_no_input_or_garbled_pins_fail(text):
    with pytest.raises(LefError):
        lef_antenna.add_gate_area(text, 0.06)


def test_command_fails_on_a_missing_file(tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "flow" / "lef_antenna.py"), str(tmp_path / "none.lef"),
                                str(tmp_path / "out.lef")], capture_output=True, text=True)
    assert completed.returncode != 0
    assert not (tmp_path / "out.lef").exists()
