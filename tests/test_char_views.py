# ============================================================================
# test_char_views.py : Liberty groups and Verilog specify from tables
# ============================================================================

import os

import pytest
from liberty.types import EscapedString

from crosspoint.char import liberty
from crosspoint.char.cells import CELLS, FLOP_VIEW, LATCH_VIEW, MUX_VIEW
from crosspoint.char.corners import CONSTRAINTS, LOADS, SLEWS, TYPICAL_LOAD, TYPICAL_SLEW, corner
from crosspoint.errors import CrosspointError
from crosspoint.views import verilog

NS, PJ = 1e-9, 1e-12
LATCH_AREA, MUX_AREA, FLOP_AREA = 19.9584, 38.1024, 30.2400

# typical points inside the table indices
SLEW_AT = SLEWS.index(TYPICAL_SLEW)
LOAD_AT = LOADS.index(TYPICAL_LOAD)
CONSTRAINT_AT = CONSTRAINTS.index(TYPICAL_SLEW)


def grid(code, rows=len(SLEWS), columns=len(LOADS), unit=NS):
    """Distinct entries code.RC (R row, C column, in thousandths) in unit."""
    return [[(code + row / 100 + column / 1000) * unit for column in range(columns)] for row in range(rows)]


def timing(pin, related, kind, sense, when, code):
    return {"pin": pin, "related": related, "type": kind, "sense": sense, "when": when,
            "tables": {"cell_rise": grid(code), "rise_transition": grid(code + 1),
                       "cell_fall": grid(code + 2), "fall_transition": grid(code + 3)}}


def power(pin, related, when, code):
    if related:
        return {"pin": pin, "related": related, "when": when,
                "tables": {"rise_power": grid(code, unit=PJ), "fall_power": grid(code + 1, unit=PJ)}}
    return {"pin": pin, "related": None, "when": None,
            "tables": {"rise_power": grid(code, 1, unit=PJ)[0], "fall_power": grid(code + 1, 1, unit=PJ)[0]}}


def capacitance(femtofarads):
    return {"capacitance": femtofarads * 1e-15, "rise_capacitance": (femtofarads - 0.1) * 1e-15,
            "fall_capacitance": (femtofarads + 0.1) * 1e-15,
            "rise_capacitance_range": [(femtofarads - 0.7) * 1e-15, (femtofarads - 0.1) * 1e-15],
            "fall_capacitance_range": [(femtofarads - 0.5) * 1e-15, (femtofarads + 0.1) * 1e-15]}


def constraint(pin, related, kind, code, low=None):
    """Tables coded from code; a pulse width's low table, if any, from low."""
    size = len(CONSTRAINTS)
    if kind == "min_pulse_width":
        tables = {"rise_constraint": grid(code, 1, size)[0]}
        if low is not None:
            tables["fall_constraint"] = grid(low, 1, size)[0]
        return {"pin": pin, "related": related, "type": kind, "tables": tables}
    return {"pin": pin, "related": related, "type": kind,
            "tables": {"rise_constraint": grid(code, size, size), "fall_constraint": grid(code + 1, size, size)}}


LATCH_FOUND = {
    "timing": [timing("Q", "D", "combinational", "positive_unate", None, 1),
               timing("QN", "D", "combinational", "negative_unate", None, 5),
               timing("Q", "WE", "rising_edge", "non_unate", None, 9),
               timing("QN", "WE", "rising_edge", "non_unate", None, 13)],
    "constraints": [constraint("D", "WE", "setup_falling", 31), constraint("D", "WE", "hold_falling", 33),
                    constraint("WE", "WE", "min_pulse_width", 35)],
    "power": [power("Q", "D", None, 51), power("QN", "D", None, 53), power("Q", "WE", None, 55),
              power("QN", "WE", None, 57), power("D", None, None, 59), power("WE", None, None, 61)],
    "leakage": [{"when": "!D&!WE&!Q", "value": 684.931e-12}, {"when": "D&WE&Q", "value": 139.733e-12}],
    "pins": {"D": capacitance(1.5), "WE": capacitance(2.5)},
}
FLOP_FOUND = {
    "timing": [timing("Q", "CLK", "rising_edge", "non_unate", None, 21),
               timing("QN", "CLK", "rising_edge", "non_unate", None, 25)],
    "constraints": [constraint("D", "CLK", "setup_rising", 81), constraint("D", "CLK", "hold_rising", 83),
                    constraint("CLK", "CLK", "min_pulse_width", 85, low=86)],
    "power": [power("Q", "CLK", None, 91), power("QN", "CLK", None, 93), power("D", None, None, 95),
              power("CLK", None, None, 97)],
    "leakage": [{"when": "!D&!CLK&!Q", "value": 146.8e-12}, {"when": "!D&CLK&Q", "value": 203.7e-12}],
    "pins": {"D": capacitance(4.7), "CLK": capacitance(3.2)},
}
MUX_FOUND = {
    "timing": [timing("X", "A0", "combinational", "positive_unate", "!S0&!S1", 41),
               timing("X", "S0", "combinational", "negative_unate", "!S1&A0&!A1", 45)],
    "constraints": [],
    "power": [power("X", "A0", "!S0&!S1", 71), power("S0", None, None, 73)],
    "leakage": [{"when": "!S1&!S0&!A3&!A2&!A1&!A0", "value": 132.126e-12},
                {"when": "S1&S0&A3&A2&A1&A0", "value": 94.605e-12}],
    "pins": {pin: capacitance(3.5 + number) for number, pin in enumerate(MUX_VIEW["inputs"])},
}


