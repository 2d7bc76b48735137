# ============================================================================
# contacts.py : current through each rail-tied source contact
# ============================================================================
#
# The extracted netlist carries no geometry, so the devices of each
# rail-tied source that esdcheck finds are taken from MOS4 devices extracted
# from the layout, as in the kit's KLayout LVS deck, and cross-referenced
# with the extracted netlist by a netlist comparison.

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np

from crosspoint import esd, extracted
from crosspoint.char.bench import subcircuit_ports
from crosspoint.char.corners import corner as find_corner
from crosspoint.char.ngspice import batch
from crosspoint.errors import CrosspointError

LIMIT = esd.CONTACT_LIMIT_UA * 1e-6

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TERMINALS = ("D", "G", "S", "B")
DRIVER = "sg13g2_buf_1"
DRIVER_PORTS = ["X", "A", "VDD", "VSS"]
NODE = "rail_source_{}"

# stimulus
PERIOD = 10e-9
RAMP = 0.1e-9
LOAD = 10e-15                                     # an X1 cell's output
TRACK = 20e-15                                    # a track driver's output
BEGIN = 1.5e-9
STEP = 2e-12
RELTOL = 1e-4


# ----------------------------------------------------------------------------
# Stimulus of each cell
# ----------------------------------------------------------------------------

def edges(level, changes):
    """(time, level) corners of an input that starts at level and steps at each change time."""
    points = [(0.0, level)]
    for time in changes:
        points += [(time, level), (time + RAMP, 1 - level)]
        level = 1 - level
    return points


@dataclass
class Stimulus:
    output: str                                   # loaded
    unloaded: list
    waves: dict                                   # {wave: [(time, level)]}
    states: dict                                  # {state: {pin: 0, 1 or a wave}}
    text: str
    load: float = LOAD                            # F on the output


# The latch starts transparent with D low, so the operating point holds
# Q low, and WE falls well before the period. Each period writes 1 and then
# 0, D leading the 1 ns WE pulse by 0.5 ns.
LATCH = Stimulus(
    output="Q",
    unloaded=["QN"],
    waves={"d":  edges(0, [BEGIN + 0.5e-9, BEGIN + 5.5e-9]),
           "we": edges(1, [0.5e-9, BEGIN + 1.0e-9, BEGIN + 2.0e-9, BEGIN + 6.0e-9, BEGIN + 7.0e-9])},
    states={"": {"D": "d", "WE": "we"}},
    text="writes 1 and then 0 each period, D leading a 1 ns WE pulse by 0.5 ns, after a write of 0")

# The flip-flop starts with CLK and D low: the master holds 0 and a CLK
# pulse before the period writes it into the slave. Each period writes 1
# and then 0, D leading the 1 ns CLK pulse by 0.5 ns.
FLIP_FLOP = Stimulus(
    output="Q",
    unloaded=["QN"],
    waves={"d":   edges(0, [BEGIN + 0.5e-9, BEGIN + 5.5e-9]),
           "clk": edges(0, [0.2e-9, 0.7e-9, BEGIN + 1.0e-9, BEGIN + 2.0e-9, BEGIN + 6.0e-9, BEGIN + 7.0e-9])},
    states={"": {"D": "d", "CLK": "clk"}},
    text="writes 1 and then 0 each period, D leading a 1 ns CLK pulse by 0.5 ns, after a write of 0")

MUX = Stimulus(
    output="X",
    unloaded=[],
    waves={"data": edges(0, [BEGIN + 0.5e-9, BEGIN + 5.5e-9])},
    states={f"S1S0={select >> 1}{select & 1}": {
        **{f"A{index}": "data" if index == select else 0 for index in range(4)},
        "S0": select & 1, "S1": select >> 1} for select in range(4)},
    text="toggles the selected input in each select state, every other input static")

# The track driver carries the 20 fF of a track, with A toggling and EN high.
TRACK_DRIVER = Stimulus(
    output="Z",
    unloaded=[],
    waves={"data": edges(0, [BEGIN + 0.5e-9, BEGIN + 5.5e-9])},
    states={"": {"A": "data", "EN": 1}},
    text="toggles A with EN high",
    load=TRACK)

