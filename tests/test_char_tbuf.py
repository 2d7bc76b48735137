# ============================================================================
# test_char_tbuf.py : three-state arcs, views and checks of TBUFC_X2
# ============================================================================
#
# The simulated tests share one probe, run as its own process since ngspice
# allows one session a process (python tests/test_char_tbuf.py NETLISTS
# FOLDER PDK_ROOT prints its JSON). They run on build/extracted/TBUFC_X2.spice
# when the extraction step has written it, else on the stand-in in
# build/standin, and say which.

import json
import os
import shutil
import subprocess
import sys
from contextlib import nullcontext
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from crosspoint import char
from crosspoint.char import arcs, cells, liberty, second
from crosspoint.char.bench import Bench
from crosspoint.char.cells import CELLS, HELD, MOVE, PULL, TBUF_VIEW, BufferLogic
from crosspoint.char.corner import characterise
from crosspoint.char.corners import LOADS, SLEWS, TYPICAL_LOAD, TYPICAL_SLEW, corner
from crosspoint.char.rules import pin_capacitance
from crosspoint.char.steps import Change, Outcome, Step
from crosspoint.char.waves import Edge, Waves, ramp
from crosspoint.errors import CrosspointError
from crosspoint.views import verilog

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
STANDIN = ROOT / "build" / "standin"
VDD = 1.2
NS, PS, FF = 1e-9, 1e-12, 1e-15
SLEW = TYPICAL_SLEW * NS
LOAD = TYPICAL_LOAD * 1e-12
HEAVY = LOADS[-1] * 1e-12
AREA = 18.144


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, z", [({"A": 0, "EN": 1}, 0), ({"A": 1, "EN": 1}, 1),
                                       ({"A": 0, "EN": 0}, None), ({"A": 1, "EN": 0}, None)])
def test_z_follows_a_while_enabled_and_floats_while_not(levels, z):
    assert BufferLogic().evaluate(levels, None)[0] == {"Z": z}


@pytest.mark.parametrize("levels, said", [({"A": 1}, "EN is None"), ({"A": 2, "EN": 1}, "A is 2"),
                                          ({"A": 1, "EN": "1"}, "EN is '1'")])
def test_logic_refuses_missing_or_garbled_levels(levels, said):
    with pytest.raises(CrosspointError, match=said):
        BufferLogic().evaluate(levels, None)


def test_tbufc_x2_comes_last_in_the_library_order():
    assert list(CELLS) == ["CFGLATCH_X1", "CFGDFF_X1", "MUX4C_X1", "TBUFC_X2"]
    assert CELLS["TBUFC_X2"] == (cells.tbuf, TBUF_VIEW)


# ----------------------------------------------------------------------------
# Disable arcs on made-up waveforms
# ----------------------------------------------------------------------------

EDGE = 1.0 * NS
OFF = 1.05 * NS
TAU = 1.0 * NS


def released(level, offset=0.02, tau=TAU, end=4 * NS):
    """Waves of Z driven at level, offset off its rail, let go at OFF towards the other rail with tau."""
    time = np.arange(round(end / PS) + 1) * PS
    away = np.where(time < OFF, offset, 1 - (1 - offset) * np.exp(-(time - OFF) / tau))
    volts = VDD * (1 - away if level else away)
    return Waves(time, {"Z": volts}, {}, VDD), Edge("EN", EDGE, False, SLEW)


def crossing(offset=0.02, tau=TAU):
    """Where the made-up Z moves MOVE of VDD off its rail."""
    return OFF + tau * np.log((1 - offset) / (1 - MOVE))


