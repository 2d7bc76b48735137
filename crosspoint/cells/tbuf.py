# ============================================================================
# tbuf.py : TBUFC configuration-enabled track driver generator
# ============================================================================
#
# Z is driven by one PMOS and one NMOS of two fingers each, whose gates come
# from separate gates: GP = NAND(A, EN) and GN = NOR(A, ENB). With EN static,
# an edge on A charges the four A gates, GP or GN and one output gate. The
# fast side of each gate turns its output device off before the series side
# of the other turns its device on, so little current flows straight through
# the output pair. The inverter-and-stacked-three-state-inverter of
# sg13g2_ebufn_2 swings one node that carries all four output gates at twice
# the width. Of the candidates in benches/tbufc_topology.sp this one took the
# least energy per output transition at 20 fF.
#
# Strip, left to right (gates as PMOS/NMOS, R a rail-tied source; GP and GN
# are split at the output columns):
#
#   ENB [EN] R [EN] GP/NG [A] R/GP || GN/R [A] PN/GN [ENB] R [GP/GN] Z [GP/GN] R
#
# Each output finger has its own rail-tied source, so a source contact
# carries half the track's current. The enable inverter sits at the left end
# and its ENB runs over the channel's top track. GP and GN each join a drain
# contact of each row at different columns, so each would wall off the
# channel; their PMOS drains come down on Metal2 and leave the Metal1 above
# their tracks free. A crosses the diffusion break on a GatPoly bridge.

from crosspoint.cells import primitives as draw
from crosspoint.cells.primitives import nm
from crosspoint.errors import CrosspointError

PORTS = [("A", "INPUT", "SIGNAL"), ("EN", "INPUT", "SIGNAL"), ("Z", "OUTPUT TRISTATE", "SIGNAL")]

# device widths in nm at drive 2
WIDTH_N_ENABLE = 300
WIDTH_P_ENABLE = 300
WIDTH_N_NAND   = 420
WIDTH_P_NAND   = 300
WIDTH_N_NOR    = 300
WIDTH_P_NOR    = 560
WIDTH_N_OUT    = 370
WIDTH_P_OUT    = 560

TRANSISTORS = 14
DRAWN = (2,)


