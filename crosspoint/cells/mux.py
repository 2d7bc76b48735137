# ============================================================================
# mux.py : MUX4C routing multiplexer generator
# ============================================================================
#
# X = A[S1 S0] through a transmission gate on S0, a clocked inverter on S1
# and an output inverter. With the selects static, a data edge charges only
# diffusion at the input, the shared node behind one transmission gate, one
# clocked-inverter gate pair and the output stage, and it is restored after
# a single series gate. Of the candidates compared in
# benches/mux4c_topology.sp this one took the least energy per data
# transition at 10 fF.
#
# Strip, left to right (gates as PMOS/NMOS, R a rail-tied source):
#
#   A0 [S0/S0B] N01 [S0B/S0] A1 | R [S0] S0B | S1B [S1] R [S1/S1B] . [N01]
#   XB [N23] . [S1B/S1] R [XB] X | S0B [S0] R | A3 [S0B/S0] N23 [S0/S0B] A2
#
# The two select phases of a transmission-gate pair cross inside it, S0 on
# GatPoly and S0B on Metal1, so the shared node between them is joined
# across the rows on Metal2 and leaves over the inner data strap on a Metal2
# jog. The data straps close each pair, so the pairs sit at the two ends of
# the cell with an S0 inverter each, and only S0 runs the whole length.
# Metal1 tracks in the channel carry the horizontal routes, and the other
# internal nodes cross the rows on Metal2 as well.
#
# The platform's Metal2 tracks (0.42 um) miss the 0.48 um site, so the router
# drops a Via1 at the centre of a pin shape or wherever a track crosses it,
# in either orientation, and lets the pad reach past the pin. Each pin has a
# shape whose centre takes that Via1 with its Metal1 pad M1.b from other nets
# and its Metal2 pad Mn.b from the cell's own Metal2. The outer straps A0 and
# A2 face the next cell, so they stand in from the edges far enough that a
# Via1 anywhere on them keeps its pad half of M1.b inside the edge; that
# takes most of the slack of the 21-site width. The right pair's Metal2 jog
# runs at level 2, below the middle of the A3 strap, and the S1 pad reaches
# right, clear of the S1B join.

from crosspoint.cells import primitives as draw
from crosspoint.cells.primitives import nm
from crosspoint.errors import CrosspointError

PORTS = [("A0", "INPUT", "SIGNAL"), ("A1", "INPUT", "SIGNAL"),
         ("A2", "INPUT", "SIGNAL"), ("A3", "INPUT", "SIGNAL"),
         ("S0", "INPUT", "SIGNAL"), ("S1", "INPUT", "SIGNAL"),
         ("X", "OUTPUT", "SIGNAL")]

# device widths in nm at drive 1
WIDTH_N_STACK = 300
WIDTH_P_STACK = 360
WIDTH_N_OUT   = 550
WIDTH_P_OUT   = 840

TRANSISTORS = 24

# pins and data straps wide enough for a Via1 landing; the outer straps are
# narrower, so that they can stand farther in from the cell edges
STRAP       = 250
OUTER_STRAP = 220


class Side:
    """Local x that runs right from the origin, or left when mirrored."""

    def __init__(self, canvas, origin, mirror):
        self.canvas = canvas
        self.origin = origin
        self.mirror = mirror

    def x(self, local):
        return self.origin - local if self.mirror else self.origin + local

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        self.canvas.rect(layer, left, y1, right, y2)


