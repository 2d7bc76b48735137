# ============================================================================
# merge.py : merge per-cell GDS files into one library GDS
# ============================================================================

import sys

import klayout.db as kdb

from crosspoint.errors import CrosspointError


def merge(out, inputs):
    if not inputs:
        raise CrosspointError("no GDS file to merge")
    merged = kdb.Layout()
    merged.dbu = 0.001
    for path in inputs:
        part = kdb.Layout()
        try:
            part.read(str(path))
        except RuntimeError as error:
            raise CrosspointError(f"cannot read {path}: {error}") from None
        for cell in part.each_cell():
            if merged.has_cell(cell.name):
                raise CrosspointError(f"cell {cell.name} of {path} is already in the merged library")
        for top in part.top_cells():
            target = merged.create_cell(top.name)
            target.copy_tree(top)
    merged.write(str(out))
    return [cell.name for cell in merged.top_cells()]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2:
        print("usage: python -m crosspoint.merge OUT.gds IN.gds...", file=sys.stderr)
        return 2
    try:
        names = merge(args[0], args[1:])
    except CrosspointError as error:
        print(f"crosspoint merge: error: {error}", file=sys.stderr)
        return 1
    print(f"crosspoint merge: {args[0]} holds {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
