# ============================================================================
# test_char_load.py : constraint entries with the outputs loaded
# ============================================================================
#
# The setup and pulse-width searches carry 1 fF on every output, and a
# constraint table has no load index, so each entry must also hold with the
# user's load on Q and QN. Here the entries at 0.0966 ns on both pins are
# applied 5% or 2 ps over their tabulated value, with 10 fF, 39 fF and
# 0.3 pF on both outputs, at typ and slow, in decks of their own run by the
# ngspice program. The pass rule is the characteriser's: the bit is stored,
# and the delay of each output is within 10% of its delay with early data
# or a long pulse at the same load.

import functools
import os
from pathlib import Path

import pytest

from crosspoint.char import liberty
from crosspoint.char.bench import subcircuit_ports
from crosspoint.char.corners import NS, QUICK
from crosspoint.char.corners import corner as find_corner
from crosspoint.char.ngspice import batch
from crosspoint.char.waves import ramp
from crosspoint.errors import CrosspointError
from crosspoint.extracted import netlist
from crosspoint.views.verilog import entry as table_entry
from waveforms import last_crossing

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBS = {"typ": ROOT / "lib" / "crosspoint_typ_1p20V_25C.lib",
        "slow": ROOT / "lib" / "crosspoint_slow_1p08V_125C.lib"}

SLEW = 0.0966e-9
LEAD_SLEW = QUICK * NS
PUSHOUT = 0.10
MARGIN = 0.05
MARGIN_LEAST = 2e-12
STORED = 0.1
LOADS = (10e-15, 39e-15, 300e-15)

# settling time after an edge, and the lead of early data or a long pulse
SETTLE = 2e-9
SETTLE_PER_FARAD = 4e4

# entry: cell, Liberty pin, related pin, timing type, table
ENTRIES = {
    "latch setup, D falling": ("CFGLATCH_X1", "D", "WE", "setup_falling", "fall_constraint"),
    "latch setup, D rising":  ("CFGLATCH_X1", "D", "WE", "setup_falling", "rise_constraint"),
    "latch WE high pulse":    ("CFGLATCH_X1", "WE", "WE", "min_pulse_width", "rise_constraint"),
    "flop CLK high pulse":    ("CFGDFF_X1", "CLK", "CLK", "min_pulse_width", "rise_constraint"),
}

# rows that fail, kept as listed misses
MISSES = set()


# ----------------------------------------------------------------------------
# Pass rule
# ----------------------------------------------------------------------------

def applied(value):
    """The tabulated value with its margin, 5% or 2 ps, the larger."""
    return value + max(MARGIN * abs(value), MARGIN_LEAST)


def judge(bit, finals, delays, references, vdd):
    """Reasons a trial fails, none when it passes.

    finals: {output: final volts}; delays and references: {output: seconds
    or None}, the trial's and the early-data or long-pulse run's.
    """
    reasons = []
    wanted = {"Q": bit, "QN": 1 - bit}
    for output, level in sorted(wanted.items()):
        if output not in finals:
            reasons.append(f"{output} has no final level")
        elif abs(finals[output] - level * vdd) > STORED * vdd:
            reasons.append(f"{output} ends at {finals[output]:.3g} V, not {level}")
    for output in sorted(wanted):
        delay, reference = delays.get(output), references.get(output)
        if reference is None or reference <= 0:
            reasons.append(f"{output} has no reference delay")
        elif delay is None:
            reasons.append(f"{output} never crosses")
        elif delay > reference * (1 + PUSHOUT):
            reasons.append(f"{output} delay {delay * 1e12:.1f} ps is {delay / reference - 1:.1%} over "
                           f"{reference * 1e12:.1f} ps")
    return reasons


def test_margin_is_five_percent_or_two_ps():
    assert applied(100e-12) == pytest.approx(105e-12)
    assert applied(39e-12) == pytest.approx(41e-12)
    assert applied(41e-12) == pytest.approx(43.05e-12)
    assert applied(-20e-12) == pytest.approx(-18e-12)


def test_judge_passes_at_the_pushout_and_fails_just_past_it():
    finals = {"Q": 1.2, "QN": 0.0}
    references = {"Q": 200e-12, "QN": 250e-12}
    assert judge(1, finals, {"Q": 219.9e-12, "QN": 274.9e-12}, references, 1.2) == []
    assert len(judge(1, finals, {"Q": 220.1e-12, "QN": 250e-12}, references, 1.2)) == 1
    assert len(judge(1, finals, {"Q": 200e-12, "QN": 275.1e-12}, references, 1.2)) == 1


