# ============================================================================
# test_char_energy.py : heavy-load output internal power against a second simulation
# ============================================================================
#
# The entries at 300 fF of one rise_power and one fall_power table of each
# cell (D to Q of CFGLATCH_X1, CLK to Q of CFGDFF_X1, A0 to X of MUX4C_X1),
# in the committed typical Liberty, are simulated again by
# crosspoint.char.second: the ngspice program at a 2 ps largest step and
# reltol 1e-4. MUX4C_X1's A0 to X table is compared at the slowest input
# slew and at 0.0966 ns, where the characteriser once read -0.784 fJ against
# +1.472 fJ, and at the slowest slew in the slow Liberty too, which once
# read -0.511 fJ there. A mux arc is simulated in the side states that the
# characteriser picked, read from build/char/CORNER/results.json of make char.
# Only the steps that carry a compared edge, or that settle slowly, get the
# long window; the others get the short one, in which no output may move.

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from crosspoint.char import liberty, second
from crosspoint.char.corners import LOADS, PF, SLEWS, corner
from crosspoint.extracted import netlist as extracted_netlist

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"typ": ROOT / "lib" / "crosspoint_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "crosspoint_slow_1p08V_125C.lib"}
RESULTS = ROOT / "build" / "char" / "{corner}" / "results.json"
EXTRACTED = ROOT / "build" / "extracted"
NS = 1e-9
FJ = 1e-15
QUICK = 0.05 * NS
HEAVY = len(LOADS) - 1

# (corner, cell, output, related pin, when, row of the input slew) at the heaviest load
CASES = [("typ", "CFGLATCH_X1", "Q", "D", None, 4),
         ("typ", "CFGDFF_X1", "Q", "CLK", None, 4),
         ("typ", "MUX4C_X1", "X", "A0", "!S0&!S1", 4),
         ("typ", "MUX4C_X1", "X", "A0", "!S0&!S1", 1),
         ("slow", "MUX4C_X1", "X", "A0", "!S0&!S1", 4)]


def table_entry(path, cell, pin, related, when, kind, row, column):
    """One entry of an output internal-power table, in joules."""
    group = liberty.read(path).get_group("cell", cell).get_group("pin", pin)
    for power in group.get_groups("internal_power"):
        if str(power["related_pin"]).strip('"') == related and (
                when is None or str(power["when"]).strip('"') == when):
            return float(power.get_group(kind).get_array("values")[row][column]) * 1e-12
    raise AssertionError(f"{cell} {pin} has no internal power from {related} when {when}")


def mux_side_states(name):
    """The side states of A1, A2, A3 picked for A0 to X rising and falling at a corner."""
    path = Path(str(RESULTS).format(corner=name))
    assert path.is_file(), f"run make char first: {path} is missing"
    found = json.loads(path.read_text())
    assert "MUX4C_X1" in found, f"run make char first: {path} holds no MUX4C_X1 (make char-cells keeps only its cells)"
    for arc in found["MUX4C_X1"]["timing"]:
        if arc["related"] == "A0":
            return dict(zip(arc["side"]["pins"], arc["side"]["rise"])), dict(zip(arc["side"]["pins"], arc["side"]["fall"]))
    raise AssertionError(f"{path} has no A0 arc of MUX4C_X1")


