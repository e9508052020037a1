import struct
import sys
import zlib
from pathlib import Path

import gdstk

# KIT LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES (um), from the kit's KLayout rule deck
GRID = 0.005
CONT_SIZE = 0.16          # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_IN_ACTIV = 0.07      # Cnt.c
CONT_IN_POLY = 0.07       # Cnt.d
CONT_TO_GATE = 0.11       # Cnt.f
POLY_CONT_TO_ACTIV = 0.14 # Cnt.e
GATE_ENDCAP = 0.18        # Gat.c
VIA_SIZE = 0.19           # V1.a, Vn.a
METAL1_WIDTH = 0.16       # M1.a
METAL_WIDTH = 0.24        # Metal2 and Metal3 straps, above Mn.a
PSD_AROUND_PMOS = 0.4     # pSD beyond P+ Activ and gate ends, as the kit's pmosHV draws it
PSD_AROUND_TAP = 0.03     # pSD.c1
NWELL_AROUND_ACTIV = 0.62 # NW.c1, NW.e1 under ThickGateOx
TGO_AROUND_ACTIV = 0.62

# Source and drain columns: a contact between two gates, or a contact and the Activ edge.
INNER = CONT_TO_GATE * 2 + CONT_SIZE
END = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE
STRIPE = VIA_SIZE + 2 * 0.01            # Metal1 over a column, wide enough to take a via
PAD = 0.31                              # Metal1 around a via or contact: 0.05 endcap all round, M1.d area
PAD2 = 0.39                             # Metal2 under a lone via2: Mn.d area
HEAD = POLY_CONT_TO_ACTIV + CONT_SIZE / 2 + 0.1   # gate contact centre beyond the Activ edge
BAR_GAP = GATE_ENDCAP + 0.22            # poly bar beyond the Activ edge, clear of a dummy's end cap (Gat.b)
BAR_WIDTH = CONT_SIZE + 2 * CONT_IN_POLY
BAR_CONTACT = 0.4                       # bar contact centre beyond the row's end
BAR_OVERHANG = BAR_CONTACT + BAR_WIDTH / 2


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hline(cell, layer, x0, x1, y, width=METAL_WIDTH):
    rect(cell, layer, min(x0, x1) - PAD / 2, y - width / 2, max(x0, x1) + PAD / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=METAL_WIDTH):
    rect(cell, layer, x - width / 2, min(y0, y1) - PAD / 2, x + width / 2, max(y0, y1) + PAD / 2)


def via1(cell, x, y):
    box(cell, VIA1, x, y, VIA_SIZE)
    box(cell, METAL1, x, y, PAD)
    box(cell, METAL2, x, y, PAD, METAL_WIDTH)


def via2(cell, x, y):
    box(cell, VIA2, x, y, VIA_SIZE)
    box(cell, METAL2, x, y, PAD, METAL_WIDTH)
    box(cell, METAL3, x, y, METAL_WIDTH, PAD)


def stack(cell, x, y):
    """Metal1 to Metal3 at one point, off the straps."""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, METAL2, x, y, PAD2)


def contacts(cell, x, y0, y1):
    """A column of contacts centred at x between y0 and y1 (already inside the enclosure)."""
    count = max(1, int((y1 - y0 - CONT_SIZE) / (CONT_SIZE + CONT_SPACE)) + 1)
    pitch = (y1 - y0 - CONT_SIZE) / (count - 1) if count > 1 else 0
    for index in range(count):
        y = y0 + CONT_SIZE / 2 + index * pitch if count > 1 else (y0 + y1) / 2
        box(cell, CONT, x, snap(y), CONT_SIZE)


def mos(cell, x, y, w, l, diffusions, gates, inner=INNER):
    """Fingers left to right from Activ corner (x, y); returns column x by net and gate x in order.
    A wider inner column lets a gate contact clear the next column's stub."""
    fingers = len(gates)
    width = 2 * END + fingers * l + (fingers - 1) * inner
    rect(cell, ACTIV, x, y, x + width, y + w)
    columns = []
    gate_x = []
    for index in range(fingers + 1):
        if index == 0:
            column = x + CONT_IN_ACTIV + CONT_SIZE / 2
        elif index == fingers:
            column = x + width - CONT_IN_ACTIV - CONT_SIZE / 2
        else:
            column = x + END + index * l + (index - 1) * inner + inner / 2
        columns.append((snap(column), diffusions[index]))
        contacts(cell, column, y + CONT_IN_ACTIV, y + w - CONT_IN_ACTIV)
        rect(cell, METAL1, column - STRIPE / 2, y, column + STRIPE / 2, y + w)
    for index in range(fingers):
        left = x + END + index * (l + inner)
        rect(cell, GATPOLY, left, y - GATE_ENDCAP, left + l, y + w + GATE_ENDCAP)
        gate_x.append(snap(left + l / 2))
    return {"columns": columns, "gates": gate_x}


def column_of(device, net):
    return [column for column, name in device["columns"] if name == net][0]


def gate_contact(cell, x, y, l, offset=0.0):
    """Poly contact on a gate line at height y, moved sideways by offset; Metal1 pad on top."""
    rect(cell, GATPOLY, x - l / 2, y - 0.15, x + l / 2, y + 0.15)
    box(cell, GATPOLY, x + offset, y, CONT_SIZE + 2 * CONT_IN_POLY)
    box(cell, CONT, x + offset, y, CONT_SIZE)
    box(cell, METAL1, x + offset, y, PAD)
    return snap(x + offset)


def gate_head(cell, x, activ_edge, l, direction):
    """Gate line carried beyond the Activ edge (direction +1 up, -1 down) to a contact."""
    y = activ_edge + direction * HEAD
    rect(cell, GATPOLY, x - l / 2, activ_edge, x + l / 2, y + direction * 0.15)
    gate_contact(cell, x, y, l)
    return snap(y)


def stub(cell, x, y0, y1):
    """Metal1 from a source or drain column to a via1 on a Metal2 strap at y1."""
    rect(cell, METAL1, x - STRIPE / 2, y0, x + STRIPE / 2, y1)
    via1(cell, x, y1)


def tap(cell, x0, x1, y, height, substrate):
    """A row of tap contacts: P+ in the substrate, or N+ in the well."""
    rect(cell, ACTIV, x0, y, x1, y + height)
    count = int((x1 - x0 - 2 * CONT_IN_ACTIV - CONT_SIZE) / (CONT_SIZE + CONT_SPACE)) + 1
    pitch = (x1 - x0 - 2 * CONT_IN_ACTIV - CONT_SIZE) / (count - 1)
    for index in range(count):
        box(cell, CONT, snap(x0 + CONT_IN_ACTIV + CONT_SIZE / 2 + index * pitch), y + height / 2, CONT_SIZE)
    rect(cell, METAL1, x0, y, x1, y + height)
    if substrate:
        rect(cell, PSD, x0 - PSD_AROUND_TAP, y - PSD_AROUND_TAP, x1 + PSD_AROUND_TAP, y + height + PSD_AROUND_TAP)


