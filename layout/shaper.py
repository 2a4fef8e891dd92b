# gasdpet_shaper layout
from draw import *


def draw_shaper(channel_width):
    """Draws the cell around a channel of met3 trunks channel_width wide; returns the width it needs."""
    new_cell("gasdpet_shaper")
    pins = {}

    def pin(net, x, y, side):
        """A met2 run at y from x into the channel; side is the side of the channel x is on."""
        pins.setdefault(net, []).append((x, y, side))

    def fingered(tokens, start):
        """Gates and strips of a row of fingers; a token is a device (gate, side, source, drain) or a
        dummy ("x", side), whose strips and gate are the strip it starts on."""
        gates, strips = [], [start]
        for token in tokens:
            if token[0] == "x":
                gates.append((None, token[1]))
                strips.append(strips[-1])
                continue
            gate, side, source, drain = token
            assert strips[-1] in (source, drain), (token, strips[-1])
            gates.append((gate, side))
            strips.append(drain if strips[-1] == source else source)
        return gates, strips

    def width_of(count, l):
        return 2 * (SD + TAP_GAP) + (count + 1) * SD + count * l

    def device(side, x_edge, y, w, l, tokens, start, tap, kind, tracks, extend=None, exits=()):
        """A fingered device flush against x_edge (its channel-side edge), with each track and
        each gate bus in exits run out into the channel."""
        gates, strips = fingered(tokens, start)
        size = width_of(len(gates), l)
        x = x_edge - size if side == "left" else x_edge
        made = mos(x, y, w, l, gates, strips, tap, kind, tracks, extend)
        out = made["x1"] if side == "left" else made["x0"]
        for net, (x0, x1, ty) in made["tracks"].items():
            hline("met2", x0, out, ty, M2)
            pin(net, out, ty, side)
        for net in exits:
            x0, x1, by = made["buses"][net]
            stub = out + 0.3 if side == "left" else out - 0.3
            hline("met1", x0 if side == "left" else x1, stub, by, M1)
            via1(stub, by)
            pin(net, stub, by, side)
        return made

    def tap_exit(net, x0, x1, y, side):
        stub = x1 + 0.3 if side == "left" else x0 - 0.3
        hline("met1", x1 if side == "left" else x0, stub, y, 0.4)
        via1(stub, y)
        pin(net, stub, y, side)

    def dev(gate, side, source, drain):
        return (gate, side, source, drain)

    DUMMY_TOP, DUMMY_BOTTOM = ("x", "top"), ("x", "bottom")

    channel_left = 0.0
    channel_right = channel_width
    left_edge = channel_left - 1.0
    right_edge = channel_right + 1.0

    # p side, left of the channel, from the bottom up
    y = 1.0

    # common-mode pair, ABBA, xmcs on top and xmcr below
    cms_a = dev("cms", "top", "cmt", "cmd")
    cmr_b = dev("vocm", "bottom", "cmt", "vcmfb")
    tokens = [DUMMY_BOTTOM] + ([cms_a] * 2 + [cmr_b] * 4 + [cms_a] * 2) * 6 + [DUMMY_BOTTOM]
    well_bottom = y - 0.6 - WELL
    cmfb = device("left", left_edge, y, 4.0, 0.5, tokens, "cmt", "vdd", "p",
                  {"cmt": 0.45, "cmd": 2.0, "vcmfb": 3.55}, exits=("cms", "vocm"))
    y = cmfb["y1"] + 0.6 + 0.9
    tap_y = y
    long_tap(cmfb["x0"], cmfb["x1"], tap_y, "nsdm")
    tap_exit("vdd", cmfb["x0"], cmfb["x1"], tap_y, "left")
    y = tap_y + 0.33 + 1.2

    # mirror row: xmbn, the followers' sources interdigitated with xmct in the middle, xmbcn
    def vbp(drain):
        return dev("vbp", "bottom", "vdd", drain)

    follow_pairs = [vbp("fin")] * 2 + [vbp("fref")] * 2
    tokens = ([DUMMY_BOTTOM, vbp("vbn")] + follow_pairs * 5 + [vbp("cmt")] * 4 + follow_pairs[::-1] * 5
              + [vbp("vcn"), DUMMY_BOTTOM])
    mirror = device("left", left_edge, y, 8.0, 0.5, tokens, "vbn", "vdd", "p",
                    {"vdd": 0.5, "fin": 1.7, "fref": 2.9, "cmt": 4.1, "vbn": 5.3, "vcn": 6.5},
                    extend={"vdd": y + 8.0 + 0.9}, exits=("vbp",))
    # xmref beside it, its tracks clear of the mirror's
    ref_tokens = [DUMMY_TOP, dev("ib", "top", "vdd", "ib"), DUMMY_TOP]
    reference = device("left", mirror["x0"] - 0.8, y, 8.0, 0.5, ref_tokens, "ib", "vdd", "p",
                       {"vdd": 0.5, "ib": 7.4}, extend={"ib": y + 8.0 + HEAD_GAP + HEAD / 2})
    y = mirror["y1"] + 0.9
    long_tap(mirror["x0"], mirror["x1"], y, "nsdm")
    y += 0.33 + 1.2

    # folding sources, xmsp and xmsn interdigitated
    fold_p = dev("vbp", "bottom", "vdd", "foldp")
    fold_n = dev("vbp", "bottom", "vdd", "foldn")
    tokens = [DUMMY_BOTTOM, fold_p] + ([fold_n] * 2 + [fold_p] * 2) * 20 + [fold_n, DUMMY_BOTTOM]
    fold = device("left", left_edge, y, 8.0, 0.5, tokens, "foldp", "vdd", "p",
                  {"foldp": 2.0, "foldn": 5.0}, extend={"vdd": y + 8.0 + 0.9}, exits=("vbp",))
    y = fold["y1"] + 0.9
    long_tap(fold["x0"], fold["x1"], y, "nsdm")
    tap_exit("vdd", fold["x0"], fold["x1"], y, "left")
    y += 0.33 + 1.2

    # PMOS cascodes, one island each, and the cascode gate diode
    casc_p = device("left", left_edge, y, 5.0, 0.5, [dev("vcp", "bottom", "foldp", "outp")] * 12, "foldp",
                    "vdd", "p", {"foldp": 0.5, "outp": 1.6}, exits=("vcp",))
    casc_n = device("left", casc_p["x0"] - 0.8, y, 5.0, 0.5, [dev("vcp", "bottom", "foldn", "outn")] * 12,
                    "foldn", "vdd", "p", {"foldn": 2.7, "outn": 3.8})
    hline("met1", casc_n["buses"]["vcp"][0], casc_p["buses"]["vcp"][1], casc_p["buses"]["vcp"][2], M1)
    diode_cp = device("left", casc_n["x0"] - 0.8, y + 3.2, 1.8, 1.0, [dev("vcp", "top", "vdd", "vcp")], "vdd",
                      "vdd", "p", {"vdd": 1.4}, extend={"vcp": y + 3.2 + 1.8 + HEAD_GAP + HEAD / 2},
                      exits=("vcp",))
    y = max(casc_p["y1"], diode_cp["y1"] + HEAD_GAP + HEAD) + 0.6
    p_well_top = y + 0.5
    box("nwell", fold["x0"] - WELL, well_bottom, left_edge + WELL, p_well_top)
    box("lvtn", fold["x0"] - 0.2, well_bottom + 0.3, left_edge + 0.2, p_well_top - 0.3)

    # followers, each in its own n-well tied to its source
    y = p_well_top + WELL_SPACE + WELL + 0.6
    follower_i = device("left", left_edge, y, 5.0, 0.35, [dev("in", "bottom", "fin", "vss")] * 12, "fin",
                        "fin", "p", {"vss": 0.5, "fin": 1.7}, exits=("in",))
    follower_r = device("left", follower_i["x0"] - 2 * WELL - WELL_SPACE, y, 5.0, 0.35,
                        [dev("ref", "top", "fref", "vss")] * 12, "fref", "fref", "p", {"vss": 0.5, "fref": 2.9},
                        exits=("ref",))
    for made in (follower_i, follower_r):
        box("nwell", made["x0"] - WELL, y - 0.6 - WELL, made["x1"] + WELL, made["y1"] + 0.6 + WELL)
        box("lvtn", made["x0"] - 0.2, y - 0.6 - 0.3, made["x1"] + 0.2, made["y1"] + 0.6 + 0.3)
    left_top = follower_i["y1"] + 0.6 + WELL

    # n side, right of the channel, from the bottom up
    y = 1.0
    bias_tokens = [DUMMY_TOP, dev("vbn", "top", "vss", "vbn"), dev("vbnf", "bottom", "vss", "vcp"),
                   DUMMY_BOTTOM]
    bias = device("right", right_edge, y, 4.5, 0.5, bias_tokens, "vbn", "vss", "n",
                  {"vss": 0.5, "vcp": 2.0}, extend={"vbn": y + 4.5 + HEAD_GAP + HEAD / 2},
                  exits=("vbn", "vbnf"))
    diode_cn = device("right", bias["x1"] + 0.8, y + 2.5, 1.0, 4.0, [dev("vcn", "top", "vss", "vcn")], "vss",
                      "vss", "n", {"vss": 0.5}, extend={"vcn": y + 2.5 + 1.0 + HEAD_GAP + HEAD / 2},
                      exits=("vcn",))
    y = bias["y1"] + HEAD_GAP + HEAD + 1.2

    # common-mode sinks: xmkcp and xmkcn interdigitated, then the two diodes
    kcp = dev("vcmfb", "bottom", "vss", "botp")
    kcn = dev("vcmfb", "bottom", "vss", "botn")
    tokens = [DUMMY_BOTTOM, kcn] + [kcp] * 2 + [kcn] * 2 + [kcp] * 2 + [kcn] * 2 + [kcp, DUMMY_BOTTOM]
    sinks_cm = device("right", right_edge, y, 3.0, 0.5, tokens, "botn", "vss", "n",
                      {"vss": 0.4, "botp": 1.4, "botn": 2.4}, exits=("vcmfb",))
    diodes = device("right", sinks_cm["x1"] + 0.8, y, 3.0, 0.5,
                    [DUMMY_BOTTOM, dev("vcmfb", "bottom", "vss", "vcmfb"), dev("cmd", "top", "vss", "cmd"),
                     DUMMY_TOP], "vcmfb", "vss", "n", {"vss": 0.4},
                    extend={"vcmfb": y - HEAD_GAP - HEAD / 2, "cmd": y + 3.0 + HEAD_GAP + HEAD / 2},
                    exits=("vcmfb", "cmd"))
    y = diodes["y1"] + HEAD_GAP + HEAD + 1.2

    # tail and bottom sinks on vbnf, xmkp and xmkn interdigitated in the middle
    tail = dev("vbnf", "bottom", "vss", "tail")
    kp = dev("vbnf", "bottom", "vss", "botp")
    kn = dev("vbnf", "bottom", "vss", "botn")
    tokens = ([DUMMY_BOTTOM] + [tail] * 30 + [kp] * 2 + [kn] * 2 + [kp] * 2 + [kn] * 2 + [kp] * 2 + [kn] * 2
              + [tail] * 30 + [DUMMY_BOTTOM])
    sinks = device("right", right_edge, y, 3.0, 0.5, tokens, "vss", "vss", "n",
                   {"tail": 0.4, "botp": 1.4, "botn": 2.4}, extend={"vss": y + 3.0 + 0.9}, exits=("vbnf",))
    y = sinks["y1"] + 0.9
    long_tap(sinks["x0"], sinks["x1"], y, "psdm")
    tap_exit("vss", sinks["x0"], sinks["x1"], y, "right")
    y += 0.33 + 1.2

    # NMOS cascodes
    casc_np = device("right", right_edge, y, 4.0, 0.3, [dev("vcn", "bottom", "botp", "outp")] * 4, "botp",
                     "vss", "n", {"outp": 0.5, "botp": 1.5}, exits=("vcn",))
    casc_nn = device("right", casc_np["x1"] + 0.8, y, 4.0, 0.3, [dev("vcn", "bottom", "botn", "outn")] * 4,
                     "botn", "vss", "n", {"outn": 2.5, "botn": 3.5})
    hline("met1", casc_np["buses"]["vcn"][0], casc_nn["buses"]["vcn"][1], casc_np["buses"]["vcn"][2], M1)
    y = casc_np["y1"] + 0.6 + 1.2

    # input pair, ABBA five times, xmip on top and xmin below
    pair_a = dev("sump", "top", "tail", "foldp")
    pair_b = dev("sumn", "bottom", "tail", "foldn")
    tokens = [DUMMY_BOTTOM] + ([pair_a] * 2 + [pair_b] * 4 + [pair_a] * 2) * 5 + [DUMMY_BOTTOM]
    pair = device("right", right_edge, y, 5.0, 0.3, tokens, "tail", "vss", "n",
                  {"tail": 0.5, "foldp": 2.1, "foldn": 3.7}, exits=("sump", "sumn"))
    right_top = pair["y1"] + 0.6

    # MIM keep-outs: via2 0.1 um from capm, other met3 1.34 um from capm and 1.2 um from a bottom plate
    MIM_BIG, MIM_C1 = 45.0, 38.6
    PLATE_SPACE = 1.5

    def tongue_stack(net, x, y, side):
        via3(x, y)
        via2(x, y)
        pin(net, x, y, side)

    # bias filter capacitors over the rows; each bottom plate reaches 1.5 um past
    # its capm on the far side, where vias take it down to the rail under it
    cfp = (channel_left - 1.5 - MIM_BIG, 0.9)
    box("met3", cfp[0] - 1.5, cfp[1] - 0.5, cfp[0] + MIM_BIG + 0.5, cfp[1] + MIM_BIG + 0.5)
    mim(cfp[0], cfp[1], MIM_BIG, MIM_BIG)
    fold_tap_y = fold["y1"] + 0.9
    stack(cfp[0] - 0.8, fold_tap_y, 1, 3)

    res_left = channel_right + 12.5
    cfn = (res_left + 0.5, 0.9)
    box("met3", res_left, cfn[1] - 0.5, cfn[0] + MIM_BIG + 1.5, cfn[1] + MIM_BIG + 0.5)
    mim(cfn[0], cfn[1], MIM_BIG, MIM_BIG)
    sinks_tap_y = sinks["y1"] + 0.9
    assert sinks["x1"] > cfn[0] + MIM_BIG + 1.5
    stack(cfn[0] + MIM_BIG + 0.8, sinks_tap_y, 1, 3)

    # resistors right of the channel, standing on one line
    # Their ends escape up and down in met2, the nearest first, so no two escapes
    # cross. The groups grow taller away from the channel, so each escapes just
    # above its own top, and the ends on sump, sumn, outp and outn are at the
    # bottom, near the pair. The two sides of each pair are spread, and so are
    # their escapes, because fbp, fbn, cmsp and cmsn are outp and outn in the
    # channel and their coupling slowed the peaking.
    ESCAPE = 1.3
    groups = [(8.0, "pn", {"p": ("cmpp", "outp"), "n": ("cmpn", "outn")}, 1.6),
              (11.8, "ir", {"i": ("fin", "sumn"), "r": ("fref", "sump")}, 1.6),
              (25.55, "pn", {"p": ("fbp", "sump"), "n": ("fbn", "sumn")}, 1.6),
              (31.0, "pppnnn", {"p": ("cmsp", "cms"), "n": ("cmsn", "cms")}, RES_PITCH),
              (31.25, "p" * 16 + "n" * 16, {"p": ("ib", "vbp"), "n": ("vbn", "vbnf")}, RES_PITCH)]
    bottom_count = sum(order.count(name) % 2 for _, order, nets, _ in groups for name in nets)
    res_bottom = right_top + 1.3 + ESCAPE * (bottom_count - 1) + 0.6
    x = res_left + 0.2
    ups, downs = [], []
    for body, order, nets, pitch in groups:
        made = resistors(x, res_bottom, RES_W, body, order, pitch)
        height = 2 * RES_HEAD + body
        for name, ends in made["ends"].items():
            for (px, py), net in zip(ends, nets[name]):
                via1(px, py)
                if py > res_bottom + height / 2:
                    ups.append((px, py, net, res_bottom + height))
                else:
                    downs.append((px, py, net))
        x = made["x1"] + 1.5
    ups.sort()
    downs.sort()
    # The upward escapes cross the small capacitors, whose bottom plates are all
    # outputs. An escape keeps 1 um off the plates of the other side and 2.6 um
    # from an escape of the other side, because in the channel either couples
    # outp to outn. The stacking order below and the closer bias escapes keep
    # the band no taller than the pole-zero capacitors on the left.
    small_caps = ((5.6, "sumn", "fbn"), (5.6, "sump", "fbp"), (7.0, "cms", "cmsn"), (7.0, "cms", "cmsp"))
    branch = {"cmpp": "p", "fref": "p", "fbp": "p", "cmsp": "p", "cmpn": "n", "fin": "n", "fbn": "n", "cmsn": "n"}
    small_pins, plates, y = [], [], res_bottom + 0.5
    for size, _, bottom_net in small_caps:
        small_pins += [y + 0.5 + size / 2 - 1.2, y + 0.5 + size / 2 + 1.2]
        plates.append((y - 1.0, y + size + 2.0, branch[bottom_net]))
        y += size + 1.0 + PLATE_SPACE

    def crossing(net, height):
        return any(abs(height - other) < 0.6 for other in small_pins) or any(
            low < height < high and net in branch and plate_branch != branch[net] for low, high, plate_branch in plates)

    top_escape, last = res_bottom, None
    for px, py, net, group_top in ups:
        if net in branch and last in branch and branch[last] != branch[net]:
            apart = 2 * ESCAPE
        elif net in branch or last in branch:
            apart = ESCAPE
        else:
            apart = 0.9
        top_escape = max(top_escape + apart, group_top + 0.8)
        last = net
        while crossing(net, top_escape):
            top_escape += 0.1
        vline("met2", px, py, top_escape, 0.3)
        pin(net, px, top_escape, "right")
    for i, (px, py, net) in enumerate(downs):
        escape = res_bottom - 0.8 - ESCAPE * i
        vline("met2", px, py, escape, 0.3)
        pin(net, px, escape, "right")
    right_band_top = top_escape

    # cfn's top plate up over the resistors to a stack above the escapes
    top_x = cfn[0] + MIM_BIG - 3.0
    stack_y = right_band_top + 1.0
    vline("met4", top_x, cfn[1] + MIM_BIG - 1.0, stack_y, 1.0)
    tongue_stack("vbnf", top_x, stack_y, "right")

    # small capacitors between the channel and the resistors, one above another
    stack_x = channel_right + 0.45
    small_x = stack_x + 0.25 + PLATE_SPACE
    y = res_bottom + 0.5
    for size, top_net, bottom_net in small_caps:
        box("met3", small_x, y, small_x + size + 1.0, y + size + 1.0)
        mim_frame(small_x + 0.5, y + 0.5, size, size)
        middle = y + 0.5 + size / 2
        hline("met4", stack_x, small_x + 1.5, middle - 1.2, 1.0)
        tongue_stack(top_net, stack_x, middle - 1.2, "right")
        hline("met3", stack_x, small_x + 0.5, middle + 1.2, 0.5)
        via2(stack_x, middle + 1.2)
        pin(bottom_net, stack_x, middle + 1.2, "right")
        y += size + 1.0 + PLATE_SPACE
    assert y - PLATE_SPACE < right_band_top, (y, right_band_top)
    assert small_x + max(size for size, _, _ in small_caps) + 1.0 + 0.3 < res_left

    # cfp's top plate up to a stack above the rows
    top_x = cfp[0] + MIM_BIG - 4.0
    stack_y = max(left_top, cfp[1] + MIM_BIG) + 2.0
    assert stack_y - 0.25 > cfp[1] + MIM_BIG + 0.5 + 1.2
    vline("met4", top_x, cfp[1] + MIM_BIG - 1.0, stack_y, 1.0)
    tongue_stack("vbp", top_x, stack_y, "left")

    # pole-zero capacitors above the rows. Both top plates leave near the bottom
    # of the band: C1r's to the channel, C1i's to a stack in the gap between them.
    band_y = stack_y + 2.0
    gap_x = channel_left - 0.45 - 0.25 - PLATE_SPACE - 1.0 - MIM_C1 - 2.05
    c1r = (gap_x + 2.05, band_y + 0.5)
    c1i = (gap_x - 2.55 - MIM_C1, band_y + 0.5)
    for (cx, cy), bottom_net, k in ((c1r, "fref", 0), (c1i, "fin", 1)):
        box("met3", cx - 0.5, cy - 0.5, cx + MIM_C1 + 1.0, cy + MIM_C1 + 0.5)
        mim_frame(cx, cy, MIM_C1, MIM_C1)
        via2(cx + MIM_C1 + 0.5, cy + 5.0 + 2.0 * k)
        pin(bottom_net, cx + MIM_C1 + 0.5, cy + 5.0 + 2.0 * k, "left")
    hline("met4", c1r[0] + MIM_C1 - 1.0, channel_left - 0.45, c1r[1] + 2.0, 1.0)
    tongue_stack("sump", channel_left - 0.45, c1r[1] + 2.0, "left")
    hline("met4", c1i[0] + MIM_C1 - 1.0, gap_x, c1i[1] + 3.5, 1.0)
    tongue_stack("sumn", gap_x, c1i[1] + 3.5, "left")

    # trunks: one met3 column a net, nets whose spans do not overlap sharing a column
    spans = {}
    for net, where in pins.items():
        ys = [py for _, py, _ in where]
        spans[net] = (min(ys) - 0.5, max(ys) + 0.5)
    # A left pin and a right pin at nearly the same height need the left one's trunk
    # nearer the left; the nets are taken in the order those pairs set.
    after = {net: set() for net in pins}
    for net, where in pins.items():
        for other, there in pins.items():
            if net != other and any(side == "left" and other_side == "right" and abs(py - other_y) < 0.52
                                    for _, py, side in where for _, other_y, other_side in there):
                after[other].add(net)
    level = {}

    def depth(net, seen=()):
        assert net not in seen, ("trunk order loops", seen)
        if net not in level:
            level[net] = max((depth(first, seen + (net,)) + 1 for first in after[net]), default=0)
        return level[net]

    lean = {net: sum(1 if side == "left" else -1 for _, _, side in where) for net, where in pins.items()}
    # The nets that set the poles never take neighbouring columns over the same heights.
    sensitive = {"sump", "sumn", "outp", "outn", "cmpp", "cmpn", "fbp", "fbn", "cmsp", "cmsn", "cms", "fin",
                 "fref"}
    columns, trunk = [], {}

    def free(k, net, low, high):
        if any(not (high + 1.0 < a or b + 1.0 < low) for a, b, _ in columns[k]):
            return False
        if net in sensitive:
            for side in (k - 1, k + 1):
                if 0 <= side < len(columns) and any(other in sensitive and not (high < a or b < low)
                                                    for a, b, other in columns[side]):
                    return False
        return True

    for net in sorted(spans, key=lambda n: (depth(n), -lean[n], spans[n][0])):
        low, high = spans[net]
        least = max((trunk[first] + 1 for first in after[net]), default=0)
        k = least
        while True:
            if k == len(columns):
                columns.append([])
            if free(k, net, low, high):
                columns[k].append((low, high, net))
                trunk[net] = k
                break
            k += 1
    needed = 0.7 + (len(columns) - 1) * 0.9 + 0.7
    if needed > channel_width + 1e-6:
        return needed
    trunk_x = {net: channel_left + 0.7 + k * 0.9 for net, k in trunk.items()}

    runs = []
    for net, where in pins.items():
        tx = trunk_x[net]
        low, high = spans[net]
        vline("met3", tx, low + 0.25, high - 0.25, M3)
        landed = []
        for px, py, side in where:
            hline("met2", px, tx, py, M2)
            # Runs of one net that nearly coincide merge in met2 and share one via2,
            # because two overlapping cuts make one too long for via2.1a.
            if all(abs(py - other) >= 0.4 for other in landed):
                via2(tx, py)
                landed.append(py)
            runs.append((net, min(px, tx) - 0.185, max(px, tx) + 0.185, py))
    # runs of one net may merge, but not pass each other closer than the spacing
    clashes = [(a, b) for a in runs for b in runs
               if (a[0] < b[0] and abs(a[3] - b[3]) < 0.52 or a[0] == b[0] and 0.37 <= abs(a[3] - b[3]) < 0.52)
               and a[1] < b[2] + 0.14 and b[1] < a[2] + 0.14]
    assert not clashes, clashes

    # ports on their trunks
    for net in ("in", "ref", "sump", "sumn", "outp", "outn", "fbp", "fbn", "cmsp", "cmsn", "cmpp", "cmpn",
                "vocm", "ib", "vdd", "vss"):
        low, high = spans[net]
        label("met3", trunk_x[net], (low + high) / 2, net)
    return needed


# a first pass sizes the channel
width = draw_shaper(60.0)
draw_shaper(width)
save("gasdpet_shaper")
