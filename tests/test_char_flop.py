# ============================================================================
# test_char_flop.py : flip-flop logic, trials and pulse-width pick
# ============================================================================

from contextlib import nullcontext
from types import SimpleNamespace

import pytest

from crosspoint.char import arcs, cells, steps
from crosspoint.char.bench import Bench, subcircuit_text
from crosspoint.char.cells import FLOP_START, ConstraintTrials, FlopLogic, flop_trial, widest
from crosspoint.char.steps import Outcome
from crosspoint.errors import CrosspointError

NS = 1e-9
SLEW = 0.0966e-9
LOAD = 1e-15
EARLY = {"Q": 161e-12, "QN": 246e-12}
KINDS = ("setup", "hold", "hold capture", "pulse high", "pulse low")


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def walk(start, changes):
    """Q after each change of the levels, through FlopLogic."""
    logic = FlopLogic()
    levels, state, seen = dict(start), logic.initial(start), []
    for change in changes:
        levels.update(change)
        outputs, state = logic.evaluate(levels, state)
        assert outputs["QN"] == (None if outputs["Q"] is None else 1 - outputs["Q"])
        seen.append(outputs["Q"])
    return seen


def test_flop_takes_d_on_the_rising_clock_only():
    seen = walk({"D": 0, "CLK": 0}, [{"D": 1}, {"CLK": 1}, {"D": 0}, {"CLK": 0}, {"D": 1}, {"D": 0}, {"CLK": 1}])

    assert seen == [None, 1, 1, 1, 1, 1, 0]


def test_flop_started_with_the_clock_high_waits_for_a_rising_edge():
    seen = walk({"D": 1, "CLK": 1}, [{"D": 0}, {"CLK": 0}, {"CLK": 1}])

    assert seen == [None, None, 0]


def test_flop_takes_d_as_it_is_after_a_step_that_moves_both():
    assert walk({"D": 0, "CLK": 0}, [{"D": 1, "CLK": 1}]) == [1]


@pytest.mark.parametrize("levels, said", [
    ({"D": 1}, "CLK is None"),
    ({"D": 1, "CLK": 2}, "CLK is 2"),
    ({"D": "1", "CLK": 1}, "D is '1'"),
    ({"CLK": 1}, "D is None"),
])
def test_flop_logic_refuses_missing_or_garbled_levels(levels, said):
    with pytest.raises(CrosspointError, match=said):
        FlopLogic().evaluate(levels, (None, 0))


def test_flop_logic_refuses_a_start_without_the_clock():
    with pytest.raises(CrosspointError, match="CLK is None"):
        FlopLogic().initial({"D": 0})


# ----------------------------------------------------------------------------
# Trial plans
# ----------------------------------------------------------------------------

class Recorder:
    """A runner that keeps each trial's plan, lead-up first, and answers from a rule on the trial's offset.

    rule(value) gives (final Q, {output: delay}, {output: departure}); with
    kind set, rule(value, kind) is called instead. A plan's lead-up counts
    as judged, as Runner.lead judges it.
    """

    def __init__(self, rule=None, kind=False):
        self.bench = SimpleNamespace(cell="CFGDFF_X1", measuring=lambda kind: nullcontext())
        self.corner = SimpleNamespace(name="typ")
        self.logic = FlopLogic()
        self.rule = rule or (lambda value: (None, {}, {}))
        self.kind = kind
        self.plans = []
        self.references = {}

    def run(self, arc, start, plan, load, keep=False, judged=None, largest_step=None, after=()):
        self.plans.append((start, list(after) + list(plan), len(after) + (judged or 0)))
        value = plan[-1].changes[1].offset
        final, delays, departures = self.rule(value, plan[-1].name) if self.kind else self.rule(value)
        after = {"Q": final, "QN": None if final is None else 1 - final}
        waves = SimpleNamespace(departure=lambda pin, level, begin, end: departures[pin])
        last = Outcome(plan[-1], [], 0.0, 1.0 * NS, {}, after, delay=dict(delays), waves=waves)
        return [None] * (len(plan) - 1) + [last], {}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("level", [1, 0])
