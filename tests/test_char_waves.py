# ============================================================================
# test_char_waves.py : input edges, waveform measures and step sequences
# ============================================================================

import numpy as np
import pytest

from crosspoint.char import steps
from crosspoint.char.steps import Change, Outcome, Step
from crosspoint.char.waves import Edge, MeasureError, Waves, pwl
from crosspoint.errors import CrosspointError

VDD = 1.2
NS = 1e-9
TIME = np.arange(201) * 0.01 * NS       # 0 to 2 ns, 10 ps apart


def shape(corners):
    """A trace through (ns, value) corners, straight between them."""
    times, values = zip(*corners)
    return np.interp(TIME, np.array(times) * NS, values)


# X: rises 0.2-0.7 ns, falls 1.2-1.4 ns, rises 1.6-1.8 ns
X = shape([(0, 0), (0.2, 0), (0.7, VDD), (1.2, VDD), (1.4, 0), (1.6, 0), (1.8, VDD), (2, VDD)])
# Q: held high, dips to 1.02 V at 0.5 ns; QN: held low, 0.06 V bump at 0.5 ns
Q = shape([(0, VDD), (0.4, VDD), (0.5, 1.02), (0.6, VDD), (2, VDD)])
QN = shape([(0, 0), (0.4, 0), (0.5, 0.06), (0.6, 0), (2, 0)])
# supply: 10 uA standing, 1 mA pulse 0.5-1.0 ns with 10 ps edges
STANDING, PULSE = 10e-6, 1e-3
SUPPLY = STANDING + shape([(0, 0), (0.5, 0), (0.51, PULSE), (1.0, PULSE), (1.01, 0), (2, 0)])


@pytest.fixture
def waves():
    return Waves(TIME, {"X": X, "Q": Q, "QN": QN}, {"vvdd": SUPPLY}, VDD)


# ----------------------------------------------------------------------------
# Input edges
# ----------------------------------------------------------------------------

def test_pwl_ramp_of_a_rising_edge():
    edge = Edge("A", 1.0 * NS, True, 60e-12)

    points = pwl(0, [edge], VDD)

    # 60 ps over 20-80% is a 100 ps ramp, centred on 1 ns
    assert edge.ramp == pytest.approx(100e-12, abs=1e-21)
    assert [time for time, _ in points] == pytest.approx([0.0, 0.95 * NS, 1.05 * NS], abs=1e-21)
    assert [volts for _, volts in points] == [0.0, 0.0, VDD]


def test_pwl_refuses_an_edge_that_keeps_the_level():
    with pytest.raises(CrosspointError, match="does not change"):
        pwl(1, [Edge("A", 1.0 * NS, True, 60e-12)], VDD)


def test_pwl_refuses_overlapping_edges():
    edges = [Edge("A", 1.0 * NS, True, 60e-12), Edge("A", 1.08 * NS, False, 60e-12)]

    with pytest.raises(CrosspointError, match="overlaps"):
        pwl(0, edges, VDD)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def test_crossings_in_each_direction(waves):
    assert waves.crossings("X", 0.5, True) == pytest.approx([0.45 * NS, 1.7 * NS], abs=1e-15)
    assert waves.crossings("X", 0.5, False) == pytest.approx([1.3 * NS], abs=1e-15)
    assert waves.crossings("X", 0.5, True, begin=0.5 * NS, end=1.5 * NS) == []


def test_last_crossing_and_none_found(waves):
    assert waves.last_crossing("X", 0.5, True, 0.0, 2 * NS) == pytest.approx(1.7 * NS, abs=1e-15)

    with pytest.raises(MeasureError, match="never rises"):
        waves.last_crossing("X", 0.5, True, 0.5 * NS, 1.5 * NS)


def test_delay_from_the_input_midpoint(waves):
    edge = Edge("A", 0.3 * NS, True, 60e-12)

    assert waves.delay(edge, "X", True, 1.0 * NS) == pytest.approx(0.15 * NS, abs=1e-15)


def test_slew_between_twenty_and_eighty_percent(waves):
    # rise 0.5 ns for 1.2 V, fall 0.2 ns for 1.2 V
    assert waves.slew("X", True, 0.0, 1.0 * NS) == pytest.approx(0.3 * NS, abs=1e-15)
    assert waves.slew("X", False, 1.0 * NS, 1.5 * NS) == pytest.approx(0.12 * NS, abs=1e-15)


