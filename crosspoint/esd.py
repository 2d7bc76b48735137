# ============================================================================
# esd.py : ESD and latchup rules over cell layouts
# ============================================================================
#
# The rules are those of "Layout Design and Verification for Cell Library to
# Improve ESD/Latchup Reliability in Deep-Submicron CMOS Technology" (sections
# ESD/Latchup Sensitive Layout and Layout Verification), with SG13G2 values
# from esd.yaml. Connectivity is built flat for each top cell, and the rail
# nets are found by probing the VDD and VSS labels on their metal. A labelled
# net is taken as a rail only when it reaches a tie of the rail's type.

import math
import os
import re
import statistics
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import yaml

from crosspoint import names
from crosspoint.errors import CrosspointError

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = ROOT / "esd.yaml"
LIBRARY_SCHEMATICS = ROOT / "cells"
KIT_SCHEMATIC = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_PREFIX = "sg13g2_"
RAILS = ("VDD", "VSS")
RULES = ("ESD.NPN", "LU.SRC", "LU.PNPN", "LU.RSRC")
GATED = ("ESD.NPN", "LU.SRC")
COLUMN = 25

METALS = [f"Metal{index}" for index in range(1, 6)]
VIAS = [f"Via{index}" for index in range(1, 5)]
DRAWN = ["Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell"] + METALS + VIAS
LABELS = [f"{metal}.{purpose}" for metal in METALS for purpose in ("text", "pin")]


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

SETTING_TYPES = {
    "npn_space_um": float,
    "src_contacts": int,
    "contact_ohm":  float,
}
CELL_SETTINGS = "cell_src_contacts"
CELL_KEYS = ("value", "peak_ua", "average_ua", "set_by", "reason")
SET_BY = ("peak", "average")

# SG13G2 Process Specification, section 2.15 (Maximum Current Densities)
CONTACT_LIMIT_UA = 300.0


@dataclass
class CellSetting:
    value: int
    peak_ua: float          # a contact, at value contacts
    average_ua: float
    set_by: str
    reason: str

    def governing_ua(self):
        return self.peak_ua if self.set_by == "peak" else self.average_ua


def library_cells():
    return sorted(names.CELLS)


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CrosspointError(f"ESD setting {key} is not a number: {value!r}")
    return value


def _cell_setting(path, name, entry, library_value):
    where = f"ESD settings {path}, {CELL_SETTINGS} of {name}"
    if not isinstance(entry, dict):
        raise CrosspointError(f"{where} is not a table")
    missing = [key for key in CELL_KEYS if key not in entry]
    if missing:
        raise CrosspointError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(CELL_KEYS))
    if unknown:
        raise CrosspointError(f"{where} holds unknown keys: {', '.join(unknown)}")
    reason = entry["reason"]
    if not isinstance(reason, str) or not reason.strip():
        raise CrosspointError(f"{where} gives no reason")
    if entry["set_by"] not in SET_BY:
        raise CrosspointError(f"{where}: set_by must be peak or average, not {entry['set_by']!r}")

    value = _number(f"{name} value", entry["value"])
    if value != int(value) or value < 1:
        raise CrosspointError(f"{where}: value must be a whole number of at least 1, not {value}")
    value = int(value)
    if value == library_value:
        raise CrosspointError(f"{where}: value {value} is the library's own; remove the entry")
    currents = {}
    for key in ("peak_ua", "average_ua"):
        currents[key] = float(_number(f"{name} {key}", entry[key]))
        if currents[key] <= 0:
            raise CrosspointError(f"{where}: {key} must be above zero, not {entry[key]}")
    setting = CellSetting(value, currents["peak_ua"], currents["average_ua"], entry["set_by"], reason)

    # the count is the least that keeps the governing current within the limit
    total = setting.governing_ua() * value
    least = max(1, math.ceil(total / CONTACT_LIMIT_UA - 1e-9))
    if least != value:
        raise CrosspointError(
            f"{where}: {setting.set_by} {setting.governing_ua():.1f} uA a contact at {value} contact(s) "
            f"is {total:.1f} uA, which needs {least} contact(s) of {CONTACT_LIMIT_UA:g} uA, not {value}")
    return setting


