# ============================================================================
# test_energy.py : energy benches, their ratios and the hand check
# ============================================================================

import os
import re
from pathlib import Path

import pytest

from crosspoint import energy
from crosspoint.errors import CrosspointError
from crosspoint.extracted import netlist

REPO = Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches"
NETLISTS = REPO / "build" / "extracted"
TYPICAL = REPO / "lib" / "crosspoint_typ_1p20V_25C.lib"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_mux4_1", "sg13g2_dlhq_1")
OWN_CELLS = ("CFGLATCH_X1", "MUX4C_X1")

VDD = 1.2
LOAD = 10e-15
C_V2 = LOAD * VDD ** 2 * 1e15      # fJ
# the decks ramp the drivers' inputs in 0.1 ns, so 20 to 80% takes 0.06 ns
DRIVER_INPUT_SLEW = 0.06


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def mux_text(energies):
    return "".join(f"energy_{side}_{state} = {value}\n"
                   for state, (dut, kit) in energies.items() for side, value in (("dut", dut), ("kit", kit)))


def latch_text(**changed):
    values = {"supply": 1.2, "energy_dut": 38.0, "energy_kit": 60.0,
              "leakage_dut_1": 145.0, "leakage_dut_0": 124.0, "leakage_kit_1": 315.0, "leakage_kit_0": 320.0,
              "stored_dut_1": 1.2, "stored_dut_0": 0.0, "stored_kit_1": 1.2, "stored_kit_0": 0.0,
              "q_after_one_dut": 1.2, "q_after_zero_dut": 0.0, "q_after_one_kit": 1.2, "q_after_zero_kit": 0.0}
    values.update(changed)
    return "".join(f"{name}  =  {value}\n" for name, value in values.items() if value is not None)


EVEN = {"00": (14.0, 20.0), "01": (14.0, 20.0), "10": (14.0, 20.0), "11": (14.0, 20.0)}


@pytest.mark.parametrize("worst", ["00", "11"])
def test_mux_takes_the_greatest_ratio_of_the_select_states(worst):
    energies = dict(EVEN, **{worst: (15.0, 20.0)})
    lines = dict(energy.mux_figures(mux_text(energies)))
    assert lines["ratio"] == pytest.approx(0.75)
    assert (lines["ratio_s1"], lines["ratio_s0"]) == (int(worst[0]), int(worst[1]))
    assert lines["ratio_01"] == pytest.approx(0.7)


def test_mux_ratio_past_one_is_printed_as_measured():
    lines = dict(energy.mux_figures(mux_text(dict(EVEN, **{"10": (20.02, 20.0)}))))
    assert lines["ratio"] == pytest.approx(1.001)
    assert (lines["ratio_s1"], lines["ratio_s0"]) == (1, 0)


@pytest.mark.parametrize("leakages, worst, bit", [
    ({"leakage_dut_1": 160.0, "leakage_dut_0": 124.0}, 160.0 / 315.0, 1),
    ({"leakage_dut_1": 124.0, "leakage_dut_0": 160.0}, 160.0 / 320.0, 0),
])
def test_latch_takes_the_greater_leakage_ratio(leakages, worst, bit):
    lines = dict(energy.latch_figures(latch_text(**leakages)))
    assert lines["leakage_ratio"] == pytest.approx(worst)
    assert lines["leakage_ratio_bit"] == bit
    assert lines["ratio"] == pytest.approx(38.0 / 60.0)


@pytest.mark.parametrize("level, held", [(0.121, False), (0.119, True)])
def test_a_stored_zero_just_past_a_tenth_of_the_supply_is_a_lost_bit(level, held):
    text = latch_text(stored_dut_0=level)
    if held:
        energy.latch_figures(text)
    else:
        with pytest.raises(CrosspointError, match="bit 0 was not held"):
            energy.latch_figures(text)


def test_a_stored_one_that_fell_is_a_lost_bit():
    with pytest.raises(CrosspointError, match="kit leakage, bit 1"):
        energy.latch_figures(latch_text(stored_kit_1=1.07))