STIMULI = {"CFGLATCH_X1": LATCH, "CFGDFF_X1": FLIP_FLOP, "MUX4C_X1": MUX, "TBUFC_X2": TRACK_DRIVER}


# ----------------------------------------------------------------------------
# Extracted netlist as MOS4 devices
# ----------------------------------------------------------------------------

class Reader(kdb.NetlistSpiceReaderDelegate):
    """X lines of the kit's MOS models as MOS4 devices; wiring capacitors are dropped."""

    def wants_subcircuit(self, name):
        return name.lower() in MODELS.values()

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "C":
            return True
        if element != "X" or model.lower() not in MODELS.values():
            return super().element(circuit, element, name, model, value, nets, parameters)
        if len(nets) != 4 or "W" not in parameters or "L" not in parameters:
            raise CrosspointError(f"device X{name} has not four nets with w and l")
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(model.lower())
        if kind is None:
            kind = kdb.DeviceClassMOS4Transistor()
            kind.name = model.lower()
            netlist.add(kind)
        device = circuit.create_device(kind, f"X{name}")
        for terminal, net in zip(TERMINALS, nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters["W"] * 1e6)
        device.set_parameter("L", parameters["L"] * 1e6)
        return True


def read_reference(path, cell):
    if not Path(path).is_file():
        raise extracted.missing(f"{cell}: no extracted netlist {path}")
    reference = kdb.Netlist()
    try:
        reference.read(str(path), kdb.NetlistSpiceReader(Reader()))
    except RuntimeError as error:
        raise CrosspointError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if reference.circuit_by_name(cell) is None:
        raise CrosspointError(f"{path} holds no .subckt {cell}")
    return reference


# ----------------------------------------------------------------------------
# Layout devices
# ----------------------------------------------------------------------------

@dataclass
class Extraction:
    lvs: kdb.LayoutVsSchematic
    layout: kdb.Layout
    contacts: kdb.Region
    gates: kdb.Region
    diffusions: dict                              # {kind: source and drain region}


def extract(layout, cell, layers):
    """MOS4 devices and nets of the layout, with the layers of the kit's LVS deck."""
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        return lvs.make_layer(layout.layer(*layers[f"{name}.drawing"]), name)

    activ, poly, contacts = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    implant, nwell = drawn("pSD"), drawn("NWell")
    metals = [drawn(name) for name in esd.METALS]
    vias = [drawn(name) for name in esd.VIAS]
    labels = [(lvs.make_text_layer(layout.layer(*layers[name]), name), metals[esd.METALS.index(name.split(".")[0])])
              for name in esd.LABELS]

    # derived layers
    extent = lvs.make_layer("extent")
    extent.insert(cell.bbox().enlarged(1000, 1000))
    pwell = extent - nwell
    pactiv = activ & implant
    nactiv = activ - implant
    gate = activ & poly
    ngate = (nactiv & gate) - nwell
    pgate = pactiv & gate & nwell
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd = (pactiv & nwell).interacting(pgate) - pgate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv & pwell) - poly
    for name, region in (("pwell", pwell), ("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd),
                         ("ntap", ntap), ("ptap", ptap)):
        lvs.register(region, name)

    # devices
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor(MODELS["nmos"]),
                        {"SD": nsd, "G": ngate, "P": poly, "W": pwell})
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor(MODELS["pmos"]),
                        {"SD": psd, "G": pgate, "P": poly, "W": nwell})

    # connectivity
    for region in [nsd, psd, ntap, ptap, poly, contacts, nwell, pwell] + metals + vias:
        lvs.connect(region)
    for region in (nsd, psd, ntap, ptap, poly):
        lvs.connect(region, contacts)
    lvs.connect(contacts, metals[0])
    lvs.connect(ntap, nwell)
    lvs.connect(ptap, pwell)
    for index, via in enumerate(vias):
        lvs.connect(metals[index], via)
        lvs.connect(via, metals[index + 1])
    for text, metal in labels:
        lvs.connect(metal, text)
    lvs.extract_netlist()
    lvs.netlist().make_top_level_pins()
    lvs.netlist().purge()
    return Extraction(lvs, layout, contacts, gate, {"N+": nsd, "P+": psd})