def test_judge_fails_a_wrong_or_lost_bit_in_either_output():
    references = {"Q": 200e-12, "QN": 250e-12}
    delays = {"Q": 200e-12, "QN": 250e-12}
    assert judge(0, {"Q": 1.2, "QN": 0.0}, delays, references, 1.2)
    assert judge(1, {"Q": 1.2, "QN": 0.2}, delays, references, 1.2)
    assert judge(1, {"Q": 1.0, "QN": 0.0}, delays, references, 1.2)
    assert judge(1, {"Q": 1.2}, delays, references, 1.2)


def test_judge_fails_a_missing_crossing_or_reference():
    finals = {"Q": 1.2, "QN": 0.0}
    assert judge(1, finals, {"Q": None, "QN": 250e-12}, {"Q": 200e-12, "QN": 250e-12}, 1.2)
    assert judge(1, finals, {"Q": 200e-12, "QN": 250e-12}, {"Q": 200e-12, "QN": None}, 1.2)
    assert judge(1, finals, {"Q": 200e-12}, {"Q": 200e-12, "QN": 250e-12}, 1.2)


@pytest.mark.parametrize("rising, after, found", [(True, 0.0, 3.5), (False, 0.0, 1.5), (True, 4.5, None)])
def test_last_crossing_takes_the_last_in_its_sense(rising, after, found):
    times, volts = [0, 1, 2, 3, 4], [0.0, 1.0, 0.0, 0.0, 1.0]
    assert last_crossing(times, volts, rising, after, 0.5) == (None if found is None else pytest.approx(found))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


def pwl(edges, start, vdd):
    """PWL text of straight ramps; edges are (50% time, 20-80% slew)."""
    points, level = [(0.0, start)], start
    for time, slew in sorted(edges):
        half = ramp(slew) / 2
        points += [(time - half, level), (time + half, 1 - level)]
        level = 1 - level
    points.append((1.0, level))
    return " ".join(f"{time:.12g} {value * vdd:g}" for time, value in points)


def simulate(folder, name, cell, corner, load, inputs, end, extracted=EXTRACTED):
    """{'time', 'Q', 'QN'} of a run; inputs: {pin: (start level, edges)}."""
    path = netlist(cell, extracted)
    ports = subcircuit_ports(path, cell)
    lines = [f"* {cell} {name} at {corner.name}, outputs loaded", *corner.models, f'.include "{path}"',
             f"xdut {' '.join(port.lower() for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin, (start, edges) in inputs.items():
        lines.append(f"v_{pin.lower()} {pin.lower()} 0 pwl({pwl(edges, start, corner.vdd)})")
    lines += [f"c_q q 0 {load:.9g}", f"c_qn qn 0 {load:.9g}",
              ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
              ".control", f"tran 2p {end:.12g}", "wrdata waves.txt v(q) v(qn)", "quit", ".endc", ".end", ""]
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "waves.txt").unlink(missing_ok=True)
    deck = run / "deck.sp"
    deck.write_text("\n".join(lines))
    said = batch(deck, os.environ["PDK_ROOT"])
    waves = run / "waves.txt"
    assert waves.is_file(), f"{cell} {name}: no waveforms\n{said[-2000:]}"
    rows = [[float(word) for word in line.split()] for line in waves.read_text().splitlines() if line.strip()]
    assert rows and all(len(row) == 4 for row in rows), f"{cell} {name}: unreadable waveforms"
    return {"time": [row[0] for row in rows], "Q": [row[1] for row in rows], "QN": [row[3] for row in rows]}


def measure(waves, bit, origin, vdd):
    """Final levels and the delays from origin to each output's last crossing to its new level."""
    finals = {output: waves[output][-1] for output in ("Q", "QN")}
    delays = {}
    for output, rising in (("Q", bit == 1), ("QN", bit == 0)):
        crossing = last_crossing(waves["time"], waves[output], rising, origin, vdd / 2)
        delays[output] = None if crossing is None else crossing - origin
    return finals, delays


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------

def latch_setup(folder, corner, load, bit, setup, name):
    """D moves to bit while WE is high, and WE falls setup after D's 50% point."""
    d_time = 1e-9
    inputs = {"D": (1 - bit, [(d_time, SLEW)]), "WE": (1, [(d_time + setup, SLEW)])}
    end = d_time + max(setup, 0) + settle(load)
    waves = simulate(folder, name, "CFGLATCH_X1", corner, load, inputs, end)
    return measure(waves, bit, d_time, corner.vdd)


def latch_pulse(folder, corner, load, bit, width, name):
    """The other bit is stored, D moves to bit, and a WE high pulse of width writes it."""
    store, d_time = 0.5e-9, 1.0e-9
    begin = 1.5e-9
    clock = [(store, LEAD_SLEW), (begin, SLEW), (begin + width, SLEW)]
    inputs = {"D": (1 - bit, [(d_time, LEAD_SLEW)]), "WE": (1, clock)}
    waves = simulate(folder, name, "CFGLATCH_X1", corner, load, inputs, begin + width + settle(load))
    return measure(waves, bit, begin, corner.vdd)


