# ============================================================================
# corner.py : one corner's characterisation, run as its own process
# ============================================================================

import argparse
import json
import os
import sys
import time
from pathlib import Path

from crosspoint.char import cells as library
from crosspoint.char.bench import Bench
from crosspoint.char.corners import RESULTS
from crosspoint.char.corners import corner as find_corner
from crosspoint.char.ngspice import Session
from crosspoint.errors import CrosspointError


def characterise(corner_name, names, netlists, folder, pdk_root):
    """{cell: measured tables} of every named cell, in one ngspice session."""
    corner = find_corner(corner_name, pdk_root)
    names = library.known(names)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    session = Session(pdk_root, folder / "ngspice.log")
    found = {}
    try:
        for name in names:
            procedure, view = library.CELLS[name]
            netlist = Path(netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise CrosspointError(f"{name} netlist at {corner_name}: no extracted netlist {netlist} "
                                      f"(signoff extract signoff/crosspoint.toml {name} writes it)")
            begun = time.monotonic()
            try:
                bench = Bench(session, name, netlist, view["inputs"], view["outputs"], corner, folder)
                found[name] = procedure(bench, corner)
            except CrosspointError as error:
                if str(error).startswith(name):
                    raise
                raise CrosspointError(f"{name} bench at {corner_name}: {error}") from None
            print(f"{corner_name}: {name}: {bench.transients} transients, "
                  f"{time.monotonic() - begun:.0f} s", flush=True)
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
