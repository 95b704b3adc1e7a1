#-------------------------------------------------------------------------------
# test_lef.py    Routing obstruction of the top's LEF
#-------------------------------------------------------------------------------

import os

import pytest

from angmod.lef import LefError, ROUTING_LAYERS, open_area, open_layers, read_macro

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
WRITTEN_LEF = os.path.join(ROOT, "build", "layout", "angmod_modulator.lef")


def macro(obstructions, pins="", name="block", origin="0 0", size="10.000 BY 20.000"):
    return (f"VERSION 5.7 ;\nMACRO {name}\n  ORIGIN {origin} ;\n  SIZE {size} ;\n{pins}"
            f"  OBS\n{obstructions}  END\nEND {name}\nEND LIBRARY\n")


def layer(name, *rectangles):
    return f"      LAYER {name} ;\n" + "".join(f"        RECT {r} ;\n" for r in rectangles)


FULL = "".join(layer(name, "0 0 10 20") for name in ROUTING_LAYERS)


#---------------------------------------------------------------- known answers

def test_full_obstruction_leaves_nothing_open():
    assert open_layers(macro(FULL)) == {name: 0.0 for name in ROUTING_LAYERS}


def test_missing_layer_is_open_over_the_whole_outline():
    text = macro("".join(layer(name, "0 0 10 20") for name in ROUTING_LAYERS[:-1]))
    assert open_layers(text)["met5"] == pytest.approx(200.0)


def test_hole_between_two_rectangles_is_found():
    obstructions = FULL.replace(layer("met3", "0 0 10 20"), layer("met3", "0 0 10 8", "0 11 10 20"))
    areas = open_layers(macro(obstructions))
    assert areas["met3"] == pytest.approx(30.0)
    assert areas["met2"] == 0.0 and areas["met4"] == 0.0


def test_origin_moves_the_outline():
    # the outline is x -2 to 8, y -5 to 15: a rectangle from the origin misses a strip
    obstructions = FULL.replace(layer("met1", "0 0 10 20"), layer("met1", "0 0 8 15"))
    areas = open_layers(macro(obstructions, origin="2 5"))
    assert areas["met1"] == pytest.approx(200.0 - 8 * 15)


def test_shapes_outside_the_outline_do_not_count():
    obstructions = FULL.replace(layer("met4", "0 0 10 20"), layer("met4", "-5 -5 5 25", "20 0 40 20"))
    assert open_layers(macro(obstructions))["met4"] == pytest.approx(100.0)


def test_pin_covers_its_square_and_the_access_beside_it():
    pins = ("  PIN a\n    PORT\n      LAYER met2 ;\n        RECT 4.0 19.4 4.6 20.0 ;\n"
            "    END\n  END a\n")
    notch = layer("met2", "0 0 10 19", "0 19 3.9 20", "5.0 19 10 20")
    obstructions = FULL.replace(layer("met2", "0 0 10 20"), notch)
    assert open_layers(macro(obstructions, pins=pins))["met2"] == 0.0
    assert open_layers(macro(obstructions))["met2"] == pytest.approx(1.1 * 1.0)


def test_open_area_of_overlapping_rectangles_in_both_orders():
    outline = (0.0, 0.0, 4.0, 4.0)
    shapes = [(0.0, 0.0, 3.0, 3.0), (1.0, 1.0, 4.0, 2.0)]
    assert open_area(outline, shapes) == pytest.approx(16.0 - 9.0 - 1.0)
    assert open_area(outline, shapes[::-1]) == pytest.approx(16.0 - 9.0 - 1.0)


def test_named_macro_is_chosen():
    text = macro(FULL, name="first") + macro("", name="second").replace("VERSION 5.7 ;\n", "")
    assert open_layers(text, name="first")["met5"] == 0.0
    assert open_layers(text, name="second")["met5"] == pytest.approx(200.0)


#---------------------------------------------------------------- garbled input

@pytest.mark.parametrize("text", [
    "",
    "VERSION 5.7 ;\nEND LIBRARY\n",
    macro(FULL, size="10.000 20.000"),
    macro(FULL, size="0 BY 20"),
    macro(FULL).replace("RECT 0 0 10 20 ;", "RECT 0 0 ten 20 ;", 1),
    macro(FULL).replace("RECT 0 0 10 20 ;", "RECT 0 0 10 ;", 1),
    macro(FULL).replace("      LAYER met1 ;\n", "", 1),
])
def test_garbled_lef_fails(text):
    with pytest.raises(LefError):
        read_macro(text)


def test_unknown_macro_fails():
    with pytest.raises(LefError):
        read_macro(macro(FULL), name="other")


#---------------------------------------------------------------- the written LEF

def test_written_lef_obstructs_every_routing_layer():
    """make layout writes it, so the test fails when it is missing."""
    assert os.path.isfile(WRITTEN_LEF), f"{WRITTEN_LEF} not written: run make layout"
    with open(WRITTEN_LEF, encoding="ascii") as stream:
        areas = open_layers(stream.read(), name="angmod_modulator")
    opened = {name: area for name, area in areas.items() if area > 0}
    assert not opened, f"routing layers open over the block (um²): {opened}"
