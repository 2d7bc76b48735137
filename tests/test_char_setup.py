# ============================================================================
# test_char_setup.py : constraint entries against a second simulation
# ============================================================================
#
# The push-out bound of the setup and pulse-width searches, and the hold
# search's bound on how far the output strays, are not simulated by signoff.
# Here one entry of each is applied with 1 fF on the outputs, the lightest
# load of the search, in a deck of its own, run by the ngspice program rather
# than the characteriser's session, at trtol 0.15: setup, hold and pulse
# width of CFGLATCH_X1, and setup, hold (over a stored bit and writing a new
# one) and the high and low pulse widths of CFGDFF_X1.

import os
import subprocess
from pathlib import Path

import pytest

from crosspoint.char import liberty
from crosspoint.extracted import netlist
from waveforms import last_crossing

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "crosspoint_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / "CFGLATCH_X1.spice"
# each cell's clock pin and its level at the start
CLOCKS = {"CFGLATCH_X1": ("we", 1), "CFGDFF_X1": ("clk", 0)}
VDD = 1.2
SLEW = 0.0966e-9
LOAD = 1e-15
PUSHOUT = 0.10
# each bound is held to within 1% of it, on both sides
WITHIN = 0.01


def _table(cell, pin, related, kind, name):
    for group in cell.get_groups("pin", pin)[0].get_groups("timing"):
        if group["related_pin"].value == related and group["timing_type"] == kind:
            tables = {table.group_name: table for table in group.groups}
            return tables[name]
    raise AssertionError(f"no {kind} {name} of {pin}")


def _entry(table, row, column=None):
    from crosspoint.views.verilog import entry

    return entry(table, row, column) * 1e-9


@pytest.fixture(scope="module")
def latch():
    netlist("CFGLATCH_X1", EXTRACTED)
    return liberty.read(LIB).get_groups("cell", "CFGLATCH_X1")[0]


def _ramp(edges, start):
    """PWL text of straight ramps with their 50% points at the given times."""
    points, level = [(0.0, start)], start
    for time, slew in edges:
        half = slew / 0.6 / 2
        points += [(time - half, level), (time + half, 1 - level)]
        level = 1 - level
    points.append((1e-6, level))
    return " ".join(f"{time:.12g} {value * VDD:g}" for time, value in points)


def _simulate(tmp_path, name, d_edges, d_start, we_edges, end, cell="CFGLATCH_X1"):
    """Time, Q and QN of a run; we_edges move the cell's clock pin."""
    clock, level = CLOCKS[cell]
    netlist = EXTRACTED / f"{cell}.spice"
    root = os.environ["PDK_ROOT"]
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {cell} {name}, second simulation",
        f".lib {models}/cornerMOSlv.lib mos_tt", ".temp 25", f'.include "{netlist}"',
        f"xdut d {clock} q qn vdd 0 {cell}", f"vdd vdd 0 {VDD}",
        f"vd d 0 pwl({_ramp(d_edges, d_start)})", f"v{clock} {clock} 0 pwl({_ramp(we_edges, level)})",
        f"cq q 0 {LOAD}", f"cqn qn 0 {LOAD}",
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
        ".control", f"tran 1p {end}", "wrdata q.txt v(q) v(qn)", "quit", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "q.txt").read_text().splitlines() if line.strip()]
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def _last_crossing(times, volts, rising, after):
    return last_crossing(times, volts, rising, after, VDD / 2)


def check_setup(early_run, tabulated_run, short_run, table):
    """Stored with early data and at the entry, within the push-out bound, and lost or pushed out 30% short."""
    (final_early, early), (final, delay), (final_short, short) = early_run, tabulated_run, short_run
    assert final_early > 0.9 * VDD and final > 0.9 * VDD
    assert early == pytest.approx(table, rel=0.05)
    assert early * (1 - WITHIN) <= delay <= early * (1 + PUSHOUT) * (1 + WITHIN)
    assert final_short < 0.9 * VDD or short > early * 1.01


def _setup_delay(tmp_path, name, setup):
    d_time = 0.5e-9
    times, volts, _ = _simulate(tmp_path, name, [(d_time, SLEW)], 0, [(d_time + setup, SLEW)], d_time + setup + 3e-9)
    crossing = _last_crossing(times, volts, True, d_time)
    return volts[-1], None if crossing is None else crossing - d_time


