# ============================================================================
# test_cfglatch.py : CFGLATCH generator, geometry and parameters
# ============================================================================

import klayout.db as kdb
import pytest

from crosspoint import cells
from crosspoint.errors import CrosspointError
from drawn import at, labels, source_cuts

PORTS = ["D", "WE", "Q", "QN", "VDD", "VSS"]


def test_top_cell_and_row_size(latch):
    box = kdb.Region(latch.cell.shapes(latch.index("prBoundary"))).bbox()
    assert latch.cell.name == "CFGLATCH_X1"
    assert (box.left, box.bottom, box.height()) == (0, 0, 3780)
    assert box.width() % 480 == 0
    assert latch.figures["area_um2"] == pytest.approx(box.width() * 3780 / 1e6)


def test_every_port_labelled_on_metal1(latch):
    found = labels(latch)
    assert sorted(found) == sorted(PORTS)
    metal = latch.region("Metal1")
    for name, point in found.items():
        assert metal.interacting(at(point)).count() == 1, name


def test_gate_count_is_the_reported_transistor_count(latch):
    channels = latch.region("GatPoly") & latch.region("Activ")
    assert channels.count() == latch.figures["transistors"] == 16


def test_metal1_only(latch):
    assert latch.region("Via1").is_empty()
    assert latch.region("Metal2").is_empty()


def test_one_contact_on_each_rail_tied_source(latch):
    figures = latch.figures["source_contacts"]
    assert [rail for rail, _, _ in figures] == ["VSS", "VDD"] * 3
    assert [count for _, _, count in figures] == [1] * 6
    # S1 and S2 in strip A, S3 in strip B, left to right
    columns = [x for _, x, _ in figures]
    assert columns[0::2] == columns[1::2] and columns[0::2] == sorted(set(columns))
    for rail, x, count in figures:
        assert source_cuts(latch, rail, x) == count, (rail, x)


def test_extra_source_contacts_where_they_fit():
    canvas = cells.cfglatch(src_contacts=2)
    counts = [count for _, _, count in canvas.figures["source_contacts"]]
    # only strip B's wide PMOS source, shared by the Q and QN inverters,
    # holds a second contact
    assert counts == [1, 1, 1, 1, 1, 2]
    for rail, x, count in canvas.figures["source_contacts"]:
        assert source_cuts(canvas, rail, x) == count, (rail, x)


@pytest.mark.parametrize("value", [0, -1, 1.5, "1"])
def test_bad_src_contacts_refused(value):
    with pytest.raises(CrosspointError, match="src_contacts"):
        cells.cfglatch(src_contacts=value)


def test_undrawn_drive_refused():
    with pytest.raises(CrosspointError, match="drive 2"):
        cells.cfglatch(drive=2)


def test_missing_template_fails(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read the row template"):
        cells.load_template(tmp_path / "template.yaml")
