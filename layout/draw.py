# gasdpet layout primitives shared by the block scripts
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


buses, columns = {}, {}


def new_cell(name):
    """A new layout with one top cell; the helpers below draw into it."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    buses.clear()
    columns.clear()


def save(name):
    """Writes the cell to build/gds/NAME.gds."""
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{name}.gds")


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


def long_tap(x0, x1, y, implant):
    """A tap strip 0.41 tall with met1 over it and no met2 buses."""
    box("tap", x0, y - 0.205, x1, y + 0.205)
    box(implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts("licon", x0 + 0.13, y - 0.085, x1 - 0.13, y + 0.085, 0.17, 0.17)
    box("li", x0 + 0.05, y - 0.085, x1 - 0.05, y + 0.085)
    cuts("mcon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085, 0.17, 0.19)
    box("met1", x0, y - 0.2, x1, y + 0.2)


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
        # the bar must enclose the end contacts even on a short gate
        reach_out = max(l / 2, 0.165)
        box("poly", first - reach_out, by - HEAD / 2, last + reach_out, by + HEAD / 2)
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
    # npc reaches 0.1 beyond the gate contacts (licon.15) and beyond the gate, whichever is wider
    reach_npc = max(l / 2, 0.085) + 0.1
    for side in ("top", "bottom"):
        on_side = [gx[i] for i, (net, s) in enumerate(gates) if s == side]
        if on_side:
            box("npc", min(on_side) - reach_npc, bar_y[side] - 0.185,
                max(on_side) + reach_npc, bar_y[side] + 0.185)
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


def mim_frame(x, y, w, l):
    """cap_mim_m3_1 whose top plate is met4 only along its bottom and side edges, over via3
    rows there. Magic counts met4 over met3 inside a MIM as wiring capacitance as well
    (84 aF/um2 and 71 aF/um of edge, 4 % of the MIM under a full plate), so a full met4
    plate or a mesh would add that much to every MIM in the extraction."""
    box("capm", x, y, x + w, y + l)
    for x0, y0, x1, y1 in ((x, y, x + w, y + 0.6), (x, y, x + 0.6, y + l), (x + w - 0.6, y, x + w, y + l)):
        box("met4", x0, y0, x1, y1)
    cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + 0.4, 0.2, 0.6)
    for cx in (x + 0.3, x + w - 0.3):
        cuts("via3", cx - 0.1, y + 1.0, cx + 0.1, y + l - 0.2, 0.2, 0.6)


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
