# ============================================================================
# arcs.py : delay grids, side states, pin capacitance, power and leakage
# ============================================================================

from crosspoint.char import steps as stepping
from crosspoint.char.corners import LOADS, NS, PF, QUICK, SLEWS, TYPICAL_LOAD, TYPICAL_SLEW
from crosspoint.char.ngspice import POINTS
from crosspoint.char.rules import slowest
from crosspoint.char.steps import Change, Step
from crosspoint.char.waves import MeasureError, ramp
from crosspoint.errors import CrosspointError

# settling time after an edge: a fixed part and one for each farad of load
SETTLE = 1.0e-9
SETTLE_PER_FARAD = 4.5e4


def window(slew, load):
    return ramp(slew) + SETTLE + SETTLE_PER_FARAD * load


def where(cell, arc, corner):
    return f"{cell} {arc} at {corner}"


def toggles(pin, level, slew, load, name, state=""):
    """Two steps that move pin away from level and back, in the named state of the other inputs."""
    span = window(slew, load)
    return [Step([Change(pin, 1 - level, slew)], span, f"{name} {pin}{'+-'[level]}", measure=True, state=state),
            Step([Change(pin, level, slew)], span, f"{name} {pin}{'-+'[level]}", measure=True, state=state)]


def quick(changes, name, load=LOADS[0] * PF):
    """A step that only leads up to a measurement."""
    return Step([Change(pin, level, QUICK * NS) for pin, level in changes.items()],
                window(QUICK * NS, load), name)


class Runner:
    """Runs steps on a cell's bench and checks every settled output against the cell's logic."""

    def __init__(self, bench, logic, corner):
        self.bench, self.logic, self.corner = bench, logic, corner

    def run(self, arc, start, steps, load, keep=False, judged=None, largest_step=None):
        """Outcomes of the steps; the first judged steps (default: all) must settle as the logic says."""
        loads = {pin: load for pin in self.bench.outputs}
        try:
            outcomes = stepping.run(self.bench, start, steps, loads, arc, keep=keep, largest_step=largest_step)
            levels, state = dict(start), self.logic.initial(start)
            for outcome in outcomes[:judged]:
                for change in outcome.step.changes:
                    levels[change.pin] = change.level
                outputs, state = self.logic.evaluate(levels, state)
                stepping.expect(outcome, outputs, arc)
        except CrosspointError as error:
            raise CrosspointError(f"{where(self.bench.cell, arc, self.corner.name)}: {error}") from None
        return outcomes, loads


def internal(outcome, loads, vdd):
    """{output: its share of the step's internal energy} for every output that switched."""
    energy, sharing = stepping.internal_energy(outcome, loads, vdd)
    return {pin: energy / sharing for pin in outcome.switched}


def grid(runner, arc, start, plan):
    """Delay, slew and internal-energy tables of every output that the measured steps move.

    Each grid point is one transient of plan(slew, load), both in seconds and
    farads, whose measured steps carry the edge at the grid's slew.
    """
    tables = {}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            outcomes, loads = runner.run(arc, start, plan(slew * NS, load * PF), load * PF)
            for outcome in outcomes:
                if not outcome.step.measure:
                    continue
                shares = internal(outcome, loads, runner.bench.vdd)
                for pin, rising in outcome.switched.items():
                    entry = tables.setdefault((pin, rising), {"delay": [[None] * len(LOADS) for _ in SLEWS],
                                                              "slew": [[None] * len(LOADS) for _ in SLEWS],
                                                              "energy": [[None] * len(LOADS) for _ in SLEWS]})
                    entry["delay"][row][column] = outcome.delay[pin]
                    entry["slew"][row][column] = outcome.slew[pin]
                    entry["energy"][row][column] = shares[pin]
    for (pin, rising), entry in tables.items():
        for name, values in entry.items():
            if any(value is None for line in values for value in line):
                raise CrosspointError(f"{where(runner.bench.cell, arc, runner.corner.name)}: {pin} "
                                      f"{'rises' if rising else 'falls'} at some grid points only")
    return tables