@pytest.mark.parametrize("level", [1, 0])
def test_release_times_a_tenth_move_either_way(level):
    waves, edge = released(level)

    found = cells.release(waves, edge, "Z", level, 0.0, 4 * NS)

    # 50 ps to the release, then tau x ln(0.98 / 0.9) = 85.2 ps
    assert found == pytest.approx(crossing() - EDGE, abs=1 * PS)
    assert found == pytest.approx(135.2 * PS, abs=1 * PS)


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("past, fails", [(-2 * PS, False), (2 * PS, True)])
def test_release_with_a_pull_just_too_weak_fails_and_gives_no_figure(level, past, fails):
    # the window ends 2 ps after or before the 10% move
    waves, edge = released(level)
    end = crossing() - past

    if not fails:
        assert cells.release(waves, edge, "Z", level, 0.0, end) == pytest.approx(crossing() - EDGE, abs=1 * PS)
    else:
        with pytest.raises(CrosspointError, match=r"Z moves 9\.8\d% of VDD by the window's end at [\d.]+ ns, "
                                                  r"short of 10%; the pull is too weak"):
            cells.release(waves, edge, "Z", level, 0.0, end)


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("offset, fails", [(HELD - 0.001, False), (HELD + 0.001, True)])
def test_release_with_a_pull_that_moves_the_driven_output_fails(level, offset, fails):
    waves, edge = released(level, offset)

    if not fails:
        assert cells.release(waves, edge, "Z", level, 0.0, 4 * NS) > 0
    else:
        with pytest.raises(CrosspointError, match="Z sits 5.1% of VDD off its rail while driven, more than 5%; "
                                                  "the pull is too strong"):
            cells.release(waves, edge, "Z", level, 0.0, 4 * NS)


def test_release_takes_the_last_move_through_the_threshold():
    # a kick through 90% and back 100 ps after the edge, before the real move
    waves, edge = released(1)
    kicked = (waves.time > EDGE + 90 * PS) & (waves.time < EDGE + 110 * PS)
    waves.volts["Z"][kicked] = 0.85 * VDD

    found = cells.release(waves, edge, "Z", 1, 0.0, 4 * NS)

    assert found == pytest.approx(crossing() - EDGE, abs=1 * PS)
    assert found > 110 * PS


def test_release_without_a_waveform_of_z_fails():
    waves, edge = released(1)
    waves.volts = {"X": waves.volts["Z"]}

    with pytest.raises(CrosspointError, match="no waveform of Z"):
        cells.release(waves, edge, "Z", 1, 0.0, 4 * NS)


def test_a_garbled_time_axis_is_refused():
    with pytest.raises(CrosspointError, match="no usable time axis"):
        Waves(np.array([0.0, 2e-12, 1e-12]), {"Z": np.zeros(3)}, {}, VDD)


class FakeBench:
    """A bench with TBUFC_X2's pins that simulates nothing."""

    cell, inputs, outputs, vdd = "TBUFC_X2", ["A", "EN"], ["Z"], VDD
    initial, pull = Bench.initial, Bench.pull

    def measuring(self, kind):
        return nullcontext()


class Canned:
    """A runner that answers every run with one made-up outcome and keeps what it was asked."""

    def __init__(self, outcome):
        self.bench, self.corner, self.outcome, self.asked = FakeBench(), SimpleNamespace(name="typ"), outcome, []

    def run(self, arc, start, steps, load, **options):
        self.asked.append((arc, start, steps, options))
        return [self.outcome], {"Z": load}


def test_disable_edge_too_weak_names_cell_arc_point_and_corner():
    waves, edge = released(1, tau=100 * NS)
    runner = Canned(Outcome(None, [edge], 0.0, 4 * NS, {"Z": 1}, {"Z": None}, waves=waves))

    with pytest.raises(CrosspointError, match=r"^TBUFC_X2 EN to Z releasing 1 at typ at 0\.0966 ns and 10 fF, "
                                              r"pull 100 kOhm: Z moves 4\.85% of VDD .* the pull is too weak$"):
        cells.disable_edge(runner, 1, SLEW, LOAD)


