# ============================================================================
# antenna.py : gate and diffusion area of each signal pin, from the layout
# ============================================================================
#
# The router's antenna check reads, for every pin, the gate oxide area that
# the pin's net reaches (ANTENNAGATEAREA) and the diffusion that it contacts
# (ANTENNADIFFAREA). Both are measured here from the drawn layers, flat:
#
#   gate area       GatPoly over Activ of every poly shape on the pin's net
#   diffusion area  Activ less GatPoly of every source or drain region that
#                   the net contacts, each region counted once however many
#                   devices share it
#
# The statements are written as the kit's LEF writes them: ANTENNADIFFAREA
# on every pin that contacts diffusion, ANTENNAMODEL OXIDE1 with
# ANTENNAGATEAREA on every pin that is not an output, LAYER Metal1, um2 to
# four decimals with the trailing zeros dropped. The same code run on the
# kit's GDS is compared with the kit's LEF, pin by pin.

import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from crosspoint import esd
from crosspoint.errors import CrosspointError

KIT = "ihp-sg13g2"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
OUTPUTS = ("OUTPUT", "OUTPUT TRISTATE")
RAIL_USES = ("POWER", "GROUND")
LAYER = "Metal1"
DECIMALS = 4
# half a unit of the fourth decimal, and a little for the float sum
ROUNDING = 0.5 * 10 ** -DECIMALS + 1e-9


@dataclass(frozen=True)
class PinArea:
    """Antenna figures of one pin, in um2, and the layer of its label."""
    cell: str
    pin: str
    gate_um2: float
    diffusion_um2: float
    label: str


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def _connect(layout, cell, layers):
    """Flat nets of diffusion, poly, contacts, metals and vias; no wells."""
    def flat(name):
        return kdb.Region(layout.begin_shapes(cell, layout.layer(*layers[f"{name}.drawing"])))

    drawn = {name: flat(name) for name in ["Activ", "GatPoly", "Cont"] + esd.METALS + esd.VIAS}
    regions = dict(drawn)
    regions["diffusion"] = drawn["Activ"] - drawn["GatPoly"]
    netlister = kdb.LayoutToNetlist(cell.name, layout.dbu)
    for name in ["diffusion", "GatPoly", "Cont"] + esd.METALS + esd.VIAS:
        netlister.register(regions[name], name)
        netlister.connect(regions[name])
    netlister.connect(regions["diffusion"], regions["Cont"])
    netlister.connect(regions["GatPoly"], regions["Cont"])
    netlister.connect(regions["Cont"], regions["Metal1"])
    for index, via in enumerate(esd.VIAS):
        netlister.connect(regions[esd.METALS[index]], regions[via])
        netlister.connect(regions[via], regions[esd.METALS[index + 1]])
    netlister.extract_netlist()
    return regions, netlister


def _labels(layout, cell, layers):
    """{text: [(label layer, point)]} of the labels in the top cell."""
    found = {}
    for label_layer in esd.LABELS:
        index = layout.layer(*layers[label_layer])
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.setdefault(shape.text.string, []).append((label_layer, shape.text.trans.disp))
    for places in found.values():
        places.sort(key=lambda place: (place[0], place[1].x, place[1].y))
    return found


def measure_each(layout, cell, layers, pins):
    """{pin: PinArea or the CrosspointError of that pin} of the named signal pins of one cell."""
    regions, netlister = _connect(layout, cell, layers)
    labels = _labels(layout, cell, layers)
    found = {}
    for pin in pins:
        try:
            found[pin] = _pin_area(layout, cell, regions, netlister, labels, pin)
        except CrosspointError as error:
            found[pin] = error
    return found


def measure(layout, cell, layers, pins):
    """{pin: PinArea} of the named signal pins of one cell.

    A pin with no label, a label on no metal, labels of one pin on two nets,
    and a net that reaches neither gate nor diffusion are errors.
    """
    found = measure_each(layout, cell, layers, pins)
    for value in found.values():
        if isinstance(value, CrosspointError):
            raise value
    return found


