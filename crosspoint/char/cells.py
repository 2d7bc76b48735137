# ============================================================================
# cells.py : what is measured for each cell of the library
# ============================================================================

import itertools
from dataclasses import replace

from crosspoint.char import arcs
from crosspoint.char.arcs import Runner, quick, toggles, window
from crosspoint.char.corners import CONSTRAINTS, LOADS, NS, PF, QUICK, SLEWS
from crosspoint.char.rules import greatest, hold_passes, pin_capacitance, pushout_passes, search
from crosspoint.char.steps import Change, Step
from crosspoint.char.waves import MeasureError, ramp
from crosspoint.errors import CrosspointError

# constraint searches: first start, and bracket width from the slews
FIRST_SETUP = 0.05e-9
FIRST_HOLD = 0.0
FIRST_PULSE = 0.1e-9
WIDTH = 0.02e-9
WIDTH_PER_SLEW = 0.2

# A constraint table has no load index, so a value passes only where it
# passes with each load of the tables on every output. The push-out of a
# late write is greatest at the middle loads, so they are tried first and a
# failing value mostly costs one run. A kept output strays less the more it
# is loaded, and the keepers take MB and SB rather than an output, so the
# hold trial that keeps the bit runs at the lightest load alone.
CONSTRAINT_LOADS = (0.039, 0.01, 0.108, 0.001, 0.3)


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

class LatchLogic:
    """Transparent while WE is high; Q and QN unknown until first written."""

    def initial(self, start):
        return start["D"] if start["WE"] else None

    def evaluate(self, levels, state):
        if levels["WE"]:
            state = levels["D"]
        return {"Q": state, "QN": None if state is None else 1 - state}, state


class FlopLogic:
    """Takes D on each rising CLK edge; Q and QN unknown until the first.

    The state is the stored bit and the CLK level it was last seen at.
    """

    def initial(self, start):
        return None, _level(start, "CLK")

    def evaluate(self, levels, state):
        stored, clock = state
        now = _level(levels, "CLK")
        if now and not clock:
            stored = _level(levels, "D")
        return {"Q": stored, "QN": None if stored is None else 1 - stored}, (stored, now)


def _level(levels, pin):
    level = levels.get(pin)
    if level not in (0, 1):
        raise CrosspointError(f"{pin} is {level!r}, not a logic level 0 or 1")
    return level


class MuxLogic:
    def initial(self, start):
        return None

    def evaluate(self, levels, state):
        return {"X": levels[f"A{2 * levels['S1'] + levels['S0']}"]}, state


def literal(pin, level):
    return pin if level else f"!{pin}"


def condition(levels):
    return "&".join(literal(pin, level) for pin, level in levels.items())


# ----------------------------------------------------------------------------
# Table entries
# ----------------------------------------------------------------------------

def timing(pin, related, kind, sense, when, rise, fall):
    return {"pin": pin, "related": related, "type": kind, "sense": sense, "when": when,
            "tables": {"cell_rise": rise["delay"], "rise_transition": rise["slew"],
                       "cell_fall": fall["delay"], "fall_transition": fall["slew"]}}


def power(pin, related, when, rise, fall):
    return {"pin": pin, "related": related, "when": when, "tables": {"rise_power": rise, "fall_power": fall}}


def input_power(runner, pin, start, prefix=()):
    rises, falls = arcs.input_power(runner, pin, start, list(prefix))
    return power(pin, None, None, rises, falls)


def capacitances(runner, pin, plans):
    """The pin's Liberty capacitances, the greatest over the states that plans walk through."""
    states = arcs.capacitance(runner, pin, plans)
    try:
        return pin_capacitance(states)
    except CrosspointError as error:
        raise CrosspointError(f"{arcs.where(runner.bench.cell, pin + ' capacitance', runner.corner.name)}: "
                              f"{error}") from None


# ----------------------------------------------------------------------------
# CFGLATCH_X1
# ----------------------------------------------------------------------------

LATCH_START = {"D": 0, "WE": 1}


def write_plan(slew, load, clock="WE"):
    """clock rises on D = 1 over a stored 0, then on D = 0 over a stored 1.

    A rise of WE opens the latch; a rise of CLK passes the flip-flop's
    master bit to its outputs.
    """
    span = window(slew, load)
    return [quick({clock: 0}, "close", load), quick({"D": 1}, "D high", load),
            Step([Change(clock, 1, slew)], span, f"{clock}+ writes 1", measure=True),
            Step([Change(clock, 0, slew)], span, f"{clock}- holds 1"),
            quick({"D": 0}, "D low", load),
            Step([Change(clock, 1, slew)], span, f"{clock}+ writes 0", measure=True),
            Step([Change(clock, 0, slew)], span, f"{clock}- holds 0")]


