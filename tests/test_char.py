# ============================================================================
# test_char.py : crosspoint char refusals and its run folders
# ============================================================================

import os
import shutil
from pathlib import Path

import pytest

from crosspoint import char
from crosspoint.char import corner
from crosspoint.errors import CrosspointError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "char"
TYPICAL = "crosspoint_typ_1p20V_25C.lib"
SLOW = "crosspoint_slow_1p08V_125C.lib"
REPORT = "pin_capacitance.txt"


def _run(tmp_path, corners, cells, netlists, merge=False):
    return char.run(corners, cells, lib_dir=tmp_path / "lib", netlists=netlists, folder=tmp_path / "run",
                    lef_dir=ROOT / "lef", merge=merge)


def _committed_copy(tmp_path, names=(TYPICAL, SLOW, REPORT)):
    (tmp_path / "lib").mkdir()
    for name in names:
        shutil.copy(ROOT / "lib" / name, tmp_path / "lib" / name)
    return {name: (tmp_path / "lib" / name).read_bytes() for name in names}


# ----------------------------------------------------------------------------
# Refused before any simulation
# ----------------------------------------------------------------------------

def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(CrosspointError, match="unknown corner 'nocorner'"):
        _run(tmp_path, ["typ", "nocorner"], ["CFGLATCH_X1"], tmp_path)
    assert not (tmp_path / "lib").exists()


def test_cell_not_in_library_is_refused(tmp_path):
    with pytest.raises(CrosspointError, match="not a cell of the library: NOCELL_X1"):
        _run(tmp_path, ["typ"], ["CFGLATCH_X1", "NOCELL_X1"], tmp_path)
    assert not (tmp_path / "lib").exists()


def test_no_corner_is_refused(tmp_path):
    with pytest.raises(CrosspointError, match="no corner"):
        _run(tmp_path, [], ["CFGLATCH_X1"], tmp_path)


def test_merge_needs_the_committed_liberty(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read Liberty"):
        _run(tmp_path, ["typ"], ["CFGLATCH_X1"], tmp_path, merge=True)


def test_merge_needs_the_committed_pin_capacitance_report(tmp_path):
    before = _committed_copy(tmp_path, (TYPICAL, SLOW))

    with pytest.raises(CrosspointError, match="cannot read the pin capacitance report"):
        _run(tmp_path, ["typ"], ["CFGLATCH_X1"], tmp_path, merge=True)
    assert {name: (tmp_path / "lib" / name).read_bytes() for name in before} == before


# ----------------------------------------------------------------------------
# Refused by a corner process; no Liberty written, committed files unchanged
# ----------------------------------------------------------------------------

def test_missing_netlist_names_the_extraction_step(tmp_path):
    before = _committed_copy(tmp_path)
    (tmp_path / "empty").mkdir()

    with pytest.raises(CrosspointError, match="CFGLATCH_X1: no extracted netlist .*; the extraction step, "
                                              "make extract, writes it"):
        _run(tmp_path, ["typ"], ["CFGLATCH_X1"], tmp_path / "empty", merge=True)

    assert not (tmp_path / "run").exists()
    assert {name: (tmp_path / "lib" / name).read_bytes() for name in before} == before


def test_corner_process_without_its_netlist_names_the_step_and_corner(tmp_path):
    with pytest.raises(CrosspointError, match=r"MUX4C_X1: no extracted netlist .*make extract, writes it "
                                              r"\(corner slow\)"):
        corner.characterise("slow", ["MUX4C_X1"], tmp_path, tmp_path / "run", os.environ["PDK_ROOT"])


def test_failed_measure_names_cell_arc_and_corner(tmp_path):
    before = _committed_copy(tmp_path)

    with pytest.raises(CrosspointError) as raised:
        _run(tmp_path, ["typ", "slow"], ["CFGLATCH_X1"], FIXTURES / "stuck", merge=True)

    text = str(raised.value)
    assert "CFGLATCH_X1 D to Q at typ" in text
    assert "CFGLATCH_X1 D to Q at slow" in text
    assert "Q should settle at 1" in text
    assert {name: (tmp_path / "lib" / name).read_bytes() for name in before} == before


def test_netlist_ngspice_cannot_load_names_cell_and_corner(tmp_path):
    with pytest.raises(CrosspointError) as raised:
        _run(tmp_path, ["typ"], ["CFGLATCH_X1"], FIXTURES / "garbled")

    assert "CFGLATCH_X1 bench at typ: ngspice" in str(raised.value)
    assert not list((tmp_path / "lib").glob("*.lib"))


class _Finished:
    def wait(self):
        return 0


@pytest.mark.parametrize("text, message", [
    ('{"CFGLATCH_X1": {"timing": [', "missing or unreadable"),
    ('{"MUX4C_X1": {}}', "no result for CFGLATCH_X1"),
], ids=["garbled", "cell missing"])
def test_unusable_corner_results_are_refused(tmp_path, text, message):
    folder = tmp_path / "typ"
    folder.mkdir()
    (folder / "results.json").write_text(text)
    log = open(folder / "char.log", "w")

    with pytest.raises(CrosspointError, match=message):
        char.finish_corner("typ", _Finished(), log, folder, ["CFGLATCH_X1", "MUX4C_X1"])
