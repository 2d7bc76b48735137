# ============================================================================
# test_topology.py : the MUX4C, CFGDFF and TBUFC topology studies
# ============================================================================

import shutil

import pytest

from crosspoint import study
from crosspoint.errors import CrosspointError

REPORT = study.REPO / study.REPORT
SUPPLY = 1.2
LOAD_STEP = 10e-15

# The short decks gave the whole study's drawn figures to all six printed
# digits. The same flip-flop circuit placed in another order moved the kit's
# figure by 0.026%, so a gap of that size is the solver's, not the circuit's;
# 0.1% stays fifteen times under the closest margin (tg_tri under tri_tg, 1.5%).
SHORT_TOLERANCE = 1e-3

# Z must cross half the supply within this of A, on the same edge; a Z that
# never switches has no delay, and an inverted one crosses 4 ns later
FOLLOWS = 1000.0   # ps

SHORT_FIXTURES = {study.FLOP: "short_flop", study.MUX: "short_mux", study.TBUF: "short_tbuf"}


def deck_of(whole):
    return whole.deck


def energies(found, candidates):
    return {name: found[f"energy_{name}"] for name in candidates}


def check_load_share(found):
    # 10 fF more on the driver costs C V^2 on the rising edge and nothing on
    # the falling one
    hand = LOAD_STEP * SUPPLY ** 2 * 1e15
    assert found["driver_rise_20"] - found["driver_rise_10"] == pytest.approx(hand, rel=0.05)
    assert abs(found["driver_fall_20"] - found["driver_fall_10"]) < 0.05 * hand


def check_chain(found, name):
    # the first stage takes the 1 on the slow edge and the second keeps its 0
    assert found[f"chain_{name}_1"] > 0.9 * SUPPLY
    assert found[f"chain_{name}_2"] < 0.1 * SUPPLY


def check_follows(found, name):
    # Z follows A on both edges, so the energy is that of a switching output
    for edge in study.EDGES:
        assert 0 < found[f"delay_{name}_{edge}"] < FOLLOWS, edge


@pytest.fixture(scope="module")
def report():
    return study.read_report(REPORT)


# ----------------------------------------------------------------------------
# Committed report against the decks and the kit
# ----------------------------------------------------------------------------

def test_report_matches_decks_and_kit(report):
    problems = study.stale(report.digests, study.used_files())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("whole", study.STUDIES, ids=deck_of)
def test_drawn_candidate_takes_least_energy(report, whole):
    assert study.least(energies(report.values(whole), whole.candidates)) == whole.drawn


@pytest.mark.parametrize("whole", study.STUDIES, ids=deck_of)
def test_drawn_candidate_beats_kit(report, whole):
    found = energies(report.values(whole), whole.candidates)
    assert found[whole.drawn] < found["kit"]


@pytest.mark.parametrize("name", study.FLOP.candidates)
def test_flop_chain_does_not_race(report, name):
    check_chain(report.values(study.FLOP), name)


@pytest.mark.parametrize("name", study.TBUF.candidates)
def test_tbuf_output_follows_input(report, name):
    check_follows(report.values(study.TBUF), name)


@pytest.mark.parametrize("whole", study.STUDIES, ids=deck_of)
def test_load_share_matches_c_v_squared(report, whole):
    check_load_share(report.values(whole))


# ----------------------------------------------------------------------------
# Short decks: the drawn candidate alone
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def short_flop(tmp_path_factory):
    return study.short_values(study.FLOP, tmp_path_factory.mktemp("cfgdff_topology_short"))


@pytest.fixture(scope="module")
def short_mux(tmp_path_factory):
    return study.short_values(study.MUX, tmp_path_factory.mktemp("mux4c_topology_short"))


@pytest.fixture(scope="module")
def short_tbuf(tmp_path_factory):
    return study.short_values(study.TBUF, tmp_path_factory.mktemp("tbufc_topology_short"))


@pytest.fixture(params=study.STUDIES, ids=deck_of)
def short(request):
    return request.param, request.getfixturevalue(SHORT_FIXTURES[request.param])


def test_short_drawn_energy_equals_report(report, short):
    whole, found = short
    name = f"energy_{whole.drawn}"
    assert found[name] == pytest.approx(report.values(whole)[name], rel=SHORT_TOLERANCE)


def test_short_drawn_takes_least_energy(report, short):
    whole, found = short
    others = energies(report.values(whole), whole.candidates)
    assert study.least(others | {whole.drawn: found[f"energy_{whole.drawn}"]}) == whole.drawn


def test_short_drawn_beats_kit(report, short):
    whole, found = short
    assert found[f"energy_{whole.drawn}"] < report.values(whole)["energy_kit"]