def tbufc(template, drive=2, src_contacts=1, name=None):
    """Draw TBUFC_X<drive>; returns the canvas with its figures."""
    draw.check_parameters("TBUFC", drive, src_contacts, DRAWN)
    rules = draw.Rules(template)
    rows = draw.Rows(template, rules)
    canvas = draw.Canvas(name or f"TBUFC_X{drive}")
    cut = rules.Cnt_a
    length = rules.Gat_a
    endcap = rules.M1_c1
    to_gate = rules.Cnt_f
    border = rules.Cnt_d
    space = rules.M1_b
    via = rules.V1_a

    # ------------------------------------------------------------------------
    # Columns: contact columns c0 to c8, gates between
    # ------------------------------------------------------------------------

    pitch = cut + 2 * to_gate + length
    edge = rows.edge
    column = [edge + rules.Cnt_c]
    for _ in range(3):
        column.append(column[-1] + pitch)
    left_end = column[3] + cut + rules.Cnt_c
    right_start = left_end + rules.Act_b
    column.append(right_start + rules.Cnt_c)
    for _ in range(4):
        column.append(column[-1] + pitch)
    right_end = column[8] + cut + rules.Cnt_c
    gate = [x + cut + to_gate for x in column[:3] + column[4:8]]
    enable, nand_enable, nand_data, nor_data, nor_enable, first, second = gate

    site = nm(template["site"]["width"])
    width = -(-(right_end + edge) // site) * site

    # ------------------------------------------------------------------------
    # Rows and channel levels
    # ------------------------------------------------------------------------

    n_bottom, p_top = rows.n_bottom, rows.p_top
    poly_bottom, poly_top = rows.poly_bottom, rows.poly_top
    vss_top, vdd_bottom = rows.vss_top, rows.vdd_bottom
    n_cut = n_bottom + rules.Cnt_c
    p_cut = p_top - rules.Cnt_c - cut

    n_top_nand = n_bottom + WIDTH_N_NAND
    n_top_out = n_bottom + WIDTH_N_OUT
    p_bottom_nor = p_top - WIDTH_P_NOR

    # contact bottoms of the five Metal1 tracks
    step = cut + space
    level = [None, n_top_nand + rules.Cnt_e]
    for _ in range(4):
        level.append(level[-1] + step)
    if level[5] + cut + rules.Cnt_e > p_bottom_nor:
        raise CrosspointError("TBUFC channel levels do not fit between the rows")

    # ------------------------------------------------------------------------
    # Diffusion
    # ------------------------------------------------------------------------

    # the NAND's wider NMOS begins at the VSS column
    jog_left = column[1]
    jog_right = column[6]
    canvas.rect("Activ", edge, n_bottom, jog_left, n_bottom + WIDTH_N_ENABLE)
    canvas.rect("Activ", jog_left, n_bottom, left_end, n_top_nand)
    canvas.rect("Activ", edge, p_top - WIDTH_P_ENABLE, left_end, p_top)
    canvas.rect("Activ", right_start, n_bottom, jog_right, n_bottom + WIDTH_N_NOR)
    canvas.rect("Activ", jog_right, n_bottom, right_end, n_top_out)
    canvas.rect("Activ", right_start, p_bottom_nor, right_end, p_top)
    if jog_left - (enable + length) < rules.Gat_d or nand_enable - jog_left < rules.Act_c:
        raise CrosspointError("TBUFC NAND diffusion step is too close to a gate")
    if jog_right - (nor_enable + length) < rules.Gat_d or first - jog_right < rules.Act_c:
        raise CrosspointError("TBUFC output diffusion step is too close to a gate")

    # ------------------------------------------------------------------------
    # Rail-tied sources
    # ------------------------------------------------------------------------

    sources = []

    def rail_source(x, rail, bottom, top):
        room = 1 + (top - bottom - 2 * rules.Cnt_c - cut) // (cut + rules.Cnt_b)
        count = min(src_contacts, room)
        offset = cut + rules.Cnt_b
        if rail == "VSS":
            for k in range(count):
                draw.contact(canvas, rules, x, n_cut + k * offset)
            draw.metal(canvas, x - endcap, vss_top - endcap, x + cut + endcap, n_cut + (count - 1) * offset + cut)
        else:
            for k in range(count):
                draw.contact(canvas, rules, x, p_cut - k * offset)
            draw.metal(canvas, x - endcap, p_cut - (count - 1) * offset, x + cut + endcap, vdd_bottom + endcap)
        sources.append((rail, x, count))

    rail_source(column[1], "VSS", n_bottom, n_bottom + WIDTH_N_ENABLE)
    rail_source(column[1], "VDD", p_top - WIDTH_P_ENABLE, p_top)
    rail_source(column[3], "VDD", p_top - WIDTH_P_NAND, p_top)
    rail_source(column[4], "VSS", n_bottom, n_bottom + WIDTH_N_NOR)
    rail_source(column[6], "VSS", n_bottom, n_top_out)
    rail_source(column[6], "VDD", p_bottom_nor, p_top)
    rail_source(column[8], "VSS", n_bottom, n_top_out)
    rail_source(column[8], "VDD", p_bottom_nor, p_top)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    for x in (enable, nand_enable, nand_data, nor_data, nor_enable):
        draw.gate(canvas, rules, x, poly_bottom, poly_top)

    # EN: one pad across both EN gates
    canvas.rect("GatPoly", enable, level[2] - border, nand_enable + length, level[2] + cut + border)
    en_cut = column[1]
    draw.contact(canvas, rules, en_cut, level[2])

    # A: a bridge over the break, with the pad against gate A of the NOR
    a_cut = column[4]
    canvas.rect("GatPoly", nand_data, level[1] + cut + border - length, nor_data + length, level[1] + cut + border)
    canvas.rect("GatPoly", a_cut - border, level[1] - border, nor_data + length, level[1] + cut + border)
    draw.contact(canvas, rules, a_cut, level[1])

    # ENB pad at the top track, leaning left clear of the GP pad
    enb_cut = nor_enable + length - border - cut
    draw.poly_contact(canvas, rules, enb_cut, level[5])

    # output columns: GP above, GN below, each pair joined by a bridge, pads
    # leaning left so that their Metal1 keeps clear of the Z strap
    pad_cut = nor_enable + length + rules.Gat_b + border
    gn_top = level[1] + cut + border
    gp_bottom = level[5] - border
    low_bridge = n_top_out + rules.Gat_d
    high_bridge = p_bottom_nor - rules.Gat_d - length
    draw.gate(canvas, rules, first, poly_bottom, gn_top)
    draw.gate(canvas, rules, first, gp_bottom, poly_top)
    draw.gate(canvas, rules, second, poly_bottom, low_bridge + length)
    draw.gate(canvas, rules, second, high_bridge, poly_top)
    canvas.rect("GatPoly", first, low_bridge, second + length, low_bridge + length)
    canvas.rect("GatPoly", first, high_bridge, second + length, high_bridge + length)
    draw.poly_contact(canvas, rules, pad_cut, level[1])
    draw.poly_contact(canvas, rules, pad_cut, level[5])
    if gp_bottom - gn_top < rules.Gat_b:
        raise CrosspointError("TBUFC output gate pads do not fit between the rows")

    # ------------------------------------------------------------------------
    # Metal2 drops: a PMOS drain down to a channel track
    # ------------------------------------------------------------------------

    via_m1 = rules.V1_c1
    via_m2 = rules.Mn_c
    # half width of a landing; 300 by 310 nm over the drain meets the least
    # Metal1 area
    landing = 150
    drain_landing = 310

    def drop(x, bottom):
        """Via1 over the PMOS drain contact at x, Metal2 down to a Via1 whose landing tops the track at bottom."""
        centre = x + cut // 2
        high = p_cut + (cut - via) // 2
        low = bottom + cut - rules.V1_c - via
        for y in (high, low):
            canvas.rect("Via1", centre - via // 2, y, centre + via // 2, y + via)
        draw.metal(canvas, centre - landing, low - rules.V1_c, centre + landing, low + via + rules.V1_c)
        top = high + via + rules.V1_c
        draw.metal(canvas, centre - landing, top - drain_landing, centre + landing, top)
        canvas.rect("Metal2", centre - via // 2 - via_m2, low - via_m1, centre + via // 2 + via_m2, high + via + via_m1)
        return centre

    # ------------------------------------------------------------------------
    # Nodes
    # ------------------------------------------------------------------------

    # ENB: strap at the left end, then the top track to its pad
    draw.contact(canvas, rules, column[0], n_cut)
    draw.contact(canvas, rules, column[0], p_cut)
    draw.metal(canvas, column[0], n_cut - endcap, column[0] + cut, p_cut + cut + endcap)
    draw.metal(canvas, column[0], level[5], enb_cut + cut + endcap, level[5] + cut)

    # GP: PMOS drain dropped to track 4, NMOS drain strapped up to it, on to
    # the pad at track 5
    draw.contact(canvas, rules, column[2], p_cut)
    gp_centre = drop(column[2], level[4])
    draw.contact(canvas, rules, column[3], n_cut)
    draw.metal(canvas, column[3], n_cut - endcap, column[3] + cut, level[4] + cut)
    draw.metal(canvas, gp_centre - landing, level[4], pad_cut + cut, level[4] + cut)
    draw.metal(canvas, pad_cut, level[4], pad_cut + cut, level[5] + cut + endcap)

    # GN: PMOS drain dropped to track 3, NMOS drain strapped up to it, on and
    # down to the pad at track 1
    draw.contact(canvas, rules, column[4], p_cut)
    gn_centre = drop(column[4], level[3])
    draw.contact(canvas, rules, column[5], n_cut)
    draw.metal(canvas, column[5], n_cut - endcap, column[5] + cut, level[3] + cut)
    draw.metal(canvas, gn_centre - landing, level[3], pad_cut + cut, level[3] + cut)
    draw.metal(canvas, pad_cut, level[1] - endcap, pad_cut + cut, level[3] + cut)

    # Z: strap between the two drains
    z_cut = column[7]
    draw.contact(canvas, rules, z_cut, n_cut)
    draw.contact(canvas, rules, z_cut, p_cut)
    draw.metal(canvas, z_cut, n_cut - endcap, z_cut + cut, p_cut + cut + endcap)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    # EN between the ENB strap and the GP landing
    en_left = column[0] + cut + rules.M1_e
    en_right = gp_centre - landing - space
    draw.pin(canvas, "EN", en_left, level[1], en_right, level[4] + cut)

    # A between the GP and GN straps, below the GN landing
    a_left = column[3] + cut + space
    a_right = column[5] - space
    a_top = level[3] + cut - 2 * rules.V1_c - via - space
    draw.pin(canvas, "A", a_left, level[1] - endcap, a_right, a_top)

    # Z: the strap, widened right over the channel for a landing
    z_right = z_cut + cut + 200
    draw.pin(canvas, "Z", z_cut, level[1], z_right, level[5] + cut)
    canvas.rect("Metal1.pin", z_cut, n_cut - endcap, z_cut + cut, p_cut + cut + endcap)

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
