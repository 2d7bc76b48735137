# ============================================================================
# primitives.py : drawing primitives shared by the cell generators
# ============================================================================

import klayout.db as kdb

from crosspoint import layers as layer_map
from crosspoint.errors import CrosspointError


def nm(value_um):
    """Micrometres from the template to integer nanometres."""
    return int(round(value_um * 1000))


class Rules:
    """Template rule values in nanometres, read as attributes (rules.Act_b)."""

    def __init__(self, template):
        self._values = {key: nm(value) for key, value in template["rules"].items()}

    def __getattr__(self, key):
        try:
            return self._values[key]
        except KeyError:
            raise CrosspointError(f"template.yaml has no rule {key}") from None


def check_parameters(family, drive, src_contacts, drawn=(1,)):
    """Refuse a drive that is not drawn and a src_contacts that is no count."""
    if drive not in drawn:
        raise CrosspointError(f"{family} drive {drive} is not drawn yet, only drive "
                              f"{', '.join(str(value) for value in drawn)}")
    if not isinstance(src_contacts, int) or src_contacts < 1:
        raise CrosspointError(f"src_contacts must be a whole number of at least 1, not {src_contacts!r}")


class Rows:
    """Row edges in nanometres shared by every cell of the template.

    n_bottom and p_top keep gate end caps clear of the rail ties and stay
    inside the implant edges; edge keeps Activ half its space from the cell
    side, and inside the side extent of pSD.
    """

    def __init__(self, template, rules):
        ties = template["ties"]
        implant = template["psd"]
        rails = template["rails"]
        self.n_bottom = max(nm(ties["ptap"]["activ_top"]) + rules.Gat_d + rules.Gat_c,
                            nm(implant["tap_top"]) + rules.pSD_j)
        self.p_top = min(nm(ties["ntap"]["activ_bottom"]) - rules.Gat_d - rules.Gat_c,
                         nm(implant["pmos_top"]) - rules.pSD_i)
        self.poly_bottom = self.n_bottom - rules.Gat_c
        self.poly_top = self.p_top + rules.Gat_c
        self.vss_top = nm(rails["vss_y"]) + nm(rails["width"]) // 2
        self.vdd_bottom = nm(rails["vdd_y"]) - nm(rails["width"]) // 2
        side_psd = nm(implant["side_extent"])
        self.edge = max(-(-rules.Act_b // (2 * rules.grid)) * rules.grid, rules.pSD_c - side_psd)


def channel_levels(family, rules, n_top, p_bottom):
    """Contact bottoms of the six Metal1 tracks between the stack rows, as level[1] to level[6]."""
    first = n_top + rules.Cnt_e
    last = p_bottom - rules.Cnt_e - rules.Cnt_a
    step = rules.Cnt_a + rules.M1_b
    level = [None] + [first + k * step for k in range(5)] + [last]
    if level[5] + step > last:
        raise CrosspointError(f"{family} channel levels do not fit between the rows")
    return level


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """One flat cell, drawn in nanometres on named layers."""

    def __init__(self, name):
        self.layers, self.source = layer_map.load()
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer):
        number, datatype = self.layers[layer]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise CrosspointError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.index(layer)).insert(kdb.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.index("Metal1.text")).insert(kdb.Text(text, kdb.Trans(x, y)))

    def region(self, layer):
        return kdb.Region(self.cell.shapes(self.index(layer))).merged()

    def write(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)


# ----------------------------------------------------------------------------
# Row frame: rails, ties, wells, implant, boundary
# ----------------------------------------------------------------------------

def row_frame(canvas, template, width):
    """Rails, well and substrate ties, NWell, pSD and boundary of a row cell."""
    site = template["site"]
    height = nm(site["height"])
    pitch = nm(site["width"])
    if width <= 0 or width % pitch:
        raise CrosspointError(f"{canvas.name}: width {width} nm is not a multiple of the site")

    rails = template["rails"]
    half = nm(rails["width"]) // 2
    for centre in (nm(rails["vss_y"]), nm(rails["vdd_y"])):
        canvas.rect("Metal1", 0, centre - half, width, centre + half)

    for name in ("ptap", "ntap"):
        tie = template["ties"][name]
        canvas.rect("Activ", 0, nm(tie["activ_bottom"]), width, nm(tie["activ_top"]))
        size = nm(tie["cont_size"])
        x = nm(tie["cont_x0"])
        while x + size <= width:
            canvas.rect("Cont", x, nm(tie["cont_bottom"]), x + size, nm(tie["cont_bottom"]) + size)
            x += nm(tie["cont_pitch"])

    well = template["nwell"]
    side = nm(well["side_extent"])
    canvas.rect("NWell", -side, nm(well["bottom"]), width + side, nm(well["top"]))

    implant = template["psd"]
    side = nm(implant["side_extent"])
    canvas.rect("pSD", -side, nm(implant["pmos_bottom"]), width + side, nm(implant["pmos_top"]))
    canvas.rect("pSD", -side, nm(implant["tap_bottom"]), width + side, nm(implant["tap_top"]))

    canvas.rect("prBoundary", 0, 0, width, height)


def rail_pins(canvas, template, width):
    """VDD and VSS pin shapes over the rails, labelled at the middle."""
    rails = template["rails"]
    half = nm(rails["width"]) // 2
    for name, centre in (("VSS", nm(rails["vss_y"])), ("VDD", nm(rails["vdd_y"]))):
        canvas.rect("Metal1.pin", 0, centre - half, width, centre + half)
        canvas.label(name, width // 2, centre)


# ----------------------------------------------------------------------------
# Devices and wiring
# ----------------------------------------------------------------------------

def contact(canvas, rules, x, y):
    """A contact with its lower-left corner at (x, y)."""
    canvas.rect("Cont", x, y, x + rules.Cnt_a, y + rules.Cnt_a)


def poly_contact(canvas, rules, x, y):
    """A contact on a GatPoly pad, lower-left corner of the contact at (x, y)."""
    contact(canvas, rules, x, y)
    border = rules.Cnt_d
    canvas.rect("GatPoly", x - border, y - border, x + rules.Cnt_a + border, y + rules.Cnt_a + border)


def gate(canvas, rules, x, y1, y2):
    """A vertical GatPoly line of the minimum length from y1 to y2."""
    canvas.rect("GatPoly", x, y1, x + rules.Gat_a, y2)


def metal(canvas, x1, y1, x2, y2):
    canvas.rect("Metal1", x1, y1, x2, y2)


def pin(canvas, name, x1, y1, x2, y2):
    """A Metal1 pin shape with its label at the centre."""
    canvas.rect("Metal1", x1, y1, x2, y2)
    canvas.rect("Metal1.pin", x1, y1, x2, y2)
    canvas.label(name, (x1 + x2) // 2, (y1 + y2) // 2)


def contact_count(canvas, box):
    """Contacts that lie inside a box, for the source contact figure."""
    inside = canvas.region("Cont") & kdb.Region(kdb.Box(*box))
    return inside.count()
