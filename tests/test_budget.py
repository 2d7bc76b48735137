# ============================================================================
# test_budget.py : the ten-cell projection of the CI time
# ============================================================================

import json

import pytest

from crosspoint import budget
from crosspoint.budget import Projection
from crosspoint.errors import CrosspointError

STAGES = {"venv": 50.0, "build": 20.0, "extract": 3.0, "char": 160.0, "contacts": 12.0, "pairs": 190.0,
          "check": 400.0, "pytest": 150.0, "signoff": 240.0}
CHAR = {"typ": {"CFGLATCH_X1": 30.0, "CFGDFF_X1": 50.0, "MUX4C_X1": 60.0, "TBUFC_X2": 20.0},
        "slow": {"CFGLATCH_X1": 30.0, "CFGDFF_X1": 48.0, "MUX4C_X1": 58.0, "TBUFC_X2": 19.0}}
CHECKS = {"lock": 0.0, "drc": 20.0, "abutment": 28.0, "lvs": 2.0, "pex": 2.0, "lef": 0.0, "original": 0.0,
          "routed": 0.0, "logic": 50.0, "liberty": 1.0, "arcs": 80.0, "spec": 100.0, "rebuilt": 0.0,
          "goals": 0.0, "faults": 120.0}

LOG = """cores: 2
stage venv: 50 s
stage build: 20 s
stage extract: 3 s
stage char: 160 s
stage contacts: 12 s
stage pairs: 190 s
726 passed, 1 xfailed in 150.0s (0:02:30)
signoff run: 240 s
stage check: 400 s
total: 815 s
"""