def test_trial_stores_the_level_it_moves_from_and_is_a_legal_sequence(kind, level):
    runner = Recorder()
    stored = level if kind == "hold capture" else 1 - level

    flop_trial(runner, kind, level, SLEW, SLEW, 80e-12, LOAD)

    start, plan, judged = runner.plans[0]
    assert start == {"D": stored, "CLK": 0}
    assert [(change.pin, change.level) for change in plan[0].changes] == [("CLK", 1)]
    assert judged == len(plan) - 1
    # the judged steps leave the bit stored and CLK low or about to fall
    levels, state = dict(start), runner.logic.initial(start)
    for step in plan[:judged]:
        levels.update({change.pin: change.level for change in step.changes})
        outputs, state = runner.logic.evaluate(levels, state)
    assert outputs["Q"] == stored
    steps.sequence(start, plan, {"Q": LOAD, "QN": LOAD}, kind)


@pytest.mark.parametrize("kind, first, second, timed", [
    ("setup", ("D", None), ("CLK", 1), 1),
    ("hold", ("CLK", 1), ("D", None), None),
    ("hold capture", ("CLK", 1), ("D", None), 0),
    ("pulse high", ("CLK", 1), ("CLK", 0), 0),
    ("pulse low", ("CLK", 0), ("CLK", 1), 1),
])
def test_trial_times_the_clock_rise(kind, first, second, timed):
    runner = Recorder()

    for level in (1, 0):
        flop_trial(runner, kind, level, SLEW, 2 * SLEW, 80e-12, LOAD)
        last = runner.plans[-1][1][-1]
        changes = [(change.pin, change.level if change.pin == "CLK" else None) for change in last.changes]
        assert changes == [first, second]
        assert last.changes[0].offset == 0.0 and last.changes[1].offset == 80e-12
        assert last.timed == timed
        if timed is not None:
            assert (last.changes[timed].pin, last.changes[timed].level) == ("CLK", 1)


@pytest.mark.parametrize("kind", ["setup", "pulse high", "pulse low"])
def test_trial_ends_with_the_new_level_held(kind):
    _, held = flop_trial(Recorder(), kind, 1, SLEW, SLEW, 80e-12, LOAD)

    assert held == {"Q": 1, "QN": 0}


@pytest.mark.parametrize("kind", ["hold", "hold capture"])
def test_hold_trials_end_with_the_level_before_d_moves(kind):
    runner = Recorder()

    _, held = flop_trial(runner, kind, 1, SLEW, SLEW, 80e-12, LOAD)

    assert held == {"Q": 0, "QN": 1}
    # D is 0 at the CLK rise: a hold capture writes 0 over a stored 1
    start, plan, _ = runner.plans[0]
    levels = dict(start)
    for step in plan[:-1]:
        levels.update({change.pin: change.level for change in step.changes})
    assert levels == {"D": 0, "CLK": 0}


def test_trial_of_an_unknown_kind_is_refused():
    with pytest.raises(CrosspointError, match="CFGDFF_X1 recovery at typ: not a constraint of the flip-flop"):
        flop_trial(Recorder(), "recovery", 1, SLEW, SLEW, 80e-12, LOAD)


# ----------------------------------------------------------------------------
# Trial outcomes
# ----------------------------------------------------------------------------

def pushed(factor_q, factor_qn, captured=True):
    """Early delays for an early trial (offset over 1 ns), the delays times the factors otherwise."""
    def rule(value):
        if value > 1 * NS:
            return 1, dict(EARLY), {}
        return (1 if captured else 0), {"Q": EARLY["Q"] * factor_q, "QN": EARLY["QN"] * factor_qn}, {}
    return rule


@pytest.mark.parametrize("kind", ["setup", "hold capture", "pulse high", "pulse low"])
@pytest.mark.parametrize("factor_q, factor_qn, passes", [
    (1.0999, 1.0999, True),
    (1.1001, 1.0, False),
    (1.0, 1.1001, False),
])
def test_pushout_just_inside_and_just_past_ten_percent(kind, factor_q, factor_qn, passes):
    # every trial here must end with Q at 1: a hold capture writes 1 - level
    level = 0 if kind == "hold capture" else 1
    trials = ConstraintTrials(Recorder(pushed(factor_q, factor_qn)), kind, level, (LOAD,), flop_trial)

    assert trials.passes(SLEW, SLEW, 0.2 * NS) is passes
    assert trials.early[(kind, level, SLEW, SLEW, LOAD)] == EARLY


@pytest.mark.parametrize("kind", ["setup", "hold capture", "pulse high", "pulse low"])
def test_trial_not_captured_fails_however_fast(kind):
    level = 0 if kind == "hold capture" else 1
    trials = ConstraintTrials(Recorder(pushed(0.5, 0.5, captured=False)), kind, level, (LOAD,), flop_trial)

    assert trials.passes(SLEW, SLEW, 0.2 * NS) is False