@pytest.mark.parametrize("level, rail", [(1, "vss"), (0, "vdd")])
def test_disable_edge_pulls_z_to_the_other_rail(level, rail):
    waves, edge = released(level)
    runner = Canned(Outcome(None, [edge], 0.0, 4 * NS, {"Z": level}, {"Z": None}, waves=waves))

    assert cells.disable_edge(runner, level, SLEW, LOAD) == pytest.approx(crossing() - EDGE, abs=1 * PS)
    (arc, start, steps, options), = runner.asked
    assert start == {"A": level, "EN": 1}
    assert [(change.pin, change.level) for change in steps[0].changes] == [("EN", 0)]
    assert options["conditions"] == (f"r_pull_z z {rail} 100000",)


# ----------------------------------------------------------------------------
# Bench lines
# ----------------------------------------------------------------------------

def test_initial_lines_hold_an_output_through_the_operating_point():
    assert FakeBench().initial({"Z": 0}) == (".ic v(z)=0",)
    assert FakeBench().initial({"Z": 1}) == (".ic v(z)=1.2",)


@pytest.mark.parametrize("pin, resistance, said", [
    ("A", PULL, "A is not an output to pull"),
    ("Z", 0.0, "a pull of 0.0 ohms on Z is not a resistance"),
    ("Z", -1.0, "a pull of -1.0 ohms"),
    ("Z", None, "a pull of None ohms"),
])
def test_pull_refuses_an_input_or_no_resistance(pin, resistance, said):
    with pytest.raises(CrosspointError, match=f"TBUFC_X2: {said}"):
        FakeBench().pull(pin, 0, resistance)


def test_initial_refuses_an_input():
    with pytest.raises(CrosspointError, match="TBUFC_X2: EN is not an output to start"):
        FakeBench().initial({"EN": 0})


# ----------------------------------------------------------------------------
# Enable arcs start at the other rail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [1, 0])
def test_enable_holds_z_at_the_other_rail_for_either_level(level):
    outcome = Outcome(None, [], 0.0, 1 * NS, {"Z": 1 - level}, {"Z": level}, delay={"Z": 0.1 * NS})
    runner = Canned(outcome)

    assert cells.enable_edge(runner, level, SLEW, LOAD)[0] is outcome
    (arc, start, steps, options), = runner.asked
    assert arc == f"EN to Z enabling {level}" and start == {"A": level, "EN": 0}
    assert [(change.pin, change.level) for change in steps[0].changes] == [("EN", 1)]
    assert options["conditions"] == (f".ic v(z)={(1 - level) * VDD:g}",)
    assert options["starts"] == {"Z": 1 - level}


@pytest.mark.parametrize("level", [1, 0])
def test_enable_refuses_a_start_at_the_final_rail(level):
    runner = Canned(None)

    with pytest.raises(CrosspointError, match=f"TBUFC_X2 EN to Z enabling {level} at typ: Z must start at "
                                              f"{1 - level}, the rail opposite to its final level, not at {level}"):
        cells.enable_edge(runner, level, SLEW, LOAD, held=level)
    assert runner.asked == []


@pytest.mark.parametrize("level", [1, 0])
def test_enable_catches_z_found_at_the_final_rail(monkeypatch, level):
    # the deck's .ic lines fail to hold Z, which starts where it ends
    runner = arcs.Runner(FakeBench(), BufferLogic(), SimpleNamespace(name="typ"))
    outcome = Outcome(arcs.quick({"EN": 1}, "EN+"), [], 0.0, 1 * NS, {"Z": level}, {"Z": level})
    monkeypatch.setattr(arcs.stepping, "run", lambda *args, **kwargs: [outcome])

    with pytest.raises(CrosspointError, match=f"TBUFC_X2 EN to Z enabling {level} at typ: Z starts at {level}, "
                                              f"not at {1 - level} where the deck's own lines should hold it"):
        cells.enable_edge(runner, level, SLEW, LOAD)