@pytest.fixture(scope="module")
def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return os.environ["PDK_ROOT"]


@pytest.fixture(scope="module")
def typical(pdk_root):
    return corner("typ", pdk_root)


def build(typical, latch_area=LATCH_AREA):
    group = liberty.library(typical)
    group.groups += [liberty.cell("CFGLATCH_X1", LATCH_VIEW, LATCH_FOUND, latch_area),
                     liberty.cell("MUX4C_X1", MUX_VIEW, MUX_FOUND, MUX_AREA)]
    return group


@pytest.fixture
def lib_path(typical, tmp_path):
    path = tmp_path / "typ.lib"
    path.write_text(liberty.text(build(typical)))
    return path


def pin_of(library, cell, pin):
    return library.get_group("cell", cell).get_group("pin", pin)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_unknown_corner_refused(pdk_root):
    with pytest.raises(CrosspointError, match="unknown corner 'nokit'"):
        corner("nokit", pdk_root)


def test_liberty_read_back_in_liberty_units(lib_path):
    library = liberty.read(lib_path)
    latch = library.get_group("cell", "CFGLATCH_X1")

    assert liberty.cells_of(library) == ["CFGLATCH_X1", "MUX4C_X1"]
    assert latch["area"] == pytest.approx(LATCH_AREA, rel=1e-12, abs=0)

    # D to Q cell_fall at slew 3, load 4: 3.034 ns
    arcs = pin_of(library, "CFGLATCH_X1", "Q").get_groups("timing")
    fall = arcs[0].get_group("cell_fall").get_array("values")
    assert str(arcs[0]["related_pin"]) == '"D"'
    assert fall[3][4] == pytest.approx(3.034, rel=1e-12, abs=0)

    # D capacitance 1.5 fF, rise 1.4 fF over a range of 0.8 to 1.4 fF, fall 1.0 to 1.6 fF
    d = pin_of(library, "CFGLATCH_X1", "D")
    assert d["capacitance"] == pytest.approx(0.0015, rel=1e-12, abs=0)
    assert d["rise_capacitance"] == pytest.approx(0.0014, rel=1e-12, abs=0)
    assert [float(value) for value in d["rise_capacitance_range"]] == pytest.approx([0.0008, 0.0014], rel=1e-12, abs=0)
    assert [float(value) for value in d["fall_capacitance_range"]] == pytest.approx([0.001, 0.0016], rel=1e-12, abs=0)

    # leakage 684.931 and 139.733 pW, cell value their mean
    values = [group["value"] for group in latch.get_groups("leakage_power")]
    assert values == pytest.approx([684.931, 139.733], rel=1e-12, abs=0)
    assert latch["cell_leakage_power"] == pytest.approx(412.332, rel=1e-12, abs=0)

    # D to Q fall_power at slew 2, load 1: 52.021 pJ
    energies = pin_of(library, "CFGLATCH_X1", "Q").get_groups("internal_power")[0]
    assert energies.get_group("fall_power").get_array("values")[2][1] == pytest.approx(52.021, rel=1e-12, abs=0)