def side_delays(runner, arc, base, sides, related, states):
    """{state: {(output, rising): delay}} at the typical slew and load, all states in one transient."""
    level = base[related]
    plan, marks = [], []
    current = dict(base)
    for state in states:
        wanted = {pin: value for pin, value in zip(sides, state) if current[pin] != value}
        if wanted:
            plan.append(quick(wanted, f"side {state}", TYPICAL_LOAD * PF))
            current.update(wanted)
        marks.append(len(plan))
        plan += toggles(related, level, TYPICAL_SLEW * NS, TYPICAL_LOAD * PF, f"{arc} {state}")
    outcomes, _ = runner.run(f"{arc} side states", base, plan, TYPICAL_LOAD * PF)
    found = {}
    for state, mark in zip(states, marks):
        delays = {}
        for outcome in outcomes[mark:mark + 2]:
            delays.update({(pin, rising): outcome.delay[pin] for pin, rising in outcome.switched.items()})
        found[state] = delays
    return found


def slowest_states(found, keys):
    """{(output, rising): state whose delay is greatest}."""
    picked = {}
    for key in keys:
        delays = {}
        for state, values in found.items():
            if key not in values:
                raise MeasureError(f"side state {state}: {key[0]} does not {'rise' if key[1] else 'fall'}")
            delays[state] = values[key]
        picked[key] = slowest(delays)
    return picked


def input_power(runner, pin, start, prefix):
    """Supply energy of pin's rise and fall, outputs quiet, at each slew and the lightest load."""
    rises, falls = [], []
    for slew in SLEWS:
        levels = dict(start)
        for step in prefix:
            for change in step.changes:
                levels[change.pin] = change.level
        level = levels[pin]
        outcomes, _ = runner.run(f"{pin} power", start, prefix + toggles(pin, level, slew * NS, LOADS[0] * PF, "power"),
                                 LOADS[0] * PF)
        for outcome in outcomes[len(prefix):]:
            if outcome.switched:
                raise CrosspointError(f"{where(runner.bench.cell, pin + ' power', runner.corner.name)}: "
                                      f"{', '.join(outcome.switched)} switched in a quiet state")
            (rises if outcome.step.changes[0].level else falls).append(outcome.energy)
    return rises, falls


def capacitance(runner, pin, plans):
    """{state: {"rise": charge over swing, "fall": ...}} of pin, from the steps of plans that move it.

    plans are (start, steps) pairs, one transient each, and every step that
    moves pin in a known state names the state of the other inputs in
    step.state; a step that names none only leads up to one (the flip-flop's
    first CLK rise, over a bit the operating point left unset). A state's
    figure is the mean over its edges of that direction. The largest time
    step is that of a two-step run of the shortest step, so a plan that
    walks through many states is integrated as finely as one that toggles
    the pin once.
    """
    found = {}
    for start, plan in plans:
        largest = 2 * min(step.window for step in plan) / POINTS
        outcomes, _ = runner.run(f"{pin} capacitance", start, plan, LOADS[0] * PF, largest_step=largest)
        for outcome in outcomes:
            for change in outcome.step.changes:
                if change.pin == pin and outcome.step.state:
                    value = abs(outcome.charge[pin]) / runner.bench.vdd
                    edges = found.setdefault(outcome.step.state, {"rise": [], "fall": []})
                    edges["rise" if change.level else "fall"].append(value)
    if not any(edges["rise"] for edges in found.values()) or not any(edges["fall"] for edges in found.values()):
        raise CrosspointError(f"{where(runner.bench.cell, pin + ' capacitance', runner.corner.name)}: "
                              "no rising or no falling edge measured")
    return {state: {kind: sum(values) / len(values) if values else None for kind, values in edges.items()}
            for state, edges in found.items()}
