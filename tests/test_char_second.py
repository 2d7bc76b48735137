# ============================================================================
# test_char_second.py : the second simulation's plan, reading, sums and bound
# ============================================================================

import numpy as np
import pytest

from crosspoint.char import second
from crosspoint.char.corners import Corner
from crosspoint.errors import CrosspointError

VDD = 1.2
NS = 1e-9
FJ = 1e-15


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_ramps_every_change_from_the_step_start():
    corners, spans = second.plan({"A": 0, "S": 0}, [({"A": 1}, 0.6 * NS), ({"A": 0, "S": 1}, 0.06 * NS)], 100 * FJ)

    # first window: 1 ns ramp + 2 ns + 6e4 x 100 fF = 9 ns; second 0.1 + 2 + 6 ns
    assert list(spans[0]) == pytest.approx([0.2 * NS, 9.2 * NS], abs=1e-21)
    assert list(spans[1]) == pytest.approx([9.2 * NS, 17.3 * NS], abs=1e-21)
    assert flat(corners["A"]) == pytest.approx(flat([(0.0, 0), (0.2 * NS, 0), (1.2 * NS, 1), (9.2 * NS, 1),
                                                     (9.3 * NS, 0)]), abs=1e-21)
    assert flat(corners["S"]) == pytest.approx(flat([(0.0, 0), (9.2 * NS, 0), (9.3 * NS, 1)]), abs=1e-21)


def flat(points):
    return [value for point in points for value in point]


def test_plan_gives_an_unmeasured_step_between_measured_ones_the_short_window():
    steps = [({"A": 1}, 0.6 * NS), ({"S": 1}, 0.06 * NS), ({"A": 0}, 0.6 * NS)]

    corners, spans = second.plan({"A": 0, "S": 0}, steps, 100 * FJ, measured={0, 2})

    # measured: 1 ns ramp + 2 ns + 6e4 x 100 fF = 9 ns; unmeasured: 0.1 + 2 + 1e4 x 100 fF = 3.1 ns
    assert flat(spans) == pytest.approx([0.2 * NS, 9.2 * NS, 9.2 * NS, 12.3 * NS, 12.3 * NS, 21.3 * NS], abs=1e-21)
    assert flat(corners["A"]) == pytest.approx(flat([(0.0, 0), (0.2 * NS, 0), (1.2 * NS, 1), (12.3 * NS, 1),
                                                     (13.3 * NS, 0)]), abs=1e-21)
    assert flat(corners["S"]) == pytest.approx(flat([(0.0, 0), (9.2 * NS, 0), (9.3 * NS, 1)]), abs=1e-21)


def test_plan_measures_every_step_unless_told():
    steps = [({"A": 1}, 0.6 * NS), ({"S": 1}, 0.06 * NS), ({"A": 0}, 0.6 * NS)]

    assert second.plan({"A": 0, "S": 0}, steps, 100 * FJ) == second.plan({"A": 0, "S": 0}, steps, 100 * FJ, {0, 1, 2})


def test_plan_measures_the_last_step():
    _, spans = second.plan({"A": 0}, [({"A": 1}, 0.6 * NS), ({"A": 0}, 0.6 * NS)], 100 * FJ, measured={1})

    # unmeasured: 1 ns ramp + 2 ns + 1e4 x 100 fF = 4 ns; measured: 1 + 2 + 6 = 9 ns
    assert [end - begin for begin, end in spans] == pytest.approx([4 * NS, 9 * NS], abs=1e-21)


@pytest.mark.parametrize("steps, said", [
    ([({}, NS)], "changes no input"),
    ([({"B": 1}, NS)], "B is not an input"),
    ([({"A": 0}, NS)], "leaves A at 0"),
])
def test_plan_refuses_a_step_it_cannot_make(steps, said):
    with pytest.raises(CrosspointError, match=said):
        second.plan({"A": 0}, steps, FJ)


# two steps: 0 and 1 are theirs, 2 is just past the last
@pytest.mark.parametrize("measured, said", [
    ({2}, "measured step 2 is not one of the second simulation's 2 steps"),
    ({-1}, "measured step -1 is not one"),
    ({"1"}, "measured step '1' is not one"),
    ({True}, "measured step True is not one"),
    ({1.0}, "measured step 1.0 is not one"),
    (set(), "measures no step"),
    (1, "are not a collection"),
])
def test_plan_refuses_measured_steps_it_does_not_have(measured, said):
    with pytest.raises(CrosspointError, match=said):
        second.plan({"A": 0}, [({"A": 1}, NS), ({"A": 0}, NS)], FJ, measured)


