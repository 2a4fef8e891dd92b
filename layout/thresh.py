# gasdpet_thresh layout
from draw import *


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


new_cell("gasdpet_thresh")
draw_thresh()
save("gasdpet_thresh")
