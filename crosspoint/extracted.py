# ============================================================================
# extracted.py : netlists written by the extraction step
# ============================================================================

from pathlib import Path

from crosspoint.errors import CrosspointError

FOLDER = Path("build/extracted")
STEP = "make extract"


def missing(what):
    """The error for a netlist that is not there, what saying which, naming the step that writes it."""
    return CrosspointError(f"{what}; the extraction step, {STEP}, writes it")


def netlist(cell, folder=FOLDER):
    """folder/CELL.spice, which the extraction step writes before any stage reads it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise missing(f"{cell}: no extracted netlist {path}")
    return path