@pytest.mark.parametrize("changed, said", [
    ({"q_after_one_dut": 1.07}, "dut write of 1: Q settles at 1.07 V, so the write of 1 did not take"),
    ({"q_after_zero_kit": 0.13}, "kit write of 0: Q settles at 0.13 V"),
])
def test_a_write_that_did_not_take_is_refused(changed, said):
    with pytest.raises(CrosspointError, match=re.escape(said)):
        energy.latch_figures(latch_text(**changed))


@pytest.mark.parametrize("text, said", [
    (latch_text(energy_kit=None), "no figure for energy_kit"),
    (latch_text(q_after_zero_dut=None), "no figure for q_after_zero_dut"),
    (latch_text(energy_dut="nan"), "energy_dut is printed as 'nan'"),
    (latch_text(energy_dut="1.2e-14fJ"), "not a number"),
    (latch_text() + "energy_dut = 38.0\n", "printed twice"),
    (latch_text(energy_kit=0.0), "no ratio"),
    (latch_text(energy_dut=-1.0), "which no bench can give"),
    ("", "no figure"),
])
def test_garbled_or_missing_output_fails(text, said):
    with pytest.raises(CrosspointError, match=said):
        energy.latch_figures(text)


def tbuf_text(**changed):
    values = {"supply": 1.2, "energy_dut": 15.0, "energy_kit": 20.0,
              "z_after_rise_dut": 1.2, "z_after_fall_dut": 0.0, "z_after_rise_kit": 1.2, "z_after_fall_kit": 0.0,
              "held_dut_1": 1.2, "held_dut_0": 0.0, "held_kit_1": 1.2, "held_kit_0": 0.0,
              "leakage_dut_on_1": 160.0, "leakage_dut_on_0": 160.0, "leakage_dut_off_1": 60.0,
              "leakage_dut_off_0": 120.0, "leakage_kit_on_1": 260.0, "leakage_kit_on_0": 300.0,
              "leakage_kit_off_1": 180.0, "leakage_kit_off_0": 180.0}
    values.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


@pytest.mark.parametrize("leakages, worst, enabled, bit", [
    ({"leakage_dut_on_1": 200.0, "leakage_dut_off_0": 120.0}, 200.0 / 260.0, 1, 1),
    ({"leakage_dut_on_1": 120.0, "leakage_dut_off_0": 150.0}, 150.0 / 180.0, 0, 0),
])
def test_tbuf_takes_the_greatest_leakage_ratio(leakages, worst, enabled, bit):
    lines = dict(energy.tbuf_figures(tbuf_text(**leakages)))
    assert lines["leakage_ratio"] == pytest.approx(worst)
    assert (lines["leakage_ratio_en"], lines["leakage_ratio_z"]) == (enabled, bit)
    assert lines["leakage_ratio_off_1"] == pytest.approx(60.0 / 180.0)
    assert lines["ratio"] == pytest.approx(0.75)


def test_tbuf_ratio_past_one_is_printed_as_measured():
    lines = dict(energy.tbuf_figures(tbuf_text(energy_dut=20.02)))
    assert lines["ratio"] == pytest.approx(1.001)


@pytest.mark.parametrize("level, followed", [(0.121, False), (0.119, True)])
def test_a_falling_z_just_past_a_tenth_of_the_supply_did_not_follow(level, followed):
    text = tbuf_text(z_after_fall_dut=level)
    if followed:
        energy.tbuf_figures(text)
    else:
        with pytest.raises(CrosspointError, match="dut output fall: Z settles at 0.121 V, so Z did not follow A"):
            energy.tbuf_figures(text)


