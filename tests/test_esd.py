# ============================================================================
# test_esd.py : esdcheck rules, cases, inputs and report
# ============================================================================

import os
from pathlib import Path

import klayout.db as kdb
import pytest

from cases.esd import CASES, draw_case, relabelled_copies
from crosspoint import cells, cli, esd
from crosspoint.cells import latch, tbuf
from crosspoint.cells.primitives import Rows, Rules
from crosspoint.errors import CrosspointError

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def settings():
    return esd.load_settings()


def run_case(name, settings, folder):
    path, case = draw_case(name, settings, folder)
    schematic = folder / f"{name}.cdl"
    schematic.write_text(f".SUBCKT {name.upper()} {' '.join(case.ports)}\n.ENDS\n")
    results, _, _ = esd.run([path], report_path=folder / f"{name}.txt", schematics=[schematic])
    assert [result.name for result in results] == [name.upper()]
    return results[0], case


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CASES))
def test_case_outcome(name, settings, tmp_path):
    result, case = run_case(name, settings, tmp_path)
    if case.problem:
        assert case.problem in result.problems
        assert any(case.problem in error for error in result.errors())
    if case.rail:
        assert any(error.startswith(case.rail) for error in result.rails), result.rails
        assert any(case.rail in error for error in result.errors())
        assert result.outcomes == {} and result.sources == []
    if case.problem or case.rail:
        return
    assert result.problems == [] and result.rails == []
    for rule, (state, figure) in case.expect.items():
        outcome = result.outcomes[rule]
        if callable(figure):
            figure = figure(settings)
        assert outcome.state == state, (rule, outcome)
        if figure is not None:
            assert outcome.figure == figure, (rule, outcome)
        if state == "no pair":
            assert outcome.figure == "" and outcome.value is None
    gated = [rule for rule, (state, _) in case.expect.items() if state == "error"]
    assert bool(result.errors()) == bool(gated)


def test_no_pair_is_printed_never_zero(settings, tmp_path):
    result, _ = run_case("fill", settings, tmp_path)
    text = esd.report([result], settings)
    row = next(line for line in text.splitlines() if line.startswith("FILL"))
    assert row.split()[2:] == ["no", "pair"] * 4
    assert "0.000" not in row


def as_kit_cell(case, name, settings, folder):
    """The case renamed to a kit cell, with its schematic; returns the GDS and CDL paths."""
    path, _ = draw_case(case, settings, folder)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().name = name
    renamed = folder / "kit.gds"
    layout.write(str(renamed))
    schematic = folder / "kit.cdl"
    schematic.write_text(f".SUBCKT {name} VDD VSS\n.ENDS\n")
    return renamed, schematic


def test_kit_cell_errors_are_reported_not_gated(settings, tmp_path):
    renamed, schematic = as_kit_cell("schmitt", "sg13g2_schmitt", settings, tmp_path)
    results, _, text = esd.run([renamed], schematics=[schematic])
    assert results[0].outcomes["ESD.NPN"].state == "error"
    assert results[0].errors() == []
    assert "sg13g2_schmitt: ESD.NPN error: VDD-tied N+" in text


def test_kit_cell_rail_errors_are_reported_not_gated(settings, tmp_path):
    renamed, schematic = as_kit_cell("vss_label_moved", "sg13g2_moved", settings, tmp_path)
    results, _, text = esd.run([renamed], schematics=[schematic])
    assert results[0].rails and results[0].errors() == []
    assert "sg13g2_moved: error: the VSS label lies on a net that reaches no substrate tie" in text
    assert "rail identity errors in 1 cells (sg13g2_moved)" in text
    assert "LU.PNPN no pair in 0 cells, not measured in 1 for their errors" in text
    report = tmp_path / "kit.txt"
    assert cli.main(["esdcheck", str(renamed), "--schematic", str(schematic), "--report", str(report)]) == 0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 4)
    report = tmp_path / "esd.txt"
    report.write_text("stale\n")
    with pytest.raises(CrosspointError, match="cannot read"):
        esd.run([path], report_path=report)
    assert not report.exists()


def test_missing_gds(tmp_path):
    with pytest.raises(CrosspointError, match="no such file"):
        esd.run([tmp_path / "absent.gds"])


def test_unknown_layer_map(tmp_path):
    with pytest.raises(CrosspointError, match="unknown layer map: kit nokit"):
        esd.run([KIT_GDS], kit="nokit")


