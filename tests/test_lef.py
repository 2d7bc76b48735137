# ============================================================================
# test_lef.py : LEF abstract writer on small drawn cells
# ============================================================================

import re

import klayout.db as db
import pytest

from crosspoint import antenna
from crosspoint.errors import CrosspointError
from crosspoint.views import lef

LAYERS = {
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "prBoundary":  (189, 4),
}
SITE  = {"name": "CoreSite", "width": 0.48, "height": 3.78}
PINS  = [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")]
RAILS = [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

# Pin and obstruction geometry in um
PIN_A = [(0.1, 1.0, 0.3, 2.0), (0.1, 1.0, 0.45, 1.25)]
PIN_Y = [(0.7, 0.6, 0.85, 3.2)]
LOOSE = [(0.45, 2.4, 0.6, 3.0)]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def _box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def draw(width=0.96, height=3.78, labels=None, loose=LOOSE):
    """Draw a flat test cell and return its layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("xp_test")
    metal = layout.layer(*LAYERS["Metal1"])
    text = layout.layer(*LAYERS["Metal1.text"])
    boundary = layout.layer(*LAYERS["prBoundary"])

    cell.shapes(boundary).insert(_box(0, 0, width, height))

    # Rails
    cell.shapes(metal).insert(_box(0, -0.22, width, 0.22))
    cell.shapes(metal).insert(_box(0, 3.56, width, 4.0))

    # Pins and a loose piece
    for left, bottom, right, top in PIN_A + PIN_Y + loose:
        cell.shapes(metal).insert(_box(left, bottom, right, top))

    if labels is None:
        labels = {"VSS": (0.5, 0.0), "VDD": (0.5, 3.78),
                  "A": (0.2, 1.5), "Y": (0.775, 1.9)}
    for label, (x, y) in labels.items():
        cell.shapes(text).insert(db.DText(label, db.DTrans(db.DVector(x, y))))
    return layout


# antenna areas as the measurement would give them for the test cell
ANTENNAS = {"A": antenna.PinArea("xp_test", "A", 0.2418, 0.0, "Metal1"),
            "Y": antenna.PinArea("xp_test", "Y", 0.0, 0.6324, "Metal1")}


def build(layout, pins=PINS, rails=RAILS, site=SITE, layers=LAYERS, antennas=ANTENNAS):
    return lef.abstract(layout.top_cell(), layers, site, pins, rails, antennas)


# ----------------------------------------------------------------------------
# Parsing helpers
# ----------------------------------------------------------------------------

def block(text, start, end):
    """Lines between a start line and its end line."""
    lines = text.splitlines()
    first = lines.index(start)
    last = lines.index(end, first)
    return lines[first:last + 1]


def rects(lines):
    """RECT lines as integer boxes in database units."""
    boxes = []
    for line in lines:
        found = re.fullmatch(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line)
        if found:
            values = [round(float(value) * 1000) for value in found.groups()]
            boxes.append(db.Box(*values))
    return boxes


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box)
    return result


def drawn(boxes_um):
    return region([db.DBox(*box).to_itype(0.001) for box in boxes_um]).merged()


def assert_same_shape(boxes, expected):
    """Boxes tile the expected shape with no overlap."""
    assert boxes
    assert (region(boxes).merged() ^ expected).is_empty()
    assert sum(box.area() for box in boxes) == expected.area()


# ----------------------------------------------------------------------------
# Good cell
# ----------------------------------------------------------------------------

def test_header_and_size():
    text = build(draw())
    lines = text.splitlines()
    assert lines[0].startswith("#")
    assert lines[1:4] == ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
                          'DIVIDERCHAR "/" ;']
    assert "MACRO xp_test" in lines
    assert "  FOREIGN xp_test 0 0 ;" in lines
    assert "  SIZE 0.96 BY 3.78 ;" in lines
    assert "  SITE CoreSite ;" in lines
    assert "SITE  CoreSite" not in text
    assert lines[-3:] == ["END xp_test", "", "END LIBRARY"]


def test_antenna_statements_follow_use():
    text = build(draw())
    assert block(text, "  PIN A", "  END A")[3:6] == [
        "    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;", "    PORT"]
    assert block(text, "  PIN Y", "  END Y")[3:5] == [
        "    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;", "    PORT"]
    assert "ANTENNA" not in "".join(block(text, "  PIN VDD", "  END VSS"))


def test_pin_without_antenna_areas_fails():
    with pytest.raises(CrosspointError, match="pin Y has no measured antenna areas"):
        build(draw(), antennas={"A": ANTENNAS["A"]})


def test_signal_pins_hold_their_polygons():
    text = build(draw())
    pin_a = block(text, "  PIN A", "  END A")
    pin_y = block(text, "  PIN Y", "  END Y")
    assert "    DIRECTION INPUT ;" in pin_a
    assert "    DIRECTION OUTPUT ;" in pin_y
    assert "    SHAPE ABUTMENT ;" not in pin_a + pin_y
    assert_same_shape(rects(pin_a), drawn(PIN_A))
    assert_same_shape(rects(pin_y), drawn(PIN_Y))


def test_rails_abut():
    text = build(draw())
    vdd = block(text, "  PIN VDD", "  END VDD")
    vss = block(text, "  PIN VSS", "  END VSS")
    assert "    USE POWER ;" in vdd
    assert "    USE GROUND ;" in vss
    assert "    SHAPE ABUTMENT ;" in vdd
    assert "    SHAPE ABUTMENT ;" in vss
    assert [str(box) for box in rects(vss)] == ["(0,-220;960,220)"]
    assert "        RECT 0 3.56 0.96 4 ;" in vdd


def test_pin_order_follows_the_lists():
    text = build(draw())
    starts = [line for line in text.splitlines() if line.startswith("  PIN ")]
    assert starts == ["  PIN A", "  PIN Y", "  PIN VDD", "  PIN VSS"]


def test_unlabelled_metal_goes_to_obs():
    text = build(draw())
    obs = block(text, "  OBS", "  END")
    assert obs[1] == "    LAYER Metal1 ;"
    assert_same_shape(rects(obs), drawn(LOOSE))


def test_upper_metal_goes_to_obs():
    layout = draw()
    cell = layout.top_cell()
    cell.shapes(layout.layer(10, 0)).insert(_box(0.1, 0.5, 0.9, 0.7))
    obs = block(build(layout), "  OBS", "  END")
    assert obs.index("    LAYER Metal2 ;") > obs.index("    LAYER Metal1 ;")
    assert "      RECT 0.1 0.5 0.9 0.7 ;" in obs


def test_no_obs_without_loose_metal():
    assert "  OBS" not in build(draw(loose=[]))


def test_output_is_repeatable():
    first = build(draw())
    assert build(draw()) == first
    assert build(draw()) == build(draw())


def test_write(tmp_path):
    text = build(draw())
    path = tmp_path / "lef" / "xp_test.lef"
    lef.write(path, text)
    assert path.read_bytes() == text.encode("ascii")


@pytest.mark.parametrize("value, expected", [
    (0, "0"), (3780, "3.78"), (315, "0.315"), (-220, "-0.22"),
    (4000, "4"), (5, "0.005"), (-5, "-0.005"),
])
def test_micron_format(value, expected):
    assert lef._um(value) == expected


# ----------------------------------------------------------------------------
# Size limits
# ----------------------------------------------------------------------------

def test_width_past_one_site():
    with pytest.raises(CrosspointError, match="not a multiple"):
        build(draw(width=0.49))


def test_width_just_short_of_two_sites():
    with pytest.raises(CrosspointError, match="not a multiple"):
        build(draw(width=0.95))


def test_height_past_site():
    with pytest.raises(CrosspointError, match="height 3.79 um"):
        build(draw(height=3.79))


def test_height_short_of_site():
    with pytest.raises(CrosspointError, match="height 3.77 um"):
        build(draw(height=3.77))


def test_boundary_off_origin():
    layout = draw()
    cell = layout.top_cell()
    boundary = layout.layer(*LAYERS["prBoundary"])
    cell.shapes(boundary).clear()
    cell.shapes(boundary).insert(_box(0.48, 0, 1.44, 3.78))
    with pytest.raises(CrosspointError, match="must start at"):
        build(layout)


def test_boundary_missing():
    layout = draw()
    cell = layout.top_cell()
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).clear()
    with pytest.raises(CrosspointError, match="xp_test: prBoundary"):
        build(layout)


# ----------------------------------------------------------------------------
# Label faults
# ----------------------------------------------------------------------------

def test_missing_label():
    labels = {"VSS": (0.5, 0.0), "VDD": (0.5, 3.78), "A": (0.2, 1.5)}
    with pytest.raises(CrosspointError, match="xp_test: pin Y has no label"):
        build(draw(labels=labels))


def test_missing_rail_label():
    labels = {"VSS": (0.5, 0.0), "A": (0.2, 1.5), "Y": (0.775, 1.9)}
    with pytest.raises(CrosspointError, match="xp_test: pin VDD has no label"):
        build(draw(labels=labels))


def test_label_off_metal():
    labels = {"VSS": (0.5, 0.0), "VDD": (0.5, 3.78),
              "A": (0.2, 1.5), "Y": (0.6, 1.9)}
    with pytest.raises(CrosspointError, match="xp_test: label of pin Y .* not on Metal1"):
        build(draw(labels=labels))


def test_two_labels_on_one_polygon():
    labels = {"VSS": (0.5, 0.0), "VDD": (0.5, 3.78),
              "A": (0.2, 1.5), "Y": (0.4, 1.1)}
    with pytest.raises(CrosspointError, match="pins A and Y label the same"):
        build(draw(labels=labels))


def test_signal_label_on_rail():
    labels = {"VSS": (0.5, 0.0), "VDD": (0.5, 3.78),
              "A": (0.2, 1.5), "Y": (0.1, 3.7)}
    with pytest.raises(CrosspointError, match="pins .* label the same"):
        build(draw(labels=labels))


def test_unknown_label():
    labels = {"VSS": (0.5, 0.0), "VDD": (0.5, 3.78),
              "A": (0.2, 1.5), "Y": (0.775, 1.9), "B": (0.5, 2.7)}
    with pytest.raises(CrosspointError, match="xp_test: label 'B'"):
        build(draw(labels=labels))


def test_pin_labelled_twice():
    layout = draw()
    cell = layout.top_cell()
    text = layout.layer(*LAYERS["Metal1.text"])
    cell.shapes(text).insert(db.DText("A", db.DTrans(db.DVector(0.775, 1.0))))
    with pytest.raises(CrosspointError, match="pin A has more than one label"):
        build(layout)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

def test_pin_listed_twice():
    with pytest.raises(CrosspointError, match="pin A is listed more than once"):
        build(draw(), pins=PINS + [("A", "INPUT", "SIGNAL")])


def test_bad_direction():
    with pytest.raises(CrosspointError, match="pin A has direction 'IN'"):
        build(draw(), pins=[("A", "IN", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL")])


def test_bad_port_entry():
    with pytest.raises(CrosspointError, match="must be .name, direction, use."):
        build(draw(), pins=[("A", "INPUT"), ("Y", "OUTPUT", "SIGNAL")])


def test_missing_layer():
    layers = {name: pair for name, pair in LAYERS.items() if name != "Metal1.text"}
    with pytest.raises(CrosspointError, match="layer Metal1.text missing"):
        build(draw(), layers=layers)


def test_garbled_site():
    with pytest.raises(CrosspointError, match="site must give"):
        build(draw(), site={"name": "CoreSite", "width": "wide", "height": 3.78})


def test_wrong_dbu():
    layout = draw()
    layout.dbu = 0.005
    with pytest.raises(CrosspointError, match="dbu"):
        build(layout)


def test_slanted_metal():
    layout = draw()
    cell = layout.top_cell()
    points = [db.DPoint(0.5, 0.5), db.DPoint(0.6, 0.5), db.DPoint(0.55, 0.6)]
    cell.shapes(layout.layer(8, 0)).insert(db.DPolygon(points))
    with pytest.raises(CrosspointError, match="not rectilinear"):
        build(layout)
