# ============================================================================
# latch.py : CFGLATCH configuration latch generator
# ============================================================================
#
# The latch is a clocked-CMOS input stage into node M, an inverter that makes
# MB from M, a clocked-CMOS keeper back from MB, and two output inverters (Q
# from M, QN from Q). The keeper is fed from MB rather than from Q, so that
# the load on Q plays no part in setup or in the least WE pulse. The clock
# devices of both clocked stages sit at the rail side of their stacks, so the
# two opposite-phase columns lie at the outer ends of the stack strip and the
# shared drain M between them crosses the middle channel on GatPoly. Every
# horizontal Metal1 route can then pass over M, and no Metal2 is used.
#
# Strip A, left to right (top row PMOS, bottom row NMOS):
#
#   WEB [WE]  S1 [WE/WEB] c/d [MB] M [D] a/b [WEB/WE] S2 [M]  MB
#   strip B:  Q [M] S3 [Q] QN
#
# S1 to S3 are rail-tied sources with src_contacts contacts each where they
# fit. M reaches the gate of the MB inverter on the lowest channel track, and
# a GatPoly bridge at the foot of the channel carries it on to the gate of
# the Q inverter, under the MB and Q straps.

from crosspoint.cells import primitives as draw
from crosspoint.cells.primitives import nm
from crosspoint.errors import CrosspointError

PORTS = [("D", "INPUT", "SIGNAL"), ("WE", "INPUT", "SIGNAL"),
         ("Q", "OUTPUT", "SIGNAL"), ("QN", "OUTPUT", "SIGNAL")]

# device widths in nm at drive 1
WIDTH_N_STACK = 300
WIDTH_P_STACK = 360
WIDTH_N_OUT   = 550
WIDTH_P_OUT   = 840

TRANSISTORS = 16