def latch_capacitance_plans(pin):
    """Transients that move pin in every state of the other input and the stored bit, each edge named by it.

    D: transparent, and closed over each stored level. WE: closing and
    opening over a stored level equal to D (the output quiet), and opening
    to write 1 over 0 and 0 over 1.
    """
    fast, light = QUICK * NS, LOADS[0] * PF
    if pin == "D":
        return [(LATCH_START, toggles("D", 0, fast, light, "D", "WE")),
                (LATCH_START, [quick({"WE": 0}, "close")] + toggles("D", 0, fast, light, "D", "!WE&!Q")),
                ({"D": 1, "WE": 1}, [quick({"WE": 0}, "close")] + toggles("D", 1, fast, light, "D", "!WE&Q"))]
    # close, D high, WE+ writes 1, WE- holds 1, D low, WE+ writes 0, WE- holds 0
    states = ["!D&!Q", "", "D&!Q", "D&Q", "", "!D&Q", "!D&!Q"]
    writes = [replace(step, state=state) for step, state in zip(write_plan(fast, light), states, strict=True)]
    return [(LATCH_START, toggles("WE", 1, fast, light, "WE", "!D&!Q")),
            ({"D": 1, "WE": 1}, toggles("WE", 1, fast, light, "WE", "D&Q")),
            (LATCH_START, writes)]


def constraint_trial(runner, kind, level, constrained, related, value, load):
    """One setup, hold or pulse trial; (outcome, the levels the outputs must end at).

    The lead-up of a pulse trial, which closes the latch over 1 - level and
    moves D to level, is run once and shared (see Runner.lead).
    """
    start = {"D": 1 - level, "WE": 1}
    lead = []
    if kind == "setup":
        # D moves to level, WE closes value later
        changes = [Change("D", level, constrained, 0.0), Change("WE", 0, related, value)]
        step = Step(changes, abs(value) + window(constrained + related, load), "setup", timed=0)
        held = level
    elif kind == "hold":
        # WE closes over 1 - level, D moves to level value later
        changes = [Change("WE", 0, related, 0.0), Change("D", level, constrained, value)]
        step = Step(changes, abs(value) + window(constrained + related, load), "hold", timed=None)
        held = 1 - level
    else:
        # a WE pulse of width value writes level over 1 - level
        lead = [quick({"WE": 0}, "close", load), quick({"D": level}, "D", load)]
        step = Step([Change("WE", 1, constrained, 0.0), Change("WE", 0, constrained, value)],
                    value + window(constrained, load), "pulse", timed=0)
        held = level
    outcomes, _ = runner.run(f"{kind} of D {'rising' if level else 'falling'}", start, [step], load,
                             keep=kind == "hold", judged=0, after=lead)
    return outcomes[-1], {"Q": held, "QN": 1 - held}


def _shorter_than_ramps(kind, value, constrained):
    """Whether a pulse is shorter than its own ramps, which no straight-ramp source can make."""
    return kind.startswith("pulse") and value <= ramp(constrained)


class ConstraintTrials:
    """Trials of one constraint kind and D edge, with the early-data references they need.

    loads are the capacitances on every output, in the order tried, at each
    of which a value must pass. trial is the cell's trial, constraint_trial
    for the latch and flop_trial for the flip-flop. variants are the trial
    kinds that must all pass for a value of this kind, in the order tried
    (default: the kind alone).

    The references live on the runner, so every table of the cell shares
    them. written, {trial kind: level written for a D edge to level}, names
    the kinds whose reference is a clock edge writing that level with D
    settled; at the same slews they share it whatever their kind.
    """

    def __init__(self, runner, kind, level, loads, trial=None, variants=None, written=None):
        self.runner, self.kind, self.level = runner, kind, level
        self.loads = tuple(loads)
        if not self.loads or any(not load > 0 for load in self.loads):
            raise CrosspointError(f"{kind}: constraint loads {loads!r} are not positive capacitances")
        self.trial = trial or constraint_trial
        self.variants = tuple(variants or (kind,))
        self.written = written or {}
        self.early = runner.references
        self.count = 0

    def reference(self, variant, constrained, related, load):
        if variant in self.written:
            key = ("writes", self.written[variant](self.level), constrained, related, load)
        else:
            key = (variant, self.level, constrained, related, load)
        if key not in self.early:
            far = 2 * ramp(constrained + related) + window(QUICK * NS, load)
            with self.runner.bench.measuring("early-data references"):
                outcome, held = self.trial(self.runner, variant, self.level, constrained, related, far, load)
            self.count += 1
            if outcome.after != held:
                raise CrosspointError(f"{arcs.where(self.runner.bench.cell, variant, self.runner.corner.name)}: "
                                      f"the cell does not store {held['Q']} at a relaxed {far * 1e12:.0f} ps")
            self.early[key] = dict(outcome.delay)
        return self.early[key]

    def passes(self, constrained, related, value):
        if _shorter_than_ramps(self.kind, value, constrained):
            return False
        lightest = min(self.loads)
        return all(self._passes(variant, constrained, related, value, load)
                   for load in self.loads for variant in self.variants
                   if variant != "hold" or load == lightest)

    def _passes(self, variant, constrained, related, value, load):
        outcome, held = self.trial(self.runner, variant, self.level, constrained, related, value, load)
        self.count += 1
        captured = outcome.after == held
        if variant == "hold":
            departure = max(outcome.waves.departure(pin, held[pin], outcome.begin, outcome.end) for pin in held)
            return hold_passes(captured, departure)
        return pushout_passes(captured, outcome.delay, self.reference(variant, constrained, related, load))