def test_a_run_refuses_a_lead_up_and_deck_lines_together():
    runner = arcs.Runner(FakeBench(), BufferLogic(), SimpleNamespace(name="typ"))

    with pytest.raises(CrosspointError, match="a run starts either after a lead-up or from deck lines"):
        runner.run("both", {"A": 0, "EN": 1}, [arcs.quick({"A": 1}, "A+")], LOAD,
                   after=[arcs.quick({"EN": 0}, "EN-")], conditions=(".ic v(z)=0",))


# ----------------------------------------------------------------------------
# Z capacitance, the greater state taken
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(1.7 * FF, 1.8 * FF), (1.8 * FF, 1.7 * FF)])
def test_z_capacitance_takes_the_greater_state_in_either_order(low, high):
    states = {"!A&!EN": {"rise": low, "fall": high}, "A&!EN": {"rise": high, "fall": low}}

    found = pin_capacitance(states)

    assert found["rise_capacitance"] == found["fall_capacitance"] == found["capacitance"] == 1.8 * FF
    assert found["rise_state"] == ("A&!EN" if high > low else "!A&!EN")
    assert found["rise_capacitance_range"] == [1.7 * FF, 1.8 * FF]


def test_off_plan_toggles_z_at_a_low_and_high_with_the_driver_off():
    (start, plan), = cells.off_plans()

    named = [step.state for step in plan if any(change.pin == "Z" for change in step.changes)]
    assert start == {"A": 0, "EN": 0, "Z": 0}
    assert named == ["!A&!EN"] * 2 + ["A&!EN"] * 2
    assert all(change.pin != "EN" for step in plan for change in step.changes)


def test_enable_capacitance_plan_names_each_edge_by_a_and_z():
    (start, plan), = cells.enable_capacitance_plans()

    # A and Z's level before each EN edge, walked through the plan
    levels, z, seen = dict(start), 0, []
    for step in plan:
        for change in step.changes:
            levels[change.pin] = change.level
        if step.changes[0].pin == "EN":
            seen.append((step.state, levels["EN"], f"{cells.literal('A', levels['A'])}&{cells.literal('Z', z)}"))
        z = levels["A"] if levels["EN"] else z
    assert all(state == expected for state, _, expected in seen)
    # rising onto each A from the other rail, and both edges at Z = A
    assert {(state, rising) for state, rising, _ in seen} >= {("A&!Z", 1), ("!A&Z", 1), ("!A&!Z", 0),
                                                               ("!A&!Z", 1), ("A&Z", 0), ("A&Z", 1)}


def test_drive_refuses_an_input():
    bench = Bench.__new__(Bench)
    bench.cell, bench.outputs = "TBUFC_X2", ["Z"]

    with pytest.raises(CrosspointError, match="TBUFC_X2: EN is not an output to drive"):
        with bench.driving("EN"):
            pass


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def grid(code):
    """Distinct entries code.RC in ns."""
    return [[(code + row / 100 + column / 1000) * NS for column in range(len(LOADS))] for row in range(len(SLEWS))]


def arc(related, kind, sense, code):
    return {"pin": "Z", "related": related, "type": kind, "sense": sense, "when": None,
            "tables": {"cell_rise": grid(code), "rise_transition": grid(code + 1),
                       "cell_fall": grid(code + 2), "fall_transition": grid(code + 3)}}


def measured(rise, fall):
    return pin_capacitance({"one": {"rise": rise * FF, "fall": fall * FF},
                            "two": {"rise": (rise - 0.2) * FF, "fall": (fall - 0.1) * FF}})


def passive(code):
    return [(code + column / 1000) * 1e-12 for column in range(len(SLEWS))]


