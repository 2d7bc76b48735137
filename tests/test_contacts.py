# ============================================================================
# test_contacts.py : rail-tied source contact currents and their mapping
# ============================================================================

import dataclasses
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from cases.esd import relabelled_copies
from crosspoint import contacts, esd
from crosspoint.char.corners import Corner
from crosspoint.char.ngspice import MODELS, batch
from crosspoint.errors import CrosspointError
from crosspoint.extracted import netlist

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds"
NETLISTS = ROOT / "build/extracted"
DRIVER = NETLISTS / "sg13g2_buf_1.spice"
ACTIV, GATPOLY, CONT = 1, 5, 6

# Peak through the output pull-down's source over its I_D at VGS = VDS =
# 1.2 V. The simulated peak is 0.59 I_D: xb is driven by a clocked inverter
# of 0.30 and 0.36 um devices, so X is already half way down (about 0.55 V)
# when xb passes 1.05 V and the current tops out. A wrong contact count or a
# halved or doubled current gives 0.29 or 1.18.
PEAK_SHARE = (0.45, 0.85)

# Average through that source over C VDD f of the load and the wiring on X.
# C VDD f is the least the source can carry. The simulated greatest is 1.66
# times it, in S1S0=10, where X11 shares the source and discharges xb every
# period; the rest is X's junction and overlap charge and the crowbar
# current. Halved or doubled it gives 0.83 or 3.3.
AVERAGE_SHARE = (1.0, 2.0)


@pytest.fixture(scope="module")
def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for path in (GDS / "MUX4C_X1.gds", GDS / "CFGLATCH_X1.gds"):
        assert path.is_file(), f"{path} is missing; make library writes it"
    for cell in ("MUX4C_X1", "CFGLATCH_X1", "sg13g2_buf_1"):
        netlist(cell, NETLISTS)
    return pdk_root


