# ============================================================================
# pinaccess.py : Via1 landings on signal pins beside any neighbour
# ============================================================================
#
# The ihp-sg13g2 platform lays its vertical Metal2 tracks at 0.42 um, off the
# 0.48 um site, so the router lands a Via1 at the centre of a pin shape or
# wherever a track crosses it, and lets its Metal1 pad reach past the pin.
# A landing at a shape's centre is usable only if every least single-cut
# Via1 of the tech LEF keeps half of M1.b inside the cell edge and M1.b from
# neighbour metal, and one of them keeps M1.b from the cell's own Metal1 of
# other nets and Mn.b from its own Metal2. The reach takes the same edge and
# neighbour spaces with the Via1 at either end of a shape's width. The
# neighbours are every cell given, in R0 and MY, on either side; rows above
# and below are shielded by the shared rails.

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from crosspoint.errors import CrosspointError

KIT          = "ihp-sg13g2"
KIT_LEF      = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF     = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_PREFIX   = "sg13g2_"
TEMPLATE     = Path(__file__).resolve().parents[1] / "template.yaml"
RAIL_USES    = ("POWER", "GROUND")
ORIENTATIONS = ("R0", "MY")

# neighbour metal farther than this from the shared edge is not measured;
# spaces beyond it print as a lower bound
WINDOW = 1000

_NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# ----------------------------------------------------------------------------
# Boxes in nanometres, (left, bottom, right, top)
# ----------------------------------------------------------------------------

