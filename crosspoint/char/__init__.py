# ============================================================================
# __init__.py : crosspoint char, Liberty of the library at its corners
# ============================================================================

import json
import os
import subprocess
import sys
import time
from pathlib import Path

from crosspoint import extracted
from crosspoint.char import cells as library
from crosspoint.char import liberty, pins
from crosspoint.char.corners import CORNERS, RESULTS
from crosspoint.char.corners import corner as find_corner
from crosspoint.errors import CrosspointError

ROOT = Path(__file__).resolve().parents[2]


def start_corner(name, names, netlists, folder, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULTS).unlink(missing_ok=True)
    command = [sys.executable, "-m", "crosspoint.char.corner", "--corner", name, "--cells", ",".join(names),
               "--netlists", str(netlists), "--folder", str(folder), "--pdk-root", str(pdk_root)]
    log = open(folder / "char.log", "w")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment), log


def finish_corner(name, process, log, folder, names):
    status = process.wait()
    log.close()
    said = (folder / "char.log").read_text()
    print("".join(f"  {line}\n" for line in said.splitlines() if not line.startswith("error:")), end="")
    if status:
        wrong = [line.removeprefix("error: ") for line in said.splitlines() if line.startswith("error:")]
        raise CrosspointError(wrong[-1] if wrong else f"corner {name} stopped with status {status}; see {folder}/char.log")
    try:
        found = json.loads((folder / RESULTS).read_text())
    except (OSError, ValueError):
        raise CrosspointError(f"corner {name}: {folder / RESULTS} is missing or unreadable") from None
    missing = [cell for cell in names if cell not in found]
    if missing:
        raise CrosspointError(f"corner {name}: no result for {', '.join(missing)}")
    return found


def run(corners, names=None, lib_dir="build/lib", netlists=extracted.FOLDER, folder="build/char", lef_dir="lef",
        pdk_root=None, merge=False):
    """Characterise the cells at every corner; write Liberty only when all corners succeeded.

    The netlists are those of the extraction step, read and never written
    here.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosspointError("PDK_ROOT is not set")
    if not corners:
        raise CrosspointError("no corner given")
    chosen = [find_corner(name, pdk_root) for name in dict.fromkeys(corners)]
    names = library.known(names or list(library.CELLS))
    areas = {name: liberty.lef_area(Path(lef_dir) / f"{name}.lef", name) for name in names}
    bases, kept = {}, []
    if merge:
        for corner in chosen:
            bases[corner.name] = liberty.read(Path(lib_dir) / f"{corner.library}.lib")
        kept = pins.read(Path(lib_dir) / pins.NAME)
    for name in names:
        extracted.netlist(name, netlists)

    begun = time.monotonic()
    running = {corner.name: start_corner(corner.name, names, netlists, Path(folder) / corner.name, pdk_root)
               for corner in chosen}
    results, failures = {}, []
    for name, (process, log) in running.items():
        try:
            results[name] = finish_corner(name, process, log, Path(folder) / name, names)
        except CrosspointError as error:
            failures.append(str(error))
    if failures:
        raise CrosspointError("; ".join(failures) + " (no Liberty written)")
    seconds = time.monotonic() - begun

    written = []
    groups = {}
    for corner in chosen:
        made = [liberty.cell(name, library.CELLS[name][1], results[corner.name][name], areas[name]) for name in names]
        group = liberty.merge(bases[corner.name], made, list(library.CELLS)) if merge else liberty.library(corner)
        if not merge:
            group.groups += made
        groups[corner.name] = group
    for corner in chosen:
        path = Path(lib_dir) / f"{corner.library}.lib"
        liberty.write(path, groups[corner.name])
        written.append(path)
    written.append(pins.write(Path(lib_dir) / pins.NAME, results, list(CORNERS), names, list(library.CELLS),
                              kept))

    counts = {name: sum(results[name][cell]["counts"]["transients"] for cell in names) for name in results}
    return {"written": written, "seconds": seconds, "transients": counts, "cores": len(os.sched_getaffinity(0)),
            "results": results}
