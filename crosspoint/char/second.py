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
# reports, is simulated again the same way. So is a point of a three-state
# disable arc, which signoff does not simulate: the time from the enable
# pin's 50% point to a 10% move of the output under its pull.
#
# Only the measured steps of a run get the long window. Any other step
# must leave every output where it was: it gets a short window, and the
# run fails where an output moves in it or is not back at its rail where a
# measured step begins.

from pathlib import Path

import numpy as np

from crosspoint.char.bench import subcircuit_ports
from crosspoint.char.ngspice import batch
from crosspoint.char.steps import SETTLED, level_at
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

# A delay agrees within RELATIVE of the second figure plus this, the bound
# that signoff's arcs check allows the delays it simulates again.
DELAY_ABSOLUTE = 2e-12

UNITS = {"fJ": 1e15, "ps": 1e12}

# An unmeasured step only kicks an output by coupling: at 300 fF, MUX4C_X1's
# X by 0.3 mV on a side pin and CFGDFF_X1's Q by 2.8 mV on a CLK edge. After
# ramp + 2 ns X was still 9 uV from VDD (21 uV at slow), up to 6.7 aJ in the
# next step's energy. After ramp + 2 ns + 1e4 s/F x load, 5 ns at 300 fF, X
# was within UNSETTLED and Q still 0.83 aJ off, so a CLK edge needs one more
# unmeasured step before a measured one.
QUIET_PER_FARAD = 1.0e4

# An output dV from its rail at either end of a measured step moves the
# step's energy by up to load x VDD x dV; this may be 0.5% of ABSOLUTE.
UNSETTLED = 0.005 * ABSOLUTE


def window(slew, load, measured=True):
    return ramp(slew) + SETTLE + (SETTLE_PER_FARAD if measured else QUIET_PER_FARAD) * load


def measured_steps(measured, count):
    """The set of measured step indices of count steps; None measures every one."""
    if measured is None:
        return set(range(count))
    try:
        measured = set(measured)
    except TypeError:
        raise CrosspointError(f"measured steps {measured!r} are not a collection of step indices") from None
    if not measured:
        raise CrosspointError("the second simulation measures no step")
    for index in measured:
        if not isinstance(index, int) or isinstance(index, bool) or not 0 <= index < count:
            raise CrosspointError(f"measured step {index!r} is not one of the second simulation's {count} steps")
    return measured


def plan(start, steps, load, measured=None):
    """{pin: [(time, level)]} corners of each input, and each step's (begin, end).

    steps: [({pin: level}, slew)]; every change of a step starts its ramp at
    the step's beginning. measured: indices of the steps whose energy is
    wanted, every step if None; the others get the short window.
    """
    measured = measured_steps(measured, len(steps))
    levels = dict(start)
    corners = {pin: [(0.0, level)] for pin, level in start.items()}
    spans, time = [], LEAD
    for index, (changes, slew) in enumerate(steps):
        if not changes:
            raise CrosspointError("a step of the second simulation changes no input")
        for pin, level in changes.items():
            if pin not in levels:
                raise CrosspointError(f"{pin} is not an input of the second simulation")
            if levels[pin] == level:
                raise CrosspointError(f"a step leaves {pin} at {level}")
            corners[pin] += [(time, levels[pin]), (time + ramp(slew), level)]
            levels[pin] = level
        span = window(slew, load, index in measured)
        spans.append((time, time + span))
        time += span
    return corners, spans