def compare(found, reference, cell):
    """Device pairs (layout, reference) of a comparison in which everything matches exactly."""
    lvs = found.lvs
    lvs.reference = reference
    matched = lvs.compare(kdb.NetlistComparer())
    xref = lvs.xref()
    pairs, wrong = [], []
    for circuits in xref.each_circuit_pair():
        if circuits.status() != kdb.NetlistCrossReference.Match:
            wrong.append(f"circuit {name_of(circuits.first())} against {name_of(circuits.second())}")
        for devices in xref.each_device_pair(circuits):
            if devices.status() != kdb.NetlistCrossReference.Match:
                wrong.append(f"layout device {name_of(devices.first())} against {name_of(devices.second())} "
                             f"({devices.status()})")
            else:
                pairs.append((devices.first(), devices.second()))
        for nets in xref.each_net_pair(circuits):
            if nets.status() != kdb.NetlistCrossReference.Match:
                wrong.append(f"layout net {name_of(nets.first())} against {name_of(nets.second())} ({nets.status()})")
    if not matched or wrong:
        said = "; ".join(wrong[:6]) or "the netlists differ"
        raise CrosspointError(f"{cell}: the layout's devices do not match the extracted netlist: {said}")
    return pairs, xref


def name_of(item):
    if item is None:
        return "(none)"
    return item.expanded_name() if hasattr(item, "expanded_name") else item.name


# ----------------------------------------------------------------------------
# Source regions and their devices
# ----------------------------------------------------------------------------

def where(rail, kind, x_um, y_um):
    return f"{rail} {kind} at ({x_um:.3f}, {y_um:.3f})"


@dataclass
class Region:
    source: esd.Source
    shape: kdb.Region
    node: str
    devices: list = field(default_factory=list)   # [(reference name, terminal)]

    def where(self):
        return where(self.source.rail, self.source.kind, self.source.x_um, self.source.y_um)


@dataclass
class Terminal:
    device: str                                   # reference name
    terminal: str                                 # S or D of the reference device
    rail: str
    shape: kdb.Region


def regions(found, sources, cell):
    """The rail-tied source regions of the layout, each matched to esdcheck's source."""
    dbu = found.layout.dbu
    circuit = found.lvs.netlist().circuit_by_name(cell)
    pieces = {}
    for rail in esd.RAILS:
        net = circuit.net_by_name(rail) if circuit else None
        if net is None:
            raise CrosspointError(f"{cell}: the layout has no {rail} net")
        for kind, layer in found.diffusions.items():
            for polygon in found.lvs.shapes_of_net(net, layer, True).merged().each():
                shape = kdb.Region(polygon)
                if shape.interacting(found.gates).is_empty():
                    continue
                centre = polygon.bbox().center()
                key = (rail, kind, round(centre.x * dbu, 3), round(centre.y * dbu, 3),
                       found.contacts.interacting(shape).count())
                if key in pieces:
                    raise CrosspointError(f"{cell}: two rail-tied source regions centred on {where(*key[:4])}")
                pieces[key] = shape

    listed = {(source.rail, source.kind, source.x_um, source.y_um, source.contacts): source for source in sources}
    if set(pieces) != set(listed):
        extra = [f"{where(*key[:4])} with {key[4]} contact(s)" for key in sorted(set(pieces) - set(listed))]
        missing = [f"{where(*key[:4])} with {key[4]} contact(s)" for key in sorted(set(listed) - set(pieces))]
        raise CrosspointError(f"{cell}: the device extraction and esdcheck disagree on the rail-tied sources"
                              + (f"; only extracted: {', '.join(extra)}" if extra else "")
                              + (f"; only in esdcheck: {', '.join(missing)}" if missing else ""))
    return [Region(listed[key], pieces[key], NODE.format(number)) for number, key in enumerate(sorted(pieces), 1)]