@pytest.mark.parametrize("changed, said", [
    ({"z_after_rise_kit": 1.07}, "kit output rise: Z settles at 1.07 V"),
    ({"held_dut_1": 1.07}, "dut leakage, enabled with A at 1: Z sits at 1.07 V"),
    ({"held_kit_0": 0.6}, "kit leakage, enabled with A at 0"),
])
def test_a_tbuf_output_off_its_rail_is_refused(changed, said):
    with pytest.raises(CrosspointError, match=re.escape(said)):
        energy.tbuf_figures(tbuf_text(**changed))


@pytest.mark.parametrize("text, said", [
    (tbuf_text(energy_kit=None), "no figure for energy_kit"),
    (tbuf_text(leakage_dut_off_0=None), "no figure for leakage_dut_off_0"),
    (tbuf_text(held_kit_1=None), "no figure for held_kit_1"),
    (tbuf_text(energy_dut="inf"), "energy_dut is printed as 'inf'"),
    (tbuf_text(leakage_kit_on_0="3e2pW"), "not a number"),
    (tbuf_text() + "energy_kit = 20.0\n", "printed twice"),
    (tbuf_text(energy_kit=0.0), "output energy: the kit cell's figure is 0"),
    (tbuf_text(leakage_kit_off_1=-5.0), "leakage, off_1: the kit cell's figure is -5"),
    (tbuf_text(energy_dut=-1.0), "which no bench can give"),
    ("", "no figure"),
])
def test_garbled_or_missing_tbuf_output_fails(text, said):
    with pytest.raises(CrosspointError, match=said):
        energy.tbuf_figures(text)


def test_post_fails_without_the_log(tmp_path, capsys):
    assert energy.main(["mux", "--log", str(tmp_path / "run.log")]) == 1
    assert "cannot read the bench output" in capsys.readouterr().err