def deck(cell, netlist, corner, start, steps, load, outputs, folder, current="vvdd", measured=None, stored=None,
         extra=()):
    """Write the deck; returns (its path, each step's (begin, end), the run's end).

    It writes the current of the source named by current, then each output's
    voltage, to second.txt. measured: as for plan. stored, {output: level},
    is set by .nodeset for the operating point, for a bit that the start
    levels leave open. extra: element lines beside the loads, such as a
    pull resistor.
    """
    ports = subcircuit_ports(netlist, cell)
    inputs = [port for port in ports if port not in outputs and port not in ("VDD", "VSS")]
    if set(inputs) != set(start):
        raise CrosspointError(f"{cell}: start levels {sorted(start)} are not the inputs {sorted(inputs)}")
    stored = stored or {}
    for pin, level in stored.items():
        if pin not in outputs or level not in (0, 1):
            raise CrosspointError(f"{cell}: a stored {pin} = {level!r} is not an output at 0 or 1")
    corners, spans = plan(start, steps, load, measured)
    end = spans[-1][1]
    lines = [f"* {cell} second simulation at corner {corner.name}",
             *corner.models, f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in inputs:
        points = corners[pin] + [(end + 1e-9, corners[pin][-1][1])]
        text = " ".join(f"{time:.12g} {level * corner.vdd:g}" for time, level in points)
        lines.append(f"v_{pin.lower()} {pin.lower()} 0 pwl({text})")
    lines += [f"c_{pin.lower()} {pin.lower()} 0 {load:.9g}" for pin in outputs] + list(extra)
    lines += [f".nodeset v({pin.lower()})={level * corner.vdd:g}" for pin, level in stored.items()]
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


def check_quiet(waves, index, begin, end):
    """Fail unless every output starts unmeasured step index at a rail and stays near it."""
    for pin in waves.volts:
        level = level_at(waves, pin, begin)
        if level is None:
            raise CrosspointError(f"{pin} is at {waves.at(pin, begin):.4g} V, not at a rail, where unmeasured "
                                  f"step {index} begins")
        away = waves.departure(pin, level, begin, end)
        if away > SETTLED:
            raise CrosspointError(f"{pin} moves {away:.0%} of VDD away from {level} in unmeasured step {index}; "
                                  "a step that moves an output must be measured")


def check_settled(waves, pin, time, load, where):
    """Fail unless pin is so close to a rail at time that the energy moves by at most UNSETTLED."""
    volts = waves.at(pin, time)
    away = min(abs(volts), abs(waves.vdd - volts))
    if level_at(waves, pin, time) is None or load * waves.vdd * away > UNSETTLED:
        raise CrosspointError(f"{pin} is {away:.3g} V from a rail where {where}: "
                              f"{load * waves.vdd * away * 1e18:.3g} aJ at its load, more than "
                              f"{UNSETTLED * 1e18:.3g} aJ; the window that ends there is too short")


def energies(time, supply, volts, spans, load, vdd, measured=None):
    """Each step's {output: its share of the internal energy} for the outputs that switched.

    supply: the supply source's current (negative while it delivers);
    volts: {output: trace}. Internal energy is the supply's energy over the
    step less its standing current at the step's end and less C VDD^2 for
    each output that rose, shared equally by the outputs that switched.
    measured: indices of the measured steps, every step if None. Every
    output must be settled at a rail at both ends of a measured step, and
    must stay at its rail through an unmeasured one, which gets {}.
    """
    waves = Waves(time, volts, {"vvdd": -np.asarray(supply)}, vdd)
    measured = measured_steps(measured, len(spans))
    found = []
    for index, (begin, end) in enumerate(spans):
        if index not in measured:
            check_quiet(waves, index, begin, end)
            found.append({})
            continue
        for pin in volts:
            check_settled(waves, pin, begin, load, f"measured step {index} begins")
            check_settled(waves, pin, end, load, f"measured step {index} ends")
        levels = {pin: (level_at(waves, pin, begin), level_at(waves, pin, end)) for pin in volts}
        switched = {pin: after for pin, (before, after) in levels.items()
                    if None not in (before, after) and before != after}
        energy = vdd * waves.charge("vvdd", begin, end) - sum(load * vdd ** 2 for level in switched.values() if level)
        found.append({pin: energy / len(switched) for pin in switched})
    return found


def run(cell, netlist, corner, start, steps, load, outputs, folder, pdk_root, measured=None, stored=None):
    """Each step's {output: internal energy share} by a second simulation; {} for an unmeasured step.

    measured: indices of the measured steps, every step if None. stored,
    {output: level}, is set by .nodeset and must hold at the operating
    point.
    """
    path, spans, _ = deck(cell, netlist, corner, start, steps, load, outputs, folder, measured=measured,
                          stored=stored)
    time, traces = simulate(path, pdk_root, 1 + len(outputs))
    volts = dict(zip(outputs, traces[1:]))
    for pin, level in (stored or {}).items():
        if abs(volts[pin][0] / corner.vdd - level) > SETTLED:
            raise CrosspointError(f"{cell}: the operating point leaves {pin} at {volts[pin][0]:.4g} V, "
                                  f"not at its stored {level}")
    return energies(time, traces[0], volts, spans, load, corner.vdd, measured)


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


def agrees(table, second, relative=RELATIVE, absolute=ABSOLUTE, unit="fJ"):
    """(whether a table entry agrees with its second simulation, the reason if not).

    It agrees when they differ by at most relative times the second figure
    plus absolute, and the table is not negative where the second figure is
    not. unit, fJ or ps, is that of the reason's figures.
    """
    if unit not in UNITS:
        raise CrosspointError(f"unit {unit!r} is not one of {', '.join(UNITS)}")
    scale = UNITS[unit]
    if table < 0 <= second:
        return False, f"the table's {table * scale:.4g} {unit} is negative and the second simulation's " \
                      f"{second * scale:.4g} {unit} is not"
    bound = relative * abs(second) + absolute
    if abs(table - second) > bound:
        return False, f"the table's {table * scale:.4g} {unit} is {abs(table - second) * scale:.3g} {unit} from " \
                      f"the second simulation's {second * scale:.4g} {unit}, more than {bound * scale:.3g} {unit}"
    return True, ""


# ----------------------------------------------------------------------------
# Three-state disable
# ----------------------------------------------------------------------------

def released(time, volts, edge, level, move, begin, end, vdd):
    """Time from edge to the last move of move x VDD off the rail of level within [begin, end].

    The output must sit at that rail where the step begins.
    """
    waves = Waves(time, {"output": np.asarray(volts)}, {}, vdd)
    if level_at(waves, "output", begin) != level:
        raise CrosspointError(f"the output is at {waves.at('output', begin):.4g} V, not at its driven {level}, "
                              "where the enable pin falls")
    found = waves.crossings("output", 1 - move if level else move, not level, begin, end)
    if not found:
        raise CrosspointError(f"the output moves less than {move:.0%} of VDD off {level} by "
                              f"{end * 1e9:.4g} ns under its pull")
    return found[-1] - edge


def release(cell, netlist, corner, start, enable, slew, load, output, level, pull, move, folder, pdk_root):
    """Time from enable falling from start to a move of the output off its driven level, by a second simulation.

    The output is pulled through pull ohms to the rail opposite to level,
    and the time runs from the enable pin's 50% point to the output's move
    of move x VDD.
    """
    if not start.get(enable):
        raise CrosspointError(f"{cell}: {enable} must start high to be released")
    rail = "vss" if level else "vdd"
    path, spans, _ = deck(cell, netlist, corner, start, [({enable: 0}, slew)], load, [output], folder,
                          extra=[f"r_pull {output.lower()} {rail} {pull:.9g}"])
    time, traces = simulate(path, pdk_root, 2)
    begin, end = spans[0]
    return released(time, traces[1], begin + ramp(slew) / 2, level, move, begin, end, corner.vdd)
