# ============================================================================
# esd.py : small layouts for the ESD and latchup rules
# ============================================================================
#
# Every case is a flat cell drawn at test time on the generators' own layer
# numbers, with the ports it claims and the outcome each rule must give.
# Coordinates are in nanometres. A diffusion strip is a row of source and
# drain regions 440 nm long with 130 nm gates between them, and each region
# names the net its contact goes to (None for an uncontacted stack node).

from dataclasses import dataclass, field

import klayout.db as kdb

from crosspoint.layers import OWN

REGION = 440
GATE = 130
PITCH = REGION + GATE
CUT = 160
CUT_SPACE = 180
ENCLOSURE = 70

VSS_RAIL = (-240, 240)
VDD_RAIL = (3540, 4020)
NWELL = (2000, 4200)


class Sketch:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*OWN[layer])).insert(kdb.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*OWN["Metal1.text"])).insert(kdb.Text(text, kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def rails(sketch, width, which=("VSS", "VDD")):
    for name, (low, high) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        if name in which:
            sketch.box("Metal1", 0, low, width, high)
            sketch.label(name, width // 2, (low + high) // 2)


def ties(sketch, width):
    """Substrate tie under VSS and well tie under VDD, with one contact each."""
    sketch.box("Activ", 0, -150, width, 150)
    sketch.box("pSD", -100, -250, width + 100, 250)
    sketch.box("Cont", 200, -80, 200 + CUT, 80)
    sketch.box("Activ", 0, 3630, width, 3930)
    sketch.box("Cont", 200, 3700, 200 + CUT, 3700 + CUT)
    sketch.box("NWell", -100, NWELL[0], width + 100, NWELL[1])


def strip(sketch, x, y, width, kind, nets, contacts=None):
    """A diffusion strip; nets name each region's rail, contacts their count (default 1)."""
    contacts = contacts or [1] * len(nets)
    right = x + len(nets) * REGION + (len(nets) - 1) * GATE
    sketch.box("Activ", x, y, right, y + width)
    if kind == "P+":
        sketch.box("pSD", x - 200, y - 200, right + 200, y + width + 200)
    for index in range(len(nets) - 1):
        gate = x + index * PITCH + REGION
        sketch.box("GatPoly", gate, y - 180, gate + GATE, y + width + 180)

    for index, (net, count) in enumerate(zip(nets, contacts)):
        if net is None:
            continue
        left = x + index * PITCH + (REGION - CUT) // 2
        bottom = y + ENCLOSURE
        for step in range(count):
            low = bottom + step * (CUT + CUT_SPACE)
            sketch.box("Cont", left, low, left + CUT, low + CUT)
        top = bottom + count * CUT + (count - 1) * CUT_SPACE
        if net == "VSS":
            sketch.box("Metal1", left - 50, VSS_RAIL[0], left + CUT + 50, top)
        elif net == "VDD":
            sketch.box("Metal1", left - 50, bottom, left + CUT + 50, VDD_RAIL[1])
        else:
            sketch.box("Metal1", left - 50, bottom, left + CUT + 50, top)
            sketch.label(net, left + CUT // 2, bottom + CUT // 2)
    return right


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    draw: object
    ports: list
    expect: dict = field(default_factory=dict)     # rule: (state, figure or None)
    problem: str = None                            # text of an expected label error


def schmitt(sketch, settings):
    # the feedback NMOS of a Schmitt trigger: VDD drain two gates from the VSS source
    rails(sketch, 3000)
    ties(sketch, 3000)
    strip(sketch, 500, 600, 600, "N+", ["VSS", None, "VDD"])
    strip(sketch, 500, 2500, 800, "P+", ["VDD", None])


def npn_at(gap):
    def draw(sketch, settings):
        width = 3000 + gap
        rails(sketch, width)
        ties(sketch, width)
        strip(sketch, 500, 600, 600, "N+", ["VSS", None])
        strip(sketch, 500 + REGION + gap, 600, 600, "N+", ["VDD", None])
    return draw


def sources_with(counts):
    def draw(sketch, settings):
        rails(sketch, 4000)
        ties(sketch, 4000)
        x = 500
        for count in counts:
            strip(sketch, x, 600, 1000, "N+", ["VSS", None], contacts=[count, 1])
            x += 1500
    return draw


def pnpn_pairs(gaps):
    # each pair: a VSS-tied N+ below and a VDD-tied P+ in NWell above, gap apart
    def draw(sketch, settings):
        rails(sketch, 12000)
        ties(sketch, 12000)
        x = 500
        for gap in gaps:
            strip(sketch, x, 600, 600, "N+", ["VSS", None])
            strip(sketch, x, 1200 + gap, 600, "P+", ["VDD", None])
            x += 5000
    return draw


def fill(sketch, settings):
    rails(sketch, 1920)
    ties(sketch, 1920)


def one_rail(sketch, settings):
    rails(sketch, 1920, which=("VSS",))
    sketch.box("Activ", 0, -150, 1920, 150)
    sketch.box("pSD", -100, -250, 2020, 250)
    sketch.box("Cont", 200, -80, 200 + CUT, 80)


def inverter(sketch, settings):
    rails(sketch, 2000)
    ties(sketch, 2000)
    strip(sketch, 400, 600, 600, "N+", ["VSS", "Y"])
    strip(sketch, 400, 2500, 800, "P+", ["VDD", "Y2"])


def unlabelled(sketch, settings):
    inverter(sketch, settings)


def ports_on_one_net(sketch, settings):
    # a second port label on the Y strap
    inverter(sketch, settings)
    sketch.label("Z", 1190, 750)


def over(settings):
    return f"most {settings['src_contacts'] + 1}, 1/2 over"


def space(offset_nm):
    return lambda settings: f"{settings['npn_space_um'] + offset_nm / 1000:.3f} um"


NO_PAIR = {rule: ("no pair", None) for rule in ("ESD.NPN", "LU.SRC", "LU.PNPN", "LU.RSRC")}

# figures are text as reported, or a function of the settings giving that text
CASES = {
    "schmitt":          Case(schmitt, ["VDD", "VSS"],
                             {"ESD.NPN": ("error", "0.700 um"), "LU.SRC": ("pass", "most 1, 0/3 over"),
                              "LU.PNPN": ("pass", "1.300 um")}),
    "npn_just_past":    Case(None, ["VDD", "VSS"], {"ESD.NPN": ("pass", space(+5))}),
    "npn_just_inside":  Case(None, ["VDD", "VSS"], {"ESD.NPN": ("error", space(-5))}),
    "src_over":         Case(None, ["VDD", "VSS"], {"LU.SRC": ("error", over)}),
    "src_over_first":   Case(None, ["VDD", "VSS"], {"LU.SRC": ("error", over)}),
    "src_at_limit":     Case(None, ["VDD", "VSS"],
                             {"LU.SRC": ("pass", lambda settings: f"most {settings['src_contacts']}, 0/2 over")}),
    "src_two_and_one":  Case(sources_with([2, 1]), ["VDD", "VSS"],
                             {"LU.RSRC": ("pass", "8.5-17.0 ohm"), "LU.SRC": ("error", "most 2, 1/2 over")}),
    "src_one_and_two":  Case(sources_with([1, 2]), ["VDD", "VSS"],
                             {"LU.RSRC": ("pass", "8.5-17.0 ohm"), "LU.SRC": ("error", "most 2, 1/2 over")}),
    "pnpn_near_first":  Case(pnpn_pairs([1000, 1500]), ["VDD", "VSS"], {"LU.PNPN": ("pass", "1.000 um")}),
    "pnpn_far_first":   Case(pnpn_pairs([1500, 1000]), ["VDD", "VSS"], {"LU.PNPN": ("pass", "1.000 um")}),
    "fill":             Case(fill, ["VDD", "VSS"], NO_PAIR),
    "one_rail":         Case(one_rail, ["VSS"], NO_PAIR),
    "unlabelled":       Case(unlabelled, ["A", "Y", "VDD", "VSS"], problem="port A has no label"),
    "label_not_port":   Case(inverter, ["Y", "VDD", "VSS"], problem="label Y2 is not a port of the cell"),
    "ports_on_one_net": Case(ports_on_one_net, ["Y", "Y2", "Z", "VDD", "VSS"], problem="ports Y and Z lie on one net"),
}


def draw_case(name, settings, folder):
    """Write the case to folder/name.gds and return its path and ports."""
    case = CASES[name]
    sketch = Sketch(name.upper())
    space = int(round(settings["npn_space_um"] * 1000))
    limit = settings["src_contacts"]
    draws = {
        "npn_just_past":   npn_at(space + 5),
        "npn_just_inside": npn_at(space - 5),
        "src_over":        sources_with([limit, limit + 1]),
        "src_over_first":  sources_with([limit + 1, limit]),
        "src_at_limit":    sources_with([limit, limit]),
    }
    (case.draw or draws[name])(sketch, settings)
    path = folder / f"{name}.gds"
    sketch.write(path)
    return path, case
