# ============================================================================
# budget.py : CI time projected to the ten cells of the release
# ============================================================================
#
# A CI run of today's cells is scaled, stage by stage and check by check, to
# the ten cells of the first release with the routing tile and the guard
# strip. Each cell not drawn yet takes the measured seconds of the drawn cell
# of its family, times a factor of its inputs against that cell's.

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from crosspoint.errors import CrosspointError

CORNERS = ("typ", "slow")
MINUTE = 60.0

# limits of crosspoint-cells architecture, section 13, on 2 cores
WHOLE_LIMIT = 50 * MINUTE
CHAR_LIMIT  = 15 * MINUTE

# the routing tile's flow, from its own issue's budget on 2 cores; a budget,
# not a measurement, until make tile exists
TILE_FLOW = 7 * MINUTE


@dataclass(frozen=True)
class Cell:
    name: str
    family: str          # the drawn cell whose seconds it takes
    factor: float        # its inputs against the family cell's
    logic: bool = True   # characterised, simulated and benched
    reason: str = ""


# MUX4C_X1 has six inputs. MUX8C_X1 assumes the side sweep of the inputs on
# the arc's path only, as planned for it.
TEN = (
    Cell("CFGLATCH_X1", "CFGLATCH_X1", 1.0),
    Cell("CFGDFF_X1",   "CFGDFF_X1",   1.0),
    Cell("MUX4C_X1",    "MUX4C_X1",    1.0),
    Cell("TBUFC_X2",    "TBUFC_X2",    1.0),
    Cell("MUX2C_X1",    "MUX4C_X1",    3 / 6, reason="A0, A1, S"),
    Cell("MUX2C_X2",    "MUX4C_X1",    3 / 6, reason="A0, A1, S"),
    Cell("MUX8C_X1",    "MUX4C_X1",    11 / 6, reason="A0 to A7, S0 to S2"),
    Cell("CFGDFF_X2",   "CFGDFF_X1",   1.0, reason="the arcs of CFGDFF_X1"),
    Cell("TBUFC_X4",    "TBUFC_X2",    1.0, reason="the arcs of TBUFC_X2"),
    Cell("GUARDSTRIP",  "",            0.0, logic=False, reason="no logic"),
)

# netlists of the extraction step: the logic cells and the kit cells of the
# benches and the contact drivers
KIT_NOW   = 5
KIT_AFTER = 9

# faults of the specification and of the library's own checks, with the
# guard strip's mosaic fault and the tile's enable fault
FAULTS_AFTER = 7

# abutment junctions of n row cells beside the 3 kit cells of the check,
# capped as signoff caps them
ABUTMENT_KIT = 3
ABUTMENT_CAP = 500

STAGE   = re.compile(r"^stage (\w+): (\d+) s$")
SIGNOFF = re.compile(r"^signoff run: (\d+) s$")
PYTEST  = re.compile(r"^\d+ passed.* in ([\d.]+)s")
CELL    = re.compile(r"^(\w+): (\w+): (\d+) transients, (\d+) s$")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_log(path):
    """{stage: seconds} of a .ci/run log, with signoff and pytest split out of check."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CrosspointError(f"cannot read the CI log {path}") from None
    found = {}
    for line in lines:
        for pattern, name in ((STAGE, None), (SIGNOFF, "signoff"), (PYTEST, "pytest")):
            match = pattern.match(line.strip())
            if match:
                key = name or match.group(1)
                if key in found:
                    raise CrosspointError(f"{path} gives the time of {key} twice")
                found[key] = float(match.group(2 if name is None else 1))
    missing = [key for key in ("venv", "build", "extract", "char", "contacts", "pairs", "check", "pytest", "signoff")
               if key not in found]
    if missing:
        raise CrosspointError(f"{path} gives no time of {', '.join(missing)}")
    return found


def read_char(folder):
    """{corner: {cell: seconds}} from each corner's char.log."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "char.log"
        try:
            lines = path.read_text().splitlines()
        except OSError:
            raise CrosspointError(f"cannot read {path}") from None
        cells = {}
        for line in lines:
            if ": profile " in line:
                continue
            match = CELL.match(line.strip())
            if not match or match.group(1) != corner:
                raise CrosspointError(f"{path}: cannot read '{line}'")
            cells[match.group(2)] = float(match.group(4))
        if not cells:
            raise CrosspointError(f"{path} times no cell")
        found[corner] = cells
    return found