def char_folder(tmp_path, char=CHAR):
    for corner, cells in char.items():
        folder = tmp_path / "char" / corner
        folder.mkdir(parents=True)
        lines = []
        for name, seconds in cells.items():
            lines += [f"{corner}: {name}: 600 transients, {seconds:.0f} s",
                      f"{corner}: {name}: profile delay and slew            50 transients           4.8 s"]
        (folder / "char.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "char"


# ----------------------------------------------------------------------------
# Against a hand calculation
# ----------------------------------------------------------------------------

def test_projection_against_a_hand_calculation():
    found = budget.project(STAGES, CHAR, CHECKS, routed=40.0, faults_now=5)

    # typ: latch, two flops, two drivers, and the mux family at 1 + 2 x 3/6 +
    # 11/6 of MUX4C_X1
    typ = 30 + 2 * 50 + 2 * 20 + 60 * (1 + 2 * 0.5 + 11 / 6)
    assert found.char["typ"] == pytest.approx(typ)
    assert found.characterisation == pytest.approx(typ)

    # checks: drawn x 10/4, logic x 8.8333/4, abutment x 323/83, faults x 7/5
    drawn, logic = 10 / 4, (6 + 2 * 0.5 + 11 / 6) / 4
    after = ((20 + 2 + 2 + 1) * drawn + 28 * 323 / 83 + (50 + 80 + 100) * logic + 120 * 7 / 5 + 40 * drawn)
    before = 20 + 28 + 2 + 2 + 1 + 50 + 80 + 100 + 120
    assert found.stages["signoff"][1] == pytest.approx(240 * after / before)

    whole = (50 + 20 * drawn + 3 * (9 + 9) / (4 + 5) + typ + 12 * logic + 190 * drawn + 7 * 60
             + 150 * logic + 240 * after / before + (400 - 150 - 240))
    assert found.whole == pytest.approx(whole)


def test_abutment_junctions_of_today_match_the_check():
    # signoff reported 57 side-by-side junctions for the three drawn cells
    assert budget.junctions(3) == 57
    assert budget.junctions(20) == budget.ABUTMENT_CAP


@pytest.mark.xfail(strict=True, reason="listed miss: the formula gives 83 junctions for four row cells, where "
                                       "signoff reported 84 in the CI run of 0002311")
def test_abutment_junctions_of_four_cells_match_the_check():
    assert budget.junctions(4) == 84


# ----------------------------------------------------------------------------
# The slower corner sets the stage
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slower", ["typ", "slow"])
def test_slower_corner_sets_characterisation(slower):
    char = {corner: dict(CHAR["typ"]) for corner in budget.CORNERS}
    char[slower]["MUX4C_X1"] = 80.0
    stages = dict(STAGES, char=180.0)
    found = budget.project(stages, char, CHECKS, routed=40.0, faults_now=5)
    assert found.characterisation == pytest.approx(found.char[slower])
    assert found.char[slower] > min(found.char.values())


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("whole, characterisation, fits", [
    (3000.0, 900.0, True),
    (3000.5, 900.0, False),
    (3000.0, 900.5, False),
])
def test_limits(whole, characterisation, fits):
    assert Projection({}, {}, {}, whole, characterisation).fits() is fits


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_log_without_a_stage_fails(tmp_path):
    path = tmp_path / "ci.log"
    path.write_text(LOG.replace("stage pairs: 190 s\n", ""))
    with pytest.raises(CrosspointError, match="no time of pairs"):
        budget.read_log(path)


def test_log_with_a_stage_twice_fails(tmp_path):
    path = tmp_path / "ci.log"
    path.write_text(LOG + "stage char: 10 s\n")
    with pytest.raises(CrosspointError, match="char twice"):
        budget.read_log(path)


def test_log_is_read(tmp_path):
    path = tmp_path / "ci.log"
    path.write_text(LOG)
    assert budget.read_log(path) == STAGES


def test_missing_log_fails(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read the CI log"):
        budget.read_log(tmp_path / "ci.log")


def test_char_log_is_read(tmp_path):
    assert budget.read_char(char_folder(tmp_path)) == CHAR


def test_garbled_char_log_fails(tmp_path):
    folder = char_folder(tmp_path)
    with open(folder / "slow" / "char.log", "a") as log:
        log.write("slow: MUX4C_X1: 590 transients, sixty s\n")
    with pytest.raises(CrosspointError, match="cannot read 'slow: MUX4C_X1"):
        budget.read_char(folder)


def test_missing_corner_fails(tmp_path):
    folder = char_folder(tmp_path, {"typ": CHAR["typ"]})
    with pytest.raises(CrosspointError, match="cannot read .*slow"):
        budget.read_char(folder)


def test_corners_of_other_cells_fail():
    char = {"typ": CHAR["typ"], "slow": {"CFGLATCH_X1": 30.0}}
    with pytest.raises(CrosspointError, match="different cells"):
        budget.project(STAGES, char, CHECKS, routed=40.0, faults_now=5)


def test_char_log_of_another_run_fails():
    with pytest.raises(CrosspointError, match="not of one run"):
        budget.project(dict(STAGES, char=120.0), CHAR, CHECKS, routed=40.0, faults_now=5)


def test_missing_routed_seconds_fail():
    with pytest.raises(CrosspointError, match="routed check"):
        budget.project(STAGES, CHAR, CHECKS, routed=0.0, faults_now=5)


def test_unknown_check_fails():
    with pytest.raises(CrosspointError, match="no scale for the signoff check timing"):
        budget.project(STAGES, CHAR, dict(CHECKS, timing=3.0), routed=40.0, faults_now=5)


@pytest.mark.parametrize("text", ['{"checks": {"drc": {"status": "pass"}}}', "{", '{"checks": [1]}',
                                  '{"checks": {"faults": {"seconds": 1.0, "items": 5}}}'])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(CrosspointError, match="not a signoff report"):
        budget.read_checks(path)


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    path = tmp_path / "ci.log"
    path.write_text(LOG)
    routed = tmp_path / "routed.json"
    routed.write_text(json.dumps({"checks": {"routed": {"seconds": 40.0}}}))
    status = budget.main(["--log", str(path), "--char", str(char_folder(tmp_path)),
                          "--report", str(tmp_path / "report.json"), "--routed", str(routed)])
    assert status == 1
    assert "cannot read the signoff report" in capsys.readouterr().err


def test_command_prints_the_projection(tmp_path, capsys):
    path = tmp_path / "ci.log"
    path.write_text(LOG)
    report = tmp_path / "report.json"
    checks = {name: {"seconds": seconds, "items": [{}] * 5 if name == "faults" else []}
              for name, seconds in CHECKS.items()}
    report.write_text(json.dumps({"checks": checks}))
    routed = tmp_path / "routed.json"
    routed.write_text(json.dumps({"checks": {"routed": {"seconds": 40.0}}}))
    status = budget.main(["--log", str(path), "--char", str(char_folder(tmp_path)),
                          "--report", str(report), "--routed", str(routed)])
    printed = capsys.readouterr().out
    assert status == 0
    expected = budget.project(STAGES, CHAR, CHECKS, routed=40.0, faults_now=5)
    assert f"whole run: {expected.whole / 60:.1f} min" in printed


def test_command_fails_on_a_report_without_faults(tmp_path, capsys):
    path = tmp_path / "ci.log"
    path.write_text(LOG)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {name: {"seconds": seconds, "items": []}
                                             for name, seconds in CHECKS.items()}}))
    routed = tmp_path / "routed.json"
    routed.write_text(json.dumps({"checks": {"routed": {"seconds": 40.0}}}))
    status = budget.main(["--log", str(path), "--char", str(char_folder(tmp_path)),
                          "--report", str(report), "--routed", str(routed)])
    assert status == 1
    assert "holds no fault" in capsys.readouterr().err

