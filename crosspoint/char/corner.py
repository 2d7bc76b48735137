# ============================================================================
# corner.py : one corner's characterisation, run as its own process
# ============================================================================

import argparse
import json
import os
import sys
import time
from pathlib import Path

from crosspoint import extracted
from crosspoint.char import cells as library
from crosspoint.char.bench import Bench
from crosspoint.char.corners import RESULTS
from crosspoint.char.corners import corner as find_corner
from crosspoint.char.ngspice import Session
from crosspoint.errors import CrosspointError

# profile rows in this order; leakage counts operating points, the rest transients
KINDS = ("delay and slew", "three-state disable", "side states", "setup and hold", "pulse width",
         "early-data references", "pin capacitance", "input energy", "leakage", "other")


def profile_lines(corner_name, cell, profile):
    """char.log rows of one cell's profile: runs and ngspice seconds of each kind of measurement."""
    unknown = set(profile) - set(KINDS)
    if unknown:
        raise CrosspointError(f"{cell} profile at {corner_name}: unknown kind {', '.join(sorted(unknown))}")
    return [f"{corner_name}: {cell}: profile {kind:<22} {profile[kind]['runs']:>5} "
            f"{'operating points' if kind == 'leakage' else 'transients':<16} {profile[kind]['seconds']:7.1f} s"
            for kind in KINDS if kind in profile]


def characterise(corner_name, names, netlists, folder, pdk_root):
    """{cell: measured tables} of every named cell, in one ngspice session."""
    corner = find_corner(corner_name, pdk_root)
    names = library.known(names)
    try:
        paths = {name: extracted.netlist(name, netlists) for name in names}
    except CrosspointError as error:
        raise CrosspointError(f"{error} (corner {corner_name})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(pdk_root, folder / "ngspice.log")
    found = {}
    try:
        for name in names:
            procedure, view = library.CELLS[name]
            begun = time.monotonic()
            try:
                bench = Bench(session, name, paths[name], view["inputs"], view["outputs"], corner, folder)
                found[name] = procedure(bench, corner)
            except CrosspointError as error:
                if str(error).startswith(name):
                    raise
                raise CrosspointError(f"{name} bench at {corner_name}: {error}") from None
            print(f"{corner_name}: {name}: {bench.transients} transients, "
                  f"{time.monotonic() - begun:.0f} s", flush=True)
            print("\n".join(profile_lines(corner_name, name, bench.profile)), flush=True)
    finally:
        session.close()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crosspoint.char.corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    result = Path(args.folder) / RESULTS
    result.unlink(missing_ok=True)
    try:
        found = characterise(args.corner, args.cells.split(","), args.netlists, args.folder, args.pdk_root)
    except CrosspointError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result.write_text(json.dumps(found, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