def load_settings(path=None):
    """Values of esd.yaml; every entry needs a value and a written reason."""
    path = path or SETTINGS
    try:
        with open(path) as handle:
            data = yaml.safe_load(handle)
    except OSError as error:
        raise CrosspointError(f"cannot read ESD settings {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise CrosspointError(f"ESD settings {path} are not YAML: {error}") from None
    if not isinstance(data, dict):
        raise CrosspointError(f"ESD settings {path} hold no table of settings")

    values = {}
    for key, kind in SETTING_TYPES.items():
        entry = data.get(key)
        if not isinstance(entry, dict) or "value" not in entry:
            raise CrosspointError(f"ESD settings {path} have no value for {key}")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise CrosspointError(f"ESD settings {path} give no reason for {key}")
        value = _number(key, entry["value"])
        if kind is int and value != int(value):
            raise CrosspointError(f"ESD setting {key} must be a whole number, not {value}")
        if value <= 0:
            raise CrosspointError(f"ESD setting {key} must be above zero, not {value}")
        values[key] = kind(value)
    unknown = sorted(set(data) - set(SETTING_TYPES) - {CELL_SETTINGS})
    if unknown:
        raise CrosspointError(f"ESD settings {path} hold unknown keys: {', '.join(unknown)}")

    # cells whose output stage sets its own source contacts
    entries = data.get(CELL_SETTINGS) or {}
    if not isinstance(entries, dict):
        raise CrosspointError(f"ESD settings {path}: {CELL_SETTINGS} is not a table of cells")
    known = library_cells()
    strangers = sorted(str(name) for name in entries if name not in known)
    if strangers:
        raise CrosspointError(f"ESD settings {path} set {CELL_SETTINGS} for {', '.join(strangers)}, "
                              f"which the library does not have (cells: {', '.join(known)})")
    values["cells"] = {name: _cell_setting(path, name, entry, values["src_contacts"])
                       for name, entry in entries.items()}
    return values


def src_contacts_of(settings, name):
    """The contact count a cell's rail-tied sources are drawn with and gated against."""
    own = settings["cells"].get(name)
    return own.value if own is not None else settings["src_contacts"]


def default_src_contacts(name):
    """The generator's default for a cell: its own esd.yaml setting or the library's."""
    return src_contacts_of(load_settings(), name)


# ----------------------------------------------------------------------------
# Layer map and ports
# ----------------------------------------------------------------------------

def layer_map(kit, pdk_root):
    """Layer numbers by name (Activ.drawing) from the kit's KLayout layer properties."""
    folder = Path(pdk_root) / kit / "libs.tech" / "klayout" / "tech"
    files = sorted(folder.glob("*.lyp"))
    if len(files) != 1:
        raise CrosspointError(f"unknown layer map: kit {kit} has no single KLayout layer file in {folder}")
    try:
        tree = ElementTree.parse(files[0])
    except (OSError, ElementTree.ParseError) as error:
        raise CrosspointError(f"cannot read the layer map {files[0]}: {error}") from None

    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if name and match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))

    wanted = [f"{name}.drawing" for name in DRAWN] + LABELS
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise CrosspointError(f"unknown layer map: {files[0]} lacks {', '.join(missing)}")
    return {name: layers[name] for name in wanted}


def read_ports(paths):
    """Ports of every .SUBCKT in the CDL files, by cell name."""
    ports = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CrosspointError(f"cannot read schematic {path}: {error}") from None
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if len(words) >= 2 and words[0].upper() == ".SUBCKT":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def default_schematics(kit, pdk_root):
    paths = sorted(LIBRARY_SCHEMATICS.glob("*.cdl"))
    kit_cdl = Path(pdk_root) / kit / KIT_SCHEMATIC
    if kit_cdl.exists():
        paths.append(kit_cdl)
    return paths


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def _edge_gap(first, second):
    if first.intersects(second):
        return 0.0
    return min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
               second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))


