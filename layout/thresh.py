# gasdpet_thresh layout
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

# schematic sizes: total W, L and fingers
PAIR_W, PAIR_L, PAIR_NF = 40.0, 0.5, 4
TAIL_W, TAIL_L, TAIL_NF = 16.0, 4.0, 2
NBIAS_W, NBIAS_L, NBIAS_NF = 16.0, 4.0, 2
SOURCE_W, SOURCE_L, SOURCE_NF = 12.0, 8.0, 2
COPY_W, COPY_L, COPY_NF = 12.0, 8.0, 2
BIAS_W, BIAS_L, BIAS_NF = 10.0, 4.0, 2
RDEG_L, RDEG_SEGMENTS = 135.0, 6

# drawing rules in use
SD = 0.34          # source and drain strip
ISLAND_GAP = 0.4   # between diffusion islands
STRIPE = 0.26      # met1 stripe over a strip or a gate
BUS = 0.32         # met2 bus
PITCH = 0.62       # bus pitch
RES_W = 0.35
RES_PITCH = 0.8
RES_HEAD = 2.08    # contact 2.0 and 0.08 of poly beyond it

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gasdpet_thresh")
layer_index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def nm(value):
    return 5 * int(round(value * 200))


def box(layer, x0, y0, x1, y1):
    top.shapes(layer_index[layer]).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Square cuts filling a region, centred on the 5 nm grid."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = nm(x0) + (nm(x1 - x0) - nm((nx - 1) * pitch + size)) // 10 * 5
    bottom = nm(y0) + (nm(y1 - y0) - nm((ny - 1) * pitch + size)) // 10 * 5
    for i in range(nx):
        for j in range(ny):
            x = left + i * nm(pitch)
            y = bottom + j * nm(pitch)
            top.shapes(layer_index[layer]).insert(db.Box(x, y, x + nm(size), y + nm(size)))


def label(layer, x, y, text):
    top.shapes(layer_index[layer]).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


