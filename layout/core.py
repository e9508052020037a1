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
    """Ties a dummy's gate to the column beside it on the row's outer side, which carries the rail."""
    dummy_x = device["gates"][index]
    centre = (device["columns"][0][0] + device["columns"][-1][0]) / 2
    if dummy_x < centre:
        end_x = max(x for x, net in device["columns"] if x < dummy_x)
    else:
        end_x = min(x for x, net in device["columns"] if x > dummy_x)
    y = gate_head(cell, dummy_x, activ_edge, l, direction)
    rect(cell, METAL1, end_x - STRIPE / 2, activ_edge, end_x + STRIPE / 2, y + direction * PAD / 2)
    rect(cell, METAL1, min(end_x, dummy_x), y - PAD / 2, max(end_x, dummy_x), y + PAD / 2)


# MATCHED PAIRS
# A pattern names one slot a finger pitch: A or B is a finger of that device with its source on the
# left, a or b one with its source on the right, D a dummy on the rail, and | a diffusion break one
# pitch wide, so that every gate of the row stays on the pitch.

def matched(pattern):
    """Checks that the pattern's two devices have one centroid and one mix of orientations, each
    device as even as its finger count allows; returns the pattern."""
    slots = pattern.split()
    centre = {device: sum(i for i, s in enumerate(slots) if s.upper() == device) for device in "AB"}
    mix = {device: (slots.count(device), slots.count(device.lower())) for device in "AB"}
    assert centre["A"] == centre["B"] and mix["A"] == mix["B"], pattern
    assert abs(mix["A"][0] - mix["A"][1]) <= 1, pattern
    return pattern


def row_width(pattern, l):
    slots = len(pattern.split())
    return 2 * END + slots * l + (slots - 1) * INNER


def pair_row(cell, x, y, w, l, pattern, nets):
    """Draws a pattern's row from Activ corner (x, y), one mos() a diffusion between breaks. nets gives
    A and B as (source, drain) and D its rail. Returns columns by net, gate x and token in order."""
    slots = pattern.split()
    pitch = l + INNER
    columns, gates, tokens = [], [], []
    start = 0
    for stop in [i for i, s in enumerate(slots) if s == "|"] + [len(slots)]:
        segment = slots[start:stop]
        diffusions = []
        for token in segment:
            if token == "D":
                left, right = nets["D"], nets["D"]
            else:
                source, drain = nets[token.upper()]
                left, right = (source, drain) if token.isupper() else (drain, source)
            if not diffusions:
                diffusions.append(left)
            assert diffusions[-1] == left, f"{pattern}: {token} after {diffusions[-1]}"
            diffusions.append(right)
        device = mos(cell, x + start * pitch, y, w, l, diffusions, segment)
        columns += device["columns"]
        gates += device["gates"]
        tokens += segment
        start = stop + 1
    return {"columns": columns, "gates": gates, "tokens": tokens}


def switch_head(cell, x, activ_edge, l, direction, offset):
    """A gate head whose contact sits off the gate line: an end column stands nearer its gate than an
    inner column does, so the end gates' contacts move inward. Returns the contact's x and height."""
    y = activ_edge + direction * HEAD
    rect(cell, GATPOLY, x - l / 2, activ_edge, x + l / 2, y + direction * 0.15)
    return gate_contact(cell, x, y, l, offset), snap(y)


def jumper(cell, x, y0, y1):
    """Metal1 across a strap between two straps of one net, with a via1 at each end."""
    stub(cell, x, y0, y1)
    via1(cell, x, y0)


