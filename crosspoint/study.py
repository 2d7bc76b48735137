# ============================================================================
# study.py : whole topology studies and their committed report
# ============================================================================

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from crosspoint.char.ngspice import program
from crosspoint.errors import CrosspointError

REPO           = Path(__file__).resolve().parent.parent
BENCHES        = "benches"
REPORT         = Path("reports") / "topology_study.txt"
KIT            = "ihp-sg13g2"
SPICEINIT      = Path(KIT) / "libs.tech" / "ngspice" / ".spiceinit"
KIT_LABEL      = "$PDK_ROOT"

# report layout
TITLE          = "crosspoint study: every figure of the whole topology decks, and the files they read"
FILES_HEADER   = ("file", "sha256")
FIGURES_HEADER = ("deck", "figure", "value")

FIGURE         = re.compile(r"^(\w+) = (\S+)$")
DIGEST         = re.compile(r"^[0-9a-f]{64}$")
VARIABLE       = re.compile(r"\$(\w+)")
LIST           = re.compile(r"\((.*)\)")

# output edges, and loads in fF of the lone driver
EDGES          = ("rise", "fall")
LOADS          = (10, 20)


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Study:
    deck: str
    short: str
    drawn: str
    candidates: tuple
    chained: bool
    timed: bool = False

    def names(self, candidates):
        """Figures the checks read, for those candidates."""
        names = [f"energy_{name}" for name in candidates]
        names += [f"driver_{edge}_{load}" for edge in EDGES for load in LOADS]
        if self.chained:
            names += [f"chain_{name}_{stage}" for name in candidates for stage in (1, 2)]
        if self.timed:
            names += [f"delay_{name}_{edge}" for name in candidates for edge in EDGES]
        return names


FLOP = Study(deck="cfgdff_topology.sp", short="cfgdff_topology_short.sp", drawn="tg_one",
             candidates=("kit", "c2mos_one", "c2mos_two", "tg_two", "tg_one"), chained=True)
MUX = Study(deck="mux4c_topology.sp", short="mux4c_topology_short.sp", drawn="tg_tri",
            candidates=("kit", "tri_tg", "tg_tg", "tg_tri", "tri_tri"), chained=False)
TBUF = Study(deck="tbufc_topology.sp", short="tbufc_topology_short.sp", drawn="nand_nor",
             candidates=("kit", "inv_tri", "nand_nor"), chained=False, timed=True)
STUDIES = (FLOP, MUX, TBUF)


def kit_root():
    """The folder that holds the kit, from PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise CrosspointError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


# ----------------------------------------------------------------------------
# Files the decks read
# ----------------------------------------------------------------------------

def expand(word, pdk_root):
    """word with $PDK_ROOT and $PDK put in, as ngspice reads the kit's .spiceinit."""
    values = {"PDK_ROOT": str(pdk_root), "PDK": KIT}

    def value(match):
        if match[1] not in values:
            raise CrosspointError(f"the kit's .spiceinit names ${match[1]}, which ngspice is not given")
        return values[match[1]]

    return VARIABLE.sub(value, word)


def spiceinit(pdk_root):
    """(sourcepath folders, OSDI files) that the kit's .spiceinit sets."""
    path = Path(pdk_root) / SPICEINIT
    if not path.is_file():
        raise CrosspointError(f"no ngspice set-up of the kit at {path}")
    folders, models = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == ["setcs", "sourcepath"]:
            inside = LIST.search(line)
            if not inside:
                raise CrosspointError(f"{path}: a sourcepath that is not a list: {line.strip()!r}")
            folders += [Path(expand(word, pdk_root)) for word in inside[1].split() if word != "$sourcepath"]
        elif words[0] == "osdi":
            models += [Path(expand(word.strip("'\""), pdk_root)) for word in words[1:]]
    if not folders or not models:
        raise CrosspointError(f"{path} sets no sourcepath or loads no OSDI model")
    return folders, models


def references(path):
    """Files that .include and .lib lines of path name, outside .control blocks."""
    names = []
    control = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword in (".include", ".inc") and len(words) > 1:
            names.append(words[1].strip("'\""))
        # a .lib line of one word opens a section of a library file
        elif keyword == ".lib" and len(words) > 2:
            names.append(words[1].strip("'\""))
    return names