def test_setup_entry_holds_the_delay_within_the_pushout_bound(tmp_path, latch):
    setup = _entry(_table(latch, "D", "WE", "setup_falling", "rise_constraint"), 0.0966, 0.0966)
    table = _entry(_table(latch, "Q", "D", "combinational", "cell_rise"), 0.0966, 0.001)

    final_early, early = _setup_delay(tmp_path, "early", 3e-9)
    final, delay = _setup_delay(tmp_path, "tabulated", setup)
    final_short, short = _setup_delay(tmp_path, "short", 0.7 * setup)
    print(f"\nsetup {setup * 1e12:.1f} ps: D to Q {delay * 1e12:.1f} ps, early data {early * 1e12:.1f} ps, "
          f"table {table * 1e12:.1f} ps; 30% short: "
          + (f"{short * 1e12:.1f} ps" if short is not None and final_short > VDD / 2 else "not captured"))

    check_setup((final_early, early), (final, delay), (final_short, short), table)


def _hold_departure(tmp_path, name, hold):
    we_time = 0.5e-9
    times, volts, _ = _simulate(tmp_path, name, [(we_time + hold, SLEW)], 0, [(we_time, SLEW)],
                                we_time + abs(hold) + 3e-9)
    return max(volts) / VDD, volts[-1]


def test_hold_entry_keeps_the_output_within_its_bound(tmp_path, latch):
    hold = _entry(_table(latch, "D", "WE", "hold_falling", "rise_constraint"), 0.0966, 0.0966)

    departure, final = _hold_departure(tmp_path, "tabulated", hold)
    short, final_short = _hold_departure(tmp_path, "short", hold - max(0.3 * abs(hold), 10e-12))
    print(f"\nhold {hold * 1e12:.1f} ps: Q strays {departure:.1%} of VDD; 30% short: {short:.1%}")

    assert final < 0.1 * VDD
    assert departure <= PUSHOUT * 1.01
    assert short > PUSHOUT


def test_pulse_entry_holds_the_delay_within_the_pushout_bound(tmp_path, latch):
    width = _entry(_table(latch, "WE", "WE", "min_pulse_width", "rise_constraint"), 0.0966)

    def write(name, pulse):
        begin = 1.5e-9
        times, volts, _ = _simulate(tmp_path, name, [(0.8e-9, 0.05e-9)], 0,
                                    [(0.5e-9, 0.05e-9), (begin, SLEW), (begin + pulse, SLEW)], begin + pulse + 3e-9)
        crossing = _last_crossing(times, volts, True, begin)
        return volts[-1], None if crossing is None else crossing - begin

    final_long, long = write("long", 3e-9)
    final, delay = write("tabulated", width)
    print(f"\npulse {width * 1e12:.1f} ps: WE to Q {delay * 1e12:.1f} ps, long pulse {long * 1e12:.1f} ps")

    assert final_long > 0.9 * VDD and final > 0.9 * VDD
    assert long * (1 - WITHIN) <= delay <= long * (1 + PUSHOUT) * (1 + WITHIN)


# ----------------------------------------------------------------------------
# CFGDFF_X1
# ----------------------------------------------------------------------------

# Every run first stores 0: CLK rises and falls with D low.
STORE = [(0.3e-9, 0.05e-9), (1.3e-9, 0.05e-9)]
EDGE = 2.5e-9


@pytest.fixture(scope="module")
def flop():
    netlist("CFGDFF_X1", EXTRACTED)
    found = liberty.read(LIB).get_groups("cell", "CFGDFF_X1")
    assert found, f"{LIB} holds no CFGDFF_X1"
    return found[0]


def _clock_to_q(times, volts, edge):
    crossing = _last_crossing(times, volts, True, edge)
    return volts[-1], None if crossing is None else crossing - edge


def _departure(times, q, qn, after):
    """How far Q strays from VSS and QN from VDD after the given time, as a share of VDD."""
    kept = [(low, high) for time, low, high in zip(times, q, qn) if time >= after]
    return max(max(low for low, _ in kept), VDD - min(high for _, high in kept)) / VDD


def test_flop_setup_entry_holds_the_delay_within_the_pushout_bound(tmp_path, flop):
    setup = _entry(_table(flop, "D", "CLK", "setup_rising", "rise_constraint"), 0.0966, 0.0966)
    table = _entry(_table(flop, "Q", "CLK", "rising_edge", "cell_rise"), 0.0966, 0.001)

    def write(name, value):
        times, volts, _ = _simulate(tmp_path, name, [(EDGE - value, SLEW)], 0, STORE + [(EDGE, SLEW)], EDGE + 3e-9,
                                    "CFGDFF_X1")
        return _clock_to_q(times, volts, EDGE)

    final_early, early = write("early", 1.0e-9)
    final, delay = write("tabulated", setup)
    final_short, short = write("short", 0.7 * setup)
    print(f"\nsetup {setup * 1e12:.1f} ps: CLK to Q {delay * 1e12:.1f} ps, early data {early * 1e12:.1f} ps, "
          f"table {table * 1e12:.1f} ps; 30% short: "
          + (f"{short * 1e12:.1f} ps" if short is not None and final_short > VDD / 2 else "not stored"))

    check_setup((final_early, early), (final, delay), (final_short, short), table)


