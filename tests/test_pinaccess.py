# ============================================================================
# test_pinaccess.py : Via1 landings, neighbours, inputs and the kit
# ============================================================================

import os
from pathlib import Path

import pytest

from cases import pinaccess as cases
from crosspoint import build, cli, pinaccess
from crosspoint.cells import mux
from crosspoint.errors import CrosspointError
from crosspoint.views import lef

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
KIT_LEF = KIT / "sg13g2_stdcell.lef"
TECH_LEF = KIT / "sg13g2_tech.lef"
RAILS = [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]

# sg13g2_sdfbbp_1's only D shape lies under the cell's own Metal2, so no
# Via1 fits at its centre; the router has to take another point there
KIT_MISSES = {"sg13g2_sdfbbp_1": "D under own Metal2 at the centre of its only shape"}


def write(folder, name, *macros):
    path = folder / f"{name}.lef"
    path.write_text(cases.library(*macros))
    return path


def check(folder, *macros, neighbours=()):
    """Run the check on the macros, with only the given LEF files as neighbours."""
    path = write(folder, "cell", *macros)
    extra = [write(folder, f"neighbour{number}", text) for number, text in enumerate(neighbours)]
    results, text = pinaccess.run([path], neighbours=extra, report_path=folder / "report.txt")
    return results, text


def pin(results, cell, name):
    return next(entry for result in results if result.name == cell for entry in result.pins if entry.pin == name)


# ----------------------------------------------------------------------------
# Landings
# ----------------------------------------------------------------------------

def test_least_via1_pads_of_the_kit():
    landings = pinaccess.read_landings(TECH_LEF)
    sizes = sorted(((box[2] - box[0]), (box[3] - box[1])) for box in (landing.metal1 for landing in landings))
    assert sizes == [(210, 290), (210, 290), (290, 210), (290, 210)]
    assert sorted(landing.name for landing in landings) == ["Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"]


def via(name, metal1_half):
    return (f"VIA {name} DEFAULT\n  LAYER Metal1 ;\n    RECT -{metal1_half} -0.105 {metal1_half} 0.105 ;\n"
            f"  LAYER Via1 ;\n    RECT -0.095 -0.095 0.095 0.095 ;\n"
            f"  LAYER Metal2 ;\n    RECT -0.145 -0.1 0.145 0.1 ;\nEND {name}\n")


@pytest.mark.parametrize("order", [("SMALL", "LARGE"), ("LARGE", "SMALL")])
def test_least_via1_in_either_order(order, tmp_path):
    halves = {"SMALL": "0.145", "LARGE": "0.2"}
    tech = tmp_path / "tech.lef"
    tech.write_text("".join(via(name, halves[name]) for name in order))
    assert [landing.name for landing in pinaccess.read_landings(tech)] == ["SMALL"]


@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_case(name, tmp_path):
    text, passes = cases.CASES[name]
    results, _ = check(tmp_path, text)
    assert pin(results, results[0].name, "A").passed() is passes


def test_inset_is_the_pad_edge(tmp_path):
    # a 250 nm strap 110 nm in: centre 235, long pad from 90
    results, _ = check(tmp_path, cases.CASES["edge_far_enough"][0])
    best = pin(results, "EDGE_OK", "A").best()
    assert best.inset == 90


@pytest.mark.parametrize("left, reaches", [(cases.REACH_PAST, False), (cases.REACH_PASS, True)])
def test_reach_of_a_via1_at_the_strap_end(left, reaches, tmp_path):
    text = cases.macro("REACH", {"A": [cases.strap(left)]})
    results, _ = check(tmp_path, text)
    entry = pin(results, "REACH", "A")
    assert entry.passed()
    assert entry.reaches() is reaches
    assert entry.reach().reach == left - 145


