# ============================================================================
# test_pairs.py : route report gate and netlist check of the pairs block
# ============================================================================

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
PAIRS      = REPOSITORY / "tile" / "pairs"
FIXTURES   = Path(__file__).resolve().parent / "fixtures" / "pairs"
PYTHON     = REPOSITORY / "build" / "venv" / "bin" / "python"

INPUTS = {
    "log":       FIXTURES / "route_clean.txt",
    "drc":       FIXTURES / "drc_clean.txt",
    "check":     FIXTURES / "check_clean.txt",
    "instances": FIXTURES / "instances.txt",
    "lef":       FIXTURES / "cell.lef",
}


def load_module(name):
    """A script of tile/pairs imported by path, with its folder on the path."""
    sys.path.insert(0, str(PAIRS))
    try:
        spec = importlib.util.spec_from_file_location(name, PAIRS / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(PAIRS))
    return module


route_report = load_module("route_report")
netlist      = load_module("netlist")

SELF_KINDS = ["same", "flipped", "facing", "away"]


def run_report(folder, *flags, **changes):
    """Exit status, report text and stderr of route_report.py on the fixtures."""
    inputs = {**INPUTS, **changes}
    output = folder / "route_report.txt"
    command = [str(PYTHON), "-B", str(PAIRS / "route_report.py")]
    for name, path in inputs.items():
        command += [f"--{name}", str(path)]
    command += [
        "--lef-source", "fixture",
        "--seconds",    "1",
        "--cores",      "1",
        "--seed",       "1",
        "--command",    "test_pairs.py",
        "--output",     str(output),
        *flags,
    ]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    report = output.read_text() if output.is_file() else None
    return result.returncode, report, result.stderr


def run_netlist(*options):
    command = [str(PYTHON), "-B", str(PAIRS / "netlist.py"), "--check", *options]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# route report gate
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flags, end", [((), "synthesis copy to fill"), (("--finish",), "synthesis copy to finish")])
def test_flow_end_is_named(tmp_path, flags, end):
    status, report, errors = run_report(tmp_path, *flags)
    assert status == 0, errors
    assert end in report
    assert ("then finish (6_final.odb, 6_final.gds)" in report) == bool(flags)


def test_clean_route_passes(tmp_path):
    status, report, errors = run_report(tmp_path)
    assert status == 0, errors
    assert "Result      pass" in report
    assert "Final count: 0 in the route log, 0 in drc_clean.txt." in report
    assert report.rstrip().endswith("every group pin is on a net with two or more terminals")


FAILING = {
    "violations left in the route log": (
        {"log": FIXTURES / "route_three.txt"},
        ["the route log ends with 3 violations"]),
    "DRC report against a clean log": (
        {"drc": FIXTURES / "drc_three.txt"},
        ["drc_three.txt lists 3 violations", "the route log gives 0 violations and drc_three.txt 3"]),
    "log without iteration": (
        {"log": FIXTURES / "route_none.txt"},
        ["no detail-route iterations"]),
    "log cut off mid-route": (
        {"log": FIXTURES / "route_skipped.txt"},
        ["the last detail route in the route log does not complete"]),
    "broken abutment": (
        {"check": FIXTURES / "check_broken.txt"},
        ["does not end with 'every abutment holds'"]),
}


@pytest.mark.parametrize("case", sorted(FAILING))
def test_failing_inputs(case, tmp_path):
    changes, messages = FAILING[case]
    status, report, errors = run_report(tmp_path, **changes)
    assert status != 0
    assert "Result      fail" in report
    for message in messages:
        assert message in errors


@pytest.mark.parametrize("name", ["log", "drc", "check", "instances", "lef"])
def test_missing_input_fails(tmp_path, name):
    stale = tmp_path / "route_report.txt"
    stale.write_text("Result      pass\n")
    status, report, errors = run_report(tmp_path, **{name: tmp_path / "missing.txt"})
    assert status != 0
    assert "missing.txt" in errors
    assert report.splitlines()[2] == "Result      fail"


def test_garbled_drc_report_fails(tmp_path):
    garbled = tmp_path / "drc.txt"
    garbled.write_text("\x00\x17 routing aborted\n")
    status, _, errors = run_report(tmp_path, drc=garbled)
    assert status != 0
    assert "cannot read" in errors


# ----------------------------------------------------------------------------
# parsers
# ----------------------------------------------------------------------------

def test_skipped_iterations():
    runs, complete = route_report.read_iterations(FIXTURES / "route_skipped.txt")
    assert len(runs) == 1 and not complete
    run = runs[0]
    assert len(run) == 16
    assert run[0]  == (0,  "optimization",   289)
    assert run[6]  == (6,  "stubborn tiles", 29)
    assert run[-1] == (15, "guides tiles",   29)
    assert [entry for entry in run if entry[1] == "skipped"] == [
        (9,  "skipped", None),
        (12, "skipped", None),
        (13, "skipped", None),
        (14, "skipped", None),
    ]
    rows = route_report.collapse_skipped(run)
    assert [row for row in rows if row[2] == "skipped"] == [(9, 9, "skipped", None), (12, 14, "skipped", None)]
    assert route_report.final_count(runs) == 29