def test_post_prints_the_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(mux_text(dict(EVEN, **{"01": (16.0, 20.0)})))
    assert energy.main(["mux", "--log", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "ratio = 0.8\n" in printed and "ratio_s1 = 0\n" in printed and "ratio_s0 = 1\n" in printed


def test_post_prints_the_tbuf_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(tbuf_text(energy_dut=16.0))
    assert energy.main(["tbuf", "--log", str(log)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("ratio = 0.8\n")
    assert "leakage_ratio = 0.666667\n" in printed
    assert "leakage_ratio_en = 0\n" in printed and "leakage_ratio_z = 0\n" in printed


def test_tbuf_post_fails_on_garbled_output(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(tbuf_text(leakage_dut_on_1="nan"))
    assert energy.main(["tbuf", "--log", str(log)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "leakage_dut_on_1 is printed as 'nan'" in captured.err


def test_greatest_refuses_nothing():
    with pytest.raises(CrosspointError, match="no ratio"):
        energy.greatest({})


# ----------------------------------------------------------------------------
# Liberty lookup
# ----------------------------------------------------------------------------

KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_lookup_gives_table_entries_at_grid_points():
    # sg13g2_buf_1 rise_power at 0.0966 ns and 0.0234 pF is 0.00577911 pJ
    assert energy.table_energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", "rise", 0.0966, 0.0234) == \
        pytest.approx(0.00577911)
    # half way in both: mean of 0.00571442, 0.00612442, 0.00544305, 0.00577911
    assert energy.table_energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", "rise", 0.0576, 0.0122) == \
        pytest.approx((0.00571442 + 0.00612442 + 0.00544305 + 0.00577911) / 4)


def test_lookup_reads_an_input_pins_own_table():
    assert energy.table_energy(TYPICAL, "CFGLATCH_X1", "WE", None, "fall", 0.0186) == pytest.approx(0.00462126)
    with pytest.raises(CrosspointError, match="no load index"):
        energy.table_energy(TYPICAL, "CFGLATCH_X1", "WE", None, "fall", 0.0186, 0.01)


@pytest.mark.parametrize("slew, inside", [(0.0186 - 0.0078 * 1.01, False), (0.0186 - 0.0078 * 0.99, True),
                                          (2.5074 + 0.12444 * 1.01, False)])
def test_lookup_runs_a_tenth_of_an_interval_past_the_index_and_no_further(slew, inside):
    if inside:
        energy.table_energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", "fall", slew, 0.01)
    else:
        with pytest.raises(CrosspointError, match="outside the index"):
            energy.table_energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", "fall", slew, 0.01)


@pytest.mark.parametrize("cell, pin, related, when, said", [
    ("nokit_buf_1", "X", "A", None, "has no cell nokit_buf_1"),
    ("MUX4C_X1", "Y", "A0", None, "has no pin Y"),
    ("MUX4C_X1", "X", "A0", "S0&S1", "0 internal_power groups match"),
])
def test_lookup_refuses_what_the_file_does_not_hold(cell, pin, related, when, said):
    with pytest.raises(CrosspointError, match=said):
        energy.table_energy(TYPICAL, cell, pin, related, "rise", 0.0966, 0.01, when)


# ----------------------------------------------------------------------------
# Decks run apart from signoff
# ----------------------------------------------------------------------------

def test_a_deck_naming_the_kits_schematic_cells_is_refused(tmp_path):
    text = "title\n.include sg13g2_stdcell.spice\nx1 a b VDD VSS sg13g2_buf_1\n"
    with pytest.raises(CrosspointError, match="may stand in for the extracted ones"):
        energy.standalone(text, "typ", tmp_path, os.environ.get("PDK_ROOT", ""))


def test_a_deck_whose_cell_has_no_netlist_is_refused(tmp_path):
    with pytest.raises(CrosspointError, match="no extracted netlist .*; the extraction step, make extract"):
        energy.standalone("title\nx1 a b VDD VSS sg13g2_buf_1\n", "typ", tmp_path, os.environ.get("PDK_ROOT", ""))


def test_a_wrong_corner_is_refused(tmp_path):
    with pytest.raises(CrosspointError, match="unknown corner 'nokit'"):
        energy.standalone("title\nx1 a b VDD VSS sg13g2_buf_1\n", "nokit", tmp_path, "")


# ----------------------------------------------------------------------------
# Hand check on the extracted netlists
# ----------------------------------------------------------------------------

def extracted(own, kit_cells):
    """The kit's folder, once the extraction step has written the netlists of own and kit_cells."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    for cell in (*own, *kit_cells):
        netlist(cell, NETLISTS)
    return pdk_root


@pytest.fixture(scope="module")
def netlists():
    return extracted(OWN_CELLS, KIT_CELLS)


def state_00_only(text):
    """The mux deck with the select state 00 alone, both sides."""
    kept = [line for line in text.splitlines() if not re.match(r"\S+_(01|10|11)\s", line)]
    text = "\n".join(kept) + "\n"
    assert text.count("foreach state 00 01 10 11") == 1
    return text.replace("foreach state 00 01 10 11", "foreach state 00")


def driver_alone(text):
    """The deck with both muxes taken out and each load hung on its driver."""
    text = re.sub(r"(?m)^x(dut|kit)_\d\d\s.*\n", "", text)
    return re.sub(r"(?m)^(cl_(dut|kit)_\d\d\s+)x_", r"\1a_", text)


def bench_figures(text, pdk_root, folder, names):
    return energy.figures(energy.run_deck(text, "typ", NETLISTS, folder, pdk_root), names)


def test_driver_alone_draws_c_v_squared_and_its_liberty_energy(netlists, tmp_path):
    deck = driver_alone(state_00_only((BENCHES / "energy_MUX4C_X1.sp").read_text()))
    found = bench_figures(deck, netlists, tmp_path, ["dut_drv_rise_00", "dut_drv_fall_00", "dut_cell_rise_00",
                                                     "kit_drv_rise_00"])
    rise = found["dut_drv_rise_00"]
    fall = found["dut_drv_fall_00"]
    table = {edge: 1e3 * energy.table_energy(KIT_LIBERTY, "sg13g2_buf_1", "X", "A", edge, DRIVER_INPUT_SLEW,
                                             LOAD * 1e12) for edge in ("rise", "fall")}

    # both edges together: C V^2 and the Liberty's rise plus fall energy
    assert rise + fall - C_V2 == pytest.approx(table["rise"] + table["fall"], rel=0.05)

    # each edge: the kit's Liberty gives the buffer about the same internal
    # energy on either edge (5.7 fJ), while the extracted buffer draws about
    # 3.9 fJ with its output rising and 7.6 fJ with it falling, when its first
    # stage charges; so the falling edge is held to half its Liberty figure
    assert rise == pytest.approx(C_V2 + table["rise"], rel=0.15)
    assert fall == pytest.approx(table["fall"], rel=0.5)

    # with the cell taken out, its supply draws nothing, and both sides agree
    assert abs(found["dut_cell_rise_00"]) < 0.01
    assert found["kit_drv_rise_00"] == pytest.approx(rise, rel=1e-6)


def test_mux_share_agrees_with_its_liberty(netlists, tmp_path):
    deck = state_00_only((BENCHES / "energy_MUX4C_X1.sp").read_text())
    found = bench_figures(deck, netlists, tmp_path, ["dut_cell_rise_00", "dut_cell_fall_00", "dut_slew_rise_00",
                                                     "dut_slew_fall_00", "energy_dut_00", "energy_kit_00"])
    for edge, share in (("rise", found["dut_cell_rise_00"] - C_V2), ("fall", found["dut_cell_fall_00"])):
        slew = found[f"dut_slew_{edge}_00"] * 1e-3
        table = 1e3 * energy.table_energy(TYPICAL, "MUX4C_X1", "X", "A0", edge, slew, LOAD * 1e12, "!S0&!S1")
        assert share == pytest.approx(table, rel=0.1, abs=0.1), edge
    assert found["energy_dut_00"] < found["energy_kit_00"]


def test_latch_write_share_and_leakage_agree_with_its_liberty(netlists, tmp_path):
    text = (BENCHES / "energy_CFGLATCH_X1.sp").read_text()
    kept = [line for line in text.splitlines()
            if not re.match(r"(v_kit_(cell|d|we)|xd_kit|xwe_kit|xkit|cl_kit)\s", line)]
    deck = "\n".join(kept) + "\n"
    assert deck.count("foreach side dut kit") == 1
    deck = deck.replace("foreach side dut kit", "foreach side dut")
    found = bench_figures(deck, netlists, tmp_path, ["dut_cell_write_1", "dut_cell_write_0", "dut_d_slew_rise",
                                                     "dut_d_slew_fall", "dut_we_slew_rise", "dut_we_slew_fall",
                                                     "leakage_dut_1", "leakage_dut_0"])

    check_share_against_liberty(found, "CFGLATCH_X1", "WE")


def check_share_against_liberty(found, cell, clock):
    """The cell's share of each write and its leakage per stored bit against its Liberty.

    A write: D moves with the clock low, the clock rises and Q and QN switch,
    the clock falls. QN is unloaded in the bench, so its entry is read at the
    least load. Q's and QN's rise and fall entries are nearly equal, so a
    swap of their edges stays within the bound; a swapped D or clock edge,
    or a factor of 2 in C V^2 or in an arc's entry, does not.
    """
    rise, fall = f"{clock.lower()}_slew_rise", f"{clock.lower()}_slew_fall"

    def table(pin, related, edge, slew, load=None):
        return 1e3 * energy.table_energy(TYPICAL, cell, pin, related, edge, found[f"dut_{slew}"] * 1e-3, load)

    written = {
        "1": table("D", None, "rise", "d_slew_rise") + table("Q", clock, "rise", rise, 0.01)
        + table("QN", clock, "fall", rise, 0.001) + table(clock, None, "fall", fall),
        "0": table("D", None, "fall", "d_slew_fall") + table("Q", clock, "fall", rise, 0.01)
        + table("QN", clock, "rise", rise, 0.001) + table(clock, None, "fall", fall),
    }
    assert found["dut_cell_write_1"] - C_V2 == pytest.approx(written["1"], rel=0.1, abs=0.5)
    assert found["dut_cell_write_0"] == pytest.approx(written["0"], rel=0.1, abs=0.5)

    # leakage with the clock low, D at the stored bit; the Liberty's leakage
    # comes from an operating point of the characteriser, the bench's from
    # the end of a transient
    assert found["leakage_dut_1"] == pytest.approx(leakage_state(f"D&!{clock}&Q", cell), rel=0.02)
    assert found["leakage_dut_0"] == pytest.approx(leakage_state(f"!D&!{clock}&!Q", cell), rel=0.02)


def leakage_state(when, name="CFGLATCH_X1"):
    from crosspoint.char import liberty

    cell = [child for child in liberty.read(TYPICAL).get_groups("cell") if child.args[0] == name][0]
    for group in cell.get_groups("leakage_power"):
        if str(group["when"]).strip('"') == when:
            return float(group["value"])
    raise AssertionError(f"no leakage state {when} of {name}")


# ----------------------------------------------------------------------------
# CFGDFF_X1 bench on the extracted netlists
# ----------------------------------------------------------------------------

DFF = "CFGDFF_X1"
DFF_KIT_CELLS = ("sg13g2_buf_1", "sg13g2_dfrbpq_1")


@pytest.fixture(scope="module")
def dff_output(tmp_path_factory):
    """ngspice's output of the whole CFGDFF_X1 deck at typ, both sides."""
    pdk_root = extracted([DFF], DFF_KIT_CELLS)
    deck = (BENCHES / f"energy_{DFF}.sp").read_text()
    return energy.run_deck(deck, "typ", NETLISTS, tmp_path_factory.mktemp("dff"), pdk_root)


def moved(text, name, value):
    """The output with the figure name printed as value."""
    changed, count = re.subn(rf"(?m)^(\s*{name}\s*=\s*)\S+", rf"\g<1>{value}", text)
    assert count == 1, name
    return changed


def test_dff_bench_prints_every_figure_of_its_post(dff_output):
    lines = dict(energy.latch_figures(dff_output))
    parts = [f"{side}_{part}_write_{bit}" for side in ("dut", "kit") for part in ("cell", "d", "clk")
             for bit in energy.STORED]
    found = energy.figures(dff_output, ["energy_dut", "energy_kit", *parts])

    assert found["energy_kit"] > 0
    assert 0 < lines["ratio"] and 0 < lines["leakage_ratio"]
    assert lines["ratio"] == pytest.approx(found["energy_dut"] / found["energy_kit"], rel=1e-5)

    # every supply of both sides draws on both writes, the drivers included
    assert all(found[name] > 0 for name in parts), {name: found[name] for name in parts}


@pytest.mark.parametrize("name, level, said", [
    ("stored_dut_1", 0.6, "dut leakage, bit 1"),
    ("stored_kit_0", 0.13, "kit leakage, bit 0"),
    ("q_after_one_kit", 0.0, "kit write of 1"),
])
def test_dff_bench_output_with_a_level_off_its_rail_is_refused(dff_output, name, level, said):
    with pytest.raises(CrosspointError, match=said):
        energy.latch_figures(moved(dff_output, name, level))


def test_dff_bench_output_without_kit_energy_is_refused(dff_output):
    with pytest.raises(CrosspointError, match="the kit cell's figure is 0"):
        energy.latch_figures(moved(dff_output, "energy_kit", 0.0))


# ----------------------------------------------------------------------------
# CFGDFF_X1 share against its Liberty
# ----------------------------------------------------------------------------

def need_dff_liberty():
    from crosspoint.char import liberty

    if not any(child.args[0] == DFF for child in liberty.read(TYPICAL).get_groups("cell")):
        pytest.fail(f"{TYPICAL.name} has no cell {DFF} yet, so its share cannot be checked")


def test_dff_write_share_and_leakage_agree_with_its_liberty(dff_output):
    need_dff_liberty()
    found = energy.figures(dff_output, ["dut_cell_write_1", "dut_cell_write_0", "dut_d_slew_rise",
                                        "dut_d_slew_fall", "dut_clk_slew_rise", "dut_clk_slew_fall",
                                        "leakage_dut_1", "leakage_dut_0"])

    check_share_against_liberty(found, DFF, "CLK")


# ----------------------------------------------------------------------------
# TBUFC_X2 bench on the extracted netlists
# ----------------------------------------------------------------------------

TBUF = "TBUFC_X2"
TBUF_KIT_CELLS = ("sg13g2_buf_1", "sg13g2_ebufn_2")
TBUF_LOAD = 20e-15
TBUF_C_V2 = TBUF_LOAD * VDD ** 2 * 1e15      # fJ


@pytest.fixture(scope="module")
def tbuf_output(tmp_path_factory):
    """ngspice's output of the whole TBUFC_X2 deck at typ, both sides."""
    pdk_root = extracted([TBUF], TBUF_KIT_CELLS)
    deck = (BENCHES / f"energy_{TBUF}.sp").read_text()
    return energy.run_deck(deck, "typ", NETLISTS, tmp_path_factory.mktemp("tbuf"), pdk_root)


def test_tbuf_bench_prints_every_figure_of_its_post(tbuf_output):
    lines = dict(energy.tbuf_figures(tbuf_output))
    parts = [f"{side}_{part}_{edge}" for side in ("dut", "kit") for part in ("cell", "drv")
             for edge in ("rise", "fall")]
    found = energy.figures(tbuf_output, ["energy_dut", "energy_kit", *parts])

    assert lines["ratio"] == pytest.approx(found["energy_dut"] / found["energy_kit"], rel=1e-5)
    assert 0 < lines["leakage_ratio"]

    # every supply of both sides draws on both edges, and each cell's
    # supply charges the load on the rising one
    assert all(found[name] > 0 for name in parts), {name: found[name] for name in parts}
    assert found["dut_cell_rise"] > TBUF_C_V2 and found["kit_cell_rise"] > TBUF_C_V2


@pytest.mark.parametrize("name, level, said", [
    ("z_after_rise_dut", 0.0, "dut output rise"),
    ("held_kit_0", 0.6, "kit leakage, enabled with A at 0"),
])
def test_tbuf_bench_output_with_z_off_its_rail_is_refused(tbuf_output, name, level, said):
    with pytest.raises(CrosspointError, match=said):
        energy.tbuf_figures(moved(tbuf_output, name, level))


def need_tbuf_liberty():
    from crosspoint.char import liberty

    if not any(child.args[0] == TBUF for child in liberty.read(TYPICAL).get_groups("cell")):
        pytest.fail(f"{TYPICAL.name} has no cell {TBUF} yet, so its share cannot be checked")


def test_tbuf_share_agrees_with_its_liberty(tbuf_output):
    # the cell's share on the extracted netlist is 4.5 fJ with Z rising (less
    # C V^2, 28.8 fJ) and 10.7 fJ with Z falling, so a swapped edge, or a
    # factor of 2 in C V^2 or in an entry, lies well outside the bound
    need_tbuf_liberty()
    found = energy.figures(tbuf_output, ["dut_cell_rise", "dut_cell_fall", "dut_slew_rise", "dut_slew_fall",
                                         "energy_dut", "energy_kit"])
    for edge, share in (("rise", found["dut_cell_rise"] - TBUF_C_V2), ("fall", found["dut_cell_fall"])):
        slew = found[f"dut_slew_{edge}"] * 1e-3
        table = 1e3 * energy.table_energy(TYPICAL, TBUF, "Z", "A", edge, slew, TBUF_LOAD * 1e12)
        assert share == pytest.approx(table, rel=0.1, abs=0.1), edge
    assert found["energy_dut"] < found["energy_kit"]