def port(cell, layer, name, x, y):
    box(cell, PIN[layer], x, y, METAL1_WIDTH)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cmp():
    cell = gdstk.Cell("cmp")

    # ROWS, bottom up
    y_clock = 0.0                       # clk strap under the reset switches
    y_reset = y_clock + HEAD            # reset switch Activ bottom, w = 0.3
    y_substrate = y_reset + 0.3 + 0.55  # substrate tie strip and vss strap
    tie_height = 0.5
    y_latch_n = y_substrate + tie_height + 0.6 + 1.0   # NMOS Activ tops are aligned here
    y_latch_p = y_latch_n + 2.2                         # PMOS Activ bottoms
    # Channel straps over the latch PMOS (w = 2). The tail strap runs between xp and xn,
    # and each has avdd on its other side, so both integrating nodes see the same neighbours.
    y_avdd = y_latch_p + 2.0 + 0.55
    y_xp = y_avdd + 0.55
    y_tail = y_xp + 0.55
    y_xn = y_tail + 0.55
    y_shield = y_xn + 0.55
    y_pair = y_shield + 0.55            # input pair Activ bottom, w = 1.25 a finger
    y_inp = y_pair + 1.25 + HEAD
    y_inn = y_inp + 0.6
    y_well_tie = y_inn + 0.6

    # INPUT PAIR, common centroid with a dummy at each end
    # A = XM1 (gate inp, drain xn), B = XM2 (gate inn, drain xp), D = dummy on tail.
    pattern = "D A A B B B B A A D"
    gate_net = {"D": "tail", "A": "inp", "B": "inn"}
    fingers = pattern.split()
    diffusions = "tail tail xn tail xp tail xp tail xn tail tail".split()
    pair_l = 0.8
    pair_width = 2 * END + len(fingers) * pair_l + (len(fingers) - 1) * INNER
    pair = mos(cell, -pair_width / 2, y_pair, 1.25, pair_l, diffusions, [gate_net[f] for f in fingers])
    for x, net in pair["columns"]:
        stub(cell, x, y_pair, {"tail": y_tail, "xn": y_xn, "xp": y_xp}[net])
    for x, net in zip(pair["gates"], [gate_net[f] for f in fingers]):
        y = gate_head(cell, x, y_pair + 1.25, pair_l, +1)
        if net == "inn":
            rect(cell, METAL1, x - STRIPE / 2, y, x + STRIPE / 2, y_inn)
            via1(cell, x, y_inn)
        elif net == "inp":
            via1(cell, x, y_inp)
    for side in (0, -1):
        dummy_x = pair["gates"][side]
        end_x = pair["columns"][side][0]
        y = y_pair + 1.25 + HEAD
        rect(cell, METAL1, end_x - STRIPE / 2, y_pair, end_x + STRIPE / 2, y + PAD / 2)
        rect(cell, METAL1, min(end_x, dummy_x), y - PAD / 2, max(end_x, dummy_x), y + PAD / 2)
    inp_gates = [x for x, f in zip(pair["gates"], fingers) if f == "A"]
    inn_gates = [x for x, f in zip(pair["gates"], fingers) if f == "B"]
    hline(cell, METAL2, min(inp_gates), max(inp_gates), y_inp)
    hline(cell, METAL2, min(inn_gates), max(inn_gates), y_inn)

    # TAIL SWITCH
    tail_l = 1.0
    tail_x = -pair_width / 2 - 0.6 - (2 * END + tail_l)
    tail = mos(cell, tail_x, y_pair, 0.3, tail_l, ["avdd", "tail"], ["clk"])
    stub(cell, column_of(tail, "avdd"), y_pair, y_avdd)
    stub(cell, column_of(tail, "tail"), y_pair, y_tail)
    clock_x = tail["gates"][0]
    y_tail_gate = gate_head(cell, clock_x, y_pair + 0.3, tail_l, +1)
    stack(cell, clock_x, y_tail_gate)

    # LATCH AND BUFFER COLUMNS
    # Each column is a PMOS over an NMOS on one gate line, drains outward, mirrored about x = 0:
    # gate x, PMOS w and l, NMOS w and l, drain, gate, gate contact height, PMOS source.
    y_a = y_latch_n + 1.45
    y_b = y_latch_n + 0.75
    columns = [
        (-3.39, (2.0, 0.5), (0.6, 0.6), "op", "on", y_b, "xp"),    # XM4 over XM6
        (3.39, (2.0, 0.5), (0.6, 0.6), "on", "op", y_a, "xn"),     # XM3 over XM5
        (-5.4, (0.6, 0.4), (0.3, 0.45), "opb", "op", y_a, "avdd"),  # XB1P over XB1N
        (5.4, (0.6, 0.4), (0.3, 0.45), "onb", "on", y_b, "avdd"),   # XB3P over XB3N
        (-7.4, (2.0, 0.4), (1.0, 0.45), "outp", "opb", y_b, "avdd"),  # XB2P over XB2N
        (7.4, (2.0, 0.4), (1.0, 0.45), "outn", "onb", y_a, "avdd"),   # XB4P over XB4N
    ]
    drains = {}
    pads = {}
    strap_points = {"avdd": [], "xn": [], "xp": []}
    for x, (wp, lp), (wn, ln), drain, gate, y_gate, source in columns:
        outward = -1 if x < 0 else 1
        p_left = x - lp / 2 - END
        n_left = x - ln / 2 - END
        p_nets = [drain, source] if outward < 0 else [source, drain]
        n_nets = [drain, "vss"] if outward < 0 else ["vss", drain]
        p = mos(cell, p_left, y_latch_p, wp, lp, p_nets, [gate])
        n = mos(cell, n_left, y_latch_n - wn, wn, ln, n_nets, [gate])
        p_drain, n_drain = column_of(p, drain), column_of(n, drain)
        rect(cell, METAL1, min(p_drain, n_drain) - STRIPE / 2, y_latch_n,
             max(p_drain, n_drain) + STRIPE / 2, y_latch_p)
        drains[drain] = (p_drain + n_drain) / 2
        rect(cell, GATPOLY, x - min(lp, ln) / 2, y_latch_n, x + min(lp, ln) / 2, y_latch_p)
        pads[drain] = gate_contact(cell, x, y_gate, min(lp, ln), offset=-0.2 * outward)
        p_source = column_of(p, source)
        stub(cell, p_source, y_latch_p + wp, {"avdd": y_avdd, "xn": y_xn, "xp": y_xp}[source])
        strap_points[source].append(p_source)
        n_source = column_of(n, "vss")
        rect(cell, METAL1, n_source - STRIPE / 2, y_substrate + tie_height / 2, n_source + STRIPE / 2,
             y_latch_n - wn)

    # CROSS-COUPLING AND BUFFER INPUTS, Metal1 in the gap between the wells
    hline(cell, METAL1, drains["op"], pads["on"], y_a, METAL1_WIDTH + 0.04)
    hline(cell, METAL1, pads["opb"], drains["op"], y_a, METAL1_WIDTH + 0.04)
    hline(cell, METAL1, drains["on"], pads["op"], y_b, METAL1_WIDTH + 0.04)
    hline(cell, METAL1, pads["onb"], drains["on"], y_b, METAL1_WIDTH + 0.04)
    hline(cell, METAL1, drains["opb"], pads["outp"], y_b, METAL1_WIDTH + 0.04)
    hline(cell, METAL1, drains["onb"], pads["outn"], y_a, METAL1_WIDTH + 0.04)

    # RESET SWITCHES
    # Two mirrored strips under the substrate tie, drains up to Metal3 spines.
    reset_l = 0.45
    reset_width = 2 * END + 2 * reset_l + INNER
    left = mos(cell, -0.5 - reset_width, y_reset, 0.3, reset_l, ["op", "vss", "xp"], ["clk", "clk"])
    right = mos(cell, 0.5, y_reset, 0.3, reset_l, ["xn", "vss", "on"], ["clk", "clk"])
    spines = {}
    y_drain_via = y_reset + 0.3 + 0.1
    for strip in (left, right):
        for x, net in strip["columns"]:
            if net == "vss":
                rect(cell, METAL1, x - STRIPE / 2, y_reset, x + STRIPE / 2, y_substrate + tie_height / 2)
            else:
                rect(cell, METAL1, x - STRIPE / 2, y_reset, x + STRIPE / 2, y_drain_via)
                stack(cell, x, y_drain_via)
                spines[net] = x
        for x in strip["gates"]:
            y = gate_head(cell, x, y_reset, reset_l, -1)
            via1(cell, x, y)
    hline(cell, METAL2, clock_x, right["gates"][-1], y_clock)
    via2(cell, clock_x, y_clock)
    vline(cell, METAL3, clock_x, y_clock, y_tail_gate)

    # SPINES, Metal3
    for net, y_top in (("op", y_a), ("on", y_b), ("xp", y_xp), ("xn", y_xn)):
        vline(cell, METAL3, spines[net], y_drain_via, y_top)
        if net in ("op", "on"):
            stack(cell, spines[net], y_top)
        else:
            via2(cell, spines[net], y_top)

    # CHANNEL STRAPS, Metal2
    tail_columns = [x for x, net in pair["columns"] if net == "tail"] + [column_of(tail, "tail")]
    hline(cell, METAL2, min(tail_columns), max(tail_columns), y_tail)
    for x, net in pair["columns"]:
        if net in ("xn", "xp"):
            strap_points[net].append(x)
    # xn and xp straps run equally long, so the two integrating nodes see the same wire
    span = max(abs(x) for x in strap_points["xn"] + strap_points["xp"] + [spines["xn"], spines["xp"]])
    hline(cell, METAL2, -span, span, y_xn)
    hline(cell, METAL2, -span, span, y_xp)
    avdd_x = 8.4
    hline(cell, METAL2, column_of(tail, "avdd"), avdd_x, y_avdd)

    # TIES
    # One substrate strip carries vss for both NMOS rows; the well tie runs along the top.
    edge = 8.8
    tap(cell, -edge, edge, y_substrate, tie_height, substrate=True)
    tap(cell, -edge, edge, y_well_tie, 1.0, substrate=False)
    hline(cell, METAL2, -span, avdd_x, y_shield)
    via2(cell, avdd_x, y_avdd)
    via2(cell, avdd_x, y_shield)
    vline(cell, METAL3, avdd_x, y_avdd, y_well_tie + 0.5)
    stack(cell, avdd_x, y_well_tie + 0.5)

    # WELL, IMPLANT AND THICK OXIDE
    pmos_left = tail_x
    pmos_right = max(x for x, *rest in columns) + 0.2 + END
    rect(cell, PSD, pmos_left - PSD_AROUND_PMOS, y_latch_p - PSD_AROUND_PMOS,
         pmos_right + PSD_AROUND_PMOS, y_pair + 1.25 + PSD_AROUND_PMOS)
    rect(cell, NWELL, -edge - NWELL_AROUND_ACTIV, y_latch_p - NWELL_AROUND_ACTIV,
         edge + NWELL_AROUND_ACTIV, y_well_tie + 1.0 + NWELL_AROUND_ACTIV)
    rect(cell, THICKGATEOX, -edge - TGO_AROUND_ACTIV, y_clock - HEAD - 0.5,
         edge + TGO_AROUND_ACTIV, y_well_tie + 1.0 + TGO_AROUND_ACTIV)

    # PORTS
    port(cell, METAL1, "avdd", 0, y_well_tie + 0.5)
    port(cell, METAL1, "vss", 0, y_substrate + tie_height / 2)
    port(cell, METAL2, "clk", 0, y_clock)
    port(cell, METAL2, "inp", 0, y_inp)
    port(cell, METAL2, "inn", 0, y_inn)
    port(cell, METAL1, "outp", drains["outp"], (y_a + y_b) / 2)
    port(cell, METAL1, "outn", drains["outn"], (y_a + y_b) / 2)
    return cell


