# ============================================================================
# lef.py : LEF macro abstract of one drawn cell
# ============================================================================

from pathlib import Path

import klayout.db as db

from crosspoint import antenna
from crosspoint.errors import CrosspointError

DBU = 0.001

REQUIRED_LAYERS = ("Metal1", "Metal1.text", "prBoundary")

# Layers above Metal1 that go into OBS, by LEF name
UPPER_METALS = (
    ("Metal2",    (10, 0)),
    ("Metal3",    (30, 0)),
    ("Metal4",    (50, 0)),
    ("Metal5",    (67, 0)),
    ("TopMetal1", (126, 0)),
    ("TopMetal2", (134, 0)),
)

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES       = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")

HEADER = (
    "VERSION 5.7 ;\n"
    'BUSBITCHARS "[]" ;\n'
    'DIVIDERCHAR "/" ;\n'
)


# ----------------------------------------------------------------------------
# Numbers and shapes
# ----------------------------------------------------------------------------

def _um(value):
    """Database units to microns, up to 3 decimals, no trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 1000)
    text = str(whole)
    if part:
        text += "." + f"{part:03d}".rstrip("0")
    return sign + text


def _point(point):
    return f"({_um(point.x)}, {_um(point.y)})"


def _rectangles(cell_name, layer_name, polygons):
    """Split polygons into sorted, non-overlapping boxes."""
    boxes = []
    for polygon in polygons:
        if not polygon.is_rectilinear():
            corner = polygon.bbox().p1
            raise CrosspointError(
                f"cell {cell_name}: {layer_name} shape near {_point(corner)} "
                f"is not rectilinear, and LEF RECT needs rectangles")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    keys = sorted((box.left, box.bottom, box.right, box.top) for box in boxes)
    return [db.Box(*key) for key in keys]


def _rect_lines(boxes, indent):
    return [
        f"{indent}RECT {_um(box.left)} {_um(box.bottom)} "
        f"{_um(box.right)} {_um(box.top)} ;"
        for box in boxes
    ]


# ----------------------------------------------------------------------------
# Reading the layout
# ----------------------------------------------------------------------------

def _layer_index(cell, layers, name):
    try:
        layer, datatype = layers[name]
    except (KeyError, TypeError, ValueError):
        raise CrosspointError(
            f"cell {cell.name}: layer {name} missing or not a "
            f"(layer, datatype) pair") from None
    return cell.layout().find_layer(layer, datatype)


def _region(cell, index):
    """Merged polygons of one layer, hierarchy flattened."""
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _sorted_polygons(region):
    polygons = list(region.each())
    polygons.sort(key=lambda polygon: (
        polygon.bbox().left, polygon.bbox().bottom,
        polygon.bbox().right, polygon.bbox().top, str(polygon)))
    return polygons


def _site(site):
    try:
        name = str(site["name"])
        width = round(float(site["width"]) / DBU)
        height = round(float(site["height"]) / DBU)
    except (KeyError, TypeError, ValueError):
        raise CrosspointError(
            f"site must give name, width and height in um, got {site!r}") from None
    if not name or width <= 0 or height <= 0:
        raise CrosspointError(
            f"site must give a name and a positive width and height, got {site!r}")
    return name, width, height


def _size(cell, layers, site_width, site_height):
    """Width and height of the prBoundary box in database units."""
    region = _region(cell, _layer_index(cell, layers, "prBoundary"))
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise CrosspointError(
            f"cell {cell.name}: prBoundary must be exactly one box, "
            f"found {len(polygons)} polygon(s)")
    box = polygons[0].bbox()

    if box.left != 0 or box.bottom != 0:
        raise CrosspointError(
            f"cell {cell.name}: prBoundary starts at {_point(box.p1)}, "
            f"it must start at (0, 0)")
    if box.width() % site_width != 0:
        raise CrosspointError(
            f"cell {cell.name}: width {_um(box.width())} um is not a multiple "
            f"of the site width {_um(site_width)} um")
    if box.height() != site_height:
        raise CrosspointError(
            f"cell {cell.name}: height {_um(box.height())} um differs from "
            f"the site height {_um(site_height)} um")
    return box.width(), box.height()


def _ports(cell, pins, rails):
    """Check the port list and return it as (name, direction, use, is_rail)."""
    ports = []
    for group, is_rail in ((pins, False), (rails, True)):
        for entry in group:
            try:
                name, direction, use = entry
            except (TypeError, ValueError):
                raise CrosspointError(
                    f"cell {cell.name}: port {entry!r} must be "
                    f"(name, direction, use)") from None
            if direction not in DIRECTIONS:
                raise CrosspointError(
                    f"cell {cell.name}: pin {name} has direction {direction!r}, "
                    f"expected one of {', '.join(DIRECTIONS)}")
            if use not in USES:
                raise CrosspointError(
                    f"cell {cell.name}: pin {name} has use {use!r}, "
                    f"expected one of {', '.join(USES)}")
            ports.append((name, direction, use, is_rail))

    names = [port[0] for port in ports]
    for name in names:
        if names.count(name) > 1:
            raise CrosspointError(
                f"cell {cell.name}: pin {name} is listed more than once")
    return ports


def _labels(cell, layers, ports):
    """Label point of every port, from texts in the top cell."""
    index = _layer_index(cell, layers, "Metal1.text")
    texts = []
    if index is not None:
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            texts.append((text.string, text.trans.disp.x, text.trans.disp.y))
    texts.sort()

    known = {port[0] for port in ports}
    labels = {}
    for name, x, y in texts:
        if name not in known:
            raise CrosspointError(
                f"cell {cell.name}: label {name!r} at {_point(db.Point(x, y))} "
                f"is not a pin of the cell")
        if name in labels and labels[name] != db.Point(x, y):
            raise CrosspointError(
                f"cell {cell.name}: pin {name} has more than one label")
        labels[name] = db.Point(x, y)

    for name, _, _, _ in ports:
        if name not in labels:
            raise CrosspointError(
                f"cell {cell.name}: pin {name} has no label on Metal1.text")
    return labels


# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------

def abstract(cell, layers, site, pins, rails, antennas):
    """LEF text of one cell: header, MACRO and END LIBRARY.

    antennas holds the measured antenna.PinArea of every signal pin.
    """
    name = cell.name
    dbu = cell.layout().dbu
    if abs(dbu - DBU) > 1e-12:
        raise CrosspointError(
            f"cell {name}: layout dbu is {dbu} um, expected {DBU} um")
    for layer_name in REQUIRED_LAYERS:
        _layer_index(cell, layers, layer_name)

    site_name, site_width, site_height = _site(site)
    width, height = _size(cell, layers, site_width, site_height)
    ports = _ports(cell, pins, rails)
    labels = _labels(cell, layers, ports)
    for port_name, _, _, is_rail in ports:
        if not is_rail and port_name not in antennas:
            raise CrosspointError(f"cell {name}: pin {port_name} has no measured antenna areas")

    # Pin polygons
    metal = _sorted_polygons(_region(cell, _layer_index(cell, layers, "Metal1")))
    owner = {}
    shapes = {}
    for port_name, _, _, _ in ports:
        point = labels[port_name]
        found = [number for number, polygon in enumerate(metal)
                 if polygon.inside(point)]
        if not found:
            raise CrosspointError(
                f"cell {name}: label of pin {port_name} at {_point(point)} "
                f"is not on Metal1")
        number = found[0]
        if number in owner:
            raise CrosspointError(
                f"cell {name}: pins {owner[number]} and {port_name} "
                f"label the same Metal1 shape")
        owner[number] = port_name
        shapes[port_name] = _rectangles(name, "Metal1", [metal[number]])

    # Obstructions
    obstructions = []
    rest = [polygon for number, polygon in enumerate(metal)
            if number not in owner]
    if rest:
        obstructions.append(("Metal1", _rectangles(name, "Metal1", rest)))
    for lef_name, default in UPPER_METALS:
        pair = layers.get(lef_name, default)
        index = cell.layout().find_layer(*pair)
        polygons = _sorted_polygons(_region(cell, index))
        if polygons:
            obstructions.append((lef_name, _rectangles(name, lef_name, polygons)))

    # Text
    lines = [
        f"# Generated by crosspoint build from the layout of cell {name}.",
        HEADER,
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    for port_name, direction, use, is_rail in ports:
        lines.append(f"  PIN {port_name}")
        lines.append(f"    DIRECTION {direction} ;")
        lines.append(f"    USE {use} ;")
        if is_rail:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.extend(antenna.statements(direction, antennas[port_name]))
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        lines.extend(_rect_lines(shapes[port_name], "        "))
        lines.append("    END")
        lines.append(f"  END {port_name}")
    if obstructions:
        lines.append("  OBS")
        for lef_name, boxes in obstructions:
            lines.append(f"    LAYER {lef_name} ;")
            lines.extend(_rect_lines(boxes, "      "))
        lines.append("  END")
    lines.append(f"END {name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(path, text):
    """Write LEF text with Unix line ends, creating the folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii", newline="\n") as handle:
        handle.write(text)