# ----------------------------------------------------------------------------
# Reading wrdata output
# ----------------------------------------------------------------------------

def test_read_two_vectors(tmp_path):
    path = tmp_path / "second.txt"
    path.write_text(" 0 -1e-6 0 0\n 1e-12 -2e-6 1e-12 0.5\n 2e-12 -1e-6 2e-12 1.2\n")

    time, (supply, volts) = second.read(path, 2)

    assert list(time) == [0, 1e-12, 2e-12]
    assert list(supply) == [-1e-6, -2e-6, -1e-6]
    assert list(volts) == [0, 0.5, 1.2]


@pytest.mark.parametrize("text, said", [
    (None, "wrote no"),
    (" 0 -1e-6 0 0\n 1e-12 nan 1e-12 0.5\n", "not a number"),
    (" 0 -1e-6 0 0\n 1e-12 -x 1e-12 0.5\n", "not numbers"),
    (" 0 -1e-6 0\n 1e-12 -2e-6 1e-12\n", "does not hold 2"),
    (" 0 -1e-6 0 0\n", "does not hold 2"),
    (" 2e-12 -1e-6 0 0\n 1e-12 -2e-6 1e-12 0.5\n", "no usable time axis"),
])
def test_read_refuses_a_missing_or_garbled_file(tmp_path, text, said):
    path = tmp_path / "second.txt"
    if text is not None:
        path.write_text(text)

    with pytest.raises(CrosspointError, match=said):
        second.read(path, 2)


# ----------------------------------------------------------------------------
# Energies
# ----------------------------------------------------------------------------

def test_energies_by_hand():
    # 0 to 10 ns, 1 ps apart. Step 1 (0-5 ns): 1 uA standing, 100 uA for
    # 1 ns; Q rises, QN falls. Step 2 (5-10 ns): 1 uA standing, 20 uA for
    # 1 ns; Q falls, QN rises.
    time = np.arange(10001) * 1e-12
    delivered = np.full_like(time, 1e-6)
    delivered[(time >= 1 * NS) & (time <= 2 * NS)] += 100e-6
    delivered[(time >= 6 * NS) & (time <= 7 * NS)] += 20e-6
    q = np.where(time < 1.5 * NS, 0.0, np.where(time < 6.5 * NS, VDD, 0.0))
    load = 10 * FJ

    found = second.energies(time, -delivered, {"Q": q, "QN": VDD - q}, [(0, 5 * NS), (5 * NS, 10 * NS)], load, VDD)

    # 100 uA x 1 ns x 1.2 V = 120 fJ, less 10 fF x 1.44 V2 = 14.4 fJ for Q, shared by two
    assert found[0] == pytest.approx({"Q": (120 - 14.4) / 2 * FJ, "QN": (120 - 14.4) / 2 * FJ}, rel=2e-3)
    # 20 uA x 1 ns x 1.2 V = 24 fJ, less 14.4 fJ for QN rising
    assert found[1] == pytest.approx({"Q": (24 - 14.4) / 2 * FJ, "QN": (24 - 14.4) / 2 * FJ}, rel=2e-3)


def test_energies_of_a_step_where_no_output_switches():
    time = np.arange(1001) * 1e-12
    found = second.energies(time, -np.full_like(time, 1e-6), {"X": np.zeros_like(time)}, [(0.0, NS)], FJ, VDD)

    assert found == [{}]


# ----------------------------------------------------------------------------
# Unmeasured steps and settled outputs
# ----------------------------------------------------------------------------

# At 100 fF and 1.2 V an output may be 0.5 aJ / (100 fF x 1.2 V) = 4.17 uV
# from its rail at either end of a measured step.
LOAD = 100 * FJ
STEPS = [({"D": 1}, 0.06 * NS), ({"CLK": 1}, 0.6 * NS), ({"CLK": 0}, 0.06 * NS)]


