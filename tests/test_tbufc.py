# ============================================================================
# test_tbufc.py : TBUFC generator, geometry and parameters
# ============================================================================

import pytest

from crosspoint import cells
from crosspoint.errors import CrosspointError
from drawn import landings_clear_of_metal2, own_label_shapes, row_box, source_cuts

PORTS = ["A", "EN", "Z", "VDD", "VSS"]


def test_top_cell_and_row_size(driver):
    box = row_box(driver)
    assert driver.cell.name == "TBUFC_X2"
    # no wider than sg13g2_ebufn_2
    assert box.width() == 4800


def test_every_port_labelled_on_its_own_metal1_shape(driver):
    own_label_shapes(driver, PORTS)


def test_gate_count_is_the_reported_transistor_count(driver):
    channels = driver.region("GatPoly") & driver.region("Activ")
    assert channels.count() == driver.figures["transistors"] == 14


def test_every_signal_pin_keeps_a_via1_landing_clear_of_metal2(driver):
    landings_clear_of_metal2(driver)


def test_one_contact_on_each_rail_tied_source(driver):
    figures = driver.figures["source_contacts"]
    assert sorted(rail for rail, _, _ in figures) == ["VDD"] * 4 + ["VSS"] * 4
    assert [count for _, _, count in figures] == [1] * 8
    for rail, x, count in figures:
        assert source_cuts(driver, rail, x) == count, (rail, x)


def test_each_output_finger_has_a_source_of_its_own(driver):
    # the two output columns and the shared NOR column on each rail
    columns = sorted({x for _, x, _ in driver.figures["source_contacts"]})
    assert len(columns) == 5
    for rail in ("VDD", "VSS"):
        outer = [x for name, x, _ in driver.figures["source_contacts"] if name == rail][-2:]
        assert len(set(outer)) == 2, rail


def test_two_source_contacts_find_no_room():
    canvas = cells.tbufc(src_contacts=2)
    for rail, x, count in canvas.figures["source_contacts"]:
        assert count == 1
        assert source_cuts(canvas, rail, x) == 1, (rail, x)


@pytest.mark.parametrize("value", [0, -1, 1.5, "1"])
def test_bad_src_contacts_refused(value):
    with pytest.raises(CrosspointError, match="src_contacts"):
        cells.tbufc(src_contacts=value)


@pytest.mark.parametrize("drive", [1, 4])
def test_undrawn_drive_refused(drive):
    with pytest.raises(CrosspointError, match=f"drive {drive}"):
        cells.tbufc(drive=drive)