def test_cell_without_schematic(settings, tmp_path):
    path, _ = draw_case("fill", settings, tmp_path)
    results, _, _ = esd.run([path], schematics=[])
    assert results[0].problems == ["no schematic gives the cell's ports"]
    assert results[0].errors()


def test_layout_on_other_layer_numbers(settings, tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("ELSEWHERE")
    cell.shapes(layout.layer(200, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "elsewhere.gds"
    layout.write(str(path))
    schematic = tmp_path / "elsewhere.cdl"
    schematic.write_text(".SUBCKT ELSEWHERE VDD VSS\n.ENDS\n")
    results, _, _ = esd.run([path], schematics=[schematic])
    assert "unknown layer map" in results[0].problems[0]


def test_unreadable_schematic(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_bytes(b"\xff\xfe\x00.SUBCKT")
    with pytest.raises(CrosspointError, match="cannot read schematic"):
        esd.read_ports([path])
    with pytest.raises(CrosspointError, match="cannot read schematic"):
        esd.read_ports([tmp_path / "absent.cdl"])


def test_ports_with_continuation_lines(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_text("* comment\n.SUBCKT CELL A B\n+ VDD VSS\nM1 A B VSS VSS n\n.ENDS\n")
    assert esd.read_ports([path]) == {"CELL": ["A", "B", "VDD", "VSS"]}


def test_cli_exit_codes(tmp_path):
    report = tmp_path / "esd.txt"
    assert cli.main(["esdcheck", str(tmp_path / "absent.gds"), "--report", str(report)]) == 1
    assert not report.exists()


@pytest.mark.parametrize("text, message", [
    ("npn_space_um: [1, 2\n", "not YAML"),
    ("- 1\n- 2\n", "no table"),
    ("npn_space_um: {value: 20.0}\nsrc_contacts: {value: 1, reason: r}\ncontact_ohm: {value: 17.0, reason: r}\n",
     "no reason for npn_space_um"),
    ("npn_space_um: {value: 20.0, reason: r}\nsrc_contacts: {value: 1.5, reason: r}\n"
     "contact_ohm: {value: 17.0, reason: r}\n", "whole number"),
    ("npn_space_um: {value: 0, reason: r}\nsrc_contacts: {value: 1, reason: r}\n"
     "contact_ohm: {value: 17.0, reason: r}\n", "above zero"),
    ("npn_space_um: {value: 20.0, reason: r}\ncontact_ohm: {value: 17.0, reason: r}\n",
     "no value for src_contacts"),
    ("npn_space_um: {value: yes, reason: r}\nsrc_contacts: {value: 1, reason: r}\n"
     "contact_ohm: {value: 17.0, reason: r}\n", "not a number"),
])
def test_bad_settings(text, message, tmp_path):
    path = tmp_path / "esd.yaml"
    path.write_text(text)
    with pytest.raises(CrosspointError, match=message):
        esd.load_settings(path)


def test_missing_settings(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read ESD settings"):
        esd.load_settings(tmp_path / "esd.yaml")


def test_library_settings():
    settings = esd.load_settings()
    assert settings["src_contacts"] == 1
    assert settings["contact_ohm"] == 17.0


# ----------------------------------------------------------------------------
# Least and greatest in both orders
# ----------------------------------------------------------------------------

def test_least_distance_either_order():
    near = kdb.Region(kdb.Box(0, 1000, 500, 1500))
    far = kdb.Region(kdb.Box(3000, 1000, 3500, 1500))
    target = kdb.Region(kdb.Box(0, 0, 500, 400))
    target += kdb.Region(kdb.Box(3000, 0, 3500, 100))
    assert esd.least_distance(near + far, target) == 600
    assert esd.least_distance(far + near, target) == 600
    assert esd.least_distance(target, far + near) == 600


def test_least_distance_on_the_diagonal():
    first = kdb.Region(kdb.Box(0, 0, 100, 100))
    second = kdb.Region(kdb.Box(400, 500, 600, 700))
    assert esd.least_distance(first, second) == pytest.approx(500.0)


def test_least_distance_of_nothing():
    with pytest.raises(CrosspointError):
        esd.least_distance(kdb.Region(), kdb.Region(kdb.Box(0, 0, 1, 1)))


def test_summary_least_and_median_either_order(settings):
    def result(name, value):
        cell = esd.CellResult(name, "", gated=False)
        cell.outcomes["LU.PNPN"] = esd.Outcome("LU.PNPN", "pass", f"{value:.3f} um", value=value)
        return cell

    cells_in = [result("sg13g2_b", 0.9), result("sg13g2_a", 0.6), result("sg13g2_c", 1.2)]
    for order in (cells_in, cells_in[::-1]):
        lines = esd.summary(order, settings)
        assert "LU.PNPN least 0.600 um (sg13g2_a), median 0.900 um over 3 cells, no pair in 0" in lines[-1]


# ----------------------------------------------------------------------------
# Library cells, with hand figures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library(tmp_path_factory, latch, mux, driver):
    folder = tmp_path_factory.mktemp("library")
    paths = []
    for canvas in (latch, mux, driver):
        path = folder / f"{canvas.name}.gds"
        canvas.write(path)
        paths.append(path)
    results, _, _ = esd.run(paths)
    return {result.name: result for result in results}


def test_library_cells_have_no_error(library):
    for name, result in library.items():
        assert result.errors() == [], name
        assert result.outcomes["ESD.NPN"].state == "no pair"


@pytest.mark.parametrize("name, generator, expected", [("CFGLATCH_X1", latch, 1.430), ("TBUFC_X2", tbuf, 1.890)])
def test_pnpn_against_the_drawn_rows(library, name, generator, expected):
    template = cells.load_template()
    rows = Rows(template, Rules(template))
    # output stage: PMOS row bottom above the NMOS row top, in the same column
    hand = (rows.p_top - generator.WIDTH_P_OUT - (rows.n_bottom + generator.WIDTH_N_OUT)) / 1000
    assert hand == pytest.approx(expected)
    assert library[name].outcomes["LU.PNPN"].value == pytest.approx(hand, abs=0.0005)


def test_source_resistance_against_the_contact_count(library, settings):
    for result in library.values():
        for source in result.sources:
            assert source.ohm == pytest.approx(17.0 / source.contacts)


def test_library_sources_match_the_generators(library, latch, mux):
    for canvas in (latch, mux):
        drawn = sorted(count for _, _, count in canvas.figures["source_contacts"])
        found = sorted(source.contacts for source in library[canvas.name].sources)
        assert found == drawn, canvas.name


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_kit_run_exits_zero_with_every_cell(tmp_path):
    report = tmp_path / "kit.txt"
    assert cli.main(["esdcheck", str(KIT_GDS), "--report", str(report)]) == 0
    rows = [line for line in report.read_text().splitlines() if line.startswith("sg13g2_")]
    assert len(rows) == 84
    assert all("reported" in row for row in rows)
    assert "    rail identity errors in 0 cells" in report.read_text().splitlines()
    fill = next(row for row in rows if row.startswith("sg13g2_fill_1 "))
    assert fill.split()[2:] == ["no", "pair"] * 4


# ----------------------------------------------------------------------------
# Rail identity on the drawn cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_rail_label_moved_onto_every_internal_net(rail, latch, mux, flop, driver, tmp_path):
    layers = esd.layer_map("ihp-sg13g2", os.environ["PDK_ROOT"])
    ports = esd.read_ports(esd.default_schematics("ihp-sg13g2", os.environ["PDK_ROOT"]))
    for canvas in (latch, mux, flop, driver):
        source = tmp_path / f"{canvas.name}.gds"
        canvas.write(source)
        target = tmp_path / f"{canvas.name}_{rail}.gds"
        names = relabelled_copies(source, canvas.name, rail, layers, target)
        assert names, canvas.name
        schematic = tmp_path / f"{canvas.name}_{rail}.cdl"
        schematic.write_text("".join(f".SUBCKT {name} {' '.join(ports[canvas.name])}\n.ENDS\n" for name in names))
        results, _, _ = esd.run([target], schematics=[schematic])
        assert sorted(result.name for result in results) == sorted(names)
        for result in results:
            assert result.rails, result.name
            assert any(error.startswith(f"the {rail} label lies on a net that reaches no") for error in result.rails)
            assert result.outcomes == {}
            assert result.errors(), result.name


# ----------------------------------------------------------------------------
# Source contacts of a cell's own
# ----------------------------------------------------------------------------

LIBRARY_SETTINGS = """\
npn_space_um: {{value: 20.0, reason: r}}
src_contacts: {{value: {library}, reason: r}}
contact_ohm: {{value: 17.0, reason: r}}
"""


def own_settings(folder, library=1, cells=""):
    path = folder / "esd.yaml"
    path.write_text(LIBRARY_SETTINGS.format(library=library) + (f"cell_src_contacts:\n{cells}" if cells else ""))
    return path


def entry(name="CFGLATCH_X1", value=2, peak=180.0, average=20.0, set_by="peak", reason="output stage"):
    return (f"  {name}:\n    value: {value}\n    peak_ua: {peak}\n    average_ua: {average}\n"
            f"    set_by: {set_by}\n    reason: {reason}\n")


@pytest.fixture(scope="module")
def two_contacts(tmp_path_factory):
    """CFGLATCH_X1 drawn with two contacts on the rail-tied sources that have room."""
    folder = tmp_path_factory.mktemp("two")
    canvas = cells.cfglatch(src_contacts=2)
    assert max(count for _, _, count in canvas.figures["source_contacts"]) == 2
    path = folder / "CFGLATCH_X1.gds"
    canvas.write(path)
    return path


@pytest.mark.parametrize("library, cells_text, state", [
    (1, "", "error"),
    (1, entry(value=2), "pass"),
    (2, entry(value=1, peak=250.0), "error"),
    (2, "", "pass"),
])
def test_two_contacts_against_each_setting(library, cells_text, state, two_contacts, tmp_path):
    settings = own_settings(tmp_path, library, cells_text)
    report = tmp_path / "esd.txt"
    results, loaded, text = esd.run([two_contacts], report_path=report, settings_path=settings)
    outcome = results[0].outcomes["LU.SRC"]
    assert outcome.state == state, outcome
    assert outcome.value == 2
    assert bool(results[0].errors()) == (state == "error")
    if cells_text:
        assert f"own setting: CFGLATCH_X1 src_contacts {loaded['cells']['CFGLATCH_X1'].value}" in text
        assert "the cell's own setting" in outcome.detail or state == "pass"


def test_generator_draws_the_own_setting(tmp_path, monkeypatch):
    monkeypatch.setattr(esd, "SETTINGS", own_settings(tmp_path, 1, entry(value=2)))
    drawn = cells.cfglatch().figures["source_contacts"]
    assert max(count for _, _, count in drawn) == 2
    assert max(count for _, _, count in cells.mux4c().figures["source_contacts"]) == 1


@pytest.mark.parametrize("cells_text, message", [
    (entry(name="NOCELL_X1"), "NOCELL_X1, which the library does not have"),
    (entry(value=1), "value 1 is the library's own"),
    (entry(value=2, peak=150.0), "needs 1 contact"),
    (entry(value=2, peak=300.0), None),
    (entry(value=2, peak=300.1), "needs 3 contact"),
    (entry(value=3, peak=180.0), "needs 2 contact"),
    (entry(value=2, average=180.0, peak=400.0, set_by="average"), None),
    (entry(value=2, average=100.0, peak=400.0, set_by="average"), "needs 1 contact"),
    (entry(set_by="both"), "set_by must be peak or average"),
    (entry(reason="''"), "gives no reason"),
    (entry(peak=-1.0), "peak_ua must be above zero"),
    (entry(value=2.5), "whole number"),
    (entry() + "    note: x\n", "unknown keys: note"),
    ("  CFGLATCH_X1: 2\n", "is not a table"),
    ("  - CFGLATCH_X1\n", "is not a table of cells"),
])
def test_own_settings_refused(cells_text, message, tmp_path):
    path = own_settings(tmp_path, 1, cells_text)
    if message is None:
        assert esd.load_settings(path)["cells"]["CFGLATCH_X1"].value == 2
        return
    with pytest.raises(CrosspointError, match=message):
        esd.load_settings(path)


def test_own_setting_just_past_the_limit(tmp_path):
    # 150.1 uA a contact at two contacts is 300.2 uA, just past one contact's 300 uA
    settings = esd.load_settings(own_settings(tmp_path, 1, entry(value=2, peak=150.1)))
    assert esd.src_contacts_of(settings, "CFGLATCH_X1") == 2
    assert esd.src_contacts_of(settings, "MUX4C_X1") == 1


def test_garbled_settings_write_no_report(two_contacts, tmp_path):
    path = tmp_path / "esd.yaml"
    path.write_text(LIBRARY_SETTINGS.format(library=1) + "cell_src_contacts: {CFGLATCH_X1: [value: 2\n")
    report = tmp_path / "esd.txt"
    report.write_text("stale\n")
    with pytest.raises(CrosspointError, match="not YAML"):
        esd.run([two_contacts], report_path=report, settings_path=path)
    assert not report.exists()
    assert cli.main(["esdcheck", str(two_contacts), "--settings", str(path), "--report", str(report)]) == 1
    assert not report.exists()