def made_up(spans, outputs, step=1e-12):
    """(time, supply current, {pin: trace}) of a run with 1 uA standing.

    outputs: {pin: (start level, indices of the steps it switches in)};
    each switch comes 0.5 ns into its step.
    """
    time = np.arange(round(spans[-1][1] / step) + 1) * step
    volts = {}
    for pin, (level, switching) in outputs.items():
        trace = np.full_like(time, level * VDD)
        for index in switching:
            after = time >= spans[index][0] + 0.5 * NS
            trace[after] = VDD - trace[after]
        volts[pin] = trace
    return time, -np.full_like(time, 1e-6), volts


def test_energies_give_nothing_for_an_unmeasured_step_that_moves_no_output():
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    time, supply, volts = made_up(spans, {"Q": (0, [1]), "QN": (1, [1])})

    found = second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})

    assert found[0] == found[2] == {}
    assert set(found[1]) == {"Q", "QN"}


def test_energies_fail_where_an_unmeasured_step_moves_an_output():
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    time, supply, volts = made_up(spans, {"Q": (0, [0]), "QN": (1, [0])})

    with pytest.raises(CrosspointError, match="Q moves 100% of VDD away from 0 in unmeasured step 0; "
                                              "a step that moves an output must be measured"):
        second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})


@pytest.mark.parametrize("kick, fails", [(0.099, False), (0.101, True)])
def test_energies_allow_a_kick_in_an_unmeasured_step_up_to_a_tenth_of_vdd(kick, fails):
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    time, supply, volts = made_up(spans, {"Q": (0, [1])})
    kicked = (time > spans[2][0] + 0.1 * NS) & (time < spans[2][0] + 0.2 * NS)
    volts["Q"][kicked] = VDD - kick * VDD

    if fails:
        with pytest.raises(CrosspointError, match="Q moves 10% of VDD away from 1 in unmeasured step 2"):
            second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})
    else:
        assert second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})[2] == {}


def test_energies_fail_where_an_unmeasured_step_starts_off_the_rails():
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    time, supply, volts = made_up(spans, {"Q": (0, [])})
    volts["Q"][:] = 0.5 * VDD

    with pytest.raises(CrosspointError, match="Q is at 0.6 V, not at a rail, where unmeasured step 0 begins"):
        second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})


@pytest.mark.parametrize("away, where, fails", [
    (4.1e-6, "begins", False), (4.2e-6, "begins", True), (-4.2e-6, "begins", True),
    (4.1e-6, "ends", False), (4.2e-6, "ends", True),
])
def test_energies_fail_where_an_output_is_not_settled_at_a_measured_step(away, where, fails):
    # Q rises in step 1; 4.1 uV stands for 0.492 aJ at 100 fF, 4.2 uV for 0.504 aJ
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    time, supply, volts = made_up(spans, {"Q": (0, [1])})
    moment = spans[1][0] if where == "begins" else spans[1][1]
    volts["Q"][np.abs(time - moment) < 10e-12] += away if where == "begins" else -away

    if not fails:
        assert set(second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})[1]) == {"Q"}
    else:
        with pytest.raises(CrosspointError, match=f"Q is 4.2e-06 V from a rail where measured step 1 {where}: "
                                                  "0.504 aJ at its load, more than 0.5 aJ; the window"):
            second.energies(time, supply, volts, spans, LOAD, VDD, measured={1})


def test_energies_fail_off_the_rails_at_a_measured_step_at_no_load():
    time = np.arange(1001) * 1e-12
    volts = {"X": np.full_like(time, 0.5 * VDD)}

    with pytest.raises(CrosspointError, match="X is 0.6 V from a rail where measured step 0 begins"):
        second.energies(time, -np.full_like(time, 1e-6), volts, [(0.0, NS)], 0.0, VDD)


# ----------------------------------------------------------------------------
# Decks and runs, with the ngspice program's output made up
# ----------------------------------------------------------------------------

TYPICAL = Corner("typ", "tt", VDD, 25.0, "made_up")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "CFGDFF_X1.spice"
    path.write_text(".subckt CFGDFF_X1 D CLK Q QN VDD VSS\n.ends\n")
    return path


def test_deck_holds_a_stored_bit_by_nodeset(netlist, tmp_path):
    path, spans, end = second.deck("CFGDFF_X1", netlist, TYPICAL, {"D": 0, "CLK": 0}, STEPS, LOAD, ["Q", "QN"],
                                   tmp_path / "run", measured={1}, stored={"Q": 0, "QN": 1})

    lines = path.read_text().splitlines()
    assert ".nodeset v(q)=0" in lines and ".nodeset v(qn)=1.2" in lines
    assert end == spans[-1][1] == second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, {1})[1][-1][1]