def test_liberty_latch_group_and_when(lib_path):
    library = liberty.read(lib_path)

    latch = library.get_group("cell", "CFGLATCH_X1").get_group("latch")
    arcs = pin_of(library, "MUX4C_X1", "X").get_groups("timing")
    assert latch.args == ["IQ", "IQN"]
    assert str(latch["enable"]) == '"WE"'
    assert [str(arc["when"]) for arc in arcs] == ['"!S0&!S1"', '"!S1&A0&!A1"']


def test_merge_replaces_only_the_cell_given(lib_path):
    base = liberty.read(lib_path)
    before = lib_path.read_text()
    new = liberty.cell("CFGLATCH_X1", LATCH_VIEW, LATCH_FOUND, 20.5)

    merged = liberty.merge(base, [new], list(CELLS))

    after = liberty.text(merged)
    assert liberty.cells_of(merged) == ["CFGLATCH_X1", "MUX4C_X1"]
    assert merged.get_group("cell", "CFGLATCH_X1")["area"] == 20.5
    # the area is the only line that moves
    assert after == before.replace(f"area : {LATCH_AREA};", "area : 20.5;", 1)


def test_merge_keeps_the_library_order(lib_path):
    base = liberty.read(lib_path)
    latch_text = str(base.get_group("cell", "CFGLATCH_X1"))
    new = liberty.cell("MUX4C_X1", MUX_VIEW, MUX_FOUND, 40.0)

    merged = liberty.merge(base, [new], list(CELLS))

    assert liberty.cells_of(merged) == ["CFGLATCH_X1", "MUX4C_X1"]
    assert str(merged.get_group("cell", "CFGLATCH_X1")) == latch_text
    assert merged.get_group("cell", "MUX4C_X1")["area"] == 40.0
    assert [group.group_name for group in merged.groups][:6] == [group.group_name for group in base.groups][:6]


LEF = """MACRO OTHER_X1
  SIZE 1.92 BY 3.78 ;
END OTHER_X1
MACRO CFGLATCH_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.28 BY 3.78 ;
END CFGLATCH_X1
"""


def test_lef_area_from_size(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)

    assert liberty.lef_area(path, "CFGLATCH_X1") == pytest.approx(5.28 * 3.78, rel=1e-12)
    assert liberty.lef_area(path, "OTHER_X1") == pytest.approx(1.92 * 3.78, rel=1e-12)


def test_lef_area_refuses_a_missing_file_or_macro(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)

    with pytest.raises(CrosspointError, match="no LEF"):
        liberty.lef_area(tmp_path / "missing.lef", "CFGLATCH_X1")
    with pytest.raises(CrosspointError, match="no SIZE of macro MUX4C_X1"):
        liberty.lef_area(path, "MUX4C_X1")
    with pytest.raises(CrosspointError, match="no SIZE of macro CFGLATCH"):
        liberty.lef_area(path, "CFGLATCH")


