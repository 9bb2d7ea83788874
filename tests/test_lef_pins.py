import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lef_pins", ROOT / "layout" / "lef_pins.py")
lef_pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef_pins)

LEF = """MACRO m
  SIZE 10.000 BY 20.000 ;
  PIN D1
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 3.000 0.000 3.200 1.000 ;
    END
  END D1
  PIN D0
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 1.000 0.000 1.200 1.000 ;
    END
  END D0
  PIN Q
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 9.500 4.000 10.000 4.200 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 4.000 5.000 5.000 6.000 ;
    END
  END VSS
END m
"""


def test_bus_edges_and_use():
    text = lef_pins.table(LEF)
    assert "10 by 20 um" in text
    assert "   * - D[1:0]\n     - input\n     - met2\n     - bottom\n     - 1.10, 3.10" in text
    assert "   * - Q\n     - output\n     - met1\n     - right\n     - 4.10" in text
    assert "   * - VSS\n     - ground\n     - met1\n     - inside" in text


def test_a_lef_without_size_or_rect_fails():
    with pytest.raises(lef_pins.LefError):
        lef_pins.table(LEF.replace("SIZE", "SIZZ"))
    with pytest.raises(lef_pins.LefError):
        lef_pins.table(LEF.replace("        RECT 9.500 4.000 10.000 4.200 ;\n", ""))


def test_a_bus_split_over_two_edges_fails():
    with pytest.raises(lef_pins.LefError):
        lef_pins.table(LEF.replace("RECT 3.000 0.000 3.200 1.000", "RECT 9.000 19.000 9.200 20.000"))
