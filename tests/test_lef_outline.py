"""Outline obstructions of the macro's LEF"""

import pytest

from xosc import lef_outline

LEF = """VERSION 5.7 ;
MACRO demo
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN XI
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 40.000 0.000 42.000 7.000 ;
    END
  END XI
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met5 ;
        RECT 96.000 20.000 100.000 24.000 ;
    END
  END VDD
  OBS
      LAYER met2 ;
        RECT 2.000 8.000 98.000 48.000 ;
  END
END demo
END LIBRARY
"""


def rects(text, layer):
    found, current = [], None
    for line in text.split("  OBS", 1)[1].splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(tuple(float(word) for word in words[1:5]))
    return found


def area(boxes):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def test_layers_without_pins_are_covered_whole():
    text = lef_outline.obstructed(LEF)
    assert (0.0, 0.0, 100.0, 50.0) in rects(text, "met1")
    assert (2.0, 8.0, 98.0, 48.0) in rects(text, "met2")


def test_pins_keep_their_clearance():
    text = lef_outline.obstructed(LEF)
    met3 = rects(text, "met3")
    assert area(met3) == pytest.approx(100 * 50 - 2.8 * 7.4)
    for x0, y0, x1, y1 in met3:
        assert x1 <= 39.6 or x0 >= 42.4 or y0 >= 7.4
    met5 = rects(text, "met5")
    assert area(met5) == pytest.approx(100 * 50 - 5.6 * 7.2)


def test_a_second_pass_and_a_garbled_file_fail():
    with pytest.raises(lef_outline.LefError):
        lef_outline.obstructed(lef_outline.obstructed(LEF))
    with pytest.raises(lef_outline.LefError):
        lef_outline.obstructed("VERSION 5.7 ;\nMACRO demo\n")
