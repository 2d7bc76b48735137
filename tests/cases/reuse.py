# ============================================================================
# reuse.py : reused work of the characteriser against whole runs
# ============================================================================
#
# Run as its own process, since ngspice allows one session a process. It
# prints JSON: for each case the delays of the reused run and of the run
# that simulates everything, and the transients and circuits it took.

import json
import sys
from pathlib import Path

from crosspoint.char import cells
from crosspoint.char import steps as stepping
from crosspoint.char.arcs import Runner, edge_grid, quick, toggles, window
from crosspoint.char.bench import Bench
from crosspoint.char.corners import LOADS, NS, PF
from crosspoint.char.corners import corner as find_corner
from crosspoint.char.ngspice import POINTS, Session
from crosspoint.char.steps import Change, Step

LOAD = LOADS[0] * PF


def bench(session, cell, logic, netlists, folder, corner):
    view = cells.CELLS[cell][1]
    made = Bench(session, cell, Path(netlists) / f"{cell}.spice", view["inputs"], view["outputs"], corner,
                 Path(folder))
    return made, Runner(made, logic, corner)


def hold_capture(runner, slew, value):
    """CFGDFF_X1 hold capture of D falling, slews of slew on both pins: (reused, whole, from an operating point)."""
    reused, _ = cells.flop_trial(runner, "hold capture", 0, slew, slew, value, LOAD)
    lead = [cells.store(0, LOAD), quick({"CLK": 0}, "CLK-", LOAD), quick({"D": 1}, "D", LOAD)]
    step = Step([Change("CLK", 1, slew, 0.0), Change("D", 0, slew, value)],
                value + window(2 * slew, LOAD), "hold capture", timed=0)
    whole, _ = runner.run("whole", {"D": 0, "CLK": 0}, lead + [step], LOAD, judged=len(lead))
    # the lead-up's end found by an operating point with Q held by nodeset instead
    loads = {pin: LOAD for pin in runner.bench.outputs}
    operating = stepping.run(runner.bench, {"D": 1, "CLK": 0}, [step], loads, "operating point",
                             largest_step=stepping.length(lead + [step]) / POINTS,
                             conditions=runner.bench.nodeset({"Q": 0, "QN": 1}))
    return reused.delay, whole[-1].delay, operating[-1].delay


def main(argv):
    netlists, folder, pdk_root = argv
    corner = find_corner("typ", pdk_root)
    session = Session(pdk_root, Path(folder) / "ngspice.log")
    found = {}

    flop, runner = bench(session, "CFGDFF_X1", cells.FlopLogic(), netlists, folder, corner)
    before = flop.transients
    reused, whole, operating = hold_capture(runner, 2.5074 * NS, 0.2 * NS)
    cells.flop_trial(runner, "hold capture", 0, 2.5074 * NS, 2.5074 * NS, 0.25 * NS, LOAD)
    found["hold capture"] = {"reused": reused, "whole": whole, "operating point": operating,
                             "transients": flop.transients - before, "circuits": len(flop.titles)}

    mux, runner = bench(session, "MUX4C_X1", cells.MuxLogic(), netlists, folder, corner)
    start = dict.fromkeys(cells.MUX_VIEW["inputs"], 0)
    slew, load = 0.0966 * NS, 0.039 * PF
    single = edge_grid(runner, "A0 to X", start, "A0", ("X", 0))[("X", 0)]
    both, _ = runner.run("A0 toggles", start, toggles("A0", 0, slew, load, "A0"), load)
    found["mux fall"] = {"single": single["delay"][1][2], "toggle": both[1].delay["X"],
                         "single slew": single["slew"][1][2], "toggle slew": both[1].slew["X"]}
    session.close()
    print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
