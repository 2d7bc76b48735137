# ============================================================================
# netlist.py : pairs.v written from the group table
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from crosspoint.errors import CrosspointError
from crosspoint.pinaccess import KIT_LEF, kit_path, read_macros

HERE       = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
TABLE      = HERE / "groups.tcl"
NETLIST    = HERE / "pairs.v"

# pins this close to a shared edge count as facing the other cell
FACING_WINDOW = 1000

# CoreSite width
SITE_WIDTH    = 480

LIBRARY = {"latch": "CFGLATCH_X1", "dff": "CFGDFF_X1", "mux": "MUX4C_X1", "tbuf": "TBUFC_X2"}
KIT     = {"mux4": "sg13g2_mux4_1", "dlhq": "sg13g2_dlhq_1", "and2": "sg13g2_and2_1"}
LEFS    = [REPOSITORY / "lef" / f"{cell}.lef" for cell in LIBRARY.values()]
OUTPUTS = {
    "CFGLATCH_X1":   {"Q", "QN"},
    "CFGDFF_X1":     {"Q", "QN"},
    "MUX4C_X1":      {"X"},
    "TBUFC_X2":      {"Z"},
    "sg13g2_mux4_1": {"X"},
    "sg13g2_dlhq_1": {"Q"},
    "sg13g2_and2_1": {"X"},
}
ROW = re.compile(r"^\s*(\w+)\s+(\d+)\s+(\d+)\s+\{([^}]*)\}\s+(\{[^}]*\}|\S+)\s*$")


# ----------------------------------------------------------------------------
# connections
# ----------------------------------------------------------------------------

# Inputs come from ports shared by every group (shared_*) or from a
# neighbour's output, and an output that drives no pin gets a port of its own.
# The shared nets keep the port count down. A pin within 1 um of a shared edge
# never shares its net with a pin of the other cell within 1 um of that edge,
# so Metal1 spacing is checked at every abutment (check_facing). A net name
# starting with @ belongs to one group and takes the group name in its place.
# Z of TBUFC_X2 is a three-state output, and classify_nets allows one driver a
# net, so no two Z pins ever meet on a track here.

SELECT = {"S0": "shared_s0", "S1": "shared_s1"}

MUX_LEFT  = {"A0": "shared_a0", "A1": "shared_a1", "A2": "shared_a2", "A3": "shared_a3", **SELECT}
MUX_RIGHT = {"A1": "shared_b1", "A2": "shared_b2", "A3": "shared_b3", **SELECT}


def self_pair(cell):
    if cell == "mux":
        return [
            ("left",  "MUX4C_X1", {**MUX_LEFT,  "X": "@left_x"}),
            ("right", "MUX4C_X1", {**MUX_RIGHT, "A0": "@left_x", "X": "@right_x"}),
        ]
    if cell == "tbuf":
        return [
            ("left",  "TBUFC_X2", {"A": "shared_a0", "EN": "shared_en_left", "Z": "@left_z"}),
            ("right", "TBUFC_X2", {"A": "@left_z", "EN": "shared_en_right", "Z": "@right_z"}),
        ]
    # Q and QN of CFGDFF_X1 lie within 1 um of its right edge, beside D of the
    # right flop, so that D comes from a port of its own.
    if cell == "dff":
        return [
            ("left",  "CFGDFF_X1", {"D": "shared_d", "CLK": "shared_clk",
                                    "Q": "@left_q", "QN": "@left_qn"}),
            ("right", "CFGDFF_X1", {"D": "shared_d_right", "CLK": "shared_clk",
                                    "Q": "@right_q", "QN": "@right_qn"}),
        ]
    return [
        ("left",  "CFGLATCH_X1", {"D": "shared_d", "WE": "shared_we_left",
                                  "Q": "@left_q", "QN": "@left_qn"}),
        ("right", "CFGLATCH_X1", {"D": "@left_q", "WE": "shared_we_right",
                                  "Q": "@right_q", "QN": "@right_qn"}),
    ]


