# ============================================================================
# test_char_second.py : the second simulation's plan, reading, sums and bound
# ============================================================================

import numpy as np
import pytest

from crosspoint.char import second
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


@pytest.mark.parametrize("steps, said", [
    ([({}, NS)], "changes no input"),
    ([({"B": 1}, NS)], "B is not an input"),
    ([({"A": 0}, NS)], "leaves A at 0"),
])
def test_plan_refuses_a_step_it_cannot_make(steps, said):
    with pytest.raises(CrosspointError, match=said):
        second.plan({"A": 0}, steps, FJ)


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