@pytest.mark.parametrize("departure, kept, passes", [
    (0.0999, True, True),
    (0.1001, True, False),
    (0.0, False, False),
])
@pytest.mark.parametrize("pin", ["Q", "QN"])
def test_hold_departure_just_inside_and_just_past_ten_percent(pin, departure, kept, passes):
    def rule(value):
        return (0 if kept else 1), {}, {"Q": 0.0, "QN": 0.0} | {pin: departure}

    trials = ConstraintTrials(Recorder(rule), "hold", 1, (LOAD,), flop_trial)

    assert trials.passes(SLEW, SLEW, 0.05 * NS) is passes


def both(capture, departure):
    """A rule for the two hold variants: the capture's push-out factor, the quiet trial's departure."""
    def rule(value, name):
        if name == "hold capture":
            if value > 1 * NS:
                return 0, dict(EARLY), {}
            return 0, {pin: delay * capture for pin, delay in EARLY.items()}, {}
        return 0, {}, {"Q": departure, "QN": 0.0}
    return rule


@pytest.mark.parametrize("capture, departure, passes", [
    (1.0999, 0.0999, True),
    (1.1001, 0.0999, False),
    (1.0999, 0.1001, False),
])
def test_flop_hold_passes_only_when_both_variants_pass(capture, departure, passes):
    runner = Recorder(both(capture, departure), kind=True)
    trials = ConstraintTrials(runner, "hold", 1, (LOAD,), flop_trial, cells.FLOP_VARIANTS["hold"])

    assert trials.passes(SLEW, SLEW, 0.05 * NS) is passes
    names = [plan[-1].name for _, plan, _ in runner.plans]
    # the capture first, with its reference, and the quiet trial only after a passing capture
    assert names == ["hold capture", "hold capture"] + (["hold"] if capture < 1.1 else [])
    assert trials.count == len(names)


def test_latch_hold_is_its_own_single_variant():
    trials = ConstraintTrials(Recorder(), "hold", 1, (LOAD,))

    assert trials.variants == ("hold",) and trials.trial is cells.constraint_trial


def test_relaxed_setup_not_stored_is_an_error():
    trials = ConstraintTrials(Recorder(lambda value: (0, dict(EARLY), {})), "setup", 1, (LOAD,), flop_trial)

    with pytest.raises(CrosspointError, match="CFGDFF_X1 setup at typ: the cell does not store 1 at a relaxed 1772 ps"):
        trials.passes(SLEW, SLEW, 0.2 * NS)


def test_relaxed_hold_capture_not_stored_is_an_error():
    trials = ConstraintTrials(Recorder(lambda value: (1, dict(EARLY), {})), "hold", 1, (LOAD,), flop_trial,
                              ("hold capture",))

    with pytest.raises(CrosspointError, match="CFGDFF_X1 hold capture at typ: the cell does not store 0 at a relaxed"):
        trials.passes(SLEW, SLEW, 0.05 * NS)


class LoadRecorder(Recorder):
    """A Recorder whose rule also sees the load of each run, rule(value, load)."""

    def __init__(self, rule):
        super().__init__()
        self.load_rule = rule
        self.loads = []

    def run(self, arc, start, plan, load, **options):
        self.loads.append(load)
        self.rule = lambda value: self.load_rule(value, load)
        return super().run(arc, start, plan, load, **options)


def pushed_at(heavy, factor):
    """Early delays at every load and for an early trial, the delays times factor at the heavy load."""
    def rule(value, load):
        if value > 1 * NS or load != heavy:
            return 1, dict(EARLY), {}
        return 1, {pin: delay * factor for pin, delay in EARLY.items()}, {}
    return rule


@pytest.mark.parametrize("loads", [(1e-15, 39e-15), (39e-15, 1e-15)])
@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False)])
def test_value_must_pass_at_every_load_in_either_order(loads, factor, passes):
    runner = LoadRecorder(pushed_at(39e-15, factor))
    trials = ConstraintTrials(runner, "setup", 1, loads, flop_trial)

    assert trials.passes(SLEW, SLEW, 0.2 * NS) is passes
    # each load run has its own early-data reference, and a failing load ends the value
    assert set(runner.loads) == (set(loads) if passes or loads[-1] == 39e-15 else {39e-15})
    assert all(trials.early[("setup", 1, SLEW, SLEW, load)] == EARLY for load in runner.loads)