def space(first, second):
    """Euclidean space between two boxes; 0 where they touch or overlap."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def least_space(box, others):
    return min((space(box, other) for other in others), default=math.inf)


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def flipped(box, width):
    """The box of a cell mirrored about its vertical axis (orientation MY)."""
    return (width - box[2], box[1], width - box[0], box[3])


def _nm(text, path, number):
    if not _NUMBER.fullmatch(text):
        raise CrosspointError(f"{path}:{number}: '{text}' is not a number")
    return int(round(float(text) * 1000))


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    pins: dict = field(default_factory=dict)
    uses: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)

    def signal_pins(self):
        return [pin for pin in self.pins if self.uses.get(pin, "SIGNAL") not in RAIL_USES]

    def metal(self, layer, leave_out=None):
        """Boxes of one layer over every pin but leave_out and the OBS."""
        boxes = []
        for pin, shapes in self.pins.items():
            if pin != leave_out:
                boxes.extend(shapes.get(layer, []))
        boxes.extend(self.obstructions.get(layer, []))
        return boxes


def _lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrosspointError(f"cannot read LEF {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if words:
            yield number, words


def _rect(words, path, number):
    values = words[1:-1] if words[-1] == ";" else None
    if values is None or len(values) != 4:
        raise CrosspointError(f"{path}:{number}: RECT needs four numbers and ';'")
    left, bottom, right, top = (_nm(value, path, number) for value in values)
    if right <= left or top <= bottom:
        raise CrosspointError(f"{path}:{number}: empty RECT")
    return (left, bottom, right, top)


def read_macros(path):
    """Every MACRO of a LEF file with its size, pin shapes and obstructions."""
    macros = {}
    macro = pin = None
    shapes = layer = None
    definitions = False
    for number, words in _lines(path):
        key = words[0].upper()
        if definitions:
            definitions = not (key == "END" and words[1:2] == ["PROPERTYDEFINITIONS"])
            continue
        if macro is None:
            definitions = key == "PROPERTYDEFINITIONS"
            if key == "MACRO":
                if len(words) != 2:
                    raise CrosspointError(f"{path}:{number}: MACRO needs one name")
                macro = Macro(words[1])
            continue

        if key == "END" and len(words) == 2 and words[1] == macro.name and pin is None:
            if macro.width is None:
                raise CrosspointError(f"{path}: macro {macro.name} has no SIZE")
            macros[macro.name] = macro
            macro = None
        elif key == "SIZE":
            if len(words) != 5 or words[2].upper() != "BY" or words[4] != ";":
                raise CrosspointError(f"{path}:{number}: SIZE needs 'W BY H ;'")
            macro.width = _nm(words[1], path, number)
            macro.height = _nm(words[3], path, number)
        elif key == "PIN" and shapes is None:
            if len(words) != 2:
                raise CrosspointError(f"{path}:{number}: PIN needs one name")
            pin = words[1]
            macro.pins.setdefault(pin, {})
        elif key == "USE" and pin is not None and shapes is None:
            macro.uses[pin] = words[1].upper()
        elif key == "PORT" and pin is not None:
            shapes = macro.pins[pin]
            layer = None
        elif key == "OBS" and pin is None:
            shapes = macro.obstructions
            layer = None
        elif key == "LAYER" and shapes is not None:
            layer = words[1]
        elif key == "RECT" and shapes is not None:
            if layer is None:
                raise CrosspointError(f"{path}:{number}: RECT before any LAYER")
            shapes.setdefault(layer, []).append(_rect(words, path, number))
        elif key in ("POLYGON", "PATH", "VIA") and shapes is not None:
            raise CrosspointError(f"{path}:{number}: {key} shapes are not read, only RECT")
        elif key == "END" and len(words) == 1 and shapes is not None:
            shapes = layer = None
        elif key == "END" and len(words) == 2 and pin is not None and words[1] == pin:
            pin = None
        elif key == "END" and shapes is not None:
            raise CrosspointError(f"{path}:{number}: unexpected '{' '.join(words)}' inside a PORT or OBS")
    if macro is not None:
        raise CrosspointError(f"{path}: macro {macro.name} is not closed by END {macro.name}")
    if not macros:
        raise CrosspointError(f"{path} holds no MACRO")
    return macros


@dataclass(frozen=True)
class Landing:
    name: str
    metal1: tuple
    metal2: tuple


def read_landings(path):
    """The least single-cut Via1 definitions of the tech LEF, Metal1 pad first."""
    vias = []
    name = layers = layer = None
    for number, words in _lines(path):
        key = words[0].upper()
        if name is None:
            if key == "VIA" and len(words) >= 2:
                name, layers, layer = words[1], {}, None
            continue
        if key == "END" and len(words) >= 2 and words[1] == name:
            vias.append((name, layers))
            name = None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            if layer is None:
                raise CrosspointError(f"{path}:{number}: RECT before any LAYER in via {name}")
            layers.setdefault(layer, []).append(_rect(words, path, number))
    if name is not None:
        raise CrosspointError(f"{path}: via {name} is not closed by END {name}")

    single = []
    for via, layers in vias:
        cuts = layers.get("Via1", [])
        if len(cuts) != 1 or len(layers.get("Metal1", [])) != 1 or len(layers.get("Metal2", [])) != 1:
            continue
        single.append(Landing(via, layers["Metal1"][0], layers["Metal2"][0]))
    if not single:
        raise CrosspointError(f"{path} defines no single-cut Via1")

    def areas(landing):
        return tuple((box[2] - box[0]) * (box[3] - box[1]) for box in (landing.metal1, landing.metal2))

    least = min(areas(landing) for landing in single)
    return [landing for landing in single if areas(landing) == least]


# ----------------------------------------------------------------------------
# Layout view
# ----------------------------------------------------------------------------

def _boxes(region):
    boxes = []
    for polygon in region.each():
        if not polygon.is_rectilinear():
            corner = polygon.bbox().p1
            raise CrosspointError(f"shape near ({corner.x}, {corner.y}) is not rectilinear")
        for piece in polygon.decompose_trapezoids(0):
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def read_layouts(paths, kit=KIT, pdk_root=None):
    """Metal1 polygons and Metal2 boxes of every top cell of the GDS files."""
    import klayout.db as kdb

    from crosspoint import esd

    layers = esd.layer_map(kit, pdk_root or os.environ.get("PDK_ROOT", ""))
    views = {}
    for path in paths:
        layout = esd.read_gds(path)
        if layout.dbu != 0.001:
            raise CrosspointError(f"{path}: database unit {layout.dbu} um, not 1 nm")
        for cell in layout.top_cells():
            regions = []
            for name in ("Metal1.drawing", "Metal2.drawing"):
                index = layout.find_layer(*layers[name])
                region = kdb.Region()
                if index is not None:
                    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
                regions.append(region)
            views[cell.name] = regions
    return views


def _layout_metal(view, macro, pin):
    """Layout Metal1 of other nets than the pin, and all Metal2, as boxes."""
    import klayout.db as kdb

    metal1, metal2 = view
    own = kdb.Region()
    for box in macro.pins[pin].get("Metal1", []):
        own.insert(kdb.Box(*box))
    missing = own - metal1
    if not missing.is_empty():
        corner = missing.bbox().p1
        raise CrosspointError(f"{macro.name}: LEF pin {pin} lies off the layout's Metal1 "
                              f"near ({corner.x / 1000:.3f}, {corner.y / 1000:.3f})")
    others = metal1.not_interacting(own)
    return _boxes(others), _boxes(metal2)


# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

@dataclass
class Strip:
    """Edge metal of one neighbour placement, in the checked cell's frame."""
    names: list
    metal1: list
    metal2: list


