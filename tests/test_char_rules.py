# ============================================================================
# test_char_rules.py : constraint rule, search and side-state pick
# ============================================================================

import pytest

from crosspoint.char import rules
from crosspoint.errors import CrosspointError

EARLY = {"Q": 100e-12, "QN": 120e-12}


# ----------------------------------------------------------------------------
# Trial rules
# ----------------------------------------------------------------------------

def test_pushout_passes_just_inside_the_bound():
    delays = {pin: 1.0999 * delay for pin, delay in EARLY.items()}
    assert rules.pushout_passes(True, delays, EARLY)


def test_pushout_fails_just_past_the_bound():
    delays = {"Q": 1.0999 * EARLY["Q"], "QN": 1.1001 * EARLY["QN"]}
    assert not rules.pushout_passes(True, delays, EARLY)


def test_pushout_fails_when_not_captured():
    assert not rules.pushout_passes(False, dict(EARLY), EARLY)


def test_pushout_fails_when_an_output_has_no_delay():
    assert not rules.pushout_passes(True, {"Q": EARLY["Q"]}, EARLY)


@pytest.mark.parametrize("early", [{}, {"Q": 0.0}, {"Q": 100e-12, "QN": -1e-12}])
def test_pushout_refuses_empty_or_non_positive_early_delays(early):
    with pytest.raises(CrosspointError):
        rules.pushout_passes(True, {"Q": 100e-12, "QN": 100e-12}, early)


@pytest.mark.parametrize("kept, departure, passes", [
    (True, 0.0999, True),
    (True, 0.1001, False),
    (False, 0.0, False),
])
def test_hold_passes_within_a_tenth_of_the_swing(kept, departure, passes):
    assert rules.hold_passes(kept, departure) is passes


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Counted:
    """A trial passing at and above boundary, counting its calls."""

    def __init__(self, boundary):
        self.boundary, self.calls = boundary, 0

    def __call__(self, value):
        self.calls += 1
        return value >= self.boundary


@pytest.mark.parametrize("start, width, boundary", [
    (100e-12, 40e-12, 73e-12),     # start above
    (0.0, 40e-12, 21e-12),         # start below
    (1.0, 0.5, 3.3),               # several widths above
    (1.0, 0.5, -1.7),              # several widths below
])
def test_search_ends_just_above_the_boundary(start, width, boundary):
    trial = Counted(boundary)

    value, count = rules.search(trial, start, width)

    assert boundary <= value <= boundary + width / 2**6
    assert count == trial.calls


def test_search_count_with_no_widening():
    trial = Counted(0.3)

    _, count = rules.search(trial, 0.5, 0.5)

    # start, the bracket's other end, six halvings
    assert count == trial.calls == 8


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_search_refuses_a_width_not_positive(width):
    with pytest.raises(CrosspointError, match="width"):
        rules.search(Counted(0.0), 1.0, width)


@pytest.mark.parametrize("answer, said", [(True, "every trial passes"), (False, "no trial passes")])
def test_search_stops_at_the_widening_limit(answer, said):
    with pytest.raises(CrosspointError, match=said):
        rules.search(lambda value: answer, 0.0, 1e-12)


# ----------------------------------------------------------------------------
# Side-state pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [{"low": 1e-10, "high": 2e-10}, {"high": 2e-10, "low": 1e-10}])
def test_slowest_picks_the_greater_in_either_order(delays):
    assert rules.slowest(delays) == "high"
    assert rules.greatest(delays) == ("high", 2e-10)


def test_tie_picks_the_first_listed():
    assert rules.slowest({"first": 3e-10, "second": 3e-10}) == "first"
    assert rules.greatest({"second": 3e-10, "first": 3e-10}) == ("second", 3e-10)


@pytest.mark.parametrize("pick", [rules.slowest, rules.greatest])
def test_pick_refuses_an_empty_dict(pick):
    with pytest.raises(CrosspointError):
        pick({})


@pytest.mark.parametrize("pick", [rules.slowest, rules.greatest])
@pytest.mark.parametrize("delays", [{"one": None, "two": 1e-10}, {"one": 1e-10, "two": None}])
def test_pick_refuses_a_missing_delay(pick, delays):
    with pytest.raises(CrosspointError, match="no delay"):
        pick(delays)


