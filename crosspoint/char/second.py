# ============================================================================
# second.py : internal energy and pin charge again, by the ngspice program at a fine step
# ============================================================================
#
# signoff re-simulates each pin's rise plus fall energy at the lightest load
# only. The heavy-load corner of the output internal-power tables is where
# the characteriser's figure is a small difference of two large ones (432 fJ
# of C VDD^2 at 300 fF against an internal energy near 1.5 fJ), so it is
# simulated again here, apart from the characteriser's session: a deck of
# its own run by the ngspice program, the largest step 2 ps and reltol 1e-4,
# windows longer than the characteriser's, and the supply's current summed
# on that fine grid with C VDD^2 taken off as a figure. The charge over
# swing of an input in a chosen state, which lib/pin_capacitance.txt
# reports, is simulated again the same way.

from pathlib import Path

import numpy as np

from crosspoint.char.bench import subcircuit_ports
from crosspoint.char.ngspice import batch
from crosspoint.char.steps import level_at
from crosspoint.char.waves import Waves, ramp
from crosspoint.errors import CrosspointError

FINE_STEP = 2e-12
RELTOL = 1e-4
LEAD = 0.2e-9
SETTLE = 2.0e-9
SETTLE_PER_FARAD = 6.0e4

# |table - second| may be at most this share of the second figure plus this
# many joules. The characteriser's old error at MUX4C_X1's A0 to X rise_power,
# 0.0966 ns and 300 fF, was 2.26 fJ (-0.784 against +1.472 fJ).
RELATIVE = 0.05
ABSOLUTE = 0.1e-15


def window(slew, load):
    return ramp(slew) + SETTLE + SETTLE_PER_FARAD * load


def plan(start, steps, load):
    """{pin: [(time, level)]} corners of each input, and each step's (begin, end).

    steps: [({pin: level}, slew)]; every change of a step starts its ramp at
    the step's beginning.
    """
    levels = dict(start)
    corners = {pin: [(0.0, level)] for pin, level in start.items()}
    spans, time = [], LEAD
    for changes, slew in steps:
        if not changes:
            raise CrosspointError("a step of the second simulation changes no input")
        for pin, level in changes.items():
            if pin not in levels:
                raise CrosspointError(f"{pin} is not an input of the second simulation")
            if levels[pin] == level:
                raise CrosspointError(f"a step leaves {pin} at {level}")
            corners[pin] += [(time, levels[pin]), (time + ramp(slew), level)]
            levels[pin] = level
        span = window(slew, load)
        spans.append((time, time + span))
        time += span
    return corners, spans