def gate_bar(cell, device, fingers, l, left, right, activ_edge, direction):
    """Joins the listed fingers by a poly bar beyond the Activ edge, contacted past both row ends and
    strapped in Metal2 between them; source and drain stubs cross the bar in Metal1. Returns the strap height."""
    near = activ_edge + direction * BAR_GAP
    far = near + direction * BAR_WIDTH
    y = (near + far) / 2
    for index in fingers:
        x = device["gates"][index]
        rect(cell, GATPOLY, x - l / 2, activ_edge, x + l / 2, near)
    rect(cell, GATPOLY, left - BAR_OVERHANG, near, right + BAR_OVERHANG, far)
    for x in (left - BAR_CONTACT, right + BAR_CONTACT):
        box(cell, CONT, x, y, CONT_SIZE)
        via1(cell, x, y)
    hline(cell, METAL2, left - BAR_CONTACT, right + BAR_CONTACT, y)
    return snap(y)


def dummy_tie(cell, device, index, l, activ_edge, direction):
    """Ties an end dummy's gate to the outer column beside it, which carries the same net."""
    dummy_x = device["gates"][index]
    end_x = device["columns"][0 if index == 0 else -1][0]
    y = gate_head(cell, dummy_x, activ_edge, l, direction)
    rect(cell, METAL1, end_x - STRIPE / 2, activ_edge, end_x + STRIPE / 2, y + direction * PAD / 2)
    rect(cell, METAL1, min(end_x, dummy_x), y - PAD / 2, max(end_x, dummy_x), y + PAD / 2)


