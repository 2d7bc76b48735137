# ============================================================================
# dff.py : CFGDFF configuration-chain flip-flop generator
# ============================================================================
#
# A transmission gate on CLK low writes D into the master node MA, a clocked
# keeper from MB holds it while CLK is high, and a second transmission gate
# on CLK high passes MB into the slave node SA, held by a clocked keeper from
# SB while CLK is low. A small inverter of its own makes SB from SA. A keeper
# fed from Q would drive SA back to the old bit when CLK falls before the
# user's load has let Q cross, and the least CLK high pulse would grow with
# that load. One inverter makes CLKB. Of the candidates compared in
# benches/cfgdff_topology.sp (clocked-CMOS and transmission-gate master-slave
# forms with one or two clock inverters) this one took the least energy per
# write cycle at 10 fF, and a shift chain of two copies does not race on the
# slowest clock edge of the tables.
# Configuration is shifted in while the fabric is idle and then held with
# the clock stopped, so both stages are static.
#
# Strips, left to right (gates as PMOS/NMOS, R a rail-tied source):
#
#   D [CLK/CLKB] MA [CLKB/CLK] pk [MB] R [MA] MB [CLKB/CLK] SA [SB] pl
#   [CLK/CLKB] R [CLK] CLKB | R [SA] SB | Q [SA] R [Q] QN
#
# The master gate and its keeper's clock device face each other across MA,
# as the transmission-gate pairs of MUX4C do: CLK runs from the upper gate
# of the first to the lower gate of the second on a GatPoly bar, CLKB on
# Metal1 up the MA column, and MA crosses the rows on Metal2. MB, SA and
# CLKB cross on GatPoly risers between their contacts, so the long channel
# routes pass over all of them. SA runs on the third track to the SB gate
# and on to the Q gate on a GatPoly bridge under the SB and Q straps, and SB
# comes back on the fourth track to the keeper. The slave keeper's upper
# clock gate is bridged to the CLK gate on GatPoly, as in CFGLATCH. CLK runs
# on the second channel track and CLKB on the fifth.

from crosspoint.cells import primitives as draw
from crosspoint.cells.primitives import nm
from crosspoint.errors import CrosspointError

PORTS = [("D", "INPUT", "SIGNAL"), ("CLK", "INPUT", "SIGNAL"),
         ("Q", "OUTPUT", "SIGNAL"), ("QN", "OUTPUT", "SIGNAL")]

# device widths in nm at drive 1
WIDTH_N_STACK = 300
WIDTH_P_STACK = 360
WIDTH_N_OUT   = 550
WIDTH_P_OUT   = 840

TRANSISTORS = 22

# outer straps and pin shapes wide enough for a Via1 landing
OUTER_STRAP = 220
FAT         = 260


