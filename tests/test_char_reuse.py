# ============================================================================
# test_char_reuse.py : lead-ups, shared references, one-edge grids, profile
# ============================================================================

import json
import os
import subprocess
import sys
from contextlib import nullcontext
from pathlib import Path
from types import SimpleNamespace

import pytest

from crosspoint.char import arcs, cells
from crosspoint.char.bench import Bench
from crosspoint.char.corner import KINDS, profile_lines
from crosspoint.char.steps import Outcome
from crosspoint.errors import CrosspointError
from crosspoint.extracted import netlist

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "extracted"
SLEW = 0.0966e-9
LOAD = 1e-15
PS = 1e-12


# ----------------------------------------------------------------------------
# Against whole runs in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """What tests/cases/reuse.py finds, in a process of its own."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    for cell in ("CFGDFF_X1", "MUX4C_X1"):
        netlist(cell, NETLISTS)
    folder = tmp_path_factory.mktemp("reuse")
    environment = dict(os.environ, PYTHONPATH=f"{ROOT}{os.pathsep}{ROOT / 'tests'}")
    done = subprocess.run([sys.executable, "-m", "cases.reuse", str(NETLISTS), str(folder), pdk_root],
                          capture_output=True, text=True, env=environment, cwd=ROOT / "tests")
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout)


def test_trial_after_a_shared_lead_up_has_the_delay_of_the_whole_run(probe):
    # CFGDFF_X1 hold capture of D falling 0.2 ns after CLK, both slews 2.5074 ns
    found = probe["hold capture"]
    for pin in ("Q", "QN"):
        assert found["reused"][pin] == pytest.approx(found["whole"][pin], abs=0.2 * PS)


def test_an_operating_point_instead_of_the_lead_up_is_told_apart(probe):
    # a keeper stack's inner node keeps the charge of the lead-up, which an
    # operating point does not give, and CLK to Q comes out about 6 ps short
    found = probe["hold capture"]
    assert found["whole"]["Q"] - found["operating point"]["Q"] > 3 * PS


def test_a_lead_up_runs_once_for_the_trials_that_share_it(probe):
    # the lead-up, two trials after it, the whole run and the operating-point run
    assert probe["hold capture"]["transients"] == 5
    # the bench's own circuit, the lead-up's end state and the nodeset one
    assert probe["hold capture"]["circuits"] == 3


def test_one_edge_grid_agrees_with_the_toggles_second_step(probe):
    # MUX4C_X1 A0 falling at 0.0966 ns and 39 fF, from rest against 1.3 ns after a rise
    found = probe["mux fall"]
    assert found["single"] == pytest.approx(found["toggle"], rel=0.01)
    assert found["single slew"] == pytest.approx(found["toggle slew"], rel=0.01)


# ----------------------------------------------------------------------------
# Shared early-data references
# ----------------------------------------------------------------------------

class Answers:
    """A runner whose every trial passes with fixed delays; counts the trials by kind."""

    def __init__(self):
        self.bench = SimpleNamespace(cell="CFGDFF_X1", measuring=lambda kind: nullcontext())
        self.corner = SimpleNamespace(name="typ")
        self.references = {}
        self.kinds = []

    def trial(self, runner, kind, level, constrained, related, value, load):
        self.kinds.append(kind)
        held = {"Q": level if kind != "hold capture" else 1 - level}
        held["QN"] = 1 - held["Q"]
        outcome = Outcome(None, [], 0.0, 1e-9, {}, dict(held), delay={"Q": 100 * PS, "QN": 120 * PS})
        return outcome, held


def trials(runner, kind, level, written=cells.FLOP_WRITTEN):
    return cells.ConstraintTrials(runner, kind, level, (LOAD,), runner.trial, written=written)


def test_setup_of_d_rising_and_hold_capture_of_d_falling_share_a_reference():
    runner = Answers()

    trials(runner, "setup", 1).passes(SLEW, SLEW, 0.1e-9)
    trials(runner, "hold capture", 0).passes(SLEW, SLEW, 0.1e-9)

    # one reference for both, then each kind's own trial
    assert runner.kinds == ["setup", "setup", "hold capture"]