def read_checks(path):
    """{check: (seconds, items)} of a signoff report.json."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
        found = {}
        for name, check in checks.items():
            items = check.get("items", [])
            if not isinstance(items, list):
                raise TypeError(name)
            found[name] = (float(check["seconds"]), len(items))
        return found
    except OSError:
        raise CrosspointError(f"cannot read the signoff report {path}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise CrosspointError(f"{path} is not a signoff report with the seconds of each check") from None


# ----------------------------------------------------------------------------
# Projection
# ----------------------------------------------------------------------------

def drawn_now(char):
    names = set(char[CORNERS[0]])
    if any(set(cells) != names for cells in char.values()):
        raise CrosspointError("the corners of char.log time different cells")
    unknown = names - {cell.name for cell in TEN}
    if unknown:
        raise CrosspointError(f"char.log times {', '.join(sorted(unknown))}, not a cell of the release")
    return names


def family_factor(now, cells=TEN):
    """Logic work of the ten cells over that of the drawn ones, each cell weighted by its factor."""
    after = sum(cell.factor for cell in cells if cell.logic)
    return after / sum(cell.factor for cell in cells if cell.name in now)


def char_seconds(char, cells=TEN):
    """{corner: seconds} of every cell of the release, each from its family's measured cell."""
    found = {}
    for corner, measured in char.items():
        total = 0.0
        for cell in cells:
            if not cell.logic:
                continue
            if cell.family not in measured:
                raise CrosspointError(f"{cell.name} takes the seconds of {cell.family}, which char.log does not time")
            total += measured[cell.family] * cell.factor
        found[corner] = total
    return found


def junctions(row_cells):
    return min(2 * ((row_cells + ABUTMENT_KIT) ** 2 - ABUTMENT_KIT ** 2) + 3, ABUTMENT_CAP)


def check_scales(now, faults_now):
    """Scale of each signoff check from today's cells to the ten."""
    drawn = len(TEN) / len(now)
    logic = family_factor(now)
    scales = {name: drawn for name in ("lock", "drc", "lvs", "pex", "lef", "original", "liberty", "rebuilt")}
    scales.update(logic=logic, arcs=logic, spec=logic, goals=1.0, record=1.0,
                  abutment=junctions(len(TEN)) / junctions(len(now)),
                  faults=FAULTS_AFTER / faults_now)
    return scales


@dataclass
class Projection:
    stages: dict         # stage: (measured seconds, projected seconds, how)
    checks: dict         # check: (measured seconds, projected seconds)
    char: dict           # corner: projected seconds of the cells
    whole: float
    characterisation: float

    def fits(self):
        return self.whole <= WHOLE_LIMIT and self.characterisation <= CHAR_LIMIT