def pair_strap(cell, x0, x1, y_low, y_high):
    """One Metal2 strap wide enough for two rows of vias, one row from each device that it joins."""
    rect(cell, METAL2, x0 - PAD / 2, y_low - METAL_WIDTH / 2, x1 + PAD / 2, y_high + METAL_WIDTH / 2)


def intcore():
    cell = gdstk.Cell("intcore")

    # ROWS, bottom up: substrate tie, down output, down cascode, NMOS switches, gate channel,
    # PMOS switches, up cascode, up output, well tie
    y_substrate = 0.0
    tie_height = 0.5
    y_down = y_substrate + tie_height + 1.0     # down output Activ bottom, ngd bar below it
    y_yd_out = y_down + 2.0 + 0.9               # yd vias of the output row
    y_yd_cascode = y_yd_out + 0.55              # yd vias of the cascode row
    y_down_cascode = y_yd_cascode + 1.05        # ncas bar below it
    y_xd = y_down_cascode + 2.0 + 0.55
    y_nmos_switches = y_xd + 1.0
    y_nmos_vias = y_nmos_switches - 0.4         # vias under the NMOS switches
    y_pd_h = y_nmos_switches + 1.0 + HEAD       # gate straps, NMOS switches
    y_pdb_h = (y_nmos_vias + y_pd_h) / 2        # gate strap of the up level
    y_dn = y_pd_h + 0.55
    y_dnb = y_dn + 0.55
    y_up = y_dnb + 0.55                         # gate straps, PMOS switches
    y_upb = y_up + 0.55
    y_pmos_switches = y_upb + HEAD
    y_pmos_vias = y_pmos_switches + 1.0 + 0.4   # vias over the PMOS switches
    y_xu = y_pmos_switches + 1.0 + 1.0
    y_up_cascode = y_xu + 0.55                  # pcas bar above it
    y_yu_cascode = y_up_cascode + 2.0 + 1.05    # yu vias of the cascode row
    y_yu_out = y_yu_cascode + 0.55              # yu vias of the output row
    y_up_out = y_yu_out + 0.55                  # vg bar above it
    y_well_tie = y_up_out + 2.0 + 1.0
    well_tie_height = 1.0

    # DOWN OUTPUT, 18 fingers of 2u/2u with a dummy on vss at each end
    down_pattern = "D N N N N N N N N N N N N N N N N N N D"
    fingers = down_pattern.split()
    down_nets = ["vss"] + ["vss" if index % 2 == 0 else "yd" for index in range(len(fingers) - 1)] + ["vss"]
    down_width = 2 * END + len(fingers) * 2.0 + (len(fingers) - 1) * INNER
    down = mos(cell, -down_width / 2, y_down, 2.0, 2.0, down_nets, fingers)
    real = [index for index, finger in enumerate(fingers) if finger != "D"]
    y_ngd = gate_bar(cell, down, real, 2.0, -down_width / 2, down_width / 2, y_down, -1)
    for index in (0, len(fingers) - 1):
        dummy_tie(cell, down, index, 2.0, y_down + 2.0, +1)
    for x, net in down["columns"]:
        if net == "vss":
            rect(cell, METAL1, x - STRIPE / 2, y_substrate + tie_height / 2, x + STRIPE / 2, y_down)
        else:
            stub(cell, x, y_down + 2.0, y_yd_out)

    # DOWN CASCODE, 18 fingers of 2u/0.5u
    # No dummies on the cascodes: their mismatch barely moves the output current.
    cascode_fingers = 18
    down_cascode_width = 2 * END + cascode_fingers * 0.5 + (cascode_fingers - 1) * INNER
    down_cascode_nets = ["yd" if index % 2 == 0 else "xd" for index in range(cascode_fingers + 1)]
    down_cascode = mos(cell, -down_cascode_width / 2, y_down_cascode, 2.0, 0.5, down_cascode_nets,
                       ["ncas"] * cascode_fingers)
    y_ncas = gate_bar(cell, down_cascode, range(cascode_fingers), 0.5, -down_cascode_width / 2,
                      down_cascode_width / 2, y_down_cascode, -1)
    for x, net in down_cascode["columns"]:
        if net == "yd":
            stub(cell, x, y_down_cascode, y_yd_cascode)
        else:
            stub(cell, x, y_down_cascode + 2.0, y_xd)
    yd_columns = [x for x, net in down["columns"] + down_cascode["columns"] if net == "yd"]
    pair_strap(cell, min(yd_columns), max(yd_columns), y_yd_out, y_yd_cascode)

    # NMOS SWITCHES: hold, steering to vint and dump to avdd
    # Columns vhold, vint, xd, avdd; the xd column sits over a cascode xd column so their vias coincide.
    switch_l = 0.45
    switch_inner = INNER + 0.2
    x_nmos_switches = -(END + 2 * switch_l + 1.5 * switch_inner)
    nmos_switches = mos(cell, x_nmos_switches, y_nmos_switches, 1.0, switch_l,
                          ["vhold", "vint", "xd", "avdd"], ["pd_h", "dn", "dnb"], inner=switch_inner)
    for x, net in nmos_switches["columns"]:
        if net == "xd":
            stub(cell, x, y_nmos_switches, y_xd)
        elif net == "vhold":
            stub(cell, x, y_nmos_switches, y_nmos_vias)
        else:
            rect(cell, METAL1, x - STRIPE / 2, y_nmos_vias, x + STRIPE / 2, y_nmos_switches)
            stack(cell, x, y_nmos_vias)
    xd_columns = [x for x, net in down_cascode["columns"] + nmos_switches["columns"] if net == "xd"]
    hline(cell, METAL2, min(xd_columns), max(xd_columns), y_xd)

    # GATE CHANNEL
    # Gate straps run to the left edge, where the latch's drivers arrive.
    x_edge = -down_width / 2
    for x, y in zip(nmos_switches["gates"], (y_pd_h, y_dn, y_dnb)):
        head = gate_head(cell, x, y_nmos_switches + 1.0, switch_l, +1)
        rect(cell, METAL1, x - STRIPE / 2, head, x + STRIPE / 2, y)
        via1(cell, x, y)
        hline(cell, METAL2, x_edge, x, y)

    # PMOS SWITCHES: dump to vss and steering to vint
    # Columns vss, xu, vint; the vint column sits over the NMOS switches' vint column.
    x_vint = column_of(nmos_switches, "vint")
    pmos_switches_width = 2 * END + 2 * switch_l + switch_inner
    x_pmos_switches = x_vint - pmos_switches_width + CONT_IN_ACTIV + CONT_SIZE / 2
    pmos_switches = mos(cell, x_pmos_switches, y_pmos_switches, 1.0, switch_l,
                          ["vss", "xu", "vint"], ["up", "upb"], inner=switch_inner)
    for x, y in zip(pmos_switches["gates"], (y_up, y_upb)):
        head = gate_head(cell, x, y_pmos_switches, switch_l, -1)
        rect(cell, METAL1, x - STRIPE / 2, y, x + STRIPE / 2, head)
        via1(cell, x, y)
        hline(cell, METAL2, x_edge, x, y)
    for x, net in pmos_switches["columns"]:
        if net == "xu":
            stub(cell, x, y_pmos_switches + 1.0, y_xu)
        else:
            rect(cell, METAL1, x - STRIPE / 2, y_pmos_switches + 1.0, x + STRIPE / 2, y_pmos_vias)
            stack(cell, x, y_pmos_vias)

    # UP CASCODE, 13 fingers of 2u/0.5u
    cascode_fingers = 13
    up_cascode_width = 2 * END + cascode_fingers * 0.5 + (cascode_fingers - 1) * INNER
    up_cascode_nets = ["yu" if index % 2 == 0 else "xu" for index in range(cascode_fingers + 1)]
    up_cascode = mos(cell, -up_cascode_width / 2, y_up_cascode, 2.0, 0.5, up_cascode_nets,
                     ["pcas"] * cascode_fingers)
    y_pcas = gate_bar(cell, up_cascode, range(cascode_fingers), 0.5, -up_cascode_width / 2,
                      up_cascode_width / 2, y_up_cascode + 2.0, +1)
    for x, net in up_cascode["columns"]:
        if net == "yu":
            stub(cell, x, y_up_cascode + 2.0, y_yu_cascode)
        else:
            stub(cell, x, y_up_cascode, y_xu)
    xu_columns = [x for x, net in up_cascode["columns"] + pmos_switches["columns"] if net == "xu"]
    hline(cell, METAL2, min(xu_columns), max(xu_columns), y_xu)

    # UP OUTPUT, 13 fingers of 2u/2u with a dummy at each end
    # An odd row ends on avdd at one side and on yu at the other: each dummy takes its neighbour's net.
    up_pattern = "D P P P P P P P P P P P P P D"
    fingers = up_pattern.split()
    up_nets = ["avdd"] + ["avdd" if index % 2 == 0 else "yu" for index in range(len(fingers) - 1)] + ["yu"]
    up_width = 2 * END + len(fingers) * 2.0 + (len(fingers) - 1) * INNER
    up = mos(cell, -up_width / 2, y_up_out, 2.0, 2.0, up_nets, fingers)
    real = [index for index, finger in enumerate(fingers) if finger != "D"]
    y_vg = gate_bar(cell, up, real, 2.0, -up_width / 2, up_width / 2, y_up_out + 2.0, +1)
    for index in (0, len(fingers) - 1):
        dummy_tie(cell, up, index, 2.0, y_up_out, -1)
    for x, net in up["columns"]:
        if net == "avdd":
            rect(cell, METAL1, x - STRIPE / 2, y_up_out + 2.0, x + STRIPE / 2, y_well_tie + well_tie_height / 2)
        else:
            stub(cell, x, y_up_out, y_yu_out)
    yu_columns = [x for x, net in up["columns"] + up_cascode["columns"] if net == "yu"]
    pair_strap(cell, min(yu_columns), max(yu_columns), y_yu_cascode, y_yu_out)

    # POWER-DOWN LEVELS, 0.5u/0.5u beside the cascodes
    # Each source column continues a supply column of the output row beside it. The gates come from
    # the channel's pd_h and pdb_h straps on Metal3, above the other Metal2 straps.
    level_clear = BAR_OVERHANG + 2.0
    level_size = 0.5
    x_level_vss = max(x for x, net in down["columns"]
                      if net == "vss" and x < -down_cascode_width / 2 - level_clear)
    down_level = mos(cell, x_level_vss - CONT_IN_ACTIV - CONT_SIZE / 2, y_down_cascode, level_size, level_size,
                     ["vss", "yd"], ["pd_h"])
    rect(cell, METAL1, x_level_vss - STRIPE / 2, y_down + 2.0, x_level_vss + STRIPE / 2, y_down_cascode)
    stub(cell, column_of(down_level, "yd"), y_down_cascode, y_yd_cascode)
    x_pd_h = down_level["gates"][0]
    head = gate_head(cell, x_pd_h, y_down_cascode + level_size, level_size, +1)
    y_pd_h_stack = head + 0.5
    rect(cell, METAL1, x_pd_h - STRIPE / 2, head, x_pd_h + STRIPE / 2, y_pd_h_stack)
    stack(cell, x_pd_h, y_pd_h_stack)
    vline(cell, METAL3, x_pd_h, y_pd_h_stack, y_pd_h)
    via2(cell, x_pd_h, y_pd_h)

    x_level_avdd = max(x for x, net in up["columns"]
                       if net == "avdd" and x < -up_cascode_width / 2 - level_clear)
    y_up_level = y_up_cascode + 2.0 - level_size
    up_level = mos(cell, x_level_avdd - CONT_IN_ACTIV - CONT_SIZE / 2, y_up_level, level_size, level_size,
                   ["avdd", "yu"], ["pdb_h"])
    rect(cell, METAL1, x_level_avdd - STRIPE / 2, y_up_cascode + 2.0, x_level_avdd + STRIPE / 2, y_up_out)
    stub(cell, column_of(up_level, "yu"), y_up_cascode + 2.0, y_yu_cascode)
    x_pdb_h = up_level["gates"][0]
    head = gate_head(cell, x_pdb_h, y_up_level, level_size, -1)
    y_pdb_h_stack = head - 0.5
    rect(cell, METAL1, x_pdb_h - STRIPE / 2, y_pdb_h_stack, x_pdb_h + STRIPE / 2, head)
    stack(cell, x_pdb_h, y_pdb_h_stack)
    vline(cell, METAL3, x_pdb_h, y_pdb_h, y_pdb_h_stack)
    via2(cell, x_pdb_h, y_pdb_h)
    hline(cell, METAL2, x_edge, x_pdb_h, y_pdb_h)

    # TIES
    tap(cell, -down_width / 2, down_width / 2, y_substrate, tie_height, substrate=True)
    tap(cell, -up_width / 2, up_width / 2, y_well_tie, well_tie_height, substrate=False)

    # SPINES, Metal3: vint between the switch rows, the dumps to their supplies
    vline(cell, METAL3, x_vint, y_nmos_vias, y_pmos_vias)
    x_avdd = column_of(nmos_switches, "avdd")
    vline(cell, METAL3, x_avdd, y_nmos_vias, y_well_tie + well_tie_height / 2)
    stack(cell, x_avdd, y_well_tie + well_tie_height / 2)
    x_vss = column_of(pmos_switches, "vss")
    vline(cell, METAL3, x_vss, y_substrate + tie_height / 2, y_pmos_vias)
    stack(cell, x_vss, y_substrate + tie_height / 2)
    hline(cell, METAL2, x_edge, column_of(nmos_switches, "vhold"), y_nmos_vias)

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, PSD, -up_width / 2 - PSD_AROUND_PMOS, y_pmos_switches - PSD_AROUND_PMOS,
         up_width / 2 + PSD_AROUND_PMOS, y_up_out + 2.0 + PSD_AROUND_PMOS)
    rect(cell, NWELL, -up_width / 2 - NWELL_AROUND_ACTIV, y_pmos_switches - NWELL_AROUND_ACTIV,
         up_width / 2 + NWELL_AROUND_ACTIV, y_well_tie + well_tie_height + NWELL_AROUND_ACTIV)
    rect(cell, THICKGATEOX, -down_width / 2 - BAR_OVERHANG - TGO_AROUND_ACTIV, y_substrate - TGO_AROUND_ACTIV,
         down_width / 2 + BAR_OVERHANG + TGO_AROUND_ACTIV, y_well_tie + well_tie_height + TGO_AROUND_ACTIV)

    # PORTS
    x_port = x_edge + 0.5
    port(cell, METAL1, "avdd", 0, y_well_tie + well_tie_height / 2)
    port(cell, METAL1, "vss", 0, y_substrate + tie_height / 2)
    port(cell, METAL2, "vg", -up_width / 2 - BAR_CONTACT, y_vg)
    port(cell, METAL2, "pcas", -up_cascode_width / 2 - BAR_CONTACT, y_pcas)
    port(cell, METAL2, "ncas", -down_cascode_width / 2 - BAR_CONTACT, y_ncas)
    port(cell, METAL2, "ngd", -down_width / 2 - BAR_CONTACT, y_ngd)
    port(cell, METAL3, "vint", x_vint, (y_dnb + y_up) / 2)
    port(cell, METAL2, "vhold", x_port, y_nmos_vias)
    for name, y in (("pd_h", y_pd_h), ("dn", y_dn), ("dnb", y_dnb), ("up", y_up), ("upb", y_upb)):
        port(cell, METAL2, name, x_port, y)
    port(cell, METAL2, "pdb_h", x_port, y_pdb_h)
    return cell