def intcore():
    cell = gdstk.Cell("intcore")

    # PATTERNS
    # Each pair is one row, its halves interleaved about one centroid. Thirteen fingers a half is odd:
    # no mirror-symmetric pattern exists, and as a pair of fingers shares a drain, one finger of each
    # half ends on a break, both with the source on the left. The cascodes share no rail, so a break
    # parts every group of one half from the next. Across the row's middle the cascodes' drains sit at
    # +-0.44, clear of the swap switches' stubs at +-1.03 that come up to the same straps.
    p_out = matched("D A a B b A | B b A a B b B b A a B | A a A a B b A a B b D")
    p_cascode = matched("A a | B b B b B | a A a A a A | b B b B b B | A a A a A | B b")
    # eighteen fingers a half: two dummies inside the row move the halves onto one centroid
    n_out = matched("D A a B b A a D B b B b A a B b A a B b A a B b A a B b A a A a D B b A a B b D")
    n_cascode = matched("A a A | B b B b B b B b B | a A a A a A a A a A a A | b B b B b B b B b | a A a")

    # ROWS, bottom up: substrate tie; NMOS pair (ngd bar below); its drain straps na, nb; the cascodes'
    # source straps na, nb; NMOS cascodes (ncas bar below); nbc, nac; the NMOS swap switches' gate
    # straps and ngd; NMOS swap switches; xd; NMOS steering and hold; the gate channel; then the same
    # mirrored: PMOS steering; xu; PMOS swap switches; ngd and gate straps; pa, pb; PMOS cascodes (pcas
    # bar above); yb, ya of the cascodes; yb, ya of the pair; PMOS pair (vg bar above); well tie.
    # A rail strap (vss, avdd) sits on each side of every two straps a and b: an a strap and its b strap
    # run equally long and have the same neighbours. A pair's row and its cascodes keep their own
    # straps, so their stubs, on different pitches, never meet; a jumper past each end of the cascode
    # row joins them, a's on the left and b's on the right.
    y_substrate = 0.0
    tie_height = 0.5
    y_n_out = y_substrate + tie_height + 1.0
    y_n_shields = [y_n_out + 2.0 + 0.55]        # vss straps on both sides of each a and b group
    y_na_out = y_n_shields[0] + 0.55            # clear of the dummies' gate ties
    y_nb_out = y_na_out + 0.55
    y_n_shields.append(y_nb_out + 0.55)
    y_na_cas = y_n_shields[-1] + 0.55
    y_nb_cas = y_na_cas + 0.55
    y_n_shields.append(y_nb_cas + 0.55)
    y_n_cascode = y_n_shields[-1] + 1.05        # ncas bar below it
    y_n_shields.append(y_n_cascode + 2.0 + 0.55)
    y_nbc = y_n_shields[-1] + 0.55
    y_nac = y_nbc + 0.55
    y_n_shields.append(y_nac + 0.55)
    y_n_chopb = y_n_shields[-1] + 0.55
    y_n_chop = y_n_chopb + 0.55
    y_n_ngd = y_n_chop + 0.55
    y_n_swap = y_n_ngd + 0.55 + HEAD            # gate heads below the NMOS swap switches
    switch_gap = 0.6                            # gate ends of the two switch rows face each other
    y_n_steer = y_n_swap + 1.0 + switch_gap
    # CHANNEL, Metal2, bottom up
    y_vhold = y_n_steer + 1.0 + HEAD + 0.55     # vhold on the left, avdd on the right
    y_pd_h = y_vhold + 0.55
    y_dn = y_pd_h + 0.55
    y_dnb = y_dn + 0.55
    y_up = y_dnb + 0.55
    y_upb = y_up + 0.55
    y_pdb_h = y_upb + 0.55                      # pdb_h on the left, vss on the right
    y_p_steer = y_pdb_h + 0.55 + HEAD
    y_p_swap = y_p_steer + 1.0 + switch_gap
    y_p_ngd = y_p_swap + 2.0 + HEAD + 0.55
    y_p_chop = y_p_ngd + 0.55
    y_p_chopb = y_p_chop + 0.55
    y_p_shields = [y_p_chopb + 0.55]            # avdd straps on both sides of each a and b group
    y_pa = y_p_shields[0] + 0.55
    y_pb = y_pa + 0.55
    y_p_shields.append(y_pb + 0.55)
    y_p_cascode = y_p_shields[-1] + 0.55        # pcas bar above it
    y_p_shields.append(y_p_cascode + 2.0 + 1.05)
    y_yb_cas = y_p_shields[-1] + 0.55
    y_ya_cas = y_yb_cas + 0.55
    y_p_shields.append(y_ya_cas + 0.55)
    y_yb_out = y_p_shields[-1] + 0.55
    y_ya_out = y_yb_out + 0.55
    y_p_shields.append(y_ya_out + 0.55)
    y_p_out = y_p_shields[-1] + 0.55            # vg bar above it
    y_well_tie = y_p_out + 2.0 + 1.0
    well_tie_height = 1.0

    drawn_straps = []

    def strap(devices, nets, y, extra=()):
        xs = [x for device in devices for x, net in device["columns"] if net in nets] + list(extra)
        hline(cell, METAL2, min(xs), max(xs), y)
        drawn_straps.append((min(xs) - PAD / 2, max(xs) + PAD / 2, y))

    # NMOS PAIR, 2u/2u fingers: A = XNa (drain na), B = XNb (drain nb), dummies on vss
    n_out_width = row_width(n_out, 2.0)
    n_pair = pair_row(cell, -n_out_width / 2, y_n_out, 2.0, 2.0, n_out,
                      {"A": ("vss", "na"), "B": ("vss", "nb"), "D": "vss"})
    real = [index for index, token in enumerate(n_pair["tokens"]) if token != "D"]
    y_ngd = gate_bar(cell, n_pair, real, 2.0, -n_out_width / 2, n_out_width / 2, y_n_out, -1)
    for index, token in enumerate(n_pair["tokens"]):
        if token == "D":
            dummy_tie(cell, n_pair, index, 2.0, y_n_out + 2.0, +1)
    for x, net in n_pair["columns"]:
        if net == "vss":
            rect(cell, METAL1, x - STRIPE / 2, y_substrate + tie_height / 2, x + STRIPE / 2, y_n_out)
        else:
            stub(cell, x, y_n_out + 2.0, {"na": y_na_out, "nb": y_nb_out}[net])

    # NMOS CASCODES, 2u/0.5u fingers: A = XNac (na to nac), B = XNbc (nb to nbc)
    n_cascode_width = row_width(n_cascode, 0.5)
    n_cas = pair_row(cell, -n_cascode_width / 2, y_n_cascode, 2.0, 0.5, n_cascode,
                     {"A": ("na", "nac"), "B": ("nb", "nbc")})
    y_ncas = gate_bar(cell, n_cas, range(len(n_cas["gates"])), 0.5, -n_cascode_width / 2,
                      n_cascode_width / 2, y_n_cascode, -1)
    for x, net in n_cas["columns"]:
        if net in ("na", "nb"):
            stub(cell, x, y_n_cascode, {"na": y_na_cas, "nb": y_nb_cas}[net])
        else:
            stub(cell, x, y_n_cascode + 2.0, {"nac": y_nac, "nbc": y_nbc}[net])

    # JUMPERS on the pair's gate pitch, so they fall between its columns
    x_n_jumper = min(x for x in n_pair["gates"] if x > n_cascode_width / 2 + BAR_CONTACT + 0.3)
    jumper(cell, -x_n_jumper, y_na_out, y_na_cas)
    jumper(cell, x_n_jumper, y_nb_out, y_nb_cas)

    # SWAP SWITCHES, one row a side about the x column at x = 0:
    # ngd | chopb_h | a | chop_h | x | chopb_h | b | chop_h | ngd
    switch_l = 0.45
    switch_inner = INNER + 0.2
    x_switches = -(END + 2 * switch_l + 1.5 * switch_inner)
    inward = 0.05                               # end gates' contacts, toward the row's middle
    swap_gates = ["chopb_h", "chop_h", "chopb_h", "chop_h"]
    n_swap = mos(cell, x_switches, y_n_swap, 1.0, switch_l, ["ngd", "nac", "xd", "nbc", "ngd"], swap_gates,
                 inner=switch_inner)
    p_swap = mos(cell, x_switches, y_p_swap, 2.0, switch_l, ["ngd", "pa", "xu", "pb", "ngd"], swap_gates,
                 inner=switch_inner)
    gate_straps = {}
    for device, activ_edge, direction, straps in (
            (n_swap, y_n_swap, -1, {"chop_h": y_n_chop, "chopb_h": y_n_chopb, "ngd": y_n_ngd,
                                    "nac": y_nac, "nbc": y_nbc}),
            (p_swap, y_p_swap + 2.0, +1, {"chop_h": y_p_chop, "chopb_h": y_p_chopb, "ngd": y_p_ngd,
                                          "pa": y_pa, "pb": y_pb})):
        for index, (x, net) in enumerate(zip(device["gates"], swap_gates)):
            offset = {0: inward, len(swap_gates) - 1: -inward}.get(index, 0.0)
            x, y = switch_head(cell, x, activ_edge, switch_l, direction, offset)
            rect(cell, METAL1, x - STRIPE / 2, y, x + STRIPE / 2, straps[net])
            via1(cell, x, straps[net])
            gate_straps.setdefault((net, straps[net]), []).append(x)
        for x, net in device["columns"]:
            if net in straps:
                stub(cell, x, activ_edge, straps[net])
                if net == "ngd":
                    gate_straps.setdefault((net, straps[net]), []).append(x)

    # STEERING AND HOLD, beside the swap switches, their x column on the same line
    # NMOS: vhold | pd_h | vint | dn | xd | dnb | avdd;  PMOS: vint | upb | xu | up | vss
    n_steer = mos(cell, x_switches, y_n_steer, 1.0, switch_l, ["vhold", "vint", "xd", "avdd"],
                  ["pd_h", "dn", "dnb"], inner=switch_inner)
    p_steer = mos(cell, x_switches + switch_l + switch_inner, y_p_steer, 1.0, switch_l, ["vint", "xu", "vss"],
                  ["upb", "up"], inner=switch_inner)
    rect(cell, METAL1, -STRIPE / 2, y_n_swap + 1.0, STRIPE / 2, y_n_steer)
    rect(cell, METAL1, -STRIPE / 2, y_p_steer + 1.0, STRIPE / 2, y_p_swap)
    x_edge = -n_out_width / 2
    channel = {"pd_h": y_pd_h, "dn": y_dn, "dnb": y_dnb, "up": y_up, "upb": y_upb}
    for device, activ_edge, direction, gate_nets, y_vias in (
            (n_steer, y_n_steer + 1.0, +1, ["pd_h", "dn", "dnb"],
             {"vhold": y_vhold, "avdd": y_vhold, "vint": y_vhold}),
            (p_steer, y_p_steer, -1, ["upb", "up"], {"vss": y_pdb_h, "vint": y_pdb_h})):
        for index, (x, net) in enumerate(zip(device["gates"], gate_nets)):
            offset = {0: inward, len(gate_nets) - 1: -inward}.get(index, 0.0)
            x, y = switch_head(cell, x, activ_edge, switch_l, direction, offset)
            rect(cell, METAL1, x - STRIPE / 2, y, x + STRIPE / 2, channel[net])
            via1(cell, x, channel[net])
            hline(cell, METAL2, x_edge, x, channel[net])
        for x, net in device["columns"]:
            if net == "vint":
                rect(cell, METAL1, x - STRIPE / 2, activ_edge, x + STRIPE / 2, y_vias[net])
                stack(cell, x, y_vias[net])
            elif net in y_vias:
                stub(cell, x, activ_edge, y_vias[net])
    x_vint, x_vint_p = column_of(n_steer, "vint"), column_of(p_steer, "vint")
    vline(cell, METAL3, x_vint, y_vhold, y_pdb_h)
    hline(cell, METAL3, x_vint, x_vint_p, y_pdb_h)
    hline(cell, METAL2, x_edge, column_of(n_steer, "vhold"), y_vhold)

    # DUMPS, from the channel to the ties on the right: avdd up, vss down, Metal3 over the rows
    x_avdd = -x_switches + 1.1
    x_vss = x_avdd + 0.8
    hline(cell, METAL2, column_of(n_steer, "avdd"), x_avdd, y_vhold)
    via2(cell, x_avdd, y_vhold)
    vline(cell, METAL3, x_avdd, y_vhold, y_well_tie + well_tie_height / 2)
    stack(cell, x_avdd, y_well_tie + well_tie_height / 2)
    hline(cell, METAL2, column_of(p_steer, "vss"), x_vss, y_pdb_h)
    via2(cell, x_vss, y_pdb_h)
    vline(cell, METAL3, x_vss, y_substrate + tie_height / 2, y_pdb_h)
    stack(cell, x_vss, y_substrate + tie_height / 2)

    # PMOS CASCODES, 2u/0.5u fingers: A = XPac (ya to pa), B = XPbc (yb to pb)
    p_cascode_width = row_width(p_cascode, 0.5)
    p_cas = pair_row(cell, -p_cascode_width / 2, y_p_cascode, 2.0, 0.5, p_cascode,
                     {"A": ("ya", "pa"), "B": ("yb", "pb")})
    y_pcas = gate_bar(cell, p_cas, range(len(p_cas["gates"])), 0.5, -p_cascode_width / 2,
                      p_cascode_width / 2, y_p_cascode + 2.0, +1)
    for x, net in p_cas["columns"]:
        if net in ("ya", "yb"):
            stub(cell, x, y_p_cascode + 2.0, {"ya": y_ya_cas, "yb": y_yb_cas}[net])
        else:
            stub(cell, x, y_p_cascode, {"pa": y_pa, "pb": y_pb}[net])

    # PMOS PAIR, 2u/2u fingers: A = XPa (drain ya), B = XPb (drain yb), dummies on avdd
    p_out_width = row_width(p_out, 2.0)
    p_pair = pair_row(cell, -p_out_width / 2, y_p_out, 2.0, 2.0, p_out,
                      {"A": ("avdd", "ya"), "B": ("avdd", "yb"), "D": "avdd"})
    real = [index for index, token in enumerate(p_pair["tokens"]) if token != "D"]
    y_vg = gate_bar(cell, p_pair, real, 2.0, -p_out_width / 2, p_out_width / 2, y_p_out + 2.0, +1)
    for index, token in enumerate(p_pair["tokens"]):
        if token == "D":
            dummy_tie(cell, p_pair, index, 2.0, y_p_out, -1)
    for x, net in p_pair["columns"]:
        if net == "avdd":
            rect(cell, METAL1, x - STRIPE / 2, y_p_out + 2.0, x + STRIPE / 2, y_well_tie + well_tie_height / 2)
        else:
            stub(cell, x, y_p_out, {"ya": y_ya_out, "yb": y_yb_out}[net])
    x_p_jumper = min(x for x in p_pair["gates"] if x > p_cascode_width / 2 + BAR_CONTACT + 0.3)
    jumper(cell, -x_p_jumper, y_ya_cas, y_ya_out)
    jumper(cell, x_p_jumper, y_yb_cas, y_yb_out)

    # POWER-DOWN LEVELS, 0.5u/0.5u beside the cascodes, left of the jumpers: a | gate | rail | gate | b
    # The rail column continues a rail column of the pair's row; both gates meet on Metal2 and rise on
    # Metal3 to the channel's pd_h or pdb_h strap.
    level = 0.5
    level_half = END + level + INNER / 2            # rail column to the Activ's end
    for pair, x_jumper, y_level, rail, straps, y_row, y_gate_strap, direction in (
            (n_pair, x_n_jumper, y_n_cascode, "vss", {"na": y_na_out, "nb": y_nb_out}, y_n_out + 2.0,
             y_pd_h, +1),
            (p_pair, x_p_jumper, y_p_cascode + 2.0 - level, "avdd", {"ya": y_ya_out, "yb": y_yb_out}, y_p_out,
             y_pdb_h, -1)):
        x_rail = max(x for x, net in pair["columns"] if net == rail and x + level_half < -x_jumper - 0.6)
        nets = list(straps)
        device = mos(cell, x_rail - level_half, y_level, level, level, [nets[0], rail, nets[1]],
                     ["pd_h" if rail == "vss" else "pdb_h"] * 2)
        y_edge = y_level if rail == "vss" else y_level + level
        rect(cell, METAL1, x_rail - STRIPE / 2, y_row, x_rail + STRIPE / 2, y_edge)
        for x, net in device["columns"]:
            if net in straps:
                stub(cell, x, y_edge, straps[net])
        gate_edge = y_level + level if rail == "vss" else y_level
        for x in device["gates"]:
            y_head = gate_head(cell, x, gate_edge, level, direction)
            via1(cell, x, y_head)
        hline(cell, METAL2, device["gates"][0], device["gates"][1], y_head)
        via2(cell, x_rail, y_head)
        vline(cell, METAL3, x_rail, y_head, y_gate_strap)
        via2(cell, x_rail, y_gate_strap)
        if rail == "avdd":
            hline(cell, METAL2, x_edge, x_rail, y_pdb_h)
            x_pdb_spine, y_pdb_head, x_level_end = x_rail, y_head, x_rail + level_half

    # The PMOS cascodes' drains: pa | pdb_h | vss | pdb_h | pb, midway between the ya, yb level and the
    # cascode row, its gates up to that level's gate strap. Both stubs run down to the lower strap, pa's,
    # with a pad at each strap and a via at their own, so pa and pb see the same metal; the pa and pb
    # straps reach both columns. The vss column falls on Metal3 to the NMOS side's highest vss shield.
    x_pd = snap((x_level_end - p_cascode_width / 2) / 2)
    y_pd = y_pdb_head - HEAD - level
    y_pd_stack = y_p_shields[1] + 0.55                  # a strap pitch above the avdd shield over pb
    p_down = mos(cell, x_pd - level_half, y_pd, level, level, ["pa", "vss", "pb"], ["pdb_h"] * 2)
    for x in p_down["gates"]:
        gate_head(cell, x, y_pd + level, level, +1)
        via1(cell, x, y_pdb_head)
    hline(cell, METAL2, x_pdb_spine, max(p_down["gates"]), y_pdb_head)
    for x, net in p_down["columns"]:
        if net == "vss":
            rect(cell, METAL1, x - STRIPE / 2, y_pd_stack, x + STRIPE / 2, y_pd)
            stack(cell, x, y_pd_stack)
        else:
            rect(cell, METAL1, x - STRIPE / 2, y_pa, x + STRIPE / 2, y_pd)
            for y in (y_pa, y_pb):
                box(cell, METAL1, x, y, PAD)
            via1(cell, x, {"pa": y_pa, "pb": y_pb}[net])
    x_nac_end = min(x for device in (n_cas, n_swap) for x, net in device["columns"] if net in ("nac", "nbc"))
    assert x_pd > x_nac_end, "the vss spine must land on the shield beside nac"
    vline(cell, METAL3, x_pd, y_n_shields[-1], y_pd_stack)
    via2(cell, x_pd, y_n_shields[-1])

    # DRAIN STRAPS, a and b alike
    for y in (y_na_out, y_nb_out):
        strap([n_pair], ("na", "nb"), y)
    for y in (y_na_cas, y_nb_cas):
        strap([n_cas], ("na", "nb"), y, (-x_n_jumper, x_n_jumper))
    for y in (y_nac, y_nbc):
        strap([n_cas, n_swap], ("nac", "nbc"), y)
    for y in (y_pa, y_pb):
        strap([p_cas, p_swap, p_down], ("pa", "pb"), y)
    for y in (y_ya_cas, y_yb_cas):
        strap([p_cas], ("ya", "yb"), y, (-x_p_jumper, x_p_jumper))
    for y in (y_ya_out, y_yb_out):
        strap([p_pair], ("ya", "yb"), y)

    # SHIELDS, a rail strap beside each group of a and b straps as long as they are, so that every a or
    # b strap has a rail on one side and its partner on the other; the dump spines tie them to the rails
    for y_shields, y_straps, x_rail in ((y_n_shields, (y_na_out, y_na_out, y_nb_cas, y_nac, y_nac), x_vss),
                                        (y_p_shields, (y_pa, y_pa, y_ya_cas, y_ya_out, y_ya_out), x_avdd)):
        for y, y_beside in zip(y_shields, y_straps):
            (x0, x1), = [(x0, x1) for x0, x1, y1 in drawn_straps if y1 == y_beside]
            rect(cell, METAL2, x0, y - METAL_WIDTH / 2, x1, y + METAL_WIDTH / 2)
            via2(cell, x_rail, y)

    # NGD AND SWAP GATES, Metal3 spines at the left edge joining both sides
    # ngd rises from the NMOS pair's gate bar past the NMOS swap switches to the PMOS ones.
    x_ngd = x_edge - BAR_CONTACT
    x_spine = {"chop_h": x_edge + 1.0, "chopb_h": x_edge + 1.6, "ngd": x_ngd}
    # both gate straps of a side reach its b stub, as they reach its a stub
    for (net, y), xs in gate_straps.items():
        side = [x for (name, y1), others in gate_straps.items()
                if name != "ngd" and (y1 > y_vhold) == (y > y_vhold) for x in others]
        hline(cell, METAL2, x_spine[net], max(xs) if net == "ngd" else max(side), y)
        via2(cell, x_spine[net], y)
    for net in ("chop_h", "chopb_h"):
        ys = [y for name, y in gate_straps if name == net]
        vline(cell, METAL3, x_spine[net], min(ys), max(ys))
    via2(cell, x_ngd, y_ngd)
    vline(cell, METAL3, x_ngd, y_ngd, y_p_ngd)

    # TIES
    tap(cell, -n_out_width / 2, n_out_width / 2, y_substrate, tie_height, substrate=True)
    tap(cell, -p_out_width / 2, p_out_width / 2, y_well_tie, well_tie_height, substrate=False)

    # WELL, IMPLANT AND THICK OXIDE
    rect(cell, PSD, -p_out_width / 2 - PSD_AROUND_PMOS, y_p_steer - PSD_AROUND_PMOS,
         p_out_width / 2 + PSD_AROUND_PMOS, y_p_out + 2.0 + PSD_AROUND_PMOS)
    rect(cell, NWELL, -p_out_width / 2 - NWELL_AROUND_ACTIV, y_p_steer - NWELL_AROUND_ACTIV,
         p_out_width / 2 + NWELL_AROUND_ACTIV, y_well_tie + well_tie_height + NWELL_AROUND_ACTIV)
    rect(cell, THICKGATEOX, -n_out_width / 2 - BAR_OVERHANG - TGO_AROUND_ACTIV, y_substrate - TGO_AROUND_ACTIV,
         n_out_width / 2 + BAR_OVERHANG + TGO_AROUND_ACTIV, y_well_tie + well_tie_height + TGO_AROUND_ACTIV)

    # PORTS
    x_port = x_edge + 0.5
    port(cell, METAL1, "avdd", 0, y_well_tie + well_tie_height / 2)
    port(cell, METAL1, "vss", 0, y_substrate + tie_height / 2)
    port(cell, METAL2, "vg", -p_out_width / 2 - BAR_CONTACT, y_vg)
    port(cell, METAL2, "pcas", -p_cascode_width / 2 - BAR_CONTACT, y_pcas)
    port(cell, METAL2, "ncas", -n_cascode_width / 2 - BAR_CONTACT, y_ncas)
    port(cell, METAL2, "ngd", x_ngd + 0.5, y_ngd)
    port(cell, METAL3, "vint", x_vint, (y_dnb + y_up) / 2)
    port(cell, METAL2, "chop_h", x_spine["chop_h"] + 0.5, y_n_chop)
    port(cell, METAL2, "chopb_h", x_spine["chopb_h"] + 0.5, y_n_chopb)
    for name, y in (("vhold", y_vhold), ("pd_h", y_pd_h), ("dn", y_dn), ("dnb", y_dnb), ("up", y_up),
                    ("upb", y_upb), ("pdb_h", y_pdb_h)):
        port(cell, METAL2, name, x_port, y)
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