def cfglatch(template, drive=1, src_contacts=1, name=None):
    """Draw CFGLATCH_X<drive>; returns the canvas with its figures."""
    draw.check_parameters("CFGLATCH", drive, src_contacts)
    rules = draw.Rules(template)
    rows = draw.Rows(template, rules)
    canvas = draw.Canvas(name or f"CFGLATCH_X{drive}")
    cut = rules.Cnt_a
    length = rules.Gat_a
    endcap = rules.M1_c1
    border = rules.Cnt_d
    pad = cut + 2 * border

    # ------------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------------

    # Activ keeps half the Activ space from each side, and pSD's enclosure
    edge = rows.edge
    to_gate = rules.Cnt_f

    activ_a = edge
    web_cut = activ_a + rules.Cnt_c
    gate_w = web_cut + cut + to_gate
    s1_cut = gate_w + length + to_gate
    gate_l = s1_cut + cut + to_gate
    gate_mb = gate_l + length + rules.Gat_b
    # M holds its GatPoly riser with a pad, spaced from both neighbours
    m_space = 2 * rules.Gat_b + pad
    gate_d = gate_mb + length + m_space
    m_cut = gate_mb + length + (m_space - cut) // 2
    # D's pad leans right of its gate, clear of M's pad, and gate R keeps
    # Gat.b from it
    gate_r = gate_d + pad + rules.Gat_b
    s2_cut = gate_r + length + to_gate
    gate_m = s2_cut + cut + to_gate
    # the M pad on gate M keeps Gat.b from gate R's lower half, and the MB
    # strap keeps M1.b from its Metal1 end
    m_pad = gate_r + length + rules.Gat_b + border
    mb_cut = max(gate_m + length + to_gate, m_pad + cut + endcap + rules.M1_b)
    end_a = mb_cut + cut + rules.Cnt_c
    activ_b = end_a + rules.Act_b
    q_cut = activ_b + rules.Cnt_c
    gate_1 = q_cut + cut + to_gate
    s3_cut = gate_1 + length + to_gate
    gate_0 = s3_cut + cut + to_gate
    # gate 0's pad stands Gat.b clear of gate 1, and the QN strap keeps M1.b
    # from its Metal1 end
    zero_pad = gate_1 + length + rules.Gat_b + border
    qn_cut = max(gate_0 + length + to_gate, zero_pad + cut + endcap + rules.M1_b)
    end_b = qn_cut + cut + rules.Cnt_c

    site = nm(template["site"]["width"])
    width = -(-(end_b + edge) // site) * site

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    n_bottom = rows.n_bottom
    p_top = rows.p_top
    n_top_stack = n_bottom + WIDTH_N_STACK
    n_top_out = n_bottom + WIDTH_N_OUT
    p_bottom_stack = p_top - WIDTH_P_STACK
    p_bottom_out = p_top - WIDTH_P_OUT
    poly_bottom = rows.poly_bottom
    poly_top = rows.poly_top

    n_cut = n_bottom + rules.Cnt_c
    n_drain_out = n_top_out - rules.Cnt_c - cut
    p_source = p_top - rules.Cnt_c - cut
    p_drain_stack = p_bottom_stack + rules.Cnt_c
    p_drain_out = p_bottom_out + rules.Cnt_c

    # channel levels, contact bottoms
    level1 = n_top_stack + rules.Cnt_e
    level6 = p_bottom_stack - rules.Cnt_e - cut
    level2 = level1 + cut + rules.M1_b
    level3 = level2 + cut + rules.M1_b
    level4 = level3 + cut + rules.M1_b
    level5 = level4 + cut + rules.M1_b
    if level5 + cut + rules.M1_b > level6:
        raise CrosspointError("CFGLATCH channel levels do not fit between the rows")

    # the M bridge keeps Gat.d from strip B's NMOS and Cnt.f from the Q contact
    bridge_m = max(n_top_out + rules.Gat_d, n_drain_out + cut + to_gate)
    if bridge_m + length + to_gate > p_drain_out:
        raise CrosspointError("CFGLATCH M bridge does not fit between the output rows")

    draw.row_frame(canvas, template, width)

    # ------------------------------------------------------------------------
    # Diffusion
    # ------------------------------------------------------------------------

    canvas.rect("Activ", activ_a, n_bottom, end_a, n_top_stack)
    canvas.rect("Activ", activ_a, p_bottom_stack, end_a, p_top)
    canvas.rect("Activ", activ_b, n_bottom, end_b, n_top_out)
    canvas.rect("Activ", activ_b, p_bottom_out, end_b, p_top)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    for x in (gate_w, gate_mb, gate_d, gate_m, gate_1, gate_0):
        draw.gate(canvas, rules, x, poly_bottom, poly_top)

    # split columns: WE above and WEB below at gate L, WEB above and WE below at gate R
    pad_low = level1 - border
    draw.gate(canvas, rules, gate_l, poly_bottom, level1 + cut + border)
    bridge = level6 + (cut - length) // 2
    draw.gate(canvas, rules, gate_l, bridge, poly_top)
    canvas.rect("GatPoly", gate_w, bridge, gate_l + length, bridge + length)
    draw.gate(canvas, rules, gate_r, poly_bottom, level2 + cut + border)
    draw.gate(canvas, rules, gate_r, level5 - border, poly_top)

    # M riser between its drain contacts
    m_centre = m_cut + cut // 2
    canvas.rect("GatPoly", m_centre - length // 2, pad_low, m_centre + length // 2,
                level6 + cut + border)

    # M bridge from gate M to gate 1
    canvas.rect("GatPoly", gate_m, bridge_m, gate_1 + length, bridge_m + length)

    # pads
    w_pad = gate_l - rules.Gat_b - border - cut
    l_pad = gate_l + length - border - cut
    # gate MB's pad leans left, so the WE pin keeps the shape that the
    # antenna test block lands its Via1 on
    mb_pad = gate_mb - 120
    d_pad = gate_d + border
    # gate R's pads lean apart: the lower one left, clear of the M pad, the
    # upper one right, clear of D's pad
    r_low = gate_r + length - border - cut
    r_high = gate_r + border
    draw.poly_contact(canvas, rules, w_pad, level3)
    draw.poly_contact(canvas, rules, l_pad, level1)
    draw.poly_contact(canvas, rules, mb_pad, level3)
    for level in (level1, level6):
        draw.poly_contact(canvas, rules, m_cut, level)
    draw.poly_contact(canvas, rules, d_pad, level6)
    draw.poly_contact(canvas, rules, r_low, level2)
    draw.poly_contact(canvas, rules, r_high, level5)
    draw.poly_contact(canvas, rules, m_pad, level1)
    draw.poly_contact(canvas, rules, zero_pad, level3)

    # ------------------------------------------------------------------------
    # Rail-tied sources
    # ------------------------------------------------------------------------

    sources = []
    vss_top = rows.vss_top
    vdd_bottom = rows.vdd_bottom
    for x, p_room in ((s1_cut, p_bottom_stack), (s2_cut, p_bottom_stack), (s3_cut, p_bottom_out)):
        draw.contact(canvas, rules, x, n_cut)
        draw.metal(canvas, x - endcap, vss_top - endcap, x + cut + endcap, n_cut + cut)
        sources.append(("VSS", x, 1))

        count = 0
        y = p_source
        while count < src_contacts and y - rules.Cnt_c >= p_room:
            draw.contact(canvas, rules, x, y)
            count += 1
            y -= cut + rules.Cnt_b
        lowest = y + cut + rules.Cnt_b
        draw.metal(canvas, x - endcap, lowest, x + cut + endcap, vdd_bottom + endcap)
        sources.append(("VDD", x, count))

    # ------------------------------------------------------------------------
    # Drains and straps
    # ------------------------------------------------------------------------

    # WEB strap at the left end
    draw.contact(canvas, rules, web_cut, n_cut)
    draw.contact(canvas, rules, web_cut, p_drain_stack)
    draw.metal(canvas, web_cut, n_cut - endcap, web_cut + cut, p_drain_stack + cut + endcap)

    # M drain links down and up to the riser
    draw.contact(canvas, rules, m_cut, n_cut)
    draw.contact(canvas, rules, m_cut, p_drain_stack)
    draw.metal(canvas, m_cut, n_cut - endcap, m_cut + cut, level1 + cut)
    draw.metal(canvas, m_cut, level6, m_cut + cut, p_drain_stack + cut + endcap)
    draw.metal(canvas, m_cut - endcap, level6, m_cut + cut + endcap, level6 + cut)

    # MB strap at the end of strip A
    draw.contact(canvas, rules, mb_cut, n_cut)
    draw.contact(canvas, rules, mb_cut, p_drain_stack)
    draw.metal(canvas, mb_cut, n_cut - endcap, mb_cut + cut, p_drain_stack + cut + endcap)

    # Q and QN straps
    for x in (q_cut, qn_cut):
        draw.contact(canvas, rules, x, n_drain_out)
        draw.contact(canvas, rules, x, p_drain_out)
        draw.metal(canvas, x, n_drain_out - endcap, x + cut, p_drain_out + cut + endcap)

    # ------------------------------------------------------------------------
    # Channel routes
    # ------------------------------------------------------------------------

    # WEB to gate L below and gate R above
    draw.metal(canvas, web_cut, level1, l_pad + cut + endcap, level1 + cut)
    draw.metal(canvas, web_cut, level5, r_high + cut + endcap, level5 + cut)

    # WE from gate W to gate R below
    draw.metal(canvas, w_pad, level2, r_low + cut + endcap, level2 + cut)

    # MB to gate MB
    draw.metal(canvas, mb_pad - endcap, level3, mb_cut + cut, level3 + cut)

    # M to gate M
    draw.metal(canvas, m_cut - endcap, level1, m_pad + cut + endcap, level1 + cut)

    # Q to gate 0
    draw.metal(canvas, q_cut, level3, zero_pad + cut + endcap, level3 + cut)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    # pins wide enough for a Via1 landing
    fat = 300
    draw.pin(canvas, "WE", w_pad, level2, mb_pad - endcap - rules.M1_b, level3 + cut + endcap)
    d_bottom = level5 + cut + rules.M1_b
    d_top = p_source - endcap - rules.M1_b
    draw.pin(canvas, "D", m_cut + cut + endcap + rules.M1_b, d_bottom, gate_r, d_top)
    draw.pin(canvas, "Q", q_cut, level1 + cut, q_cut + fat, level3 + cut)
    draw.pin(canvas, "QN", qn_cut + cut - fat, level4, qn_cut + cut, p_drain_out + cut)

    draw.rail_pins(canvas, template, width)

    figures = {
        "width_um": width / 1000,
        "area_um2": round(width * nm(template["site"]["height"]) / 1e6, 4),
        "source_contacts": sources,
        "transistors": TRANSISTORS,
    }
    canvas.figures = figures
    return canvas
