# gasdpet_monitor layout
from draw import *


def draw_monitor():
    # schematic sizes: total w, l and fingers
    REF = (10, 0.5, 2)
    SOURCE = (350, 0.5, 70)
    FOLLOW = (320, 0.35, 64)
    finger = SOURCE[0] / SOURCE[2]
    assert REF[0] / REF[2] == finger and REF[1] == SOURCE[1]

    # heights, from the substrate tap up
    Y_SUB = 0.5
    Y_MON_TAP = Y_SUB + 0.205 + 1.0 + WELL + 0.205
    Y_FOLLOW = Y_MON_TAP + 0.205 + 0.7
    Y_SOURCE = Y_FOLLOW + FOLLOW[0] / FOLLOW[2] + 2 * WELL + WELL_SPACE
    Y_VDD = Y_SOURCE + finger + 1.0

    # source and reference, one diffusion in the vdd well; the reference's two
    # fingers share the middle drain
    units = SOURCE[2] // 2
    drains = ["mon"] * (units // 2) + ["ib"] + ["mon"] * (units - units // 2)
    strips = ["vdd", "vdd"]
    for drain in drains:
        strips += [drain, "vdd"]
    strips.append("vdd")
    gates = [(None, "bottom")] + [("ib", "bottom")] * (2 * len(drains)) + [(None, "bottom")]
    ib_bus_y = Y_SOURCE - HEAD_GAP - HEAD / 2
    X0 = 0.5
    source = mos(X0, Y_SOURCE, finger, SOURCE[1], gates, strips, "vdd",
                 tracks={"mon": 2.5}, extend={"vdd": Y_VDD, "ib": ib_bus_y})
    right = source["x1"]

    # follower in its own well on mon, centred under the sources
    strips = ["mon"] + ["mon", "vss"] * (FOLLOW[2] // 2) + ["mon", "mon"]
    gates = [(None, "top")] + [("in", "top")] * FOLLOW[2] + [(None, "top")]
    width = 2 * (SD + TAP_GAP) + len(strips) * SD + len(gates) * FOLLOW[1]
    follow_x = round((X0 + right - width) / 2 / 0.005) * 0.005
    follow = mos(follow_x, Y_FOLLOW, FOLLOW[0] / FOLLOW[2], FOLLOW[1], gates, strips, "mon",
                 tracks={"mon": 1.5, "vss": 3.5})

    # The follower row is 47 um long, so its well gets a tap along the bottom as
    # well as the end taps (latch-up, 15 um).
    long_tap(follow["x0"], follow["x1"], Y_MON_TAP, "nsdm")
    for x in follow["taps"]:
        vline("met1", x, Y_MON_TAP, follow["y0"] + 1.0, 0.26)
    box("nwell", follow["x0"] - WELL, Y_MON_TAP - 0.205 - WELL, follow["x1"] + WELL, follow["y1"] + WELL)
    box("nwell", source["x0"] - WELL, source["y0"] - WELL, source["x1"] + WELL, Y_VDD + 0.205 + WELL)
    long_tap(source["x0"], source["x1"], Y_VDD, "nsdm")
    box("lvtn", source["x0"] - 0.2, follow["y0"] - 0.9, source["x1"] + 0.2, source["y1"] + 0.9)

    # mon up from the follower's sources to the source row's drains
    for i in range(5):
        x = follow["strips"][1 + 16 * i]
        link(x, follow["tracks"]["mon"][2], source["tracks"]["mon"][2])

    # follower drains down to the substrate tap
    long_tap(X0, right, Y_SUB, "psdm")
    for i in range(4):
        x = follow["strips"][4 + 16 * i]
        link(x, follow["tracks"]["vss"][2], Y_SUB, 2, 1)

    # ports
    label("met1", follow["buses"]["in"][0] + 1.0, follow["buses"]["in"][2], "in")
    label("met2", source["tracks"]["mon"][0], source["tracks"]["mon"][2], "mon")
    label("met1", source["buses"]["ib"][0] + 1.0, source["buses"]["ib"][2], "ib")
    label("met1", X0 + 1.0, Y_VDD, "vdd")
    label("met1", X0 + 1.0, Y_SUB, "vss")


new_cell("gasdpet_monitor")
draw_monitor()
save("gasdpet_monitor")
