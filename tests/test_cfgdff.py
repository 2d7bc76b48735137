# ============================================================================
# test_cfgdff.py : CFGDFF generator, geometry and parameters
# ============================================================================

import klayout.db as kdb
import pytest

from crosspoint import cells
from crosspoint.errors import CrosspointError
from drawn import at, labels, source_cuts

PORTS = ["D", "CLK", "Q", "QN", "VDD", "VSS"]


def test_top_cell_and_row_size(flop):
    box = kdb.Region(flop.cell.shapes(flop.index("prBoundary"))).bbox()
    assert flop.cell.name == "CFGDFF_X1"
    assert (box.left, box.bottom, box.height()) == (0, 0, 3780)
    assert box.width() % 480 == 0
    assert flop.figures["area_um2"] == pytest.approx(box.width() * 3780 / 1e6)


def test_every_port_labelled_on_its_own_metal1_shape(flop):
    found = labels(flop)
    assert sorted(found) == sorted(PORTS)
    metal = flop.region("Metal1")
    owners = []
    for name, point in found.items():
        hit = metal.interacting(at(point))
        assert hit.count() == 1, name
        owners.append(hit[0])
    assert len({str(polygon) for polygon in owners}) == len(PORTS)


def test_gate_count_is_the_reported_transistor_count(flop):
    channels = flop.region("GatPoly") & flop.region("Activ")
    assert channels.count() == flop.figures["transistors"] == 20


def test_every_signal_pin_keeps_a_via1_landing_clear_of_metal2(flop):
    # a Via1 landing of 210 by 290 nm whose Metal2 keeps the Metal2 space
    blocked = flop.region("Metal2").sized(210)
    assert flop.region("Metal2").count() > 0
    for name, point in labels(flop).items():
        if name in ("VDD", "VSS"):
            continue
        pin = flop.region("Metal1.pin").interacting(at(point))
        free = pin - blocked
        assert not (free.sized(-105, -145, 2) + free.sized(-145, -105, 2)).is_empty(), name


def test_one_contact_on_each_rail_tied_source(flop):
    figures = flop.figures["source_contacts"]
    assert sorted(rail for rail, _, _ in figures) == ["VDD"] * 3 + ["VSS"] * 3
    assert [count for _, _, count in figures] == [1] * 6
    for rail, x, count in figures:
        assert source_cuts(flop, rail, x) == count, (rail, x)


def test_extra_source_contacts_where_they_fit():
    canvas = cells.cfgdff(src_contacts=2)
    counts = {(rail, x): count for rail, x, count in canvas.figures["source_contacts"]}
    # only the output stage's wide PMOS source holds a second contact
    assert sorted(counts.values()) == [1, 1, 1, 1, 1, 2]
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