def _pin_area(layout, cell, regions, netlister, labels, pin):
    places = labels.get(pin)
    if not places:
        raise CrosspointError(f"cell {cell.name}: pin {pin} has no label")
    nets = {}
    for label_layer, point in places:
        metal = label_layer.split(".")[0]
        net = netlister.probe_net(regions[metal], point)
        if net is None:
            raise CrosspointError(
                f"cell {cell.name}: label of pin {pin} at ({point.x * layout.dbu:.3f}, "
                f"{point.y * layout.dbu:.3f}) is not on {metal}")
        nets.setdefault(net.cluster_id, (net, label_layer))
    if len(nets) > 1:
        raise CrosspointError(f"cell {cell.name}: the labels of pin {pin} lie on {len(nets)} nets")
    net, label_layer = next(iter(nets.values()))

    dbu2 = layout.dbu ** 2
    poly = netlister.shapes_of_net(net, regions["GatPoly"], True)
    gate = (poly & regions["Activ"]).merged().area() * dbu2
    diffusion = netlister.shapes_of_net(net, regions["diffusion"], True).merged().area() * dbu2
    if gate == 0 and diffusion == 0:
        raise CrosspointError(f"cell {cell.name}: the net of pin {pin} reaches neither a gate nor diffusion")
    return PinArea(cell.name, pin, gate, diffusion, label_layer.split(".")[0])


# ----------------------------------------------------------------------------
# LEF statements
# ----------------------------------------------------------------------------

def figure(value):
    """um2 to four decimals with trailing zeros dropped, as the kit writes them."""
    text = f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def written(direction, area):
    """(gate, diffusion) that a pin of this direction carries in the LEF, None where none."""
    gate = area.gate_um2 if direction not in OUTPUTS and area.gate_um2 > 0 else None
    diffusion = area.diffusion_um2 if area.diffusion_um2 > 0 else None
    if direction in OUTPUTS and diffusion is None:
        raise CrosspointError(f"cell {area.cell}: output {area.pin} contacts no diffusion")
    if gate is None and diffusion is None:
        raise CrosspointError(f"cell {area.cell}: input {area.pin} reaches no gate and contacts no diffusion")
    return gate, diffusion


def statements(direction, area, indent="    "):
    """LEF lines of one pin's antenna data, in the kit's order and layout."""
    gate, diffusion = written(direction, area)
    lines = []
    if diffusion is not None:
        lines.append(f"{indent}ANTENNADIFFAREA {figure(diffusion)} LAYER {LAYER} ;")
    if gate is not None:
        lines.append(f"{indent}ANTENNAMODEL OXIDE1 ;")
        lines.append(f"{indent}  ANTENNAGATEAREA {figure(gate)} LAYER {LAYER} ;")
    return lines


# ----------------------------------------------------------------------------
# Reading a LEF's antenna data
# ----------------------------------------------------------------------------

@dataclass
class LefPin:
    cell: str
    pin: str
    direction: str = None
    use: str = "SIGNAL"
    gate: float = None
    diffusion: float = None


_NUMBER = re.compile(r"-?\d+(\.\d+)?")


def _value(words, path, number):
    # KEY value LAYER name ;
    if len(words) != 5 or words[2].upper() != "LAYER" or words[4] != ";" or not _NUMBER.fullmatch(words[1]):
        raise CrosspointError(f"{path}:{number}: expected '{words[0]} AREA LAYER NAME ;'")
    return float(words[1]), words[3]