# RS LATCH
# One row of gates: vss tie, NMOS, a routing band, PMOS, well tie. Each gate is a list of
# slots, a diffusion column ("D", PMOS net, NMOS net), a gate line ("G", PMOS, NMOS) with each
# device as (gate net, w, l) or None, or a diffusion break ("B",). Nets between gates run
# as Metal3 straps on the band's levels, reached by a via stack on a gate contact or on a
# drain column.
LATCH_SIDE = 0.24         # gate edge to column centre: Cnt.f with 0.05 to spare, half a contact
LATCH_EDGE = CONT_IN_ACTIV + CONT_SIZE / 2   # column centre to the Activ end
LATCH_BREAK = 0.6         # column to column across a diffusion break
LEVEL_PITCH = 0.5         # Metal3 straps in the band
LEVEL_MARGIN = 0.45       # lowest and highest level from the Activ rows: Cnt.e
BAND_LEVELS = 16
STACK_HEIGHT = 0.62       # Metal2 under a via stack, 0.24 wide: M2.d area
STRIPE_MIN = 0.45         # a short source or drain stripe still meets M1.d


def inverter(a, y, wn, wp):
    return [("D", "avdd", "vss"), ("G", (a, wp, 0.4), (a, wn, 0.45)), ("D", y, y)]