@pytest.mark.parametrize("stored", [{"D": 0}, {"Q": 2}, {"Q": 0.5}, {"Q": None}])
def test_deck_refuses_a_stored_bit_it_cannot_set(netlist, tmp_path, stored):
    with pytest.raises(CrosspointError, match="is not an output at 0 or 1"):
        second.deck("CFGDFF_X1", netlist, TYPICAL, {"D": 0, "CLK": 0}, STEPS, LOAD, ["Q", "QN"], tmp_path / "run",
                    stored=stored)


def faked(monkeypatch, spans, outputs):
    """Make second.simulate return a made-up run instead of running ngspice."""
    time, supply, volts = made_up(spans, outputs)
    monkeypatch.setattr(second, "simulate", lambda path, root, columns: (time, [supply, *volts.values()]))


def test_run_measures_only_the_marked_steps(netlist, tmp_path, monkeypatch):
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    faked(monkeypatch, spans, {"Q": (0, [1]), "QN": (1, [1])})

    found = second.run("CFGDFF_X1", netlist, TYPICAL, {"D": 0, "CLK": 0}, STEPS, LOAD, ["Q", "QN"], tmp_path / "run",
                       "unused", measured={1}, stored={"Q": 0, "QN": 1})

    assert found[0] == found[2] == {} and set(found[1]) == {"Q", "QN"}


def test_run_fails_where_a_short_unmeasured_step_moves_an_output(netlist, tmp_path, monkeypatch):
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    faked(monkeypatch, spans, {"Q": (0, [1, 2]), "QN": (1, [1, 2])})

    with pytest.raises(CrosspointError, match="Q moves 100% of VDD away from 1 in unmeasured step 2"):
        second.run("CFGDFF_X1", netlist, TYPICAL, {"D": 0, "CLK": 0}, STEPS, LOAD, ["Q", "QN"], tmp_path / "run",
                   "unused", measured={1})


def test_run_fails_where_the_operating_point_does_not_hold_the_stored_bit(netlist, tmp_path, monkeypatch):
    _, spans = second.plan({"D": 0, "CLK": 0}, STEPS, LOAD, measured={1})
    faked(monkeypatch, spans, {"Q": (1, []), "QN": (0, [])})

    with pytest.raises(CrosspointError, match="the operating point leaves Q at 1.2 V, not at its stored 0"):
        second.run("CFGDFF_X1", netlist, TYPICAL, {"D": 0, "CLK": 0}, STEPS, LOAD, ["Q", "QN"], tmp_path / "run",
                   "unused", measured={1}, stored={"Q": 0, "QN": 1})


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# bound at 2.0 fJ: 5% of 2.0 fJ plus 0.1 fJ = 0.2 fJ
@pytest.mark.parametrize("table, agrees", [
    (2.199 * FJ, True), (2.201 * FJ, False), (1.801 * FJ, True), (1.799 * FJ, False),
])
def test_agrees_just_inside_and_past_the_bound_on_either_side(table, agrees):
    assert second.agrees(table, 2.0 * FJ)[0] is agrees


def test_agrees_refuses_a_negative_entry_that_the_second_simulation_shows_positive():
    # within 0.1 fJ, but of the wrong sign
    ok, reason = second.agrees(-0.01 * FJ, 0.02 * FJ)

    assert not ok
    assert "is negative" in reason


def test_agrees_allows_a_negative_entry_that_the_second_simulation_shows_negative():
    assert second.agrees(-0.5 * FJ, -0.45 * FJ) == (True, "")


def test_agrees_fails_the_old_figure_of_mux4c_a0():
    # A0 to X rise_power at 0.0966 ns and 300 fF before the repair, against a fine step
    assert not second.agrees(-0.784 * FJ, 1.472 * FJ)[0]
    assert not second.agrees(0.792 * FJ, 1.430 * FJ)[0]


# ----------------------------------------------------------------------------
# Three-state disable
# ----------------------------------------------------------------------------

PS = 1e-12


