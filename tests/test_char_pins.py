# ============================================================================
# test_char_pins.py : the per-state pin capacitance report
# ============================================================================

import pytest

from crosspoint.char import pins
from crosspoint.errors import CrosspointError

ORDER = ["CFGLATCH_X1", "MUX4C_X1"]
CORNERS = ["typ", "slow", "fast"]


def measured(states, rise_state, fall_state):
    return {"states": states, "rise_state": rise_state, "fall_state": fall_state}


def found(scale=1.0):
    latch = {"D": measured({"WE": {"rise": 1.736e-15 * scale, "fall": 1.735e-15 * scale},
                            "!WE&Q": {"rise": 1.170e-15 * scale, "fall": 1.168e-15 * scale}}, "WE", "WE"),
             "WE": measured({"D&!Q": {"rise": 3.6e-15 * scale, "fall": None},
                             "D&Q": {"rise": 3.2e-15 * scale, "fall": 3.3e-15 * scale}}, "D&!Q", "D&Q")}
    mux = {"A0": measured({"!S0&!S1": {"rise": 4.746e-15 * scale, "fall": 4.750e-15 * scale},
                           "S0&!S1": {"rise": 0.970e-15 * scale, "fall": 0.981e-15 * scale}}, "!S0&!S1", "!S0&!S1")}
    return {"CFGLATCH_X1": {"pins": latch}, "MUX4C_X1": {"pins": mux}}


def report_rows(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def test_rows_in_femtofarads_with_the_picked_state_marked(tmp_path):
    path = pins.write(tmp_path / pins.NAME, {"typ": found()}, CORNERS, ORDER, ORDER)

    rows = report_rows(path)
    assert rows[0] == ["typ", "CFGLATCH_X1", "D", "WE", "1.7360", "1.7350", "rise,fall"]
    assert rows[1] == ["typ", "CFGLATCH_X1", "D", "!WE&Q", "1.1700", "1.1680", "-"]
    assert rows[2] == ["typ", "CFGLATCH_X1", "WE", "D&!Q", "3.6000", "-", "rise"]
    assert rows[3] == ["typ", "CFGLATCH_X1", "WE", "D&Q", "3.2000", "3.3000", "fall"]
    assert rows[4][:4] == ["typ", "MUX4C_X1", "A0", "!S0&!S1"]
    assert path.read_text().startswith("# ====")


def test_merge_replaces_the_cells_run_and_keeps_the_rest(tmp_path):
    path = tmp_path / pins.NAME
    pins.write(path, {"typ": found(), "slow": found()}, CORNERS, ORDER, ORDER)
    kept = pins.read(path)

    # MUX4C_X1 alone again, at slow only, with every figure doubled
    pins.write(path, {"slow": {"MUX4C_X1": found(2.0)["MUX4C_X1"]}}, CORNERS, ["MUX4C_X1"], ORDER, kept)

    rows = report_rows(path)
    assert [(row[0], row[1]) for row in rows] == [("typ", "CFGLATCH_X1")] * 4 + [("typ", "MUX4C_X1")] * 2 \
        + [("slow", "CFGLATCH_X1")] * 4 + [("slow", "MUX4C_X1")] * 2
    assert [row[4] for row in rows if row[:2] == ["typ", "MUX4C_X1"]] == ["4.7460", "0.9700"]
    assert [row[4] for row in rows if row[:2] == ["slow", "MUX4C_X1"]] == ["9.4920", "1.9400"]


def test_read_refuses_a_missing_report(tmp_path):
    with pytest.raises(CrosspointError, match="cannot read the pin capacitance report"):
        pins.read(tmp_path / pins.NAME)


@pytest.mark.parametrize("row", [
    "typ CFGLATCH_X1 D WE 1.7360 1.7350",
    "typ CFGLATCH_X1 D WE 1.7360 1.7350 rise extra",
    "typ CFGLATCH_X1 D WE 1.73x0 1.7350 rise",
])
def test_read_refuses_a_garbled_row(tmp_path, row):
    path = tmp_path / pins.NAME
    path.write_text(pins.HEADER + row + "\n")

    line = pins.HEADER.count("\n") + 1
    with pytest.raises(CrosspointError, match=f"{pins.NAME}:{line}: not a report row"):
        pins.read(path)
