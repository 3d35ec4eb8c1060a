"""improx.lefpins: the macro's pin table read from a LEF."""
import pytest

from improx import lefpins as lp

LEF = """MACRO improx_core
  SIZE 100.000 BY 50.000 ;
  PIN VOUT
    PORT
      LAYER TopMetal2 ;
        RECT 98.000 20.000 100.000 22.000 ;
    END
  END VOUT
  PIN TRIM0
    PORT
      LAYER Metal3 ;
        RECT 10.000 0.000 10.300 4.000 ;
    END
  END TRIM0
  PIN X
    PORT
      LAYER TopMetal2 ;
        RECT 40.000 20.000 42.000 30.000 ;
    END
  END X
END improx_core
"""


def test_reads_known_answer():
    w, h, pins = lp.read_lef(LEF)
    assert (w, h) == (100.0, 50.0)
    assert pins["TRIM0"] == [("Metal3", 10.0, 0.0, 10.3, 4.0)]
    assert lp.edge(pins["VOUT"][0], w, h) == "right"
    assert lp.edge(pins["TRIM0"][0], w, h) == "bottom"
    assert lp.edge(pins["X"][0], w, h) == "inside"


def test_table_marks_test_only_and_orders():
    t = lp.table(*lp.read_lef(LEF))
    rows = [r for r in t.splitlines() if r.startswith("| ") and "pin" not in r]
    assert [r.split("|")[1].strip() for r in rows] == ["TRIM0", "VOUT", "X"]
    assert "test-only" in rows[-1]


@pytest.mark.parametrize("text", [
    LEF.replace("SIZE 100.000 BY 50.000 ;", ""),                      # no size
    LEF.replace("        RECT 98.000 20.000 100.000 22.000 ;\n", ""),  # a pin with no rectangle
    LEF.replace("RECT 10.000 0.000 10.300 4.000", "RECT 10.000 1.000 10.300 4.000"),  # off the edge
])
def test_refuses(text):
    with pytest.raises(lp.LefError):
        lp.table(*lp.read_lef(text))