@pytest.mark.parametrize("kind, level, slews", [
    ("hold capture", 1, (SLEW, SLEW)),
    ("setup", 0, (SLEW, SLEW)),
    ("hold capture", 0, (SLEW, 2 * SLEW)),
    ("hold capture", 0, (2 * SLEW, SLEW)),
])
def test_a_reference_of_another_write_or_slew_is_run_again(kind, level, slews):
    runner = Answers()
    trials(runner, "setup", 1).passes(SLEW, SLEW, 0.1e-9)

    trials(runner, kind, level).passes(*slews, 0.1e-9)

    assert runner.kinds == ["setup", "setup", kind, kind]


def test_pulse_widths_keep_references_of_their_own():
    runner = Answers()
    trials(runner, "setup", 1).passes(SLEW, SLEW, 0.5e-9)

    trials(runner, "pulse high", 1).passes(SLEW, SLEW, 0.5e-9)

    assert runner.kinds == ["setup", "setup", "pulse high", "pulse high"]


def test_without_written_kinds_every_kind_keeps_its_own_reference():
    runner = Answers()
    trials(runner, "setup", 1, written=None).passes(SLEW, SLEW, 0.1e-9)

    trials(runner, "hold capture", 0, written=None).passes(SLEW, SLEW, 0.1e-9)

    assert runner.kinds == ["setup", "setup", "hold capture", "hold capture"]


# ----------------------------------------------------------------------------
# One-edge grids
# ----------------------------------------------------------------------------

@pytest.fixture
def grids(monkeypatch):
    """The start and the first step of every grid that edge_grid asks for."""
    asked = []

    def grid(runner, arc, start, plan, bound=None, lead=0):
        steps = plan(SLEW, LOAD)
        asked.append((start, [(change.pin, change.level) for step in steps for change in step.changes],
                      bound(SLEW, LOAD)))
        return {}

    monkeypatch.setattr(arcs, "grid", grid)
    return asked


MUX = SimpleNamespace(logic=cells.MuxLogic(), bench=SimpleNamespace(cell="MUX4C_X1"),
                      corner=SimpleNamespace(name="typ"))
ZEROS = dict.fromkeys(("A0", "A1", "A2", "A3", "S0", "S1"), 0)


@pytest.mark.parametrize("edge, level", [(("X", 1), 0), (("X", 0), 1)])
def test_one_edge_of_a_positive_arc_starts_where_the_step_makes_it(grids, edge, level):
    arcs.edge_grid(MUX, "A0 to X", ZEROS, "A0", edge)

    start, steps, bound = grids[0]
    assert start["A0"] == level and steps == [("A0", 1 - level)]
    # the largest step of the two-step toggle, a fiftieth of its length
    assert bound == pytest.approx((0.2e-9 + 2 * arcs.window(SLEW, LOAD)) / 50)


@pytest.mark.parametrize("edge, level", [(("X", 1), 1), (("X", 0), 0)])
def test_one_edge_of_a_negative_select_arc_starts_where_the_step_makes_it(grids, edge, level):
    # S0 chooses between A0 = 1 and A1 = 0, so X falls as S0 rises
    arcs.edge_grid(MUX, "S0 to X", ZEROS | {"A0": 1}, "S0", edge)

    start, steps, _ = grids[0]
    assert start["S0"] == level and steps == [("S0", 1 - level)]


def test_an_edge_that_the_pin_cannot_make_is_an_error(grids):
    # A1 is not selected, so it never moves X
    with pytest.raises(CrosspointError, match="MUX4C_X1 A1 to X at typ: no edge of A1 makes X rise"):
        arcs.edge_grid(MUX, "A1 to X", ZEROS, "A1", ("X", 1))
    assert grids == []


# ----------------------------------------------------------------------------
# Profile
# ----------------------------------------------------------------------------

