# gasdpet discriminator layouts
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# drawing rules in use
SD = 0.34          # source and drain strip
RES_HEAD = 2.08    # resistor contact 2.0 and 0.08 of poly beyond it
RES_W = 0.35
RES_PITCH = 0.8

# rows of islands with met2 buses
ISLAND_GAP = 0.4   # between diffusion islands
STRIPE = 0.26      # met1 stripe over a strip or a gate
BUS = 0.32         # met2 bus
PITCH = 0.62       # bus and connector pitch
WELL_SPACE = 1.3   # between n-wells of different nets

# fingered devices with end taps
TAP_GAP = 0.4      # diffusion to tap strip
HEAD_GAP = 0.25    # diffusion to gate head
HEAD = 0.35        # gate head, poly
ENDCAP = 0.15
WELL = 0.5         # n-well beyond diffusion and taps
M1, M2, M3, M4 = 0.32, 0.37, 0.5, 0.6


def new_cell(name):
    """A new layout with one top cell; the helpers below draw into it."""
    global layout, top, buses, columns
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    buses, columns = {}, {}


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def cuts(layer, x0, y0, x1, y1, size, space, floor=False):
    """Square cuts filling a region, centred in it on the 5 nm grid. With floor, an odd
    5 nm of spare room goes above and right rather than to the nearest grid point."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    if floor:
        left = nm(x0) + (nm(x1 - x0) - nm((nx - 1) * pitch + size)) // 10 * 5
        bottom = nm(y0) + (nm(y1 - y0) - nm((ny - 1) * pitch + size)) // 10 * 5
    else:
        left = nm((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        bottom = nm((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * nm(pitch), bottom + j * nm(pitch)
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x, y, x + nm(size), y + nm(size)))


def label(layer, x, y, text):
    top.shapes(layout.layer(*LAYERS[layer + "_label"])).insert(
        db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


def hline(layer, x0, x1, y, width):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(layer, x, y0, y1, width):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


# vias
def via(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via1(x, y):
    via(x, y)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y, met3=0.25):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("met3", x - met3, y - met3, x + met3, y + met3)


def via3(x, y, met3=0.25):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - met3, y - met3, x + met3, y + met3)
    box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def stack(x, y, low, high):
    """Vias from metal low up to metal high at one point."""
    for level in range(low, high):
        [via1, via2, via3][level - 1](x, y)


# buses, stripes and connectors
def extend_bus(channel, net, x):
    low, high = buses.get((channel[net], net), (x, x))
    buses[(channel[net], net)] = (min(low, x), max(high, x))


def bus_via(channel, net, x):
    via(x, channel[net])
    extend_bus(channel, net, x)


def stripe(x, y0, y1):
    box("met1", x - STRIPE / 2, y0, x + STRIPE / 2, y1)


def draw_buses():
    for (y, net), (x0, x1) in buses.items():
        box("met2", x0 - 0.16, y - BUS / 2, x1 + 0.16, y + BUS / 2)


def connector(x, net, channels):
    """Met1 from the lowest to the highest bus of net; nets that share a column
    must not overlap."""
    ys = [channel[net] for channel in channels]
    low, high = min(ys) - 0.16, max(ys) + 0.16
    for other, (other_low, other_high) in columns.get(x, {}).items():
        assert high + 0.3 <= other_low or other_high + 0.3 <= low, (net, other)
    columns.setdefault(x, {})[net] = (low, high)
    stripe(x, low, high)
    for channel in channels:
        bus_via(channel, net, x)


# islands in rows
def fingers(w, l, nf, source, drain, gate, mirror=False):
    """One device of nf fingers on one diffusion, sources outside."""
    strips = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    return (w / nf, l, strips[::-1] if mirror else strips, [gate] * nf)


def common_centroid(w, l, pattern, a, b, rail):
    """Finger pairs that share a drain, in the order of pattern, with a shorted
    dummy at each end. a and b are (gate, drain); rail is the common source."""
    strips, gates = [rail, rail], [rail]
    for letter in pattern:
        gate, drain = a if letter == "A" else b
        strips += [drain, rail]
        gates += [gate, gate]
    strips.append(rail)
    gates.append(rail)
    return (w, l, strips, gates)


def island(x, y, w, l, strips, gates, stub=None, heads=True, floor=False):
    """One diffusion; each gate is contacted below it. With stub, strips are
    li to the top and met1 only over the top stub um.

    With heads, each gate contact sits in a poly head and one npc covers them
    all; without, each gate has its own npc and a wider, shorter li."""
    width = len(strips) * SD + len(gates) * l
    box("diff", x, y, x + width, y + w)
    strip_x, gate_x = [], []
    for i, net in enumerate(strips):
        center = x + i * (SD + l) + SD / 2
        cuts("licon", center - 0.085, y + 0.08, center + 0.085, y + w - 0.08, 0.17, 0.17, floor)
        box("li", center - 0.085, y, center + 0.085, y + w)
        cuts("mcon", center - 0.085, y + w - min(stub or w, w) + 0.06, center + 0.085, y + w - 0.06,
             0.17, 0.19, floor)
        strip_x.append((center, net))

    count = max(1, int((l - 0.1 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    head = max(l, span + 0.1)
    for i, net in enumerate(gates):
        left = x + SD + i * (SD + l)
        center = left + l / 2
        box("poly", left, y - 0.5, left + l, y + w + 0.13)
        if heads:
            box("poly", center - head / 2, y - 0.5, center + head / 2, y - 0.17)
            cuts("licon", center - span / 2, y - 0.42, center + span / 2, y - 0.25, 0.17, 0.17, floor)
            box("li", center - span / 2, y - 0.52, center + span / 2, y - 0.17)
        else:
            cuts("licon", left + 0.05, y - 0.42, left + l - 0.05, y - 0.25, 0.17, 0.17, floor)
            box("li", center - span / 2 - 0.08, y - 0.42, center + span / 2 + 0.08, y - 0.25)
            box("npc", center - span / 2 - 0.1, y - 0.52, center + span / 2 + 0.1, y - 0.15)
        box("mcon", center - 0.085, y - 0.42, center + 0.085, y - 0.25)
        gate_x.append((center, net))
    if heads:
        first, last = gate_x[0][0], gate_x[-1][0]
        box("npc", first - span / 2 - 0.1, y - 0.52, last + span / 2 + 0.1, y - 0.15)
    return width, strip_x, gate_x


def row(x, y, devices, gate_nets, strip_nets, implant, gap=0.5, stub=None, heads=True, floor=False):
    """Islands side by side; gate buses below from y up, strip buses above."""
    gate_channel = {net: y + i * PITCH for i, net in enumerate(gate_nets)}
    diff_bottom = y + (len(gate_nets) - 1) * PITCH + 0.16 + gap + 0.5
    diff_top = diff_bottom + max(device[0] for device in devices)
    strip_channel = {net: diff_top + 0.6 + i * PITCH for i, net in enumerate(strip_nets)}
    left = x
    for w, l, strips, gates in devices:
        width, strip_x, gate_x = island(x, diff_bottom, w, l, strips, gates, stub, heads, floor)
        for center, net in strip_x:
            stripe(center, diff_bottom + w - min(stub or w, w), strip_channel[net] + 0.16)
            bus_via(strip_channel, net, center)
        for center, net in gate_x:
            stripe(center, diff_bottom - 0.19, gate_channel[net] - 0.16)
            bus_via(gate_channel, net, center)
        x += width + ISLAND_GAP
    right = x - ISLAND_GAP
    box(implant, left - 0.125, diff_bottom - 0.125, right + 0.125, diff_top + 0.125)
    return dict(gates=gate_channel, strips=strip_channel, left=left, right=right,
                diff_bottom=diff_bottom, diff_top=diff_top,
                next=max(strip_channel.values()) + PITCH)


def tap_strip(x0, x1, y, implant, net, floor=False):
    box("tap", x0, y - 0.21, x1, y + 0.21)
    box(implant, x0 - 0.125, y - 0.335, x1 + 0.125, y + 0.335)
    cuts("licon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, 0.17, 0.17, floor)
    box("li", x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    cuts("mcon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085, 0.17, 0.19, floor)
    box("met1", x0 + 0.04, y - 0.16, x1 - 0.04, y + 0.16)
    channel = {net: y}
    for i in range(int((x1 - x0 - 0.5) / 2.0) + 1):
        bus_via(channel, net, x0 + 0.3 + i * 2.0)
    return channel


# poly resistor res_high_po, hanging from its top
def segment(x, y_top, w, body):
    """One straight body between two heads; returns the centre and the head boxes."""
    # Magic takes each segment's length from the 66/13 marker, which runs from cut to cut.
    center = x + w / 2
    bottom = y_top - 2 * RES_HEAD - body
    box("poly", x, y_top, x + w, bottom)
    box("polyres", x, y_top - RES_HEAD, x + w, bottom + RES_HEAD)
    slots = max(1, int((w - 0.16 + 0.32) / 0.51))
    heads = []
    for head_top in (y_top - 0.08, bottom + 2.08):
        for j in range(slots):
            slot = center + (j - (slots - 1) / 2) * 0.51
            box("licon", slot - 0.095, head_top, slot + 0.095, head_top - 2.0)
        box("li", x, head_top, x + w, head_top - 2.0)
        heads.append((head_top - 2.0, head_top))
    return center, heads


def resistor_group(x0, x1, y_top, height):
    box("rpm", x0 - 0.2, y_top + 0.2, x1 + 0.2, y_top - height - 0.2)
    box("psdm", x0 - 0.2, y_top + 0.2, x1 + 0.2, y_top - height - 0.2)
    box("npc", x0 - 0.1, y_top + 0.1, x1 + 0.1, y_top - height - 0.1)


def head_contact(center, head, up_to):
    cuts("mcon", center - 0.085, head[0] + 0.06, center + 0.085, head[1] - 0.06, 0.17, 0.19)
    stripe(center, head[0], up_to)


def serpentine(x, y_top, w, pitch, body, count, channel=None, taps=None):
    """count segments in series, joined at alternate ends by li; returns the right edge.
    taps: {segment index: net}, each met at that segment's top head."""
    centers = []
    for i in range(count):
        center, heads = segment(x + i * pitch, y_top, w, body)
        centers.append((center, heads))
        if i + 1 < count:
            head = heads[0] if i % 2 else heads[1]
            box("li", x + i * pitch, head[0], x + (i + 1) * pitch + w, head[1])
    for i, net in (taps or {}).items():
        center, heads = centers[i]
        head_contact(center, heads[0], channel[net] + 0.16)
        bus_via(channel, net, center)
    return x + (count - 1) * pitch + w