def _edge_strips(macros):
    """Neighbour edge metal for each side, grouped where placements look alike.

    A neighbour on the right shows its left edge at x = 0 and one on the
    left its right edge at x = 0; the checked cell then moves them over.
    """
    sides = {"left": {}, "right": {}}
    for macro in macros:
        for orientation in ORIENTATIONS:
            shapes = {}
            for layer in ("Metal1", "Metal2"):
                boxes = macro.metal(layer)
                if orientation == "MY":
                    boxes = [flipped(box, macro.width) for box in boxes]
                shapes[layer] = boxes
            label = f"{macro.name} {orientation}"
            for side in sides:
                if side == "right":
                    kept = {layer: tuple(sorted(box for box in boxes if box[0] < WINDOW))
                            for layer, boxes in shapes.items()}
                else:
                    kept = {layer: tuple(sorted(moved(box, -macro.width, 0) for box in boxes
                                                if box[2] > macro.width - WINDOW))
                            for layer, boxes in shapes.items()}
                key = (kept["Metal1"], kept["Metal2"])
                strip = sides[side].setdefault(key, Strip([], list(key[0]), list(key[1])))
                strip.names.append(label)
    return {side: list(strips.values()) for side, strips in sides.items()}


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

@dataclass
class Shape:
    box: tuple
    inset: float
    neighbour: float
    neighbour_name: str
    clean: list
    failures: list
    reach: float = math.inf
    reach_space: float = math.inf
    reach_failures: list = field(default_factory=list)


@dataclass
class PinResult:
    cell: str
    pin: str
    shapes: list
    tried: int

    def landings(self):
        return [shape for shape in self.shapes if not shape.failures]

    def passed(self):
        return bool(self.landings())

    def best(self):
        """The landing with the most space to its worst neighbour, or the nearest miss."""
        pool = self.landings() or self.shapes
        return max(pool, key=lambda shape: (-len(shape.failures), shape.neighbour, shape.inset))

    def reach(self):
        """The Via1 anywhere on the pin that comes nearest the edge or a neighbour."""
        return min(self.shapes, key=lambda shape: (shape.reach, shape.reach_space))

    def reaches(self):
        return not any(shape.reach_failures for shape in self.shapes)


@dataclass
class CellResult:
    name: str
    gated: bool
    pins: list
    tried: int

    def failed(self):
        return [pin for pin in self.pins if not pin.passed()]

    def overreached(self):
        return [pin for pin in self.pins if not pin.reaches()]


def _um(value):
    return f"{value / 1000:.3f}"


def _neighbours(pad, top, macro, strips):
    """Least Metal1 and Metal2 space from a Via1 to the neighbours, with the nearest one."""
    metal1 = metal2 = math.inf
    name = ""
    for side, shift, reach in (("right", macro.width, macro.width - pad[2]), ("left", 0, pad[0])):
        if reach >= WINDOW:
            metal1 = min(metal1, WINDOW)
            continue
        for strip in strips[side]:
            found = least_space(pad, [moved(other, shift, 0) for other in strip.metal1])
            if found < metal1:
                metal1, name = found, f"{strip.names[0]} on the {side}"
            metal2 = min(metal2, least_space(top, [moved(other, shift, 0) for other in strip.metal2]))
    return metal1, name, metal2


