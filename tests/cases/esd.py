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


def rails(sketch, width, which=("VSS", "VDD"), labels=("VSS", "VDD")):
    for name, (low, high) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        if name in which:
            sketch.box("Metal1", 0, low, width, high)
            if name in labels:
                sketch.label(name, width // 2, (low + high) // 2)


def ties(sketch, width, which=("ptap", "ntap")):
    """Substrate tie under VSS and well tie under VDD, with one contact each."""
    if "ptap" in which:
        sketch.box("Activ", 0, -150, width, 150)
        sketch.box("pSD", -100, -250, width + 100, 250)
        sketch.box("Cont", 200, -80, 200 + CUT, 80)
    if "ntap" in which:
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

    # a net named "_" is contacted and strapped but carries no label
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
            if net != "_":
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
    rail: str = None                               # start of an expected rail identity error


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


def inverter_with(rail_labels=("VSS", "VDD"), moved=None, tap=("ptap", "ntap")):
    # the output drains joined by a Metal1 strap that carries no label, or the moved rail label
    def draw(sketch, settings):
        rails(sketch, 2000, labels=rail_labels)
        ties(sketch, 2000, which=tap)
        strip(sketch, 400, 600, 600, "N+", ["VSS", "_"])
        strip(sketch, 400, 2500, 800, "P+", ["VDD", "_"])
        drain = 400 + PITCH + (REGION - CUT) // 2
        sketch.box("Metal1", drain - 50, 600 + ENCLOSURE, drain + CUT + 50, 2500 + ENCLOSURE + CUT)
        if moved:
            sketch.label(moved, drain + CUT // 2, 1600)
    return draw


def wrong_source(rail, kind, y):
    # a source strip of one type tied to a rail on the wrong side of the well edge
    def draw(sketch, settings):
        rails(sketch, 3000)
        ties(sketch, 3000)
        strip(sketch, 500, y, 600, kind, [rail, None])
    return draw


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
    "rails_as_drawn":   Case(inverter_with(), ["VDD", "VSS"],
                             {"ESD.NPN": ("no pair", None), "LU.SRC": ("pass", "most 1, 0/2 over"),
                              "LU.PNPN": ("pass", "1.300 um"), "LU.RSRC": ("pass", "17.0-17.0 ohm")}),
    "vss_label_moved":  Case(inverter_with(("VDD",), moved="VSS"), ["VDD", "VSS"],
                             rail="the VSS label lies on a net that reaches no substrate tie"),
    "vdd_label_moved":  Case(inverter_with(("VSS",), moved="VDD"), ["VDD", "VSS"],
                             rail="the VDD label lies on a net that reaches no well tie"),
    "no_substrate_tie": Case(inverter_with(tap=("ntap",)), ["VDD", "VSS"],
                             rail="the VSS label lies on a net that reaches no substrate tie"),
    "no_well_tie":      Case(inverter_with(tap=("ptap",)), ["VDD", "VSS"],
                             rail="the VDD label lies on a net that reaches no well tie"),
    "vss_tied_p_in_nwell":  Case(wrong_source("VSS", "P+", 2500), ["VDD", "VSS"],
                                 rail="VSS-tied P+ source at (0.720, 2.800) lies in NWell"),
    "vdd_tied_p_outside":   Case(wrong_source("VDD", "P+", 600), ["VDD", "VSS"],
                                 rail="VDD-tied P+ source at (0.720, 0.900) lies outside NWell"),
    # the N+ joins the well, so VSS meets VDD through it as well
    "vss_tied_n_in_nwell":  Case(wrong_source("VSS", "N+", 2500), ["VDD", "VSS"],
                                 problem="ports VDD and VSS lie on one net",
                                 rail="VSS-tied N+ source at (0.720, 2.800) lies in NWell"),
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


# ----------------------------------------------------------------------------
# A rail label moved onto each internal net of a drawn cell
# ----------------------------------------------------------------------------

def inside_point(region):
    """A point inside the first piece of a Manhattan region."""
    piece = region.decompose_trapezoids_to_region().each().__next__()
    centre = piece.bbox().center()
    if not piece.inside(centre):
        raise ValueError(f"no inside point found for {piece}")
    return centre


def relabelled_copies(source, name, rail, layers, target):
    """A copy of the cell for each unlabelled Metal1 net, with the rail's text moved onto that net."""
    from crosspoint import esd

    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    wired = esd.connect(layout, cell, layers)
    names_of_net, _, _ = esd.label_nets(layout, cell, layers, wired)
    internal = {}
    for polygon in wired.drawn["Metal1"].merged().each():
        net = wired.netlister.probe_net(wired.drawn["Metal1"], inside_point(kdb.Region(polygon)))
        if net is not None and net.cluster_id not in names_of_net and net.cluster_id not in internal:
            internal[net.cluster_id] = kdb.Region(polygon)

    text_layer = layout.layer(*layers["Metal1.text"])
    copies = []
    for index, (_, metal) in enumerate(sorted(internal.items(), key=lambda item: item[1].bbox().center().x)):
        copy = layout.create_cell(f"{name}_{rail}_ON_{index}")
        copy.copy_shapes(cell)
        shapes = copy.shapes(text_layer)
        moved = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == rail]
        if len(moved) != 1:
            raise ValueError(f"{name} has {len(moved)} {rail} texts on Metal1.text")
        shapes.erase(moved[0])
        point = inside_point(metal)
        shapes.insert(kdb.Text(rail, kdb.Trans(point.x, point.y)))
        copies.append(copy)

    options = kdb.SaveLayoutOptions()
    for copy in copies:
        options.add_cell(copy.cell_index())
    options.write_context_info = False
    layout.write(str(target), options)
    return [copy.name for copy in copies]