def label(path, repo, pdk_root):
    """path as the report names it: under $PDK_ROOT or from the top of the repository."""
    path = Path(path)
    if path.is_relative_to(pdk_root):
        return f"{KIT_LABEL}/{path.relative_to(pdk_root).as_posix()}"
    if path.is_relative_to(repo):
        return path.relative_to(repo).as_posix()
    return path.as_posix()


def locate(name, repo, pdk_root):
    """The path of a file the report names."""
    if name.startswith(KIT_LABEL + "/"):
        return Path(pdk_root) / name.removeprefix(KIT_LABEL + "/")
    return Path(repo) / name


def read_files(deck, folders):
    """Every file that deck reads, deck first, each once: a file is looked for beside
    the file that names it, then in the sourcepath folders, as ngspice looks."""
    read = []
    waiting = [Path(deck)]
    while waiting:
        path = waiting.pop()
        if not path.is_file():
            raise CrosspointError(f"{path} is missing")
        if path in read:
            continue
        read.append(path)
        found = []
        for name in references(path):
            candidates = [path.parent / name] + [folder / name for folder in folders]
            chosen = next((candidate for candidate in candidates if candidate.is_file()), None)
            if chosen is None:
                raise CrosspointError(f"{path} names {name}, which is neither beside it "
                                      "nor on the kit's sourcepath")
            found.append(chosen)
        waiting += reversed(found)
    return read


def used_files(repo=REPO, pdk_root=None):
    """{label: path} of every file the whole decks read: decks, bench files and kit files."""
    pdk_root = Path(pdk_root) if pdk_root else kit_root()
    folders, models = spiceinit(pdk_root)
    read = [path for study in STUDIES for path in read_files(Path(repo) / BENCHES / study.deck, folders)]
    benches = [path for path in read if path.is_relative_to(repo)]
    kit = [Path(pdk_root) / SPICEINIT, *models] + [path for path in read if path not in benches]
    return {label(path, repo, pdk_root): path for path in benches + kit}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stale(listed, used, repo=REPO, pdk_root=None):
    """One line for every file whose digest is not the report's, or that only one side names."""
    pdk_root = Path(pdk_root) if pdk_root else kit_root()
    problems = []
    for name, sha256 in listed.items():
        path = locate(name, repo, pdk_root)
        if not path.is_file():
            problems.append(f"{name}: missing")
        elif digest(path) != sha256:
            problems.append(f"{name}: differs from the report's digest")
        if name not in used:
            problems.append(f"{name}: listed in the report but no longer read by the decks")
    problems += [f"{name}: read by the decks but not listed in the report" for name in used if name not in listed]
    return [f"{problem}; run `make study`" for problem in problems]


# ----------------------------------------------------------------------------
# Deck runs and their figures
# ----------------------------------------------------------------------------

def number(word, what):
    """word as a finite number; what names it in the error."""
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CrosspointError(f"{what} is {word!r}, not a number")
    return value


def printed(text):
    """{name: word} of every figure printed as 'name = number'; each once and a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match[1], match[2]
        if name in found:
            raise CrosspointError(f"{name} is printed twice")
        number(word, name)
        found[name] = word
    return found


def values(found, names, where):
    """{name: value} of names in found, every one of them there."""
    missing = [name for name in names if name not in found]
    if missing:
        raise CrosspointError(f"{where}: no figure for {', '.join(missing)}")
    return {name: number(found[name], name) for name in names}


def least(energies):
    """The candidate of least energy; a tie picks none."""
    if not energies:
        raise CrosspointError("no energy to take the least of")
    lowest = min(energies.values())
    names = [name for name, energy in energies.items() if energy == lowest]
    if len(names) > 1:
        raise CrosspointError(f"{' and '.join(names)} tie at {lowest:g} fJ")
    return names[0]


def simulate(deck, folder, pdk_root=None):
    """ngspice's output of deck run in folder with the kit's .spiceinit and the deck's bench files."""
    pdk_root = Path(pdk_root) if pdk_root else kit_root()
    deck = Path(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / SPICEINIT, folder / ".spiceinit")
    folders, _ = spiceinit(pdk_root)
    for path in read_files(deck, folders):
        if path.parent == deck.parent:
            shutil.copy(path, folder / path.name)
    try:
        output, _ = program(folder / deck.name, {"PDK_ROOT": str(pdk_root), "PDK": KIT})
    except CrosspointError as error:
        raise CrosspointError(f"{deck.name}: {error}") from None
    return output


def short_values(study, folder, repo=REPO, pdk_root=None):
    """Figures of the short deck of study: the drawn candidate alone."""
    found = printed(simulate(Path(repo) / BENCHES / study.short, folder, pdk_root))
    return values(found, study.names([study.drawn]), study.short)