def constraint_table(runner, kind, level, first, trial=None, variants=None, profiled="setup and hold", written=None):
    """4 by 4 table (rows: D or clock slew, columns: clock slew), each entry searched from its neighbours.

    The search starts at the entry to the left, or the one above in the first
    column, or, with both, at the plane through the three neighbours.
    """
    trials = ConstraintTrials(runner, kind, level, [load * PF for load in CONSTRAINT_LOADS], trial, variants,
                              written)
    columns = CONSTRAINTS if not kind.startswith("pulse") else (None,)
    table = [[None] * len(columns) for _ in CONSTRAINTS]
    for row, constrained in enumerate(CONSTRAINTS):
        for column, related in enumerate(columns):
            constrained_s = constrained * NS
            related_s = (related or constrained) * NS
            if row and column:
                start = table[row][column - 1] + table[row - 1][column] - table[row - 1][column - 1]
            elif column:
                start = table[row][column - 1]
            elif row:
                start = table[row - 1][0]
            else:
                start = first
            width = WIDTH + WIDTH_PER_SLEW * max(constrained_s, related_s)
            try:
                with runner.bench.measuring(profiled):
                    value, _ = search(lambda trial: trials.passes(constrained_s, related_s, trial), start, width)
            except CrosspointError as error:
                raise CrosspointError(f"{arcs.where(runner.bench.cell, kind, runner.corner.name)} at slews "
                                      f"{constrained} and {related or constrained} ns: {error}") from None
            table[row][column] = value
    return table, trials.count


def setup_and_hold(runner, found, clock, edge, trial=None, variants=None, written=None):
    """Setup and hold tables of D against the clock edge that closes the cell.

    variants, {kind: trial kinds}, names the trials that must all pass for
    each kind of table, and written the trial kinds that share references,
    as ConstraintTrials takes them.
    """
    for kind, first in (("setup", FIRST_SETUP), ("hold", FIRST_HOLD)):
        tables = {}
        for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
            tables[name], found["counts"][f"{kind} {name}"] = constraint_table(
                runner, kind, level, first, trial, (variants or {}).get(kind), written=written)
        found["constraints"].append({"pin": "D", "related": clock, "type": f"{kind}_{edge}", "tables": tables})


def widest(ones, zeros):
    """At each slew the larger of the widths that write 1 and write 0."""
    if len(ones) != len(zeros):
        raise CrosspointError(f"{len(ones)} widths writing 1 against {len(zeros)} writing 0")
    return [greatest({"writing 1": one, "writing 0": zero})[1] for one, zero in zip(ones, zeros)]


def pulse_widths(runner, found, kind, trial=None):
    """Least pulse of the kind at each clock slew, writing either level."""
    widths = {}
    for level in (1, 0):
        table, found["counts"][f"{kind} writing {level}"] = constraint_table(runner, kind, level, FIRST_PULSE, trial,
                                                                             profiled="pulse width")
        widths[level] = [line[0] for line in table]
    return widest(widths[1], widths[0])