def test_failing_load_tried_first_stops_the_value():
    runner = LoadRecorder(pushed_at(39e-15, 1.2))
    trials = ConstraintTrials(runner, "pulse high", 1, (39e-15, 1e-15, 300e-15), flop_trial)

    assert trials.passes(SLEW, SLEW, 0.2 * NS) is False
    assert set(runner.loads) == {39e-15}


def test_hold_that_keeps_the_bit_runs_at_the_lightest_load_only():
    runner = LoadRecorder(lambda value, load: (0, dict(EARLY), {"Q": 0.0, "QN": 0.0}))
    trials = ConstraintTrials(runner, "hold", 1, (39e-15, 1e-15, 300e-15), flop_trial)

    assert trials.passes(SLEW, SLEW, 0.05 * NS) is True
    assert runner.loads == [1e-15]


def test_hold_capture_runs_at_every_load_and_the_kept_bit_at_the_lightest():
    def rule(value, load):
        return 0, dict(EARLY), {"Q": 0.0, "QN": 0.0}

    runner = LoadRecorder(rule)
    trials = ConstraintTrials(runner, "hold", 1, (39e-15, 1e-15), flop_trial, cells.FLOP_VARIANTS["hold"])

    assert trials.passes(SLEW, SLEW, 0.05 * NS) is True
    names = [plan[-1].name for _, plan, _ in runner.plans]
    assert list(zip(names, runner.loads)) == [("hold capture", 39e-15), ("hold capture", 39e-15),
                                              ("hold capture", 1e-15), ("hold capture", 1e-15), ("hold", 1e-15)]


@pytest.mark.parametrize("loads", [(), (0.0,), (1e-15, -1e-15)])
def test_constraint_loads_must_be_positive(loads):
    with pytest.raises(CrosspointError, match="constraint loads"):
        ConstraintTrials(Recorder(), "setup", 1, loads, flop_trial)


def test_constraint_loads_are_the_table_loads():
    assert sorted(cells.CONSTRAINT_LOADS) == list(cells.LOADS)


def test_pulse_shorter_than_its_ramps_is_not_tried():
    runner = Recorder(pushed(1.0, 1.0))
    trials = ConstraintTrials(runner, "pulse low", 1, (LOAD,), flop_trial)

    # a 0.0966 ns slew ramps over 0.161 ns
    assert trials.passes(SLEW, SLEW, 0.160 * NS) is False
    assert runner.plans == [] and trials.count == 0
    assert trials.passes(SLEW, SLEW, 0.162 * NS) is True


# ----------------------------------------------------------------------------
# Pulse width: the larger of writing 1 and writing 0
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ones, zeros", [
    ([96.3e-12, 161.4e-12], [90.0e-12, 161.5e-12]),
    ([90.0e-12, 161.5e-12], [96.3e-12, 161.4e-12]),
])
def test_widest_takes_the_larger_at_each_slew_in_either_order(ones, zeros):
    assert widest(ones, zeros) == [96.3e-12, 161.5e-12]


@pytest.mark.parametrize("ones, zeros, said", [
    ([1e-10, 2e-10], [1e-10], "2 widths writing 1 against 1 writing 0"),
    ([1e-10], [None], "no delay"),
])
def test_widest_refuses_missing_widths(ones, zeros, said):
    with pytest.raises(CrosspointError, match=said):
        widest(ones, zeros)


# ----------------------------------------------------------------------------
# Capacitance plans and the lead-up CLK rise
# ----------------------------------------------------------------------------

def test_flop_plans_name_every_edge_of_the_pin_but_the_first_store():
    for pin, states in (("D", {"CLK&!Q", "!CLK&!Q", "CLK&Q", "!CLK&Q"}), ("CLK", {"!D&!Q", "D&Q", "D&!Q", "!D&Q"})):
        plans = cells.flop_capacitance_plans(pin)
        named = {step.state for _, plan in plans for step in plan if any(change.pin == pin for change in step.changes)}
        assert named - {""} == states
        for start, plan in plans:
            unnamed = [step for step in plan if not step.state and any(change.pin == pin for change in step.changes)]
            assert all(step is plan[0] and step.name.startswith("CLK+ stores") for step in unnamed)
            steps.sequence(start, plan, {"Q": LOAD, "QN": LOAD}, pin)