def test_departure_from_each_rail(waves):
    assert waves.departure("Q", 1, 0.0, 1.0 * NS) == pytest.approx(0.15)
    assert waves.departure("QN", 0, 0.0, 1.0 * NS) == pytest.approx(0.05)
    assert waves.departure("Q", 1, 0.7 * NS, 2 * NS) == 0.0


def test_departure_refuses_a_window_without_samples(waves):
    with pytest.raises(MeasureError, match="no sample"):
        waves.departure("Q", 1, 0.501 * NS, 0.509 * NS)


def test_charge_of_a_pulse_less_the_standing_current(waves):
    # 1 mA for 0.49 ns flat plus two 10 ps half-height edges
    pulse = PULSE * 0.5 * NS

    assert waves.charge("vvdd", 0.4 * NS, 1.5 * NS) == pytest.approx(pulse, rel=1e-9, abs=0)
    assert waves.charge("vvdd", 0.405 * NS, 1.555 * NS) == pytest.approx(pulse, rel=1e-9, abs=0)


def test_charge_with_the_window_ending_inside_the_pulse(waves):
    # the current at 0.8 ns is taken off: the flat top counts nothing, the rest below it
    below = -PULSE * (0.1 + 0.005) * NS

    assert waves.charge("vvdd", 0.4 * NS, 0.8 * NS) == pytest.approx(below, rel=1e-9, abs=0)


@pytest.mark.parametrize("measure", [
    lambda waves: waves.crossings("Y", 0.5, True),
    lambda waves: waves.at("Y", 0.0),
    lambda waves: waves.departure("Y", 1, 0.0, NS),
    lambda waves: waves.current("v_y", 0.0),
    lambda waves: waves.charge("v_y", 0.0, NS),
])
def test_missing_pin_or_source_raises(waves, measure):
    with pytest.raises(MeasureError, match="no (waveform|current)"):
        measure(waves)


def test_unusable_time_axis_raises():
    with pytest.raises(MeasureError, match="time axis"):
        Waves(np.array([0.0, 2.0, 1.0]), {}, {}, VDD)


# ----------------------------------------------------------------------------
# Step sequences
# ----------------------------------------------------------------------------

def test_sequence_of_two_offset_changes():
    first = Step([Change("A", 1, 60e-12)], 1.0 * NS, "A+")
    second = Step([Change("A", 0, 60e-12, 0.0), Change("B", 0, 600e-12, 200e-12)], 2.0 * NS, "A- B-")

    trial, spans = steps.sequence({"A": 0, "B": 1}, [first, second], {"X": 10e-15}, "pair")

    made, begin, end = spans[1]
    fall_a, fall_b = made
    assert fall_b.time - fall_a.time == pytest.approx(200e-12, abs=1e-21)
    # B's 1 ns ramp starts first, at the step's time
    assert begin == pytest.approx(steps.LEAD + 1.0 * NS, abs=1e-21)
    assert min(edge.time - edge.ramp / 2 for edge in made) == pytest.approx(begin, abs=1e-21)
    assert fall_b.time - fall_b.ramp / 2 == pytest.approx(begin, abs=1e-21)
    assert end == trial.end == pytest.approx(steps.LEAD + 3.0 * NS, abs=1e-21)
    assert [(edge.pin, edge.rising) for edge in trial.edges] == [("A", True), ("A", False), ("B", False)]


def test_sequence_refuses_a_change_to_the_same_level():
    step = Step([Change("A", 1, 60e-12), Change("B", 1, 60e-12)], 1.0 * NS, "B stays")

    with pytest.raises(MeasureError, match="leaves B at 1"):
        steps.sequence({"A": 0, "B": 1}, [step], {}, "same")


# ----------------------------------------------------------------------------
# Internal energy
# ----------------------------------------------------------------------------

def outcome(before, after, energy, loaded=None, swing=None):
    return Outcome(Step([], 1.0 * NS), [], 0.0, 1.0 * NS, before, after, energy=energy,
                   loaded=loaded or {}, swing=swing or {})