def rail_terminals(found, pairs, xref):
    """Every S or D terminal on a rail, with its layout shape and its terminal in the reference device."""
    terminals = []
    for device, other in pairs:
        for terminal in ("S", "D"):
            net = device.net_for_terminal(terminal)
            if net is None or net.name not in esd.RAILS:
                continue
            shape = kdb.Region()
            for region in found.lvs.shapes_of_terminal(device.terminal_ref(terminal)).values():
                shape += region

            # the reference device's own S or D on that rail
            partner = xref.other_net_for(net)
            ends = [end for end in ("S", "D") if partner is not None and other.net_for_terminal(end) is not None
                    and other.net_for_terminal(end).expanded_name() == partner.expanded_name()]
            if len(ends) != 1:
                raise CrosspointError(f"device {other.name} has {'both diffusions' if ends else 'no diffusion'} "
                                      f"on {net.name} in the extracted netlist, so its rail terminal is ambiguous")
            terminals.append(Terminal(other.name, ends[0], net.name, shape))
    return terminals


def assign(cell, places, terminals):
    """Put every rail terminal in the one region of its rail that it lies in; every region needs a device."""
    for terminal in terminals:
        holders = [place for place in places
                   if place.source.rail == terminal.rail and not place.shape.interacting(terminal.shape).is_empty()]
        if len(holders) != 1:
            said = ", ".join(place.where() for place in holders) or "none"
            raise CrosspointError(f"{cell}: the {terminal.rail} terminal of {terminal.device} lies in "
                                  f"{len(holders)} rail-tied source regions ({said}), not one")
        holders[0].devices.append((terminal.device, terminal.terminal))
    for place in places:
        if not place.devices:
            raise CrosspointError(f"{cell}: no extracted device has its rail terminal in the source {place.where()}")
        place.devices.sort(key=lambda device: natural(device[0]))
    return places


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def layout_terminals(cell, gds, netlist, layers, settings):
    """(rail-tied source regions, rail terminals of the matched devices) of a cell."""
    layout = esd.read_gds(gds)
    top = layout.cell(cell)
    if top is None:
        raise CrosspointError(f"{gds} holds no cell {cell}")
    reference = read_reference(netlist, cell)
    checked = esd.check_cell(layout, top, layers, subcircuit_ports(netlist, cell), settings, str(gds))
    if checked.problems or checked.rails:
        raise CrosspointError(f"{cell}: {'; '.join(checked.problems + checked.rails)}")
    if not checked.sources:
        raise CrosspointError(f"{cell}: esdcheck finds no rail-tied source")
    for source in checked.sources:
        if source.contacts < 1:
            raise CrosspointError(f"{cell}: the source {where(source.rail, source.kind, source.x_um, source.y_um)} "
                                  "has no contact")

    found = extract(layout, top, layers)
    pairs, xref = compare(found, reference, cell)
    return regions(found, checked.sources, cell), rail_terminals(found, pairs, xref)