def draw_thresh():
    # schematic sizes: total W, L and fingers
    PAIR_W, PAIR_L, PAIR_NF = 40.0, 0.5, 4
    TAIL_W, TAIL_L, TAIL_NF = 16.0, 4.0, 2
    NBIAS_W, NBIAS_L, NBIAS_NF = 16.0, 4.0, 2
    SOURCE_W, SOURCE_L, SOURCE_NF = 12.0, 8.0, 2
    COPY_W, COPY_L, COPY_NF = 12.0, 8.0, 2
    BIAS_W, BIAS_L, BIAS_NF = 10.0, 4.0, 2
    RDEG_L, RDEG_SEGMENTS = 98.0, 6

    # connectors, left of the rows
    CONNECTORS = ["vss", "nbias", "sp", "sn", "cmpp", "cmpn", "ib", "vdd"]
    connector_x = {net: 0.4 + i * 0.7 for i, net in enumerate(CONNECTORS)}
    X0 = 0.4 + len(CONNECTORS) * 0.7 + 0.6

    # interdigitated rows with shorted dummies at the ends
    pair_finger = PAIR_W / PAIR_NF
    pair_a = (pair_finger, PAIR_L, ["sp", "cmpp"], ["vth"])
    pair_b = (pair_finger, PAIR_L, ["sn", "cmpn"], ["vthref"])
    pair_dummy = (pair_finger, PAIR_L, ["vss", "vss"], ["vss"])
    pair_row = [pair_dummy] + [pair_a, pair_b] * PAIR_NF + [pair_dummy]

    tail_finger = TAIL_W / TAIL_NF
    tail_a = (tail_finger, TAIL_L, ["vss", "sp"], ["nbias"])
    tail_b = (tail_finger, TAIL_L, ["vss", "sn"], ["nbias"])
    tail_dummy = (tail_finger, TAIL_L, ["vss", "vss"], ["vss"])
    nbias = (NBIAS_W / NBIAS_NF, NBIAS_L, ["vss", "nbias"] * (NBIAS_NF // 2) + ["vss"], ["nbias"] * NBIAS_NF)
    tail_row = [tail_dummy] + [tail_a, tail_b] * TAIL_NF + [tail_dummy, nbias]

    source_finger = SOURCE_W / SOURCE_NF
    source_a = (source_finger, SOURCE_L, ["vdd", "cmpp"], ["ib"])
    source_b = (source_finger, SOURCE_L, ["vdd", "cmpn"], ["ib"])
    source_dummy = (source_finger, SOURCE_L, ["vdd", "vdd"], ["vdd"])
    source_row = [source_dummy] + [source_a, source_b] * SOURCE_NF + [source_dummy]

    copy = (COPY_W / COPY_NF, COPY_L, ["vdd", "nbias"] * (COPY_NF // 2) + ["vdd"], ["ib"] * COPY_NF)
    bias = (BIAS_W / BIAS_NF, BIAS_L, ["vdd", "ib"] * (BIAS_NF // 2) + ["vdd"], ["ib"] * BIAS_NF)
    mirror_row = [copy, bias]

    # n side
    tap_y = 0.5
    tails = row(X0, tap_y + PITCH + 0.08, tail_row, ["nbias", "vss"], ["vss", "sp", "sn", "nbias"], "nsdm",
                heads=False, floor=True)

    body = round(RDEG_L / RDEG_SEGMENTS, 3)
    res_height = 2 * RES_HEAD + body
    pair_top = tap_y + 1.2 + res_height - 0.13
    pair_gap = max(0.5, pair_top - pair_finger - (tails["next"] + 2 * PITCH + 0.16 + 0.5))
    pair = row(X0, tails["next"], pair_row, ["vth", "vthref", "vss"], ["vss", "sp", "sn", "cmpp", "cmpn"],
               "nsdm", gap=pair_gap, heads=False, floor=True)

    # Each cut adds two contact heads of about 0.9 kohm, so the resistor stands in few long
    # segments beside the tails, from the bottom tap up to the pair's top.
    res_x = max(tails["right"], pair["right"]) + 1.6
    res_top = pair["diff_top"] + 0.13
    res_right = serpentine(res_x, res_top, RES_W, RES_PITCH, body, RDEG_SEGMENTS)
    resistor_group(res_x, res_right, res_top, res_height)
    for center, net in ((res_x + RES_W / 2, "sp"), (res_right - RES_W / 2, "sn")):
        cuts("mcon", center - 0.085, res_top - 2.0, center + 0.085, res_top - 0.08, 0.17, 0.19, floor=True)
        stripe(center, res_top - 2.1, pair["strips"][net] + 0.16)
        bus_via(pair["strips"], net, center)

    # p side, one n-well tied to vdd
    upper_tap_y = pair["next"] + 0.1
    well_tap_y = upper_tap_y + 1.0
    sources = row(X0, well_tap_y + PITCH + 0.08, source_row, ["ib", "vdd"], ["vdd", "cmpp", "cmpn"], "psdm",
                  heads=False, floor=True)
    mirrors = row(X0, sources["next"], mirror_row, ["ib"], ["vdd", "nbias", "ib"], "psdm",
                  heads=False, floor=True)
    top_tap_y = mirrors["next"] + 0.1

    right = max(tails["right"], res_x + RDEG_SEGMENTS * RES_PITCH, sources["right"], mirrors["right"])
    bottom_tap = tap_strip(X0, right, tap_y, "psdm", "vss", floor=True)
    upper_tap = tap_strip(X0, right, upper_tap_y, "psdm", "vss", floor=True)
    well_tap = tap_strip(X0, right, well_tap_y, "nsdm", "vdd", floor=True)
    top_tap = tap_strip(X0, right, top_tap_y, "nsdm", "vdd", floor=True)
    box("nwell", X0 - 0.6, well_tap_y - 0.6, right + 0.6, top_tap_y + 0.6)

    connector(connector_x["vss"], "vss", [bottom_tap, tails["gates"], tails["strips"], pair["gates"],
                                           pair["strips"], upper_tap])
    connector(connector_x["nbias"], "nbias", [tails["gates"], tails["strips"], mirrors["strips"]])
    connector(connector_x["sp"], "sp", [tails["strips"], pair["strips"]])
    connector(connector_x["sn"], "sn", [tails["strips"], pair["strips"]])
    connector(connector_x["cmpp"], "cmpp", [pair["strips"], sources["strips"]])
    connector(connector_x["cmpn"], "cmpn", [pair["strips"], sources["strips"]])
    connector(connector_x["ib"], "ib", [sources["gates"], mirrors["gates"], mirrors["strips"]])
    connector(connector_x["vdd"], "vdd", [well_tap, sources["gates"], sources["strips"], mirrors["strips"],
                                           top_tap])
    draw_buses()

    # ports
    for net, y in [("vth", pair["gates"]["vth"]), ("vthref", pair["gates"]["vthref"]),
                   ("cmpp", pair["strips"]["cmpp"]), ("cmpn", pair["strips"]["cmpn"]),
                   ("ib", mirrors["strips"]["ib"]), ("vdd", top_tap_y), ("vss", tap_y)]:
        label("met2", buses[(y, net)][0], y, net)


# fingered devices with a tap at each end
def column(x, y0, y1):
    """Contacts down a source, drain or tap strip, up to met1."""
    cuts("licon", x - 0.085, y0 + 0.13, x + 0.085, y1 - 0.13, 0.17, 0.17)
    box("li", x - 0.085, y0, x + 0.085, y1)
    cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.19)
    box("met1", x - 0.13, y0, x + 0.13, y1)


def mos(x, y, w, l, gates, strips, tap, kind="p", tracks=None, extend=None):
    """A row of fingers on one diffusion, with a well or substrate tap at each end.

    gates: (net, side) per finger, side "top" or "bottom"; a net of None is a
    dummy whose gate is tied to its outer strip. strips: the net of each
    diffusion strip. tracks: met2 over the row, {net: height above y}.
    extend: {net: y}, met1 of that net's strips drawn on to y.
    """
    tracks = tracks or {}
    extend = extend or {}
    n = len(gates)
    assert len(strips) == n + 1
    pitch = SD + l
    diff0 = x + SD + TAP_GAP
    diff1 = diff0 + (n + 1) * SD + n * l
    right = diff1 + TAP_GAP + SD
    sx = [diff0 + i * pitch + SD / 2 for i in range(n + 1)]
    gx = [diff0 + SD + i * pitch + l / 2 for i in range(n)]
    taps = [x + SD / 2, right - SD / 2]

    box("diff", diff0, y, diff1, y + w)
    for t in taps:
        box("tap", t - SD / 2, y, t + SD / 2, y + w)
    mid0, mid1 = diff0 - TAP_GAP / 2, diff1 + TAP_GAP / 2
    body, tie = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    box(body, mid0, y - 0.125, mid1, y + w + 0.125)
    box(tie, x - 0.125, y - 0.125, mid0, y + w + 0.125)
    box(tie, mid1, y - 0.125, right + 0.125, y + w + 0.125)

    nets = list(zip(sx, strips)) + [(t, tap) for t in taps]
    for cx, net in nets:
        column(cx, y, y + w)
        if net in extend:
            box("met1", cx - 0.13, y + w / 2, cx + 0.13, extend[net])

    # gates and heads
    bar_y = {"top": y + w + HEAD_GAP + HEAD / 2, "bottom": y - HEAD_GAP - HEAD / 2}
    buses = {}
    groups = []
    for i, (net, side) in enumerate(gates):
        if groups and net is not None and groups[-1][0] == net and groups[-1][1] == side:
            groups[-1][2].append(i)
        else:
            groups.append([net, side, [i]])
    for i, (net, side) in enumerate(gates):
        y0 = bar_y["bottom"] - HEAD / 2 if side == "bottom" else y - ENDCAP
        y1 = bar_y["top"] + HEAD / 2 if side == "top" else y + w + ENDCAP
        box("poly", gx[i] - l / 2, y0, gx[i] + l / 2, y1)
    for net, side, members in groups:
        by = bar_y[side]
        first, last = gx[members[0]], gx[members[-1]]
        box("poly", first - l / 2, by - HEAD / 2, last + l / 2, by + HEAD / 2)
        for i in members:
            box("licon", gx[i] - 0.085, by - 0.085, gx[i] + 0.085, by + 0.085)
        if net is None:
            outer = sx[0] if members[0] == 0 else sx[-1]
            box("li", min(outer - 0.085, first - 0.165), by - 0.165,
                max(outer + 0.085, first + 0.165), by + 0.165)
            box("li", outer - 0.085, min(by, y + w / 2), outer + 0.085, max(by, y + w / 2))
            continue
        box("li", first - 0.165, by - 0.165, last + 0.165, by + 0.165)
        for i in members:
            box("mcon", gx[i] - 0.085, by - 0.085, gx[i] + 0.085, by + 0.085)
        x0, x1, _ = buses.get(net, (first, last, by))
        buses[net] = (min(x0, first), max(x1, last), by)
    for side in ("top", "bottom"):
        on_side = [gx[i] for i, (net, s) in enumerate(gates) if s == side]
        if on_side:
            box("npc", min(on_side) - l / 2 - 0.1, bar_y[side] - 0.185,
                max(on_side) + l / 2 + 0.1, bar_y[side] + 0.185)
    for net, (x0, x1, by) in buses.items():
        if net in extend:
            # a diode: the bus runs on over its drains
            drains = [cx for cx, n_ in nets if n_ == net]
            x0, x1 = min([x0] + drains), max([x1] + drains)
            buses[net] = (x0, x1, by)
        hline("met1", x0 - 0.1, x1 + 0.1, by, M1)

    # met2 tracks
    placed = {}
    for net, height in tracks.items():
        ty = y + height
        xs = [cx for cx, n_ in nets if n_ == net]
        for cx in xs:
            via1(cx, ty)
        hline("met2", min(xs), max(xs), ty, M2)
        placed[net] = (min(xs), max(xs), ty)
    return dict(x0=x, x1=right, y0=y, y1=y + w, strips=sx, gates=gx, taps=taps,
                buses=buses, tracks=placed, diff=(diff0, diff1))


# poly resistor res_high_po, standing on its bottom
def resistors(x, y, w, body, order, pitch):
    """Straight segments side by side, bottoms at y; order names the resistor of each segment.

    Each resistor's segments are joined in series by met1 at its own height in the
    heads, so that interleaved resistors cross without touching. Returns, for each
    resistor, its first terminal (top of its first segment) and its last one.
    """
    height = 2 * RES_HEAD + body
    names = sorted(set(order), key=order.index)
    level = {name: i for i, name in enumerate(names)}
    xs = [x + i * pitch + w / 2 for i in range(len(order))]
    for cx in xs:
        box("poly", cx - w / 2, y, cx + w / 2, y + height)
        box("polyres", cx - w / 2, y + RES_HEAD, cx + w / 2, y + RES_HEAD + body)
        for head in (y, y + RES_HEAD + body):
            inner = head + (RES_HEAD if head == y else 0)
            outer = head + (0 if head == y else RES_HEAD)
            box("licon", cx - 0.095, inner, cx + 0.095, inner + (2.0 if head != y else -2.0))
            box("li", cx - w / 2, head, cx + w / 2, head + RES_HEAD)
    right = xs[-1] + w / 2
    box("rpm", x - 0.2, y - 0.2, right + 0.2, y + height + 0.2)
    box("psdm", x - 0.2, y - 0.2, right + 0.2, y + height + 0.2)
    box("npc", x - 0.1, y - 0.1, right + 0.1, y + height + 0.1)

    def spot(cx, end, name):
        offset = 0.3 + 0.65 * level[name]
        cy = y + offset if end == "bottom" else y + height - offset
        box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        return cy

    ends = {}
    for name in names:
        segs = [cx for cx, n in zip(xs, order) if n == name]
        start = (segs[0], spot(segs[0], "top", name))
        for j in range(len(segs) - 1):
            end = "bottom" if j % 2 == 0 else "top"
            ya = spot(segs[j], end, name)
            spot(segs[j + 1], end, name)
            hline("met1", segs[j] - 0.07, segs[j + 1] + 0.07, ya, M1)
        last_end = "bottom" if len(segs) % 2 else "top"
        finish = (segs[-1], spot(segs[-1], last_end, name))
        for cx, cy in (start, finish):
            box("met1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
        ends[name] = (start, finish)
    return dict(x0=x - 0.2, x1=right + 0.2, y0=y, y1=y + height, ends=ends)


# MIM cap_mim_m3_1
def mim(x, y, w, l):
    """Top plate met4 over capm; met3 bottom plate drawn by the caller."""
    box("capm", x, y, x + w, y + l)
    box("met4", x, y, x + w, y + l)
    cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, 0.2, 0.6)


# met2 to met4 wiring between devices
def route(points):
    """Met3 for vertical runs and met2 for horizontal ones, with a via2 at each bend."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa == xb:
            vline("met3", xa, ya, yb, M3)
        else:
            hline("met2", xa, xb, ya, M2)
    for x, y in points[1:-1]:
        via2(x, y)


def link(x, y0, y1, land0=2, land1=2):
    """Met3 from y0 to y1, landing on met1 or met2 at each end."""
    vline("met3", x, y0, y1, M3)
    stack(x, y0, land0, 3)
    stack(x, y1, land1, 3)


def reach(device, net, x):
    """Draw a device's met2 track on to x."""
    x0, x1, y = device["tracks"][net]
    hline("met2", min(x0, x), max(x1, x), y, M2)


def gate_feed(left, right, high, low):
    """Drains of one stage to the gates of the next, through the gap between their wells."""
    x_low, x_high = left["x1"] + 1.0, left["x1"] + 2.0
    for net, x in ((low, x_low), (high, x_high)):
        reach(left, net, x)
        bus_x0, bus_x1, bus_y = right["buses"][net]
        vline("met2", x, left["tracks"][net][2], bus_y, M2)
        via1(x, bus_y)
        hline("met1", x, bus_x1, bus_y, M1)


def draw_blr():
    def long_tap(x0, x1, y, implant):
        """A long tap, 0.41 tall, with met1 over it and no met2 buses."""
        box("tap", x0, y - 0.205, x1, y + 0.205)
        box(implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        cuts("licon", x0 + 0.13, y - 0.085, x1 - 0.13, y + 0.085, 0.17, 0.17)
        box("li", x0 + 0.05, y - 0.085, x1 - 0.05, y + 0.085)
        cuts("mcon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085, 0.17, 0.19)
        box("met1", x0, y - 0.2, x1, y + 0.2)

    def finger(size):
        return size[0] / size[2]

    def segment_length(size):
        return round(size[1] / size[2] / 0.005) * 0.005

    def pattern(a, b, units):
        """Interdigitated pair: two fingers of a, two of b, a shorted dummy at each end."""
        return [(None, "top")] + ([(a, "top")] * 2 + [(b, "bottom")] * 2) * units + [(None, "top")]

    def pair_strips(tail, drain_a, drain_b, units):
        return [tail] + [tail, drain_a, tail, drain_b] * units + [tail, tail]

    def mirror_strips(*devices):
        strips = ["vdd"]
        for drain, fingers in devices:
            strips += [drain, "vdd"] * (fingers // 2)
        return strips

    # sizes from the schematic: (total w, l, fingers)
    BIAS = (20, 1, 4)
    TAILA = (80, 1, 16)
    TAILB = TAILC = TAILD = (40, 1, 8)
    TAILK = (10, 1, 2)
    BIASF = (20, 1, 4)              # xmbiasb, xmbiasr
    SENSE = (192, 0.5, 32)          # xmsenap, xmsenan
    GAIN = (16, 0.5, 4)             # xmgain*
    STEER = (2, 0.5, 1)
    FOLLOW = (48, 0.5, 8)           # xmfb, xmfr
    MIRROR_N = (2.1, 0.5, 1)        # xmn3, xmn3c, xmn4
    DOWN = (0.42, 2.3, 1)
    MIRROR_P = (2.1, 0.5, 1)        # xmp3
    UP = (0.42, 1.5, 1)
    LOAD_A = (0.7, 72, 5)           # xrloadap, xrloadan: w, l, segments
    LOAD = (0.35, 56, 3)            # xrloadbp .. xrloaddn
    RC = (0.35, 78, 5)              # xrcb, xrcr
    RVOCM = (0.35, 200, 9)
    CB = (25, 25)                   # xcb1 .. xcb4
    CVOCM = (30, 30)

    X0 = 2.0
    GAP = 3.0
    Y_RAIL = 56.0
    Y_RES = 57.5
    Y_SIGNAL = 88.0
    Y_MIRROR = 98.0
    Y_VDD = Y_MIRROR + 6.0
    Y_CHANNEL = Y_SIGNAL - 2.0
    Y_VB = 44.0

    # signal row, each island in its own n-well tied to its source
    x = X0
    sense = mos(x, Y_SIGNAL, finger(SENSE), SENSE[1], pattern("outp", "outn", SENSE[2] // 2),
                pair_strips("taila", "an", "ap", SENSE[2] // 2), "taila",
                tracks={"taila": 0.8, "an": 2.6, "ap": 4.4})
    stages = [sense]
    for tail, a, b, drain_a, drain_b in (("tailb", "ap", "an", "bn", "bp"),
                                         ("tailc", "bp", "bn", "cn", "cp"),
                                         ("taild", "cp", "cn", "dn", "dp")):
        x = stages[-1]["x1"] + GAP
        stages.append(mos(x, Y_SIGNAL, finger(GAIN), GAIN[1], pattern(a, b, GAIN[2] // 2),
                          pair_strips(tail, drain_a, drain_b, GAIN[2] // 2), tail,
                          tracks={tail: 0.6, drain_a: 1.8, drain_b: 3.0}))
    gain_b, gain_c, gain_d = stages[1:]
    steer = mos(gain_d["x1"] + GAP, Y_SIGNAL, finger(STEER), STEER[1], [("dp", "top"), ("dn", "bottom")],
                ["n3", "tailk", "n4"], "tailk", tracks={"n3": 0.5, "n4": 0.5, "tailk": 1.5})
    follow_gates = [(None, "bottom")] + [("vocmf", "bottom")] * FOLLOW[2] + [(None, "bottom")]
    fr = mos(steer["x1"] + GAP, Y_SIGNAL, finger(FOLLOW), FOLLOW[1], follow_gates,
             ["fr"] + ["fr", "vss"] * (FOLLOW[2] // 2) + ["fr", "fr"], "fr",
             tracks={"fr": 1.0, "vss": 4.0})
    fb = mos(fr["x1"] + GAP, Y_SIGNAL, finger(FOLLOW), FOLLOW[1],
             [(None, "bottom")] + [("vb", "bottom")] * FOLLOW[2] + [(None, "bottom")],
             ["fb"] + ["fb", "vss"] * (FOLLOW[2] // 2) + ["fb", "fb"], "fb",
             tracks={"fb": 1.0, "vss": 4.0})

    # The sense pair is too long for its end taps alone (latch-up, 15 um), so it
    # gets a tap along its top as well.
    sense_tap_y = sense["y1"] + 1.1
    long_tap(sense["x0"], sense["x1"], sense_tap_y, "nsdm")
    for x in sense["taps"]:
        vline("met1", x, sense["y1"] - 1.0, sense_tap_y, 0.26)
    for device in stages + [steer, fr, fb]:
        top_edge = sense_tap_y + 0.205 if device is sense else device["y1"]
        box("nwell", device["x0"] - WELL, device["y0"] - WELL, device["x1"] + WELL, top_edge + WELL)
        box("lvtn", device["x0"] - 0.2, device["y0"] - 0.9, device["x1"] + 0.2, device["y1"] + 0.9)

    gate_feed(sense, gain_b, "ap", "an")
    gate_feed(gain_b, gain_c, "bp", "bn")
    gate_feed(gain_c, gain_d, "cp", "cn")
    gate_feed(gain_d, steer, "dp", "dn")

    # bias mirror row, one n-well on vdd
    ib_bus_y = Y_MIRROR - HEAD_GAP - HEAD / 2
    mirror = []
    assert finger(BIAS) == finger(TAILA) and BIAS[1] == TAILA[1]
    for device, size, drains in ((sense, TAILA, [("taila", TAILA[2]), ("ib", BIAS[2])]),
                                 (gain_b, TAILB, [("tailb", TAILB[2])]),
                                 (gain_c, TAILC, [("tailc", TAILC[2])]),
                                 (gain_d, TAILD, [("taild", TAILD[2])]),
                                 (steer, TAILK, [("tailk", TAILK[2])]),
                                 (fr, BIASF, [("fr", BIASF[2])]),
                                 (fb, BIASF, [("fb", BIASF[2])])):
        strips = mirror_strips(*drains)
        gates = [("ib", "bottom")] * (len(strips) - 1)
        mirror.append(mos(device["x0"], Y_MIRROR, finger(size), size[1], gates, strips, "vdd",
                          tracks={drains[0][0]: 1.0}, extend={"vdd": Y_VDD, "ib": ib_bus_y}))
    hline("met1", mirror[0]["buses"]["ib"][0], mirror[-1]["buses"]["ib"][1], ib_bus_y, M1)
    box("lvtn", mirror[0]["x0"] - 0.2, Y_MIRROR - 0.9, mirror[-1]["x1"] + 0.2,
        max(device["y1"] for device in mirror) + 0.5)

    # steering pfets, standard threshold, in the same well
    p3 = mos(mirror[-1]["x1"] + 1.2, Y_MIRROR, MIRROR_P[0], MIRROR_P[1], [("p3", "bottom")],
             ["vdd", "p3"], "vdd", tracks={"p3": 1.0}, extend={"vdd": Y_VDD, "p3": ib_bus_y})
    up = mos(p3["x1"] + 1.0, Y_MIRROR, UP[0], UP[1], [("p3", "bottom")], ["vdd", "vb"], "vdd",
             extend={"vdd": Y_VDD})
    hline("met1", p3["buses"]["p3"][0], up["buses"]["p3"][1], ib_bus_y, M1)
    box("nwell", mirror[0]["x0"] - WELL, Y_MIRROR - WELL, up["x1"] + WELL, Y_VDD + 0.205 + WELL)
    long_tap(mirror[0]["x0"], up["x1"], Y_VDD, "nsdm")

    # tail currents down to the sources of each stage
    for source, target, net, x in ((mirror[0], sense, "taila", 10.0),
                                   (mirror[1], gain_b, "tailb", gain_b["x0"] + 6.5),
                                   (mirror[2], gain_c, "tailc", gain_c["x0"] + 6.5),
                                   (mirror[3], gain_d, "taild", gain_d["x0"] + 6.5),
                                   (mirror[4], steer, "tailk", mirror[4]["strips"][1]),
                                   (mirror[5], fr, "fr", mirror[5]["strips"][1] + 1.33),
                                   (mirror[6], fb, "fb", mirror[6]["strips"][1] + 1.11)):
        reach(source, net, x)
        reach(target, net, x)
        link(x, source["tracks"][net][2], target["tracks"][net][2])

    # load resistors under their stages, interleaved pairs
    loads = {}
    loads["a"] = resistors(X0 + 18.0, Y_RES, LOAD_A[0], segment_length(LOAD_A), "pn" * LOAD_A[2], 1.4)
    for name, device in (("b", gain_b), ("c", gain_c), ("d", gain_d)):
        loads[name] = resistors(device["x0"] + 2.0, Y_RES, LOAD[0], segment_length(LOAD), "pn" * LOAD[2], 1.0)
    for name, device in (("a", sense), ("b", gain_b), ("c", gain_c), ("d", gain_d)):
        for side in "pn":
            (x, y), (x_end, y_end) = loads[name]["ends"][side]
            reach(device, name + side, x)
            link(x, device["tracks"][name + side][2], y, 2, 1)
            vline("met1", x_end, y_end, Y_RAIL, M1)

    # transconductor resistors and the vocm filter
    rc = resistors(fb["x0"] + 0.5, Y_RES, RC[0], segment_length(RC), "br" * RC[2], 1.0)
    rvocm = resistors(fr["x0"] + 0.5, Y_RES, RVOCM[0], segment_length(RVOCM), "v" * RVOCM[2], 1.0)
    (x, y), sumn = rc["ends"]["b"]
    link(x, fb["tracks"]["fb"][2], y, 2, 1)
    (x, y), sump = rc["ends"]["r"]
    route([(fr["x1"] - 0.5, fr["tracks"]["fr"][2]), (fr["x1"] - 0.5, Y_CHANNEL), (x, Y_CHANNEL), (x, y)])
    via2(fr["x1"] - 0.5, fr["tracks"]["fr"][2])
    stack(x, y, 1, 3)
    vocm, (x, y) = rvocm["ends"]["v"]
    bus_x0, bus_x1, bus_y = fr["buses"]["vocmf"]
    hline("met1", bus_x0, x, bus_y, M1)
    link(x, y, bus_y, 1, 1)

    # follower drains to the vss rail
    for device, x in ((fr, fr["strips"][6] - 0.37), (fb, fb["strips"][6] - 0.37)):
        link(x, device["tracks"]["vss"][2], Y_RAIL, 2, 1)

    # vss rail with its substrate tap
    box("met1", X0, Y_RAIL - 0.3, up["x1"], Y_RAIL + 0.3)
    long_tap(X0, up["x1"], Y_RAIL, "psdm")

    # steering mirror nfets under the rail
    y = Y_RAIL - 2.1 - 2.0
    bus_y = y - HEAD_GAP - HEAD / 2
    nb = mos(fr["x0"] + 10.1, y, MIRROR_N[0], MIRROR_N[1], [("n4", "bottom")], ["vss", "n4"], "vss",
             kind="n", tracks={"n4": 0.5}, extend={"vss": Y_RAIL, "n4": bus_y})
    nd = mos(nb["x1"] + 1.0, y, DOWN[0], DOWN[1], [("n4", "bottom")], ["vss", "vb"], "vss",
             kind="n", extend={"vss": Y_RAIL})
    na = mos(nd["x1"] + 1.0, y, MIRROR_N[0], MIRROR_N[1], [("n3", "bottom")] * 2, ["p3", "vss", "n3"], "vss",
             kind="n", tracks={"p3": 1.6, "n3": 0.5}, extend={"vss": Y_RAIL, "n3": bus_y})
    hline("met1", nb["buses"]["n4"][0], nd["buses"]["n4"][1], bus_y, M1)

    # n3 and n4 down from the steering pair, p3 up to its pfets
    route([(steer["strips"][0], steer["tracks"]["n3"][2]), (steer["strips"][0], Y_RAIL - 1.0),
           (na["strips"][2], Y_RAIL - 1.0), (na["strips"][2], na["tracks"]["n3"][2])])
    route([(steer["strips"][2], steer["tracks"]["n4"][2]), (steer["strips"][2], Y_RAIL - 1.6),
           (nb["strips"][1], Y_RAIL - 1.6), (nb["strips"][1], nb["tracks"]["n4"][2])])
    for x, y in ((steer["strips"][0], steer["tracks"]["n3"][2]), (steer["strips"][2], steer["tracks"]["n4"][2]),
                 (na["strips"][2], na["tracks"]["n3"][2]), (nb["strips"][1], nb["tracks"]["n4"][2])):
        via2(x, y)
    reach(na, "p3", p3["strips"][1])
    link(p3["strips"][1], p3["tracks"]["p3"][2], na["tracks"]["p3"][2])

    # hold capacitor C_b, 2 x 2 on one bottom plate, and the vocm filter capacitor
    MIM_GAP, PLATE = 1.5, 0.5
    cb_x, cb_y = X0 + PLATE, 1.0 + PLATE
    cb_w, cb_h = 2 * CB[0] + MIM_GAP, 2 * CB[1] + MIM_GAP
    box("met3", cb_x - PLATE, cb_y - PLATE, cb_x + cb_w + PLATE, cb_y + cb_h + PLATE)
    for i in range(2):
        for j in range(2):
            mim(cb_x + i * (CB[0] + MIM_GAP), cb_y + j * (CB[1] + MIM_GAP), CB[0], CB[1])
    box("met4", cb_x, cb_y, cb_x + cb_w, cb_y + cb_h)
    box("met3", cb_x + 3.5, cb_y + cb_h, cb_x + 6.5, Y_RAIL)
    for x in (cb_x + 4.0, cb_x + 5.0, cb_x + 6.0):
        stack(x, Y_RAIL, 1, 3)

    cv_x, cv_y = cb_x + cb_w + PLATE + 5.0, cb_y
    box("met3", cv_x - PLATE, cv_y - PLATE, cv_x + CVOCM[0] + PLATE, cv_y + CVOCM[1] + PLATE)
    mim(cv_x, cv_y, CVOCM[0], CVOCM[1])
    box("met3", cv_x + 0.5, cv_y + CVOCM[1], cv_x + 2.5, Y_RAIL)
    for x in (cv_x + 1.0, cv_x + 2.0):
        stack(x, Y_RAIL, 1, 3)

    # vocmf down to its capacitor; the via stack stays clear of the bottom plate
    vocmf_x, vocmf_y = rvocm["ends"]["v"][1]
    drop_x, drop_y = cv_x + CVOCM[0] / 2, cv_y + CVOCM[1] + 4.0
    route([(vocmf_x, vocmf_y), (vocmf_x, drop_y), (drop_x, drop_y)])
    stack(drop_x, drop_y, 2, 4)
    vline("met4", drop_x, drop_y, cv_y + CVOCM[1] - 1.0, M4)

    # vb on met4: up pfet, down nfet, follower gate and hold capacitor
    vb_x = up["x1"] + 0.7
    x = up["strips"][1]
    stack(x, Y_MIRROR + UP[0] / 2, 1, 4)
    hline("met4", x, vb_x, Y_MIRROR + UP[0] / 2, M4)
    vline("met4", vb_x, Y_MIRROR + UP[0] / 2, Y_VB, M4)
    hline("met4", vb_x, cb_x + cb_w - 1.0, Y_VB, M4)
    x = nd["strips"][1]
    stack(x, nd["y0"] + DOWN[0] / 2, 1, 4)
    vline("met4", x, nd["y0"] + DOWN[0] / 2, Y_VB, M4)
    bus_x0, bus_x1, bus_y = fb["buses"]["vb"]
    hline("met1", bus_x0, vb_x, bus_y, M1)
    stack(vb_x, bus_y, 1, 4)

    # ports, and the hold node for the bench
    label("met1", sense["buses"]["outp"][0] + 1.0, sense["buses"]["outp"][2], "outp")
    label("met1", sense["buses"]["outn"][0] + 1.0, sense["buses"]["outn"][2], "outn")
    label("met1", sump[0], sump[1], "sump")
    label("met1", sumn[0], sumn[1], "sumn")
    label("met1", vocm[0], vocm[1], "vocm")
    label("met1", mirror[0]["buses"]["ib"][0] + 1.0, ib_bus_y, "ib")
    label("met1", X0 + 1.0, Y_VDD, "vdd")
    label("met1", X0 + 10.0, Y_RAIL, "vss")
    label("met4", vb_x, 70.0, "vb")


def draw_comp():
    # device sizes, total W, L and fingers as in the schematic
    BIAS = (4, 0.5, 1)
    TAIL = (64, 0.5, 8)
    PRETAIL = (96, 0.5, 12)
    HYSTCOPY = (1, 0.5, 1)
    PRE_PAIR_W, PRE_PAIR_L, PRE_PAIR_NF = 136, 0.35, 12
    PRE_RES_W, PRE_RES_L = 1.0, 16.5
    IN_PAIR_W, IN_PAIR_L, IN_PAIR_NF = 24, 0.5, 4
    LOAD = (20, 0.3, 5)
    CROSS = (12, 0.3, 5)
    COPY = (20, 0.3, 5)
    HYSTDIODE = (15, 1, 15)
    HYST = (1, 1, 1)
    HYST_SWITCH = (0.42, 0.15, 1)
    STAGE_LOAD = (8, 0.15, 2)
    STAGE_COPY = (8, 0.15, 2)
    MIRROR = (3, 0.3, 1)
    INV1_N, INV1_P = (1, 0.15, 1), (0.6, 0.15, 1)
    INV2_N, INV2_P = (1, 0.15, 1), (2, 0.15, 1)
    TIMER_P = (1, 4, 1)
    NOK_N, NOK_P = (0.42, 0.15, 1), (0.84, 0.15, 1)
    DET_N, DET_P = (1, 4, 1), (1, 4, 1)
    OK_RESET = (0.42, 0.15, 1)
    NOR_P, NOR_N = (4, 0.15, 2), (1, 0.15, 1)
    CAP_W, CAP_L = 32.0, 32.0
    DET_TOP_L, DET_BOTTOM_L, HOLD_L = 150.0, 180.0, 165.0
    DET_BODY, HOLD_BODY = 15.0, 16.5

    # connector columns, the fast nets nearest the rows; nets in one column do not overlap
    COLUMNS = [["out2", "a"], ["f", "cmpp"], ["hit", "b"], ["c", "pn"], ["d1", "cmpn"], ["e", "pp"],
               ["d2"], ["sense", "ptail"], ["nok", "ib"], ["hyst", "tail"], ["low"], ["ok"], ["hystref"],
               ["vdd"], ["vss"]]
    X0 = 0.4 + len(COLUMNS) * 0.7 + 0.6
    connector_x = {net: X0 - 0.6 - 0.35 - i * 0.7 for i, nets in enumerate(COLUMNS) for net in nets}

    # slow n side: hysteresis mirror and the timer's n devices
    slow_row = [fingers(*HYSTDIODE, "vss", "hystref", "hystref"), fingers(*HYST, "vss", "hyst", "hystref"),
                fingers(*NOK_N, "vss", "nok", "ok"), fingers(*OK_RESET, "vss", "ok", "low"),
                fingers(*DET_N, "vss", "low", "sense")]
    bottom_tap_y = 0.5
    slow = row(X0, bottom_tap_y + PITCH + 0.08, slow_row, ["hystref", "sense", "low", "ok"],
               ["vss", "hystref", "hyst", "low", "ok", "nok"], "nsdm")

    # fast n side: output mirror, inverters and nor; raised so that the resistors
    # beside it clear the slow row
    fast_n_row = [fingers(*MIRROR, "vss", "f", "f"), fingers(*MIRROR, "vss", "out2", "f"),
                  fingers(*INV1_N, "vss", "d1", "out2"), fingers(*INV2_N, "vss", "d2", "d1"),
                  fingers(*NOR_N, "vss", "hit", "d1"), fingers(*NOR_N, "vss", "hit", "nok")]
    fast_n_gates = ["out2", "nok", "d1", "f"]
    res_height = 2 * RES_HEAD + max(DET_BODY, HOLD_BODY)
    to_diff_top = (len(fast_n_gates) - 1) * PITCH + 0.16 + 0.5 + 0.5 + max(device[0] for device in fast_n_row)
    fast_n_y = max(slow["next"], slow["diff_top"] + 0.8 + res_height - 0.13 - to_diff_top)
    fast_n = row(X0, fast_n_y, fast_n_row, fast_n_gates,
                 ["out2", "vss", "d1", "f", "hit", "vdd", "d2", "sense"], "nsdm", stub=0.8)

    # hit hold-down and supply detector divider, hanging from the fast row's top
    res_x = fast_n["right"] + 1.5
    res_top = fast_n["diff_top"] + 0.13
    hold_count = int(round(HOLD_L / HOLD_BODY))
    hold_right = serpentine(res_x, res_top, RES_W, RES_PITCH, HOLD_BODY, hold_count, fast_n["strips"],
                            {0: "hit", hold_count - 1: "vss"})
    det_x = hold_right + RES_PITCH - RES_W
    det_top_count = int(round(DET_TOP_L / DET_BODY))
    det_count = det_top_count + int(round(DET_BOTTOM_L / DET_BODY))
    det_right = serpentine(det_x, res_top, RES_W, RES_PITCH, DET_BODY, det_count, fast_n["strips"],
                           {0: "vdd", det_top_count - 1: "sense", det_count - 1: "vss"})
    resistor_group(res_x, det_right, res_top, res_height)
    n_right = max(slow["right"], fast_n["right"])
    assert res_top - res_height - 0.2 > slow["diff_top"] + 0.5 or res_x > slow["right"] + 1.0

    # fast p side in an n-well tied to vdd, second stage loads mirror symmetric
    middle_tap_y = fast_n["next"] + 0.1
    low_well_tap_y = middle_tap_y + 1.0
    fast_p_row = [fingers(*INV1_P, "vdd", "d1", "out2"), fingers(*INV2_P, "vdd", "d2", "d1"),
                  fingers(*NOR_P, "vdd", "nor1", "d1"), fingers(*NOR_P, "nor1", "hit", "nok"),
                  fingers(*STAGE_COPY, "vdd", "f", "c"), fingers(*STAGE_LOAD, "vdd", "c", "c"),
                  fingers(*STAGE_LOAD, "vdd", "e", "e", mirror=True),
                  fingers(*STAGE_COPY, "vdd", "out2", "e", mirror=True), fingers(*NOK_P, "vdd", "nok", "ok")]
    fast_p = row(X0, low_well_tap_y + PITCH + 0.08, fast_p_row, ["c", "d1", "e", "ok", "out2", "nok"],
                 ["out2", "vdd", "d1", "f", "hit", "c", "nor1", "e", "d2", "nok"], "psdm", stub=0.8)
    low_well_top_y = fast_p["next"] + 0.1
    box("nwell", X0 - 0.6, low_well_tap_y - 0.6, fast_p["right"] + 0.6, low_well_top_y + 0.6)

    # second stage n devices, mirror symmetric, with the hysteresis switches on the left
    upper_tap_y = low_well_top_y + 1.0
    load_row = [fingers(*HYST_SWITCH, "hyst", "cmpn", "d2"), fingers(*HYST_SWITCH, "hyst", "cmpp", "d1"),
                fingers(*COPY, "vss", "c", "a"), fingers(*LOAD, "vss", "a", "a"),
                fingers(*CROSS, "vss", "a", "b"), fingers(*CROSS, "vss", "b", "a", mirror=True),
                fingers(*LOAD, "vss", "b", "b", mirror=True), fingers(*COPY, "vss", "e", "b", mirror=True)]
    loads = row(X0, upper_tap_y + PITCH + 0.08, load_row, ["a", "d2", "b", "d1"],
                ["c", "a", "vss", "b", "e", "cmpp", "hyst", "cmpn"], "nsdm", stub=0.8)

    # second pair, ABBA, in its own n-well tied to tail
    tail_tap_y = loads["next"] + 0.6
    in_pair = common_centroid(IN_PAIR_W / IN_PAIR_NF, IN_PAIR_L, "ABBA" * (IN_PAIR_NF // 4),
                              ("pp", "a"), ("pn", "b"), "tail")
    second = row(X0, tail_tap_y + PITCH + 0.08, [in_pair], ["tail", "pp", "pn"], ["a", "tail", "b"], "psdm",
                 stub=0.8)
    box("lvtn", second["left"] - 0.18, second["diff_bottom"] - 0.18, second["right"] + 0.18,
        second["diff_top"] + 0.18)
    box("nwell", X0 - 0.6, tail_tap_y - 0.6, second["right"] + 0.6, second["diff_top"] + 0.6)

    # preamplifier pair, ABBA three times, in its own n-well tied to ptail
    ptail_tap_y = second["next"] + WELL_SPACE
    pre_pair = common_centroid(round(PRE_PAIR_W / PRE_PAIR_NF, 3), PRE_PAIR_L, "ABBA" * (PRE_PAIR_NF // 4),
                               ("cmpp", "pn"), ("cmpn", "pp"), "ptail")
    pre = row(X0, ptail_tap_y + PITCH + 0.08, [pre_pair], ["ptail", "cmpp", "cmpn"], ["pn", "vss", "pp", "ptail"],
              "psdm", stub=0.8)
    box("lvtn", pre["left"] - 0.18, pre["diff_bottom"] - 0.18, pre["right"] + 0.18, pre["diff_top"] + 0.18)
    box("nwell", X0 - 0.6, ptail_tap_y - 0.6, pre["right"] + 0.6, pre["diff_top"] + 0.6)

    # its load resistors interleaved A B B A, two segments each
    pre_body = PRE_RES_L / 2
    pre_res_pitch = PRE_RES_W + 0.6
    pre_res_x = pre["right"] + 0.6 + 1.5
    res_a, res_b = [], []
    for i, name in enumerate("ABBA"):
        center, heads = segment(pre_res_x + i * pre_res_pitch, pre["diff_top"] + 0.13, PRE_RES_W, pre_body)
        (res_a if name == "A" else res_b).append((center, heads))
    pre_res_right = pre_res_x + 3 * pre_res_pitch + PRE_RES_W
    resistor_group(pre_res_x, pre_res_right, pre["diff_top"] + 0.13, 2 * RES_HEAD + pre_body)
    (b1, b1_heads), (b2, b2_heads) = res_b
    box("li", b1 - PRE_RES_W / 2, b1_heads[1][0], b2 + PRE_RES_W / 2, b1_heads[1][1])
    (a1, a1_heads), (a2, a2_heads) = res_a
    for center, heads in res_a:
        cuts("mcon", center - 0.3, heads[1][0] + 0.06, center + 0.3, heads[1][1] - 0.06, 0.17, 0.19)
    box("met1", a1 - 0.4, a1_heads[1][0], a2 + 0.4, a1_heads[1][1])
    for (center, heads), net in [(res_a[0], "pn"), (res_b[0], "pp"), (res_b[1], "vss"), (res_a[1], "vss")]:
        head_contact(center, heads[0], pre["strips"][net] + 0.16)
        bus_via(pre["strips"], net, center)

    # current sources in an n-well tied to vdd
    high_well_tap_y = pre["next"] + WELL_SPACE
    source_row = [fingers(*BIAS, "vdd", "ib", "ib"), fingers(*TAIL, "vdd", "tail", "ib"),
                  fingers(*PRETAIL, "vdd", "ptail", "ib"), fingers(*HYSTCOPY, "vdd", "hystref", "ib"),
                  fingers(*TIMER_P, "vdd", "ok", "ib"), fingers(*DET_P, "vdd", "low", "ib")]
    sources = row(X0, high_well_tap_y + PITCH + 0.08, source_row, ["ib"],
                  ["ib", "tail", "ptail", "hystref", "low", "ok", "vdd"], "psdm")
    high_well_top_y = sources["next"] + 0.1
    box("nwell", X0 - 0.6, high_well_tap_y - 0.6, sources["right"] + 0.6, high_well_top_y + 0.6)

    # timer MIM, right of the upper rows; its plate reaches down over the upper tap
    mim_x = max(fast_p["right"], loads["right"], second["right"], pre_res_right, sources["right"]) + 3.0
    plate_bottom = upper_tap_y - 0.3
    plate_top = plate_bottom + CAP_L + 1.5
    box("met3", mim_x, plate_bottom, mim_x + CAP_W + 1.0, plate_top)
    capm = (mim_x + 0.5, plate_bottom + 1.0, mim_x + 0.5 + CAP_W, plate_bottom + 1.0 + CAP_L)
    box("capm", *capm)
    box("met4", *capm)
    cuts("via3", capm[0] + 0.2, capm[1] + 0.2, capm[2] - 0.2, capm[3] - 0.2, 0.2, 0.6)
    right = max(det_right + 0.6, mim_x + CAP_W + 1.0) + 0.5

    # substrate and well taps
    bottom_tap = tap_strip(X0, n_right, bottom_tap_y, "psdm", "vss")
    middle_tap = tap_strip(X0, right, middle_tap_y, "psdm", "vss")
    upper_tap = tap_strip(X0, right, upper_tap_y, "psdm", "vss")
    for i in range(int(CAP_W / 2.0)):
        via2(mim_x + 1.0 + i * 2.0, upper_tap_y, met3=0.2)
    low_well_tap = tap_strip(X0, fast_p["right"], low_well_tap_y, "nsdm", "vdd")
    low_well_top = tap_strip(X0, fast_p["right"], low_well_top_y, "nsdm", "vdd")
    tail_tap = tap_strip(X0, second["right"], tail_tap_y, "nsdm", "tail")
    ptail_tap = tap_strip(X0, pre["right"], ptail_tap_y, "nsdm", "ptail")
    high_well_tap = tap_strip(X0, sources["right"], high_well_tap_y, "nsdm", "vdd")
    high_well_top = tap_strip(X0, sources["right"], high_well_top_y, "nsdm", "vdd")

    # top plate up to ok, on the source row's ok bus; keep 1.2 um of met3 space to the plate
    ok_x = capm[0] + 1.0
    ok_y = sources["strips"]["ok"]
    assert ok_y - 0.35 > plate_top + 1.2
    extend_bus(sources["strips"], "ok", ok_x)
    via2(ok_x, ok_y, met3=0.2)
    via3(ok_x, ok_y, met3=0.2)
    box("met3", ok_x - 0.2, ok_y - 0.35, ok_x + 0.2, ok_y + 0.35)
    box("met4", ok_x - 0.3, capm[3] - 1.0, ok_x + 0.3, ok_y + 0.3)

    # connectors
    connector(connector_x["vss"], "vss", [bottom_tap, slow["strips"], fast_n["strips"], middle_tap, upper_tap,
                                           loads["strips"], pre["strips"]])
    connector(connector_x["vdd"], "vdd", [fast_n["strips"], low_well_tap, fast_p["strips"], low_well_top,
                                           high_well_tap, sources["strips"], high_well_top])
    connector(connector_x["hystref"], "hystref", [slow["gates"], slow["strips"], sources["strips"]])
    connector(connector_x["ok"], "ok", [slow["gates"], slow["strips"], fast_p["gates"], sources["strips"]])
    connector(connector_x["low"], "low", [slow["gates"], slow["strips"], sources["strips"]])
    connector(connector_x["hyst"], "hyst", [slow["strips"], loads["strips"]])
    connector(connector_x["sense"], "sense", [slow["gates"], fast_n["strips"]])
    connector(connector_x["nok"], "nok", [slow["strips"], fast_n["gates"], fast_p["gates"], fast_p["strips"]])
    connector(connector_x["out2"], "out2", [fast_n["gates"], fast_n["strips"], fast_p["gates"], fast_p["strips"]])
    connector(connector_x["f"], "f", [fast_n["gates"], fast_n["strips"], fast_p["strips"]])
    connector(connector_x["d1"], "d1", [fast_n["gates"], fast_n["strips"], fast_p["gates"], fast_p["strips"],
                                         loads["gates"]])
    connector(connector_x["d2"], "d2", [fast_n["strips"], fast_p["strips"], loads["gates"]])
    connector(connector_x["hit"], "hit", [fast_n["strips"], fast_p["strips"]])
    connector(connector_x["c"], "c", [fast_p["gates"], fast_p["strips"], loads["strips"]])
    connector(connector_x["e"], "e", [fast_p["gates"], fast_p["strips"], loads["strips"]])
    connector(connector_x["a"], "a", [loads["gates"], loads["strips"], second["strips"]])
    connector(connector_x["b"], "b", [loads["gates"], loads["strips"], second["strips"]])
    connector(connector_x["cmpp"], "cmpp", [loads["strips"], pre["gates"]])
    connector(connector_x["cmpn"], "cmpn", [loads["strips"], pre["gates"]])
    connector(connector_x["tail"], "tail", [tail_tap, second["gates"], second["strips"], sources["strips"]])
    connector(connector_x["pn"], "pn", [second["gates"], pre["strips"]])
    connector(connector_x["pp"], "pp", [second["gates"], pre["strips"]])
    connector(connector_x["ptail"], "ptail", [ptail_tap, pre["gates"], pre["strips"], sources["strips"]])
    connector(connector_x["ib"], "ib", [sources["gates"], sources["strips"]])
    draw_buses()

    # ports
    for net, channel in [("cmpp", pre["gates"]), ("cmpn", pre["gates"]), ("hit", fast_n["strips"]),
                         ("ib", sources["gates"]), ("vdd", high_well_top), ("vss", bottom_tap)]:
        y = channel[net]
        label("met2", buses[(y, net)][0], y, net)


os.makedirs("build/gds", exist_ok=True)
for name, draw in (("gasdpet_thresh", draw_thresh), ("gasdpet_blr", draw_blr), ("gasdpet_comp", draw_comp)):
    new_cell(name)
    draw()
    layout.write(f"build/gds/{name}.gds")