def deck(cell, netlist, corner, start, steps, load, outputs, folder, current="vvdd"):
    """Write the deck; returns (its path, each step's (begin, end), the run's end).

    It writes the current of the source named by current, then each output's
    voltage, to second.txt.
    """
    ports = subcircuit_ports(netlist, cell)
    inputs = [port for port in ports if port not in outputs and port not in ("VDD", "VSS")]
    if set(inputs) != set(start):
        raise CrosspointError(f"{cell}: start levels {sorted(start)} are not the inputs {sorted(inputs)}")
    corners, spans = plan(start, steps, load)
    end = spans[-1][1]
    lines = [f"* {cell} output internal energy, second simulation at corner {corner.name}",
             *corner.models, f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in inputs:
        points = corners[pin] + [(end + 1e-9, corners[pin][-1][1])]
        text = " ".join(f"{time:.12g} {level * corner.vdd:g}" for time, level in points)
        lines.append(f"v_{pin.lower()} {pin.lower()} 0 pwl({text})")
    lines += [f"c_{pin.lower()} {pin.lower()} 0 {load:.9g}" for pin in outputs]
    saved = " ".join(f"v({pin.lower()})" for pin in outputs)
    lines += [f".option klu method=gear reltol={RELTOL:g} chgtol=1e-16",
              ".control", f"tran {FINE_STEP:g} {end:.9g} 0 {FINE_STEP:g}",
              f"wrdata second.txt i({current}) {saved}", "quit", ".endc", ".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.second.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, spans, end


def simulate(path, pdk_root, columns):
    """(time, [column values]) of the deck's wrdata output; columns: vectors written."""
    output = Path(path).parent / "second.txt"
    output.unlink(missing_ok=True)
    batch(path, pdk_root)
    return read(output, columns)


def read(path, columns):
    """(time, [values of each column]) of a wrdata file: a time and a value column for each vector."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise CrosspointError(f"the second simulation wrote no {path}") from None
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError:
        raise CrosspointError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 2 * columns or len(rows) < 2:
        raise CrosspointError(f"{path} does not hold {columns} time and value columns")
    if not np.all(np.isfinite(rows)) or not np.all(np.diff(rows[:, 0]) >= 0):
        raise CrosspointError(f"{path} holds no usable time axis or a value that is not a number")
    return rows[:, 0], [rows[:, 2 * number + 1] for number in range(columns)]


def energies(time, supply, volts, spans, load, vdd):
    """Each step's {output: its share of the internal energy} for the outputs that switched.

    supply: the supply source's current (negative while it delivers);
    volts: {output: trace}. Internal energy is the supply's energy over the
    step less its standing current at the step's end and less C VDD^2 for
    each output that rose, shared equally by the outputs that switched.
    """
    waves = Waves(time, volts, {"vvdd": -np.asarray(supply)}, vdd)
    found = []
    for begin, end in spans:
        levels = {pin: (level_at(waves, pin, begin), level_at(waves, pin, end)) for pin in volts}
        switched = {pin: after for pin, (before, after) in levels.items()
                    if None not in (before, after) and before != after}
        energy = vdd * waves.charge("vvdd", begin, end) - sum(load * vdd ** 2 for level in switched.values() if level)
        found.append({pin: energy / len(switched) for pin in switched})
    return found


def run(cell, netlist, corner, start, steps, load, outputs, folder, pdk_root):
    """Each step's {output: internal energy share} by a second simulation."""
    path, spans, _ = deck(cell, netlist, corner, start, steps, load, outputs, folder)
    time, traces = simulate(path, pdk_root, 1 + len(outputs))
    return energies(time, traces[0], dict(zip(outputs, traces[1:])), spans, load, corner.vdd)


def charges(time, current, spans, vdd):
    """Each step's charge over swing of an input, from its source's current (negative while it delivers).

    The standing current at the step's end is taken off, as the
    characteriser does.
    """
    waves = Waves(time, {}, {"input": -np.asarray(current)}, vdd)
    return [abs(waves.charge("input", begin, end)) / vdd for begin, end in spans]


def pin_charges(cell, netlist, corner, start, steps, load, outputs, pin, folder, pdk_root):
    """Each step's charge over swing of pin's source by a second simulation."""
    path, spans, _ = deck(cell, netlist, corner, start, steps, load, outputs, folder, current=f"v_{pin.lower()}")
    time, traces = simulate(path, pdk_root, 1 + len(outputs))
    return charges(time, traces[0], spans, corner.vdd)


def agrees(table, second, relative=RELATIVE, absolute=ABSOLUTE):
    """(whether a table entry agrees with its second simulation, the reason if not).

    It agrees when they differ by at most relative times the second figure
    plus absolute, and the table is not negative where the second figure is
    not.
    """
    if table < 0 <= second:
        return False, f"the table's {table * 1e15:.4g} fJ is negative and the second simulation's " \
                      f"{second * 1e15:.4g} fJ is not"
    bound = relative * abs(second) + absolute
    if abs(table - second) > bound:
        return False, f"the table's {table * 1e15:.4g} fJ is {abs(table - second) * 1e15:.3g} fJ from the " \
                      f"second simulation's {second * 1e15:.4g} fJ, more than {bound * 1e15:.3g} fJ"
    return True, ""