def test_drc_entry():
    first = route_report.read_violations(FIXTURES / "drc_three.txt")[0]
    assert first == {
        "type":    "Metal Spacing",
        "sources": ["net:mux_same_1_left_x", "net:shared_a2"],
        "box":     (50.79, 39.695, 50.925, 39.985),
        "layer":   "Metal1",
    }


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def test_netlist_check_passes():
    result = run_netlist()
    assert result.returncode == 0, result.stderr


def test_netlist_check_fails_on_altered_copy(tmp_path):
    original = (PAIRS / "pairs.v").read_text()
    altered = original.replace(".D  (shared_d)", ".D  (shared_a0)", 1)
    assert altered != original
    copy = tmp_path / "pairs.v"
    copy.write_text(altered)
    result = run_netlist("--output", str(copy))
    assert result.returncode != 0
    assert "out of date" in result.stderr


# ----------------------------------------------------------------------------
# group table
# ----------------------------------------------------------------------------

def test_table_covers_every_cell():
    groups = [group for group, _row, _site, _orientations in netlist.read_table(netlist.TABLE)]
    for cell in netlist.LIBRARY:
        for kind in SELF_KINDS:
            phases = sorted(int(group.rsplit("_", 1)[1]) for group in groups
                            if group.startswith(f"{cell}_{kind}_"))
            assert phases == list(range(7)), f"{cell}_{kind}"
        for kind in netlist.KIT:
            assert any(group.startswith(f"{cell}_{kind}_") for group in groups), f"{cell}_{kind}"


def test_cell_lists_agree():
    cells = set(netlist.LIBRARY.values())
    run = re.search(r"^cells=\(([^)]*)\)", (PAIRS / "run.sh").read_text(), re.M)
    config = re.search(r"^PAIRS_CELLS\s*\?=(.*)$", (PAIRS / "config.mk").read_text(), re.M)
    assert run and config
    assert set(run.group(1).split()) == cells
    assert set(config.group(1).split()) == cells
    check = (PAIRS / "check_pairs.tcl").read_text()
    for cell in cells:
        assert cell in check


def load_macros():
    macros = netlist.read_macros(netlist.kit_path(netlist.KIT_LEF))
    for path in netlist.LEFS:
        macros.update(netlist.read_macros(path))
    return macros


# One net on both sides of the away edge: D of both flops on shared_d, or EN
# of both track drivers on shared_en_left. The same pair keeps other pins there.
FACING = {
    "dff":  ("D",  "shared_d",       ("dff_away_0",  34, 228), ("dff_same_0",  0, 228)),
    "tbuf": ("EN", "shared_en_left", ("tbuf_away_0",  8, 242), ("tbuf_same_0", 4, 242)),
}


@pytest.mark.parametrize("cell", sorted(FACING))
def test_facing_check_finds_a_shared_net(monkeypatch, cell):
    pin, net, (away, away_row, away_site), (same, same_row, same_site) = FACING[cell]
    original = netlist.self_pair

    def shared(name):
        pair = original(name)
        if name == cell:
            pair[1][2][pin] = net
        return pair

    monkeypatch.setattr(netlist, "self_pair", shared)
    with pytest.raises(SystemExit, match=f"face each other on {net}"):
        netlist.check_facing([(away, away_row, away_site, ["MY", "R0"])], load_macros())
    netlist.check_facing([(same, same_row, same_site, ["R0", "R0"])], load_macros())


def test_track_drivers_never_share_a_net():
    drivers = {}
    for group, _row, _site, orientations in netlist.read_table(netlist.TABLE):
        for name, master, _orientation, pins in netlist.instances_of(group, orientations):
            if master == "TBUFC_X2":
                drivers.setdefault(pins["Z"], []).append(name)
    # two in each of the 28 self pairs, one in each of the 6 kit groups
    assert len(drivers) == 28 * 2 + 6
    assert all(len(names) == 1 for names in drivers.values())


def test_two_track_drivers_on_one_net_fail(monkeypatch):
    original = netlist.self_pair

    def joined(cell):
        pair = original(cell)
        if cell == "tbuf":
            pair[1][2]["Z"] = "@left_z"
        return pair

    monkeypatch.setattr(netlist, "self_pair", joined)
    placed = netlist.instances_of("tbuf_same_0", ["R0", "R0"])
    with pytest.raises(SystemExit, match="tbuf_same_0_left_z is driven by tbuf_same_0_left/Z and tbuf_same_0_right/Z"):
        netlist.classify_nets(placed)


def test_separation_check_finds_touching_groups():
    macros = load_macros()
    apart = [("dff_same_6", 0, 192, ["R0", "R0"]), ("dff_same_0", 0, 229, ["R0", "R0"])]
    netlist.check_separation(apart, macros)
    touching = [("dff_same_6", 0, 192, ["R0", "R0"]), ("dff_same_0", 0, 228, ["R0", "R0"])]
    with pytest.raises(SystemExit, match="touch or overlap in row 0"):
        netlist.check_separation(touching, macros)
