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
        self.references = {}
        self.leads = {}

    def run(self, arc, start, steps, load, keep=False, judged=None, largest_step=None, after=(), conditions=(),
            starts=None):
        """Outcomes of the steps; the first judged steps (default: all) must settle as the logic says.

        after, lead-up steps from start, is run once for every run that names
        it, and the steps start where it leaves the cell (see lead). The
        largest time step is then that of a run of the lead-up and the steps
        together, unless largest_step is given.

        conditions, deck lines such as the bench's initial and pull lines,
        are given instead of a lead-up; starts, {output: level}, is where
        they must leave the outputs as the first step begins.
        """
        loads = {pin: load for pin in self.bench.outputs}
        try:
            if after and conditions:
                raise MeasureError("a run starts either after a lead-up or from deck lines of its own, not both")
            levels, state, expected = dict(start), self.logic.initial(start), {}
            if after:
                levels, state, conditions, expected = self.lead(arc, start, after, load)
                largest_step = largest_step or stepping.length(list(after) + list(steps)) / POINTS
            outcomes = stepping.run(self.bench, levels, steps, loads, arc, keep=keep, largest_step=largest_step,
                                    conditions=tuple(conditions))
            for pin, level in expected.items():
                if level is not None and outcomes[0].before[pin] != level:
                    raise MeasureError(f"{pin} starts at {outcomes[0].before[pin]}, not at {level} where the "
                                       "lead-up left it")
            for pin, level in (starts or {}).items():
                if outcomes[0].before[pin] != level:
                    raise MeasureError(f"{pin} starts at {outcomes[0].before[pin]}, not at {level} where the "
                                       "deck's own lines should hold it")
            for outcome in outcomes[:judged]:
                state = self._judge(outcome, levels, state, arc)
        except CrosspointError as error:
            raise CrosspointError(f"{where(self.bench.cell, arc, self.corner.name)}: {error}") from None
        return outcomes, loads

    def _judge(self, outcome, levels, state, arc):
        for change in outcome.step.changes:
            levels[change.pin] = change.level
        outputs, state = self.logic.evaluate(levels, state)
        stepping.expect(outcome, outputs, arc)
        return state

    def lead(self, arc, start, steps, load):
        """(input levels, logic state, deck lines, output levels) where the steps from start leave the cell.

        The steps run once, judged by the logic, and the volts of every node
        of the cell a LEAD before their end become .ic lines. A transient
        from those lines reaches its first edge as long after the lead-up's
        last edge as one that ran the lead-up, and floating nodes, such as
        those inside an off stack, keep the charge that the lead-up left.
        """
        key = (tuple(sorted(start.items())), load,
               tuple((step.window, tuple((change.pin, change.level, change.slew, change.offset)
                                         for change in step.changes)) for step in steps))
        if key not in self.leads:
            loads = {pin: load for pin in self.bench.outputs}
            outcomes = stepping.run(self.bench, start, steps, loads, f"{arc} lead-up", keep=True, snapshot=True)
            levels, state, outputs = dict(start), self.logic.initial(start), {}
            for outcome in outcomes:
                state = self._judge(outcome, levels, state, f"{arc} lead-up")
                outputs = {pin: outcome.after[pin] for pin in self.bench.outputs}
            nodes = outcomes[-1].waves.nodes
            conditions = tuple(f".ic v({node})={volts:.9g}" for node, volts in sorted(nodes.items()))
            self.leads[key] = (levels, state, conditions, outputs)
        levels, state, conditions, outputs = self.leads[key]
        return dict(levels), state, conditions, dict(outputs)


def internal(outcome, loads, vdd):
    """{output: its share of the step's internal energy} for every output that switched."""
    energy, sharing = stepping.internal_energy(outcome, loads, vdd)
    return {pin: energy / sharing for pin in outcome.switched}


def grid(runner, arc, start, plan, bound=None, lead=0):
    """Delay, slew and internal-energy tables of every output that the measured steps move.

    Each grid point is one transient of plan(slew, load), both in seconds and
    farads, whose measured steps carry the edge at the grid's slew. Its
    first lead steps, which must not depend on the slew, are a lead-up run
    once for each load (see Runner.lead). bound(slew, load), if given, is
    the largest time step.
    """
    tables = {}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            largest = bound(slew * NS, load * PF) if bound else None
            steps = plan(slew * NS, load * PF)
            with runner.bench.measuring("delay and slew"):
                outcomes, loads = runner.run(arc, start, steps[lead:], load * PF, largest_step=largest,
                                             after=steps[:lead])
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


def edge_grid(runner, arc, start, related, edge):
    """Tables of one output edge of a combinational arc, from one step of the related pin.

    The step is the one of a toggle of the related pin that moves the output
    that way, run from the operating point before it, which a combinational
    cell reaches whichever edge came first. The largest time step stays
    that of the two-step toggle.
    """
    pin, rising = edge
    for level in (start[related], 1 - start[related]):
        before = runner.logic.evaluate(start | {related: level}, None)[0][pin]
        after = runner.logic.evaluate(start | {related: 1 - level}, None)[0][pin]
        if (before, after) == (1 - rising, rising):
            break
    else:
        raise CrosspointError(f"{where(runner.bench.cell, arc, runner.corner.name)}: no edge of {related} "
                              f"makes {pin} {'rise' if rising else 'fall'}")

    def toggle(slew, load):
        return toggles(related, level, slew, load, related)

    return grid(runner, arc, start | {related: level}, lambda slew, load: toggle(slew, load)[:1],
                bound=lambda slew, load: stepping.length(toggle(slew, load)) / POINTS)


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
    with runner.bench.measuring("side states"):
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
    """Supply energy of pin's rise and fall, outputs quiet, at each slew and the lightest load.

    prefix, the steps that lead from start to the quiet state, is a lead-up
    run once (see Runner.lead).
    """
    rises, falls = [], []
    for slew in SLEWS:
        levels = dict(start)
        for step in prefix:
            for change in step.changes:
                levels[change.pin] = change.level
        level = levels[pin]
        with runner.bench.measuring("input energy"):
            outcomes, _ = runner.run(f"{pin} power", start, toggles(pin, level, slew * NS, LOADS[0] * PF, "power"),
                                     LOADS[0] * PF, after=prefix)
        for outcome in outcomes:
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
        with runner.bench.measuring("pin capacitance"):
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