KIT_GROUPS = {
    ("latch", "mux4"): [
        ("left",   "sg13g2_mux4_1", {**MUX_LEFT, "X": "@left_x"}),
        ("middle", "CFGLATCH_X1",   {"D": "@left_x", "WE": "shared_we_left",
                                     "Q": "@middle_q", "QN": "@middle_qn"}),
        ("right",  "sg13g2_mux4_1", {**MUX_RIGHT, "A0": "@middle_q", "A1": "@middle_qn",
                                     "X": "@right_x"}),
    ],
    ("latch", "dlhq"): [
        ("left",   "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "shared_we_left", "Q": "@left_q"}),
        ("middle", "CFGLATCH_X1",   {"D": "@left_q", "WE": "shared_we_right",
                                     "Q": "@middle_q", "QN": "@middle_qn"}),
        ("right",  "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "shared_we_left", "Q": "@right_q"}),
    ],
    # sg13g2_and2_1 has the kit's signal Metal1 nearest a cell edge, pin A at
    # 0.105 um from the left edge (edge_metal.py, tied with sg13g2_and2_2).
    ("latch", "and2"): [
        ("left",   "sg13g2_and2_1", {"A": "shared_a0", "B": "shared_a1", "X": "@left_x"}),
        ("middle", "CFGLATCH_X1",   {"D": "@left_x", "WE": "shared_we_left",
                                     "Q": "@middle_q", "QN": "@middle_qn"}),
        ("right",  "sg13g2_and2_1", {"A": "shared_b1", "B": "shared_b2", "X": "@right_x"}),
    ],
    # D of CFGDFF_X1 lies at its left edge beside the kit cell's output, so
    # the flop takes D from the shared port and the left kit output goes to
    # a port of its own. Q and QN lie within 1 um of its right edge, so they
    # drive GATE of the kit latch and no pin of the kit AND gate.
    ("dff", "mux4"): [
        ("left",   "sg13g2_mux4_1", {**MUX_LEFT, "X": "@left_x"}),
        ("middle", "CFGDFF_X1",     {"D": "shared_d", "CLK": "shared_clk",
                                     "Q": "@middle_q", "QN": "@middle_qn"}),
        ("right",  "sg13g2_mux4_1", {**MUX_RIGHT, "A0": "@middle_q", "A1": "@middle_qn",
                                     "X": "@right_x"}),
    ],
    ("dff", "dlhq"): [
        ("left",   "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "shared_we_left", "Q": "@left_q"}),
        ("middle", "CFGDFF_X1",     {"D": "shared_d", "CLK": "shared_clk",
                                     "Q": "@middle_q", "QN": "@middle_qn"}),
        ("right",  "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "@middle_q", "Q": "@right_q"}),
    ],
    ("dff", "and2"): [
        ("left",   "sg13g2_and2_1", {"A": "shared_a0", "B": "shared_a1", "X": "@left_x"}),
        ("middle", "CFGDFF_X1",     {"D": "shared_d", "CLK": "shared_clk",
                                     "Q": "@middle_q", "QN": "@middle_qn"}),
        ("right",  "sg13g2_and2_1", {"A": "shared_b1", "B": "shared_b2", "X": "@right_x"}),
    ],
    ("mux", "mux4"): [
        ("left",   "sg13g2_mux4_1", {**MUX_LEFT, "X": "@left_x"}),
        ("middle", "MUX4C_X1",      {**MUX_LEFT, "A1": "@left_x", "X": "@middle_x"}),
        ("right",  "sg13g2_mux4_1", {**MUX_RIGHT, "A0": "@middle_x", "X": "@right_x"}),
    ],
    ("mux", "dlhq"): [
        ("left",   "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "shared_we_left", "Q": "@left_q"}),
        ("middle", "MUX4C_X1",      {**MUX_LEFT, "A1": "@left_q", "X": "@middle_x"}),
        ("right",  "sg13g2_dlhq_1", {"D": "@middle_x", "GATE": "shared_we_left", "Q": "@right_q"}),
    ],
    ("mux", "and2"): [
        ("left",   "sg13g2_and2_1", {"A": "shared_b1", "B": "shared_b2", "X": "@left_x"}),
        ("middle", "MUX4C_X1",      {**MUX_LEFT, "A1": "@left_x", "X": "@middle_x"}),
        ("right",  "sg13g2_and2_1", {"A": "@middle_x", "B": "shared_b3", "X": "@right_x"}),
    ],
    ("tbuf", "mux4"): [
        ("left",   "sg13g2_mux4_1", {**MUX_LEFT, "X": "@left_x"}),
        ("middle", "TBUFC_X2",      {"A": "@left_x", "EN": "shared_en_left", "Z": "@middle_z"}),
        ("right",  "sg13g2_mux4_1", {**MUX_RIGHT, "A0": "@middle_z", "X": "@right_x"}),
    ],
    # Z of TBUFC_X2 lies at its right edge beside D of the kit latch, so it
    # drives GATE and D comes from the shared port.
    ("tbuf", "dlhq"): [
        ("left",   "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "shared_we_left", "Q": "@left_q"}),
        ("middle", "TBUFC_X2",      {"A": "@left_q", "EN": "shared_en_left", "Z": "@middle_z"}),
        ("right",  "sg13g2_dlhq_1", {"D": "shared_d", "GATE": "@middle_z", "Q": "@right_q"}),
    ],
    # A and B of sg13g2_and2_1 both lie within 1 um of its left edge, so Z
    # goes to a port of its own.
    ("tbuf", "and2"): [
        ("left",   "sg13g2_and2_1", {"A": "shared_a0", "B": "shared_a1", "X": "@left_x"}),
        ("middle", "TBUFC_X2",      {"A": "@left_x", "EN": "shared_en_left", "Z": "@middle_z"}),
        ("right",  "sg13g2_and2_1", {"A": "shared_b1", "B": "shared_b2", "X": "@right_x"}),
    ],
}

DESCRIPTIONS = {
    "same":    "both R0",
    "flipped": "both MX, in a flipped row",
    "facing":  "R0 and MY, facing",
    "away":    "MY and R0, back to back",
}


# ----------------------------------------------------------------------------
# group table
# ----------------------------------------------------------------------------

def read_table(path):
    """(group, row, site, orientations) of every line of the pair_groups table."""
    text = path.read_text()
    match = re.search(r"set pair_groups \{\n(.*?)\n\}", text, re.S)
    if not match:
        sys.exit(f"netlist: no pair_groups table in {path}")
    groups = []
    for line in match.group(1).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        row = ROW.match(line)
        if not row:
            sys.exit(f"netlist: cannot read table line '{line.strip()}'")
        groups.append((row.group(1), int(row.group(2)), int(row.group(3)), row.group(4).split()))
    return groups


def instances_of(group, orientations):
    """(instance, master, orientation, {pin: net}) of one group."""
    cell, kind = group.split("_")[:2]
    if cell not in LIBRARY:
        sys.exit(f"netlist: group {group} names no library cell")
    if kind in DESCRIPTIONS:
        template = self_pair(cell)
    elif (cell, kind) in KIT_GROUPS:
        template = KIT_GROUPS[(cell, kind)]
    else:
        sys.exit(f"netlist: group {group} is of no known kind")
    if len(orientations) != len(template):
        sys.exit(f"netlist: group {group} has {len(orientations)} orientations for {len(template)} cells")
    return [
        (f"{group}_{role}", master, orientation,
         {pin: net.replace("@", f"{group}_") for pin, net in pins.items()})
        for (role, master, pins), orientation in zip(template, orientations)
    ]


# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

def classify_nets(instances):
    """Input ports, output ports and wires; every net needs two terminals."""
    drivers, sinks = {}, {}
    for name, master, _orientation, pins in instances:
        for pin, net in pins.items():
            if pin in OUTPUTS[master]:
                if net in drivers:
                    sys.exit(f"netlist: {net} is driven by {drivers[net]} and {name}/{pin}")
                drivers[net] = f"{name}/{pin}"
            else:
                sinks.setdefault(net, []).append(f"{name}/{pin}")
    inputs  = sorted(net for net in sinks if net not in drivers)
    outputs = [net for net in drivers if net not in sinks]
    wires   = [net for net in drivers if net in sinks]
    for net in inputs:
        if not net.startswith("shared_"):
            sys.exit(f"netlist: {net} has no driver")
    return inputs, outputs, wires


def pin_spans(macro, orientation):
    """Signal pin Metal1 x spans of a macro as placed, in nm."""
    spans = {}
    for pin in macro.signal_pins():
        for left, _bottom, right, _top in macro.pins[pin].get("Metal1", []):
            if orientation == "MY":
                left, right = macro.width - right, macro.width - left
            spans.setdefault(pin, []).append((left, right))
    return spans


def check_facing(groups, macros):
    """Signal pins near a shared edge must be on other nets than the facing cell's."""
    for group, _row, _site, orientations in groups:
        placed = instances_of(group, orientations)
        for left, right in zip(placed, placed[1:]):
            near = []
            for (name, master, orientation, pins), side in ((left, "right"), (right, "left")):
                macro = macros[master]
                nets = set()
                for pin, spans in pin_spans(macro, orientation).items():
                    gap = min(macro.width - r if side == "right" else l for l, r in spans)
                    if gap < FACING_WINDOW:
                        nets.add(pins[pin])
                near.append(nets)
            shared = near[0] & near[1]
            if shared:
                sys.exit(f"netlist: {left[0]} and {right[0]} face each other on {', '.join(sorted(shared))}")


def check_separation(groups, macros):
    """Groups in one row must leave at least one site between them."""
    spans = {}
    for group, row, site, orientations in groups:
        width = sum(macros[master].width for _name, master, _orientation, _pins
                    in instances_of(group, orientations))
        if width % SITE_WIDTH:
            sys.exit(f"netlist: group {group} is not a whole number of sites wide")
        spans.setdefault(row, []).append((site, site + width // SITE_WIDTH, group))
    for row, entries in spans.items():
        entries.sort()
        for (_start, end, first), (start, _end, second) in zip(entries, entries[1:]):
            if start <= end:
                sys.exit(f"netlist: {first} and {second} touch or overlap in row {row}")


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def write_verilog(groups):
    placed = [entry for group in groups for entry in instances_of(group[0], group[3])]
    inputs, outputs, wires = classify_nets(placed)

    out = [
        "// " + "=" * 76,
        "// pairs.v : abutted cell pairs for router pin access",
        "// " + "=" * 76,
        "",
        "// Written by netlist.py from groups.tcl; edit the table and run it again.",
        "",
        "module pairs (",
        ",\n".join(f"    {net}" for net in inputs + outputs),
        ");",
        "",
        "    // " + "-" * 72,
        "    // ports",
        "    // " + "-" * 72,
        "",
        *(f"    input  {net};" for net in inputs),
        "",
        *(f"    output {net};" for net in outputs),
        "",
        "    // " + "-" * 72,
        "    // links between neighbours",
        "    // " + "-" * 72,
        "",
        *(f"    wire   {net};" for net in wires),
    ]

    for cell, master in LIBRARY.items():
        out += ["", "    // " + "-" * 72, f"    // {master} groups", "    // " + "-" * 72]
        for group, row, site, orientations in groups:
            if group.split("_")[0] != cell:
                continue
            kind = group.split("_")[1]
            label = DESCRIPTIONS.get(kind, f"between two {KIT.get(kind, kind)}")
            out += ["", f"    // {group}: {label}, row {row} site {site}"]
            for name, master, _orientation, pins in instances_of(group, orientations):
                width = max(len(pin) for pin in pins)
                out.append(f"    {master} {name} (")
                out.append(",\n".join(f"        .{pin:<{width}} ({net})" for pin, net in pins.items()))
                out.append("    );")
    out += ["", "endmodule", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Write pairs.v from the group table.")
    parser.add_argument("--check", action="store_true", help="fail if pairs.v is out of date")
    parser.add_argument("--output", type=Path, default=NETLIST, help="netlist to write, or to compare with --check")
    parser.add_argument("--lef", type=Path, nargs="+", default=LEFS, help="library LEFs for the facing check")
    arguments = parser.parse_args()

    groups = read_table(TABLE)
    names = [group[0] for group in groups]
    if len(set(names)) != len(names):
        sys.exit("netlist: a group name appears twice in the table")

    try:
        kit = kit_path(KIT_LEF)
        macros = {}
        for path in [kit] + arguments.lef:
            macros.update(read_macros(path))
    except CrosspointError as error:
        sys.exit(f"netlist: {error}")
    masters = {master for group in groups for _name, master, _orientation, _pins
               in instances_of(group[0], group[3])}
    missing = sorted(masters - set(macros))
    if missing:
        sys.exit(f"netlist: no LEF macro for {', '.join(missing)}")
    check_facing(groups, macros)
    check_separation(groups, macros)

    text = write_verilog(groups)
    if arguments.check:
        if not arguments.output.is_file() or arguments.output.read_text() != text:
            sys.exit(f"netlist: {arguments.output} is out of date, "
                     "run build/venv/bin/python tile/pairs/netlist.py")
        return
    arguments.output.write_text(text)
    print(f"netlist: {len(groups)} groups written to {arguments.output}")


if __name__ == "__main__":
    main()
