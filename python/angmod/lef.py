#-------------------------------------------------------------------------------
# lef.py    Open routing area of a macro's LEF
#-------------------------------------------------------------------------------
"""Where a router could still place metal over a macro.

Reads one MACRO of a LEF file, takes the union of its obstruction
rectangles and its pins on each routing layer, and reports the area of the
outline that the union leaves open. Magic's abstract keeps a notch of up to
0.4 um beside a pin whose wire is narrower than the pin, so each pin counts
with a margin of PIN_ACCESS_UM: a notch there reaches nothing but the pin.
Run as a command, it prints one line a layer and exits non-zero when any
routing layer has an opening.
"""

import argparse
import sys

import numpy as np

ROUTING_LAYERS = ("met1", "met2", "met3", "met4", "met5")
GRID_UM        = 0.0005     # coordinates are read to half the 1 nm database unit
PIN_ACCESS_UM  = 0.5


class LefError(RuntimeError):
    """Raised when the LEF cannot be read as a macro."""


#---------------------------------------------------------------- reading

def read_macro(text, name=None):
    """Outline (x1, y1, x2, y2) and rectangles a layer of one macro."""
    tokens = text.replace(";", " ; ").split()
    outline = None
    origin = (0.0, 0.0)
    size = None
    rectangles = {}
    pins = {}
    layer = None
    section = None
    inside = False
    found = None
    index = 0

    def number(position):
        try:
            return float(tokens[position])
        except (IndexError, ValueError) as error:
            raise LefError(f"number expected after {tokens[position - 1]!r}") from error

    while index < len(tokens):
        token = tokens[index]
        if token == "MACRO":
            if index + 1 >= len(tokens):
                raise LefError("MACRO without a name")
            inside = found is None and tokens[index + 1] == (name or tokens[index + 1])
            if inside:
                found = tokens[index + 1]
            index += 2
            continue
        if token == "END" and inside and index + 1 < len(tokens) and tokens[index + 1] == found:
            inside = False
        if not inside:
            index += 1
            continue
        if token in ("PIN", "OBS"):
            section = token
            layer = None
            index += 1
            continue
        if token == "ORIGIN":
            origin = (number(index + 1), number(index + 2))
            index += 3
        elif token == "SIZE":
            if index + 3 >= len(tokens) or tokens[index + 2] != "BY":
                raise LefError("SIZE is not 'SIZE w BY h'")
            size = (number(index + 1), number(index + 3))
            index += 4
        elif token == "LAYER":
            if index + 1 >= len(tokens):
                raise LefError("LAYER without a name")
            layer = tokens[index + 1]
            index += 2
        elif token == "RECT":
            if layer is None:
                raise LefError("RECT before any LAYER")
            values = [number(index + offset) for offset in range(1, 5)]
            if index + 5 >= len(tokens) or tokens[index + 5] != ";":
                raise LefError("RECT is not 'RECT x1 y1 x2 y2 ;'")
            x1, y1, x2, y2 = values
            target = pins if section == "PIN" else rectangles
            target.setdefault(layer, []).append(
                (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            index += 6
        else:
            index += 1

    if found is None:
        raise LefError(f"no MACRO {name}" if name else "no MACRO in the LEF")
    if size is None:
        raise LefError("the macro has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise LefError(f"the macro's SIZE {size[0]} BY {size[1]} is empty")
    # ORIGIN gives the offset of the macro's lower left corner, negated
    outline = (-origin[0], -origin[1], -origin[0] + size[0], -origin[1] + size[1])
    return outline, rectangles, pins


#---------------------------------------------------------------- coverage

def open_area(outline, rectangles):
    """Area (um²) of the outline that the rectangles leave uncovered."""
    x1, y1, x2, y2 = outline
    clipped = []
    for a, b, c, d in rectangles:
        a, b, c, d = max(a, x1), max(b, y1), min(c, x2), min(d, y2)
        if c > a and d > b:
            clipped.append((a, b, c, d))
    xs = np.unique(np.round(np.array([x1, x2] + [r[0] for r in clipped] + [r[2] for r in clipped])
                            / GRID_UM).astype(np.int64))
    ys = np.unique(np.round(np.array([y1, y2] + [r[1] for r in clipped] + [r[3] for r in clipped])
                            / GRID_UM).astype(np.int64))
    covered = np.zeros((xs.size - 1, ys.size - 1), dtype=bool)
    for a, b, c, d in clipped:
        i1, i2 = np.searchsorted(xs, round(a / GRID_UM)), np.searchsorted(xs, round(c / GRID_UM))
        j1, j2 = np.searchsorted(ys, round(b / GRID_UM)), np.searchsorted(ys, round(d / GRID_UM))
        covered[i1:i2, j1:j2] = True
    widths = np.diff(xs) * GRID_UM
    heights = np.diff(ys) * GRID_UM
    return float(np.sum(np.outer(widths, heights)[~covered]))


def open_layers(text, layers=ROUTING_LAYERS, name=None):
    """Open area of each routing layer over the macro's outline, pin access aside."""
    outline, rectangles, pins = read_macro(text, name)
    areas = {}
    for layer in layers:
        access = [(x1 - PIN_ACCESS_UM, y1 - PIN_ACCESS_UM, x2 + PIN_ACCESS_UM, y2 + PIN_ACCESS_UM)
                  for x1, y1, x2, y2 in pins.get(layer, [])]
        areas[layer] = open_area(outline, rectangles.get(layer, []) + access)
    return areas


#---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", help="LEF file")
    parser.add_argument("--macro", help="macro name (default the first)")
    options = parser.parse_args(argv)
    try:
        with open(options.lef, encoding="ascii") as stream:
            areas = open_layers(stream.read(), name=options.macro)
    except (OSError, UnicodeDecodeError, LefError) as error:
        print(f"ERROR {error}")
        return 1
    for layer, area in areas.items():
        print(f"open_{layer}_um2 = {area:.4f}")
    return 0 if all(area == 0 for area in areas.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
