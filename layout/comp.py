# gasdpet_comp layout
from draw import *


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
    TIMER_P = (1, 3, 1)
    NOK_N, NOK_P = (0.42, 0.15, 1), (0.84, 0.15, 1)
    DET_N, DET_P = (3, 4, 3), (1.95, 4, 3)
    OK_RESET = (2, 0.15, 2)
    NOR_P, NOR_N = (4, 0.15, 2), (1, 0.15, 1)
    CAP_W, CAP_L = 32.0, 32.0
    DET_TOP_L, DET_BOTTOM_L, HOLD_L = 150.0, 180.0, 165.0
    DET_BODY, HOLD_BODY = 15.0, 16.5

    # connector columns, the fast nets nearest the rows; nets in one column do not overlap
    COLUMNS = [["out2", "a"], ["f", "cmpp"], ["hit", "b"], ["c", "pn"], ["d1", "cmpn"], ["e", "pp"],
               ["d2"], ["sense", "ptail"], ["nok", "ib"], ["hyst", "tail"], ["low"], ["lowb"], ["ok"], ["hystref"],
               ["vdd"], ["vss"]]
    X0 = 0.4 + len(COLUMNS) * 0.7 + 0.6
    connector_x = {net: X0 - 0.6 - 0.35 - i * 0.7 for i, nets in enumerate(COLUMNS) for net in nets}

    # slow n side: hysteresis mirror and the timer's n devices
    slow_row = [fingers(*HYSTDIODE, "vss", "hystref", "hystref"), fingers(*HYST, "vss", "hyst", "hystref"),
                (NOK_N[0], NOK_N[1], ["vss", "nokx", "nok"], ["lowb", "ok"]), fingers(*NOK_N, "vss", "lowb", "low"),
                fingers(*OK_RESET, "vss", "ok", "low"), fingers(*DET_N, "vss", "low", "sense")]
    bottom_tap_y = 0.5
    slow = row(X0, bottom_tap_y + PITCH + 0.08, slow_row, ["hystref", "sense", "low", "ok", "lowb"],
               ["vss", "hystref", "hyst", "low", "ok", "nok", "nokx", "lowb"], "nsdm")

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
                  fingers(*STAGE_COPY, "vdd", "out2", "e", mirror=True), fingers(*NOK_P, "vdd", "nok", "ok"),
                  fingers(*NOK_P, "vdd", "nok", "lowb"), fingers(*NOK_P, "vdd", "lowb", "low")]
    fast_p = row(X0, low_well_tap_y + PITCH + 0.08, fast_p_row, ["c", "d1", "e", "ok", "out2", "nok", "lowb", "low"],
                 ["out2", "vdd", "d1", "f", "hit", "c", "nor1", "e", "d2", "nok", "lowb"], "psdm", stub=0.8)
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
                  fingers(*TIMER_P, "vdd", "ok", "ib"), fingers(*DET_P, "vdd", "low", "vss")]
    sources = row(X0, high_well_tap_y + PITCH + 0.08, source_row, ["ib", "vss"],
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
                                           loads["strips"], pre["strips"], sources["gates"]])
    connector(connector_x["vdd"], "vdd", [fast_n["strips"], low_well_tap, fast_p["strips"], low_well_top,
                                           high_well_tap, sources["strips"], high_well_top])
    connector(connector_x["hystref"], "hystref", [slow["gates"], slow["strips"], sources["strips"]])
    connector(connector_x["ok"], "ok", [slow["gates"], slow["strips"], fast_p["gates"], sources["strips"]])
    connector(connector_x["low"], "low", [slow["gates"], slow["strips"], fast_p["gates"], sources["strips"]])
    connector(connector_x["lowb"], "lowb", [slow["gates"], slow["strips"], fast_p["gates"], fast_p["strips"]])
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
                         ("ib", sources["gates"]), ("vdd", high_well_top), ("vss", bottom_tap),
                         ("low", slow["strips"])]:
        y = channel[net]
        label("met2", buses[(y, net)][0], y, net)


new_cell("gasdpet_comp")
draw_comp()
save("gasdpet_comp")