def simulator():
    """The ngspice release, as ngspice -v gives it."""
    try:
        said = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise CrosspointError("ngspice is not on PATH") from None
    release = re.search(r"ngspice-\S+", said)
    if not release:
        raise CrosspointError(f"ngspice -v gives no release: {said.strip()[:200]!r}")
    return release[0]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

@dataclass
class Report:
    digests: dict
    figures: dict

    def values(self, study):
        """{name: value} of every figure of study's whole deck that the checks read."""
        if study.deck not in self.figures:
            raise CrosspointError(f"the report holds no figure of {study.deck}; run `make study`")
        return values(self.figures[study.deck], study.names(study.candidates), study.deck)


def write_report(path, digests, figures, release, command):
    width = max(len(name) for name in digests) + 2
    lines = [TITLE, f"generated by {command}; do not edit", f"simulator: {release}", "",
             f"{FILES_HEADER[0]:<{width}}{FILES_HEADER[1]}"]
    lines += [f"{name:<{width}}{sha256}" for name, sha256 in digests.items()]
    deck_width = max(len(deck) for deck in figures) + 2
    name_width = max(len(name) for found in figures.values() for name in found) + 2
    lines += ["", f"{FIGURES_HEADER[0]:<{deck_width}}{FIGURES_HEADER[1]:<{name_width}}{FIGURES_HEADER[2]}"]
    lines += [f"{deck:<{deck_width}}{name:<{name_width}}{word}"
              for deck, found in figures.items() for name, word in found.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_report(path):
    """The digests and figures of a report; any line that is not one of them is refused."""
    path = Path(path)
    if not path.is_file():
        raise CrosspointError(f"{path} is missing; run `make study`")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0] != TITLE or not lines[1].startswith("generated by ") \
            or not lines[2].startswith("simulator: "):
        raise CrosspointError(f"{path}: the first three lines are not the report's heading")
    digests, figures = {}, {}
    section = None
    for row, line in enumerate(lines[3:], start=4):
        words = tuple(line.split())
        where = f"{path}:{row}"
        if not words:
            continue
        if words in (FILES_HEADER, FIGURES_HEADER):
            section = words
        elif section == FILES_HEADER and len(words) == 2 and DIGEST.match(words[1]):
            if words[0] in digests:
                raise CrosspointError(f"{where}: {words[0]} is listed twice")
            digests[words[0]] = words[1]
        elif section == FIGURES_HEADER and len(words) == 3:
            deck, name, word = words
            found = figures.setdefault(deck, {})
            if name in found:
                raise CrosspointError(f"{where}: {name} of {deck} is printed twice")
            number(word, f"{where}: {name} of {deck}")
            found[name] = word
        else:
            raise CrosspointError(f"{where}: not a line of the report: {line!r}")
    if not digests or not figures:
        raise CrosspointError(f"{path}: no {'file digest' if not digests else 'figure'} listed; "
                              "run `make study`")
    return Report(digests, figures)


def run(out, folder, repo=REPO, pdk_root=None):
    """Run every whole deck in its own folder under folder and write the report to out."""
    pdk_root = Path(pdk_root) if pdk_root else kit_root()
    used = used_files(repo, pdk_root)
    digests = {name: digest(path) for name, path in used.items()}
    figures = {}
    for study in STUDIES:
        deck = Path(repo) / BENCHES / study.deck
        print(f"crosspoint study: running {study.deck}", flush=True)
        found = printed(simulate(deck, Path(folder) / deck.stem, pdk_root))
        # every figure the checks read is there
        values(found, study.names(study.candidates), study.deck)
        figures[study.deck] = found
    out = Path(out).resolve()
    shown = label(out, repo, pdk_root)
    write_report(out, digests, figures, simulator(), f"python -m crosspoint.study run --out {shown}")
    print(f"crosspoint study: wrote {shown}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crosspoint.study",
                                     description="whole topology studies and their committed report")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="run the whole decks and write the report")
    command.add_argument("--out", default=str(REPO / REPORT), help="the report (default: %(default)s)")
    command.add_argument("--folder", help="where each deck runs in a folder of its own "
                                          "(default: a temporary folder, removed afterwards)")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            run(args.out, args.folder)
        else:
            with tempfile.TemporaryDirectory(prefix="study_") as folder:
                run(args.out, folder)
    except CrosspointError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
