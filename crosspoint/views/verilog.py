# ============================================================================
# verilog.py : Verilog views with specify delays, from a Liberty file
# ============================================================================
#
# Every specify figure is one entry of the Liberty tables, never an
# interpolation: path delays are the cell_rise and cell_fall entries at the
# kit's second slew index (TYPICAL_SLEW) and 10 fF (TYPICAL_LOAD); setup, hold
# and pulse width are the entries with both slews at TYPICAL_SLEW. The views
# are written from the committed typical Liberty, so a rebuild gives the same
# text.

import re
from pathlib import Path

from crosspoint.char import liberty
from crosspoint.char.corners import TYPICAL_LOAD, TYPICAL_SLEW
from crosspoint.errors import CrosspointError

DESCRIPTIONS = {
    "CFGLATCH_X1": "configuration latch, transparent while WE is high",
    "CFGDFF_X1":   "configuration-chain flip-flop, rising edge",
    "MUX4C_X1":    "4:1 routing multiplexer, encoded selects",
    "TBUFC_X2":    "configuration-enabled tri-state track driver",
}

THREE_STATE = ("three_state_enable", "three_state_disable")


def _numbers(text):
    return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]


def _axis(group, number):
    found = group.get_attributes(f"index_{number}")
    if not found:
        raise CrosspointError(f"{group.group_name} has no index_{number}")
    return _numbers(found[0][0].value)


def _values(group):
    found = group.get_attributes("values")
    if not found:
        raise CrosspointError(f"{group.group_name} has no values")
    return [_numbers(line.value) for line in found[0]]


def _position(axis, wanted, what):
    for position, value in enumerate(axis):
        if abs(value - wanted) <= 1e-9:
            return position
    raise CrosspointError(f"{what}: no index entry at {wanted:g}")


def entry(group, first, second=None):
    """The table entry at exactly (first, second) of its indices, in the library's time unit."""
    what = group.group_name
    rows = _values(group)
    row = _position(_axis(group, 1), first, what)
    if second is None:
        return rows[0][row] if len(rows) == 1 else rows[row][0]
    return rows[row][_position(_axis(group, 2), second, what)]


def _text(value):
    return value.value if hasattr(value, "value") else str(value)


def _expression(function):
    """A Liberty function (* + !) as a Verilog expression (& | ~)."""
    return function.replace("*", " & ").replace("+", " | ").replace("!", "~")


def _condition(when):
    return " && ".join(term.strip() for term in when.split("&"))


def _delay(value):
    return f"{value:.3f}"


def _enabled(three_state):
    """The Verilog condition under which an output with this Liberty three_state drives."""
    if re.fullmatch(r"!\s*\w+", three_state.strip()):
        return three_state.strip()[1:].strip()
    return f"~({_expression(three_state)})"


def _three_state_path(name, pin, related, found):
    """One six-delay path (t01, t10, t0z, tz1, t1z, tz0) from the enable and disable arcs of related.

    An enable pin moves the output between 0 and 1 only together with the
    data, so t01 and t10 repeat the enable delays. The disable arc's
    cell_rise is 0 to Z and its cell_fall 1 to Z.
    """
    missing = [kind for kind in THREE_STATE if kind not in found]
    if missing:
        raise CrosspointError(f"{name}: {related} to {pin} has no {missing[0]} arc")
    up, down = found["three_state_enable"]
    low_off, high_off = found["three_state_disable"]
    delays = ", ".join(_delay(value) for value in (up, down, low_off, up, high_off, down))
    return f"({related} => {pin}) = ({delays});"


# storage groups: data and clock attributes
STORAGE = {"latch": ("data_in", "enable"), "ff": ("next_state", "clocked_on")}


def _storage(cell):
    """(kind, state, inverse, data, clock) of the cell's latch or ff group; None without one."""
    name = cell.args[0]
    found = [(kind, group) for kind in STORAGE for group in cell.get_groups(kind)]
    if not found:
        return None
    if len(found) > 1:
        raise CrosspointError(f"{name}: {len(found)} latch and ff groups, not one")
    kind, group = found[0]
    data, clock = STORAGE[kind]
    missing = [key for key in (data, clock) if group.get(key) is None]
    if missing or not group.args:
        raise CrosspointError(f"{name}: {kind} group lacks " + (", ".join(missing) or "its state names"))
    inverse = group.args[1] if len(group.args) > 1 else None
    return kind, group.args[0], inverse, _text(group[data]), _text(group[clock])