def pulled(level, moves_at, end=3 * NS):
    """(time, trace) of an output driven at level that moves 10% of VDD off it at moves_at, on a 1 ps grid."""
    time = np.arange(round(end / PS) + 1) * PS
    away = np.clip((time - (moves_at - 100 * PS)) / (1000 * PS), 0.0, None)
    return time, VDD * (1 - away if level else away)


@pytest.mark.parametrize("level", [1, 0])
def test_released_times_the_tenth_move_from_the_edge(level):
    time, volts = pulled(level, 1.3 * NS)

    found = second.released(time, volts, 1.0 * NS, level, 0.1, 0.5 * NS, 3 * NS, VDD)

    assert found == pytest.approx(0.3 * NS, abs=1 * PS)


@pytest.mark.parametrize("end, fails", [(1.301 * NS, False), (1.299 * NS, True)])
def test_released_fails_where_the_output_moves_too_little_in_the_run(end, fails):
    time, volts = pulled(1, 1.3 * NS)

    if not fails:
        assert second.released(time, volts, 1.0 * NS, 1, 0.1, 0.5 * NS, end, VDD) > 0
    else:
        with pytest.raises(CrosspointError, match="the output moves less than 10% of VDD off 1 by 1.299 ns"):
            second.released(time, volts, 1.0 * NS, 1, 0.1, 0.5 * NS, end, VDD)


def test_released_fails_where_the_output_is_not_at_its_driven_rail():
    time, volts = pulled(0, 1.3 * NS)

    with pytest.raises(CrosspointError, match="the output is at 0 V, not at its driven 1, where the enable pin falls"):
        second.released(time, volts, 1.0 * NS, 1, 0.1, 0.5 * NS, 3 * NS, VDD)


@pytest.fixture
def buffer_netlist(tmp_path):
    path = tmp_path / "TBUFC_X2.spice"
    path.write_text(".subckt TBUFC_X2 A EN Z VDD VSS\n.ends\n")
    return path


@pytest.mark.parametrize("level, rail", [(1, "vss"), (0, "vdd")])
def test_release_pulls_the_output_to_the_other_rail(buffer_netlist, tmp_path, monkeypatch, level, rail):
    # EN ramps from the step's start at 0.2 ns over 0.161 ns; Z moves 10% 300 ps after its 50% point
    _, spans = second.plan({"A": level, "EN": 1}, [({"EN": 0}, 0.0966 * NS)], 10 * FJ)
    edge = spans[0][0] + 0.0966 * NS / 0.6 / 2
    time, volts = pulled(level, edge + 0.3 * NS)
    monkeypatch.setattr(second, "simulate", lambda path, root, columns: (time, [np.zeros_like(time), volts]))

    found = second.release("TBUFC_X2", buffer_netlist, TYPICAL, {"A": level, "EN": 1}, "EN", 0.0966 * NS, 10 * FJ,
                           "Z", level, 100e3, 0.1, tmp_path / "run", "unused")

    assert found == pytest.approx(0.3 * NS, abs=1 * PS)
    assert f"r_pull z {rail} 100000" in (tmp_path / "run" / "TBUFC_X2.second.cir").read_text().splitlines()


def test_release_refuses_an_enable_that_starts_low(buffer_netlist, tmp_path):
    with pytest.raises(CrosspointError, match="TBUFC_X2: EN must start high to be released"):
        second.release("TBUFC_X2", buffer_netlist, TYPICAL, {"A": 1, "EN": 0}, "EN", 0.0966 * NS, 10 * FJ, "Z", 1,
                       100e3, 0.1, tmp_path / "run", "unused")


# bound at 200 ps: 5% of 200 ps plus 2 ps = 12 ps
@pytest.mark.parametrize("table, agrees", [(211.9 * PS, True), (212.1 * PS, False), (188.1 * PS, True),
                                           (187.9 * PS, False)])
def test_delay_agrees_just_inside_and_past_the_bound_on_either_side(table, agrees):
    ok, reason = second.agrees(table, 200 * PS, absolute=second.DELAY_ABSOLUTE, unit="ps")

    assert ok is agrees
    assert agrees or reason.endswith("from the second simulation's 200 ps, more than 12 ps")


def test_agrees_refuses_an_unknown_unit():
    with pytest.raises(CrosspointError, match="unit 'mV' is not one of fJ, ps"):
        second.agrees(1.0, 1.0, unit="mV")
