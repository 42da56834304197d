"""Known-answer tests of the datasheet's pin table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("datasheet_pins", ROOT / "doc" / "datasheet_pins.py")
pins = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pins)

LEF = """MACRO cerap
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN LA
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 10.000 0.000 30.000 8.000 ;
    END
  END LA
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 92.000 20.000 100.000 23.000 ;
    END
  END TRIM0
END cerap
"""


def test_known_table():
    print("datasheet_pins: a two-pin abstract")
    size, found = pins.read_lef(LEF)
    assert size == (100.0, 50.0)
    text = pins.table(size, found)
    assert "| LA | inout | TopMetal2 | bottom | 10.00 | 0.00 | 30.00 | 8.00 |" in text
    assert "| TRIM0 | input | TopMetal2 | right | 92.00 | 20.00 | 100.00 | 23.00 |" in text
    assert text.index("| LA |") < text.index("| TRIM0 |")


def test_pin_off_the_edge_is_refused():
    inner = LEF.replace("92.000 20.000 100.000 23.000", "50.000 20.000 60.000 23.000")
    size, found = pins.read_lef(inner)
    with pytest.raises(pins.AbstractError, match="touches no edge"):
        pins.table(size, found)


def test_garbled_abstract_is_refused():
    with pytest.raises(pins.AbstractError, match="no SIZE"):
        pins.read_lef(LEF.replace("SIZE 100.000 BY 50.000 ;", ""))
    with pytest.raises(pins.AbstractError, match="pin LA has no"):
        pins.read_lef(LEF.replace("        RECT 10.000 0.000 30.000 8.000 ;\n", ""))
    with pytest.raises(pins.AbstractError, match="no PIN"):
        pins.read_lef("MACRO cerap\n  SIZE 1 BY 2 ;\nEND cerap\n")