def latch(bench, corner):
    runner = Runner(bench, LatchLogic(), corner)
    found = {"timing": [], "constraints": [], "power": [], "leakage": [], "pins": {}, "counts": {}}

    # D to Q and QN, WE high
    through = arcs.grid(runner, "D to Q", LATCH_START, lambda slew, load: toggles("D", 0, slew, load, "D"))
    found["timing"] += [timing("Q", "D", "combinational", "positive_unate", None, through[("Q", 1)], through[("Q", 0)]),
                        timing("QN", "D", "combinational", "negative_unate", None, through[("QN", 1)], through[("QN", 0)])]
    found["power"] += [power(pin, "D", None, through[(pin, 1)]["energy"], through[(pin, 0)]["energy"]) for pin in ("Q", "QN")]

    # WE to Q and QN, opening
    opened = arcs.grid(runner, "WE to Q", LATCH_START, write_plan)
    found["timing"] += [timing(pin, "WE", "rising_edge", "non_unate", None, opened[(pin, 1)], opened[(pin, 0)])
                        for pin in ("Q", "QN")]
    found["power"] += [power(pin, "WE", None, opened[(pin, 1)]["energy"], opened[(pin, 0)]["energy"]) for pin in ("Q", "QN")]

    # setup and hold of D against WE falling, least WE pulse
    setup_and_hold(runner, found, "WE", "falling")
    found["constraints"].append({"pin": "WE", "related": "WE", "type": "min_pulse_width",
                                 "tables": {"rise_constraint": pulse_widths(runner, found, "pulse")}})

    # input power, outputs quiet
    found["power"] += [input_power(runner, "D", LATCH_START, [quick({"WE": 0}, "close")]),
                       input_power(runner, "WE", LATCH_START)]

    # pin capacitance in every state of the other input and the stored bit
    found["pins"]["D"] = capacitances(runner, "D", latch_capacitance_plans("D"))
    found["pins"]["WE"] = capacitances(runner, "WE", latch_capacitance_plans("WE"))

    # leakage in each state, by operating point from the stored level; the
    # storage loop is M and MB, which the outputs do not feed
    for when in ("!D&!WE&!Q", "D&!WE&!Q", "D&WE&Q", "D&!WE&Q", "!D&!WE&Q", "!D&WE&!Q"):
        levels = {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")}
        stored = levels.pop("Q")
        found["leakage"].append(leakage_state(bench, corner, levels, {"Q": stored, "QN": 1 - stored}, when,
                                              inside={"m": 1 - stored, "mb": stored}))
    found["counts"]["transients"] = bench.transients
    return found


def leakage_state(bench, corner, levels, outputs, when, nodeset=True, inside=None):
    """Power from every source in one state; the outputs must sit at their levels.

    inside, {internal net: level}, is set by nodeset beside the outputs, for
    a stored bit that the outputs do not feed back to.
    """
    with bench.measuring("leakage"):
        power, volts = bench.operating_point(levels, outputs | (inside or {}) if nodeset else None)
    for pin, level in outputs.items():
        if abs(volts[pin] - level * bench.vdd) > 0.1 * bench.vdd:
            raise CrosspointError(f"{arcs.where(bench.cell, 'leakage', corner.name)}: {pin} is {volts[pin]:.3g} V "
                                  f"at {when}, not {level}")
    return {"when": when, "value": power}


# ----------------------------------------------------------------------------
# CFGDFF_X1
# ----------------------------------------------------------------------------

# The operating point leaves the loop of whichever stage is closed unset, so
# every flip-flop transient starts with CLK low and stores a bit on its first
# rising edge before anything is measured.
FLOP_START = {"D": 0, "CLK": 0}

# A hold entry must keep a stored bit quiet and must also let a new bit be
# written. A D move close to a CLK rise that writes 1 - level over level
# spoils the write before it disturbs a stored 1 - level: at typ, with slews
# of 18.6 ps on CLK and 96.6 ps on D, D falling 44 ps before the edge
# spoiled a write of 1 where the quiet trial alone had passed 51 ps.
FLOP_VARIANTS = {"hold": ("hold capture", "hold")}

# A setup trial of D rising and a hold capture of D falling both time a CLK
# rise that writes 1 over 0 with D settled, so their references are one run.
FLOP_WRITTEN = {"setup": lambda level: level, "hold capture": lambda level: 1 - level}


def store(level, load=LOADS[0] * PF):
    """A CLK rise that stores level, D already at level and CLK low."""
    return quick({"CLK": 1}, f"CLK+ stores {level}", load)


def flop_write_plan(slew, load):
    """From FLOP_START: store 0, then CLK rises on D = 1 over 0 and on D = 0 over 1."""
    return [store(0, load)] + write_plan(slew, load, "CLK")


def flop_capacitance_plans(pin):
    """Transients that move pin in every state of the other input and the stored bit, each edge named by it.

    D: CLK high and CLK low over each stored level. CLK: both edges over a
    stored level equal to D (the outputs quiet), and rising to write 1 over
    0 and 0 over 1. The CLK rise that first stores a bit names no state.
    """
    fast, light = QUICK * NS, LOADS[0] * PF
    if pin == "D":
        plans = []
        for level in (0, 1):
            bit = literal("Q", level)
            plans.append(({"D": level, "CLK": 0},
                          [store(level)] + toggles("D", level, fast, light, "D", f"CLK&{bit}")
                          + [quick({"CLK": 0}, "CLK-")] + toggles("D", level, fast, light, "D", f"!CLK&{bit}")))
        return plans
    # stores 0, close, D high, CLK+ writes 1, CLK- holds 1, D low, CLK+ writes 0, CLK- holds 0
    states = ["", "!D&!Q", "", "D&!Q", "D&Q", "", "!D&Q", "!D&!Q"]
    writes = [replace(step, state=state) for step, state in zip(flop_write_plan(fast, light), states, strict=True)]
    return [(FLOP_START, [store(0)] + toggles("CLK", 1, fast, light, "CLK", "!D&!Q")),
            ({"D": 1, "CLK": 0}, [store(1)] + toggles("CLK", 1, fast, light, "CLK", "D&Q")),
            (FLOP_START, writes)]


def flop_trial(runner, kind, level, constrained, related, value, load):
    """One setup, hold or pulse trial of the flip-flop; (outcome, the levels the outputs must end at).

    Each first stores 1 - level, but a hold capture stores level and then
    writes 1 - level over it. The steps before the measured one are a
    lead-up, run once and shared (see Runner.lead). Setup, pulse and
    hold-capture trials time the CLK rise that moves the outputs.
    """
    stored = level if kind == "hold capture" else 1 - level
    start = {"D": stored, "CLK": 0}
    lead = [store(stored, load)]
    if kind == "setup":
        # D moves to level, CLK rises value later
        changes = [Change("D", level, constrained, 0.0), Change("CLK", 1, related, value)]
        lead += [quick({"CLK": 0}, "CLK-", load)]
        step = Step(changes, abs(value) + window(constrained + related, load), "setup", timed=1)
        held = level
    elif kind == "hold":
        # CLK rises over a stored 1 - level, D moves to level value later
        changes = [Change("CLK", 1, related, 0.0), Change("D", level, constrained, value)]
        lead += [quick({"CLK": 0}, "CLK-", load)]
        step = Step(changes, abs(value) + window(constrained + related, load), "hold", timed=None)
        held = 1 - level
    elif kind == "hold capture":
        # CLK rises on D = 1 - level over a stored level, D moves to level value later
        changes = [Change("CLK", 1, related, 0.0), Change("D", level, constrained, value)]
        lead += [quick({"CLK": 0}, "CLK-", load), quick({"D": 1 - level}, "D", load)]
        step = Step(changes, abs(value) + window(constrained + related, load), "hold capture", timed=0)
        held = 1 - level
    elif kind == "pulse high":
        # a CLK pulse high of width value passes level from the master
        changes = [Change("CLK", 1, constrained, 0.0), Change("CLK", 0, constrained, value)]
        lead += [quick({"CLK": 0}, "CLK-", load), quick({"D": level}, "D", load)]
        step = Step(changes, value + window(constrained, load), "pulse high", timed=0)
        held = level
    elif kind == "pulse low":
        # a CLK pulse low of width value lets the master take level
        changes = [Change("CLK", 0, constrained, 0.0), Change("CLK", 1, constrained, value)]
        lead += [quick({"D": level}, "D", load)]
        step = Step(changes, value + window(constrained, load), "pulse low", timed=1)
        held = level
    else:
        raise CrosspointError(f"{arcs.where(runner.bench.cell, kind, runner.corner.name)}: "
                              "not a constraint of the flip-flop")
    outcomes, _ = runner.run(f"{kind} of D {'rising' if level else 'falling'}", start, [step], load,
                             keep=kind == "hold", judged=0, after=lead)
    return outcomes[-1], {"Q": held, "QN": 1 - held}


def flop(bench, corner):
    runner = Runner(bench, FlopLogic(), corner)
    found = {"timing": [], "constraints": [], "power": [], "leakage": [], "pins": {}, "counts": {}}

    # CLK to Q and QN, rising edge
    clocked = arcs.grid(runner, "CLK to Q", FLOP_START, flop_write_plan, lead=3)
    found["timing"] += [timing(pin, "CLK", "rising_edge", "non_unate", None, clocked[(pin, 1)], clocked[(pin, 0)])
                        for pin in ("Q", "QN")]
    found["power"] += [power(pin, "CLK", None, clocked[(pin, 1)]["energy"], clocked[(pin, 0)]["energy"])
                       for pin in ("Q", "QN")]

    # setup and hold of D against CLK rising, least CLK pulse high and low
    setup_and_hold(runner, found, "CLK", "rising", flop_trial, FLOP_VARIANTS, FLOP_WRITTEN)
    widths = {"rise_constraint": pulse_widths(runner, found, "pulse high", flop_trial),
              "fall_constraint": pulse_widths(runner, found, "pulse low", flop_trial)}
    found["constraints"].append({"pin": "CLK", "related": "CLK", "type": "min_pulse_width", "tables": widths})

    # input power, outputs quiet: CLK low over a stored 0
    settled = [store(0), quick({"CLK": 0}, "CLK-")]
    found["power"] += [input_power(runner, pin, FLOP_START, settled) for pin in ("D", "CLK")]

    # pin capacitance in every state of the other input and the stored bit
    found["pins"]["D"] = capacitances(runner, "D", flop_capacitance_plans("D"))
    found["pins"]["CLK"] = capacitances(runner, "CLK", flop_capacitance_plans("CLK"))

    # leakage in each state, by operating point from the stored level, set
    # in both loops, which the outputs do not feed
    for data, clock, stored in itertools.product((0, 1), repeat=3):
        when = condition({"D": data, "CLK": clock, "Q": stored})
        found["leakage"].append(leakage_state(bench, corner, {"D": data, "CLK": clock},
                                              {"Q": stored, "QN": 1 - stored}, when,
                                              inside={"ma": stored, "mb": 1 - stored,
                                                      "sa": 1 - stored, "sb": stored}))
    found["counts"]["transients"] = bench.transients
    return found


# ----------------------------------------------------------------------------
# MUX4C_X1
# ----------------------------------------------------------------------------

DATA = ("A0", "A1", "A2", "A3")


def mux_arc(runner, found, related, base, sides, when, sense):
    """Slowest side state at the typical point, then the grid for it, for each output edge.

    A state that is slowest for one edge only is run for that edge alone.
    """
    states = list(itertools.product((0, 1), repeat=len(sides)))
    arc = f"{related} to X when {when}"
    delays = arcs.side_delays(runner, arc, base, sides, related, states)
    try:
        picked = arcs.slowest_states(delays, [("X", 1), ("X", 0)])
    except CrosspointError as error:
        raise CrosspointError(f"{arcs.where(runner.bench.cell, arc, runner.corner.name)}: {error}") from None
    grids = {}
    for state in dict.fromkeys(picked.values()):
        start = dict(base) | dict(zip(sides, state))
        edges = [key for key, chosen in picked.items() if chosen == state]
        if len(edges) == 1:
            grids[state] = arcs.edge_grid(runner, arc, start, related, edges[0])
        else:
            grids[state] = arcs.grid(runner, arc, start,
                                     lambda slew, load: toggles(related, base[related], slew, load, related))
    rise, fall = grids[picked[("X", 1)]][("X", 1)], grids[picked[("X", 0)]][("X", 0)]
    side = {"pins": list(sides), "rise": list(picked[("X", 1)]), "fall": list(picked[("X", 0)]),
            "delays": [[list(state), values[("X", 1)], values[("X", 0)]] for state, values in delays.items()]}
    found["timing"].append(timing("X", related, "combinational", sense, when, rise, fall) | {"side": side})
    found["power"].append(power("X", related, when, rise["energy"], fall["energy"]))


def every_state(pin, base, per_run=4):
    """Plans that toggle pin in each state of the other inputs, per_run states a transient.

    Within a transient, quick steps move the other inputs from one state to
    the next. A few states a run keep each input's PWL inside the length of
    an ngspice command (see ngspice.LONGEST).
    """
    fast, light = QUICK * NS, LOADS[0] * PF
    sides = [other for other in base if other != pin]
    states = [dict(zip(sides, levels)) for levels in itertools.product((0, 1), repeat=len(sides))]
    plans = []
    for first in range(0, len(states), per_run):
        chunk = states[first:first + per_run]
        start = dict(base) | chunk[0]
        plan, current = [], dict(start)
        for state in chunk:
            wanted = {other: level for other, level in state.items() if current[other] != level}
            if wanted:
                plan.append(quick(wanted, f"side {condition(state)}", light))
                current.update(wanted)
            plan += toggles(pin, base[pin], fast, light, pin, condition(state))
        plans.append((start, plan))
    return plans


def mux4(bench, corner):
    runner = Runner(bench, MuxLogic(), corner)
    found = {"timing": [], "constraints": [], "power": [], "leakage": [], "pins": {}, "counts": {}}
    zeros = dict.fromkeys(("A0", "A1", "A2", "A3", "S0", "S1"), 0)

    # data arcs, selects static
    for index, pin in enumerate(DATA):
        selects = {"S0": index & 1, "S1": index >> 1}
        sides = tuple(other for other in DATA if other != pin)
        mux_arc(runner, found, pin, zeros | selects, sides, condition(selects), "positive_unate")

    # select arcs, the two data inputs that it chooses between unequal
    for select, other in (("S0", "S1"), ("S1", "S0")):
        for held in (0, 1):
            pair = [f"A{2 * held + bit}" if select == "S0" else f"A{held + 2 * bit}" for bit in (0, 1)]
            sides = tuple(pin for pin in DATA if pin not in pair)
            for low, high, sense in ((0, 1, "positive_unate"), (1, 0, "negative_unate")):
                fixed = {other: held, pair[0]: low, pair[1]: high}
                mux_arc(runner, found, select, zeros | fixed, sides, condition(fixed), sense)

    # input power, output quiet: data unselected, selects between equal data
    for index, pin in enumerate(DATA):
        unselected = {"S0": 1 - (index & 1), "S1": index >> 1}
        found["power"].append(input_power(runner, pin, zeros | unselected))
    found["power"] += [input_power(runner, "S0", zeros), input_power(runner, "S1", zeros)]

    # pin capacitance in every state of the other five inputs
    for pin in MUX_VIEW["inputs"]:
        found["pins"][pin] = capacitances(runner, pin, every_state(pin, zeros))

    # leakage at every input state, by operating point
    for levels in itertools.product((0, 1), repeat=6):
        state = dict(zip(("S1", "S0", "A3", "A2", "A1", "A0"), levels))
        output = MuxLogic().evaluate(state, None)[0]
        found["leakage"].append(leakage_state(bench, corner, state, output, condition(state), nodeset=False))
    found["counts"]["transients"] = bench.transients
    return found


# ----------------------------------------------------------------------------
# TBUFC_X2
# ----------------------------------------------------------------------------

BUFFER_START = {"A": 0, "EN": 1}

# A disable arc is timed from EN's 50% point to a 10% move of Z, which a
# resistor pulls towards the other rail (Liberty's 0 to Z and 1 to Z).
# 100 kOhm is 40 times the output stage's on resistance at slow (2.5 kOhm),
# so a driven Z sits within 2.5% of its rail, and it moves a released Z
# into 300 fF by 10% in about 3.5 ns of a 14.5 ns window, which would allow
# up to about 460 kOhm. The pull's RC makes most of a heavy-load entry, so
# the figure errs late, the safe side for a handover between two drivers.
PULL = 100e3
MOVE = 0.10

# A driven Z further than this from its rail means the pull, not the
# release, would make most of the timed move.
HELD = 0.05


class BufferLogic:
    """Z follows A while EN is high and floats, judged at no level, while EN is low."""

    def initial(self, start):
        return None

    def evaluate(self, levels, state):
        return {"Z": _level(levels, "A") if _level(levels, "EN") else None}, state


class DrivenLogic:
    """A bench whose outputs are all driven by sources: nothing to judge."""

    def initial(self, start):
        return None

    def evaluate(self, levels, state):
        return {}, state


def enable_arc(level):
    return f"EN to Z enabling {level}"


def disable_arc(level):
    return f"EN to Z releasing {level}"


def at_point(slew, load):
    return f"at {slew / NS:g} ns and {load / PF * 1000:g} fF"


def enable_edge(runner, level, slew, load, held=None):
    """(outcome, loads) of EN rising onto A = level, Z held at held (default: the other rail) until then.

    Z floats while EN is low, so the operating point is found with Z held
    at the other rail by .ic and then let go, which is where signoff's
    re-simulation starts an enabled output. Held at level, Z would not
    move and no edge would be timed, so such a start is refused.
    """
    held = 1 - level if held is None else held
    if held == level:
        raise CrosspointError(f"{arcs.where(runner.bench.cell, enable_arc(level), runner.corner.name)}: "
                              f"Z must start at {1 - level}, the rail opposite to its final level, not at {held}")
    step = Step([Change("EN", 1, slew)], window(slew, load), f"EN+ drives {level}", measure=True)
    with runner.bench.measuring("delay and slew"):
        outcomes, loads = runner.run(enable_arc(level), {"A": level, "EN": 0}, [step], load,
                                     conditions=runner.bench.initial({"Z": held}), starts={"Z": held})
    if outcomes[0].switched != {"Z": level}:
        raise CrosspointError(f"{arcs.where(runner.bench.cell, enable_arc(level), runner.corner.name)} "
                              f"{at_point(slew, load)}: Z does not move from {held} to {level}")
    return outcomes[0], loads


def release(waves, edge, pin, level, begin, end):
    """Time from edge's 50% point to a MOVE of pin off the rail of level, within [begin, end]."""
    away = abs(waves.at(pin, begin) / waves.vdd - level)
    if away > HELD:
        raise MeasureError(f"{pin} sits {away:.1%} of VDD off its rail while driven, more than {HELD:.0%}; "
                           "the pull is too strong")
    found = waves.crossings(pin, 1 - MOVE if level else MOVE, not level, begin, end)
    if not found:
        moved = waves.departure(pin, level, begin, end)
        raise MeasureError(f"{pin} moves {moved:.2%} of VDD by the window's end at {end / NS:.4g} ns, short of "
                           f"{MOVE:.0%}; the pull is too weak")
    return found[-1] - edge.time


def disable_edge(runner, level, slew, load, pull=PULL):
    """Time from EN falling under A = level to a MOVE of Z, pulled to the other rail through pull ohms."""
    bench, arc = runner.bench, disable_arc(level)
    step = Step([Change("EN", 0, slew)], window(slew, load), f"EN- releases {level}", timed=None)
    with bench.measuring("three-state disable"):
        outcomes, _ = runner.run(arc, {"A": level, "EN": 1}, [step], load, keep=True,
                                 conditions=bench.pull("Z", 1 - level, pull))
    outcome = outcomes[0]
    try:
        return release(outcome.waves, outcome.edges[0], "Z", level, outcome.begin, outcome.end)
    except CrosspointError as error:
        raise CrosspointError(f"{arcs.where(bench.cell, arc, runner.corner.name)} {at_point(slew, load)}, "
                              f"pull {pull / 1e3:g} kOhm: {error}") from None


def point_tables(measure):
    """{name: table over slews and loads} from measure(slew, load), {name: value}, at every grid point."""
    tables = {}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            for name, value in measure(slew * NS, load * PF).items():
                tables.setdefault(name, [[None] * len(LOADS) for _ in SLEWS])[row][column] = value
    return tables


def enable_tables(runner, level):
    def measure(slew, load):
        outcome, loads = enable_edge(runner, level, slew, load)
        return {"delay": outcome.delay["Z"], "slew": outcome.slew["Z"],
                "energy": arcs.internal(outcome, loads, runner.bench.vdd)["Z"]}

    return point_tables(measure)


def disable_tables(runner, level):
    """Delay tables of releasing level; the transition tables repeat them.

    Z floats after the edge and has no slew of its own. The kit's
    sg13g2_ebufn_2 fills the transition tables of its disable arc with the
    disable delays, and so does this one, so a timing tool that takes a
    slew from the arc gets one of the arc's own size and not the pull's RC.
    """
    return point_tables(lambda slew, load: dict.fromkeys(("delay", "slew"), disable_edge(runner, level, slew, load)))


def enable_capacitance_plans():
    """EN toggled with Z at A's level, and rising onto each A with Z at the other rail, each edge named by A and Z.

    Z keeps its level while it floats, so it names the state of an EN edge
    as Q does that of a latch's WE edge.
    """
    fast, light = QUICK * NS, LOADS[0] * PF

    def edge(level, state):
        return Step([Change("EN", level, fast)], window(fast, light), f"EN{'-+'[level]} {state}", measure=True,
                    state=state)

    plan = [edge(0, "!A&!Z"), edge(1, "!A&!Z"), quick({"A": 1}, "A high", light),
            edge(0, "A&Z"), edge(1, "A&Z"), edge(0, "A&Z"), quick({"A": 0}, "A low, Z floating at 1", light),
            edge(1, "!A&Z"), edge(0, "!A&!Z"), quick({"A": 1}, "A high, Z floating at 0", light),
            edge(1, "A&!Z")]
    return [(BUFFER_START, plan)]


def off_plans():
    """Z toggled by a source with the driver off, at A low and then at A high."""
    fast, light = QUICK * NS, LOADS[0] * PF
    plan = (toggles("Z", 0, fast, light, "Z", "!A&!EN") + [quick({"A": 1}, "A high", light)]
            + toggles("Z", 0, fast, light, "Z", "A&!EN"))
    return [({"A": 0, "EN": 0, "Z": 0}, plan)]


def tbuf(bench, corner):
    runner = Runner(bench, BufferLogic(), corner)
    found = {"timing": [], "constraints": [], "power": [], "leakage": [], "pins": {}, "counts": {}}

    # A to Z, EN high
    through = arcs.grid(runner, "A to Z", BUFFER_START, lambda slew, load: toggles("A", 0, slew, load, "A"))
    found["timing"].append(timing("Z", "A", "combinational", "positive_unate", None, through[("Z", 1)],
                                  through[("Z", 0)]))
    found["power"].append(power("Z", "A", None, through[("Z", 1)]["energy"], through[("Z", 0)]["energy"]))

    # EN to Z enabling each level, Z from the other rail
    enabled = {level: enable_tables(runner, level) for level in (1, 0)}
    found["timing"].append(timing("Z", "EN", "three_state_enable", "positive_unate", None, enabled[1], enabled[0]))
    found["power"].append(power("Z", "EN", None, enabled[1]["energy"], enabled[0]["energy"]))

    # EN to Z releasing each level: cell_rise is 0 to Z, cell_fall 1 to Z
    released = {level: disable_tables(runner, level) for level in (0, 1)}
    found["timing"].append(timing("Z", "EN", "three_state_disable", "negative_unate", None, released[0],
                                  released[1]))

    # input power, output quiet: A with Z floating, EN with Z at A's level,
    # A low, where EN's rise and fall cost more than at A high
    found["power"].append(input_power(runner, "A", BUFFER_START, [quick({"EN": 0}, "EN- floats Z")]))
    found["power"].append(input_power(runner, "EN", BUFFER_START))

    # pin capacitance in every state of the other input (and Z for EN), Z's with the driver off
    found["pins"]["A"] = capacitances(runner, "A", every_state("A", BUFFER_START))
    found["pins"]["EN"] = capacitances(runner, "EN", enable_capacitance_plans())
    with bench.driving("Z") as driven:
        found["pins"]["Z"] = capacitances(Runner(driven, DrivenLogic(), corner), "Z", off_plans())

    # leakage driving 1 and 0, and off at A low and high with Z left floating
    for levels in ({"A": 1, "EN": 1}, {"A": 0, "EN": 1}, {"A": 0, "EN": 0}, {"A": 1, "EN": 0}):
        outputs = {pin: level for pin, level in BufferLogic().evaluate(levels, None)[0].items() if level is not None}
        found["leakage"].append(leakage_state(bench, corner, levels, outputs, condition(levels), nodeset=False))
    found["counts"]["transients"] = bench.transients
    return found


# ----------------------------------------------------------------------------
# Cells of the library
# ----------------------------------------------------------------------------

LATCH_VIEW = {"inputs": ["D", "WE"], "outputs": ["Q", "QN"], "clock": ["WE"],
              "functions": {"Q": "IQ", "QN": "IQN"},
              "latch": {"names": ["IQ", "IQN"], "data_in": "D", "enable": "WE"}}
FLOP_VIEW = {"inputs": ["D", "CLK"], "outputs": ["Q", "QN"], "clock": ["CLK"],
             "functions": {"Q": "IQ", "QN": "IQN"}, "latch": None,
             "ff": {"names": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}}
MUX_VIEW = {"inputs": ["A0", "A1", "A2", "A3", "S0", "S1"], "outputs": ["X"], "clock": [],
            "functions": {"X": "(A0*!S0*!S1)+(A1*S0*!S1)+(A2*!S0*S1)+(A3*S0*S1)"}, "latch": None}
TBUF_VIEW = {"inputs": ["A", "EN"], "outputs": ["Z"], "clock": [], "functions": {"Z": "A"},
             "three_state": {"Z": "!EN"}, "latch": None}

CELLS = {
    "CFGLATCH_X1": (latch, LATCH_VIEW),
    "CFGDFF_X1":   (flop, FLOP_VIEW),
    "MUX4C_X1":    (mux4, MUX_VIEW),
    "TBUFC_X2":    (tbuf, TBUF_VIEW),
}


def known(names):
    wrong = [name for name in names if name not in CELLS]
    if wrong:
        raise CrosspointError(f"not a cell of the library: {', '.join(wrong)} (cells: {', '.join(CELLS)})")
    return list(names)