def map_cell(cell, gds, netlist, layers, settings):
    """Rail-tied source regions of a cell's layout with the extracted devices in each."""
    return assign(cell, *layout_terminals(cell, gds, netlist, layers, settings))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subcircuit(path, cell):
    """Lines of cell's .subckt to .ends, + lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = text.splitlines()
    begin = [index for index, line in enumerate(lines)
             if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line + " ")]
    if len(begin) != 1:
        raise CrosspointError(f"{path} holds {len(begin)} .subckt {cell}, not one")
    for index in range(begin[0] + 1, len(lines)):
        if lines[index].strip().lower().startswith(".ends"):
            return lines[begin[0]:index + 1]
    raise CrosspointError(f"{path}: .subckt {cell} has no .ends")


def split(cell, netlist, places):
    """A copy of cell's subcircuit, named CELL_split, with each region's rail terminals on a port of its own."""
    lines = subcircuit(netlist, cell)
    moved = {}
    for place in places:
        for name, terminal in place.devices:
            moved.setdefault(name.upper(), []).append((terminal, place))
    nets = {word.upper() for line in lines[1:] for word in line.split()[1:5]}
    for place in places:
        if place.node.upper() in nets:
            raise CrosspointError(f"{cell}: the netlist already has a net {place.node}")

    copy = [f"{lines[0].split()[0]} {cell}_split {' '.join(lines[0].split()[2:])} "
            + " ".join(place.node for place in places)]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].upper() in moved:
            for terminal, place in moved.pop(words[0].upper()):
                position = 1 + TERMINALS.index(terminal)
                if words[position].upper() != place.source.rail:
                    raise CrosspointError(f"{cell}: {words[0]} has {words[position]}, not {place.source.rail}, "
                                          f"on its {terminal} terminal")
                words[position] = place.node
            line = " ".join(words)
        copy.append(line)
    if moved:
        raise CrosspointError(f"{cell}: {', '.join(sorted(moved))} not found in {netlist}")
    return "\n".join(copy) + "\n"


def deck(cell, netlist, driver, corner, places, stimulus, folder):
    """Write the split subcircuit and the deck; returns the deck's path and its saved columns."""
    ports = subcircuit_ports(netlist, cell)
    if subcircuit_ports(driver, DRIVER) != DRIVER_PORTS:
        raise CrosspointError(f"{driver}: .subckt {DRIVER} has not the ports {' '.join(DRIVER_PORTS)}")
    if stimulus.output not in ports or not set(stimulus.unloaded) <= set(ports):
        raise CrosspointError(f"{cell}: the stimulus's outputs are not all ports of {netlist}")
    if not stimulus.load > 0:
        raise CrosspointError(f"{cell}: the stimulus's load is {stimulus.load:g} F, not a capacitance")
    inputs = [port for port in ports if port not in esd.RAILS + (stimulus.output, *stimulus.unloaded)]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.split.spice").write_text(split(cell, netlist, places))

    lines = [f"* {cell} rail-tied source currents, corner {corner.name}",
             *corner.models,
             f'.include "{Path(driver).resolve()}"',
             f'.include "{cell}.split.spice"',
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", "vlow low 0 0", f"vhigh high 0 {corner.vdd:g}"]
    for wave, points in stimulus.waves.items():
        text = " ".join(f"{time:.12g} {level * corner.vdd:g}" for time, level in points)
        lines.append(f"v_{wave} {wave} 0 pwl({text})")

    columns = []
    for number, (state, levels) in enumerate(stimulus.states.items()):
        if set(levels) != set(inputs):
            raise CrosspointError(f"{cell}: the stimulus drives {sorted(levels)}, not the inputs {sorted(inputs)}")
        nodes = {}
        lines.append(f"* {cell}" + (f" at {state}" if state else ""))
        for pin in ports:
            level = levels.get(pin)
            if pin in esd.RAILS:
                nodes[pin] = pin.lower()
            elif level in (0, 1):
                nodes[pin] = ("low", "high")[level]
            elif level is not None:
                nodes[pin] = f"{pin.lower()}_{number}"
                lines.append(f"xdrive_{pin.lower()}_{number} {nodes[pin]} {level} vdd vss {DRIVER}")
            else:
                nodes[pin] = f"{pin.lower()}_{number}"
        sources = []
        for place in places:
            node = f"{place.node}_{number}"
            sources.append(node)
            lines.append(f"v{node} {node} {place.source.rail.lower()} 0")
        lines.append(f"xcell_{number} {' '.join(nodes[pin] for pin in ports)} {' '.join(sources)} {cell}_split")
        lines.append(f"cload_{number} {nodes[stimulus.output]} 0 {stimulus.load:g}")
        columns += [f"i(v{node})" for node in sources] + [f"v({nodes[stimulus.output]})"]

    lines += [f".option klu method=gear reltol={RELTOL:g}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {BEGIN + PERIOD:.9g} 0 {STEP:g}",
              f"wrdata {cell}.txt {' '.join(columns)}", "quit", ".endc", ".end"]
    path = folder / f"{cell}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, columns


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(path, pdk_root, columns):
    """{column: values} and the time axis of the deck's wrdata output, by ngspice -b in the deck's folder."""
    output = Path(path).parent / f"{Path(path).stem}.txt"
    output.unlink(missing_ok=True)
    batch(path, pdk_root)
    return read(output, columns)


def read(path, columns):
    """(time, {column: values}) of a wrdata file with one time column and a header of vector names."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError):
        raise CrosspointError(f"ngspice wrote no readable {path}") from None
    if len(lines) < 3:
        raise CrosspointError(f"{path} holds no simulation")
    header = [name.lower() for name in lines[0]]
    expected = ["time"] + [column.lower() for column in columns]
    if header != expected:
        raise CrosspointError(f"{path} has the columns {' '.join(lines[0][:4])} ..., not {' '.join(expected[:4])} ...")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise CrosspointError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(expected):
        raise CrosspointError(f"{path} does not hold {len(expected)} columns on every line")
    if not np.all(np.isfinite(rows)) or not np.all(np.diff(rows[:, 0]) > 0):
        raise CrosspointError(f"{path} holds no usable time axis or a value that is not a number")
    return rows[:, 0], {column: rows[:, index + 1] for index, column in enumerate(columns)}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(time, current, begin, end):
    """(peak, average) of |i| over [begin, end]; the ends are interpolated."""
    if time[0] > begin or time[-1] < end:
        raise CrosspointError(f"the simulation does not span {begin:.4g} to {end:.4g} s")
    inside = (time > begin) & (time < end)
    times = np.concatenate([[begin], time[inside], [end]])
    values = np.abs(np.concatenate([[np.interp(begin, time, current)], current[inside],
                                    [np.interp(end, time, current)]]))
    return float(values.max()), float(np.trapezoid(values, times) / (end - begin))


def toggles(time, volts, begin, end, vdd):
    """Whether the output starts and ends low and crosses half VDD exactly twice in [begin, end]."""
    inside = (time >= begin) & (time <= end)
    high = volts[inside] > vdd / 2
    return bool(len(high) > 2 and not high[0] and not high[-1] and np.count_nonzero(np.diff(high)) == 2)


def greatest(by_state):
    """(peak, its state, average, its state) from {state: (peak, average)}; ties go to the first state by name."""
    if not by_state:
        raise CrosspointError("no select state to take the greatest of")
    states = sorted(by_state)
    peak_state = max(states, key=lambda state: by_state[state][0])
    average_state = max(states, key=lambda state: by_state[state][1])
    return by_state[peak_state][0], peak_state, by_state[average_state][1], average_state


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

@dataclass
class Row:
    cell: str
    rail: str
    kind: str
    x_um: float
    y_um: float
    devices: list
    contacts: int
    ohm: float
    peak: float                                   # A through the region's contacts
    average: float
    peak_state: str = ""
    average_state: str = ""

    def peak_each(self):
        return self.peak / self.contacts

    def average_each(self):
        return self.average / self.contacts

    def over(self):
        return self.peak_each() > LIMIT or self.average_each() > LIMIT


COLUMNS = [("cell", 13), ("source", 8), ("position", 17), ("devices", 10), ("contacts", 10),
           ("peak", 9), ("average", 9), ("peak share", 12), ("average share", 15), ("resistance", 12),
           ("peak in", 10), ("average in", 12), ("limit", 0)]
UNITS = ["", "", "um", "", "", "uA/cont", "uA/cont", "% of limit", "% of limit", "ohm", "", "", ""]


def line(values):
    return "".join(f"{value:<{width - 1}} " if width else value for value, (_, width) in zip(values, COLUMNS)).rstrip()


def loads(cells):
    """The loads of the cells' outputs, one group a load in the order the cells come."""
    groups = {}
    for cell in cells:
        stimulus = STIMULI[cell]
        groups.setdefault(stimulus.load, []).append(
            f"{cell} {stimulus.output}" + (f" ({' '.join(stimulus.unloaded)} unloaded)" if stimulus.unloaded else ""))
    return "; ".join(f"{load * 1e15:g} fF on {', '.join(outputs)}" for load, outputs in groups.items())


def report(rows, corner, cells, contact_ohm):
    lines = [
        "crosspoint contacts: current through each rail-tied source contact",
        f"generated by crosspoint contacts from the layouts and extracted netlists of {', '.join(cells)}; do not edit",
        f"stimulus: corner {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temperature:g} C), "
        f"every switching input through its own {DRIVER} from an ideal {RAMP * 1e9:g} ns ramp, {loads(cells)}",
        f"toggle rate: the output rises and falls once every {PERIOD * 1e9:g} ns ({1e-6 / PERIOD:g} MHz), "
        + ", ".join(f"{cell} {STIMULI[cell].text}" for cell in cells),
        f"limit {LIMIT * 1e3:g} mA a contact (SG13G2 Process Specification 2.15), contact resistance "
        f"{contact_ohm:g} ohm a contact on nSD and pSD Activ (2.14)",
        "peak is the greatest |i| and average the mean |i| over the period, divided by the contacts, "
        "the greatest over the select states where a cell has them",
        "",
        line([name for name, _ in COLUMNS]),
        line(UNITS),
    ]
    for row in rows:
        lines.append(line([
            row.cell, f"{row.rail} {row.kind}", f"({row.x_um:.3f}, {row.y_um:.3f})", " ".join(row.devices),
            str(row.contacts), f"{row.peak_each() * 1e6:.1f}", f"{row.average_each() * 1e6:.2f}",
            f"{100 * row.peak_each() / LIMIT:.1f}", f"{100 * row.average_each() / LIMIT:.2f}", f"{row.ohm:.1f}",
            row.peak_state or "-", row.average_state or "-", "over" if row.over() else "within"]))
    lines += ["", *summary(rows, cells)]
    return "\n".join(lines) + "\n"


def summary(rows, cells):
    lines = ["summary"]
    over = [row for row in rows if row.over()]
    lines.append(f"  {len(rows)} rail-tied sources in {len(cells)} cell(s), {len(over)} over the limit")
    if rows:
        top = max(rows, key=lambda row: row.peak_each())
        lines.append(f"  greatest peak {top.peak_each() * 1e6:.1f} uA a contact "
                     f"({100 * top.peak_each() / LIMIT:.1f}% of the limit), {top.cell} {top.rail} {top.kind} "
                     f"at ({top.x_um:.3f}, {top.y_um:.3f})")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def measure(cell, gds, netlist, driver, corner, folder, pdk_root, layers, settings):
    """Rows of one cell: map its sources, simulate every state, take the greatest."""
    if cell not in STIMULI:
        raise CrosspointError(f"no stimulus for {cell} (known: {', '.join(STIMULI)})")
    stimulus = STIMULI[cell]
    if not Path(driver).is_file():
        raise extracted.missing(f"no extracted driver netlist {driver}")
    places = map_cell(cell, gds, netlist, layers, settings)
    path, columns = deck(cell, netlist, driver, corner, places, stimulus, folder)
    time, traces = simulate(path, pdk_root, columns)

    begin, end = BEGIN, BEGIN + PERIOD
    found = {number: {} for number in range(len(places))}
    for index, state in enumerate(stimulus.states):
        volts = traces[columns[(len(places) + 1) * index + len(places)]]
        if not toggles(time, volts, begin, end, corner.vdd):
            raise CrosspointError(f"{cell}: {stimulus.output} does not rise and fall once in the period"
                                  + (f" at {state}" if state else ""))
        for number, place in enumerate(places):
            found[number][state] = figures(time, traces[f"i(v{place.node}_{index})"], begin, end)

    rows = []
    for number, place in enumerate(places):
        peak, peak_state, average, average_state = greatest(found[number])
        source = place.source
        rows.append(Row(cell, source.rail, source.kind, source.x_um, source.y_um,
                        [name for name, _ in place.devices], source.contacts, source.ohm,
                        peak, average, peak_state, average_state))
    return rows


def run(cells, gds_dir="build/gds", netlists="build/extracted", report_path=None, corner_name="typ",
        folder="build/contacts", driver=None, kit="ihp-sg13g2", pdk_root=None):
    """Rows of every cell and the report's text; the report is written if a path is given."""
    if not cells:
        raise CrosspointError("no cell given")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosspointError("PDK_ROOT is not set")
    if report_path is not None:
        Path(report_path).unlink(missing_ok=True)
    corner = find_corner(corner_name, pdk_root)
    settings = esd.load_settings()
    layers = esd.layer_map(kit, pdk_root)
    driver = driver or Path(netlists) / f"{DRIVER}.spice"

    rows = []
    for cell in cells:
        rows += measure(cell, Path(gds_dir) / f"{cell}.gds", Path(netlists) / f"{cell}.spice", driver,
                        corner, Path(folder) / cell, pdk_root, layers, settings)

    text = report(rows, corner, cells, settings["contact_ohm"])
    if report_path is not None:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(text)
    return rows, text