def read_lef(path):
    """{cell: {pin: LefPin}} with each pin's direction, use and Metal1 antenna figures."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrosspointError(f"cannot read LEF {path}: {error}") from None
    macros = {}
    macro = pin = None
    in_port = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        key = words[0].upper()
        if macro is None:
            if key == "MACRO" and len(words) == 2:
                macro = words[1]
                macros[macro] = {}
            continue
        if pin is None:
            if key == "PIN" and len(words) == 2:
                pin = LefPin(macro, words[1])
                macros[macro][pin.pin] = pin
            elif key == "END" and words[1:] == [macro]:
                macro = None
            continue
        if in_port:
            in_port = not (key == "END" and len(words) == 1)
        elif key == "PORT":
            in_port = True
        elif key == "END":
            if words[1:] != [pin.pin]:
                raise CrosspointError(f"{path}:{number}: '{' '.join(words)}' inside pin {pin.pin}")
            if pin.direction is None:
                raise CrosspointError(f"{path}: {macro} pin {pin.pin} has no DIRECTION")
            pin = None
        elif key == "DIRECTION":
            pin.direction = " ".join(words[1:-1]).upper()
        elif key == "USE":
            pin.use = words[1].upper()
        elif key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            value, layer = _value(words, path, number)
            if layer == LAYER:
                slot = "gate" if key == "ANTENNAGATEAREA" else "diffusion"
                if getattr(pin, slot) is not None:
                    raise CrosspointError(f"{path}:{number}: {macro} pin {pin.pin} gives {key} on {LAYER} twice")
                setattr(pin, slot, value)
    if macro is not None:
        raise CrosspointError(f"{path}: macro {macro} is not closed")
    if not macros:
        raise CrosspointError(f"{path} holds no MACRO")
    return macros


# ----------------------------------------------------------------------------
# Comparison with a LEF
# ----------------------------------------------------------------------------

@dataclass
class Row:
    cell: str
    pin: str
    direction: str
    area: PinArea = None
    lef: LefPin = None
    error: str = None

    def expected(self):
        """(gate, diffusion) that the LEF should carry, from the measurement, or the error."""
        if self.area is None:
            return self.error or "not measured"
        try:
            return written(self.direction, self.area)
        except CrosspointError as error:
            return str(error)

    def differences(self):
        """What differs from the LEF, by more than its rounding; [] where equal."""
        expected = self.expected()
        if isinstance(expected, str):
            return [expected]
        found = []
        for name, mine, theirs in (("gate", expected[0], self.lef.gate),
                                   ("diffusion", expected[1], self.lef.diffusion)):
            if mine is None and theirs is None:
                continue
            if mine is None or theirs is None or abs(mine - theirs) > ROUNDING:
                found.append(f"{name} {_text(mine)} against {_text(theirs)}")
        return found


def _text(value):
    return "none" if value is None else figure(value)


def compare(layout, lef_macros, layers, cells=None):
    """A Row for every signal pin of every LEF macro (or of cells), measured in the layout."""
    rows = []
    for cell_name, pins in sorted(lef_macros.items()):
        if cells is not None and cell_name not in cells:
            continue
        signal = [pin for pin in pins.values() if pin.use not in RAIL_USES]
        if not signal:
            continue
        cell = layout.cell(cell_name)
        if cell is None:
            rows.extend(Row(cell_name, pin.pin, pin.direction, lef=pin, error="cell not in the GDS")
                        for pin in signal)
            continue
        found = measure_each(layout, cell, layers, [pin.pin for pin in signal])
        for pin in signal:
            row = Row(cell_name, pin.pin, pin.direction, lef=pin)
            if isinstance(found[pin.pin], CrosspointError):
                row.error = str(found[pin.pin])
            else:
                row.area = found[pin.pin]
            rows.append(row)
    return rows


def report(rows, gds, lef):
    """Text report of a comparison, a line per pin and a summary."""
    lines = [
        "# Antenna areas measured in the layout against the LEF, um2",
        f"# generated by crosspoint antenna from {gds} and {lef}",
        "# gate: GatPoly over Activ on the pin's net; diffusion: Activ less GatPoly that the net contacts",
        "# a figure is equal when it is within the LEF's rounding (0.00005 um2)",
        "",
        f"{'cell':<22}{'pin':<10}{'label':<8}{'gate':>9}{'LEF':>9}{'diffusion':>11}{'LEF':>9}  outcome",
    ]
    for row in rows:
        expected = row.expected()
        gate, diffusion = (None, None) if isinstance(expected, str) else expected
        differences = row.differences()
        outcome = "equal" if not differences else "differs: " + "; ".join(differences)
        label = row.area.label if row.area is not None else "-"
        lines.append(f"{row.cell:<22}{row.pin:<10}{label:<8}{_text(gate):>9}{_text(row.lef.gate):>9}"
                     f"{_text(diffusion):>11}{_text(row.lef.diffusion):>9}  {outcome}")
    lines.append("")
    lines.extend(summary(rows))
    return "\n".join(lines) + "\n"


def summary(rows):
    gates = sum(1 for row in rows if row.lef.gate is not None)
    diffusions = sum(1 for row in rows if row.lef.diffusion is not None)
    equal = sum(1 for row in rows if not row.differences())
    off_metal1 = sum(1 for row in rows if row.area is not None and row.area.label != LAYER)
    lines = [
        f"pins compared: {len(rows)} ({gates} gate and {diffusions} diffusion figures in the LEF; "
        f"{off_metal1} labelled above {LAYER})",
        f"pins equal: {equal}",
        f"pins that differ or were not measured: {len(rows) - equal}",
    ]
    lines.extend(f"  {row.cell} {row.pin}: {'; '.join(row.differences())}"
                 for row in rows if row.differences())
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _shown(path, pdk_root):
    """A kit file by $PDK_ROOT, so that the report reads the same on any machine."""
    return str(path).replace(str(Path(pdk_root)), "$PDK_ROOT", 1)


def run(gds=None, lef=None, report_path=None, kit=KIT, pdk_root=None, cells=None):
    """Compare every signal pin of the LEF with the layout; the kit's by default."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosspointError("PDK_ROOT is not set")
    gds = gds or str(Path(pdk_root) / kit / KIT_GDS)
    lef = lef or str(Path(pdk_root) / kit / KIT_LEF)
    layers = esd.layer_map(kit, pdk_root)
    layout = esd.read_gds(gds)
    macros = read_lef(lef)
    rows = compare(layout, macros, layers, cells=cells)
    if not rows:
        raise CrosspointError(f"no signal pin of {lef} to compare")
    text = report(rows, _shown(gds, pdk_root), _shown(lef, pdk_root))
    if report_path is not None:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(text)
    return rows, text