@pytest.mark.parametrize("order", ["near first", "near last"])
def test_reach_picks_the_nearer_shape_in_either_order(order, tmp_path):
    shapes = [cases.strap(cases.REACH_PAST), cases.strap(800)]
    if order == "near last":
        shapes.reverse()
    results, _ = check(tmp_path, cases.macro("TWO_REACH", {"A": shapes}))
    entry = pin(results, "TWO_REACH", "A")
    assert entry.reach().box == cases.strap(cases.REACH_PAST)
    assert not entry.reaches()


def test_blocked_pin_names_each_via(tmp_path):
    results, text = check(tmp_path, cases.CASES["own_metal_blocks"][0])
    assert "no Via1 clear of the cell" in text
    assert "Via1_XX 0.175 um from own Metal1" in text
    assert "BLOCKED A" in text.split("summary")[1]


def test_rails_are_not_checked(tmp_path):
    results, _ = check(tmp_path, cases.macro("RAILS_ONLY", {}))
    assert results[0].pins == []
    assert "no signal pin" in (tmp_path / "report.txt").read_text()


# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

def edge_neighbour(name, offset):
    """A neighbour with other-net Metal1 offset nm inside its left edge."""
    return cases.macro(name, {}, [(offset, 1000, offset + 160, 2600)])


@pytest.mark.parametrize("offset, passes", [(85, False), (90, True)])
def test_neighbour_metal_near_the_edge(offset, passes, tmp_path):
    # the pad stands 90 nm inside the right edge; the neighbour is tried in
    # MY too, which puts the same metal at its right edge
    text = cases.macro("AT_RIGHT", {"A": [cases.strap(cases.WIDTH - cases.EDGE_PASS - cases.STRAP)]})
    results, _ = check(tmp_path, text, neighbours=[edge_neighbour("NEAR", offset)])
    entry = pin(results, "AT_RIGHT", "A")
    assert entry.passed() is passes
    assert entry.best().neighbour == 90 + offset


@pytest.mark.parametrize("order", [("CLOSE", "FAR"), ("FAR", "CLOSE")])
def test_worst_neighbour_in_either_order(order, tmp_path):
    offsets = {"CLOSE": 100, "FAR": 300}
    text = cases.macro("CHECKED", {"A": [cases.strap(cases.WIDTH - cases.EDGE_PASS - cases.STRAP)]})
    neighbours = [edge_neighbour(name, offsets[name]) for name in order]
    results, _ = check(tmp_path, text, neighbours=neighbours)
    best = pin(results, "CHECKED", "A").best()
    assert best.neighbour == 190
    assert best.neighbour_name.startswith("CLOSE ")


@pytest.mark.parametrize("name", ["one_shape_of_two", "two_shapes_reversed"])
def test_best_shape_in_either_order(name, tmp_path):
    results, _ = check(tmp_path, cases.CASES[name][0])
    entry = pin(results, results[0].name, "A")
    assert len(entry.landings()) == 1
    assert entry.best().box == cases.strap(800)


def test_mirrored_copy_of_itself(tmp_path):
    # two copies facing each other put both straps 110 nm from the shared edge
    text = cases.macro("SELF", {"A": [cases.strap(cases.EDGE_PASS)]})
    results, _ = check(tmp_path, text)
    best = pin(results, "SELF", "A").best()
    assert best.neighbour == 90 + 110
    assert best.neighbour_name == "SELF MY on the left"


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

GARBLED = {
    "three numbers": "MACRO BAD\n  SIZE 1.92 BY 3.78 ;\n  OBS\n    LAYER Metal1 ;\n      RECT 0 0 1 ;\n  END\nEND BAD\n",
    "a word": "MACRO BAD\n  SIZE 1.92 BY 3.78 ;\n  OBS\n    LAYER Metal1 ;\n      RECT 0 0 x 1 ;\n  END\nEND BAD\n",
    "no size": "MACRO BAD\n  CLASS CORE ;\nEND BAD\n",
    "not closed": "MACRO BAD\n  SIZE 1.92 BY 3.78 ;\n",
    "polygon": ("MACRO BAD\n  SIZE 1.92 BY 3.78 ;\n  OBS\n    LAYER Metal1 ;\n"
                "      POLYGON 0 0 1 0 1 1 ;\n  END\nEND BAD\n"),
    "no macro": "VERSION 5.7 ;\nEND LIBRARY\n",
}