def cfgdff(template, drive=1, src_contacts=1, name=None):
    """Draw CFGDFF_X<drive>; returns the canvas with its figures."""
    draw.check_parameters("CFGDFF", drive, src_contacts)
    rules = draw.Rules(template)
    rows = draw.Rows(template, rules)
    canvas = draw.Canvas(name or f"CFGDFF_X{drive}")
    cut = rules.Cnt_a
    length = rules.Gat_a
    endcap = rules.M1_c1
    to_gate = rules.Cnt_f
    border = rules.Cnt_d
    space = rules.M1_b
    pad = cut + 2 * border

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
    p_upper = p_cut - cut - rules.Cnt_b

    level = draw.channel_levels("CFGDFF", rules, n_top, p_bottom)
    first, last = level[1], level[6]
    if level[3] - n_top_out < rules.Cnt_e or p_bottom_out - (level[4] + cut) < rules.Cnt_e:
        raise CrosspointError("CFGDFF output stage leaves no room for its gate pads")

    # the bar that carries CLK across MA, and the bridge to the CLK gate
    bar = level[1] + cut + border + rules.Gat_b
    bridge = p_bottom - rules.Gat_d - length

    site = nm(template["site"]["width"])

    # ------------------------------------------------------------------------
    # Drawing helpers
    # ------------------------------------------------------------------------

    via = rules.V1_a
    via_m1 = rules.V1_c1
    via_m2 = rules.Mn_c
    landing = 150

    def contact(x, y):
        canvas.rect("Cont", x, y, x + cut, y + cut)

    def poly_pad(x, y):
        """Contact on a GatPoly pad, lower-left corner of the contact at (x, y)."""
        contact(x, y)
        canvas.rect("GatPoly", x - border, y - border, x + cut + border, y + cut + border)

    def gate(x, y1, y2):
        canvas.rect("GatPoly", x, y1, x + length, y2)

    def metal(x1, y1, x2, y2):
        canvas.rect("Metal1", x1, y1, x2, y2)

    def track(x1, x2, y):
        """A channel route from x1 to x2 over pads at level y."""
        metal(x1 - endcap, y, x2 + cut + endcap, y + cut)

    def pin(name, x1, y1, x2, y2, label_y=None):
        metal(x1, y1, x2, y2)
        canvas.rect("Metal1.pin", x1, y1, x2, y2)
        canvas.label(name, (x1 + x2) // 2, label_y if label_y is not None else (y1 + y2) // 2)

    sources = []

    def rail_source(x, p_room):
        """Rail-tied source column, src_contacts contacts where the row has room."""
        contact(x, n_cut)
        metal(x - endcap, vss_top - endcap, x + cut + endcap, n_cut + cut)
        sources.append(("VSS", x, 1))
        count = 0
        y = p_cut
        while count < src_contacts and y - rules.Cnt_c >= p_room:
            contact(x, y)
            count += 1
            y -= cut + rules.Cnt_b
        lowest = y + cut + rules.Cnt_b
        metal(x - endcap, lowest, x + cut + endcap, vdd_bottom + endcap)
        sources.append(("VDD", x, count))

    def inner_riser(x, tap):
        """Node contacts at x joined by a GatPoly riser with pads at level 1, tap and 6."""
        contact(x, n_cut)
        contact(x, p_cut)
        for y in (level[1], tap, level[6]):
            poly_pad(x, y)
        centre = x + cut // 2
        canvas.rect("GatPoly", centre - length // 2, level[1] - border, centre + length // 2,
                    level[6] + cut + border)
        metal(x, n_cut - endcap, x + cut, level[1] + cut)
        metal(x - endcap, level[1], x + cut + endcap, level[1] + cut)
        metal(x, level[6], x + cut, p_cut + cut + endcap)
        metal(x - endcap, level[6], x + cut + endcap, level[6] + cut)

    # ------------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------------

    # a Via1 anywhere on the D strap keeps its pad half of M1.b inside the edge
    pad_half = via // 2 + via_m1
    inset = max(rows.edge + rules.Cnt_c, space // 2 + pad_half - (cut - OUTER_STRAP))
    inset = -(-inset // rules.grid) * rules.grid

    d_cut = inset
    gate_tg = d_cut + cut + to_gate
    ma_cut = gate_tg + length + to_gate
    # 20 nm more keeps the keeper gate clear of the lower CLKB pad
    gate_keep = ma_cut + cut + to_gate + 20
    low_pad = d_cut + cut + space + endcap
    high_pad = gate_tg + length + rules.Gat_b + border
    # the CLK export pad clears the CLKB riser on Metal1
    export = high_pad + cut + endcap + space + endcap
    gate_mb = export + cut + border + rules.Gat_b
    vdd_1 = gate_mb + length + to_gate
    gate_ma = vdd_1 + cut + to_gate
    # inner risers keep their pads a Gat.b from the gates beside them and
    # from the diagonal pads of the split gate between them
    mb_cut = gate_ma + length + rules.Gat_b + border
    gate_s = mb_cut + cut + border + rules.Gat_b + (pad - length) // 2
    sa_cut = gate_s + length + (pad - length) // 2 + rules.Gat_b + border
    gate_sb = sa_cut + cut + border + rules.Gat_b
    # the slave clock gate's pad leans right, clear of the SB pad
    gate_l = gate_sb + pad + rules.Gat_b
    vdd_2 = gate_l + length + to_gate
    gate_clk = vdd_2 + cut + to_gate
    # the CLKB riser ends the strip, its pads a Gat.b from the CLK gate
    clkb_cut = gate_clk + length + rules.Gat_b + border
    end_s = clkb_cut + cut + rules.Cnt_c
    # SB inverter strip
    start_b = end_s + rules.Act_b
    vdd_4 = start_b + rules.Cnt_c
    gate_sa = vdd_4 + cut + to_gate
    sb_cut = gate_sa + length + to_gate
    end_b = sb_cut + cut + rules.Cnt_c
    # output strip, its Q inverter gate fed from the SB inverter's gate
    start_o = end_b + rules.Act_b
    q_cut = start_o + rules.Cnt_c
    gate_out = q_cut + cut + to_gate
    vdd_3 = gate_out + length + to_gate
    gate_qn = vdd_3 + cut + to_gate
    # the QN pad leans left, and the QN strap keeps M1.b from it
    qn_pad = gate_qn + length - cut - border
    qn_cut = max(gate_qn + length + to_gate, qn_pad + cut + endcap + space)
    end_o = qn_cut + cut + rules.Cnt_c
    # the QN strap stands as far in from the right edge as the D strap from the left
    strap_gap = d_cut + cut - OUTER_STRAP
    width = -(-(qn_cut + OUTER_STRAP + strap_gap) // site) * site

    draw.row_frame(canvas, template, width)

    # ------------------------------------------------------------------------
    # Diffusion
    # ------------------------------------------------------------------------

    canvas.rect("Activ", d_cut - rules.Cnt_c, n_bottom, end_s, n_top)
    canvas.rect("Activ", d_cut - rules.Cnt_c, p_bottom, end_s, p_top)
    canvas.rect("Activ", start_b, n_bottom, end_b, n_top)
    canvas.rect("Activ", start_b, p_bottom, end_b, p_top)
    canvas.rect("Activ", start_o, n_bottom, end_o, n_top_out)
    canvas.rect("Activ", start_o, p_bottom_out, end_o, p_top)

    # ------------------------------------------------------------------------
    # Master gate and keeper clock gate across MA
    # ------------------------------------------------------------------------

    # D strap, the pin
    contact(d_cut, n_cut)
    contact(d_cut, p_cut)
    d_left = d_cut + cut - OUTER_STRAP
    pin("D", d_left, n_cut - endcap, d_cut + cut, p_cut + cut + endcap, (first + last) // 2)

    # CLKB on the lower master gate and the upper keeper gate, up the MA column
    # to its track at level 5
    gate(gate_tg, poly_bottom, level[1] + cut + border)
    poly_pad(low_pad, level[1])
    gate(gate_keep, level[4] - border, poly_top)
    poly_pad(high_pad, level[4])
    metal(low_pad - endcap, level[1], high_pad + cut, level[1] + cut)
    metal(high_pad, level[1], high_pad + cut, level[5] + cut)

    # CLK on the upper master gate and the lower keeper gate, a GatPoly bar
    # out to its pad beyond the keeper gate
    gate(gate_tg, bar, poly_top)
    gate(gate_keep, poly_bottom, bar + length)
    canvas.rect("GatPoly", gate_tg, bar, export, bar + length)
    poly_pad(export, bar)
    # filled down to the pad's edge, so no notch is left under the bar
    canvas.rect("GatPoly", gate_keep + length, bar - border, export - border, bar)
    metal(export - endcap, level[2], export + cut + endcap, bar + cut)

    # MA across the rows on Metal2, tapped at level 6
    contact(ma_cut, n_cut)
    contact(ma_cut, p_cut)
    centre = ma_cut + cut // 2
    low = (vss_top + space + n_cut + cut - via) // 2
    high = (p_cut + vdd_bottom - space - via) // 2
    metal(centre - landing, vss_top + space, centre + landing, n_cut + cut)
    metal(centre - landing, p_cut, centre + landing, vdd_bottom - space)
    tap_y = level[6] + rules.V1_c
    for bottom in (low, high, tap_y):
        canvas.rect("Via1", centre - via // 2, bottom, centre + via // 2, bottom + via)
    metal(centre - via // 2 - via_m1, level[6], centre + via // 2 + via_m1, level[6] + via + 2 * rules.V1_c)
    canvas.rect("Metal2", centre - via // 2 - via_m2, low - via_m1, centre + via // 2 + via_m2,
                high + via + via_m1)

    # ------------------------------------------------------------------------
    # Keeper data gate, MB inverter
    # ------------------------------------------------------------------------

    gate(gate_mb, poly_bottom, poly_top)
    mb_pad = gate_mb + length // 2 - cut // 2
    poly_pad(mb_pad, level[4])
    rail_source(vdd_1, p_bottom)

    gate(gate_ma, poly_bottom, poly_top)
    # the MA pad leans left, clear of the MB riser
    ma_pad = gate_ma + length - cut - border
    poly_pad(ma_pad, level[6])
    track(centre - via // 2 - via_m1 + endcap, ma_pad, level[6])

    # ------------------------------------------------------------------------
    # MB riser, slave gate, SA riser
    # ------------------------------------------------------------------------

    inner_riser(mb_cut, level[4])
    track(mb_pad, mb_cut, level[4])

    # CLK below at level 2, CLKB above at level 5
    s_pad = gate_s + length // 2 - cut // 2
    gate(gate_s, poly_bottom, level[2] + cut + border)
    poly_pad(s_pad, level[2])
    gate(gate_s, level[5] - border, poly_top)
    poly_pad(s_pad, level[5])

    inner_riser(sa_cut, level[3])

    # ------------------------------------------------------------------------
    # Slave keeper, clock inverter
    # ------------------------------------------------------------------------

    gate(gate_sb, poly_bottom, poly_top)
    sb_pad = gate_sb + border
    poly_pad(sb_pad, level[4])

    # CLKB below at level 5, CLK above from the CLK gate over the bridge
    l_pad = gate_l + border
    gate(gate_l, poly_bottom, level[5] + cut + border)
    poly_pad(l_pad, level[5])
    gate(gate_l, bridge, poly_top)
    canvas.rect("GatPoly", gate_l, bridge, gate_clk + length, bridge + length)

    rail_source(vdd_2, p_bottom)

    # the CLK pad leans left, clear of the CLKB riser's lower pad
    gate(gate_clk, poly_bottom, poly_top)
    clk_pad = gate_clk + length - cut - border
    poly_pad(clk_pad, level[2])
    pin("CLK", clk_pad + cut // 2 - FAT // 2, level[1], clk_pad + cut // 2 + FAT // 2, level[2] + cut,
        level[2] + cut // 2)

    # the tap pad lies a track below the upper pad, so the two are drawn as
    # one to leave no GatPoly notch between them
    inner_riser(clkb_cut, level[5])
    canvas.rect("GatPoly", clkb_cut - border, level[5] - border, clkb_cut + cut + border, level[6] + cut + border)

    # ------------------------------------------------------------------------
    # SB inverter
    # ------------------------------------------------------------------------

    rail_source(vdd_4, p_bottom)

    # the SA pad leans left, its Metal1 end M1.b clear of the SB strap, and
    # a GatPoly bridge takes SA on under the SB and Q straps to the Q gate
    gate(gate_sa, poly_bottom, poly_top)
    sa_pad = sb_cut - space - endcap - cut
    poly_pad(sa_pad, level[3])
    sa_bridge = level[3] + (cut - length) // 2
    canvas.rect("GatPoly", gate_sa, sa_bridge, gate_out + length, sa_bridge + length)

    contact(sb_cut, n_cut)
    contact(sb_cut, p_cut)
    metal(sb_cut, n_cut - endcap, sb_cut + cut, p_cut + cut + endcap)

    # ------------------------------------------------------------------------
    # Output inverters
    # ------------------------------------------------------------------------

    contact(q_cut, n_cut)
    contact(q_cut, p_upper)
    contact(q_cut, p_cut)
    pin("Q", q_cut, n_cut - endcap, q_cut + FAT, p_cut + cut + endcap, (first + last) // 2)

    gate(gate_out, poly_bottom, poly_top)
    rail_source(vdd_3, p_bottom_out)

    gate(gate_qn, poly_bottom, poly_top)
    poly_pad(qn_pad, level[4])

    contact(qn_cut, n_cut)
    contact(qn_cut, p_upper)
    contact(qn_cut, p_cut)
    pin("QN", qn_cut, n_cut - endcap, qn_cut + OUTER_STRAP, p_cut + cut + endcap, (first + last) // 2)

    # ------------------------------------------------------------------------
    # Channel routes
    # ------------------------------------------------------------------------

    # CLK at level 2 from the export pad to the CLK gate
    track(export, clk_pad, level[2])

    # CLKB at level 5 from the MA column to the CLKB riser
    track(high_pad, clkb_cut, level[5])

    # SA at level 3 to the SB inverter, SB back at level 4 to the keeper
    track(sa_cut, sa_pad, level[3])
    metal(sb_pad - endcap, level[4], sb_cut + cut, level[4] + cut)

    # Q at level 4 from its strap to the QN gate
    metal(q_cut, level[4], qn_pad + cut + endcap, level[4] + cut)

    draw.rail_pins(canvas, template, width)

    canvas.figures = {
        "width_um": width / 1000,
        "area_um2": round(width * nm(template["site"]["height"]) / 1e6, 4),
        "source_contacts": sorted(sources, key=lambda entry: (entry[1], entry[0])),
        "transistors": TRANSISTORS,
    }
    return canvas
