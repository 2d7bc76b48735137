# ============================================================================
# build.py : crosspoint build, GDS and LEF of named cells
# ============================================================================

import os
from pathlib import Path

from crosspoint.errors import CrosspointError

RAILS = [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
KIT = "ihp-sg13g2"


def parse_cells(text, known):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise CrosspointError("no cell named; give --cells NAME[,NAME...]")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrosspointError(f"unknown cell {', '.join(unknown)}; the library has {', '.join(sorted(known))}")
    return list(dict.fromkeys(names))


def writable_folder(out):
    """Refuse an output folder that cannot be made or written, before drawing."""
    path = Path(out)
    probe = path
    while not probe.exists():
        if probe.parent == probe:
            break
        probe = probe.parent
    if not probe.is_dir():
        raise CrosspointError(f"cannot write to {out}: {probe} is not a folder")
    if not os.access(probe, os.W_OK | os.X_OK):
        raise CrosspointError(f"cannot write to {out}: {probe} is not writable")
    return path


def lef_text(canvas, ports, site, pdk_root=None):
    """LEF of a drawn cell, with the antenna areas of its signal pins measured in its layout."""
    from crosspoint import antenna, esd
    from crosspoint.views import lef

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosspointError("PDK_ROOT is not set")
    cell = canvas.cell
    areas = antenna.measure(cell.layout(), cell, esd.layer_map(KIT, pdk_root),
                            [port[0] for port in ports])
    return lef.abstract(cell, canvas.layers, site, ports, RAILS, areas)


def run(cells_text, out):
    from crosspoint import cells

    names = parse_cells(cells_text, cells.GENERATORS)
    folder = writable_folder(out)
    template = cells.load_template()

    # draw every cell before anything is written
    drawn = {name: cells.GENERATORS[name](template) for name in names}

    from crosspoint.views import lef

    for name, canvas in drawn.items():
        gds = folder / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        canvas.write(gds)
        text = lef_text(canvas, cells.PORTS[name], template["site"])
        lef.write(folder / "lef" / f"{name}.lef", text)
        print(f"crosspoint build: {name} {canvas.figures['width_um']:.2f} um wide, "
              f"{canvas.figures['area_um2']} um2, {gds}")
    print(f"crosspoint build: layers from {drawn[names[0]].source}")
