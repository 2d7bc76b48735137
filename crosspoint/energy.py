# ============================================================================
# energy.py : ratios of the energy benches and Liberty energy lookup
# ============================================================================
#
# signoff runs benches/energy_CELL.sp and then this module on the deck's
# output (run.log in $SIGNOFF_DIR). The deck prints energies, leakages and
# the written and stored levels; the ratios against the kit cell, and the
# greatest of them, are worked here and printed as figures of the same bench.

import argparse
import functools
import math
import os
import re
import sys
from pathlib import Path

from crosspoint import extracted
from crosspoint.char import liberty
from crosspoint.char.corners import corner as find_corner
from crosspoint.char.ngspice import batch
from crosspoint.errors import CrosspointError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

SELECT_STATES = ("00", "01", "10", "11")
STORED = ("1", "0")
WRITTEN = {"one": 1, "zero": 0}
# three-state leakage: enabled or disabled, with Z at 1 or 0
DRIVEN = ("on_1", "on_0", "off_1", "off_0")
SETTLED = {"rise": 1, "fall": 0}

# a lookup may run past either end of an index by this share of the end
# interval, taken along the end interval's line
OUTSIDE = 0.1

# a stored level more than this share of the supply off its rail is a lost bit
LEVEL_MARGIN = 0.1


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def figures(text, names):
    """{name: value} of every name printed once as 'name = number' in text."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match[1], match[2]
        if name in found:
            raise CrosspointError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise CrosspointError(f"{name} is printed as {word!r}, not a number") from None
        if not math.isfinite(value):
            raise CrosspointError(f"{name} is printed as {word!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrosspointError(f"no figure for {', '.join(missing)}")
    return found


def ratio(own, kit, what):
    if kit <= 0:
        raise CrosspointError(f"{what}: the kit cell's figure is {kit:g}, so no ratio is taken")
    if own <= 0:
        raise CrosspointError(f"{what}: the cell's figure is {own:g}, which no bench can give")
    return own / kit


def greatest(ratios):
    """(key, value) of the greatest ratio; a tie goes to the key that comes first."""
    if not ratios:
        raise CrosspointError("no ratio to take the greatest of")
    key = max(sorted(ratios), key=lambda name: ratios[name])
    return key, ratios[key]


def off_rail(level, bit, supply):
    return abs(level - bit * supply) > LEVEL_MARGIN * supply


def stored_level(level, bit, supply, what):
    if off_rail(level, bit, supply):
        raise CrosspointError(f"{what}: Q sits at {level:.3g} V, so the bit {bit} was not held")


def written_level(level, bit, supply, what):
    if off_rail(level, bit, supply):
        raise CrosspointError(f"{what}: Q settles at {level:.3g} V, so the write of {bit} did not take")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def mux_figures(text):
    """Figures of a mux bench: each select state's ratio and the greatest."""
    names = [f"energy_{side}_{state}" for state in SELECT_STATES for side in ("dut", "kit")]
    found = figures(text, names)
    ratios = {state: ratio(found[f"energy_dut_{state}"], found[f"energy_kit_{state}"], f"select state {state}")
              for state in SELECT_STATES}
    state, worst = greatest(ratios)
    lines = [(f"ratio_{state}", value) for state, value in ratios.items()]
    lines += [("ratio", worst), ("ratio_s1", int(state[0])), ("ratio_s0", int(state[1]))]
    return lines


def latch_figures(text):
    """Figures of a configuration-latch or flip-flop bench: the write-energy ratio and the leakage ratio."""
    names = ["supply", "energy_dut", "energy_kit"]
    names += [f"q_after_{write}_{side}" for write in WRITTEN for side in ("dut", "kit")]
    names += [f"{kind}_{side}_{bit}" for kind in ("leakage", "stored") for side in ("dut", "kit") for bit in STORED]
    found = figures(text, names)
    for side in ("dut", "kit"):
        for write, bit in WRITTEN.items():
            written_level(found[f"q_after_{write}_{side}"], bit, found["supply"], f"{side} write of {bit}")
        for bit in STORED:
            stored_level(found[f"stored_{side}_{bit}"], int(bit), found["supply"], f"{side} leakage, bit {bit}")
    lines = [("ratio", ratio(found["energy_dut"], found["energy_kit"], "write energy"))]
    leakages = {bit: ratio(found[f"leakage_dut_{bit}"], found[f"leakage_kit_{bit}"], f"leakage, bit {bit}")
                for bit in STORED}
    bit, worst = greatest(leakages)
    lines += [(f"leakage_ratio_{bit}", value) for bit, value in leakages.items()]
    lines += [("leakage_ratio", worst), ("leakage_ratio_bit", int(bit))]
    return lines


def tbuf_figures(text):
    """Figures of a three-state driver bench: the energy ratio and the leakage ratio."""
    names = ["supply", "energy_dut", "energy_kit"]
    names += [f"z_after_{edge}_{side}" for edge in SETTLED for side in ("dut", "kit")]
    names += [f"held_{side}_{bit}" for side in ("dut", "kit") for bit in STORED]
    names += [f"leakage_{side}_{state}" for side in ("dut", "kit") for state in DRIVEN]
    found = figures(text, names)
    for side in ("dut", "kit"):
        for edge, bit in SETTLED.items():
            level = found[f"z_after_{edge}_{side}"]
            if off_rail(level, bit, found["supply"]):
                raise CrosspointError(f"{side} output {edge}: Z settles at {level:.3g} V, so Z did not follow A")
        for bit in STORED:
            level = found[f"held_{side}_{bit}"]
            if off_rail(level, int(bit), found["supply"]):
                raise CrosspointError(f"{side} leakage, enabled with A at {bit}: Z sits at {level:.3g} V")
    lines = [("ratio", ratio(found["energy_dut"], found["energy_kit"], "output energy"))]
    leakages = {state: ratio(found[f"leakage_dut_{state}"], found[f"leakage_kit_{state}"], f"leakage, {state}")
                for state in DRIVEN}
    state, worst = greatest(leakages)
    enabled, bit = state.split("_")
    lines += [(f"leakage_ratio_{state}", value) for state, value in leakages.items()]
    lines += [("leakage_ratio", worst), ("leakage_ratio_en", int(enabled == "on")), ("leakage_ratio_z", int(bit))]
    return lines