# ----------------------------------------------------------------------------
# Side states of a mux arc
# ----------------------------------------------------------------------------

def test_slowest_states_picks_each_edge_in_both_orders():
    from crosspoint.char.arcs import slowest_states

    first = {(0, 0): {("X", 1): 203.0e-12, ("X", 0): 242.1e-12},
             (1, 1): {("X", 1): 203.5e-12, ("X", 0): 238.7e-12}}
    second = dict(reversed(list(first.items())))

    for found in (first, second):
        picked = slowest_states(found, [("X", 1), ("X", 0)])
        assert picked == {("X", 1): (1, 1), ("X", 0): (0, 0)}


def test_slowest_states_refuses_a_state_without_the_edge():
    from crosspoint.char.arcs import slowest_states

    found = {(0,): {("X", 1): 203.0e-12, ("X", 0): 242.1e-12}, (1,): {("X", 1): 203.5e-12}}
    with pytest.raises(CrosspointError, match="X does not fall"):
        slowest_states(found, [("X", 1), ("X", 0)])


# ----------------------------------------------------------------------------
# Pin capacitance over side states
# ----------------------------------------------------------------------------

# MUX4C_X1 A0 at typ: 4.76 fF selected, 0.98 fF not
SELECTED = {"!S0&!S1": {"rise": 4.746e-15, "fall": 4.750e-15}}
UNSELECTED = {"S0&!S1": {"rise": 0.970e-15, "fall": 0.981e-15}}


@pytest.mark.parametrize("states", [SELECTED | UNSELECTED, UNSELECTED | SELECTED])
def test_pin_capacitance_is_the_greatest_state_in_either_order(states):
    found = rules.pin_capacitance(states)

    assert found["rise_capacitance"] == 4.746e-15
    assert found["fall_capacitance"] == 4.750e-15
    assert found["rise_capacitance_range"] == [0.970e-15, 4.746e-15]
    assert found["fall_capacitance_range"] == [0.981e-15, 4.750e-15]
    assert found["rise_state"] == found["fall_state"] == "!S0&!S1"
    # the greater direction, not the mean of the two states (2.86 fF)
    assert found["capacitance"] == 4.750e-15


@pytest.mark.parametrize("states", [
    {"WE": {"rise": 1.2e-15, "fall": 1.1e-15}, "!WE&Q": {"rise": 1.1e-15, "fall": 1.3e-15}},
    {"!WE&Q": {"rise": 1.1e-15, "fall": 1.3e-15}, "WE": {"rise": 1.2e-15, "fall": 1.1e-15}},
])
def test_pin_capacitance_picks_each_direction_on_its_own(states):
    found = rules.pin_capacitance(states)

    assert (found["rise_state"], found["rise_capacitance"]) == ("WE", 1.2e-15)
    assert (found["fall_state"], found["fall_capacitance"]) == ("!WE&Q", 1.3e-15)
    assert found["capacitance"] == 1.3e-15


def test_pin_capacitance_with_a_state_of_one_direction_only():
    # WE opening to write 1 over 0 has no falling edge
    found = rules.pin_capacitance({"D&!Q": {"rise": 3.6e-15, "fall": None},
                                   "D&Q": {"rise": 3.2e-15, "fall": 3.3e-15}})

    assert found["rise_capacitance_range"] == [3.2e-15, 3.6e-15]
    assert found["fall_capacitance_range"] == [3.3e-15, 3.3e-15]


@pytest.mark.parametrize("states, said", [
    ({}, "no rise capacitance"),
    ({"A": {"rise": 1e-15, "fall": None}}, "no fall capacitance"),
    ({"A": {"rise": 1e-15, "fall": 1e-15}, "B": {"rise": 0.0, "fall": 1e-15}}, "rise capacitance of state B"),
    ({"A": {"rise": 1e-15, "fall": -1e-15}}, "fall capacitance of state A"),
])
def test_pin_capacitance_refuses_missing_or_unusable_values(states, said):
    with pytest.raises(CrosspointError, match=said):
        rules.pin_capacitance(states)