def least_distance(first, second):
    """Least Euclidean distance between two non-empty regions, in database units."""
    if first.is_empty() or second.is_empty():
        raise CrosspointError("least distance asked of an empty region")
    if not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    for polygon in first.each_merged():
        edges = list(polygon.each_edge())
        for other in second.each_merged():
            for edge in other.each_edge():
                for own in edges:
                    best = min(best, _edge_gap(own, edge))
    return best


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    rule: str
    state: str          # pass, error or no pair
    figure: str = ""    # short, for the table
    detail: str = ""    # where, for the details
    value: float = None

    def text(self):
        return f"{self.state} {self.figure}".strip()


@dataclass
class Source:
    rail: str
    kind: str
    x_um: float
    y_um: float
    contacts: int
    ohm: float


@dataclass
class CellResult:
    name: str
    file: str
    gated: bool
    problems: list = field(default_factory=list)
    rails: list = field(default_factory=list)      # rail identity errors
    outcomes: dict = field(default_factory=dict)
    sources: list = field(default_factory=list)
    src_contacts: int = None

    def errors(self):
        """Label problems, and rail and gated rule errors of a library cell."""
        found = [f"{self.name}: {problem}" for problem in self.problems]
        if self.gated:
            found += [f"{self.name}: {error}" for error in self.rails]
            for rule in GATED:
                outcome = self.outcomes.get(rule)
                if outcome is not None and outcome.state == "error":
                    found.append(f"{self.name}: {rule} error: {outcome.detail}")
        return found


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

@dataclass
class Connectivity:
    """Flat drawn layers of a cell, its diffusion types and its nets."""
    drawn: dict
    nwell: object
    gate: object
    nplus: object
    pplus: object
    netlister: object


def connect(layout, cell, layers):
    def flat(name):
        return kdb.Region(layout.begin_shapes(cell, layout.layer(*layers[name])))

    drawn = {name: flat(f"{name}.drawing") for name in DRAWN}
    nwell = drawn["NWell"]
    gate = drawn["Activ"] & drawn["GatPoly"]
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    pplus = (diffusion & drawn["pSD"]) - drawn["nSD"]
    nplus = diffusion - pplus

    netlister = kdb.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {"nplus": nplus, "pplus": pplus, "poly": drawn["GatPoly"], "cont": drawn["Cont"],
                  "nwell": nwell}
    conductors.update({name: drawn[name] for name in METALS + VIAS})
    for name, region in conductors.items():
        netlister.register(region, name)
        netlister.connect(region)
    for region in (nplus, pplus, drawn["GatPoly"]):
        netlister.connect(region, drawn["Cont"])
    netlister.connect(drawn["Cont"], drawn["Metal1"])
    for index, via in enumerate(VIAS):
        netlister.connect(drawn[METALS[index]], drawn[via])
        netlister.connect(drawn[via], drawn[METALS[index + 1]])
    netlister.connect(nwell, nplus)
    netlister.extract_netlist()
    return Connectivity(drawn, nwell, gate, nplus, pplus, netlister)


def label_nets(layout, cell, layers, wired):
    """({cluster: label texts}, {text: {cluster: net}}, every text) of the labels on their metal."""
    names_of_net = {}
    nets_of_name = {}
    labelled = set()
    for label_layer in LABELS:
        metal = wired.drawn[label_layer.split(".")[0]]
        shapes = layout.begin_shapes(cell, layout.layer(*layers[label_layer]))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text_string
                labelled.add(text)
                position = shapes.trans() * kdb.Point(shape.text_trans.disp)
                net = wired.netlister.probe_net(metal, position)
                if net is not None:
                    names_of_net.setdefault(net.cluster_id, set()).add(text)
                    nets_of_name.setdefault(text, {})[net.cluster_id] = net
            shapes.next()
    return names_of_net, nets_of_name, labelled