def test_profile_rows_follow_the_kinds_and_name_operating_points():
    rows = profile_lines("typ", "CFGDFF_X1", {"leakage": {"runs": 8, "seconds": 0.4},
                                               "setup and hold": {"runs": 650, "seconds": 39.71}})

    assert rows == ["typ: CFGDFF_X1: profile setup and hold           650 transients          39.7 s",
                    "typ: CFGDFF_X1: profile leakage                    8 operating points     0.4 s"]
    assert KINDS.index("setup and hold") < KINDS.index("leakage")


def test_profile_of_an_unknown_kind_is_an_error():
    with pytest.raises(CrosspointError, match="CFGDFF_X1 profile at typ: unknown kind hold"):
        profile_lines("typ", "CFGDFF_X1", {"hold": {"runs": 1, "seconds": 0.1}})


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

class Listing:
    """An ngspice session whose setcirc lists the given titles, newest first."""

    def __init__(self, titles):
        self.titles, self.said = titles, []

    def command(self, text):
        self.said.append(text)
        if text == "setcirc":
            return ["List of circuits loaded:"] + [f"{number}\t{title}" for number, title in enumerate(self.titles, 1)]
        return []


def bench_with(titles):
    """A bench that has loaded its own circuit and one state circuit, and has the state circuit current."""
    made = Bench.__new__(Bench)
    made.cell, made.session, made.kind, made.profile = "CFGDFF_X1", Listing(titles), "other", {}
    made.titles = {(): "* CFGDFF_X1 characterisation bench, corner typ",
                   (".ic v(q)=0",): "* CFGDFF_X1 characterisation bench, corner typ, state 1"}
    made.current = (".ic v(q)=0",)
    return made


def test_a_circuit_is_found_again_by_its_title():
    made = bench_with(["* cfgdff_x1 characterisation bench, corner typ, state 1",
                       "* cfgdff_x1 characterisation bench, corner typ"])

    made._select()

    assert made.session.said[-1] == "setcirc 2" and made.current == ()


@pytest.mark.parametrize("titles, count", [
    (["* cfgdff_x1 characterisation bench, corner typ, state 1"], 0),
    (["* cfgdff_x1 characterisation bench, corner typ"] * 2, 2),
])
def test_a_circuit_missing_or_listed_twice_is_an_error(titles, count):
    made = bench_with(titles)

    with pytest.raises(CrosspointError, match=f"CFGDFF_X1: ngspice holds {count} circuits titled"):
        made._select()
    assert made.current == (".ic v(q)=0",)


@pytest.mark.parametrize("before, fails", [({"Q": 1, "QN": 0}, False), ({"Q": 0, "QN": 1}, True),
                                           ({"Q": None, "QN": 0}, True)])
def test_outputs_must_start_where_the_lead_up_left_them(monkeypatch, before, fails):
    bench = SimpleNamespace(cell="CFGDFF_X1", outputs=["Q", "QN"])
    runner = arcs.Runner(bench, cells.FlopLogic(), SimpleNamespace(name="typ"))
    monkeypatch.setattr(runner, "lead", lambda arc, start, steps, load: (
        {"D": 1, "CLK": 0}, (1, 0), (".ic v(q)=1.2",), {"Q": 1, "QN": 0}))
    step = arcs.quick({"D": 0}, "D-")
    outcome = Outcome(step, [], 0.0, 1e-9, dict(before), {"Q": 1, "QN": 0})
    monkeypatch.setattr(arcs.stepping, "run", lambda *args, **kwargs: [outcome])

    if fails:
        with pytest.raises(CrosspointError, match="CFGDFF_X1 trial at typ: Q starts at .*, not at 1 where the "
                                                  "lead-up left it"):
            runner.run("trial", {"D": 0, "CLK": 0}, [step], LOAD, judged=0, after=[cells.store(1)])
    else:
        outcomes, _ = runner.run("trial", {"D": 0, "CLK": 0}, [step], LOAD, judged=0, after=[cells.store(1)])
        assert outcomes == [outcome]