def nor2(a, b, y, wn, wp, name):
    return [("D", "avdd", y), ("G", (b, wp, 0.4), (b, wn, 0.45)), ("D", f"{name}.pm", "vss"),
            ("G", (a, wp, 0.4), (a, wn, 0.45)), ("D", y, y)]


def nor3(a, b, c, y, wn, wp, name):
    return [("D", "avdd", "vss"), ("G", (c, wp, 0.4), (c, wn, 0.45)), ("D", f"{name}.pm2", y),
            ("G", (b, wp, 0.4), (b, wn, 0.45)), ("D", f"{name}.pm1", "vss"),
            ("G", (a, wp, 0.4), (a, wn, 0.45)), ("D", y, y)]


def nand2(a, b, y, wn, wp, name):
    return [("D", y, "vss"), ("G", (b, wp, 0.4), (b, wn, 0.45)), ("D", "avdd", f"{name}.nm"),
            ("G", (a, wp, 0.4), (a, wn, 0.45)), ("D", y, y)]


def c2mos_latch(d, en, enb, rst, x, o, name, reset_to_one):
    """C2MOS stage, reset, output inverter, then the long keeper behind a diffusion break."""
    reset = ((rst, 0.6, 0.4), None) if reset_to_one else (None, (rst, 0.3, 0.45))
    return [("D", "avdd", "vss"), ("G", (d, 0.6, 0.4), (d, 0.3, 0.45)),
            ("D", f"{name}.pm", f"{name}.nm"), ("G", (enb, 0.3, 0.4), (en, 0.3, 0.45)),
            ("D", x, x), ("G",) + reset, ("D", "avdd", "vss"),
            ("G", (x, 0.6, 0.4), (x, 0.3, 0.45)), ("D", o, o), ("B",),
            ("D", "avdd", "vss"), ("G", (o, 0.3, 1.5), (o, 0.3, 6.0)), ("D", x, x)]


