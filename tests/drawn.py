# ============================================================================
# drawn.py : reading labels and contacts of a drawn cell in the tests
# ============================================================================

import klayout.db as kdb
import pytest

# between the NMOS and the PMOS row of every cell
MIDDLE = 1760


def labels(canvas):
    shapes = canvas.cell.shapes(canvas.index("Metal1.text"))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


def at(point):
    """A 2 nm box on a label point, to find the shape under it."""
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def source_cuts(canvas, rail, x):
    """Diffusion contacts drawn in one source column, on the NMOS or the PMOS side."""
    low, high = (300, MIDDLE) if rail == "VSS" else (MIDDLE, 3500)
    column = kdb.Region(kdb.Box(x, low, x + 160, high))
    return canvas.region("Cont").inside(column).inside(canvas.region("Activ")).count()


def row_box(canvas):
    """The prBoundary of a row cell, which must start at the origin and be a row high."""
    box = kdb.Region(canvas.cell.shapes(canvas.index("prBoundary"))).bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, 3780)
    assert box.width() % 480 == 0
    assert canvas.figures["area_um2"] == pytest.approx(box.width() * 3780 / 1e6)
    return box


def own_label_shapes(canvas, ports):
    """Every port labelled once, each on a Metal1 shape of its own."""
    found = labels(canvas)
    assert sorted(found) == sorted(ports)
    metal = canvas.region("Metal1")
    owners = []
    for name, point in found.items():
        hit = metal.interacting(at(point))
        assert hit.count() == 1, name
        owners.append(hit[0])
    assert len({str(polygon) for polygon in owners}) == len(ports)


def landings_clear_of_metal2(canvas):
    """A Via1 landing of 210 by 290 nm on every signal pin whose Metal2 keeps the Metal2 space."""
    blocked = canvas.region("Metal2").sized(210)
    assert canvas.region("Metal2").count() > 0
    for name, point in labels(canvas).items():
        if name in ("VDD", "VSS"):
            continue
        pin = canvas.region("Metal1.pin").interacting(at(point))
        free = pin - blocked
        assert not (free.sized(-105, -145, 2) + free.sized(-145, -105, 2)).is_empty(), name