def flop_pulse(folder, corner, load, bit, width, name):
    """A long CLK pulse stores the other bit, D moves to bit, and a CLK high pulse of width writes it."""
    first = 0.3e-9
    store_end = first + settle(load)
    d_time = store_end + 0.5e-9
    begin = d_time + 0.5e-9
    clock = [(first, LEAD_SLEW), (store_end, LEAD_SLEW), (begin, SLEW), (begin + width, SLEW)]
    inputs = {"D": (1 - bit, [(d_time, LEAD_SLEW)]), "CLK": (0, clock)}
    waves = simulate(folder, name, "CFGDFF_X1", corner, load, inputs, begin + width + settle(load))
    return measure(waves, bit, begin, corner.vdd)


def table_value(corner_name, entry):
    cell, pin, related, kind, table = ENTRIES[entry]
    found = liberty.read(LIBS[corner_name]).get_groups("cell", cell)
    assert found, f"{LIBS[corner_name]} holds no {cell}"
    for group in found[0].get_groups("pin", pin)[0].get_groups("timing"):
        if group["related_pin"].value == related and group["timing_type"] == kind:
            tables = {each.group_name: each for each in group.groups}
            assert table in tables, f"{cell} {pin} {kind} has no {table}"
            if kind == "min_pulse_width":
                return table_entry(tables[table], 0.0966) * 1e-9
            return table_entry(tables[table], 0.0966, 0.0966) * 1e-9
    raise AssertionError(f"{cell} has no {kind} of {pin} against {related}")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("load")


@functools.lru_cache(maxsize=None)
def corner_of(name):
    return find_corner(name, os.environ["PDK_ROOT"])


def trials(entry, folder, corner, load, value):
    """[(bit, finals, delays, references)] of the entry's trials at the applied value."""
    label = f"{entry.replace(' ', '_').replace(',', '')}_{corner.name}_{load * 1e15:g}fF"
    lead = settle(load) + 1e-9
    if entry.startswith("latch setup"):
        bit = 0 if entry.endswith("falling") else 1
        references = latch_setup(folder, corner, load, bit, lead, f"{label}_early")[1]
        return [(bit, *latch_setup(folder, corner, load, bit, value, label), references)]
    procedure = latch_pulse if entry.startswith("latch") else flop_pulse
    found = []
    for bit in (1, 0):
        references = procedure(folder, corner, load, bit, lead, f"{label}_{bit}_long")[1]
        found.append((bit, *procedure(folder, corner, load, bit, value, f"{label}_{bit}"), references))
    return found


def picoseconds(value):
    return "never" if value is None else f"{value * 1e12:.1f} ps"


def _row(entry, corner_name, load):
    marks = []
    if (entry, corner_name, load) in MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason="listed miss: the keeper waits for the loaded output"))
    return pytest.param(entry, corner_name, load, marks=marks,
                        id=f"{entry.replace(' ', '_').replace(',', '')}-{corner_name}-{load * 1e15:g}fF")


ROWS = [_row(entry, corner_name, load) for entry in ENTRIES for corner_name in ("typ", "slow") for load in LOADS]


@pytest.mark.parametrize("entry, corner_name, load", ROWS)
def test_constraint_entry_holds_with_the_outputs_loaded(folder, entry, corner_name, load):
    corner = corner_of(corner_name)
    tabulated = table_value(corner_name, entry)
    value = applied(tabulated)
    reasons = []
    lines = [f"\n{entry}, {corner_name}, {load * 1e15:g} fF: applied {value * 1e12:.1f} ps "
             f"(table {tabulated * 1e12:.1f} ps)"]
    for bit, finals, delays, references in trials(entry, folder, corner, load, value):
        failed = judge(bit, finals, delays, references, corner.vdd)
        figures = ", ".join(f"{output} {picoseconds(delays[output])} against {picoseconds(references[output])}"
                            for output in ("Q", "QN"))
        lines.append(f"  write {bit}: Q ends {finals['Q']:.3f} V; {figures}; {'; '.join(failed) or 'passes'}")
        reasons += [f"write {bit}: {reason}" for reason in failed]
    print("\n".join(lines))
    assert not reasons, f"{entry}, {corner_name}, {load * 1e15:g} fF at {value * 1e12:.1f} ps: " + "; ".join(reasons)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrosspointError, match="no extracted netlist"):
        simulate(tmp_path, "none", "CFGLATCH_X1", corner_of("typ"), 10e-15, {}, 1e-9, extracted=tmp_path)


def test_missing_table_fails(monkeypatch, tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    monkeypatch.setitem(LIBS, "typ", empty)
    with pytest.raises(AssertionError, match="holds no CFGLATCH_X1"):
        table_value("typ", "latch setup, D falling")