def via_stack(cell, x, y):
    """Via1 and via2 on Metal1 already drawn at (x, y), up to a Metal3 strap."""
    box(cell, VIA1, x, y, VIA_SIZE)
    box(cell, METAL2, x, y, METAL_WIDTH, STACK_HEIGHT)
    box(cell, VIA2, x, y, VIA_SIZE)


def gate_row(cell, x, slots, rows, levels, points):
    """Draw one gate's slots from x; record each strap point by net; return the next free x."""
    y_n, y_p, y_vss, y_avdd, level_y = rows
    positions = []
    for slot in slots:
        if slot[0] == "G":
            # never under the NMOS pitch, so via stacks on neighbouring columns keep M2.b
            half = max([0.45] + [device[2] for device in slot[1:] if device]) / 2 + LATCH_SIDE
            positions.append(x + half)
            x += 2 * half
        elif slot[0] == "B":
            x += LATCH_BREAK
            positions.append(None)
        else:
            positions.append(x)

    def level(net, lowest):
        choices = levels[net]
        return level_y(choices[0] if lowest else choices[-1])

    def connect(net, column_x, y):
        via_stack(cell, column_x, y)
        points.setdefault((net, y), []).append(column_x)

    # DEVICES AND GATE CONTACTS
    widths = {}
    for index, slot in enumerate(slots):
        if slot[0] != "G":
            continue
        gate_x = positions[index]
        left, right = positions[index - 1], positions[index + 1]
        pmos, nmos = slot[1], slot[2]
        for device, is_p in ((pmos, True), (nmos, False)):
            if not device:
                continue
            net, w, l = device
            y0, y1 = (y_p, y_p + w) if is_p else (y_n - w, y_n)
            rect(cell, ACTIV, left - LATCH_EDGE, y0, right + LATCH_EDGE, y1)
            for column in (index - 1, index + 1):
                key = (column, is_p)
                widths[key] = max(widths.get(key, 0), w)
            rect(cell, GATPOLY, gate_x - l / 2, y0 - GATE_ENDCAP, gate_x + l / 2, y1 + GATE_ENDCAP)
        if pmos and nmos and pmos[0] == nmos[0]:
            pads = [(pmos[0], level(pmos[0], True))]
            rect(cell, GATPOLY, gate_x - min(pmos[2], nmos[2]) / 2, y_n,
                 gate_x + min(pmos[2], nmos[2]) / 2, y_p)
        else:
            pads = []
            if pmos:
                pads.append((pmos[0], level(pmos[0], False)))
                rect(cell, GATPOLY, gate_x - pmos[2] / 2, pads[-1][1], gate_x + pmos[2] / 2, y_p)
            if nmos:
                pads.append((nmos[0], level(nmos[0], True)))
                rect(cell, GATPOLY, gate_x - nmos[2] / 2, y_n, gate_x + nmos[2] / 2, pads[-1][1])
        for net, y in pads:
            box(cell, GATPOLY, gate_x, y, CONT_SIZE + 2 * CONT_IN_POLY)
            box(cell, CONT, gate_x, y, CONT_SIZE)
            box(cell, METAL1, gate_x, y, PAD)
            connect(net, gate_x, y)

    # DIFFUSION COLUMNS
    for index, slot in enumerate(slots):
        if slot[0] != "D":
            continue
        column_x = positions[index]
        p_net, n_net = slot[1], slot[2]
        w_p, w_n = widths.get((index, True), 0), widths.get((index, False), 0)
        if w_p:
            contacts(cell, column_x, y_p + CONT_IN_ACTIV, y_p + w_p - CONT_IN_ACTIV)
        if w_n:
            contacts(cell, column_x, y_n - w_n + CONT_IN_ACTIV, y_n - CONT_IN_ACTIV)

        def stripe(y0, y1):
            rect(cell, METAL1, column_x - STRIPE / 2, y0, column_x + STRIPE / 2, y1)

        if p_net == "avdd":
            stripe(y_p, y_avdd)
        if n_net == "vss":
            stripe(y_n, y_vss)
        if p_net == n_net:
            stripe(y_n - w_n, y_p + w_p)
            for choice in levels.get(p_net, ()):
                connect(p_net, column_x, level_y(choice))
            continue
        for net, is_p, w in ((p_net, True, w_p), (n_net, False, w_n)):
            if net in ("avdd", "vss"):
                continue
            y_activ = y_p if is_p else y_n
            outward = 1 if is_p else -1
            if net in levels:
                y = level(net, not is_p)
                stripe(y_activ + outward * w, y - outward * (VIA_SIZE / 2 + 0.055))
                connect(net, column_x, y)
            else:
                stripe(y_activ, y_activ + outward * max(w, STRIPE_MIN))
    return x


