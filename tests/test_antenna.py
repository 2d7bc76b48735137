# ============================================================================
# test_antenna.py : antenna areas from the layout, the LEF statements, the
#                   kit comparison, the read-back and the fixed block
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cases.antenna import GATE_AREA, MEASURED, REFUSED, REGION_AREA
from crosspoint import antenna, build, cells, cli, esd
from crosspoint.errors import CrosspointError
from crosspoint.extracted import netlist

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
KIT_LEF = PDK_ROOT / "ihp-sg13g2" / antenna.KIT_LEF
KIT_GDS = PDK_ROOT / "ihp-sg13g2" / antenna.KIT_GDS
NETLISTS = REPO / "build" / "extracted"
BLOCK = REPO / "tests" / "fixtures" / "antenna"
NM2 = 1e-6     # um2 in one nm2


@pytest.fixture(scope="module")
def layers():
    return esd.layer_map("ihp-sg13g2", str(PDK_ROOT))


def measure_case(case, layers):
    return antenna.measure(case.sketch.layout, case.sketch.cell, layers, list(case.pins))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("make", MEASURED, ids=lambda make: make().name)
def test_case_measures(make, layers):
    case = make()
    areas = measure_case(case, layers)
    for pin, (gate, diffusion) in case.expected.items():
        assert areas[pin].gate_um2 == pytest.approx(gate * NM2, abs=1e-9)
        assert areas[pin].diffusion_um2 == pytest.approx(diffusion * NM2, abs=1e-9)


@pytest.mark.parametrize("make", REFUSED, ids=lambda make: make().name)
def test_case_refused(make, layers):
    case = make()
    with pytest.raises(CrosspointError) as raised:
        measure_case(case, layers)
    assert str(raised.value) == case.error


def test_diffusion_only_input_carries_no_gate(layers):
    from cases.antenna import diffusion_only

    case = diffusion_only()
    lines = antenna.statements("INPUT", measure_case(case, layers)["A"])
    assert lines == ["    ANTENNADIFFAREA 0.22 LAYER Metal1 ;"]


def test_output_reaching_gates_carries_diffusion_only(layers):
    from cases.antenna import output_reaching_gates

    area = measure_case(output_reaching_gates(), layers)["Y"]
    assert area.gate_um2 > 0
    assert antenna.statements("OUTPUT", area) == ["    ANTENNADIFFAREA 0.22 LAYER Metal1 ;"]


def test_shared_drain_is_counted_once(layers):
    from cases.antenna import shared_drain

    area = measure_case(shared_drain(), layers)["Y"]
    # the two devices' drains summed would be twice the region
    assert area.diffusion_um2 == pytest.approx(REGION_AREA * NM2)
    assert area.diffusion_um2 != pytest.approx(2 * REGION_AREA * NM2)


def test_two_drains_in_both_orders(layers):
    from cases.antenna import two_drains

    left = measure_case(two_drains(False), layers)["Y"]
    right = measure_case(two_drains(True), layers)["Y"]
    assert left.diffusion_um2 == pytest.approx(right.diffusion_um2)


def test_metal2_label_is_followed(layers):
    from cases.antenna import metal2_label

    area = measure_case(metal2_label(), layers)["D"]
    assert area.label == "Metal2"
    assert area.gate_um2 == pytest.approx(GATE_AREA * NM2)


# ----------------------------------------------------------------------------
# LEF statements
# ----------------------------------------------------------------------------

def pin_area(gate, diffusion, pin="P"):
    return antenna.PinArea("xp_cell", pin, gate, diffusion, "Metal1")


@pytest.mark.parametrize("value, text", [
    (0.2418, "0.2418"), (0.204, "0.204"), (0.20004, "0.2"), (0.24185001, "0.2419"),
    (2.01544, "2.0154"), (1.0, "1"), (0.00004, "0"),
])
def test_figure(value, text):
    assert antenna.figure(value) == text


def test_input_with_gate_and_diffusion_in_the_kit_order():
    assert antenna.statements("INOUT", pin_area(0.0975, 0.204)) == [
        "    ANTENNADIFFAREA 0.204 LAYER Metal1 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;",
    ]


