# ============================================================================
# bench.py : one cell's test bench inside a corner's session
# ============================================================================

import re
from contextlib import contextmanager
from pathlib import Path
from time import monotonic

import numpy as np

from crosspoint import extracted
from crosspoint.char.ngspice import OPTIONS, POINTS
from crosspoint.char.waves import MeasureError, Waves, pwl
from crosspoint.errors import CrosspointError

SUPPLY = "vvdd"


def subcircuit_ports(path, cell):
    """Port names of cell's .subckt line in an extracted netlist, + lines joined."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise extracted.missing(f"{cell}: no extracted netlist {path}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise CrosspointError(f"{cell}: {path} holds no .subckt {cell}")
    return [word for word in found[1].split() if "=" not in word]


def subcircuit_text(path, cell):
    """The body of cell's .subckt in an extracted netlist, + lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*$(.*?)^\.ends\b", text)
    if not found:
        raise CrosspointError(f"{cell}: {path} holds no .subckt {cell} with its .ends")
    return found[1]


def source(pin):
    return f"v_{pin.lower()}"


def load(pin):
    """The 0 V source in series with an output's load capacitor."""
    return f"vl_{pin.lower()}"


class Bench:
    """The cell between ideal ramp sources and load capacitors; counts its transients.

    role names a bench of the same cell wired another way (see driving); it
    goes into the deck's title and file name.
    """

    def __init__(self, session, cell, netlist, inputs, outputs, corner, folder, role=""):
        self.session, self.cell, self.corner = session, cell, corner
        self.inputs, self.outputs, self.vdd = list(inputs), list(outputs), corner.vdd
        self.role = role
        self.transients = 0
        self.owner = self
        self.kind = "other"
        self.profile = {}
        self.netlist, self.folder = Path(netlist), Path(folder)
        self.ports = subcircuit_ports(netlist, cell)
        wanted = set(self.inputs + self.outputs + ["VDD", "VSS"])
        if set(self.ports) != wanted:
            raise CrosspointError(f"{cell}: extracted ports {' '.join(self.ports)} are not "
                                  f"{' '.join(sorted(wanted))}")
        self.titles = {}
        self.current = None
        self._select()
        self.saved = ([pin.lower() for pin in self.inputs + self.outputs]
                      + [f"{name}#branch" for name in [SUPPLY] + [source(pin) for pin in self.inputs]]
                      + [f"{load(pin)}#branch" for pin in self.outputs])

    @contextmanager
    def measuring(self, kind):
        """Transients and ngspice seconds inside go to kind in the profile."""
        before, self.kind = self.kind, kind
        try:
            yield
        finally:
            self.kind = before

    def _count(self, runs, seconds):
        entry = self.profile.setdefault(self.kind, {"runs": 0, "seconds": 0.0})
        entry["runs"] += runs
        entry["seconds"] += seconds

    def _select(self, conditions=()):
        """Make the circuit whose deck carries these .nodeset or .ic lines the current one.

        Each circuit's deck is loaded once and found again by its title,
        since ngspice numbers its circuits newest first.
        """
        key = tuple(conditions)
        if key == self.current:
            return
        begun = monotonic()
        if key not in self.titles:
            title = f"* {self.cell} characterisation bench, corner {self.corner.name}"
            title += f", {self.role}" if self.role else ""
            title += f", state {len(self.titles)}" if key else ""
            stem = f"{self.cell}.{self.role.replace(' ', '_')}" if self.role else self.cell
            name = f"{stem}.cir" if not key else f"{stem}.state{len(self.titles)}.cir"
            self.session.load(self._write(name, title, key))
            self.titles[key] = title
        else:
            wanted = self.titles[key].lower()
            numbers = [line.split("\t")[-2] for line in self.session.command("setcirc")
                       if "\t" in line and line.split("\t")[-1].strip().lower() == wanted]
            if len(numbers) != 1 or not numbers[0].isdigit():
                raise CrosspointError(f"{self.cell}: ngspice holds {len(numbers)} circuits titled {wanted!r}")
            self.session.command(f"setcirc {numbers[0]}")
        self.current = key
        self._count(0, monotonic() - begun)

    def _write(self, name, title, conditions=()):
        lines = [title, *self.corner.models, f'.include "{self.netlist.resolve()}"',
                 f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}",
                 f"{SUPPLY} vdd 0 {self.vdd:g}", "vvss vss 0 0"]
        lines += [f"{source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.inputs]
        for pin in self.outputs:
            lines += [f"{load(pin)} {pin.lower()} {pin.lower()}_load 0", f"c_{pin.lower()} {pin.lower()}_load 0 1f"]
        lines += [*conditions, f".option {OPTIONS}", ".end"]
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path

    @contextmanager
    def driving(self, pin):
        """A bench of the same cell with the output pin driven by a ramp source, as an input is.

        Its transients and seconds count in this bench's profile. ngspice
        has one current circuit for both, so this bench finds its own again
        by title when it is next used.
        """
        if pin not in self.outputs:
            raise CrosspointError(f"{self.cell}: {pin} is not an output to drive")
        driven = Bench(self.session, self.cell, self.netlist, self.inputs + [pin],
                       [other for other in self.outputs if other != pin], self.corner, self.folder,
                       role=f"{pin} driven")
        driven.owner, driven.profile, driven.kind = self, self.profile, self.kind
        try:
            yield driven
        finally:
            self.current = None

    def nodeset(self, levels):
        """.nodeset lines that start the operating point at {output or internal net: level}."""
        return tuple(f".nodeset v({self._node(name)})={level * self.vdd:g}" for name, level in levels.items())

    def initial(self, levels):
        """.ic lines that hold {output: level} through the operating point, and then let go."""
        unknown = [pin for pin in levels if pin not in self.outputs]
        if unknown:
            raise CrosspointError(f"{self.cell}: {', '.join(unknown)} is not an output to start")
        return tuple(f".ic v({pin.lower()})={level * self.vdd:g}" for pin, level in levels.items())

    def pull(self, pin, level, resistance):
        """A deck line that pulls the output pin to the rail of level through a resistor (ohms)."""
        if pin not in self.outputs:
            raise CrosspointError(f"{self.cell}: {pin} is not an output to pull")
        if not (isinstance(resistance, (int, float)) and resistance > 0):
            raise CrosspointError(f"{self.cell}: a pull of {resistance!r} ohms on {pin} is not a resistance")
        return (f"r_pull_{pin.lower()} {pin.lower()} {'vdd' if level else 'vss'} {resistance:.9g}",)

    def _node(self, name):
        """A pin's node, or an internal net of the cell by its name in the netlist."""
        if name in self.inputs + self.outputs:
            return name.lower()
        body = subcircuit_text(self.netlist, self.cell)
        if not re.search(rf"(?im)(^|\s){re.escape(name)}(\s|$)", body):
            raise CrosspointError(f"{self.cell}: no net {name} inside the extracted netlist {self.netlist}")
        return f"xdut.{name.lower()}"

    def _apply(self, trial):
        for pin in self.inputs:
            level = trial.start[pin]
            points = pwl(level, [edge for edge in trial.edges if edge.pin == pin], self.vdd)
            points.append((max(trial.end, points[-1][0]) + 1e-9, points[-1][1]))
            text = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)
            self.session.command(f"alter @{source(pin)}[pwl] = [ {text} ]")
        for pin in self.outputs:
            self.session.command(f"alter c_{pin.lower()} = {trial.loads[pin]:.9g}")

    def run(self, trial, snapshot=None):
        """Waves of one transient; the trial's name goes into any error.

        It runs in the circuit whose deck carries the trial's conditions.
        snapshot, a time, puts the volts of every node that no source drives
        at that time into the waves' nodes, {node: volts}.
        """
        unknown = set(trial.start) ^ set(self.inputs)
        if unknown:
            raise CrosspointError(f"trial {trial.name}: start levels do not match the inputs")
        self._select(trial.conditions)
        self._apply(trial)
        step = trial.largest_step or max(1e-12, trial.end / POINTS)
        # save adds to what earlier runs saved, so the list is cleared first
        self.session.command("delete all")
        self.session.command("save all" if snapshot is not None else f"save time {' '.join(self.saved)}")
        begun = monotonic()
        try:
            self.session.command(f"tran {step:.6g} {trial.end:.9g} 0 {step:.6g}")
        finally:
            self.owner.transients += 1
            self._count(1, monotonic() - begun)
        try:
            time = self.session.vector("time")
            volts = {pin: self.session.vector(pin.lower()) for pin in self.inputs + self.outputs}
            amperes = {name: -self.session.vector(f"{name}#branch")
                       for name in [SUPPLY] + [source(pin) for pin in self.inputs]}
            # a load source's current flows from the output into its capacitor
            amperes |= {load(pin): self.session.vector(f"{load(pin)}#branch") for pin in self.outputs}
            driven = {"time", "vdd", "vss", *(pin.lower() for pin in self.inputs)}
            nodes = {name: self.session.vector(name) for name in self.session.vectors()
                     if "#" not in name and name not in driven} if snapshot is not None else {}
        finally:
            self.session.command("destroy all")
        if time[-1] < trial.end * 0.9999:
            raise MeasureError(f"the transient stopped at {time[-1] * 1e9:.4g} ns of {trial.end * 1e9:.4g}")
        waves = Waves(time, volts, amperes, self.vdd)
        waves.nodes = {name: float(np.interp(snapshot, time, trace)) for name, trace in nodes.items()}
        return waves

    def operating_point(self, levels, nodeset=None):
        """(Power from every source, output volts) with the inputs held at levels.

        Inputs held high count too: through pass gates they feed leakage that
        their drivers draw from VDD.

        A stored state is found through nodeset, {output or internal net:
        level}, in a circuit of its own.
        """
        self._select(self.nodeset(nodeset or {}))
        for pin in self.inputs:
            volts = levels[pin] * self.vdd
            self.session.command(f"alter @{source(pin)}[pwl] = [ 0 {volts:g} 1 {volts:g} ]")
        begun = monotonic()
        try:
            self.session.command("op")
        finally:
            self._count(1, monotonic() - begun)
        try:
            power = -self.vdd * float(self.session.vector(f"{SUPPLY}#branch")[0])
            power -= sum(levels[pin] * self.vdd * float(self.session.vector(f"{source(pin)}#branch")[0])
                         for pin in self.inputs)
            outputs = {pin: float(self.session.vector(pin.lower())[0]) for pin in self.outputs}
        finally:
            self.session.command("destroy all")
        return power, outputs