@pytest.fixture(scope="module")
def mux(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("contacts")
    rows, _ = contacts.run(["MUX4C_X1"], gds_dir=GDS, netlists=NETLISTS, report_path=folder / "report.txt",
                           folder=folder, pdk_root=kit)
    return rows, (folder / "report.txt").read_text()


def mapped(cell, kit, netlist=None):
    layers = esd.layer_map("ihp-sg13g2", kit)
    return contacts.layout_terminals(cell, GDS / f"{cell}.gds", netlist or NETLISTS / f"{cell}.spice", layers,
                                     esd.load_settings())


# ----------------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------------

def pull_down():
    """Name and parameters of MUX4C_X1's W = 0.55 um NMOS with drain X and source VSS."""
    found = []
    for line in (NETLISTS / "MUX4C_X1.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and words[1] == "X" and words[3] == "VSS" \
                and "w=0.55u" in words:
            found.append(words)
    assert len(found) == 1, found
    return found[0][0], " ".join(found[0][5:])


def drain_current(kit, device, folder):
    """I_D at VGS = VDS = 1.2 V of one device, from a one-device operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "id.cir"
    deck.write_text("\n".join([
        "* drain current of the output pull-down",
        f".lib {Path(kit) / MODELS}/cornerMOSlv.lib mos_tt", ".temp 25",
        "vd d 0 1.2", "vg g 0 1.2", f"xdevice d g 0 0 {device}",
        ".control", "op", "print i(vd)", "quit", ".endc", ".end"]) + "\n")
    said = batch(deck, kit)
    found = re.search(r"i\(vd\)\s*=\s*(\S+)", said)
    assert found, said
    return abs(float(found[1]))


def contacts_at(cell, x_um, y_um):
    """Contacts on the diffusion piece centred at (x_um, y_um), counted from the GDS."""
    layout = kdb.Layout()
    layout.read(str(GDS / f"{cell}.gds"))
    top = layout.top_cell()

    def drawn(number):
        return kdb.Region(layout.begin_shapes(top, layout.layer(number, 0)))

    pieces = [polygon for polygon in (drawn(ACTIV) - drawn(GATPOLY)).each()
              if polygon.bbox().center() == kdb.Point(round(x_um / layout.dbu), round(y_um / layout.dbu))]
    assert len(pieces) == 1, pieces
    return drawn(CONT).interacting(kdb.Region(pieces[0])).count()


def wiring(net):
    total = 0.0
    for line in (NETLISTS / "MUX4C_X1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and net in words[1:3]:
            total += float(words[3])
    return total


def test_output_pull_down_against_a_hand_calculation(kit, mux, tmp_path):
    rows, text = mux
    name, device = pull_down()
    row = next(row for row in rows if name in row.devices)
    assert (row.rail, row.kind) == ("VSS", "N+")

    # the report's own figures
    line = next(line for line in text.splitlines() if line.startswith("MUX4C_X1") and f" {name} " in f" {line} ")
    found = re.search(r"\)\s+((?:X\d+ )+)\s*(\d+)\s+([\d.]+)\s+([\d.]+)", line)
    assert found, line
    peak, average = float(found[3]) * 1e-6, float(found[4]) * 1e-6
    count = contacts_at("MUX4C_X1", row.x_um, row.y_um)
    assert int(found[2]) == count

    # peak against I_D a contact
    current = drain_current(kit, device, tmp_path) / count
    assert PEAK_SHARE[0] < peak / current < PEAK_SHARE[1], (peak, current)

    # average against C VDD f
    charge = (contacts.STIMULI["MUX4C_X1"].load + wiring("X")) * 1.2 / contacts.PERIOD / count
    assert AVERAGE_SHARE[0] < average / charge < AVERAGE_SHARE[1], (average, charge)


def test_every_source_of_the_mux_is_within_the_limit(mux):
    rows, text = mux
    assert len(rows) == 8
    assert all(row.peak_state.startswith("S1S0=") for row in rows)
    lines = [line for line in text.splitlines() if line.startswith("MUX4C_X1")]
    assert [line.split()[-1] for line in lines] == ["within"] * 8


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def test_latch_sources_are_mapped_to_their_devices(kit):
    places = contacts.assign("CFGLATCH_X1", *mapped("CFGLATCH_X1", kit))
    assert len(places) == 6
    shared = [place for place in places if len(place.devices) == 2]
    assert shared and all(place.source.contacts == 1 for place in places)


def test_region_left_unmatched_fails(kit):
    places, terminals = mapped("CFGLATCH_X1", kit)
    alone = places[-1]
    kept = [terminal for terminal in terminals if alone.shape.interacting(terminal.shape).is_empty()]
    assert len(kept) < len(terminals)

    with pytest.raises(CrosspointError, match=re.escape(f"no extracted device has its rail terminal in the "
                                                        f"source {alone.where()}")):
        contacts.assign("CFGLATCH_X1", places, kept)


def test_rail_label_on_an_internal_net_fails(kit, tmp_path):
    layers = esd.layer_map("ihp-sg13g2", kit)
    copies = tmp_path / "copies.gds"
    first = relabelled_copies(GDS / "CFGLATCH_X1.gds", "CFGLATCH_X1", "VSS", layers, copies)[0]
    layout = kdb.Layout()
    layout.read(str(copies))
    layout.cell(first).name = "CFGLATCH_X1"
    moved = tmp_path / "CFGLATCH_X1.gds"
    layout.write(str(moved))

    with pytest.raises(CrosspointError, match="CFGLATCH_X1: the VSS label lies on a net that reaches no substrate tie"):
        contacts.layout_terminals("CFGLATCH_X1", moved, NETLISTS / "CFGLATCH_X1.spice", layers, esd.load_settings())


def test_netlist_that_differs_from_the_layout_fails(kit, tmp_path):
    netlist = tmp_path / "CFGLATCH_X1.spice"
    text = (NETLISTS / "CFGLATCH_X1.spice").read_text()
    netlist.write_text(re.sub(r"^(X\d+ .* w=)0\.55u", r"\g<1>1.1u", text, count=1, flags=re.M))
    assert netlist.read_text() != text

    with pytest.raises(CrosspointError, match="do not match the extracted netlist"):
        mapped("CFGLATCH_X1", kit, netlist)


# ----------------------------------------------------------------------------
# CFGDFF_X1
# ----------------------------------------------------------------------------

def rising(points):
    return [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]


def test_flip_flop_stimulus_writes_one_and_then_zero_each_period():
    stimulus = contacts.STIMULI["CFGDFF_X1"]
    data, clock = stimulus.waves["d"], stimulus.waves["clk"]
    begin, end = contacts.BEGIN, contacts.BEGIN + contacts.PERIOD

    # the bit on D when CLK starts to rise
    written = [round(np.interp(time, *zip(*data))) for time in rising(clock)]
    assert written == [0, 1, 0]
    assert rising(clock)[0] + 1e-9 < begin and all(begin < time < end for time in rising(clock)[1:])

    # D leads each rising CLK edge of the period by 0.5 ns, and the pulse is 1 ns wide
    changes = [time for (time, level), (_, after) in zip(data, data[1:]) if level != after]
    assert np.allclose(np.array(rising(clock)[1:]) - changes, 0.5e-9)
    falling = [time for (time, level), (_, after) in zip(clock, clock[1:]) if level == 1 and after == 0]
    assert np.allclose(np.array(falling[1:]) - rising(clock)[1:], 1e-9)

    # both inputs low again well before the period ends
    assert data[-1][1] == clock[-1][1] == 0 and max(data[-1][0], clock[-1][0]) < end - 2e-9
    assert stimulus.states == {"": {"D": "d", "CLK": "clk"}}


@pytest.fixture(scope="module")
def flip_flop(kit, tmp_path_factory):
    for path in (GDS / "CFGDFF_X1.gds", NETLISTS / "CFGDFF_X1.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; make library and the characterisation write it")
    folder = tmp_path_factory.mktemp("contacts_dff")
    rows, text = contacts.run(["CFGDFF_X1"], gds_dir=GDS, netlists=NETLISTS, folder=folder, pdk_root=kit)
    return rows, text


def test_every_source_of_the_flip_flop_is_within_the_limit(flip_flop):
    rows, text = flip_flop
    assert rows and all(row.devices and row.contacts >= 1 for row in rows)
    assert all(row.peak_state == row.average_state == "" for row in rows)
    lines = [line for line in text.splitlines() if line.startswith("CFGDFF_X1")]
    assert [line.split()[-1] for line in lines] == ["within"] * len(rows)
    assert "CFGDFF_X1 writes 1 and then 0 each period" in text


# ----------------------------------------------------------------------------
# TBUFC_X2
# ----------------------------------------------------------------------------

def test_track_driver_stimulus_toggles_a_with_en_high():
    stimulus = contacts.STIMULI["TBUFC_X2"]
    data = stimulus.waves["data"]
    begin, end = contacts.BEGIN, contacts.BEGIN + contacts.PERIOD

    assert stimulus.states == {"": {"A": "data", "EN": 1}}
    assert (stimulus.output, stimulus.unloaded) == ("Z", [])
    assert rising(data) == [begin + 0.5e-9]
    assert data[-1][1] == 0 and begin < data[-2][0] and data[-1][0] < end - 2e-9

    # a track's 20 fF on Z, every other cell's output at 10 fF as before
    assert stimulus.load == pytest.approx(20e-15)
    assert all(other.load == pytest.approx(10e-15) for cell, other in contacts.STIMULI.items() if cell != "TBUFC_X2")


def test_report_names_each_load():
    assert contacts.loads(["CFGLATCH_X1", "MUX4C_X1"]) == "10 fF on CFGLATCH_X1 Q (QN unloaded), MUX4C_X1 X"
    assert contacts.loads(["CFGLATCH_X1", "TBUFC_X2", "MUX4C_X1"]) == \
        "10 fF on CFGLATCH_X1 Q (QN unloaded), MUX4C_X1 X; 20 fF on TBUFC_X2 Z"


def made_up_track_driver(folder):
    """(netlist, driver) of a TBUFC_X2 of its two output fingers alone and an empty kit buffer."""
    netlist = folder / "TBUFC_X2.spice"
    netlist.write_text(".subckt TBUFC_X2 A EN Z VDD VSS\n"
                       "XPZ1 Z GP VDD VDD sg13_lv_pmos w=0.56u l=0.13u\n"
                       "XNZ1 Z GN VSS VSS sg13_lv_nmos w=0.37u l=0.13u\n"
                       ".ends\n")
    driver = folder / "sg13g2_buf_1.spice"
    driver.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    return netlist, driver


def output_sources():
    return [contacts.Region(esd.Source("VDD", "P+", 1.0, 2.88, 1, 17.0), None, "rail_source_1", [("XPZ1", "S")]),
            contacts.Region(esd.Source("VSS", "N+", 1.0, 0.755, 1, 17.0), None, "rail_source_2", [("XNZ1", "S")])]


@pytest.mark.parametrize("load, written", [(contacts.TRACK, "2e-14"), (contacts.LOAD, "1e-14")])
def test_deck_hangs_the_stimulus_load_on_the_output(tmp_path, load, written):
    netlist, driver = made_up_track_driver(tmp_path)
    stimulus = dataclasses.replace(contacts.STIMULI["TBUFC_X2"], load=load)
    corner = Corner("typ", "tt", 1.2, 25.0, "crosspoint_typ_1p20V_25C")
    path, columns = contacts.deck("TBUFC_X2", netlist, driver, corner, output_sources(), stimulus, tmp_path / "run")
    lines = path.read_text().splitlines()

    assert [line for line in lines if line.startswith("cload_")] == [f"cload_0 z_0 0 {written}"]
    assert "xdrive_a_0 a_0 data vdd vss sg13g2_buf_1" in lines
    assert "xcell_0 a_0 high z_0 vdd vss rail_source_1_0 rail_source_2_0 TBUFC_X2_split" in lines
    assert columns == ["i(vrail_source_1_0)", "i(vrail_source_2_0)", "v(z_0)"]


# Peak through each output pull-down finger's source over its I_D at VGS =
# VDS = 1.2 V. The simulated peak is 0.78 I_D (109.9 of 141.8 uA), because
# Z is already down to 0.77 V when GN, pulled up through the NOR's two PMOS
# in series, reaches 1.13 V. A halved or doubled current gives 0.39 or
# 1.55, and the peak cannot pass I_D.
TRACK_PEAK_SHARE = (0.6, 1.0)

# Average through each finger's source over half of C VDD f of the 20 fF
# and the wiring on Z, both fingers sharing the discharge. The simulated
# figure is 1.17; halved or doubled it gives 0.59 or 2.3.
TRACK_AVERAGE_SHARE = (1.0, 2.0)


@pytest.fixture(scope="module")
def track_driver(kit, tmp_path_factory):
    for path in (GDS / "TBUFC_X2.gds", NETLISTS / "TBUFC_X2.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; make library and make extract write it")
    folder = tmp_path_factory.mktemp("contacts_tbuf")
    return contacts.run(["TBUFC_X2"], gds_dir=GDS, netlists=NETLISTS, folder=folder, pdk_root=kit)


def output_fingers(kind, rail):
    """{name: parameters} of TBUFC_X2's output devices of kind between Z and rail."""
    found = {}
    for line in (NETLISTS / "TBUFC_X2.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == kind and {words[1], words[3]} == {"Z", rail}:
            found[words[0]] = " ".join(words[5:])
    assert len(found) == 2, found
    return found


def test_every_source_of_the_track_driver_is_within_the_limit(track_driver):
    rows, text = track_driver
    assert rows and all(row.devices and row.contacts >= 1 for row in rows)
    lines = [line for line in text.splitlines() if line.startswith("TBUFC_X2")]
    assert [line.split()[-1] for line in lines] == ["within"] * len(rows)
    assert "20 fF on TBUFC_X2 Z" in text and "TBUFC_X2 toggles A with EN high" in text


@pytest.mark.parametrize("kind, rail", [("sg13_lv_pmos", "VDD"), ("sg13_lv_nmos", "VSS")])
def test_output_fingers_share_the_track_current(track_driver, kind, rail):
    rows, _ = track_driver
    fingers = output_fingers(kind, rail)
    held = [row for row in rows if set(fingers) & set(row.devices)]

    # each finger on a source of its own, with the same peak; the average is
    # not compared, because one source also holds the NOR's enable device
    assert len(held) == 2 and all(len(set(fingers) & set(row.devices)) == 1 for row in held)
    assert held[0].peak == pytest.approx(held[1].peak, rel=0.05)


def test_output_pull_down_fingers_against_a_hand_calculation(kit, track_driver, tmp_path):
    rows, _ = track_driver
    wired = sum(float(line.split()[3]) for line in (NETLISTS / "TBUFC_X2.spice").read_text().splitlines()
                if line.startswith("Cw") and "Z" in line.split()[1:3])
    for name, device in output_fingers("sg13_lv_nmos", "VSS").items():
        row = next(row for row in rows if name in row.devices)
        assert (row.rail, row.kind) == ("VSS", "N+")
        assert row.contacts == contacts_at("TBUFC_X2", row.x_um, row.y_um)

        current = drain_current(kit, device, tmp_path / name) / row.contacts
        assert TRACK_PEAK_SHARE[0] < row.peak_each() / current < TRACK_PEAK_SHARE[1], (name, row.peak, current)

        charge = (contacts.TRACK + wired) * 1.2 / contacts.PERIOD / 2 / row.contacts
        assert TRACK_AVERAGE_SHARE[0] < row.average_each() / charge < TRACK_AVERAGE_SHARE[1], (name, row.average)


@pytest.mark.parametrize("load", [0.0, -20e-15])
def test_deck_refuses_a_load_that_is_no_capacitance(tmp_path, load):
    netlist, driver = made_up_track_driver(tmp_path)
    stimulus = dataclasses.replace(contacts.STIMULI["TBUFC_X2"], load=load)
    corner = Corner("typ", "tt", 1.2, 25.0, "crosspoint_typ_1p20V_25C")
    with pytest.raises(CrosspointError, match="TBUFC_X2: the stimulus's load is .* F, not a capacitance"):
        contacts.deck("TBUFC_X2", netlist, driver, corner, output_sources(), stimulus, tmp_path / "run")


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_gds(kit, tmp_path):
    with pytest.raises(CrosspointError, match="CFGLATCH_X1.gds: no such file"):
        contacts.run(["CFGLATCH_X1"], gds_dir=tmp_path, netlists=NETLISTS, folder=tmp_path, pdk_root=kit)


def test_missing_netlist(kit, tmp_path):
    with pytest.raises(CrosspointError, match="no extracted netlist .*CFGLATCH_X1.spice; the extraction step, "
                                              "make extract, writes it"):
        contacts.run(["CFGLATCH_X1"], gds_dir=GDS, netlists=tmp_path, driver=DRIVER, folder=tmp_path, pdk_root=kit)


def test_missing_driver_netlist(kit, tmp_path):
    with pytest.raises(CrosspointError, match="no extracted driver netlist .*; the extraction step, make extract"):
        contacts.run(["CFGLATCH_X1"], gds_dir=GDS, netlists=NETLISTS, driver=tmp_path / "sg13g2_buf_1.spice",
                     folder=tmp_path, pdk_root=kit)


def fake_ngspice(folder, monkeypatch, script):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    deck = folder / "run" / "CELL.cir"
    deck.parent.mkdir()
    deck.write_text("* deck\n")
    return deck


@pytest.mark.parametrize("script, said", [
    ('printf "time i(vrail_source_1_0)\\n0 1e-6\\n1e-12 2e-6\\n2e-12 #garbled\\n" > CELL.txt\n', "not numbers"),
    ('printf "time v(x_0)\\n0 1e-6\\n1e-12 2e-6\\n2e-12 3e-6\\n" > CELL.txt\n', "has the columns"),
    ("echo 'Error: unknown subckt: sg13g2_buf_1'\n", "Error: unknown subckt"),
    ("exit 1\n", "status 1"),
    (":\n", "wrote no readable"),
])
def test_garbled_ngspice_output(kit, tmp_path, monkeypatch, script, said):
    deck = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(CrosspointError, match=re.escape(said)):
        contacts.simulate(deck, kit, ["i(vrail_source_1_0)"])


# ----------------------------------------------------------------------------
# Figures and report
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_greatest_over_select_states(order):
    figures = {"S1S0=00": (40e-6, 2.0e-6), "S1S0=01": (90e-6, 1.0e-6),
               "S1S0=10": (60e-6, 3.0e-6), "S1S0=11": (70e-6, 0.5e-6)}
    given = dict(list(figures.items())[::order])

    assert contacts.greatest(given) == (90e-6, "S1S0=01", 3.0e-6, "S1S0=10")


def test_figures_by_hand():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    current = [0.0, -100e-6, 0.0, 50e-6, 0.0]

    peak, average = contacts.figures(np.array(time), np.array(current), 0.0, 4e-9)
    assert peak == pytest.approx(100e-6)
    # triangles of 100 uA and 50 uA, each 2 ns wide, over 4 ns
    assert average == pytest.approx((100e-6 + 50e-6) / 4)


def row(peak, contacts_count=1):
    return contacts.Row("MUX4C_X1", "VSS", "N+", 5.77, 0.755, ["X11", "X15"], contacts_count, 17.0 / contacts_count,
                        peak, peak / 20, "S1S0=01", "S1S0=10")


def test_figure_past_the_limit_is_marked_over():
    corner = Corner("typ", "tt", 1.2, 25.0, "crosspoint_typ_1p20V_25C")
    text = contacts.report([row(300.2e-6), row(299.8e-6), row(2 * 299.8e-6, 2)], corner, ["MUX4C_X1"], 17.0)
    lines = [line for line in text.splitlines() if line.startswith("MUX4C_X1")]

    assert lines[0].split()[-1] == "over" and "300.2" in lines[0]
    assert lines[1].split()[-1] == "within" and "299.8" in lines[1]
    assert lines[2].split()[-1] == "within" and "299.8" in lines[2]
    assert "1 over the limit" in text