def module(cell, source):
    name = cell.args[0]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    inputs = [pin for pin, group in pins.items() if group["direction"] == "input"]
    outputs = [pin for pin, group in pins.items() if group["direction"] == "output"]
    storage = _storage(cell)

    lines = [f"// {'=' * 76}", f"// {name}.v : {DESCRIPTIONS.get(name, name)}", f"// {'=' * 76}",
             f"// Generated by crosspoint verilog from {source}; do not edit.", "",
             "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"    input  {pin};" for pin in inputs] + [f"    output {pin};" for pin in outputs] + [""]

    if storage:
        kind, state, inverse, data, clock = storage
        lines += [f"    reg {state};", ""]
        if kind == "latch":
            lines += [f"    always @({data} or {clock})", f"        if ({clock})", f"            {state} = {data};", ""]
        else:
            lines += [f"    always @(posedge {clock})", f"        {state} <= {data};", ""]
        names = {state: state, inverse: f"~{state}"}
        for pin in outputs:
            if pins[pin].get("three_state") is not None:
                raise CrosspointError(f"{name}: three-state output {pin} of a {kind} group has no Verilog form")
            function = _text(pins[pin]["function"])
            if function not in names:
                raise CrosspointError(f"{name}: output {pin} has function {function}, "
                                      f"not a state of its {kind} group")
            lines.append(f"    assign {pin} = {names[function]};")
    else:
        for pin in outputs:
            function = _expression(_text(pins[pin]["function"]))
            three_state = pins[pin].get("three_state")
            if three_state is not None:
                function = f"{_enabled(_text(three_state))} ? {function} : 1'bz"
            lines.append(f"    assign {pin} = {function};")

    specify = []
    for pin in outputs:
        # the enable and disable arcs of a pin become one path, after its other arcs
        paired = {}
        for timing in pins[pin].get_groups("timing"):
            related, kind = _text(timing["related_pin"]), timing["timing_type"]
            tables = {group.group_name: group for group in timing.groups}
            if "cell_rise" not in tables or "cell_fall" not in tables:
                raise CrosspointError(f"{name}: arc {related} to {pin} lacks cell_rise or cell_fall")
            rise = entry(tables["cell_rise"], TYPICAL_SLEW, TYPICAL_LOAD)
            fall = entry(tables["cell_fall"], TYPICAL_SLEW, TYPICAL_LOAD)
            delays = f"({_delay(rise)}, {_delay(fall)})"
            if kind == "combinational":
                path = f"({related} => {pin}) = {delays};"
                when = timing.get("when")
                specify.append(f"if ({_condition(_text(when))}) {path}" if when else path)
            elif kind == "rising_edge":
                data = storage[3] if storage else related
                polarity = "-:" if storage and _text(pins[pin]["function"]) == storage[2] else "+:"
                specify.append(f"(posedge {related} => ({pin} {polarity} {data})) = {delays};")
            elif kind in THREE_STATE:
                found = paired.setdefault(related, {})
                if kind in found:
                    raise CrosspointError(f"{name}: two {kind} arcs of {related} to {pin}")
                found[kind] = (rise, fall)
            else:
                raise CrosspointError(f"{name}: timing_type {kind} of {related} to {pin} has no specify form")
        specify += [_three_state_path(name, pin, related, found) for related, found in paired.items()]
    for pin in inputs:
        for timing in pins[pin].get_groups("timing"):
            related, kind = _text(timing["related_pin"]), timing["timing_type"]
            tables = {group.group_name: group for group in timing.groups}
            if kind in ("setup_falling", "hold_falling", "setup_rising", "hold_rising"):
                clock = "negedge" if kind.endswith("falling") else "posedge"
                for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if table not in tables:
                        raise CrosspointError(f"{name}: {kind} of {pin} lacks {table}")
                    value = _delay(entry(tables[table], TYPICAL_SLEW, TYPICAL_SLEW))
                    if kind.startswith("setup"):
                        specify.append(f"$setup({edge} {pin}, {clock} {related}, {value});")
                    else:
                        specify.append(f"$hold({clock} {related}, {edge} {pin}, {value});")
            elif kind == "min_pulse_width":
                # a high pulse is the rise_constraint, a low one the fall_constraint
                edges = (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
                widths = [(table, edge) for table, edge in edges if table in tables]
                if not widths:
                    raise CrosspointError(f"{name}: min_pulse_width of {pin} has no rise_constraint or fall_constraint")
                for table, edge in widths:
                    specify.append(f"$width({edge} {pin}, {_delay(entry(tables[table], TYPICAL_SLEW))});")
            else:
                raise CrosspointError(f"{name}: timing_type {kind} on input {pin} has no specify form")
    if specify:
        lines += ["", "    specify"] + [f"        {line}" for line in specify] + ["    endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(lib_path, out):
    library = liberty.read(lib_path)
    written = []
    for cell in library.get_groups("cell"):
        path = Path(out) / f"{cell.args[0]}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(module(cell, Path(lib_path).as_posix()))
        written.append(path)
    if not written:
        raise CrosspointError(f"{lib_path} holds no cell")
    return written
