# ============================================================================
# route_report.py : detail-route summary of the pairs block
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from crosspoint.errors import CrosspointError
from crosspoint.pinaccess import read_macros, space
from edge_metal import edge_gaps

NEAR_DISTANCE = 1.0
NEAR_COUNT    = 4
EDGE_DISTANCE = 1.0
PHASES        = [f"{0.06 * step:.2f}" for step in range(7)]

START_RUN  = re.compile(r"\[INFO DRT-0194\] Start detail routing")
START_STEP = re.compile(r"\[INFO DRT-0195\] Start (\d+)\w\w (.+?) iteration")
SKIP_STEP  = re.compile(r"\[INFO DRT-0200\] Skipping iteration (\d+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
END_RUN    = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
NUMBER     = re.compile(r"-?\d+\.\d+")
VALUE      = r"\s*(-?\d+(?:\.\d*)?)\s*"
BOX        = re.compile(rf"bbox = \({VALUE},{VALUE}\) - \({VALUE},{VALUE}\) on Layer (\S+)")

CHECK_END  = {"every abutment holds", "every group pin is on a net with two or more terminals"}


class ReportError(Exception):
    """An input that is missing or cannot be read."""


def read_text(path, what):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# route log
# ----------------------------------------------------------------------------

def read_iterations(path):
    """(iteration, kind, violations) per detailed_route call, and whether the
    last call completed."""
    runs = []
    step = None
    complete = False
    for line in read_text(path, "route log").splitlines():
        if START_RUN.search(line):
            runs.append([])
            complete = False
        elif END_RUN.search(line):
            complete = True
        elif match := START_STEP.search(line):
            step = (int(match.group(1)), match.group(2))
        elif match := SKIP_STEP.search(line):
            if runs:
                runs[-1].append((int(match.group(1)), "skipped", None))
        elif match := VIOLATIONS.search(line):
            if not runs or step is None:
                raise ReportError(f"violation count before any iteration in {path}")
            runs[-1].append((step[0], step[1], int(match.group(1))))
            step = None
    runs = [run for run in runs if run]
    if not runs or all(count is None for _, _, count in runs[-1]):
        raise ReportError(f"no detail-route iterations in {path}")
    return runs, complete


def final_count(runs):
    return [count for _, _, count in runs[-1] if count is not None][-1]


def collapse_skipped(run):
    """Iterations as (first, last, kind, violations), skipped runs merged."""
    rows = []
    for iteration, kind, count in run:
        if kind == "skipped" and rows and rows[-1][2] == "skipped":
            rows[-1] = (rows[-1][0], iteration, kind, None)
        else:
            rows.append((iteration, iteration, kind, count))
    return rows


# ----------------------------------------------------------------------------
# DRC report
# ----------------------------------------------------------------------------

def read_violations(path):
    """Type, sources, box and layer of every entry; other lines are an error."""
    violations = []
    current = None
    for number, line in enumerate(read_text(path, "DRC report").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            current = {"type": text.split(":", 1)[1].strip(), "sources": []}
            violations.append(current)
        elif current is not None and text.startswith("srcs:"):
            current["sources"] = text.split(":", 1)[1].split()
        elif current is not None and (match := BOX.fullmatch(text)):
            current["box"] = tuple(float(value) for value in match.groups()[:4])
            current["layer"] = match.group(5)
        elif current is None or not text.startswith("comment:"):
            raise ReportError(f"{path}:{number}: cannot read '{text}'")
    return violations


# ----------------------------------------------------------------------------
# instances
# ----------------------------------------------------------------------------

def read_instances(path):
    instances = []
    for number, line in enumerate(read_text(path, "instance list").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) < 6:
                raise ValueError
            box  = tuple(float(value) for value in fields[2:6])
            pins = dict(field.split("=", 1) for field in fields[6:])
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        instances.append({"name": fields[0], "master": fields[1], "box": box, "pins": pins})
    if not instances:
        raise ReportError(f"no instances in {path}")
    return instances


def nearest_instances(box, nets, instances):
    # Fillers carry no signal pins and are left out.
    ranked = sorted(
        (space(box, instance["box"]), instance["name"], instance)
        for instance in instances
        if instance["pins"]
    )
    near = [entry for entry in ranked if entry[0] <= NEAR_DISTANCE][:NEAR_COUNT]
    lines = []
    for distance, name, instance in near or ranked[:1]:
        pins = [f"{pin} on {net}" for pin, net in instance["pins"].items() if net in nets]
        detail = f", pin {', '.join(pins)}" if pins else ""
        lines.append(f"{name} ({instance['master']}{detail}) at {distance:.3f} um")
    return lines


# ----------------------------------------------------------------------------
# library edges
# ----------------------------------------------------------------------------

def edge_lines(paths):
    """Nearest signal or OBS Metal1 to each side edge of the library cells."""
    macros = {}
    try:
        for path in paths:
            macros.update(read_macros(path))
    except CrosspointError as error:
        raise ReportError(str(error)) from None
    lines = []
    for name, macro in macros.items():
        text = ", ".join(
            f"{side} {gap / 1000:.3f} um ({owner})" for side, (gap, owner) in edge_gaps(macro).items()
        )
        lines.append(f"{name:<12} {text}")
    return lines


# ----------------------------------------------------------------------------
# shared edges
# ----------------------------------------------------------------------------

def read_edges(lines, instances):
    """Shared edges of the check table, each with its vertical segment."""
    boxes = {instance["name"]: instance["box"] for instance in instances}
    edges = []
    for line in lines:
        fields = line.split()
        if len(fields) < 11 or not all(NUMBER.fullmatch(field) for field in fields[6:9]):
            continue
        left = boxes.get(fields[1])
        if left is None:
            raise ReportError(f"{fields[1]} of the check table is not in the instance list")
        x = float(fields[6])
        edges.append({
            "group":       fields[0],
            "cells":       fields[3],
            "orientation": " ".join(fields[4:6]),
            "phase":       fields[8],
            "segment":     (x, left[1], x, left[3]),
            "near":        [],
        })
    if not edges:
        raise ReportError("no shared edges in the check table")
    return edges


def mark_violations(edges, violations):
    """Number of each violation within EDGE_DISTANCE of each shared edge."""
    for number, violation in enumerate(violations, start=1):
        violation["edges"] = []
        box = violation.get("box")
        if box is None:
            continue
        for edge in edges:
            if space(box, edge["segment"]) <= EDGE_DISTANCE:
                edge["near"].append(number)
                violation["edges"].append(edge)


def group_lines(edges):
    """Phases of every group and the violations near its shared edges."""
    groups = {}
    for edge in edges:
        entry = groups.setdefault(edge["group"], {"phases": [], "near": []})
        entry["phases"].append(edge["phase"])
        entry["near"].extend(number for number in edge["near"] if number not in entry["near"])
    width = max(len(name) for name in groups) + 2
    lines = [f"{'group':<{width}}{'phase (um)':<14}violations within {EDGE_DISTANCE:.1f} um of a shared edge"]
    for name, entry in groups.items():
        near = ", ".join(str(number) for number in entry["near"]) or "none"
        lines.append(f"{name:<{width}}{' '.join(entry['phases']):<14}{near}")
    return lines


def phase_lines(edges):
    """Shared edges by kind and phase: ok when clean, else the violation count."""
    kinds = {}
    for edge in edges:
        kind = f"{edge['cells']} {edge['orientation']}"
        kinds.setdefault(kind, {}).setdefault(edge["phase"], set()).update(edge["near"])
    width = max(len(kind) for kind in kinds) + 2
    lines = [f"{'cells and orientations':<{width}}" + "".join(f"{phase:>6}" for phase in PHASES)]
    for kind, phases in kinds.items():
        marks = []
        for phase in PHASES:
            if phase not in phases:
                marks.append(".")
            elif phases[phase]:
                marks.append(str(len(phases[phase])))
            else:
                marks.append("ok")
        lines.append(f"{kind:<{width}}" + "".join(f"{mark:>6}" for mark in marks))
    return lines


# ----------------------------------------------------------------------------
# gate
# ----------------------------------------------------------------------------

def gate_failures(final, complete, violations, check, drc_name):
    """Reasons for the block to fail; none is a pass."""
    failures = []
    if not complete:
        failures.append("the last detail route in the route log does not complete")
    if final != 0:
        failures.append(f"the route log ends with {final} violations")
    if violations:
        failures.append(f"{drc_name} lists {len(violations)} violations")
    if final != len(violations):
        failures.append(f"the route log gives {final} violations and {drc_name} {len(violations)}")
    ending = {line.strip() for line in check[-2:]}
    for line in sorted(CHECK_END - ending):
        failures.append(f"the check table does not end with '{line}'")
    return failures


def result_lines(failures):
    if not failures:
        return ["Result      pass"]
    return ["Result      fail", *(f"{'':<12}{failure}" for failure in failures)]


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def build_report(arguments):
    """Report lines below the result, and the gate failures."""
    runs, done = read_iterations(arguments.log)
    violations = read_violations(arguments.drc)
    instances  = read_instances(arguments.instances)
    check      = read_text(arguments.check, "check table").rstrip().splitlines()
    final      = final_count(runs)
    edges      = read_edges(check, instances)
    mark_violations(edges, violations)
    failures   = gate_failures(final, done, violations, check, arguments.drc.name)

    out = [
        "Flow        ORFS, platform ihp-sg13g2, up to detailed route and fill (5_route.odb)"
        + (", then finish (6_final.odb, 6_final.gds)" if arguments.finish else ""),
        f"Cores       {arguments.cores}",
        f"Seed        OR_SEED={arguments.seed}",
        f"Run time    {arguments.seconds} s for the flow, synthesis copy to {'finish' if arguments.finish else 'fill'}",
        f"Route log   {arguments.log.name}",
        f"DRC report  {arguments.drc.name}",
        f"LEF         {arguments.lef_source}",
        "",
        "Nearest signal Metal1 to the cell edges in that LEF",
        "---------------------------------------------------",
        *edge_lines(arguments.lef),
        "",
        "Detail-route violations per iteration",
        "-------------------------------------",
    ]
    for index, run in enumerate(runs, start=1):
        if len(runs) > 1:
            out.append(f"detailed_route call {index}")
        out.append(f"{'iteration':>9}  {'kind':<20} {'violations':>10}")
        for first, last, kind, count in collapse_skipped(run):
            label = str(first) if first == last else f"{first}-{last}"
            shown = "-" if count is None else str(count)
            out.append(f"{label:>9}  {kind:<20} {shown:>10}")
        out.append("")

    out.append(f"Final count: {final} in the route log, {len(violations)} in {arguments.drc.name}.")
    out.append("")

    out.append("Remaining violations")
    out.append("--------------------")
    if not violations:
        out.append("none")
    for number, violation in enumerate(violations, start=1):
        box = violation.get("box")
        nets = {source[4:] for source in violation["sources"] if source.startswith("net:")}
        out.append(f"{number}. {violation['type']} on {violation.get('layer', '?')}")
        if box:
            out.append(f"   box      ({box[0]:.3f}, {box[1]:.3f}) - ({box[2]:.3f}, {box[3]:.3f}) um")
        out.append(f"   sources  {' '.join(violation['sources']) or '-'}")
        for edge in violation.get("edges", []):
            out.append(f"   edge     {edge['group']} ({edge['cells']} {edge['orientation']}) "
                       f"at x = {edge['segment'][0]:.3f} um, phase {edge['phase']} um")
        if box and not violation.get("edges"):
            out.append(f"   edge     none within {EDGE_DISTANCE:.1f} um")
        if box:
            for index, line in enumerate(nearest_instances(box, nets, instances)):
                label = "nearest " if index == 0 else "        "
                out.append(f"   {label} {line}")
    out.append("")

    out.append("Shared edges by phase")
    out.append("---------------------")
    out.append("Phase is where the edge lies past the Metal2 track to its left. An entry")
    out.append(f"is ok if no violation lies within {EDGE_DISTANCE:.1f} um of any edge of that kind and")
    out.append("phase, the number of such violations if one does, and '.' if none is placed.")
    out.append("")
    out.extend(phase_lines(edges))
    out.append("")

    out.append("Groups")
    out.append("------")
    out.extend(group_lines(edges))
    out.append("")

    out.append("Pairs in 5_route.odb")
    out.append("--------------------")
    out.extend(check)
    return out, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the pairs block route.")
    parser.add_argument("--log",       type=Path, required=True)
    parser.add_argument("--drc",       type=Path, required=True)
    parser.add_argument("--check",     type=Path, required=True)
    parser.add_argument("--instances", type=Path, required=True)
    parser.add_argument("--lef",       type=Path, nargs="+", required=True)
    parser.add_argument("--lef-source", required=True)
    parser.add_argument("--seconds",   type=int,  required=True)
    parser.add_argument("--cores",     type=int,  required=True)
    parser.add_argument("--seed",      type=int,  required=True)
    parser.add_argument("--command",   required=True)
    parser.add_argument("--output",    type=Path, required=True)
    parser.add_argument("--finish",    action="store_true", help="the flow ran on to 6_final")
    arguments = parser.parse_args(argv)

    # The old report goes first and an unreadable input still leaves a new
    # one, so a stale report is never printed in its place.
    arguments.output.unlink(missing_ok=True)
    try:
        out, failures = build_report(arguments)
    except ReportError as error:
        out, failures = [], [str(error)]

    header = [f"Generated by {arguments.command} (route_report.py); not to be edited by hand.", ""]
    lines  = header + result_lines(failures) + ([""] + out if out else [])
    arguments.output.write_text("\n".join(lines) + "\n")

    for failure in failures:
        print(f"route_report: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