def mux4c(template, drive=1, src_contacts=1, name=None):
    """Draw MUX4C_X<drive>; returns the canvas with its figures."""
    draw.check_parameters("MUX4C", drive, src_contacts)
    rules = draw.Rules(template)
    rows = draw.Rows(template, rules)
    canvas = draw.Canvas(name or f"MUX4C_X{drive}")
    cut = rules.Cnt_a
    length = rules.Gat_a
    endcap = rules.M1_c1
    to_gate = rules.Cnt_f
    border = rules.Cnt_d
    space = rules.M1_b

    # ------------------------------------------------------------------------
    # Rows and channel levels
    # ------------------------------------------------------------------------

    n_bottom = rows.n_bottom
    p_top = rows.p_top
    n_top = n_bottom + WIDTH_N_STACK
    p_bottom = p_top - WIDTH_P_STACK
    n_top_out = n_bottom + WIDTH_N_OUT
    p_bottom_out = p_top - WIDTH_P_OUT
    poly_bottom = rows.poly_bottom
    poly_top = rows.poly_top
    vss_top = rows.vss_top
    vdd_bottom = rows.vdd_bottom

    n_cut = n_bottom + rules.Cnt_c
    p_cut = p_top - rules.Cnt_c - cut

    level = draw.channel_levels("MUX4C", rules, n_top, p_bottom)
    first, last = level[1], level[6]

    site = nm(template["site"]["width"])
    edge = rows.edge

    # ------------------------------------------------------------------------
    # Drawing helpers
    # ------------------------------------------------------------------------

    via = rules.V1_a
    via_m1 = rules.V1_c1
    via_m2 = rules.Mn_c
    # half width of a row landing; 300 by 310 nm meets the least Metal1 area
    landing = 150

    def contact(side, x, y):
        side.rect("Cont", x, y, x + cut, y + cut)

    def pad(side, x, y):
        """Contact on a GatPoly pad, lower-left corner of the contact at local (x, y)."""
        contact(side, x, y)
        side.rect("GatPoly", x - border, y - border, x + cut + border, y + cut + border)

    def gate(side, x, y1, y2):
        side.rect("GatPoly", x, y1, x + length, y2)

    def metal(side, x1, y1, x2, y2):
        side.rect("Metal1", x1, y1, x2, y2)

    def tap(side, centre, y):
        """Via1 on a Metal1 landing whose bottom edge is at y."""
        side.rect("Via1", centre - via // 2, y + rules.V1_c, centre + via // 2, y + rules.V1_c + via)
        metal(side, centre - via // 2 - via_m1, y, centre + via // 2 + via_m1, y + via + 2 * rules.V1_c)

    def join(side, x, taps=()):
        """Both diffusion contacts at local x joined on Metal2, with channel taps."""
        centre = x + cut // 2
        low = (vss_top + space + n_cut + cut - via) // 2
        high = (p_cut + vdd_bottom - space - via) // 2
        metal(side, centre - landing, vss_top + space, centre + landing, n_cut + cut)
        metal(side, centre - landing, p_cut, centre + landing, vdd_bottom - space)
        for bottom in (low, high):
            side.rect("Via1", centre - via // 2, bottom, centre + via // 2, bottom + via)
        for y in taps:
            tap(side, centre, y)
        side.rect("Metal2", centre - via // 2 - via_m2, low - via_m1,
                  centre + via // 2 + via_m2, high + via + via_m1)

    def rail_source(side, x, sources):
        """Rail-tied source column, src_contacts contacts where the row has room."""
        for rail, bottom, top in (("VSS", n_bottom, n_top), ("VDD", p_bottom, p_top)):
            room = 1 + (top - bottom - 2 * rules.Cnt_c - cut) // (cut + rules.Cnt_b)
            count = min(src_contacts, room)
            for k in range(count):
                offset = k * (cut + rules.Cnt_b)
                contact(side, x, n_cut + offset if rail == "VSS" else p_cut - offset)
            if rail == "VSS":
                metal(side, x - endcap, vss_top - endcap, x + cut + endcap,
                      n_cut + (count - 1) * (cut + rules.Cnt_b) + cut)
            else:
                metal(side, x - endcap, p_cut - (count - 1) * (cut + rules.Cnt_b), x + cut + endcap,
                      vdd_bottom + endcap)
            sources.append((rail, min(side.x(x), side.x(x + cut)), count))

    # ------------------------------------------------------------------------
    # Transmission-gate pair, its exports and its S0 inverter
    # ------------------------------------------------------------------------

    # local x runs from the outer data contact towards the middle of the cell
    gate_1 = cut + to_gate
    node = gate_1 + length + to_gate
    # 20 nm more keeps gate 2 clear of the lower S0B pad
    gate_2 = node + cut + to_gate + 20
    inner = gate_2 + length + to_gate
    pair_end = inner + cut + rules.Cnt_c

    low_pad = cut + space + endcap
    high_pad = gate_1 + length + rules.Gat_b + border
    bar = level[1] + cut + border + rules.Gat_b
    s0_x = inner + STRAP + space + 10
    s0b_x = s0_x + cut + space + endcap
    tap_centre = s0_x + cut + space + via_m1 + via // 2
    gate_s = s0b_x + cut + border + rules.Gat_b
    source_s = gate_s - to_gate - cut
    drain_s = gate_s + length + to_gate
    inverter_end = drain_s + cut + rules.Cnt_c

    def pair(side, pins, tap_level, sources):
        outer_pin, inner_pin = pins

        # diffusion, contacts and the two data straps, which are the pins
        for bottom, top in ((n_bottom, n_top), (p_bottom, p_top)):
            side.rect("Activ", -rules.Cnt_c, bottom, pair_end, top)
        for x in (0, node, inner):
            contact(side, x, n_cut)
            contact(side, x, p_cut)
        for pin, x1, x2 in ((outer_pin, cut - OUTER_STRAP, cut), (inner_pin, inner, inner + STRAP)):
            metal(side, x1, n_cut - endcap, x2, p_cut + cut + endcap)
            side.rect("Metal1.pin", x1, n_cut - endcap, x2, p_cut + cut + endcap)
            canvas.label(pin, side.x((x1 + x2) // 2), (first + last) // 2)

        # S0B on lower gate 1 and upper gate 2, joined on Metal1
        gate(side, gate_1, poly_bottom, level[1] + cut + border)
        pad(side, low_pad, level[1])
        gate(side, gate_2, level[6] - border, poly_top)
        pad(side, high_pad, level[6])
        metal(side, low_pad - endcap, level[1], high_pad + cut, level[1] + cut)
        metal(side, high_pad, level[1], high_pad + cut, level[6] + cut + endcap)

        # S0 on upper gate 1 and lower gate 2, a GatPoly bar that runs on
        # under the inner strap to its export pad
        gate(side, gate_1, bar, poly_top)
        gate(side, gate_2, poly_bottom, bar + length)
        side.rect("GatPoly", gate_1, bar, s0_x, bar + length)
        pad(side, s0_x, bar)
        metal(side, s0_x, bar - endcap, s0_x + cut, level[5] + cut)

        # S0B export under the inner strap
        side.rect("GatPoly", high_pad, level[6] - border, s0b_x, level[6] - border + length)
        pad(side, s0b_x, level[6])

        # shared node on Metal2, out over the inner strap to a channel tap
        join(side, node)
        tap(side, tap_centre, tap_level)
        node_centre = node + cut // 2
        side.rect("Metal2", node_centre - via // 2 - via_m2, tap_level + rules.V1_c - via_m2,
                  tap_centre + via // 2 + via_m1, tap_level + rules.V1_c + via + via_m2)

        # S0 inverter: rail source, S0 gate, S0B drain
        for bottom, top in ((n_bottom, n_top), (p_bottom, p_top)):
            side.rect("Activ", source_s - rules.Cnt_c, bottom, inverter_end, top)
        rail_source(side, source_s, sources)
        gate(side, gate_s, poly_bottom, poly_top)
        # the pad leans right, clear of the S0B export pad on the diagonal
        pad(side, gate_s + 70, level[5])
        metal(side, s0_x, level[5], gate_s + length, level[5] + cut)
        contact(side, drain_s, n_cut)
        contact(side, drain_s, p_cut)
        join(side, drain_s)
        metal(side, drain_s, level[6], drain_s + cut, p_cut + cut)
        metal(side, s0b_x - endcap, level[6], drain_s + cut, level[6] + cut)

    # ------------------------------------------------------------------------
    # Left pair
    # ------------------------------------------------------------------------

    # a long Via1 pad centred on the outer strap's edge stays half of M1.b inside
    pad_half = via // 2 + via_m1
    inset = max(edge + rules.Cnt_c, space // 2 + pad_half - (cut - OUTER_STRAP))
    inset = -(-inset // rules.grid) * rules.grid

    sources = []
    left = Side(canvas, inset, mirror=False)
    pair(left, ("A0", "A1"), level[1], sources)

    # the S0 pin is on the left S0 inverter, clear of the S0B join
    pin_left = gate_s - 280
    metal(left, pin_left, level[3], pin_left + 260, level[5] + cut)
    left.rect("Metal1.pin", pin_left, level[3], pin_left + 260, level[5] + cut)
    canvas.label("S0", left.x(pin_left + 130), level[4])

    # ------------------------------------------------------------------------
    # Clocked inverters on S1, S1 inverter at their left, output inverter
    # ------------------------------------------------------------------------

    start = inverter_end + rules.Act_b + rules.Cnt_c
    gate_1s = start + cut + to_gate
    source_a = gate_1s + length + to_gate
    gate_a = source_a + cut + to_gate
    # the inner node of the N01 stack leaves room for both pads beside it
    gate_b = gate_a + length + 350
    xb = gate_b + length + to_gate
    gate_c = xb + cut + to_gate
    gate_d = gate_c + length + rules.Gat_b
    source_d = gate_d + length + to_gate
    # the output stage widens clear of gate d's right-leaning pads
    jog = gate_d + 2 * border + cut + rules.Gat_d
    gate_x = max(source_d + cut + to_gate, jog + rules.Act_c)
    drain_x = gate_x + length + to_gate
    middle_end = drain_x + cut + rules.Cnt_c

    left.rect("Activ", start - rules.Cnt_c, n_bottom, middle_end, n_top)
    left.rect("Activ", start - rules.Cnt_c, p_bottom, middle_end, p_top)
    left.rect("Activ", jog, n_bottom, middle_end, n_top_out)
    left.rect("Activ", jog, p_bottom_out, middle_end, p_top)

    # S1B: drain of the S1 inverter, tapped at level 2 for lower gate a and
    # taken down to level 6 for upper gate d
    contact(left, start, n_cut)
    contact(left, start, p_cut)
    join(left, start, taps=(level[2],))
    metal(left, start, level[6], start + cut, p_cut + cut)

    # S1: gate of the inverter, bridged to upper gate a, on to lower gate d
    gate(left, gate_1s, poly_bottom, poly_top)
    s1_pad = gate_1s + 40
    pad(left, s1_pad, level[4])
    left.rect("GatPoly", gate_1s, level[4], gate_a + length, level[4] + length)
    gate(left, gate_a, level[4], poly_top)
    # the pad reaches right so that its centre's Via1 clears the S1B join
    s1_end = s1_pad + 410
    metal(left, s1_pad - endcap, level[3] + endcap, s1_end, level[4] + cut)
    left.rect("Metal1.pin", s1_pad - endcap, level[3] + endcap, s1_end, level[4] + cut)
    canvas.label("S1", left.x(s1_pad + 160), level[4])

    rail_source(left, source_a, sources)

    a_pad = gate_a - 100
    gate(left, gate_a, poly_bottom, level[2] + cut + border)
    pad(left, a_pad, level[2])
    tap_left = start + cut // 2 - via // 2 - via_m1
    metal(left, tap_left, level[2], a_pad + cut + endcap, level[2] + cut)

    # N01 from the left pair to gate b at level 1
    gate(left, gate_b, poly_bottom, poly_top)
    b_pad = gate_b - 100
    pad(left, b_pad, level[1])
    metal(left, b_pad, level[1] - endcap, b_pad + cut, level[1] + cut + endcap)
    metal(left, tap_centre, level[1], b_pad + cut, level[1] + cut)

    # XB: up to level 2 on Metal1, across the rows on Metal2
    contact(left, xb, n_cut)
    contact(left, xb, p_cut)
    join(left, xb)
    metal(left, xb, n_cut, xb + cut, level[2] + cut)

    # gate c takes N23 at level 3, from the right pair
    gate(left, gate_c, poly_bottom, poly_top)
    c_pad = gate_c - 100
    pad(left, c_pad, level[3])

    # gate d: S1 below at level 4, S1B above at level 6
    d_pad = gate_d + border
    gate(left, gate_d, poly_bottom, level[4] + cut + border)
    pad(left, d_pad, level[4])
    gate(left, gate_d, level[6] - border, poly_top)
    pad(left, d_pad, level[6])
    metal(left, s1_pad - endcap, level[4], d_pad + cut + endcap, level[4] + cut)
    metal(left, start, level[6], d_pad + cut + endcap, level[6] + cut)

    rail_source(left, source_d, sources)

    # output inverter; X crosses the rows on a wide GatPoly riser beside the
    # diffusion end, so no Metal2 covers the pin
    gate(left, gate_x, poly_bottom, poly_top)
    pad(left, gate_x - 15, level[2])
    metal(left, xb, level[2], gate_x - 15 + cut + endcap, level[2] + cut)
    upper_x = p_cut - cut - rules.Cnt_b
    for y in (n_cut, upper_x, p_cut):
        contact(left, drain_x, y)
    riser = middle_end + rules.Cnt_e
    pad(left, riser, n_cut)
    pad(left, riser, p_cut)
    left.rect("GatPoly", riser - border, n_cut, riser + cut + border, p_cut + cut)
    metal(left, drain_x, n_cut - endcap, riser + cut + endcap, n_cut + cut + endcap)
    metal(left, drain_x, p_cut - endcap, riser + cut + endcap, p_cut + cut + endcap)
    metal(left, drain_x, upper_x - endcap, drain_x + 260, p_cut + cut + endcap)
    left.rect("Metal1.pin", drain_x, upper_x - endcap, drain_x + 260, p_cut + cut + endcap)
    canvas.label("X", left.x(drain_x + 130), (upper_x + p_cut + cut) // 2)

    # ------------------------------------------------------------------------
    # Right pair, mirrored, flush with the right edge
    # ------------------------------------------------------------------------

    drain_landing = drain_s + cut // 2 + landing
    least = left.x(riser + cut + endcap) + space + drain_landing
    width = -(-(least + inset) // site) * site
    right = Side(canvas, width - inset, mirror=True)
    pair(right, ("A2", "A3"), level[2], sources)

    # N23 up from its tap to gate c at level 3, S0 through the middle at level 5
    metal(right, tap_centre - via // 2 - via_m1, level[2], tap_centre + via // 2 + via_m1, level[3] + cut)
    canvas.rect("Metal1", left.x(c_pad - endcap), level[3], right.x(tap_centre), level[3] + cut)
    canvas.rect("Metal1", left.x(gate_s), level[5], right.x(gate_s), level[5] + cut)

    # ------------------------------------------------------------------------
    # Row frame
    # ------------------------------------------------------------------------

    draw.row_frame(canvas, template, width)
    draw.rail_pins(canvas, template, width)

    canvas.figures = {
        "width_um": width / 1000,
        "area_um2": round(width * nm(template["site"]["height"]) / 1e6, 4),
        "source_contacts": sorted(sources, key=lambda entry: (entry[1], entry[0])),
        "transistors": TRANSISTORS,
    }
    return canvas