def test_internal_energy_less_the_rising_load():
    loads = {"Q": 10e-15, "QN": 10e-15}
    # the supply put 14.3 fJ into Q's load on the run's time points; Q ends at VDD
    rose = outcome({"Q": 0, "QN": 1}, {"Q": 1, "QN": 0}, 30e-15, {"Q": 14.3e-15, "QN": -14.4e-15},
                   {"Q": VDD, "QN": -VDD})

    energy, sharing = steps.internal_energy(rose, loads, VDD)

    # QN fell, so its load is not taken off; the energy is shared by Q and QN
    assert energy == pytest.approx(30e-15 - 14.3e-15, rel=1e-12, abs=0)
    assert sharing == 2


def test_internal_energy_less_what_the_load_still_lacks():
    # Q rose 1.1 V of 1.2: 10 fF x 1.2 V x 0.1 V = 1.2 fJ of C VDD^2 is still to come
    rose = outcome({"Q": 0}, {"Q": 1}, 30e-15, {"Q": 13.2e-15}, {"Q": 1.1})

    energy, _ = steps.internal_energy(rose, {"Q": 10e-15}, VDD)

    assert energy == pytest.approx(30e-15 - 13.2e-15 - 1.2e-15, rel=1e-12, abs=0)


def test_internal_energy_with_one_output_rising_alone():
    rose = outcome({"Q": 0, "QN": None}, {"Q": 1, "QN": 0}, 30e-15, {"Q": 14.4e-15, "QN": 0.0},
                   {"Q": VDD, "QN": -0.1})

    energy, sharing = steps.internal_energy(rose, {"Q": 10e-15, "QN": 10e-15}, VDD)

    # QN did not settle before the step, so only Q switched
    assert energy == pytest.approx(15.6e-15, rel=1e-12, abs=0)
    assert sharing == 1


def test_internal_energy_with_no_output_switching():
    quiet = outcome({"Q": 1, "QN": 0}, {"Q": 1, "QN": 0}, 5e-15, {"Q": 0.0, "QN": 0.0}, {"Q": 0.0, "QN": 0.0})

    assert steps.internal_energy(quiet, {"Q": 10e-15, "QN": 10e-15}, VDD) == (5e-15, 1)


def test_internal_energy_at_300_ff_on_coarse_time_points():
    # 300 fF charged through 5 kohm (tau 1.5 ns) and 1.5 fJ of internal charge
    # in a 0.2 ns triangle, on points 0.75 ns apart, as a run of 50 points.
    # The supply's sum is off by about 6.5 fJ there; taken off with the load's
    # sum on the same points, the figure is within 1% of 1.5 fJ.
    load, tau, internal = 300e-15, 1.5 * NS, 1.5e-15
    time = np.unique(np.concatenate([np.arange(0, 15.01, 0.75), [0.1, 0.2]])) * NS
    flowing = load * VDD / tau * np.exp(-time / tau)
    pulse = np.interp(time, [0.0, 0.1 * NS, 0.2 * NS], [0.0, 2 * internal / VDD / (0.2 * NS), 0.0])
    volts = VDD * (1 - np.exp(-time / tau))
    waves = Waves(time, {"Q": volts}, {"vvdd": flowing + pulse, "vl_q": flowing}, VDD)
    end = time[-1]
    swing = waves.at("Q", end) - waves.at("Q", 0.0)
    rose = outcome({"Q": 0}, {"Q": 1}, VDD * waves.charge("vvdd", 0.0, end),
                   {"Q": VDD * waves.charge("vl_q", 0.0, end)}, {"Q": swing})

    energy, _ = steps.internal_energy(rose, {"Q": load}, VDD)
    lacking = load * VDD * (VDD - swing)

    assert energy == pytest.approx(internal - lacking, rel=0.01)
    assert abs(rose.energy - load * VDD ** 2 - internal) > 4 * internal


# ----------------------------------------------------------------------------
# ngspice command length
# ----------------------------------------------------------------------------

def test_a_command_just_inside_the_length_passes():
    from crosspoint.char import ngspice

    text = "alter @v_a0[pwl] = [ " + "0" * (ngspice.LONGEST - 23) + " ]"
    assert len(text) == ngspice.LONGEST
    assert ngspice.checked(text) == text


def test_a_command_just_past_the_length_is_refused():
    from crosspoint.char import ngspice

    text = "alter @v_a0[pwl] = [ " + "0" * (ngspice.LONGEST - 22) + " ]"
    with pytest.raises(CrosspointError, match="a command of 1001 characters"):
        ngspice.checked(text)
