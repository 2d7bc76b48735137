# ============================================================================
# pinaccess.py : small LEF macros for the pin-access check
# ============================================================================
#
# Each case is one macro written as LEF text at test time, 1.92 um wide on
# the 3.78 um row, with rails and the pins and obstructions that it needs.
# Coordinates are in nanometres. The kit's least Via1 pads are 290 by 210 nm
# in either orientation, so a landing at the centre of a 250 nm strap reaches
# 20 nm past it on either side.

WIDTH = 1920
HEIGHT = 3780
RAILS = {"VSS": [(0, -220, WIDTH, 220)], "VDD": [(0, 3560, WIDTH, 4000)]}
STRAP = 250


def _um(value):
    return f"{value / 1000:.3f}"


def _rects(boxes, indent):
    return [f"{indent}RECT {' '.join(_um(value) for value in box)} ;" for box in boxes]


def macro(name, pins, obstructions=None, width=WIDTH, metal2=None):
    """LEF text of one macro; pins maps a name to its Metal1 boxes."""
    lines = [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {_um(width)} BY {_um(HEIGHT)} ;"]
    rails = {rail: [(0, box[1], width, box[3])] for rail, [box] in RAILS.items()}
    for pin, boxes in list(pins.items()) + list(rails.items()):
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
        lines += [f"  PIN {pin}", f"    USE {use} ;", "    PORT", "      LAYER Metal1 ;"]
        lines += _rects(boxes, "        ")
        lines += ["    END", f"  END {pin}"]
    if obstructions or metal2:
        lines.append("  OBS")
        if obstructions:
            lines.append("    LAYER Metal1 ;")
            lines += _rects(obstructions, "      ")
        if metal2:
            lines.append("    LAYER Metal2 ;")
            lines += _rects(metal2, "      ")
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def library(*macros):
    return "VERSION 5.7 ;\n\n" + "\n".join(macros) + "\nEND LIBRARY\n"


def strap(left, bottom=500, top=3280, width=STRAP):
    return (left, bottom, left + width, top)


# ----------------------------------------------------------------------------
# Cases: macro text and whether its pin A must have a landing
# ----------------------------------------------------------------------------

# the centre of a 250 nm strap is 125 nm in, and the long pad reaches 145 nm
# each way, so the strap's left edge must be 90 + 145 - 125 = 110 nm in
EDGE_PASS = 110
EDGE_FAIL = 90
EDGE_PAST = 105

# a Via1 at either end of the strap's width reaches 145 nm past it, so the
# strap must stand 90 + 145 = 235 nm in for every reach to keep the inset
REACH_PASS = 235
REACH_PAST = 230

# a 290 by 290 nm pin takes either pad inside it, so other metal 180 nm off
# the pin is exactly M1.b from the pad
SQUARE = (800, 1700, 1090, 1990)


def blocked(gap):
    """Other-net metal on both sides of the square pin, gap nm from it."""
    left, bottom, right, top = SQUARE
    return [(left - gap - 160, bottom - 400, left - gap, top + 400),
            (right + gap, bottom - 400, right + gap + 160, top + 400),
            (left - 400, top + gap, right + 400, top + gap + 160),
            (left - 400, bottom - gap - 160, right + 400, bottom - gap)]


CASES = {
    "edge_at_m1b_half":     (macro("EDGE_AT", {"A": [strap(EDGE_FAIL)]}), False),
    "edge_just_past":       (macro("EDGE_PAST", {"A": [strap(EDGE_PAST)]}), False),
    "edge_far_enough":      (macro("EDGE_OK", {"A": [strap(EDGE_PASS)]}), True),
    "right_edge_at":        (macro("RIGHT_AT", {"A": [strap(WIDTH - EDGE_FAIL - STRAP)]}), False),
    "right_edge_far":       (macro("RIGHT_OK", {"A": [strap(WIDTH - EDGE_PASS - STRAP)]}), True),
    "own_metal_blocks":     (macro("BLOCKED", {"A": [SQUARE]}, blocked(175)), False),
    "own_metal_just_clear": (macro("CLEAR", {"A": [SQUARE]}, blocked(180)), True),
    "own_metal2_over":      (macro("UNDER_M2", {"A": [SQUARE]}, metal2=[(800, 1700, 1090, 1990)]), False),
    "one_shape_of_two":     (macro("TWO_SHAPES", {"A": [strap(EDGE_FAIL), strap(800)]}), True),
    "two_shapes_reversed":  (macro("TWO_REVERSED", {"A": [strap(800), strap(EDGE_FAIL)]}), True),
}
