# gasdpet_blr layout
from draw import *


def draw_blr():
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
    nd = mos(nb["x1"] + 1.0, y, DOWN[0], DOWN[1], [("n4", "bottom"), ("low", "bottom")], ["vss", "vb", "vss"],
             "vss", kind="n", extend={"vss": Y_RAIL})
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
    label("met1", nd["buses"]["low"][0], nd["buses"]["low"][2], "low")
    label("met4", vb_x, 70.0, "vb")


new_cell("gasdpet_blr")
draw_blr()
save("gasdpet_blr")