def rslatch():
    cell = gdstk.Cell("rslatch")

    # ROWS, bottom up
    # The band between the NMOS and PMOS rows holds sixteen Metal3 levels. A split gate
    # line (the C2MOS clock pair) takes its NMOS net on a lower level than its PMOS net.
    tie_height = 0.5
    y_vss = tie_height / 2
    y_n = tie_height + 0.6 + 0.9                # NMOS Activ tops; the widest NMOS is 0.9
    y_p = y_n + 2 * LEVEL_MARGIN + (BAND_LEVELS - 1) * LEVEL_PITCH
    y_well_tie = y_p + 1.2 + 1.0                # the widest PMOS is 1.2
    y_avdd = y_well_tie + 0.5

    def level_y(index):
        return snap(y_n + LEVEL_MARGIN + index * LEVEL_PITCH)

    # LEVELS, by net
    # ckb runs twice, below and above ck, so that either phase reaches a split gate from
    # the side it needs. Along the latches the clock straps keep two free levels on each
    # side: every femtofarad on them is charged at 50 MHz. Nets whose straps never overlap
    # share a level.
    chain_x = ("x1", "f1b", "x4", "f2b", "x6", "f3b", "x8", "f4b", "x10", "f5b")
    chain_o = ("o1", "f1", "o4", "f2", "o6", "f3", "o8", "f4", "o10", "f5")
    levels = {
        "ckb": (0, 6), "nhi": (1,), "hip": (1,), "nlo": (2,), "lop": (2,), "ck": (3,),
        "clk_h": (4,), "upb": (4,), "ndn": (5,), "dn": (7,), "pd_h": (8,), "pdb": (9,),
        "q": (12,), "qb": (13,), "e": (14,), "eb": (15,),
    }
    levels.update({net: (10,) for net in chain_x})
    levels.update({net: (11,) for net in chain_o})

    # FLOORPLAN, left to right
    # Clock phases and power-down inverse, comparator clock steering, set-reset latch, the
    # dead-time chain (its first two latches form the turn register), switch drivers.
    chain = [("q", "x1", "o1"), ("x1", "e", "eb"), ("e", "f1b", "f1"), ("f1b", "x4", "o4"),
             ("x4", "f2b", "f2"), ("f2b", "x6", "o6"), ("x6", "f3b", "f3"), ("f3b", "x8", "o8"),
             ("x8", "f4b", "f4"), ("f4b", "x10", "o10"), ("x10", "f5b", "f5")]
    gates = [
        ("Xipd", inverter("pd_h", "pdb", 0.3, 0.6)),
        ("Xck1", inverter("clk_h", "ckb", 0.3, 0.3)),
        ("Xck2", inverter("ckb", "ck", 0.3, 0.3)),
        ("Xst1", nor3("clk_h", "e", "pd_h", "nhi", 0.3, 0.6, "st1")),
        ("Xst2", inverter("nhi", "clk_hi", 0.3, 0.9)),
        ("Xst3", nor3("clk_h", "eb", "pd_h", "nlo", 0.3, 0.6, "st3")),
        ("Xst4", inverter("nlo", "clk_lo", 0.3, 0.9)),
        ("Xsr1", nor2("hip", "q", "qb", 0.3, 0.6, "sr1")),
        ("Xsr2", nor3("qb", "lop", "pd_h", "q", 0.3, 1.0, "sr2")),
    ]
    for number, (d, x, o) in enumerate(chain, start=1):
        odd = number % 2 == 1
        en, enb, rst = ("ckb", "ck", "pdb") if odd else ("ck", "ckb", "pd_h")
        gates.append((f"Xl{number}", c2mos_latch(d, en, enb, rst, x, o, f"l{number}", odd)))
    gates += [
        ("Xup1", nand2("qb", "f5b", "upb", 0.9, 1.2, "up1")),
        ("Xup2", inverter("upb", "up", 0.45, 1.2)),
        ("Xdn0", nand2("q", "f5", "ndn", 0.6, 0.6, "dn0")),
        ("Xdn1", inverter("ndn", "dn", 0.45, 1.2)),
        ("Xdn2", inverter("dn", "dnb", 0.45, 1.2)),
        ("Xdir", inverter("qb", "dir_h", 0.3, 0.6)),
    ]

    rows = (y_n, y_p, y_vss, y_avdd, level_y)
    points = {}
    starts = {}
    x = 0.0
    for name, slots in gates:
        starts[name] = x
        x = gate_row(cell, x, slots, rows, levels, points) + LATCH_BREAK
    right = x - LATCH_BREAK

    # STRAPS, Metal3
    # A strap with a single via stack (an input port) is drawn 0.7 um long to meet the area rule.
    for (net, y), xs in points.items():
        x0, x1 = min(xs) - 0.15, max(xs) + 0.15
        if x1 - x0 < 0.7:
            x0, x1 = (x0 + x1) / 2 - 0.35, (x0 + x1) / 2 + 0.35
        rect(cell, METAL3, x0, y - METAL_WIDTH / 2, x1, y + METAL_WIDTH / 2)

    # TIES
    left = -LATCH_EDGE - 0.2
    edge = right + LATCH_EDGE + 0.2
    tap(cell, left, edge, 0.0, tie_height, substrate=True)
    tap(cell, left, edge, y_well_tie, 1.0, substrate=False)

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, PSD, left - PSD_AROUND_PMOS, y_p - PSD_AROUND_PMOS, edge + PSD_AROUND_PMOS,
         y_p + 1.2 + PSD_AROUND_PMOS)
    rect(cell, NWELL, left - NWELL_AROUND_ACTIV, y_p - NWELL_AROUND_ACTIV,
         edge + NWELL_AROUND_ACTIV, y_well_tie + 1.0 + NWELL_AROUND_ACTIV)
    rect(cell, THICKGATEOX, left - TGO_AROUND_ACTIV, -TGO_AROUND_ACTIV,
         edge + TGO_AROUND_ACTIV, y_well_tie + 1.0 + TGO_AROUND_ACTIV)

    # PORTS
    def strap_port(net):
        (y, xs), = [(y, xs) for (name, y), xs in points.items() if name == net]
        port(cell, METAL3, net, (min(xs) + max(xs)) / 2, y)

    port(cell, METAL1, "avdd", right / 2, y_avdd)
    port(cell, METAL1, "vss", right / 2, y_vss)
    for net in ("hip", "lop", "clk_h", "pd_h", "upb", "dn"):
        strap_port(net)
    # outputs on an inverter's drain column, halfway up the band
    mid = (y_n + y_p) / 2
    for name, net in (("Xup2", "up"), ("Xdn2", "dnb"), ("Xdir", "dir_h"), ("Xst2", "clk_hi"),
                      ("Xst4", "clk_lo")):
        output = starts[name] + 2 * (0.45 / 2 + LATCH_SIDE)
        port(cell, METAL1, net, output, mid)
    return cell


# PNG VIEW
# A plain raster of the drawn rectangles, so the view needs nothing beyond the standard library.
COLOURS = [
    (NWELL, (225, 225, 200)), (ACTIV, (90, 190, 90)), (GATPOLY, (220, 60, 60)),
    (METAL1, (70, 110, 220)), (METAL2, (200, 150, 40)), (METAL3, (150, 70, 190)), (CONT, (20, 20, 20)),
]


def write_png(cell, path, scale=30):
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = int((x1 - x0) * scale) + 1, int((y1 - y0) * scale) + 1
    image = [bytearray(b"\xff" * (3 * width)) for _ in range(height)]
    for layer, colour in COLOURS:
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (a, b), (c, d) = polygon.bounding_box()
            left, right = int((a - x0) * scale), int((c - x0) * scale)
            for row in range(int((b - y0) * scale), int((d - y0) * scale)):
                line = image[height - 1 - row]
                for column in range(left, right):
                    if layer in (METAL2, METAL3) and (column + row) % 3:
                        continue
                    line[3 * column:3 * column + 3] = bytes(colour)
    raw = b"".join(b"\x00" + bytes(line) for line in image)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                           + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def main(out_dir="build/gds", png_dir="layout"):
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    for build in (cmp, rslatch, intcore):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(Path(out_dir) / f"{cell.name}.gds")
        write_png(cell, Path(png_dir) / f"{cell.name}.png")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