# ----------------------------------------------------------------------------
# Read-back through OpenROAD
# ----------------------------------------------------------------------------

READER = Path(__file__).resolve().parent / "openroad" / "lef_antenna.py"
TECH_LEF = "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"

# the flow's folder when FLOW_HOME is not set, as in the Makefile
FLOW_HOME = "/opt/orfs/flow"


def platform_tech_lef(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME") or FLOW_HOME
    path = Path(flow_home) / TECH_LEF
    if not path.is_file():
        raise CrosspointError(f"the flow folder {flow_home} (FLOW_HOME) holds no SG13G2 platform: "
                              f"no tech LEF at {path}")
    return path


def read_back(lefs, folder, tech_lef=None, openroad="openroad"):
    """{(macro, pin): entry} of every pin as OpenROAD reads the LEFs with the tech LEF."""
    import json
    import shutil
    import subprocess

    if shutil.which(openroad) is None:
        raise CrosspointError(f"{openroad} is not on PATH")
    # OpenROAD runs in the folder, so every path is made absolute first
    tech_lef = Path(tech_lef).resolve() if tech_lef else platform_tech_lef()
    lefs = [Path(path).resolve() for path in lefs]
    for path in [tech_lef, *lefs]:
        if not path.is_file():
            raise CrosspointError(f"no LEF at {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "lef_antenna.json"
    if out.exists():
        out.unlink()
    command = [openroad, "-python", "-no_init", "-no_splash", "-exit", str(READER), str(out),
               str(tech_lef), *(str(path) for path in lefs)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "lef_antenna.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise CrosspointError(f"OpenROAD did not read the LEFs back (exit {done.returncode}); "
                              f"see {folder / 'lef_antenna.log'}")
    try:
        entries = json.loads(out.read_text())
    except ValueError as error:
        raise CrosspointError(f"cannot read {out}: {error}") from None
    return {(entry["macro"], entry["pin"]): entry for entry in entries}


def read_back_differences(read, areas, ports):
    """What OpenROAD reads that differs from the layout, a line each; [] where every pin agrees.

    areas is {(cell, pin): PinArea} and ports {cell: [(pin, direction, use)]}.
    """
    found = []
    for cell, entries in sorted(ports.items()):
        for pin, direction, use in entries:
            entry = read.get((cell, pin))
            if entry is None:
                found.append(f"{cell} {pin}: not in OpenROAD's database")
                continue
            if use in RAIL_USES:
                if entry["gate"] or entry["diffusion"]:
                    found.append(f"{cell} {pin}: a rail pin with antenna figures")
                continue
            gate, diffusion = written(direction, areas[cell, pin])
            for name, mine in (("gate", gate), ("diffusion", diffusion)):
                theirs = entry[name]
                want = [] if mine is None else [LAYER]
                if [layer for _, layer in theirs] != want:
                    found.append(f"{cell} {pin}: OpenROAD reads {name} area on {theirs or 'no layer'}, "
                                 f"the layout gives {_text(mine)}")
                elif mine is not None and abs(theirs[0][0] - mine) > ROUNDING:
                    found.append(f"{cell} {pin}: OpenROAD reads {name} area {theirs[0][0]}, "
                                 f"the layout gives {figure(mine)}")
    return found
