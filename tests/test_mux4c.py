# ============================================================================
# test_mux4c.py : MUX4C generator, geometry and parameters
# ============================================================================

import pytest

from crosspoint import cells
from crosspoint.errors import CrosspointError
from drawn import landings_clear_of_metal2, own_label_shapes, row_box, source_cuts

PORTS = ["A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"]


def test_top_cell_and_row_size(mux):
    row_box(mux)
    assert mux.cell.name == "MUX4C_X1"


def test_every_port_labelled_on_its_own_metal1_shape(mux):
    own_label_shapes(mux, PORTS)


def test_gate_count_is_the_reported_transistor_count(mux):
    channels = mux.region("GatPoly") & mux.region("Activ")
    assert channels.count() == mux.figures["transistors"] == 24


def test_every_signal_pin_keeps_a_via1_landing_clear_of_metal2(mux):
    landings_clear_of_metal2(mux)


def test_one_contact_on_each_rail_tied_source(mux):
    figures = mux.figures["source_contacts"]
    assert sorted(rail for rail, _, _ in figures) == ["VDD"] * 4 + ["VSS"] * 4
    assert [count for _, _, count in figures] == [1] * 8
    for rail, x, count in figures:
        assert source_cuts(mux, rail, x) == count, (rail, x)


def test_two_source_contacts_find_no_room():
    canvas = cells.mux4c(src_contacts=2)
    for rail, x, count in canvas.figures["source_contacts"]:
        assert count == 1
        assert source_cuts(canvas, rail, x) == 1, (rail, x)


@pytest.mark.parametrize("value", [0, -1, 1.5, "1"])
def test_bad_src_contacts_refused(value):
    with pytest.raises(CrosspointError, match="src_contacts"):
        cells.mux4c(src_contacts=value)


def test_undrawn_drive_refused():
    with pytest.raises(CrosspointError, match="drive 2"):
        cells.mux4c(drive=2)
