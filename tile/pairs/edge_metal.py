# ============================================================================
# edge_metal.py : kit cells ranked by signal Metal1 edge distance
# ============================================================================

import argparse
import sys
from pathlib import Path

from crosspoint.errors import CrosspointError
from crosspoint.pinaccess import KIT_LEF, kit_path, read_macros


# ----------------------------------------------------------------------------
# edge distance
# ----------------------------------------------------------------------------

def metal1_shapes(macro):
    """(owner, box) of every signal pin and OBS Metal1 shape, in nm."""
    shapes = []
    for pin in macro.signal_pins():
        shapes.extend((pin, box) for box in macro.pins[pin].get("Metal1", []))
    shapes.extend(("OBS", box) for box in macro.obstructions.get("Metal1", []))
    return shapes


def edge_gaps(macro):
    """{side: (gap in nm, owner)} of the Metal1 nearest each side edge."""
    sides = {}
    for owner, (left, _bottom, right, _top) in metal1_shapes(macro):
        for side, gap in (("left", left), ("right", macro.width - right)):
            if side not in sides or gap < sides[side][0]:
                sides[side] = (gap, owner)
    return sides


def load(paths):
    """Macros of the LEF files; a reading error ends the script."""
    macros = {}
    try:
        for path in paths:
            macros.update(read_macros(path))
    except CrosspointError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    return macros


def main():
    parser = argparse.ArgumentParser(description="Rank kit cells by edge distance.")
    parser.add_argument("--lef", type=Path, default=None, help="default: the kit's cell LEF")
    parser.add_argument("--count", type=int, default=10)
    arguments = parser.parse_args()

    if arguments.lef is None:
        try:
            arguments.lef = kit_path(KIT_LEF)
        except CrosspointError as error:
            sys.exit(f"edge_metal: {error}")

    ranking = []
    for name, macro in load([arguments.lef]).items():
        sides = edge_gaps(macro)
        if sides:
            side, (gap, owner) = min(sides.items(), key=lambda item: item[1][0])
            ranking.append((gap, name, side, owner))
    if not ranking:
        sys.exit(f"edge_metal: no Metal1 signal shapes in {arguments.lef}")
    ranking.sort()

    print(f"{'cell':<24} {'gap (um)':>8}  {'side':<5}  shape")
    for gap, name, side, owner in ranking[: arguments.count]:
        print(f"{name:<24} {gap / 1000:>8.3f}  {side:<5}  {owner}")


if __name__ == "__main__":
    main()
