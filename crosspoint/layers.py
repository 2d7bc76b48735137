# ============================================================================
# layers.py : SG13G2 drawing layers for the generators
# ============================================================================

import argparse
import hashlib
import importlib.metadata
import importlib.util
import json
import os
import sys
from pathlib import Path

from crosspoint.errors import CrosspointError

# ihp-gdsfactory attribute names of the layers the cells use
IHP_NAMES = {
    "Activ":       "Activdrawing",
    "GatPoly":     "GatPolydrawing",
    "Cont":        "Contdrawing",
    "Metal1":      "Metal1drawing",
    "Metal1.pin":  "Metal1pin",
    "Metal1.text": "Metal1text",
    "Via1":        "Via1drawing",
    "Metal2":      "Metal2drawing",
    "pSD":         "pSDdrawing",
    "nSD":         "nSDdrawing",
    "NWell":       "NWelldrawing",
    "prBoundary":  "prBoundaryboundary",
}

# own map, used when ihp-gdsfactory does not load
OWN = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "nSD":         (7, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

PACKAGE     = "ihp-gdsfactory"
MODULE      = "ihp"
SOURCE_FILE = "tech.py"
MAP         = Path(__file__).resolve().parents[1] / "build" / "layers.json"
GENERATOR   = "python -m crosspoint.layers --out build/layers.json (make venv)"

_loaded = {}


# ----------------------------------------------------------------------------
# Package stamp
# ----------------------------------------------------------------------------

def package_stamp():
    """Version of ihp-gdsfactory and sha256 of the file that holds its LAYER, read without importing it."""
    try:
        spec = importlib.util.find_spec(MODULE)
        version = importlib.metadata.version(PACKAGE)
    except (ImportError, ValueError, importlib.metadata.PackageNotFoundError):
        return None
    if spec is None or not spec.submodule_search_locations:
        return None
    source = Path(list(spec.submodule_search_locations)[0]) / SOURCE_FILE
    try:
        digest = hashlib.sha256(source.read_bytes()).hexdigest()
    except OSError:
        return None
    return {"version": version, "file": SOURCE_FILE, "sha256": digest}


def describe(stamp):
    if stamp is None:
        return f"{PACKAGE} not installed"
    return f"{PACKAGE} {stamp['version']} ({stamp['file']} sha256 {stamp['sha256'][:12]})"


# ----------------------------------------------------------------------------
# Resolving the map, once at make venv
# ----------------------------------------------------------------------------

def package_map():
    """The map of the names in IHP_NAMES from ihp-gdsfactory's LAYER; slow, it imports gdsfactory."""
    # gdsfactory takes the active PDK from $PDK, which names another kit here
    os.environ.pop("PDK", None)
    from ihp import LAYER, PDK

    PDK.activate()
    layers = {}
    for name, attribute in IHP_NAMES.items():
        entry = getattr(LAYER, attribute)
        layers[name] = (int(entry.layer), int(entry.datatype))
    return layers


def resolve(path=MAP):
    """Write the map to path: the package's, or the own map when the package fails to load."""
    stamp = package_stamp()
    try:
        layers = package_map()
        source = f"{PACKAGE} {stamp['version'] if stamp else 'of unknown version'}"
    except Exception as error:
        # any failure to load selects the own map
        layers = dict(OWN)
        source = f"crosspoint layer map ({PACKAGE} failed to load: {type(error).__name__})"
    record = {
        "generated": f"written by {GENERATOR}; do not edit",
        "source": source,
        "package": stamp,
        "layers": {name: list(pair) for name, pair in layers.items()},
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")
    return layers, source


# ----------------------------------------------------------------------------
# Loading the resolved map
# ----------------------------------------------------------------------------

def load(path=MAP):
    """Return (layer map, source) from the resolved map, read once a path."""
    key = str(Path(path).resolve())
    if key not in _loaded:
        _loaded[key] = read(path)
    return _loaded[key]


def read(path, stamp=package_stamp):
    """(layer map, source) of a resolved map; fails if it is missing, garbled or stale.

    stamp: a function that gives the installed package's stamp.
    """
    path = Path(path)
    if not path.is_file():
        raise CrosspointError(f"no layer map at {path}; make venv resolves it")
    try:
        record = json.loads(path.read_text())
        source = record["source"]
        written = record["package"]
        entries = record["layers"]
    except (OSError, ValueError, KeyError, TypeError):
        raise CrosspointError(f"{path} is not a layer map written by crosspoint.layers") from None

    layers = {}
    for name in IHP_NAMES:
        pair = entries.get(name) if isinstance(entries, dict) else None
        if not (isinstance(pair, list) and len(pair) == 2
                and all(isinstance(number, int) and not isinstance(number, bool) and number >= 0
                        for number in pair)):
            raise CrosspointError(f"{path} gives no layer and datatype for {name}")
        layers[name] = tuple(pair)

    installed = stamp()
    if written != installed:
        raise CrosspointError(
            f"{path} was resolved from {describe(written)}, but {describe(installed)} is installed; "
            f"remove it and run make venv")
    return layers, source


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crosspoint.layers",
                                     description="resolve the layer map of the generators once")
    parser.add_argument("--out", default=str(MAP))
    args = parser.parse_args(argv)
    _, source = resolve(args.out)
    stamp = package_stamp()
    print(f"layer map: {source}" + (f", {stamp['file']} sha256 {stamp['sha256'][:12]}" if stamp else "")
          + f", in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