def rail_errors(tied, reach, nwell, gate, dbu):
    """Errors of rail identity: a rail with no tie of its type, or a source of the wrong type."""
    errors = []
    for rail, diffusions in reach.items():
        for diffusion in diffusions:
            if rail == "VSS" and (diffusion["P+"] - nwell).is_empty():
                errors.append("the VSS label lies on a net that reaches no substrate tie (P+ Activ outside NWell)")
                break
            if rail == "VDD" and (diffusion["N+"] & nwell).is_empty():
                errors.append("the VDD label lies on a net that reaches no well tie (N+ Activ in NWell)")
                break

    # only a PMOS source belongs on P+ in NWell, only an NMOS source on N+ outside it
    wrong = [("VSS", "P+", tied["VSS", "P+"].interacting(gate) & nwell, "in"),
             ("VDD", "P+", tied["VDD", "P+"].interacting(gate) - nwell, "outside"),
             ("VSS", "N+", tied["VSS", "N+"].interacting(gate) & nwell, "in")]
    for rail, kind, region, side in wrong:
        for polygon in region.each():
            centre = polygon.bbox().center()
            errors.append(f"{rail}-tied {kind} source at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) "
                          f"lies {side} NWell")
    return errors


def check_cell(layout, cell, layers, ports, settings, file=""):
    result = CellResult(cell.name, file, gated=not cell.name.startswith(KIT_PREFIX))
    result.src_contacts = src_contacts_of(settings, cell.name)
    dbu = layout.dbu

    wired = connect(layout, cell, layers)
    drawn, nwell, gate, nplus, pplus = wired.drawn, wired.nwell, wired.gate, wired.nplus, wired.pplus
    if drawn["Activ"].is_empty() and drawn["Metal1"].is_empty():
        result.problems.append("no Activ or Metal1 on the kit's layer numbers (unknown layer map)")
        return result
    names_of_net, nets_of_name, labelled = label_nets(layout, cell, layers, wired)

    # labels against the cell's own ports
    if ports is None:
        result.problems.append("no schematic gives the cell's ports")
        return result
    for port in ports:
        if port not in labelled:
            result.problems.append(f"port {port} has no label")
        elif port not in nets_of_name:
            result.problems.append(f"label {port} lies on no metal")
    for text in sorted(labelled - set(ports)):
        result.problems.append(f"label {text} is not a port of the cell")
    for names in names_of_net.values():
        shared = sorted(names & set(ports))
        if len(shared) > 1:
            result.problems.append(f"ports {' and '.join(shared)} lie on one net")

    # diffusion of each rail, and of each net that carries its label
    tied = {}
    reach = {}
    for rail in RAILS:
        nets = list(nets_of_name.get(rail, {}).values()) if rail in ports else []
        if nets:
            reach[rail] = [{kind: wired.netlister.shapes_of_net(net, region, True).merged()
                            for kind, region in (("N+", nplus), ("P+", pplus))} for net in nets]
        for kind in ("N+", "P+"):
            joined = kdb.Region()
            for diffusion in reach.get(rail, []):
                joined += diffusion[kind]
            tied[rail, kind] = joined.merged()
    rails_present = [rail for rail in RAILS if rail in ports and rail in nets_of_name]

    # a label alone does not make a rail, and a wrong rail would move every figure
    result.rails = rail_errors(tied, reach, nwell, gate, dbu)
    if result.rails:
        return result

    # rail-tied sources
    for (rail, kind), region in sorted(tied.items()):
        for polygon in region.each():
            piece = kdb.Region(polygon)
            if piece.interacting(gate).is_empty():
                continue
            contacts = drawn["Cont"].interacting(piece).count()
            centre = polygon.bbox().center()
            ohm = settings["contact_ohm"] / contacts if contacts else None
            result.sources.append(Source(rail, kind, round(centre.x * dbu, 3), round(centre.y * dbu, 3),
                                         contacts, ohm))
    result.sources.sort(key=lambda source: (source.rail, source.kind, source.x_um, source.y_um))

    limit_um = settings["npn_space_um"]
    both = len(rails_present) == 2

    # ESD.NPN
    vdd_n = tied["VDD", "N+"] - nwell
    vss_n = tied["VSS", "N+"] - nwell
    if not both or vdd_n.is_empty() or vss_n.is_empty():
        result.outcomes["ESD.NPN"] = Outcome("ESD.NPN", "no pair")
    else:
        space = least_distance(vdd_n, vss_n) * dbu
        state = "error" if space < limit_um - 1e-9 else "pass"
        where = vdd_n.bbox().center()
        result.outcomes["ESD.NPN"] = Outcome(
            "ESD.NPN", state, f"{space:.3f} um",
            f"VDD-tied N+ at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) lies {space:.3f} um "
            f"from VSS-tied N+, least allowed {limit_um:.3f} um", space)

    # LU.SRC
    if not result.sources:
        result.outcomes["LU.SRC"] = Outcome("LU.SRC", "no pair")
    else:
        limit = result.src_contacts
        most = max(source.contacts for source in result.sources)
        over = sum(source.contacts > limit for source in result.sources)
        state = "error" if over else "pass"
        places = ", ".join(f"{source.rail} {source.kind} at ({source.x_um:.3f}, {source.y_um:.3f}) "
                           f"with {source.contacts}"
                           for source in result.sources if source.contacts > limit)
        whose = "the cell's own setting" if cell.name in settings["cells"] else "the library's setting"
        result.outcomes["LU.SRC"] = Outcome(
            "LU.SRC", state, f"most {most}, {over}/{len(result.sources)} over",
            f"more than {limit} contact(s), {whose}, on {places}", most)

    # LU.PNPN
    vdd_p = tied["VDD", "P+"] & nwell
    if not both or vdd_p.is_empty() or vss_n.is_empty():
        result.outcomes["LU.PNPN"] = Outcome("LU.PNPN", "no pair")
    else:
        space = least_distance(vdd_p, vss_n) * dbu
        result.outcomes["LU.PNPN"] = Outcome("LU.PNPN", "pass", f"{space:.3f} um", value=space)

    # LU.RSRC
    resistances = [source.ohm for source in result.sources if source.ohm is not None]
    if not resistances:
        result.outcomes["LU.RSRC"] = Outcome("LU.RSRC", "no pair")
    else:
        low, high = min(resistances), max(resistances)
        result.outcomes["LU.RSRC"] = Outcome(
            "LU.RSRC", "pass", f"{low:.1f}-{high:.1f} ohm", value=low)
    return result


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_gds(path):
    """A GDS file as a klayout.db layout; an unreadable file is an error."""
    if not Path(path).is_file():
        raise CrosspointError(f"cannot read {path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CrosspointError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    return layout


def check_files(paths, layers, ports, settings):
    results = []
    for path in paths:
        layout = read_gds(path)
        tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
        if not tops:
            raise CrosspointError(f"{path} holds no cell")
        for cell in tops:
            results.append(check_cell(layout, cell, layers, ports.get(cell.name), settings, str(path)))
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(results, settings, sources=False):
    files = list(dict.fromkeys(Path(result.file).name for result in results))
    lines = [
        "crosspoint esdcheck: ESD and latchup rules of each cell",
        f"generated by crosspoint esdcheck from {', '.join(files)}; do not edit",
        f"settings: npn_space_um {settings['npn_space_um']:.3f}, "
        f"src_contacts {settings['src_contacts']}, contact_ohm {settings['contact_ohm']:.1f}",
        *[f"own setting: {name} src_contacts {own.value}, set by the {own.set_by} current of "
          f"{own.governing_ua():.1f} uA a contact (peak {own.peak_ua:.1f}, average {own.average_ua:.1f})"
          for name, own in sorted(settings["cells"].items())],
        "ESD.NPN, LU.SRC and rail identity are gated on library cells; kit cells (sg13g2_*) are reported only",
        "",
    ]
    width = max([len(result.name) for result in results] + [4]) + 2
    header = f"{'cell':<{width}}{'gate':<10}" + "".join(f"{rule:<{COLUMN}}" for rule in RULES)
    lines.append(header.rstrip())
    for result in results:
        gate = "gated" if result.gated else "reported"
        row = f"{result.name:<{width}}{gate:<10}"
        if result.problems or result.rails:
            row += "error, see details"
        else:
            row += "".join(f"{result.outcomes[rule].text():<{COLUMN}}" for rule in RULES)
        lines.append(row.rstrip())
    lines.append("")

    details = []
    for result in results:
        for problem in result.problems + result.rails:
            details.append(f"  {result.name}: error: {problem}")
        for rule in RULES:
            outcome = result.outcomes.get(rule)
            if outcome is not None and outcome.state == "error" and (result.gated or rule == "ESD.NPN"):
                details.append(f"  {result.name}: {rule} error: {outcome.detail}")
        if sources:
            for source in result.sources:
                ohm = f"{source.ohm:.1f} ohm" if source.ohm is not None else "no contact"
                details.append(f"  {result.name}: source {source.rail} {source.kind} at "
                               f"({source.x_um:.3f}, {source.y_um:.3f}), {source.contacts} contact(s), {ohm}")
    if details:
        lines.append("details")
        lines.extend(details)
        lines.append("")
    lines.extend(summary(results, settings))
    return "\n".join(lines) + "\n"


def _state(result, rule):
    # a cell stopped by a label problem has no outcomes
    outcome = result.outcomes.get(rule)
    return outcome.state if outcome is not None else None


def summary(results, settings):
    lines = ["summary"]
    for label, group in (("library", [r for r in results if r.gated]),
                         ("kit", [r for r in results if not r.gated])):
        if not group:
            continue
        rails = [r.name for r in group if r.rails]
        npn = [r.name for r in group if _state(r, "ESD.NPN") == "error"]
        src = [r.name for r in group if _state(r, "LU.SRC") == "error"]
        pnpn = [(r.outcomes["LU.PNPN"].value, r.name) for r in group if _state(r, "LU.PNPN") == "pass"]
        nopair = sum(_state(r, "LU.PNPN") == "no pair" for r in group)
        stopped = sum(_state(r, "LU.PNPN") is None for r in group)
        unmeasured = f", not measured in {stopped} for their errors" if stopped else ""
        own = [f"{r.name} {r.src_contacts}" for r in group if r.name in settings["cells"]]
        limit = f"{settings['src_contacts']} contact(s)" + (f" ({', '.join(own)} of their own)" if own else "")
        lines.append(f"  {label}: {len(group)} cells")
        lines.append(f"    rail identity errors in {len(rails)} cells{' (' + ', '.join(rails) + ')' if rails else ''}")
        lines.append(f"    ESD.NPN errors in {len(npn)} cells{' (' + ', '.join(npn) + ')' if npn else ''}")
        lines.append(f"    LU.SRC above {limit} in {len(src)} cells")
        if pnpn:
            least = min(pnpn)
            lines.append(f"    LU.PNPN least {least[0]:.3f} um ({least[1]}), "
                         f"median {statistics.median(value for value, _ in pnpn):.3f} um over {len(pnpn)} cells, "
                         f"no pair in {nopair}{unmeasured}")
        else:
            lines.append(f"    LU.PNPN no pair in {nopair} cells{unmeasured}")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(paths, report_path=None, settings_path=None, schematics=None, kit="ihp-sg13g2",
        pdk_root=None, sources=False):
    """Check every top cell of the files; returns the results, the settings and the report."""
    if not paths:
        raise CrosspointError("no GDS file given")
    if report_path is not None and Path(report_path).exists():
        Path(report_path).unlink()
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosspointError("PDK_ROOT is not set")
    settings = load_settings(settings_path or SETTINGS)
    layers = layer_map(kit, pdk_root)
    ports = read_ports(schematics if schematics is not None else default_schematics(kit, pdk_root))
    results = check_files(paths, layers, ports, settings)

    text = report(results, settings, sources=sources)
    if report_path is not None:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(text)
    return results, settings, text