def _check_shape(box, macro, landings, rules, own1, own2, strips):
    """One pin shape: every Via1 at its centre, and anywhere along it, against edge, cell and neighbours.

    The orientation that the router picks is not known to the cell, and
    pads that reach past a pin are what break an abutment, so the edge
    inset and the neighbour spaces hold for every Via1. The cell's own
    metal only has to leave one of them clean at the centre, because the
    router's pin access checks its vias against the cell itself. The router
    also lands on a Metal2 track wherever one crosses the shape, so the same
    edge and neighbour figures are taken with the Via1 at either end of the
    shape's width (reach).
    """
    half = rules["M1_b"] / 2
    centre_x = (box[0] + box[2]) / 2
    centre_y = (box[1] + box[3]) / 2
    inset = neighbour = neighbour_metal2 = math.inf
    reach = reach_space = reach_metal2 = math.inf
    neighbour_name = reach_name = ""
    clean = []
    blocked = []
    for landing in landings:
        pad = moved(landing.metal1, centre_x, centre_y)
        top = moved(landing.metal2, centre_x, centre_y)
        inset = min(inset, pad[0], macro.width - pad[2])
        own_metal1 = least_space(pad, own1)
        own_metal2 = least_space(top, own2)
        if own_metal1 >= rules["M1_b"] and own_metal2 >= rules["Mn_b"]:
            clean.append(landing.name)
        elif own_metal1 < rules["M1_b"]:
            blocked.append(f"{landing.name} {_um(own_metal1)} um from own Metal1 of another net")
        else:
            blocked.append(f"{landing.name} Metal2 {_um(own_metal2)} um from own Metal2")
        found, name, found_metal2 = _neighbours(pad, top, macro, strips)
        if found < neighbour:
            neighbour, neighbour_name = found, name
        neighbour_metal2 = min(neighbour_metal2, found_metal2)

        for x in (box[0], box[2]):
            pad = moved(landing.metal1, x, centre_y)
            top = moved(landing.metal2, x, centre_y)
            reach = min(reach, pad[0], macro.width - pad[2])
            found, name, found_metal2 = _neighbours(pad, top, macro, strips)
            if found < reach_space:
                reach_space, reach_name = found, name
            reach_metal2 = min(reach_metal2, found_metal2)

    failures = []
    if inset < half:
        failures.append(f"a landing {_um(inset)} um from the cell edge, under {_um(half)}")
    if not clean:
        failures.append(f"no Via1 clear of the cell (M1.b {_um(rules['M1_b'])}, Mn.b {_um(rules['Mn_b'])}): "
                        + "; ".join(blocked))
    if neighbour < rules["M1_b"]:
        failures.append(f"a landing {_um(neighbour)} um from {neighbour_name}, under M1.b {_um(rules['M1_b'])}")
    if neighbour_metal2 < rules["Mn_b"]:
        failures.append(f"a Via1 Metal2 {_um(neighbour_metal2)} um from a neighbour's Metal2, "
                        f"under Mn.b {_um(rules['Mn_b'])}")

    reach_failures = []
    if reach < half:
        reach_failures.append(f"a Via1 on the shape's end {_um(reach)} um from the cell edge, under {_um(half)}")
    if reach_space < rules["M1_b"]:
        reach_failures.append(f"a Via1 on the shape's end {_um(reach_space)} um from {reach_name}, "
                              f"under M1.b {_um(rules['M1_b'])}")
    if reach_metal2 < rules["Mn_b"]:
        reach_failures.append(f"a Via1 Metal2 on the shape's end {_um(reach_metal2)} um from a neighbour's "
                              f"Metal2, under Mn.b {_um(rules['Mn_b'])}")
    return Shape(box, inset, neighbour, neighbour_name, clean, failures, reach, reach_space, reach_failures)


def check_macro(macro, landings, rules, strips, view=None, gated=True):
    """Landings of every signal pin of one macro."""
    tried = sum(len(strip.names) for side in strips.values() for strip in side)
    pins = []
    for pin in macro.signal_pins():
        shapes = macro.pins[pin].get("Metal1", [])
        own1 = macro.metal("Metal1", leave_out=pin)
        own2 = macro.metal("Metal2")
        if view is not None and shapes:
            layout1, layout2 = _layout_metal(view, macro, pin)
            own1 = own1 + layout1
            own2 = own2 + layout2
        results = [_check_shape(box, macro, landings, rules, own1, own2, strips) for box in shapes]
        pins.append(PinResult(macro.name, pin, results, tried))
    return CellResult(macro.name, gated, pins, tried)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _figure(value):
    if value == math.inf:
        return "none"
    if value >= WINDOW:
        return f">{WINDOW / 1000:.3f}"
    return f"{value / 1000:.3f}"