def test_lef_area_refuses_a_macro_without_size(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO MUX4C_X1\n  CLASS CORE ;\nEND MUX4C_X1\n" + LEF)

    with pytest.raises(CrosspointError, match="no SIZE of macro MUX4C_X1"):
        liberty.lef_area(path, "MUX4C_X1")


def test_read_refuses_garbled_liberty(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (nokit) {\n  cell (A) {\n    area : ;\n  \n")

    with pytest.raises(CrosspointError, match="not readable Liberty"):
        liberty.read(path)
    with pytest.raises(CrosspointError, match="cannot read"):
        liberty.read(tmp_path / "missing.lib")


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def typical_delay(code):
    return f"{code + SLEW_AT / 100 + LOAD_AT / 1000:.3f}"


def typical_constraint(code):
    return f"{code + CONSTRAINT_AT / 100 + CONSTRAINT_AT / 1000:.3f}"


def specify(text):
    inside = text.split("    specify\n")[1].split("    endspecify")[0]
    return [line.strip() for line in inside.splitlines()]


def test_verilog_latch_specify_entries(lib_path, tmp_path):
    written = verilog.write(lib_path, tmp_path / "verilog")

    assert [path.name for path in written] == ["CFGLATCH_X1.v", "MUX4C_X1.v"]
    text = written[0].read_text()
    assert specify(text) == [
        f"(D => Q) = ({typical_delay(1)}, {typical_delay(3)});",
        f"(posedge WE => (Q +: D)) = ({typical_delay(9)}, {typical_delay(11)});",
        f"(D => QN) = ({typical_delay(5)}, {typical_delay(7)});",
        f"(posedge WE => (QN -: D)) = ({typical_delay(13)}, {typical_delay(15)});",
        f"$setup(posedge D, negedge WE, {typical_constraint(31)});",
        f"$setup(negedge D, negedge WE, {typical_constraint(32)});",
        f"$hold(negedge WE, posedge D, {typical_constraint(33)});",
        f"$hold(negedge WE, negedge D, {typical_constraint(34)});",
        f"$width(posedge WE, {35 + CONSTRAINT_AT / 1000:.3f});",
    ]
    assert "(D => Q) = (1.011, 3.011);" in text
    assert "assign QN = ~IQ;" in text


def test_verilog_mux_when_becomes_if(lib_path, tmp_path):
    text = verilog.write(lib_path, tmp_path)[1].read_text()

    assert specify(text) == [
        f"if (!S0 && !S1) (A0 => X) = ({typical_delay(41)}, {typical_delay(43)});",
        f"if (!S1 && A0 && !A1) (S0 => X) = ({typical_delay(45)}, {typical_delay(47)});",
    ]
    assert "assign X = (A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1);" in text


@pytest.mark.parametrize("pin, kind, index, point", [
    ("Q", "cell_rise", "index_1", TYPICAL_SLEW),
    ("Q", "cell_fall", "index_2", TYPICAL_LOAD),
    ("D", "rise_constraint", "index_2", TYPICAL_SLEW),
    ("WE", "rise_constraint", "index_1", TYPICAL_SLEW),
])
def test_verilog_refuses_an_index_without_the_typical_point(lib_path, pin, kind, index, point):
    library = liberty.read(lib_path)
    table = pin_of(library, "CFGLATCH_X1", pin).get_groups("timing")[0].get_group(kind)

    # every index entry moved by 1%
    axis = [float(value) for value in table[index][0].value.split(",")]
    table[index] = [EscapedString(", ".join(f"{value * 1.01:g}" for value in axis))]

    with pytest.raises(CrosspointError, match=f"{kind}: no index entry at {point:g}"):
        verilog.module(library.get_group("cell", "CFGLATCH_X1"), "typ.lib")


def test_verilog_refuses_a_liberty_without_cells(typical, tmp_path):
    path = tmp_path / "empty.lib"
    liberty.write(path, liberty.library(typical))

    with pytest.raises(CrosspointError, match="holds no cell"):
        verilog.write(path, tmp_path / "verilog")


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

@pytest.fixture
def flop_path(typical, tmp_path):
    group = liberty.library(typical)
    group.groups.append(liberty.cell("CFGDFF_X1", FLOP_VIEW, FLOP_FOUND, FLOP_AREA))
    path = tmp_path / "flop.lib"
    path.write_text(liberty.text(group))
    return path


def test_liberty_ff_group_and_clock(flop_path):
    library = liberty.read(flop_path)
    cell = library.get_group("cell", "CFGDFF_X1")

    flop = cell.get_group("ff")
    assert flop.args == ["IQ", "IQN"]
    assert (str(flop["clocked_on"]), str(flop["next_state"])) == ('"CLK"', '"D"')
    assert not cell.get_groups("latch")
    assert str(pin_of(library, "CFGDFF_X1", "CLK")["clock"]) == "true"
    assert pin_of(library, "CFGDFF_X1", "D")["clock"] is None
    assert [str(pin_of(library, "CFGDFF_X1", pin)["function"]) for pin in ("Q", "QN")] == ['"IQ"', '"IQN"']
    assert [pin.args[0] for pin in cell.get_groups("pin")] == ["Q", "QN", "D", "CLK"]


def test_liberty_flop_arcs_and_both_pulse_widths(flop_path):
    library = liberty.read(flop_path)

    arcs = pin_of(library, "CFGDFF_X1", "Q").get_groups("timing")
    assert [(str(arc["related_pin"]), str(arc["timing_type"])) for arc in arcs] == [('"CLK"', "rising_edge")]
    # CLK to Q cell_rise at slew 1, load 2: 21.012 ns
    assert arcs[0].get_group("cell_rise").get_array("values")[1][2] == pytest.approx(21.012, rel=1e-12, abs=0)

    kinds = [str(arc["timing_type"]) for arc in pin_of(library, "CFGDFF_X1", "D").get_groups("timing")]
    assert kinds == ["setup_rising", "hold_rising"]

    width = pin_of(library, "CFGDFF_X1", "CLK").get_groups("timing")[0]
    assert str(width["timing_type"]) == "min_pulse_width"
    assert [group.group_name for group in width.groups] == ["rise_constraint", "fall_constraint"]
    assert width.get_group("rise_constraint").get_array("values")[0][3] == pytest.approx(85.003, rel=1e-12, abs=0)
    assert width.get_group("fall_constraint").get_array("values")[0][3] == pytest.approx(86.003, rel=1e-12, abs=0)


def test_liberty_refuses_a_pulse_width_without_tables(typical):
    found = dict(FLOP_FOUND, constraints=[{"pin": "CLK", "related": "CLK", "type": "min_pulse_width", "tables": {}}])

    with pytest.raises(CrosspointError, match="min_pulse_width of CLK has no rise_constraint or fall_constraint"):
        liberty.cell("CFGDFF_X1", FLOP_VIEW, found, FLOP_AREA)


def test_verilog_flop_model_and_specify_entries(flop_path, tmp_path):
    text = verilog.write(flop_path, tmp_path / "verilog")[0].read_text()

    assert "module CFGDFF_X1 (D, CLK, Q, QN);" in text
    assert "    always @(posedge CLK)\n        IQ <= D;\n" in text
    assert "assign Q = IQ;" in text and "assign QN = ~IQ;" in text
    assert "// CFGDFF_X1.v : configuration-chain flip-flop, rising edge" in text
    assert specify(text) == [
        f"(posedge CLK => (Q +: D)) = ({typical_delay(21)}, {typical_delay(23)});",
        f"(posedge CLK => (QN -: D)) = ({typical_delay(25)}, {typical_delay(27)});",
        f"$setup(posedge D, posedge CLK, {typical_constraint(81)});",
        f"$setup(negedge D, posedge CLK, {typical_constraint(82)});",
        f"$hold(posedge CLK, posedge D, {typical_constraint(83)});",
        f"$hold(posedge CLK, negedge D, {typical_constraint(84)});",
        f"$width(posedge CLK, {85 + CONSTRAINT_AT / 1000:.3f});",
        f"$width(negedge CLK, {86 + CONSTRAINT_AT / 1000:.3f});",
    ]
    assert "$setup(posedge D, posedge CLK, 81.011);" in text


@pytest.mark.parametrize("attribute", ["clocked_on", "next_state"])
def test_verilog_refuses_an_ff_group_without_its_pins(flop_path, attribute):
    library = liberty.read(flop_path)
    cell = library.get_group("cell", "CFGDFF_X1")
    flop = cell.get_group("ff")
    flop.attributes = [item for item in flop.attributes if item.name != attribute]

    with pytest.raises(CrosspointError, match=f"CFGDFF_X1: ff group lacks {attribute}"):
        verilog.module(cell, "flop.lib")


def test_verilog_refuses_an_output_that_is_no_flop_state(flop_path):
    library = liberty.read(flop_path)
    cell = library.get_group("cell", "CFGDFF_X1")
    cell.get_group("pin", "QN")["function"] = EscapedString("IQB")

    with pytest.raises(CrosspointError, match="output QN has function IQB, not a state of its ff group"):
        verilog.module(cell, "flop.lib")


@pytest.mark.parametrize("kind", ["rise_constraint", "fall_constraint"])
def test_verilog_refuses_a_flop_pulse_index_without_the_typical_point(flop_path, kind):
    library = liberty.read(flop_path)
    cell = library.get_group("cell", "CFGDFF_X1")
    table = pin_of(library, "CFGDFF_X1", "CLK").get_groups("timing")[0].get_group(kind)
    table["index_1"] = [EscapedString("0.0186, 0.1, 0.6408, 2.5074")]

    with pytest.raises(CrosspointError, match=f"{kind}: no index entry at {TYPICAL_SLEW:g}"):
        verilog.module(cell, "flop.lib")


def test_verilog_refuses_a_setup_without_its_fall_table(flop_path):
    library = liberty.read(flop_path)
    cell = library.get_group("cell", "CFGDFF_X1")
    setup = pin_of(library, "CFGDFF_X1", "D").get_groups("timing")[0]
    setup.groups = [group for group in setup.groups if group.group_name != "fall_constraint"]

    with pytest.raises(CrosspointError, match="CFGDFF_X1: setup_rising of D lacks fall_constraint"):
        verilog.module(cell, "flop.lib")
