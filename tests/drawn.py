# ============================================================================
# drawn.py : reading labels and contacts of a drawn cell in the tests
# ============================================================================

import klayout.db as kdb

# between the NMOS and the PMOS row of every cell
MIDDLE = 1760


def labels(canvas):
    shapes = canvas.cell.shapes(canvas.index("Metal1.text"))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


def at(point):
    """A 2 nm box on a label point, to find the shape under it."""
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def source_cuts(canvas, rail, x):
    """Contacts drawn in one source column, on the NMOS or the PMOS side."""
    low, high = (300, MIDDLE) if rail == "VSS" else (MIDDLE, 3500)
    column = kdb.Region(kdb.Box(x, low, x + 160, high))
    return canvas.region("Cont").inside(column).count()
