# ============================================================================
# test_cfgdff.py : CFGDFF generator, geometry and parameters
# ============================================================================

import pytest

from crosspoint import cells
from crosspoint.errors import CrosspointError
from drawn import landings_clear_of_metal2, own_label_shapes, row_box, source_cuts

PORTS = ["D", "CLK", "Q", "QN", "VDD", "VSS"]


def test_top_cell_and_row_size(flop):
    row_box(flop)
    assert flop.cell.name == "CFGDFF_X1"


def test_every_port_labelled_on_its_own_metal1_shape(flop):
    own_label_shapes(flop, PORTS)


def test_gate_count_is_the_reported_transistor_count(flop):
    channels = flop.region("GatPoly") & flop.region("Activ")
    assert channels.count() == flop.figures["transistors"] == 22


def test_every_signal_pin_keeps_a_via1_landing_clear_of_metal2(flop):
    landings_clear_of_metal2(flop)


def test_one_contact_on_each_rail_tied_source(flop):
    figures = flop.figures["source_contacts"]
    assert sorted(rail for rail, _, _ in figures) == ["VDD"] * 4 + ["VSS"] * 4
    assert [count for _, _, count in figures] == [1] * 8
    for rail, x, count in figures:
        assert source_cuts(flop, rail, x) == count, (rail, x)


def test_extra_source_contacts_where_they_fit():
    canvas = cells.cfgdff(src_contacts=2)
    counts = {(rail, x): count for rail, x, count in canvas.figures["source_contacts"]}
    # only the output stage's wide PMOS source holds a second contact
    assert sorted(counts.values()) == [1] * 7 + [2]
    widest = max(x for rail, x in counts if rail == "VDD")
    assert counts[("VDD", widest)] == 2
    for (rail, x), count in counts.items():
        assert source_cuts(canvas, rail, x) == count, (rail, x)


@pytest.mark.parametrize("value", [0, -1, 1.5, "1"])
def test_bad_src_contacts_refused(value):
    with pytest.raises(CrosspointError, match="src_contacts"):
        cells.cfgdff(src_contacts=value)


def test_undrawn_drive_refused():
    with pytest.raises(CrosspointError, match="drive 2"):
        cells.cfgdff(drive=2)