FOUND = {
    "timing": [arc("A", "combinational", "positive_unate", 1), arc("EN", "three_state_enable", "positive_unate", 5),
               arc("EN", "three_state_disable", "negative_unate", 9)],
    "constraints": [],
    "power": [{"pin": "Z", "related": "A", "when": None,
               "tables": {"rise_power": grid(21), "fall_power": grid(22)}},
              {"pin": "Z", "related": "EN", "when": None,
               "tables": {"rise_power": grid(23), "fall_power": grid(24)}},
              {"pin": "A", "related": None, "when": None,
               "tables": {"rise_power": passive(25), "fall_power": passive(26)}},
              {"pin": "EN", "related": None, "when": None,
               "tables": {"rise_power": passive(27), "fall_power": passive(28)}}],
    "leakage": [{"when": "A&EN", "value": 152.9e-12}, {"when": "!A&EN", "value": 153.8e-12},
                {"when": "!A&!EN", "value": 66.5e-12}, {"when": "A&!EN", "value": 57.3e-12}],
    "pins": {"A": measured(3.7, 3.8), "EN": measured(3.4, 3.3), "Z": measured(1.7, 1.9)},
}


@pytest.fixture(scope="module")
def typical():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return corner("typ", root)


@pytest.fixture
def lib_path(typical, tmp_path):
    group = liberty.library(typical)
    group.groups.append(liberty.cell("TBUFC_X2", TBUF_VIEW, FOUND, AREA))
    path = tmp_path / "tbuf.lib"
    liberty.write(path, group)
    return path


def test_liberty_three_state_and_z_capacitance_read_back(lib_path):
    z = liberty.read(lib_path).get_group("cell", "TBUFC_X2").get_group("pin", "Z")

    assert str(z["direction"]) == "output"
    assert str(z["function"]) == '"A"' and str(z["three_state"]) == '"!EN"'
    # rise 1.7 over 1.5 to 1.7 fF, fall 1.9 over 1.8 to 1.9 fF, capacitance the greater
    assert z["capacitance"] == pytest.approx(0.0019, rel=1e-12, abs=0)
    assert z["rise_capacitance"] == pytest.approx(0.0017, rel=1e-12, abs=0)
    assert z["fall_capacitance"] == pytest.approx(0.0019, rel=1e-12, abs=0)
    assert [float(value) for value in z["rise_capacitance_range"]] == pytest.approx([0.0015, 0.0017], rel=1e-12)
    assert [float(value) for value in z["fall_capacitance_range"]] == pytest.approx([0.0018, 0.0019], rel=1e-12)


def test_liberty_three_state_arcs_read_back(lib_path):
    z = liberty.read(lib_path).get_group("cell", "TBUFC_X2").get_group("pin", "Z")

    arcs_found = [(str(timing["related_pin"]), str(timing["timing_type"]), str(timing["timing_sense"]))
                  for timing in z.get_groups("timing")]
    assert arcs_found == [('"A"', "combinational", "positive_unate"), ('"EN"', "three_state_enable", "positive_unate"),
                          ('"EN"', "three_state_disable", "negative_unate")]
    disable = z.get_groups("timing")[2]
    assert [group.group_name for group in disable.groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                              "fall_transition"]
    # disable cell_fall, 1 to Z, at slew 3 and load 4: 11.034 ns
    assert disable.get_group("cell_fall").get_array("values")[3][4] == pytest.approx(11.034, rel=1e-12, abs=0)
    assert [str(power["related_pin"]) for power in z.get_groups("internal_power")] == ['"A"', '"EN"']


def test_liberty_refuses_a_three_state_output_without_its_capacitance(typical):
    found = dict(FOUND, pins={pin: value for pin, value in FOUND["pins"].items() if pin != "Z"})

    with pytest.raises(CrosspointError, match="TBUFC_X2: three-state output Z has no measured capacitance"):
        liberty.cell("TBUFC_X2", TBUF_VIEW, found, AREA)


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def typical_delay(code):
    return f"{code + SLEWS.index(TYPICAL_SLEW) / 100 + LOADS.index(TYPICAL_LOAD) / 1000:.3f}"