@pytest.mark.parametrize("direction", ["OUTPUT", "OUTPUT TRISTATE"])
def test_output_gets_no_gate_area(direction):
    assert antenna.statements(direction, pin_area(0.2665, 0.4726)) == [
        "    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;"]


def test_output_without_diffusion_is_an_error():
    with pytest.raises(CrosspointError, match="output P contacts no diffusion"):
        antenna.statements("OUTPUT", pin_area(0.2, 0))


def test_pin_with_neither_is_an_error():
    with pytest.raises(CrosspointError, match="input P reaches no gate and contacts no diffusion"):
        antenna.statements("INPUT", pin_area(0, 0))


def kit_block(cell, pin):
    """The kit LEF's lines of one pin between USE and PORT."""
    text = KIT_LEF.read_text()
    macro = text[text.index(f"MACRO {cell}\n"):text.index(f"END {cell}\n")]
    block = macro[macro.index(f"  PIN {pin}\n"):macro.index(f"  END {pin}\n")].splitlines()
    first = next(index for index, line in enumerate(block) if line.strip().startswith("USE"))
    return block[first + 1:block.index("    PORT")]


@pytest.mark.parametrize("cell, pin, direction", [
    ("sg13g2_inv_2", "A", "INPUT"), ("sg13g2_inv_2", "Y", "OUTPUT"),
    ("sg13g2_antennanp", "A", "INPUT"), ("sg13g2_sighold", "SH", "INOUT"),
])
def test_statements_are_written_as_the_kit_writes_them(cell, pin, direction, layers):
    layout = esd.read_gds(KIT_GDS)
    area = antenna.measure(layout, layout.cell(cell), layers, [pin])[pin]
    assert antenna.statements(direction, area) == kit_block(cell, pin)


# ----------------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_rows(tmp_path_factory):
    rows, _ = antenna.run(report_path=tmp_path_factory.mktemp("kit") / "antenna_kit.txt")
    return rows


def test_every_kit_pin_equals_the_kit_lef(kit_rows):
    differing = [f"{row.cell} {row.pin}: {'; '.join(row.differences())}" for row in kit_rows
                 if row.differences()]
    assert differing == []
    assert len(kit_rows) == 283
    assert sum(1 for row in kit_rows if row.lef.gate is not None) == 199
    assert sum(1 for row in kit_rows if row.lef.diffusion is not None) == 85


def test_kit_pin_on_metal2_is_followed(kit_rows):
    row = next(row for row in kit_rows if (row.cell, row.pin) == ("sg13g2_sdfbbp_1", "D"))
    assert row.area.label == "Metal2"
    assert row.area.gate_um2 == pytest.approx(0.1378, abs=antenna.ROUNDING)


def test_kit_inverter_against_a_hand_calculation(kit_rows):
    rows = {(row.cell, row.pin): row.area for row in kit_rows}
    # sg13g2_inv_1: a 0.74 um NMOS and a 1.12 um PMOS, both 0.13 um long
    assert rows["sg13g2_inv_1", "A"].gate_um2 == pytest.approx((0.74 + 1.12) * 0.13)
    # sg13g2_inv_2 Y: the shared drains of its two fingers, counted once
    assert rows["sg13g2_inv_2", "Y"].diffusion_um2 == pytest.approx(0.7068, abs=antenna.ROUNDING)


def lef_pin(gate=None, diffusion=None, direction="INPUT"):
    pin = antenna.LefPin("xp_cell", "P", direction)
    pin.gate, pin.diffusion = gate, diffusion
    return pin


@pytest.mark.parametrize("measured, lef, equal", [
    (0.24185, 0.2418, True),       # within half a unit of the fourth decimal
    (0.24186, 0.2418, False),      # just past it
    (0.2418, 0.24186, False),      # the same, the other way round
    (0.2418, None, False),         # a figure the LEF lacks
])
def test_kit_rounding_bar(measured, lef, equal):
    row = antenna.Row("xp_cell", "P", "INPUT", area=pin_area(measured, 0), lef=lef_pin(gate=lef))
    assert (row.differences() == []) is equal