def via(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# buses, stripes and connectors
buses = {}


def bus_via(channel, net, x):
    via(x, channel[net])
    low, high = buses.get((channel[net], net), (x, x))
    buses[(channel[net], net)] = (min(low, x), max(high, x))


def stripe(x, y0, y1):
    box("met1", x - STRIPE / 2, y0, x + STRIPE / 2, y1)


def draw_buses():
    for (y, net), (x0, x1) in buses.items():
        box("met2", x0 - 0.16, y - BUS / 2, x1 + 0.16, y + BUS / 2)


def connector(x, net, channels):
    ys = [channel[net] for channel in channels]
    stripe(x, min(ys) - 0.16, max(ys) + 0.16)
    for channel in channels:
        bus_via(channel, net, x)


# devices
def island(x, y, w, l, strips, gates):
    """One diffusion with len(gates) fingers. Strips and gates name their nets."""
    width = len(strips) * SD + len(gates) * l
    box("diff", x, y, x + width, y + w)
    strip_x, gate_x = [], []
    for i, net in enumerate(strips):
        center = x + i * (SD + l) + SD / 2
        cuts("licon", center - 0.085, y + 0.08, center + 0.085, y + w - 0.08, 0.17, 0.17)
        box("li", center - 0.085, y, center + 0.085, y + w)
        cuts("mcon", center - 0.085, y + 0.06, center + 0.085, y + w - 0.06, 0.17, 0.19)
        strip_x.append((center, net))
    for i, net in enumerate(gates):
        left = x + SD + i * (SD + l)
        center = left + l / 2
        box("poly", left, y - 0.5, left + l, y + w + 0.13)
        contact_top = y - 0.25
        cuts("licon", left + 0.05, contact_top - 0.17, left + l - 0.05, contact_top, 0.17, 0.17)
        count = max(1, int((l - 0.1 - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        box("li", center - span / 2 - 0.08, contact_top - 0.17, center + span / 2 + 0.08, contact_top)
        box("npc", center - span / 2 - 0.1, contact_top - 0.27, center + span / 2 + 0.1, contact_top + 0.1)
        box("mcon", center - 0.085, contact_top - 0.17, center + 0.085, contact_top)
        gate_x.append((center, net))
    return width, strip_x, gate_x


def row(x, y, devices, gate_nets, strip_nets, implant, gap=0.5):
    """Islands side by side; gate buses below from y up, strip buses above."""
    gate_channel = {net: y + i * PITCH for i, net in enumerate(gate_nets)}
    diff_bottom = y + (len(gate_nets) - 1) * PITCH + 0.16 + gap + 0.5
    diff_top = diff_bottom + max(w for w, l, strips, gates in devices)
    strip_channel = {net: diff_top + 0.6 + i * PITCH for i, net in enumerate(strip_nets)}
    left = x
    for w, l, strips, gates in devices:
        width, strip_x, gate_x = island(x, diff_bottom, w, l, strips, gates)
        for center, net in strip_x:
            stripe(center, diff_bottom, strip_channel[net] + 0.16)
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


def tap_strip(x0, x1, y, implant, net):
    box("tap", x0, y - 0.21, x1, y + 0.21)
    box(implant, x0 - 0.125, y - 0.335, x1 + 0.125, y + 0.335)
    cuts("licon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, 0.17, 0.17)
    box("li", x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    cuts("mcon", x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085, 0.17, 0.19)
    box("met1", x0 + 0.04, y - 0.16, x1 - 0.04, y + 0.16)
    channel = {net: y}
    for i in range(int((x1 - x0 - 0.5) / 2.0) + 1):
        bus_via(channel, net, x0 + 0.3 + i * 2.0)
    return channel


def resistor(x, y_top, segments, body):
    """Serpentine res_high_po; returns the x of its two open ends, both at the top."""
    # Magic takes each segment's length from the 66/13 marker, which runs from cut to cut.
    height = 2 * RES_HEAD + body
    for i in range(segments):
        left = x + i * RES_PITCH
        center = left + RES_W / 2
        box("poly", left, y_top, left + RES_W, y_top - height)
        box("polyres", left, y_top - RES_HEAD, left + RES_W, y_top - RES_HEAD - body)
        for head_top in (y_top - 0.08, y_top - RES_HEAD - body):
            box("licon", center - 0.095, head_top, center + 0.095, head_top - 2.0)
            box("li", left, head_top, left + RES_W, head_top - 2.0)
        if i + 1 < segments:
            head_top = y_top - 0.08 if i % 2 else y_top - RES_HEAD - body
            box("li", left, head_top, left + RES_PITCH + RES_W, head_top - 2.0)
    right = x + (segments - 1) * RES_PITCH + RES_W
    box("rpm", x - 0.2, y_top + 0.2, right + 0.2, y_top - height - 0.2)
    box("psdm", x - 0.2, y_top + 0.2, right + 0.2, y_top - height - 0.2)
    box("npc", x - 0.1, y_top + 0.1, right + 0.1, y_top - height - 0.1)
    ends = []
    for center in (x + RES_W / 2, right - RES_W / 2):
        cuts("mcon", center - 0.085, y_top - 2.0, center + 0.085, y_top - 0.08, 0.17, 0.19)
        ends.append(center)
    return ends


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
tails = row(X0, tap_y + PITCH + 0.08, tail_row, ["nbias", "vss"], ["vss", "sp", "sn", "nbias"], "nsdm")

body = round(RDEG_L / RDEG_SEGMENTS, 3)
res_height = 2 * RES_HEAD + body
pair_top = tap_y + 1.2 + res_height - 0.13
pair_gap = max(0.5, pair_top - pair_finger - (tails["next"] + 2 * PITCH + 0.16 + 0.5))
pair = row(X0, tails["next"], pair_row, ["vth", "vthref", "vss"], ["vss", "sp", "sn", "cmpp", "cmpn"],
           "nsdm", gap=pair_gap)

# Each cut adds two contact heads of about 0.9 kohm, so the resistor stands in few long
# segments beside the tails, from the bottom tap up to the pair's top.
res_x = max(tails["right"], pair["right"]) + 1.6
res_ends = resistor(res_x, pair["diff_top"] + 0.13, RDEG_SEGMENTS, body)
for center, net in zip(res_ends, ["sp", "sn"]):
    stripe(center, pair["diff_top"] + 0.13 - 2.1, pair["strips"][net] + 0.16)
    bus_via(pair["strips"], net, center)

# p side, one n-well tied to vdd
upper_tap_y = pair["next"] + 0.1
well_tap_y = upper_tap_y + 1.0
sources = row(X0, well_tap_y + PITCH + 0.08, source_row, ["ib", "vdd"], ["vdd", "cmpp", "cmpn"], "psdm")
mirrors = row(X0, sources["next"], mirror_row, ["ib"], ["vdd", "nbias", "ib"], "psdm")
top_tap_y = mirrors["next"] + 0.1

right = max(tails["right"], res_x + RDEG_SEGMENTS * RES_PITCH, sources["right"], mirrors["right"])
bottom_tap = tap_strip(X0, right, tap_y, "psdm", "vss")
upper_tap = tap_strip(X0, right, upper_tap_y, "psdm", "vss")
well_tap = tap_strip(X0, right, well_tap_y, "nsdm", "vdd")
top_tap = tap_strip(X0, right, top_tap_y, "nsdm", "vdd")
box("nwell", X0 - 0.6, well_tap_y - 0.6, right + 0.6, top_tap_y + 0.6)

connector(connector_x["vss"], "vss", [bottom_tap, tails["gates"], tails["strips"], pair["gates"],
                                       pair["strips"], upper_tap])
connector(connector_x["nbias"], "nbias", [tails["gates"], tails["strips"], mirrors["strips"]])
connector(connector_x["sp"], "sp", [tails["strips"], pair["strips"]])
connector(connector_x["sn"], "sn", [tails["strips"], pair["strips"]])
connector(connector_x["cmpp"], "cmpp", [pair["strips"], sources["strips"]])
connector(connector_x["cmpn"], "cmpn", [pair["strips"], sources["strips"]])
connector(connector_x["ib"], "ib", [sources["gates"], mirrors["gates"], mirrors["strips"]])
connector(connector_x["vdd"], "vdd", [well_tap, sources["gates"], sources["strips"], mirrors["strips"], top_tap])
draw_buses()

# ports
for net, y in [("vth", pair["gates"]["vth"]), ("vthref", pair["gates"]["vthref"]),
               ("cmpp", pair["strips"]["cmpp"]), ("cmpn", pair["strips"]["cmpn"]),
               ("ib", mirrors["strips"]["ib"]), ("vdd", top_tap_y), ("vss", tap_y)]:
    label("met2_label", buses[(y, net)][0], y, net)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/gasdpet_thresh.gds")