def test_flop_hold_entry_keeps_a_stored_bit_and_lets_a_write_through(tmp_path, flop):
    hold = _entry(_table(flop, "D", "CLK", "hold_rising", "rise_constraint"), 0.0966, 0.0966)

    def keep(name, value):
        # over a stored 0, CLK rises with D low and D rises value later
        times, q, qn = _simulate(tmp_path, name, [(EDGE + value, SLEW)], 0, STORE + [(EDGE, SLEW)],
                                 EDGE + abs(value) + 3e-9, "CFGDFF_X1")
        return _departure(times, q, qn, 2.0e-9), q[-1]

    def write(name, value):
        # store 1, D falls while CLK is low, CLK rises to write 0, D rises value later
        times, q, _ = _simulate(tmp_path, name, [(1.8e-9, 0.05e-9), (EDGE + value, SLEW)], 1, STORE + [(EDGE, SLEW)],
                                EDGE + abs(value) + 3e-9, "CFGDFF_X1")
        crossing = _last_crossing(times, q, False, EDGE - 0.5e-9)
        return q[-1], None if crossing is None else crossing - EDGE

    short = hold - max(0.3 * abs(hold), 10e-12)
    departure, final_kept = keep("kept", hold)
    departure_short, _ = keep("kept short", short)
    final_late, late = write("late", 1.5e-9)
    final, delay = write("written", hold)
    final_short, delay_short = write("written short", short)
    print(f"\nhold {hold * 1e12:.1f} ps: over a stored 0, Q and QN stray {departure:.1%} of VDD; writing 0 over 1, "
          f"CLK to Q {delay * 1e12:.1f} ps against {late * 1e12:.1f} ps with D moving late; 30% short: "
          f"stray {departure_short:.1%}, "
          + (f"CLK to Q {delay_short * 1e12:.1f} ps" if delay_short is not None and final_short < VDD / 2
             else "0 not stored"))

    assert final_kept < 0.1 * VDD and departure <= PUSHOUT * 1.01
    assert final_late < 0.1 * VDD and final < 0.1 * VDD
    assert late * (1 - WITHIN) <= delay <= late * (1 + PUSHOUT) * (1 + WITHIN)
    assert departure_short > PUSHOUT or final_short > 0.1 * VDD or delay_short > late * 1.01


@pytest.mark.parametrize("kind", ["rise_constraint", "fall_constraint"])
def test_flop_pulse_entry_holds_the_delay_within_the_pushout_bound(tmp_path, flop, kind):
    width = _entry(_table(flop, "CLK", "CLK", "min_pulse_width", kind), 0.0966)

    def write(name, pulse):
        if kind == "rise_constraint":
            # D rises while CLK is low, then a high pulse passes it on
            d_edges, clock_edges, timed = [(1.8e-9, 0.05e-9)], STORE + [(EDGE, SLEW), (EDGE + pulse, SLEW)], EDGE
        else:
            # D rises while CLK is high, then a low pulse lets the master take it
            d_edges, clock_edges, timed = [(1.3e-9, 0.05e-9)], STORE[:1] + [(EDGE, SLEW), (EDGE + pulse, SLEW)], \
                EDGE + pulse
        times, volts, _ = _simulate(tmp_path, f"{name} {kind}", d_edges, 0, clock_edges, EDGE + pulse + 3e-9,
                                    "CFGDFF_X1")
        return _clock_to_q(times, volts, timed)

    final_long, long = write("long", 3e-9)
    final, delay = write("tabulated", width)
    print(f"\n{'high' if kind == 'rise_constraint' else 'low'} pulse {width * 1e12:.1f} ps: CLK to Q "
          f"{delay * 1e12:.1f} ps, long pulse {long * 1e12:.1f} ps")

    assert final_long > 0.9 * VDD and final > 0.9 * VDD
    assert long * (1 - WITHIN) <= delay <= long * (1 + PUSHOUT) * (1 + WITHIN)