KINDS = {"mux": mux_figures, "latch": latch_figures, "tbuf": tbuf_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crosspoint.energy",
                                     description="ratios of an energy bench's output against the kit cell")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--log", help="the deck's output (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    path = args.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if path is None:
            raise CrosspointError("no --log given and SIGNOFF_DIR is not set")
        try:
            text = Path(path).read_text()
        except OSError:
            raise CrosspointError(f"cannot read the bench output {path}") from None
        lines = KINDS[args.kind](text)
    except CrosspointError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


# ----------------------------------------------------------------------------
# Liberty energy at a slew and load
# ----------------------------------------------------------------------------

def _numbers(text):
    return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]


def _between(axis, value, what):
    """(interval, share along it) of value on axis, a little past either end allowed."""
    first, last = axis[1] - axis[0], axis[-1] - axis[-2]
    if not axis[0] - OUTSIDE * first <= value <= axis[-1] + OUTSIDE * last:
        raise CrosspointError(f"{what}: {value:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    for position in range(len(axis) - 2):
        if value <= axis[position + 1]:
            break
    else:
        position = len(axis) - 2
    low, high = axis[position], axis[position + 1]
    return position, (value - low) / (high - low)


def _attribute(group, name):
    found = [attribute.value for attribute in group.attributes if attribute.name == name]
    return str(found[0]).strip('"') if found else None


@functools.lru_cache(maxsize=8)
def _library(path):
    return liberty.read(path)


def table_energy(path, cell, pin, related, edge, slew_ns, load_pf=None, when=None):
    """Internal energy of an edge ('rise' or 'fall') in pJ, linear in slew and load.

    The internal_power group of pin with related_pin related is taken (None:
    an input pin's own group, whose table has no load index), and where the
    file has several, the one whose when is given.
    """
    what = f"{cell} {pin}" + (f" from {related}" if related else "")
    group = _library(str(Path(path).resolve()))
    cells = [child for child in group.get_groups("cell") if child.args[0] == cell]
    if not cells:
        raise CrosspointError(f"{path} has no cell {cell}")
    pins = [child for child in cells[0].get_groups("pin") if child.args[0] == pin]
    if not pins:
        raise CrosspointError(f"{cell} in {path} has no pin {pin}")
    powers = [child for child in pins[0].get_groups("internal_power")
              if _attribute(child, "related_pin") == related
              and (when is None or _attribute(child, "when") == when)]
    if len(powers) != 1:
        raise CrosspointError(f"{what}: {len(powers)} internal_power groups match, not one")
    tables = powers[0].get_groups(f"{edge}_power")
    if len(tables) != 1:
        raise CrosspointError(f"{what}: no {edge}_power table")
    table = tables[0]
    slews = _numbers(table.get_attributes("index_1")[0][0].value)
    rows = [_numbers(line.value) for line in table.get_attributes("values")[0]]
    row, across = _between(slews, slew_ns, f"{what} slew")
    if not table.get_attributes("index_2"):
        if load_pf is not None:
            raise CrosspointError(f"{what}: the {edge}_power table has no load index")
        values = rows[0]
        return values[row] + across * (values[row + 1] - values[row])
    if load_pf is None:
        raise CrosspointError(f"{what}: the {edge}_power table needs a load")
    loads = _numbers(table.get_attributes("index_2")[0][0].value)
    column, up = _between(loads, load_pf, f"{what} load")
    low = rows[row][column] + up * (rows[row][column + 1] - rows[row][column])
    high = rows[row + 1][column] + up * (rows[row + 1][column + 1] - rows[row + 1][column])
    return low + across * (high - low)


# ----------------------------------------------------------------------------
# A bench deck run apart from signoff
# ----------------------------------------------------------------------------

INSTANCE = re.compile(r"^x\S*\s.*\s(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# The kit's schematic netlists hold cells of the same names as the extracted
# ones, without junction areas, and ngspice may take either copy.
SCHEMATIC = "sg13g2_stdcell.spice"


def standalone(text, corner_name, netlists, pdk_root):
    """The deck with what signoff supplies: vdd, the corner's models and the extracted cells."""
    if SCHEMATIC in text:
        raise CrosspointError(f"the deck names the kit's {SCHEMATIC}, whose cells may stand in for the extracted ones")
    title, _, body = text.partition("\n")
    corner = find_corner(corner_name, pdk_root)
    cells = sorted(set(INSTANCE.findall(body)))
    if not cells:
        raise CrosspointError("the deck places no cell")
    paths = [Path(netlists) / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CrosspointError(f"no extracted netlist {', '.join(missing)}; the extraction step, {extracted.STEP}, writes them")
    header = [f".param vdd={corner.vdd:g}", *corner.models] + [f'.include "{path.resolve()}"' for path in paths]
    return "\n".join([title, *header, body])


def run_deck(text, corner_name, netlists, folder, pdk_root):
    """ngspice's output of a bench deck run in folder, with one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench.sp"
    deck.write_text(standalone(text, corner_name, netlists, pdk_root))
    return batch(deck, pdk_root)


if __name__ == "__main__":
    sys.exit(main())