def simulate(name, cell, row, folder):
    """{"rise_power": energy, "fall_power": energy} of the entry's output by a second simulation."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    netlist = extracted_netlist(cell, EXTRACTED)
    chosen, slew, load = corner(name, root), SLEWS[row] * NS, LOADS[HEAVY] * PF
    if cell == "CFGLATCH_X1":
        found = second.run(cell, netlist, chosen, {"D": 0, "WE": 1}, [({"D": 1}, slew), ({"D": 0}, slew)],
                           load, ["Q", "QN"], folder, root)
        return {"rise_power": found[0]["Q"], "fall_power": found[1]["Q"]}
    if cell == "CFGDFF_X1":
        # Q held at 0 by .nodeset and the 0 stored again by a CLK pulse, then
        # CLK rises on D = 1 over 0 and on D = 0 over 1, D falling while CLK
        # is high. Without the pulse the first rise read 40 aJ lower. The CLK
        # fall before the second rise flips the master and kicks Q, and both
        # settle slowly (the master's supply current tail put 6.3 aJ into the
        # rise after a 5 ns window), so that step is measured too.
        steps = [({"CLK": 1}, QUICK), ({"CLK": 0}, QUICK), ({"D": 1}, QUICK), ({"CLK": 1}, slew),
                 ({"D": 0}, QUICK), ({"CLK": 0}, QUICK), ({"CLK": 1}, slew)]
        found = second.run(cell, netlist, chosen, {"D": 0, "CLK": 0}, steps, load, ["Q", "QN"], folder, root,
                           measured={3, 5, 6}, stored={"Q": 0, "QN": 1})
        assert set(found[3]) == set(found[6]) == {"Q", "QN"}, f"Q and QN did not switch as planned: {found}"
        return {"rise_power": found[3]["Q"], "fall_power": found[6]["Q"]}
    rising, falling = mux_side_states(name)
    start = {"A0": 0, "S0": 0, "S1": 0} | rising
    moved = {pin: level for pin, level in falling.items() if rising[pin] != level}
    steps = [({"A0": 1}, slew)] + ([(moved, QUICK)] if moved else []) + [({"A0": 0}, slew)]
    found = second.run(cell, netlist, chosen, start, steps, load, ["X"], folder, root,
                       measured={0, len(steps) - 1})
    assert list(found[-1]) == ["X"] and list(found[0]) == ["X"], f"X did not switch as planned: {found}"
    return {"rise_power": found[0]["X"], "fall_power": found[-1]["X"]}


@pytest.fixture(scope="module")
def seconds(tmp_path_factory):
    return {(name, cell, row): simulate(name, cell, row, tmp_path_factory.mktemp(f"{name}_{cell}_{row}"))
            for name, cell, _, _, _, row in CASES}


@pytest.mark.parametrize("name, cell, pin, related, when, row", CASES)
@pytest.mark.parametrize("kind", ["rise_power", "fall_power"])
def test_heavy_load_entry_agrees_with_a_second_simulation(seconds, name, cell, pin, related, when, row, kind):
    table = table_entry(LIBS[name], cell, pin, related, when, kind, row, HEAVY)
    fine = seconds[(name, cell, row)][kind]

    ok, reason = second.agrees(table, fine)

    assert ok, f"{cell} {pin} {kind} from {related} at {name}, {SLEWS[row]} ns and 300 fF: {reason}"


def test_a_negative_entry_shown_positive_fails(seconds, tmp_path):
    # the committed typical Liberty with MUX4C_X1's A0 to X rise_power at
    # 0.0966 ns and 300 fF turned negative, as the characteriser once read it
    name, cell, pin, related, when, row = "typ", "MUX4C_X1", "X", "A0", "!S0&!S1", 1
    entry = table_entry(LIBS[name], cell, pin, related, when, "rise_power", row, HEAVY)
    planted = tmp_path / LIBS[name].name
    shutil.copy(LIBS[name], planted)
    text = planted.read_text()
    written = re.compile(rf"(?<![-\d.]){re.escape(f'{entry * 1e12:g}')}(?![\d])")
    assert entry > 0 and written.search(text), f"{entry * 1e12:g} not found in {planted.name}"
    planted.write_text(written.sub(lambda found: "-" + found[0], text))

    table = table_entry(planted, cell, pin, related, when, "rise_power", row, HEAVY)
    ok, reason = second.agrees(table, seconds[(name, cell, row)]["rise_power"])

    assert table == -entry
    assert not ok and "is negative" in reason
