# ============================================================================
# test_char_pincap.py : the committed pin capacitances against the report and a second simulation
# ============================================================================
#
# lib/pin_capacitance.txt gives each input's charge over swing in every
# state, and the Liberty its greatest. Here the Liberty is read against the
# report at both corners, and two states of one input of each cell, one
# where it reaches the output (or the flip-flop's master) and one where it
# does not, are simulated again by crosspoint.char.second (the ngspice
# program, 2 ps largest step).

import os
from pathlib import Path

import pytest

from crosspoint.char import liberty, pins, second
from crosspoint.char.corners import corner
from crosspoint.extracted import netlist as extracted_netlist

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"typ": ROOT / "lib" / "crosspoint_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "crosspoint_slow_1p08V_125C.lib"}
REPORT = ROOT / "lib" / pins.NAME
EXTRACTED = ROOT / "build" / "extracted"
NS = 1e-9
FF = 1e-15
FAST = 0.05 * NS
LIGHT = 1 * FF
OUTPUTS = {"CFGLATCH_X1": ["Q", "QN"], "CFGDFF_X1": ["Q", "QN"], "MUX4C_X1": ["X"], "TBUFC_X2": ["Z"]}

# within 3% plus 0.02 fF of the second simulation
RELATIVE = 0.03
ABSOLUTE = 0.02 * FF


def report():
    """{(corner, cell, pin): {state: (rise or None, fall or None, picked)}} in farads."""
    found = {}
    for corner_name, cell, row in pins.read(REPORT):
        words = row.split()
        values = [None if word == "-" else float(word) * FF for word in words[4:6]]
        found.setdefault((corner_name, cell, words[2]), {})[words[3]] = (*values, words[6])
    return found


def test_liberty_holds_the_greatest_state_of_the_report():
    rows = report()
    seen = 0
    for name, path in LIBS.items():
        for cell in liberty.read(path).get_groups("cell"):
            for pin in cell.get_groups("pin"):
                # inputs, and three-state outputs measured with the driver off
                if str(pin["direction"]) != "input" and pin.get("three_state") is None:
                    continue
                states = rows[(name, cell.args[0], pin.args[0])]
                for index, kind in enumerate(("rise", "fall")):
                    values = [state[index] for state in states.values() if state[index] is not None]
                    greatest = float(pin[f"{kind}_capacitance"]) * 1e-12
                    assert greatest == pytest.approx(max(values), rel=1e-3), f"{name} {cell.args[0]} {pin.args[0]} {kind}"
                    limits = [float(value) * 1e-12 for value in pin[f"{kind}_capacitance_range"]]
                    assert limits == pytest.approx([min(values), max(values)], rel=1e-3)
                    picked = [state for state, value in states.items() if kind in value[2].split(",")]
                    assert len(picked) == 1 and states[picked[0]][index] == max(values)
                assert float(pin["capacitance"]) == pytest.approx(
                    max(float(pin["rise_capacitance"]), float(pin["fall_capacitance"])), rel=1e-9)
                seen += 1
    assert seen == 2 * (2 + 2 + 6 + 3)


# (cell, pin, state in the report, start levels, steps before the pin's toggles)
CASES = [
    ("MUX4C_X1", "A0", "!A1&!A2&!A3&!S0&!S1", dict.fromkeys(["A0", "A1", "A2", "A3", "S0", "S1"], 0), []),
    ("MUX4C_X1", "A0", "!A1&!A2&!A3&S0&!S1", dict.fromkeys(["A0", "A1", "A2", "A3", "S1"], 0) | {"S0": 1}, []),
    ("CFGLATCH_X1", "D", "WE", {"D": 0, "WE": 1}, []),
    ("CFGLATCH_X1", "D", "!WE&!Q", {"D": 0, "WE": 1}, [({"WE": 0}, FAST)]),
    ("CFGDFF_X1", "D", "!CLK&!Q", {"D": 0, "CLK": 0}, [({"CLK": 1}, FAST), ({"CLK": 0}, FAST)]),
    ("CFGDFF_X1", "D", "CLK&!Q", {"D": 0, "CLK": 0}, [({"CLK": 1}, FAST)]),
    ("TBUFC_X2", "A", "EN", {"A": 0, "EN": 1}, []),
    ("TBUFC_X2", "A", "!EN", {"A": 0, "EN": 0}, []),
]


