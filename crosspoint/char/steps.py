# ============================================================================
# steps.py : input sequences run as one transient, measured step by step
# ============================================================================

from dataclasses import dataclass, field

from crosspoint.char.bench import SUPPLY, load, source
from crosspoint.char.waves import Edge, MeasureError, Trial, ramp

LEAD = 0.2e-9
SETTLED = 0.1


@dataclass
class Change:
    """One input edge of a step: 50% points offset from one another, the earliest ramp starting the step."""

    pin: str
    level: int
    slew: float
    offset: float = 0.0


@dataclass
class Step:
    changes: list
    window: float
    name: str = ""
    timed: int = -1
    measure: bool = False
    state: str = ""


@dataclass
class Outcome:
    step: Step
    edges: list
    begin: float
    end: float
    before: dict
    after: dict
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: float = 0.0
    loaded: dict = field(default_factory=dict)
    swing: dict = field(default_factory=dict)
    charge: dict = field(default_factory=dict)
    waves: object = None

    @property
    def switched(self):
        return {pin: self.after[pin] for pin in self.after
                if self.before[pin] is not None and self.after[pin] is not None
                and self.before[pin] != self.after[pin]}


def level_at(waves, pin, time):
    volts = waves.at(pin, time) / waves.vdd
    return 0 if volts <= SETTLED else 1 if volts >= 1 - SETTLED else None


def sequence(start, steps, loads, name, largest_step=None, conditions=()):
    """The trial and each step's (edges, begin, end); largest_step, if given, bounds the time step."""
    levels, edges, spans = dict(start), [], []
    time = LEAD
    for step in steps:
        made = []
        base = time + max(ramp(change.slew) / 2 - change.offset for change in step.changes)
        for change in step.changes:
            if levels[change.pin] == change.level:
                raise MeasureError(f"{name}: step {step.name} leaves {change.pin} at {change.level}")
            levels[change.pin] = change.level
            made.append(Edge(change.pin, base + change.offset, bool(change.level), change.slew))
        begin = min(edge.time - edge.ramp / 2 for edge in made)
        edges += made
        spans.append((made, begin, time + step.window))
        time += step.window
    return Trial(dict(start), edges, dict(loads), time, name=name, largest_step=largest_step,
                 conditions=tuple(conditions)), spans


def length(steps):
    """The length of a transient of these steps."""
    return LEAD + sum(step.window for step in steps)


def run(bench, start, steps, loads, name, keep=False, largest_step=None, conditions=(), snapshot=False):
    """Outcomes of every step of one transient; largest_step, if given, bounds the time step.

    conditions are deck lines of the circuit that the transient starts in
    (see Bench.run). With snapshot, the waves also hold the volts of every
    node a LEAD before the end.
    """
    trial, spans = sequence(start, steps, loads, name, largest_step, conditions)
    waves = bench.run(trial, snapshot=trial.end - LEAD if snapshot else None)
    outcomes = []
    for step, (edges, begin, end) in zip(steps, spans):
        before = {pin: level_at(waves, pin, begin) for pin in bench.outputs}
        after = {pin: level_at(waves, pin, end) for pin in bench.outputs}
        outcome = Outcome(step, edges, begin, end, before, after, waves=waves if keep else None)
        outcome.energy = bench.vdd * waves.charge(SUPPLY, begin, end)
        outcome.loaded = {pin: bench.vdd * waves.charge(load(pin), begin, end) for pin in bench.outputs}
        outcome.swing = {pin: waves.at(pin, end) - waves.at(pin, begin) for pin in bench.outputs}
        outcome.charge = {edge.pin: waves.charge(source(edge.pin), begin, end) for edge in edges}
        timed = edges[step.timed] if step.timed is not None else None
        for pin, level in outcome.switched.items() if timed else ():
            outcome.delay[pin] = waves.delay(timed, pin, bool(level), end, begin)
            outcome.slew[pin] = waves.slew(pin, bool(level), begin, end)
        outcomes.append(outcome)
    return outcomes


def expect(outcome, levels, where):
    """Raise unless the outputs settled at the levels given (None: not judged)."""
    for pin, level in levels.items():
        if level is None:
            continue
        if outcome.after[pin] != level:
            found = outcome.after[pin]
            raise MeasureError(f"{where}: {pin} should settle at {level} after step {outcome.step.name}, "
                               + ("but does not settle" if found is None else f"but settles at {found}"))


def internal_energy(outcome, loads, vdd):
    """Supply energy of the step less C VDD^2 of every load that rose; (energy, outputs that share it).

    At 300 fF, C VDD^2 is 432 fJ against an internal energy near 1.5 fJ, and
    the supply's charge, summed on the transient's own time points, is off by
    about 0.5% where the largest step is a fiftieth of the run. So the energy
    that the supply delivered into a rising load is taken off as summed on
    the same time points, where the same error cancels, and only what the
    load still lacks of C VDD^2 at the step's end, C VDD (VDD - swing), is
    taken off as a figure.
    """
    rose = [pin for pin, level in outcome.switched.items() if level]
    energy = outcome.energy - sum(outcome.loaded[pin] + loads[pin] * vdd * (vdd - outcome.swing[pin])
                                  for pin in rose)
    return energy, max(1, len(outcome.switched))
