# ============================================================================
# test_topology.py : the MUX4C and CFGDFF topology comparison decks
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "mux4c_topology.sp"
CANDIDATES = ["kit", "tri_tg", "tg_tg", "tg_tri", "tri_tri"]
FLOP_DECK = REPO / "benches" / "cfgdff_topology.sp"
FLOP_CANDIDATES = ["kit", "c2mos_one", "c2mos_two", "tg_two", "tg_one"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse(text, names):
    """Figures printed as 'name = number'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return found


def run_deck(folder, deck=DECK):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        pytest.fail(f"no ngspice set-up of the kit at {init}")
    shutil.copy(init, folder / ".spiceinit")
    shutil.copy(deck, folder / deck.name)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("topology")
    names = [f"energy_{name}" for name in CANDIDATES]
    names += [f"driver_{edge}_{load}" for edge in ("rise", "fall") for load in (10, 20)]
    return parse(run_deck(folder), names)


@pytest.fixture(scope="module")
def flop_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_topology")
    names = [f"energy_{name}" for name in FLOP_CANDIDATES]
    names += [f"driver_{edge}_{load}" for edge in ("rise", "fall") for load in (10, 20)]
    names += [f"chain_{name}_{stage}" for name in FLOP_CANDIDATES for stage in (1, 2)]
    return parse(run_deck(folder, FLOP_DECK), names)


def check_load_share(found):
    # 10 fF more on the driver costs C V^2 on the rising edge and nothing on
    # the falling one
    hand = 10e-15 * 1.2 ** 2 * 1e15
    assert found["driver_rise_20"] - found["driver_rise_10"] == pytest.approx(hand, rel=0.05)
    assert abs(found["driver_fall_20"] - found["driver_fall_10"]) < 0.05 * hand


def test_load_share_matches_c_v_squared(figures):
    check_load_share(figures)


def test_flop_load_share_matches_c_v_squared(flop_figures):
    check_load_share(flop_figures)


def test_drawn_topology_takes_least_energy(figures):
    energies = {name: figures[f"energy_{name}"] for name in CANDIDATES}
    assert min(energies, key=energies.get) == "tg_tri"
    assert energies["tg_tri"] < energies["kit"]


def test_drawn_flop_takes_least_energy(flop_figures):
    energies = {name: flop_figures[f"energy_{name}"] for name in FLOP_CANDIDATES}
    assert min(energies, key=energies.get) == "tg_one"
    assert energies["tg_one"] < energies["kit"]


@pytest.mark.parametrize("name", FLOP_CANDIDATES)
def test_flop_chain_does_not_race(flop_figures, name):
    # the first stage takes the 1 on the slow edge and the second keeps its 0
    assert flop_figures[f"chain_{name}_1"] > 0.9 * 1.2
    assert flop_figures[f"chain_{name}_2"] < 0.1 * 1.2


@pytest.mark.parametrize("text, message", [
    ("energy_kit = 1.0\n", "no figure for energy_tg_tri"),
    ("energy_kit = 1.0\nenergy_tg_tri = nan?\n", "could not convert|no figure"),
    ("energy_kit = 1.0\nenergy_kit = 2.0\nenergy_tg_tri = 1.0\n", "printed twice"),
])
def test_garbled_output_refused(text, message):
    with pytest.raises(ValueError, match=message):
        parse(text, ["energy_kit", "energy_tg_tri"])