def test_lef_figure_that_the_layout_lacks_differs():
    row = antenna.Row("xp_cell", "P", "INPUT", area=pin_area(0.1, 0), lef=lef_pin(gate=0.1, diffusion=0.2))
    assert row.differences() == ["diffusion none against 0.2"]


def test_kit_pin_not_in_the_gds_is_named(tmp_path):
    lef = tmp_path / "nokit.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  PIN Z\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END Z\nEND sg13g2_inv_1\n"
                   "MACRO xp_missing\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND xp_missing\n")
    rows, text = antenna.run(lef=str(lef))
    assert [(row.cell, row.pin, row.differences()) for row in rows] == [
        ("sg13g2_inv_1", "Z", ["cell sg13g2_inv_1: pin Z has no label"]),
        ("xp_missing", "A", ["cell not in the GDS"]),
    ]
    assert "pins that differ or were not measured: 2" in text


def test_command_fails_on_a_differing_pin(tmp_path, capsys):
    lef = tmp_path / "nokit.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
                   "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.2419 LAYER Metal1 ;\n  END A\n"
                   "END sg13g2_inv_1\n")
    assert cli.main(["antenna", "--lef", str(lef)]) == 1
    assert "1 of 1 pin(s) differ" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("MACRO x\n  PIN A\n    DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.1 ;\n  END A\nEND x\n",
     "expected 'ANTENNAGATEAREA AREA LAYER NAME ;'"),
    ("MACRO x\n  PIN A\n    DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.1x LAYER Metal1 ;\n  END A\nEND x\n",
     "expected 'ANTENNAGATEAREA AREA LAYER NAME ;'"),
    ("MACRO x\n  PIN A\n    USE SIGNAL ;\n  END A\nEND x\n", "x pin A has no DIRECTION"),
    ("MACRO x\n  PIN A\n    DIRECTION INPUT ;\n  END A\n", "macro x is not closed"),
    ("# nothing\n", "holds no MACRO"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    lef = tmp_path / "garbled.lef"
    lef.write_text(text)
    with pytest.raises(CrosspointError, match=re.escape(message)):
        antenna.read_lef(lef)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read LEF"):
        antenna.read_lef(tmp_path / "none.lef")


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(CrosspointError, match="no such file"):
        antenna.run(gds=str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(CrosspointError, match="cannot read"):
        antenna.run(gds=str(garbled))


def test_kit_report_is_the_same_from_another_kit_folder(tmp_path):
    (tmp_path / "ihp-sg13g2").symlink_to(PDK_ROOT / "ihp-sg13g2")
    _, here = antenna.run()
    _, there = antenna.run(pdk_root=str(tmp_path))
    assert there == here
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds" in there


def test_wrong_kit_fails():
    with pytest.raises(CrosspointError, match="unknown layer map: kit nokit"):
        antenna.run(gds=str(KIT_GDS), lef=str(KIT_LEF), kit="nokit")


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library(latch, flop, mux, layers):
    """{(cell, pin): PinArea} and {cell: ports} of the library cells as drawn."""
    areas, ports = {}, {}
    for canvas in (latch, flop, mux):
        ports[canvas.name] = cells.PORTS[canvas.name] + build.RAILS
        signal = [pin for pin, _, _ in cells.PORTS[canvas.name]]
        for pin, area in antenna.measure(canvas.cell.layout(), canvas.cell, layers, signal).items():
            areas[canvas.name, pin] = area
    return areas, ports


def test_library_special_pins(library):
    areas, _ = library
    # a transmission-gate data input: diffusion, no gate
    assert areas["MUX4C_X1", "A0"].gate_um2 == 0
    assert areas["MUX4C_X1", "A0"].diffusion_um2 > 0
    # an output that feeds its keeper and QN inverter: gate measured, none written
    assert areas["CFGLATCH_X1", "Q"].gate_um2 > 0
    assert antenna.written("OUTPUT", areas["CFGLATCH_X1", "Q"])[0] is None


def test_we_gate_area_against_a_hand_calculation(library):
    # CFGLATCH_X1 WE drives the write-enable inverter (PMOS 0.36 um, NMOS 0.30 um),
    # the input stage's NMOS clock device (0.30 um) and the keeper's PMOS clock
    # device (0.36 um), all 0.13 um long, as in its schematic
    areas, _ = library
    assert areas["CFGLATCH_X1", "WE"].gate_um2 == pytest.approx((0.36 + 0.30 + 0.30 + 0.36) * 0.13)


_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _si(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not found:
        raise ValueError(f"not a SPICE number: {text}")
    return float(found.group(1)) * _SCALE[found.group(2)]


def _devices(path):
    """(drain, gate, source, parameters) of every MOS device of an extracted netlist."""
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith(("X", "M")) or not words[5].startswith("sg13_lv_"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append((words[1], words[2], words[3], values))
    if not devices:
        pytest.fail(f"no MOS device read from {path}")
    return devices


def gate_w_l(path):
    """{gate net: sum of W x L x m in um2} over the MOS devices of an extracted netlist."""
    sums = {}
    for _, gate, _, values in _devices(path):
        area = _si(values["w"]) * _si(values["l"]) * float(values.get("m", 1)) * 1e12
        sums[gate] = sums.get(gate, 0.0) + area
    return sums


def drain_source_areas(path):
    """{net: sum of AD and AS in um2} over the MOS terminals on each net of an extracted netlist."""
    sums = {}
    for drain, _, source, values in _devices(path):
        for net, key in ((drain, "ad"), (source, "as")):
            sums[net] = sums.get(net, 0.0) + _si(values[key]) * 1e12
    return sums


@pytest.mark.parametrize("cell", ["CFGLATCH_X1", "CFGDFF_X1", "MUX4C_X1"])
def test_gate_area_equals_the_extracted_w_l(cell, library):
    sums = gate_w_l(netlist(cell, NETLISTS))
    areas, _ = library
    for pin, direction, _ in cells.PORTS[cell]:
        assert areas[cell, pin].gate_um2 == pytest.approx(sums.get(pin, 0.0), abs=1e-6), pin


@pytest.mark.parametrize("cell", ["CFGLATCH_X1", "CFGDFF_X1", "MUX4C_X1"])
def test_diffusion_area_equals_the_extracted_ad_as(cell, library):
    # Magic splits a region shared by two devices between them (each of
    # sg13g2_inv_2's fingers gets half of the shared drain), so the sum of AD
    # and AS over a net's terminals counts each region once
    sums = drain_source_areas(netlist(cell, NETLISTS))
    areas, _ = library
    for pin, direction, _ in cells.PORTS[cell]:
        assert areas[cell, pin].diffusion_um2 == pytest.approx(sums.get(pin, 0.0), abs=1e-6), pin


def test_a0_diffusion_against_a_hand_calculation(library):
    # MUX4C_X1 A0 contacts one end region of its NMOS (0.30 um wide) and one of
    # its PMOS (0.36 um wide), each 0.34 um long from the gate to the Activ end
    areas, _ = library
    assert areas["MUX4C_X1", "A0"].diffusion_um2 == pytest.approx((0.30 + 0.36) * 0.34)


# ----------------------------------------------------------------------------
# Read-back through OpenROAD
# ----------------------------------------------------------------------------

LEFS = [REPO / "lef" / f"{name}.lef" for name in ("CFGLATCH_X1", "CFGDFF_X1", "MUX4C_X1")]


def test_committed_lefs_read_back_equal_the_layout(library, tmp_path):
    areas, ports = library
    read = antenna.read_back(LEFS, tmp_path)
    assert antenna.read_back_differences(read, areas, ports) == []
    # and every signal pin carries at least one figure
    for (cell, pin), area in areas.items():
        assert read[cell, pin]["gate"] or read[cell, pin]["diffusion"], f"{cell} {pin}"


def planted(tmp_path, name, old, new, count=1):
    """A copy of a committed LEF with one edit, as a writer with a fault would write it."""
    text = (REPO / "lef" / f"{name}.lef").read_text()
    assert text.count(old) == count, f"{old!r} is not in {name}.lef {count} time(s)"
    path = tmp_path / f"{name}.lef"
    path.write_text(text.replace(old, new))
    return path


def test_read_back_catches_a_figure_on_another_pin(library, tmp_path):
    areas, ports = library
    d_gate = antenna.figure(areas["CFGLATCH_X1", "D"].gate_um2)
    we_gate = antenna.figure(areas["CFGLATCH_X1", "WE"].gate_um2)
    text = (REPO / "lef" / "CFGLATCH_X1.lef").read_text()
    swapped = (text.replace(f"ANTENNAGATEAREA {d_gate} ", "ANTENNAGATEAREA @ ")
               .replace(f"ANTENNAGATEAREA {we_gate} ", f"ANTENNAGATEAREA {d_gate} ")
               .replace("ANTENNAGATEAREA @ ", f"ANTENNAGATEAREA {we_gate} "))
    assert swapped != text
    (tmp_path / "lef").mkdir()
    path = tmp_path / "lef" / "CFGLATCH_X1.lef"
    path.write_text(swapped)
    read = antenna.read_back([path], tmp_path)
    found = antenna.read_back_differences(read, areas, {"CFGLATCH_X1": ports["CFGLATCH_X1"]})
    assert [line.split(":")[0] for line in found] == ["CFGLATCH_X1 D", "CFGLATCH_X1 WE"]


def test_read_back_catches_diffusion_written_as_gate(library, tmp_path):
    areas, ports = library
    figure = antenna.figure(areas["MUX4C_X1", "A0"].diffusion_um2)
    old = f"  PIN A0\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA {figure} LAYER Metal1 ;\n"
    new = (f"  PIN A0\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
           f"      ANTENNAGATEAREA {figure} LAYER Metal1 ;\n")
    path = planted(tmp_path, "MUX4C_X1", old, new)
    read = antenna.read_back([path], tmp_path)
    found = antenna.read_back_differences(read, areas, {"MUX4C_X1": ports["MUX4C_X1"]})
    assert len(found) == 2 and all(line.startswith("MUX4C_X1 A0: ") for line in found)


def read_entry(gate=(), diffusion=()):
    return {"gate": [[value, "Metal1"] for value in gate], "diffusion": [[value, "Metal1"] for value in diffusion]}


def test_read_back_differences_by_rule():
    areas = {("xp_cell", "A"): pin_area(0.1, 0, "A"), ("xp_cell", "Y"): pin_area(0.3, 0.5, "Y")}
    ports = {"xp_cell": [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER")]}
    good = {("xp_cell", "A"): read_entry(gate=[0.1]), ("xp_cell", "Y"): read_entry(diffusion=[0.5]),
            ("xp_cell", "VDD"): read_entry()}
    assert antenna.read_back_differences(good, areas, ports) == []

    just_past = {**good, ("xp_cell", "A"): read_entry(gate=[0.10006])}
    assert antenna.read_back_differences(just_past, areas, ports) == [
        "xp_cell A: OpenROAD reads gate area 0.10006, the layout gives 0.1"]
    gate_on_output = {**good, ("xp_cell", "Y"): read_entry(gate=[0.3], diffusion=[0.5])}
    assert len(antenna.read_back_differences(gate_on_output, areas, ports)) == 1
    rail = {**good, ("xp_cell", "VDD"): read_entry(diffusion=[0.5])}
    assert antenna.read_back_differences(rail, areas, ports) == ["xp_cell VDD: a rail pin with antenna figures"]
    missing = {key: value for key, value in good.items() if key != ("xp_cell", "Y")}
    assert antenna.read_back_differences(missing, areas, ports) == ["xp_cell Y: not in OpenROAD's database"]


def test_read_back_takes_paths_relative_to_the_caller(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    read = antenna.read_back([Path("lef") / "CFGLATCH_X1.lef"], tmp_path / "run")
    assert ("CFGLATCH_X1", "WE") in read


def test_read_back_without_openroad_or_lef_fails(tmp_path):
    with pytest.raises(CrosspointError, match="is not on PATH"):
        antenna.read_back(LEFS, tmp_path, openroad="xp-no-openroad")
    with pytest.raises(CrosspointError, match="no LEF at"):
        antenna.read_back([tmp_path / "none.lef"], tmp_path)


def test_read_back_without_flow_home_takes_the_makefile_default(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    makefile = (REPO / "Makefile").read_text()
    assert re.search(rf"(?m)^export FLOW_HOME\s+\?= {re.escape(antenna.FLOW_HOME)}$", makefile)

    read = antenna.read_back([REPO / "lef" / "CFGLATCH_X1.lef"], tmp_path)

    assert [(round(area, 4), layer) for area, layer in read["CFGLATCH_X1", "WE"]["gate"]] == [(0.1716, "Metal1")]


def test_read_back_with_a_flow_home_without_the_platform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(CrosspointError, match=r"flow folder .*flow \(FLOW_HOME\) holds no SG13G2 platform"):
        antenna.read_back(LEFS, tmp_path)


def test_read_back_of_a_garbled_lef_fails(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("MACRO x\n  PIN A\n    DIRECTION INPUT ;\n    ANTENNAGATEAREA zero LAYER Metal1 ;\n")
    with pytest.raises(CrosspointError, match="OpenROAD did not read the LEFs back"):
        antenna.read_back([lef], tmp_path)


# ----------------------------------------------------------------------------
# Fixed block: a long Metal2 wire into CFGLATCH_X1 WE
# ----------------------------------------------------------------------------

def check_antennas(lef, folder):
    """OpenROAD's check_antennas on the fixed block with one cell LEF; its output."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    environment = dict(os.environ, TECH_LEF=str(antenna.platform_tech_lef()), CELL_LEF=str(lef),
                       BLOCK_DEF=str(BLOCK / "block.def"))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(BLOCK / "check.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "check_antennas.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = re.findall(r"Found (\d+) (net|pin) violations", done.stdout)
    assert len(counts) == 2, f"no violation counts in the check_antennas output:\n{done.stdout}"
    return done.stdout, {kind: int(count) for count, kind in counts}


def test_block_via_lands_on_the_we_pin():
    from crosspoint.pinaccess import read_macros

    text = (BLOCK / "block.def").read_text()
    place = re.search(r"u0 CFGLATCH_X1 \+ FIXED \( (\d+) (\d+) \) N", text)
    route = re.search(r"\( (\d+) (\d+) \) \( (\d+) \* \) Via1_XX ;", text)
    assert place and route
    x = int(route.group(3)) - int(place.group(1))
    y = int(route.group(2)) - int(place.group(2))
    # Via1_XX's Metal1 is 290 x 210 nm about its centre
    shapes = read_macros(REPO / "lef" / "CFGLATCH_X1.lef")["CFGLATCH_X1"].pins["WE"]["Metal1"]
    assert any(left <= x - 145 and x + 145 <= right and bottom <= y - 105 and y + 105 <= top
               for left, bottom, right, top in shapes)


def test_block_reports_we_with_the_antenna_data(tmp_path):
    output, counts = check_antennas(REPO / "lef" / "CFGLATCH_X1.lef", tmp_path)
    assert counts == {"net": 1, "pin": 1}
    assert "Pin:   u0/WE (CFGLATCH_X1)" in output
    assert "(Cumulative area) (VIOLATED)" in output


def test_block_reports_nothing_without_the_antenna_data(tmp_path):
    text = (REPO / "lef" / "CFGLATCH_X1.lef").read_text()
    stripped = "".join(line for line in text.splitlines(keepends=True) if not line.strip().startswith("ANTENNA"))
    assert stripped != text
    lef = tmp_path / "CFGLATCH_X1.lef"
    lef.write_text(stripped)
    output, counts = check_antennas(lef, tmp_path)
    assert counts == {"net": 0, "pin": 0}
    assert "VIOLATED" not in output