def report(results, landings, rules, sources):
    lines = [
        "crosspoint pinaccess: Via1 landings on each signal pin shape",
        f"generated by crosspoint pinaccess from {', '.join(sources)}; do not edit",
        f"landings: {', '.join(landing.name for landing in landings)}; "
        f"M1.b {_um(rules['M1_b'])} um, Mn.b {_um(rules['Mn_b'])} um, edge inset {_um(rules['M1_b'] / 2)} um",
        "inset and space: the best landing at a shape's centre; reach and rspace: a Via1 at either end",
        "of any shape of the pin; library cells are gated on both, kit cells (sg13g2_*) are reported only",
        "",
    ]
    width = max([len(result.name) for result in results] + [4]) + 2
    pin_width = max([len(pin.pin) for result in results for pin in result.pins] + [3]) + 2
    lines.append(f"{'cell':<{width}}{'pin':<{pin_width}}{'tried':>6}{'shapes':>8}{'landings':>10}"
                 f"{'inset':>8}{'space':>8}{'reach':>8}{'rspace':>8}  neighbour")
    for result in results:
        if not result.pins:
            lines.append(f"{result.name:<{width}}{'no signal pin':<{pin_width}}")
            continue
        for pin in result.pins:
            best = pin.best()
            reach = pin.reach()
            state = "" if pin.passed() else "  NO LANDING"
            if not pin.reaches():
                state += "  REACH"
            lines.append(f"{result.name:<{width}}{pin.pin:<{pin_width}}{pin.tried:>6}{len(pin.shapes):>8}"
                         f"{len(pin.landings()):>10}{_figure(best.inset):>8}{_figure(best.neighbour):>8}"
                         f"{_figure(reach.reach):>8}{_figure(reach.reach_space):>8}"
                         f"  {best.neighbour_name or '-'}{state}")
    lines.append("")

    details = []
    for result in results:
        for pin in result.pins:
            for shape in pin.shapes:
                where = " ".join(_um(value) for value in shape.box)
                found = shape.failures if not pin.passed() else []
                if result.gated:
                    found = found + shape.reach_failures
                for failure in found:
                    details.append(f"  {result.name} {pin.pin} shape {where}: {failure}")
    if details:
        lines.append("details")
        lines.extend(details)
        lines.append("")
    lines.extend(summary(results))
    return "\n".join(lines) + "\n"


def summary(results):
    lines = ["summary"]
    for label, group in (("library", [r for r in results if r.gated]),
                         ("kit", [r for r in results if not r.gated])):
        if not group:
            continue
        pins = [pin for result in group for pin in result.pins]
        failed = [f"{pin.cell} {pin.pin}" for pin in pins if not pin.passed()]
        overreached = [f"{pin.cell} {pin.pin}" for pin in pins if not pin.reaches()]
        spaces = [pin.best().neighbour for pin in pins if pin.passed()]
        least = _figure(min(spaces)) if spaces else "none"
        lines.append(f"  {label}: {len(group)} cells, {len(pins)} signal pins, "
                     f"{len(pins) - len(failed)} with a landing, least neighbour space {least} um, "
                     f"{len(pins) - len(overreached)} clear at every reach")
        if failed:
            lines.append(f"    no landing: {', '.join(failed)}")
        if overreached and group[0].gated:
            lines.append(f"    reach: {', '.join(overreached)}")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def load_rules(path=TEMPLATE):
    from crosspoint import template

    rules = template.load(path).get("rules")
    if not isinstance(rules, dict):
        raise CrosspointError(f"{path} holds no rules")
    values = {}
    for key in ("M1_b", "Mn_b"):
        value = rules.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CrosspointError(f"{path} has no usable rule {key}")
        values[key] = int(round(value * 1000))
    return values


def kit_path(relative, pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CrosspointError("PDK_ROOT is not set")
    path = Path(root) / kit / relative
    if not path.is_file():
        raise CrosspointError(f"kit {kit} has no {relative} under {root}")
    return path


def run(lefs, gds=(), neighbours=None, report_path=None, tech_lef=None, kit=KIT,
        pdk_root=None, template_path=TEMPLATE):
    """Check every macro of the LEF files; returns the results and the report."""
    if not lefs:
        raise CrosspointError("no LEF file given")
    if report_path is not None and Path(report_path).exists():
        Path(report_path).unlink()
    rules = load_rules(template_path)
    landings = read_landings(tech_lef or kit_path(TECH_LEF, pdk_root, kit))

    checked = {}
    for path in lefs:
        for name, macro in read_macros(path).items():
            if name in checked:
                raise CrosspointError(f"macro {name} is in more than one LEF file")
            checked[name] = macro
    others = dict(checked)
    for path in (neighbours if neighbours is not None else [kit_path(KIT_LEF, pdk_root, kit)]):
        for name, macro in read_macros(path).items():
            others.setdefault(name, macro)
    strips = _edge_strips(others[name] for name in sorted(others))

    views = read_layouts(gds, kit, pdk_root) if gds else {}
    unknown = sorted(set(views) - set(checked))
    if unknown:
        raise CrosspointError(f"layout cells without a LEF macro: {', '.join(unknown)}")

    results = []
    for name in checked:
        gated = not name.startswith(KIT_PREFIX)
        if gated and gds and name not in views:
            raise CrosspointError(f"library cell {name} has no layout among the GDS files")
        results.append(check_macro(checked[name], landings, rules, strips, views.get(name), gated))

    sources = [Path(path).name for path in list(lefs) + list(gds)]
    text = report(results, landings, rules, sources)
    if report_path is not None:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(text)
    return results, text
