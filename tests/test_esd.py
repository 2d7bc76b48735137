# ============================================================================
# test_esd.py : esdcheck rules, cases, inputs and report
# ============================================================================

import os
from pathlib import Path

import klayout.db as kdb
import pytest

from cases.esd import CASES, draw_case
from crosspoint import cells, cli, esd
from crosspoint.cells import latch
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
        return
    assert result.problems == []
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


def test_kit_cell_errors_are_reported_not_gated(settings, tmp_path):
    path, _ = draw_case("schmitt", settings, tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().name = "sg13g2_schmitt"
    renamed = tmp_path / "kit.gds"
    layout.write(str(renamed))
    schematic = tmp_path / "kit.cdl"
    schematic.write_text(".SUBCKT sg13g2_schmitt VDD VSS\n.ENDS\n")
    results, _, text = esd.run([renamed], schematics=[schematic])
    assert results[0].outcomes["ESD.NPN"].state == "error"
    assert results[0].errors() == []
    assert "sg13g2_schmitt: ESD.NPN error: VDD-tied N+" in text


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
def library(tmp_path_factory, latch, mux):
    folder = tmp_path_factory.mktemp("library")
    paths = []
    for canvas in (latch, mux):
        path = folder / f"{canvas.name}.gds"
        canvas.write(path)
        paths.append(path)
    results, _, _ = esd.run(paths)
    return {result.name: result for result in results}


def test_library_cells_have_no_error(library):
    for name, result in library.items():
        assert result.errors() == [], name
        assert result.outcomes["ESD.NPN"].state == "no pair"


def test_latch_pnpn_against_the_drawn_rows(library):
    template = cells.load_template()
    rows = Rows(template, Rules(template))
    # output inverter: PMOS row bottom above the NMOS row top, in the same column
    hand = (rows.p_top - latch.WIDTH_P_OUT - (rows.n_bottom + latch.WIDTH_N_OUT)) / 1000
    assert hand == pytest.approx(1.430)
    assert library["CFGLATCH_X1"].outcomes["LU.PNPN"].value == pytest.approx(hand, abs=0.0005)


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
    fill = next(row for row in rows if row.startswith("sg13g2_fill_1 "))
    assert fill.split()[2:] == ["no", "pair"] * 4
