# ============================================================================
# test_layers.py : the layer map resolved once at make venv
# ============================================================================

import json
import subprocess
import sys

import pytest

from crosspoint import layers
from crosspoint.errors import CrosspointError

STAMP = {"version": "2.0.1", "file": "tech.py", "sha256": "0" * 64}


def written(path, **changes):
    record = {"generated": "test", "source": "ihp-gdsfactory 2.0.1", "package": STAMP,
              "layers": {name: list(pair) for name, pair in layers.OWN.items()}}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


# ----------------------------------------------------------------------------
# The resolved map against the package
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def package():
    return layers.package_map()


def test_resolved_map_equals_the_package(package):
    found, source = layers.read(layers.MAP)
    assert source.startswith("ihp-gdsfactory"), source
    assert found == package


def test_own_map_equals_the_package(package):
    assert layers.OWN == package


def test_resolve_writes_what_read_returns(tmp_path, package):
    path = tmp_path / "layers.json"
    found, source = layers.resolve(path)
    assert found == package
    assert layers.read(path) == (package, source)


def test_failed_package_falls_back_to_the_own_map(tmp_path, monkeypatch):
    def broken():
        raise ImportError("no module named ihp")

    monkeypatch.setattr(layers, "package_map", broken)
    path = tmp_path / "layers.json"
    found, source = layers.resolve(path)
    assert found == layers.OWN
    assert "failed to load: ImportError" in source
    assert layers.read(path) == (layers.OWN, source)


def test_a_build_does_not_import_gdsfactory():
    program = ("import sys; from crosspoint import cells; cells.cfglatch(); "
               "print(sorted(name for name in ('gdsfactory', 'ihp', 'kfactory') if name in sys.modules))")
    done = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    assert done.stdout.strip() == "[]"


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_map_fails(tmp_path):
    with pytest.raises(CrosspointError, match="no layer map at .*make venv"):
        layers.read(tmp_path / "layers.json", lambda: STAMP)


def test_garbled_map_fails(tmp_path):
    path = tmp_path / "layers.json"
    path.write_text('{"source": "ihp-gdsfactory 2.0.1", "layers": {')
    with pytest.raises(CrosspointError, match="not a layer map"):
        layers.read(path, lambda: STAMP)


@pytest.mark.parametrize("entry", [None, [8], [8, 0, 1], [8, "0"], [8, -1], [True, 0]])
def test_bad_layer_entry_fails(tmp_path, entry):
    entries = {name: list(pair) for name, pair in layers.OWN.items()}
    if entry is None:
        del entries["Metal1"]
    else:
        entries["Metal1"] = entry
    path = written(tmp_path / "layers.json", layers=entries)
    with pytest.raises(CrosspointError, match="no layer and datatype for Metal1"):
        layers.read(path, lambda: STAMP)


@pytest.mark.parametrize("installed", [
    dict(STAMP, sha256="0" * 63 + "1"),
    dict(STAMP, version="2.0.2"),
    None,
])
def test_map_of_another_package_fails(tmp_path, installed):
    path = written(tmp_path / "layers.json")
    with pytest.raises(CrosspointError, match="remove it and run make venv"):
        layers.read(path, lambda: installed)


def test_matching_stamp_reads(tmp_path):
    path = written(tmp_path / "layers.json")
    assert layers.read(path, lambda: dict(STAMP)) == (layers.OWN, "ihp-gdsfactory 2.0.1")


def test_installed_package_stamp_is_read_without_import():
    program = ("import sys; from crosspoint import layers; stamp = layers.package_stamp(); "
               "print(stamp['file'], len(stamp['sha256']), 'ihp' in sys.modules)")
    done = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    assert done.stdout.split() == ["tech.py", "64", "False"]
