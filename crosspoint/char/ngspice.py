# ============================================================================
# ngspice.py : one shared-library ngspice session per corner
# ============================================================================
#
# The session holds libngspice in this process, so that a search can choose
# its next trial from the last result without starting ngspice again. It is
# started with one thread (num_threads and OMP_NUM_THREADS).

import ctypes
import os
import subprocess
from pathlib import Path

import numpy as np

from crosspoint.errors import CrosspointError

LIBRARY = "libngspice.so"
SEARCHED = ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu")
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# signoff re-simulates Liberty entries with trtol=0.15. At trtol=1, with the
# largest step a fiftieth of the run, a transient takes half the time; at
# three grid points of MUX4C_X1 delays moved by under 0.4% and energies by
# under 1%.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
POINTS = 50

# ngspice reads a control command into a buffer of about 1,024 characters.
# A longer alter of a PWL source was seen to take garbled points without an
# error (a 1,078-character command set 9.5 V on a 1.2 V source), so a longer
# command is refused here.
LONGEST = 1000

FAILURES = ("error", "fatal", "timestep too small", "simulation(s) aborted",
            "no such command", "unable to open", "singular matrix")

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


def _library():
    given = os.environ.get("NGSPICE_LIBRARY")
    for path in [given] if given else [Path(folder) / LIBRARY for folder in SEARCHED]:
        if path and Path(path).is_file():
            return ctypes.CDLL(str(path))
    raise CrosspointError(f"{LIBRARY} not found (looked in {', '.join(SEARCHED)}; "
                          "NGSPICE_LIBRARY names another)")


class Session:
    """ngspice in this process; one per process, since the library keeps global state."""

    _open = False

    def __init__(self, pdk_root, log_path):
        if Session._open:
            raise CrosspointError("one ngspice session a process")
        os.environ["OMP_NUM_THREADS"] = "1"
        self.pdk_root = Path(pdk_root)
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None
        self.spice = _library()
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self.spice.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.spice.ngSpice_Init(*self._callbacks, None, None, None, None)
        Session._open = True
        self.command("set num_threads=1")
        for path in sorted((self.pdk_root / OSDI).glob("*.osdi")):
            self.command(f"osdi {path}")

    def _print(self, text, _identifier, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line.removeprefix(prefix)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identifier, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one control command; ngspice's error lines raise, naming the command."""
        checked(text)
        begun = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.spice.ngSpice_Command(text.encode())
        said = self.lines[begun:]
        wrong = failures("\n".join(said))
        if status or wrong or self.exited is not None:
            raise CrosspointError(f"ngspice: {text.split()[0]}: "
                                  + ("; ".join(wrong[:2]) or f"status {status or self.exited}"))
        return said

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        found = self.spice.ngGet_Vec_Info(name.encode())
        if not found or not found.contents.real or found.contents.length <= 0:
            raise CrosspointError(f"ngspice: no vector {name}")
        vector = found.contents
        values = np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        if not np.isfinite(values).all():
            raise CrosspointError(f"ngspice: vector {name} holds a value that is not a number")
        return values

    def vectors(self):
        """Names of the vectors of the current plot."""
        self.spice.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.spice.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        names = self.spice.ngSpice_AllVecs(self.spice.ngSpice_CurPlot())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        if not found:
            raise CrosspointError("ngspice: the current plot holds no vector")
        return found

    def close(self):
        self.log.close()


def failures(said):
    """ngspice's error lines in its output, warnings left out."""
    return [line.strip() for line in said.splitlines()
            if any(word in line.lower() for word in FAILURES) and "warning" not in line.lower()]


def batch(deck_path, pdk_root):
    """ngspice's output of a deck run by the ngspice program in the deck's folder, with one thread.

    The folder gets a .spiceinit with the kit's OSDI models, and the output
    is kept beside the deck as DECK.log.
    """
    deck_path = Path(deck_path)
    folder = deck_path.parent
    osdi = sorted((Path(pdk_root) / OSDI).glob("*.osdi"))
    if not osdi:
        raise CrosspointError(f"no OSDI models under {Path(pdk_root) / OSDI}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {model}\n" for model in osdi))
    return program(deck_path)[1]


def program(deck_path, environment=None):
    """(stdout, stdout and stderr) of a deck run by the ngspice program in the deck's folder.

    The folder's .spiceinit is read, one thread is used, and the output is
    kept beside the deck as DECK.log; environment adds variables.
    """
    deck_path = Path(deck_path)
    folder = deck_path.parent
    log = folder / f"{deck_path.stem}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1",
                                       **(environment or {})))
    except FileNotFoundError:
        raise CrosspointError("ngspice is not on PATH") from None
    said = done.stdout + done.stderr
    log.write_text(said)
    wrong = failures(said)
    if done.returncode or wrong:
        raise CrosspointError(f"ngspice stopped with status {done.returncode}"
                              + (f" ({wrong[0]})" if wrong else "") + f"; see {log}")
    return done.stdout, said


def checked(text):
    """text, unless it is longer than ngspice reads whole."""
    if len(text) > LONGEST:
        raise CrosspointError(f"ngspice: {text.split()[0]}: a command of {len(text)} characters, "
                              f"over the {LONGEST} that ngspice reads whole")
    return text


def model_lines(pdk_root, process, temperature):
    folder = Path(pdk_root) / MODELS
    return [f".lib {folder}/cornerMOSlv.lib mos_{process}", f".temp {temperature:g}"]
