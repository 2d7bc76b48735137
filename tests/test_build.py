# ============================================================================
# test_build.py : crosspoint build, outputs and refused inputs
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from crosspoint import cli, merge

REPO = Path(__file__).resolve().parent.parent


def run(*argv):
    return cli.main(list(argv))


@pytest.mark.parametrize("names, message", [
    ("NOCELL", "unknown cell"),
    ("CFGLATCH_X1,NOCELL", "unknown cell"),
    ("cfglatch_x1", "unknown cell"),
    ("", "no cell named"),
    (",", "no cell named"),
    (" , ", "no cell named"),
])
def test_bad_cell_list_refused_and_nothing_written(tmp_path, capsys, names, message):
    out = tmp_path / "build"
    assert run("build", "--cells", names, "--out", str(out)) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_unwritable_folder_refused(tmp_path, capsys):
    blocker = tmp_path / "file.txt"
    blocker.write_text("a file, not a folder\n")
    assert run("build", "--cells", "CFGLATCH_X1", "--out", str(blocker / "build")) == 1
    assert "is not a folder" in capsys.readouterr().err
    assert blocker.read_text() == "a file, not a folder\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file.txt"]


LABELS = {
    "CFGLATCH_X1": {"D", "WE", "Q", "QN", "VDD", "VSS"},
    "MUX4C_X1": {"A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"},
    "TBUFC_X2": {"A", "EN", "Z", "VDD", "VSS"},
}


def test_build_writes_gds_and_lef_equal_to_committed(tmp_path):
    out = tmp_path / "build"
    assert run("build", "--cells", ",".join(LABELS), "--out", str(out)) == 0
    for name, expected in LABELS.items():
        gds = out / "gds" / f"{name}.gds"
        lef = out / "lef" / f"{name}.lef"
        assert lef.read_text() == (REPO / "lef" / f"{name}.lef").read_text(), name

        layout = kdb.Layout()
        layout.read(str(gds))
        assert [cell.name for cell in layout.top_cells()] == [name]
        top = layout.top_cells()[0]
        texts = {shape.text_string for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text()}
        assert texts == expected

    gds = out / "gds" / "CFGLATCH_X1.gds"
    merged = tmp_path / "cells.gds"
    assert merge.main([str(merged), str(gds), str(out / "gds" / "MUX4C_X1.gds")]) == 0
    assert merge.main([str(tmp_path / "twice.gds"), str(gds), str(gds)]) == 1
    assert merge.main([str(tmp_path / "none.gds"), str(tmp_path / "missing.gds")]) == 1


def test_esdcheck_knows_the_cells_without_the_generators():
    program = ("import sys; from crosspoint import esd; "
               "print(' '.join(esd.library_cells()), 'crosspoint.cells' in sys.modules)")
    done = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    assert done.stdout.split() == ["CFGDFF_X1", "CFGLATCH_X1", "MUX4C_X1", "TBUFC_X2", "False"]


def test_generators_draw_the_named_cells():
    from crosspoint import cells, names

    assert tuple(cells.GENERATORS) == tuple(cells.PORTS) == names.CELLS