def test_short_flop_chain_does_not_race(short_flop):
    check_chain(short_flop, study.FLOP.drawn)


def test_short_tbuf_output_follows_input(short_tbuf):
    check_follows(short_tbuf, study.TBUF.drawn)


def test_short_load_share_matches_c_v_squared(short):
    check_load_share(short[1])


# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("energy_kit = 1.0\n", "no figure for energy_tg_tri"),
    ("energy_kit = 1.0\nenergy_tg_tri = nan?\n", "not a number"),
    ("energy_kit = 1.0\nenergy_tg_tri = nan\n", "not a number"),
    ("energy_kit = 1.0\nenergy_kit = 2.0\nenergy_tg_tri = 1.0\n", "printed twice"),
])
def test_garbled_output_refused(text, message):
    with pytest.raises(CrosspointError, match=message):
        study.values(study.printed(text), ["energy_kit", "energy_tg_tri"], "deck")


def test_failed_deck_refused(tmp_path):
    deck = tmp_path / "benches" / "broken.sp"
    deck.parent.mkdir()
    deck.write_text("broken\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(CrosspointError, match="broken.sp"):
        study.simulate(deck, tmp_path / "run")


@pytest.mark.parametrize("energies_given, expected", [
    ({"kit": 2.0, "tg_one": 1.0}, "tg_one"),
    ({"kit": 1.0, "tg_one": 2.0}, "kit"),
])
def test_least_takes_the_least_either_order(energies_given, expected):
    assert study.least(energies_given) == expected


@pytest.mark.parametrize("delay, follows", [(999.0, True), (1001.0, False), (-1.0, False)])
def test_output_follows_within_a_nanosecond(delay, follows):
    found = {"delay_nand_nor_rise": 120.0, "delay_nand_nor_fall": delay}
    if follows:
        check_follows(found, "nand_nor")
    else:
        with pytest.raises(AssertionError, match="fall"):
            check_follows(found, "nand_nor")


def test_least_refuses_a_tie():
    with pytest.raises(CrosspointError, match="tie"):
        study.least({"kit": 1.0, "tg_one": 1.0})


# ----------------------------------------------------------------------------
# Report file
# ----------------------------------------------------------------------------

def written_report(folder, drop=None):
    """A report of made-up figures for every name the checks read, less drop."""
    figures = {whole.deck: {name: "1.5" for name in whole.names(whole.candidates) if name != drop}
               for whole in study.STUDIES}
    path = folder / "topology_study.txt"
    study.write_report(path, {"benches/cfgdff_topology.sp": "0" * 64}, figures, "ngspice-45",
                       "python -m crosspoint.study run --out topology_study.txt")
    return path


def test_report_reads_back(tmp_path):
    report = study.read_report(written_report(tmp_path))
    assert report.digests == {"benches/cfgdff_topology.sp": "0" * 64}
    assert report.values(study.FLOP)["energy_tg_one"] == 1.5


@pytest.mark.parametrize("line, message", [
    ("cfgdff_topology.sp  energy_extra", r"topology_study.txt:\d+: not a line of the report"),
    ("cfgdff_topology.sp  energy_extra  1.2.3", "not a number"),
    ("cfgdff_topology.sp  energy_tg_one  2.5", "energy_tg_one of cfgdff_topology.sp is printed twice"),
])
def test_garbled_report_refused(tmp_path, line, message):
    path = written_report(tmp_path)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(CrosspointError, match=message):
        study.read_report(path)


def test_report_without_heading_refused(tmp_path):
    path = written_report(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(CrosspointError, match="heading"):
        study.read_report(path)


def test_missing_report_refused(tmp_path):
    with pytest.raises(CrosspointError, match="missing; run `make study`"):
        study.read_report(tmp_path / "topology_study.txt")


@pytest.mark.parametrize("whole, drop", [(study.FLOP, "energy_tg_one"), (study.TBUF, "delay_nand_nor_fall")],
                         ids=["energy", "delay"])
def test_missing_figure_refused(tmp_path, whole, drop):
    report = study.read_report(written_report(tmp_path, drop=drop))
    with pytest.raises(CrosspointError, match=f"no figure for {drop}"):
        report.values(whole)


# ----------------------------------------------------------------------------
# Digests
# ----------------------------------------------------------------------------

@pytest.fixture
def copied_deck(tmp_path):
    """A copy of the flip-flop deck in a repository of tmp_path; the name the report gives it."""
    name = f"{study.BENCHES}/{study.FLOP.deck}"
    (tmp_path / study.BENCHES).mkdir()
    shutil.copy(study.REPO / name, tmp_path / name)
    return name, tmp_path / name


def test_digest_check_passes_an_unchanged_file(tmp_path, copied_deck):
    name, path = copied_deck
    listed = {name: study.digest(path)}
    assert study.stale(listed, {name: path}, repo=tmp_path, pdk_root=tmp_path / "kit") == []


def test_digest_check_finds_one_changed_byte(tmp_path, copied_deck):
    name, path = copied_deck
    listed = {name: study.digest(path)}
    text = bytearray(path.read_bytes())
    text[-2] ^= 1
    path.write_bytes(bytes(text))
    problems = study.stale(listed, {name: path}, repo=tmp_path, pdk_root=tmp_path / "kit")
    assert problems == [f"{name}: differs from the report's digest; run `make study`"]


def test_digest_check_finds_a_missing_file(tmp_path, copied_deck):
    name, path = copied_deck
    listed = {name: study.digest(path)}
    path.unlink()
    problems = study.stale(listed, {name: path}, repo=tmp_path, pdk_root=tmp_path / "kit")
    assert problems == [f"{name}: missing; run `make study`"]


def test_digest_check_finds_another_set_of_files(tmp_path, copied_deck):
    name, path = copied_deck
    listed = {"benches/old.sp": study.digest(path)}
    shutil.copy(path, tmp_path / "benches" / "old.sp")
    problems = study.stale(listed, {name: path}, repo=tmp_path, pdk_root=tmp_path / "kit")
    assert problems == [
        "benches/old.sp: listed in the report but no longer read by the decks; run `make study`",
        f"{name}: read by the decks but not listed in the report; run `make study`",
    ]


def made_up_kit(root):
    """A kit under root with a .spiceinit, one OSDI file, a corner library and a cell library."""
    kit = root / "ihp-sg13g2"
    ngspice = kit / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    (ngspice / "osdi").mkdir()
    (kit / "cells").mkdir()
    (ngspice / ".spiceinit").write_text(
        "* set-up\n"
        "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models $PDK_ROOT/$PDK/cells )\n"
        "*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/unused.osdi'\n"
        "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/model.osdi'\n")
    (ngspice / "osdi" / "model.osdi").write_bytes(b"\0osdi")
    (ngspice / "models" / "corner.lib").write_text(".LIB mos_tt\n.include device.lib\n.ENDL mos_tt\n")
    (ngspice / "models" / "device.lib").write_text("* devices\n.include 'parameters.lib'\n")
    (ngspice / "models" / "parameters.lib").write_text(".param a=1\n")
    (kit / "cells" / "cells.spice").write_text(".subckt cell a\n.ends\n")
    return kit


def test_used_files_follow_the_decks_and_the_kit(tmp_path):
    made_up_kit(tmp_path / "pdk")
    benches = tmp_path / "repo" / study.BENCHES
    benches.mkdir(parents=True)
    for whole in study.STUDIES:
        (benches / whole.deck).write_text(f"title\n.include {whole.deck}.bench\n.end\n")
        (benches / f"{whole.deck}.bench").write_text(
            ".lib corner.lib mos_tt\n.include cells.spice\n.control\n.include not_read.sp\n.endc\n")
    used = study.used_files(tmp_path / "repo", tmp_path / "pdk")
    kit = "$PDK_ROOT/ihp-sg13g2"
    assert list(used) == [
        "benches/cfgdff_topology.sp", "benches/cfgdff_topology.sp.bench",
        "benches/mux4c_topology.sp", "benches/mux4c_topology.sp.bench",
        "benches/tbufc_topology.sp", "benches/tbufc_topology.sp.bench",
        f"{kit}/libs.tech/ngspice/.spiceinit", f"{kit}/libs.tech/ngspice/osdi/model.osdi",
        f"{kit}/libs.tech/ngspice/models/corner.lib", f"{kit}/libs.tech/ngspice/models/device.lib",
        f"{kit}/libs.tech/ngspice/models/parameters.lib", f"{kit}/cells/cells.spice",
    ]
    for name, path in used.items():
        assert study.locate(name, tmp_path / "repo", tmp_path / "pdk") == path


def test_used_files_refuse_an_unfound_include(tmp_path):
    made_up_kit(tmp_path / "pdk")
    benches = tmp_path / "repo" / study.BENCHES
    benches.mkdir(parents=True)
    for whole in study.STUDIES:
        (benches / whole.deck).write_text("title\n.include nowhere.sp\n.end\n")
    with pytest.raises(CrosspointError, match="names nowhere.sp"):
        study.used_files(tmp_path / "repo", tmp_path / "pdk")