@pytest.mark.parametrize("cell, pin, state, start, before", CASES)
def test_state_agrees_with_a_second_simulation(tmp_path, cell, pin, state, start, before):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    netlist = extracted_netlist(cell, EXTRACTED)
    steps = before + [({pin: 1 - start[pin]}, FAST), ({pin: start[pin]}, FAST)]

    found = second.pin_charges(cell, netlist, corner("typ", root), start, steps, LIGHT, OUTPUTS[cell], pin,
                               tmp_path, root)
    rise, fall = found[-2:] if start[pin] == 0 else found[-1:-3:-1]
    table = report()[("typ", cell, pin)][state]

    for kind, tabled, fine in (("rise", table[0], rise), ("fall", table[1], fall)):
        assert abs(tabled - fine) <= RELATIVE * fine + ABSOLUTE, \
            f"{cell} {pin} {kind} in {state}: report {tabled / FF:.4f} fF, second simulation {fine / FF:.4f} fF"


@pytest.mark.parametrize("state, start", [("!A&!EN", {"A": 0, "EN": 0, "Z": 0}), ("A&!EN", {"A": 1, "EN": 0, "Z": 0})])
def test_three_state_output_agrees_with_a_second_simulation(tmp_path, state, start):
    # Z driven by a source of its own with the driver off, no output loaded
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    netlist = extracted_netlist("TBUFC_X2", EXTRACTED)
    steps = [({"Z": 1}, FAST), ({"Z": 0}, FAST)]

    rise, fall = second.pin_charges("TBUFC_X2", netlist, corner("typ", root), start, steps, LIGHT, [], "Z",
                                    tmp_path, root)
    table = report()[("typ", "TBUFC_X2", "Z")][state]

    for kind, tabled, fine in (("rise", table[0], rise), ("fall", table[1], fall)):
        assert abs(tabled - fine) <= RELATIVE * fine + ABSOLUTE, \
            f"TBUFC_X2 Z {kind} in {state}: report {tabled / FF:.4f} fF, second simulation {fine / FF:.4f} fF"


# ----------------------------------------------------------------------------
# The plans that walk through the states
# ----------------------------------------------------------------------------

def test_every_state_walks_all_32_states_four_a_run_within_a_command():
    from crosspoint.char import ngspice, steps
    from crosspoint.char.cells import MUX_VIEW, every_state
    from crosspoint.char.waves import pwl

    zeros = dict.fromkeys(MUX_VIEW["inputs"], 0)
    plans = every_state("S0", zeros)

    named = [step.state for _, plan in plans for step in plan if any(change.pin == "S0" for change in step.changes)]
    assert len(plans) == 8
    assert len(set(named)) == 32 and len(named) == 64
    assert "A0&!A1&A2&!A3&!S1" in named
    for start, plan in plans:
        trial, _ = steps.sequence(start, plan, {"X": LIGHT}, "states")
        for pin in MUX_VIEW["inputs"]:
            points = pwl(start[pin], [edge for edge in trial.edges if edge.pin == pin], 1.2)
            points.append((trial.end + 1e-9, points[-1][1]))
            text = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)
            assert len(f"alter @v_{pin.lower()}[pwl] = [ {text} ]") <= ngspice.LONGEST


def test_latch_plans_name_every_edge_of_the_pin():
    from crosspoint.char.cells import latch_capacitance_plans

    for pin, states in (("D", {"WE", "!WE&!Q", "!WE&Q"}), ("WE", {"!D&!Q", "D&Q", "D&!Q", "!D&Q"})):
        named = {step.state for _, plan in latch_capacitance_plans(pin) for step in plan
                 if any(change.pin == pin for change in step.changes)}
        assert named == states