def test_verilog_of_a_three_state_output(lib_path, tmp_path):
    path, = verilog.write(lib_path, tmp_path / "verilog")
    text = path.read_text()

    assert "// TBUFC_X2.v : configuration-enabled tri-state track driver" in text
    assert "module TBUFC_X2 (A, EN, Z);" in text
    assert "    assign Z = EN ? A : 1'bz;\n" in text
    # (t01, t10, t0z, tz1, t1z, tz0): enable rise and fall, disable rise (0 to Z) and fall (1 to Z)
    enable_rise, enable_fall = typical_delay(5), typical_delay(7)
    inside = text.split("    specify\n")[1].split("    endspecify")[0]
    assert [line.strip() for line in inside.splitlines()] == [
        f"(A => Z) = ({typical_delay(1)}, {typical_delay(3)});",
        f"(EN => Z) = ({enable_rise}, {enable_fall}, {typical_delay(9)}, {enable_rise}, {typical_delay(11)}, "
        f"{enable_fall});",
    ]
    assert "(EN => Z) = (5.011, 7.011, 9.011, 5.011, 11.011, 7.011);" in text


def test_verilog_of_a_three_state_output_compiles(lib_path, tmp_path):
    path, = verilog.write(lib_path, tmp_path / "verilog")
    assert shutil.which("iverilog"), "iverilog is not on PATH"

    done = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "tbuf.vvp"), str(path)],
                          capture_output=True, text=True)

    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("kind", ["three_state_enable", "three_state_disable"])
def test_verilog_refuses_an_enable_pin_without_both_arcs(lib_path, kind):
    cell = liberty.read(lib_path).get_group("cell", "TBUFC_X2")
    z = cell.get_group("pin", "Z")
    z.groups = [group for group in z.groups if group.group_name != "timing" or str(group["timing_type"]) != kind]

    with pytest.raises(CrosspointError, match=f"TBUFC_X2: EN to Z has no {kind} arc"):
        verilog.module(cell, "tbuf.lib")


def test_verilog_refuses_a_second_enable_arc(lib_path):
    cell = liberty.read(lib_path).get_group("cell", "TBUFC_X2")
    z = cell.get_group("pin", "Z")
    z.groups.append(z.get_groups("timing")[1])

    with pytest.raises(CrosspointError, match="TBUFC_X2: two three_state_enable arcs of EN to Z"):
        verilog.module(cell, "tbuf.lib")


@pytest.mark.parametrize("three_state, enabled", [("!EN", "EN"), ("! EN", "EN"), ("EN", "~(EN)"),
                                                  ("!EN*!S", "~(~EN & ~S)")])
def test_verilog_enable_condition_from_three_state(three_state, enabled):
    assert verilog._enabled(three_state) == enabled


# ----------------------------------------------------------------------------
# Missing or unusable netlists
# ----------------------------------------------------------------------------