@pytest.mark.parametrize("what", sorted(GARBLED))
def test_garbled_lef_fails(what, tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text(GARBLED[what])
    with pytest.raises(CrosspointError):
        pinaccess.run([path], neighbours=[])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read LEF"):
        pinaccess.run([tmp_path / "none.lef"], neighbours=[])


def test_tech_lef_without_via1_fails(tmp_path):
    tech = tmp_path / "tech.lef"
    tech.write_text("VERSION 5.7 ;\nLAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    path = write(tmp_path, "cell", cases.CASES["edge_far_enough"][0])
    with pytest.raises(CrosspointError, match="no single-cut Via1"):
        pinaccess.run([path], neighbours=[], tech_lef=tech)


def test_wrong_kit_fails(tmp_path):
    path = write(tmp_path, "cell", cases.CASES["edge_far_enough"][0])
    with pytest.raises(CrosspointError, match="nokit"):
        pinaccess.run([path], neighbours=[], kit="nokit")


def test_failed_library_pin_fails_the_command(tmp_path, capsys):
    path = write(tmp_path, "cell", cases.CASES["edge_at_m1b_half"][0])
    neighbour = write(tmp_path, "neighbour", cases.macro("OTHER", {}))
    assert cli.main(["pinaccess", str(path), "--neighbours", str(neighbour)]) == 1
    assert "no Via1 landing on EDGE_AT A" in capsys.readouterr().err


def test_reach_alone_fails_the_command(tmp_path, capsys):
    # a landing at the centre, but a Via1 at the strap's end reaches 55 nm past the inset
    path = write(tmp_path, "cell", cases.CASES["edge_far_enough"][0])
    neighbour = write(tmp_path, "neighbour", cases.macro("OTHER", {}))
    assert cli.main(["pinaccess", str(path), "--neighbours", str(neighbour)]) == 1
    assert "a Via1 reaches too near on EDGE_OK A" in capsys.readouterr().err


def test_kit_named_cell_is_reported_only(tmp_path):
    text = cases.CASES["edge_at_m1b_half"][0].replace("EDGE_AT", "sg13g2_edge_at")
    path = write(tmp_path, "cell", text)
    neighbour = write(tmp_path, "neighbour", cases.macro("OTHER", {}))
    assert cli.main(["pinaccess", str(path), "--neighbours", str(neighbour)]) == 0


# ----------------------------------------------------------------------------
# Layout view of the library cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library(latch, mux, tmp_path_factory):
    from crosspoint import cells

    folder = tmp_path_factory.mktemp("library")
    paths = []
    for canvas in (latch, mux):
        gds = folder / f"{canvas.name}.gds"
        canvas.write(gds)
        text = build.lef_text(canvas, cells.PORTS[canvas.name], cells.load_template()["site"])
        lef.write(folder / f"{canvas.name}.lef", text)
        paths.append((folder / f"{canvas.name}.lef", gds))
    return paths


@pytest.fixture(scope="module")
def library_results(library):
    lefs = [entry[0] for entry in library]
    gds = [entry[1] for entry in library]
    results, _ = pinaccess.run(lefs, gds=gds)
    return {result.name: result for result in results}


@pytest.mark.parametrize("cell", ["CFGLATCH_X1", "MUX4C_X1"])
def test_every_library_pin_has_a_landing(cell, library_results):
    result = library_results[cell]
    assert result.pins
    assert result.failed() == []
    assert result.overreached() == []
    # the cell itself, the other library cell and the kit, each in two
    # orientations on either side
    assert result.tried == 4 * (2 + 84)


def test_outer_straps_by_hand(library_results):
    # the A0 strap runs from inset + CUT - OUTER_STRAP = 295 + 160 - 220 = 235
    # to 455; at its centre (345) the long pad's edge is 345 - 145 = 200 nm
    # in, and at its end 235 - 145 = 90. The nearest neighbour metal is
    # sg13g2_and2_1's X, 125 nm inside its right edge: 200 + 125 = 325 and
    # 90 + 125 = 215
    for name, orientation, side in (("A0", "R0", "left"), ("A2", "MY", "right")):
        entry = pin(library_results.values(), "MUX4C_X1", name)
        assert entry.best().box[0] in (235, 10080 - 455)
        assert entry.best().inset == 200
        assert entry.best().neighbour == 325
        assert entry.best().neighbour_name == f"sg13g2_and2_1 {orientation} on the {side}"
        assert entry.reach().reach == 90
        assert entry.reach().reach_space == 215
    assert (mux.STRAP, mux.OUTER_STRAP) == (250, 220)


def test_layout_metal_missing_from_the_lef_fails(tmp_path):
    # the LEF has the square pin alone; the layout also has other-net metal
    # 175 nm from it, which blocks every Via1 at its centre
    from cases.esd import Sketch

    sketch = Sketch("HIDDEN")
    for box in [cases.SQUARE] + cases.blocked(175):
        sketch.box("Metal1", *box)
    gds = tmp_path / "HIDDEN.gds"
    sketch.write(gds)
    path = write(tmp_path, "cell", cases.macro("HIDDEN", {"A": [cases.SQUARE]}))
    plain, _ = pinaccess.run([path], neighbours=[])
    with_layout, _ = pinaccess.run([path], gds=[gds], neighbours=[])
    assert pin(plain, "HIDDEN", "A").passed()
    assert not pin(with_layout, "HIDDEN", "A").passed()


def test_lef_pin_off_the_layout_fails(library, tmp_path):
    lef_path, gds = next(entry for entry in library if entry[0].stem == "CFGLATCH_X1")
    moved = tmp_path / "CFGLATCH_X1.lef"
    text = lef_path.read_text()
    moved.write_text(text.replace("RECT 2.04 2.62 2.54 2.84", "RECT 2.04 2.52 2.54 2.84"))
    assert moved.read_text() != text
    with pytest.raises(CrosspointError, match="LEF pin D lies off the layout"):
        pinaccess.run([moved], gds=[gds], neighbours=[])


@pytest.mark.parametrize("content", [None, b"not a layout"])
def test_missing_or_garbled_layout_fails(content, tmp_path):
    path = write(tmp_path, "cell", cases.CASES["edge_far_enough"][0])
    gds = tmp_path / "EDGE_OK.gds"
    if content is not None:
        gds.write_bytes(content)
    with pytest.raises(CrosspointError, match="cannot read"):
        pinaccess.run([path], gds=[gds], neighbours=[])


def test_layout_without_its_lef_fails(library, tmp_path):
    lef_path, _ = next(entry for entry in library if entry[0].stem == "CFGLATCH_X1")
    _, gds = next(entry for entry in library if entry[0].stem == "MUX4C_X1")
    with pytest.raises(CrosspointError, match="without a LEF macro: MUX4C_X1"):
        pinaccess.run([lef_path], gds=[gds], neighbours=[])


# ----------------------------------------------------------------------------
# The kit
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_results():
    results, _ = pinaccess.run([KIT_LEF])
    return {result.name: result for result in results}


def kit_cells():
    return sorted(pinaccess.read_macros(KIT_LEF)) if KIT_LEF.is_file() else ["no kit LEF"]


@pytest.mark.parametrize("cell", [
    pytest.param(name, marks=pytest.mark.xfail(reason=KIT_MISSES[name], strict=True)) if name in KIT_MISSES
    else name for name in kit_cells()])
def test_kit_cell(cell, kit_results):
    assert kit_results[cell].failed() == []
