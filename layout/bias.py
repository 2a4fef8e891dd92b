# gasdpet_bias layout
from draw import *


def pad(x, y):
    """Li up to met2 at one point of a resistor head."""
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via1(x, y)


def draw_bias():
    # schematic sizes; each unit is drawn as two fingers of half its width
    UNIT_W, UNIT_L = 4.0, 2.0
    RES_L = 46.0
    CAP = 50.0

    # connectors, left of the row
    connector_x = {"vss": 0.4, "ibias": 1.1}
    X0 = 2.4

    # Diode units and copies share one diffusion, every unit a drain between two
    # fingers. The diode units sit a third of the way in from each end, so their
    # centroid is the row's, and every copy has a diode unit or a dummy beside it.
    order = ["ib_pa", "ib_sh", "ibias", "ib_blr", "ib_th", "ibias", "ib_cmp", "ib_mon"]
    strips, gates = ["vss", "vss"], ["vss"]
    for drain in order:
        strips += [drain, "vss"]
        gates += ["ibias", "ibias"]
    strips.append("vss")
    gates.append("vss")
    outputs = [net for net in order if net != "ibias"]

    tap_y = 0.5
    mirror = row(X0, tap_y + PITCH + 0.08, [(UNIT_W / 2, UNIT_L, strips, gates)], ["ibias", "vss"],
                 ["vss", "ibias"] + outputs, "nsdm")

    # divider, dummy t b b t dummy: t is xrtop1 and xrtop2, b is xrbot1 and xrbot2
    height = 2 * RES_HEAD + RES_L
    res_x = X0 + 0.5
    res_y = mirror["next"] + 1.0
    res_top = res_y + height
    names = ["dummy", "t", "b", "b", "t", "dummy"]
    xs = [res_x + i * RES_PITCH + RES_W / 2 for i in range(len(names))]
    for cx in xs:
        box("poly", cx - RES_W / 2, res_y, cx + RES_W / 2, res_top)
        box("polyres", cx - RES_W / 2, res_y + RES_HEAD, cx + RES_W / 2, res_top - RES_HEAD)
        for low, high in ((res_y, res_y + RES_HEAD), (res_top - RES_HEAD, res_top)):
            inner = high - 0.08 if low == res_y else low + 0.08
            outer = inner - 2.0 if low == res_y else inner + 2.0
            box("licon", cx - 0.095, inner, cx + 0.095, outer)
            box("li", cx - RES_W / 2, low, cx + RES_W / 2, high)
    res_right = xs[-1] + RES_W / 2
    box("rpm", res_x - 0.2, res_y - 0.2, res_right + 0.2, res_top + 0.2)
    box("psdm", res_x - 0.2, res_y - 0.2, res_right + 0.2, res_top + 0.2)
    box("npc", res_x - 0.1, res_y - 0.1, res_right + 0.1, res_top + 0.1)
    dummy_left, t1, b1, b2, t2, dummy_right = xs

    # contact heights in the heads
    top_high, top_mid, top_low = res_top - 0.3, res_top - 0.95, res_top - 1.6
    bottom_low = res_y + 0.3

    # bottoms: b1 to b2 in li (bot_mid), t1 to t2 in met1 over them (top_mid)
    box("li", b1 - RES_W / 2, res_y, b2 + RES_W / 2, res_y + RES_HEAD)
    for cx in (t1, t2):
        box("mcon", cx - 0.085, bottom_low - 0.085, cx + 0.085, bottom_low + 0.085)
    hline("met1", t1, t2, bottom_low, M1)

    # dummies shorted by met1 down their length, both on vss
    for cx in (dummy_left, dummy_right):
        for cy in (bottom_low, top_mid):
            box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box("met1", cx - 0.16, bottom_low - 0.16, cx + 0.16, top_mid + 0.16)

    # tops: vocm on b1 and t2 joined in met2, vss on b2 over to the right dummy, vdd up from t1
    pad(b1, top_high)
    pad(t2, top_high)
    hline("met2", b1, t2, top_high, M2)
    pad(b2, top_mid)
    via1(dummy_right, top_mid)
    hline("met2", b2, dummy_right, top_mid, M2)
    pad(t1, top_low)
    rail_y = res_top + 1.0
    vline("met2", t1, top_low, rail_y, M2)
    hline("met2", connector_x["vss"], t1, rail_y, M2)

    # vocm filter, bottom plate on vss
    cap_x = res_right + 2.5
    cap_y = res_top - CAP
    box("met3", cap_x - 0.5, cap_y - 0.5, cap_x + CAP + 0.5, cap_y + CAP + 0.5)
    mim(cap_x, cap_y, CAP, CAP)

    # vocm from t2 up and over onto the top plate, clear of the bottom plate
    right = cap_x + CAP + 0.5
    drop_x, drop_y = cap_x + 2.0, cap_y + CAP + 0.5 + 2.0
    vline("met2", t2, top_high, drop_y, M2)
    hline("met2", t2, drop_x, drop_y, M2)
    stack(drop_x, drop_y, 2, 4)
    vline("met4", drop_x, drop_y, cap_y + CAP - 1.0, M4)

    # right dummy and the bottom plate
    link_x = dummy_right + 1.0
    hline("met1", dummy_right, link_x, bottom_low + 1.0, M1)
    stack(link_x, bottom_low + 1.0, 1, 3)
    hline("met3", link_x, cap_x, bottom_low + 1.0, M3)

    # substrate tap across the whole cell; the bottom plate comes down to it
    tap = tap_strip(X0, right, tap_y, "psdm", "vss")
    plate_drop = right - 3.0
    box("met3", plate_drop - 1.5, tap_y - 0.25, plate_drop + 1.5, cap_y)
    for x in (plate_drop - 1.0, plate_drop, plate_drop + 1.0):
        extend_bus(tap, "vss", x)
        via2(x, tap_y)

    # left dummy to the vss connector
    hline("met1", connector_x["vss"], dummy_left, bottom_low, M1)
    hline("met1", connector_x["vss"], dummy_left, top_mid, M1)
    vline("met1", connector_x["vss"], tap_y, top_mid, STRIPE)

    connector(connector_x["vss"], "vss", [tap, mirror["gates"], mirror["strips"]])
    connector(connector_x["ibias"], "ibias", [mirror["gates"], mirror["strips"]])
    for net in outputs:
        extend_bus(mirror["strips"], net, mirror["right"])
    draw_buses()

    # ports
    for net in outputs + ["ibias"]:
        y = mirror["strips"][net]
        label("met2", buses[(y, net)][1], y, net)
    label("met2", connector_x["vss"] + 1.0, rail_y, "vdd")
    label("met2", drop_x, drop_y, "vocm")
    label("met2", X0 + 1.0, tap_y, "vss")


new_cell("gasdpet_bias")
draw_bias()
save("gasdpet_bias")