def test_missing_netlist_names_the_extraction_step_and_corner(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"

    with pytest.raises(CrosspointError, match=r"TBUFC_X2: no extracted netlist .*make extract, writes it "
                                              r"\(corner typ\)"):
        characterise("typ", ["TBUFC_X2"], tmp_path, tmp_path / "run", root)


# a port misnamed, and Z held low by a resistor whatever A and EN do
NETLISTS = {
    "garbled": (".subckt TBUFC_X2 A EN Y VDD VSS\nr1 Y VSS 1k\n.ends\n",
                "TBUFC_X2: extracted ports A EN Y VDD VSS are not A EN VDD VSS Z"),
    "stuck": (".subckt TBUFC_X2 A EN Z VDD VSS\nr1 Z VSS 1k\nr2 A VSS 1meg\nr3 EN VSS 1meg\n.ends\n",
              "TBUFC_X2 A to Z at typ: .*Z should settle at 1 after step A A\\+, but settles at 0"),
}


@pytest.mark.parametrize("kind", list(NETLISTS))
def test_unusable_netlist_stops_characterisation_without_liberty(tmp_path, kind):
    text, said = NETLISTS[kind]
    for folder in ("netlists", "lef", "lib"):
        (tmp_path / folder).mkdir()
    (tmp_path / "netlists" / "TBUFC_X2.spice").write_text(text)
    (tmp_path / "lef" / "TBUFC_X2.lef").write_text("MACRO TBUFC_X2\n  SIZE 4.8 BY 3.78 ;\nEND TBUFC_X2\n")

    with pytest.raises(CrosspointError, match=said):
        char.run(["typ"], ["TBUFC_X2"], lib_dir=tmp_path / "lib", netlists=tmp_path / "netlists",
                 folder=tmp_path / "run", lef_dir=tmp_path / "lef")
    assert not list((tmp_path / "lib").iterdir())


# ----------------------------------------------------------------------------
# Simulated at one grid point, in a process of its own
# ----------------------------------------------------------------------------

def chosen_netlist():
    """(kind, folder) of the TBUFC_X2 netlist: the extracted one when it exists, else the stand-in."""
    for kind, folder in (("extracted", EXTRACTED), ("stand-in", STANDIN)):
        if (folder / "TBUFC_X2.spice").is_file():
            return kind, folder
    pytest.fail(f"no TBUFC_X2.spice in {EXTRACTED} or {STANDIN}")


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """What main() below finds on the chosen netlist at typ, with the netlist's kind."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kind, folder = chosen_netlist()
    run = tmp_path_factory.mktemp("tbuf")
    done = subprocess.run([sys.executable, __file__, str(folder), str(run), root], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), cwd=ROOT)
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout)
    found["netlist"] = f"the {kind} netlist {folder / 'TBUFC_X2.spice'}"
    print(f"TBUFC_X2 probe on {found['netlist']}")
    return found


@pytest.mark.parametrize("level", ["1", "0"])
def test_simulated_enable_starts_z_at_the_other_rail(probe, level):
    found = probe["enable"][level]

    assert found["before"] == 1 - int(level), probe["netlist"]
    assert abs(found["volts"] - (1 - int(level)) * VDD) < 0.01 * VDD, probe["netlist"]
    assert 0 < found["delay"] < 1 * NS


@pytest.mark.parametrize("level", ["1", "0"])
def test_simulated_enable_from_the_final_rail_is_caught(probe, level):
    assert probe["same rail"][level] == (f"TBUFC_X2 EN to Z enabling {level} at typ: Z starts at {level}, "
                                         f"not at {1 - int(level)} where the deck's own lines should hold it")


@pytest.mark.parametrize("level", ["1", "0"])
def test_simulated_pull_near_its_limit(probe, level):
    # at 300 fF: 3% stronger than the estimated limit moves Z 10% within the
    # window's last tenth; 3% weaker fails and names the cell, arc and corner
    found = probe["limit"][level]

    print(f"EN to Z releasing {level} at 300 fF on {probe['netlist']}: limit about {found['pull'] / 1e3:.0f} kOhm")
    assert 0.9 * found["window"] < found["inside"] < found["window"]
    assert found["past"].startswith(f"TBUFC_X2 EN to Z releasing {level} at typ at 0.0966 ns and 300 fF, pull ")
    assert found["past"].endswith("the pull is too weak")


def test_simulated_pull_too_strong_fails(probe):
    assert probe["strong"].startswith("TBUFC_X2 EN to Z releasing 1 at typ at 0.0966 ns and 10 fF, pull 20 kOhm: "
                                      "Z sits ")
    assert probe["strong"].endswith("the pull is too strong")


def test_bench_finds_its_circuit_again_after_driving_z(probe):
    # the same disable run before and after the Z-driven bench ran
    assert probe["again"] == pytest.approx(probe["disable"]["1"], rel=1e-6)
    assert set(probe["z"]) == {"!A&!EN", "A&!EN"}
    assert all(0.5 * FF < value < 10 * FF for edges in probe["z"].values() for value in edges.values())


@pytest.mark.parametrize("level", ["1", "0"])
def test_disable_agrees_with_a_second_simulation(probe, tmp_path, level):
    root = os.environ["PDK_ROOT"]
    kind, folder = chosen_netlist()
    netlist = folder / "TBUFC_X2.spice"
    table = probe["disable"][level]

    fine = second.release("TBUFC_X2", netlist, corner("typ", root), {"A": int(level), "EN": 1}, "EN", SLEW, LOAD,
                          "Z", int(level), PULL, MOVE, tmp_path, root)

    ok, reason = second.agrees(table, fine, absolute=second.DELAY_ABSOLUTE, unit="ps")
    print(f"EN to Z releasing {level} at {TYPICAL_SLEW} ns and {TYPICAL_LOAD * 1000:g} fF on {probe['netlist']}: "
          f"characteriser {table / PS:.1f} ps, second simulation {fine / PS:.1f} ps")
    assert ok, f"{probe['netlist']}: {reason}"


# ----------------------------------------------------------------------------
# The probe
# ----------------------------------------------------------------------------

def limit(runner, level, slew, load):
    """(the pull at which Z's 10% move meets the window's end, by a secant through two pulls, the window)."""
    pulls = (PULL, 4 * PULL)
    delays = [cells.disable_edge(runner, level, slew, load, pull) for pull in pulls]
    window = arcs.window(slew, load) - ramp(slew) / 2
    return pulls[1] + (window - delays[1]) * (pulls[1] - pulls[0]) / (delays[1] - delays[0]), window


def main(argv):
    from crosspoint.char.corners import corner as find_corner
    from crosspoint.char.ngspice import Session

    folder, run, root = argv
    typ = find_corner("typ", root)
    session = Session(root, Path(run) / "ngspice.log")
    bench = Bench(session, "TBUFC_X2", Path(folder) / "TBUFC_X2.spice", TBUF_VIEW["inputs"], TBUF_VIEW["outputs"],
                  typ, Path(run))
    runner = arcs.Runner(bench, BufferLogic(), typ)
    found = {"enable": {}, "same rail": {}, "disable": {}, "limit": {}}

    for level in (1, 0):
        outcome, _ = cells.enable_edge(runner, level, SLEW, LOAD)
        step = [Step([Change("EN", 1, SLEW)], arcs.window(SLEW, LOAD), "EN+", measure=True)]
        whole, _ = runner.run("volts", {"A": level, "EN": 0}, step, LOAD, keep=True,
                              conditions=bench.initial({"Z": 1 - level}))
        found["enable"][level] = {"before": outcome.before["Z"], "delay": outcome.delay["Z"],
                                  "volts": whole[0].waves.at("Z", whole[0].begin)}
        try:
            runner.run(cells.enable_arc(level), {"A": level, "EN": 0}, step, LOAD,
                       conditions=bench.initial({"Z": level}), starts={"Z": 1 - level})
        except CrosspointError as error:
            found["same rail"][level] = str(error)

        found["disable"][level] = cells.disable_edge(runner, level, SLEW, LOAD)
        pull, window = limit(runner, level, SLEW, HEAVY)
        found["limit"][level] = {"pull": pull, "window": window,
                                 "inside": cells.disable_edge(runner, level, SLEW, HEAVY, 0.97 * pull)}
        try:
            cells.disable_edge(runner, level, SLEW, HEAVY, 1.03 * pull)
        except CrosspointError as error:
            found["limit"][level]["past"] = str(error)

    try:
        cells.disable_edge(runner, 1, SLEW, LOAD, 20e3)
    except CrosspointError as error:
        found["strong"] = str(error)

    with bench.driving("Z") as driven:
        found["z"] = arcs.capacitance(arcs.Runner(driven, cells.DrivenLogic(), typ), "Z", cells.off_plans())
    found["again"] = cells.disable_edge(runner, 1, SLEW, LOAD)
    session.close()
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