def project(stages, char, checks, routed, faults_now):
    """Projection of a 2-core CI run; routed: the routed check's seconds on the pairs block."""
    now = drawn_now(char)
    drawn = len(TEN) / len(now)
    logic = family_factor(now)

    # char: the corners run side by side, so the slower one sets the stage
    measured = {corner: sum(cells.values()) for corner, cells in char.items()}
    overhead = stages["char"] - max(measured.values())
    if overhead < -0.5 * len(now):
        raise CrosspointError(f"char.log times {max(measured.values()):.0f} s of cells in a char stage of "
                              f"{stages['char']:.0f} s; they are not of one run")
    corners = char_seconds(char)
    characterisation = max(overhead, 0.0) + max(corners.values())

    # signoff: the checks run side by side, so the wall time scales with their sum
    if routed <= 0:
        raise CrosspointError("the routed check's measured seconds are missing")
    scales = check_scales(now, faults_now)
    unknown = sorted(set(checks) - set(scales) - {"routed"})
    if unknown:
        raise CrosspointError(f"no scale for the signoff check {', '.join(unknown)}")
    projected = {name: (seconds, seconds * scales[name]) for name, seconds in checks.items() if name != "routed"}
    projected["routed"] = (checks.get("routed", 0.0), routed * drawn)
    before = sum(seconds for seconds, _ in projected.values())
    if before <= 0:
        raise CrosspointError("the signoff report gives no check any seconds")
    after = sum(seconds for _, seconds in projected.values())
    signoff = stages["signoff"] * after / before

    rows = {
        "venv":     (stages["venv"], stages["venv"], "as measured"),
        "build":    (stages["build"], stages["build"] * drawn, f"x {drawn:.2f}, drawn cells"),
        "extract":  (stages["extract"],
                     stages["extract"] * (sum(cell.logic for cell in TEN) + KIT_AFTER) / (len(now) + KIT_NOW),
                     "x netlists"),
        "char":     (stages["char"], characterisation, "per family, slower corner"),
        "contacts": (stages["contacts"], stages["contacts"] * logic, f"x {logic:.2f}, logic cells by inputs"),
        "pairs":    (stages["pairs"], stages["pairs"] * drawn, f"x {drawn:.2f}, drawn cells"),
        "tile":     (0.0, TILE_FLOW, "the tile's budget"),
        "pytest":   (stages["pytest"], stages["pytest"] * logic, f"x {logic:.2f}, logic cells by inputs"),
        "signoff":  (stages["signoff"], signoff, "x the sum of the check seconds"),
    }
    setup = stages["check"] - stages["pytest"] - stages["signoff"]
    rows["other"] = (setup, max(setup, 0.0), "as measured")
    whole = sum(projected_seconds for _, projected_seconds, _ in rows.values())
    return Projection(rows, projected, corners, whole, characterisation)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(projection):
    lines = ["Stage          measured (s)   projected (s)   scaled"]
    for name, (measured, projected, how) in projection.stages.items():
        lines.append(f"{name:<14} {measured:>12.0f}   {projected:>13.0f}   {how}")
    lines.append(f"{'whole':<14} {'':>12}   {projection.whole:>13.0f}   limit {WHOLE_LIMIT:.0f}")
    lines += ["", "Check          measured (s)   projected (s)"]
    for name, (measured, projected) in projection.checks.items():
        lines.append(f"{name:<14} {measured:>12.1f}   {projected:>13.1f}")
    lines += ["", "Corner         cells projected (s)"]
    for corner, seconds in projection.char.items():
        lines.append(f"{corner:<14} {seconds:>20.0f}")
    lines += ["",
              f"characterisation: {projection.characterisation / MINUTE:.1f} min (at most {CHAR_LIMIT / MINUTE:.0f})",
              f"whole run: {projection.whole / MINUTE:.1f} min (at most {WHOLE_LIMIT / MINUTE:.0f})",
              "the projection fits" if projection.fits() else "the projection does not fit"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crosspoint.budget",
                                     description="project a 2-core CI run to the ten cells of the release")
    parser.add_argument("--log", required=True, help="output of .ci/run on 2 cores")
    parser.add_argument("--char", default="build/char", help="folder of the run's typ/char.log and slow/char.log")
    parser.add_argument("--report", default="build/signoff/crosspoint/report.json")
    parser.add_argument("--routed", required=True, help="report.json of signoff run --only routed on the pairs block")
    args = parser.parse_args(argv)
    try:
        checks = read_checks(args.report)
        routed = read_checks(args.routed).get("routed")
        if routed is None:
            raise CrosspointError(f"{args.routed} has no routed check")
        faults = checks.get("faults", (0.0, 0))[1]
        if not faults:
            raise CrosspointError(f"{args.report} holds no fault")
        seconds = {name: check_seconds for name, (check_seconds, _) in checks.items()}
        projection = project(read_log(args.log), read_char(args.char), seconds, routed[0], faults)
    except CrosspointError as error:
        print(f"crosspoint budget: {error}", file=sys.stderr)
        return 1
    print(report(projection), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
