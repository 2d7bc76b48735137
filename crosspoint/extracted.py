# ============================================================================
# extracted.py : netlists written by the extraction step
# ============================================================================

from pathlib import Path

from crosspoint.errors import CrosspointError

FOLDER = Path("build/extracted")
STEP = "make extract"


def netlist(cell, folder=FOLDER):
    """folder/CELL.spice, which the extraction step writes before any stage reads it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CrosspointError(f"{cell}: no extracted netlist {path}; the extraction step, {STEP}, writes it")
    return path