class Charges:
    """A runner whose every step draws the given charge from each input that it moves."""

    def __init__(self, charge):
        self.bench = SimpleNamespace(cell="CFGDFF_X1", vdd=1.2, measuring=lambda kind: nullcontext())
        self.corner = SimpleNamespace(name="typ")
        self.charge = charge

    def run(self, arc, start, plan, load, keep=False, judged=None, largest_step=None):
        made = []
        for step in plan:
            outcome = Outcome(step, [], 0.0, 1.0, {}, {})
            outcome.charge = {change.pin: self.charge for change in step.changes}
            made.append(outcome)
        return made, {}


def test_capacitance_leaves_out_the_unnamed_lead_up():
    plans = cells.flop_capacitance_plans("CLK")

    found = arcs.capacitance(Charges(1.2e-15), "CLK", plans)

    assert "" not in found
    assert found["D&!Q"] == {"rise": pytest.approx(1e-15), "fall": None}


def test_capacitance_with_no_named_edge_is_an_error():
    plan = [cells.store(0), arcs.quick({"CLK": 0}, "CLK-")]

    with pytest.raises(CrosspointError, match="CFGDFF_X1 CLK capacitance at typ: no rising or no falling edge"):
        arcs.capacitance(Charges(1.2e-15), "CLK", [(FLOP_START, plan)])


# ----------------------------------------------------------------------------
# Leakage: the master's loop set by nodeset
# ----------------------------------------------------------------------------

NETLIST = """* CFGDFF_X1, a few lines in the extracted format
.subckt CFGDFF_X1 D CLK Q QN VDD VSS
X0 mb ma VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 ma mb nk VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 D ma 1.0e-16
.ends CFGDFF_X1
"""


def bench_on(tmp_path, text):
    path = tmp_path / "CFGDFF_X1.spice"
    path.write_text(text)
    bench = Bench.__new__(Bench)
    bench.cell, bench.netlist, bench.inputs, bench.outputs = "CFGDFF_X1", path, ["D", "CLK"], ["Q", "QN"]
    return bench


def test_internal_nets_are_named_inside_the_instance(tmp_path):
    bench = bench_on(tmp_path, NETLIST)

    assert [bench._node(name) for name in ("Q", "CLK", "ma", "mb")] == ["q", "clk", "xdut.ma", "xdut.mb"]


@pytest.mark.parametrize("name", ["m", "sa", "a"])
def test_a_net_not_in_the_netlist_is_refused(tmp_path, name):
    bench = bench_on(tmp_path, NETLIST)

    with pytest.raises(CrosspointError, match=f"CFGDFF_X1: no net {name} inside"):
        bench._node(name)


def test_a_netlist_without_its_ends_is_refused(tmp_path):
    path = tmp_path / "CFGDFF_X1.spice"
    path.write_text(NETLIST.replace(".ends CFGDFF_X1\n", ""))

    with pytest.raises(CrosspointError, match="holds no .subckt CFGDFF_X1 with its .ends"):
        subcircuit_text(path, "CFGDFF_X1")


class Biased:
    """A bench whose operating point keeps the nodeset it was given and puts Q where told."""

    def __init__(self, q):
        self.cell, self.vdd, self.q, self.nodesets = "CFGDFF_X1", 1.2, q, []

    def operating_point(self, levels, nodeset=None):
        self.nodesets.append(nodeset)
        return 180e-12, {"Q": self.q, "QN": 1.2 - self.q}

    def measuring(self, kind):
        return nullcontext()


def test_leakage_sets_the_outputs_and_the_inside_nets():
    bench = Biased(1.2)

    found = cells.leakage_state(bench, SimpleNamespace(name="typ"), {"D": 0, "CLK": 1}, {"Q": 1, "QN": 0},
                                "!D&CLK&Q", inside={"ma": 1, "mb": 0})

    assert found == {"when": "!D&CLK&Q", "value": 180e-12}
    assert bench.nodesets == [{"Q": 1, "QN": 0, "ma": 1, "mb": 0}]


@pytest.mark.parametrize("volts", [0.13, 0.5])
def test_leakage_with_the_output_off_its_level_is_an_error(volts):
    with pytest.raises(CrosspointError, match="CFGDFF_X1 leakage at typ: Q is .* at D&CLK&!Q, not 0"):
        cells.leakage_state(Biased(volts), SimpleNamespace(name="typ"), {"D": 1, "CLK": 1}, {"Q": 0, "QN": 1},
                            "D&CLK&!Q", inside={"ma": 0, "mb": 1})
