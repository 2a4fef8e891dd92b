# gasdpet_preamp layout
from draw import *

# met3 columns and via2 landings so far, as (x, y0, y1, net, width), for the clash check;
# pins still to be wired; the met4 track of each net once the channel is laid out
verticals = []
pins = []
channel = {}


def poly_resistor(x, y, w, l, count, pitch):
    """res_generic_po in count straight segments standing on y, joined at alternate ends in li.
    Returns the met1 pads of its ends, the first at the bottom of the first segment."""
    head = 0.6
    body = round(l / count / 0.005) * 0.005
    height = 2 * head + body
    for i in range(count):
        x0 = x + i * pitch
        box("poly", x0, y, x0 + w, y + height)
        box("polyres", x0, y + head, x0 + w, y + head + body)
        for bottom in (y, y + head + body):
            cuts("licon", x0 + 0.08, bottom + 0.1, x0 + w - 0.08, bottom + head - 0.1, 0.17, 0.17)
            box("li", x0, bottom + 0.05, x0 + w, bottom + head - 0.05)
        if i + 1 < count:
            bottom = y + head + body if i % 2 == 0 else y
            box("li", x0, bottom + 0.05, x0 + pitch + w, bottom + head - 0.05)
    right = x + (count - 1) * pitch + w
    box("npc", x - 0.1, y - 0.1, right + 0.1, y + height + 0.1)

    def pad(x0, bottom):
        cuts("mcon", x0 + 0.06, bottom + 0.1, x0 + w - 0.06, bottom + head - 0.1, 0.17, 0.19)
        box("met1", x0, bottom + 0.05, x0 + w, bottom + head - 0.05)
        return (x0 + w / 2, bottom + head / 2)

    last = x + (count - 1) * pitch
    first = pad(x, y)
    finish = pad(last, y if count % 2 == 0 else y + head + body)
    return dict(x0=x, x1=right, y0=y, y1=y + height, ends=(first, finish))


def high_resistor(x, y, l, count, pitch=1.0):
    """res_high_po of w = 0.35 in count equal segments, standing on y."""
    body = round(l / count / 0.005) * 0.005
    made = resistors(x, y, RES_W, body, "r" * count, pitch)
    made["ends"] = made["ends"]["r"]
    return made


def rail(x0, x1, y, width, low, high, step=2.0):
    """A run on every metal from low to high, joined by via stacks every step."""
    for level in range(low, high + 1):
        box(["met1", "met2", "met3", "met4"][level - 1], x0, y - width / 2, x1, y + width / 2)
    x = x0 + 0.4
    while x < x1 - 0.3:
        stack(x, y, low, high)
        x += step


def widen_heads(device, bar_y, only=None):
    """Poly under each gate contact of a short gate, which the head bar alone leaves 0.01 um short."""
    for i, x in enumerate(device["gates"]):
        if only is None or i in only:
            box("poly", x - 0.135, bar_y - HEAD / 2, x + 0.135, bar_y + HEAD / 2)


def segments(x, y, w, l, count, parts, gate, source, drain, tap, kind, tracks, gap=0.4):
    """count fingers in parts side by side, each with its own end taps, so no diffusion
    lies more than 15 um from a tap. Tracks and the gate bus run on across the gaps."""
    made = []
    start, other = source, drain
    for part in range(parts):
        each = count // parts + (1 if part < count % parts else 0)
        strips = [start if i % 2 == 0 else other for i in range(each + 1)]
        made.append(mos(x, y, w, l, [(gate, "bottom")] * each, strips, tap, kind=kind, tracks=tracks))
        if l < 0.17:
            widen_heads(made[-1], y - HEAD_GAP - HEAD / 2)
        if part:
            box("psdm" if kind == "n" else "nsdm", made[-2]["x1"], y - 0.125, made[-1]["x0"], y + w + 0.125)
        if each % 2:
            # an odd part ends on the other net, and the next one starts there
            start, other = other, start
        x = made[-1]["x1"] + gap
    joined = dict(x0=made[0]["x0"], x1=made[-1]["x1"], y0=y, y1=y + w, parts=made, tracks={}, buses={})
    for net in tracks:
        x0 = min(part["tracks"][net][0] for part in made)
        x1 = max(part["tracks"][net][1] for part in made)
        ty = made[0]["tracks"][net][2]
        hline("met2", x0, x1, ty, M2)
        joined["tracks"][net] = (x0, x1, ty)
    x0, _, by = made[0]["buses"][gate]
    x1 = made[-1]["buses"][gate][1]
    hline("met1", x0, x1, by, M1)
    joined["buses"][gate] = (x0, x1, by)
    return joined


def column3(x, y0, y1, net, width=M3):
    vline("met3", x, y0, y1, width)
    verticals.append((x, min(y0, y1), max(y0, y1), net, width))


def drop(x, y, net):
    """via2 onto a met2 track, recorded for the clash check."""
    via2(x, y)
    verticals.append((x, y, y, net, 0.5))


def pin(net, x, y, level):
    """A point on metal level that the router takes up (or down) to the net's met4 track."""
    pins.append((net, x, y, level))


def clash(x, y0, y1, net, width=M3, taken=None, strict=False):
    """Whether a met3 column at x from y0 to y1 would come too close to another net's
    (with strict, to any other column)."""
    taken = verticals if taken is None else taken
    for xb, b0, b1, nb, wb in taken:
        if (strict or nb != net) and abs(xb - x) < (width + wb) / 2 + 0.3 and y0 - 0.55 < b1 and b0 - 0.55 < y1:
            return True
    return False


def pending(top):
    """Pins not yet wired, as columns running up to top (or down from it)."""
    return [(x, min(y, channel.get(net, top)), max(y, channel.get(net, top)), net, 0.5)
            for net, x, y, level in pins]


def free_x(lo, hi, y0, y1, net, step=0.05, strict=False):
    """The first x from lo towards hi where a met3 column of net from y0 to y1 is clear."""
    taken = verticals + pending(y1 if y1 > y0 else y0)
    x = lo
    while (x <= hi) if hi >= lo else (x >= hi):
        if not clash(x, min(y0, y1), max(y0, y1), net, taken=taken, strict=strict):
            return round(x / 0.005) * 0.005
        x += step if hi >= lo else -step
    raise ValueError(f"no room for {net} between {lo} and {hi}")


def track_pin(device, net, reach=0.0):
    """A pin on a device's met2 track, where its column is clear; the track runs on to the right
    by up to reach um to find room."""
    x0, x1, ty = device["tracks"][net]
    x = free_x(x0, x1 + reach, ty, 1000.0, net)
    if x > x1:
        hline("met2", x1, x, ty, M2)
    pin(net, x, ty, 2)


def wire(tracks):
    """Each pin climbs on met3 to its net's met4 track; the tracks run between their outermost pins."""
    spans = {}
    landed = []
    for net, x, y, level in pins:
        ty = tracks[net]
        if level < 3:
            stack(x, y, level, 3)
        if level == 4:
            via3(x, y)
        column3(x, y, ty, net)
        near = [other for other, other_net in landed if other_net == net and abs(other - x) < 0.8]
        if near:
            # a column of the same net lands next to this one: join them on met3
            hline("met3", x, near[0], ty, M3)
        else:
            via3(x, ty)
            landed.append((x, net))
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (x0, x1) in spans.items():
        hline("met4", x0, x1, tracks[net], M4)
    pins.clear()


def check_clashes():
    """Met3 columns of different nets must keep 0.3 um apart; stops the build otherwise."""
    problems = []
    items = sorted(verticals)
    for i, (xa, a0, a1, na, wa) in enumerate(items):
        for xb, b0, b1, nb, wb in items[i + 1:]:
            if xb - xa > 3:
                break
            if na == nb:
                continue
            if abs(xb - xa) < (wa + wb) / 2 + 0.3 and a0 - 0.55 < b1 and b0 - 0.55 < a1:
                problems.append((na, nb, xa, xb, max(a0, b0), min(a1, b1)))
    assert not problems, problems


def draw_preamp():
    # schematic sizes
    IN_W, IN_L, IN_NF, IN_ROWS = 6.0, 0.15, 1400, 10
    CAS_W, CAS_L, CAS_NF, CAS_ROWS = 8.0, 0.5, 50, 2
    SRC_W, SRC_L, SRC_NF, SRC_ROWS = 3.0, 0.5, 388, 5
    PCAS_W, PCAS_L, PCAS_NF, PCAS_ROWS = 6.0, 1.0, 150, 3
    SINK_W, SINK_L = 1.8, 1.5

    X0 = 5.0
    Y0 = 3.5

    # vss rail along the bottom, on the substrate tap
    RIGHT = 255.0
    long_tap(1.0, RIGHT, 1.0, "psdm")
    rail(1.0, RIGHT, 1.0, 1.0, 1, 3)

    # input device: rows of 145 fingers with a gate trunk on the left; the top row is shorter
    # and also carries Rf on the left and the replica input device and its cascode on the right
    IN_PITCH = 7.2
    IN_TOP = 95
    per_row = (IN_NF - IN_TOP) // (IN_ROWS - 1)
    assert per_row * (IN_ROWS - 1) + IN_TOP == IN_NF
    inputs = [segments(X0, Y0 + r * IN_PITCH, IN_W, IN_L, per_row, 4, "in", "vss", "drain", "vss", "n",
                       {"vss": 1.5, "drain": 4.5}) for r in range(IN_ROWS - 1)]
    y = Y0 + (IN_ROWS - 1) * IN_PITCH
    rf = high_resistor(X0 + 1.0, y + 0.2, 7.225, 5)
    (rf_top_x, rf_top_y), (rf_bottom_x, rf_bottom_y) = rf["ends"]
    inputs.append(segments(rf["x1"] + 3.0, y, IN_W, IN_L, IN_TOP, 3, "in", "vss", "drain", "vss", "n",
                           {"vss": 1.5, "drain": 4.5}))

    # replica input device, same fingers, dummies on its left; the top row's drain track
    # runs over it at 4.5 um, so its own drain track sits lower
    top_bar = y + IN_W + HEAD_GAP + HEAD / 2
    replica_in = mos(inputs[-1]["x1"] + 0.4, y, IN_W, IN_L, [("vss", "top")] * 4 + [("reffb", "bottom")] * 14,
                     ["vss"] * 5 + ["rdrain", "vss"] * 7, "vss", kind="n",
                     tracks={"vss": 1.5, "rdrain": 3.0}, extend={"vss": top_bar})
    box("psdm", inputs[-1]["x1"], y - 0.125, replica_in["x0"], y + IN_W + 0.125)
    widen_heads(replica_in, top_bar, range(4))
    widen_heads(replica_in, y - HEAD_GAP - HEAD / 2, range(4, 18))
    replica_cas = mos(replica_in["x1"] + 1.5, y, 4.0, 0.5, [("ncasf", "bottom")], ["rdrain", "rfold"], "vss",
                      kind="n", tracks={"rdrain": 1.0, "vss": 2.2, "rfold": 3.4})
    box("lvtn", replica_cas["x0"] - 0.2, y - 0.9, replica_cas["x1"] + 0.2, y + 4.5)
    assert replica_cas["x1"] < inputs[0]["x1"]
    # rdrain across to the replica cascode
    x_link = replica_in["x1"] + 0.75
    hline("met2", replica_in["tracks"]["rdrain"][1], x_link, y + 3.0, M2)
    vline("met2", x_link, y + 3.0, y + 1.0, M2)
    hline("met2", x_link, replica_cas["strips"][0], y + 1.0, M2)

    # gate trunk: 2 um of met2 on the short side, a met1 strap into each row
    trunk_x0, trunk_x1 = X0 - 3.4, X0 - 1.4
    bars = [device["buses"]["in"][2] for device in inputs]
    box("met2", trunk_x0, bars[0] - 0.4, trunk_x1, bars[-1] + 0.4)
    for device in inputs:
        x0, x1, by = device["buses"]["in"]
        box("met1", trunk_x0, by - 0.16, x0, by + 0.16)
        for x in (trunk_x0 + 0.3, trunk_x0 + 1.0, trunk_x0 + 1.7):
            via1(x, by)

    # input cascode: 2 rows of 25 fingers right of the input device
    X_F = inputs[0]["x1"] + 1.2
    X_D = X_F + 1.4
    cas_x = X_D + 1.4
    CAS_PITCH = 10.5
    cascodes = []
    for r in range(CAS_ROWS):
        cascodes.append(segments(cas_x, Y0 + r * CAS_PITCH, CAS_W, CAS_L, CAS_NF // CAS_ROWS, 1, "ncasf",
                                 "drain", "fold", "vss", "n", {"drain": 2.5, "vss": 4.5, "fold": 6.5}))
    box("lvtn", cas_x - 0.2, Y0 - 0.9, cascodes[0]["x1"] + 0.2, cascodes[-1]["y1"] + 0.5)
    X_V = cascodes[0]["x1"] + 1.2
    X_G = X_V + 1.4

    # drain: input rows right and cascode rows left onto one wide met3 column between them
    drain_ys = []
    for device in inputs:
        x0, x1, ty = device["tracks"]["drain"]
        hline("met2", x1, X_D, ty, M2)
        drop(X_D, ty, "drain")
        drain_ys.append(ty)
    for device in cascodes:
        x0, x1, ty = device["tracks"]["drain"]
        hline("met2", X_D, x0, ty, M2)
        drop(X_D, ty, "drain")
        drain_ys.append(ty)
    column3(X_D, min(drain_ys), max(drain_ys), "drain", 1.0)

    # cascode fold, vss and gate out to their columns
    fold_ys, vss_ys, gate_ys = [], [], []
    for device in cascodes:
        x0, x1, ty = device["tracks"]["fold"]
        hline("met2", X_F, x0, ty, M2)
        drop(X_F, ty, "fold")
        fold_ys.append(ty)
        x0, x1, ty = device["tracks"]["vss"]
        hline("met2", x1, X_V, ty, M2)
        drop(X_V, ty, "vss")
        vss_ys.append(ty)
        x0, x1, by = device["buses"]["ncasf"]
        hline("met1", x1, X_G, by, M1)
        stack(X_G, by, 1, 3)
        gate_ys.append(by)
    column3(X_V, 1.0, max(vss_ys), "vss", 1.0)

    # input device vss: met3 straps down to the rail, each up to the highest vss track over it
    for x in (X0 + 4.0 + 8.0 * i for i in range(10)):
        ends = []
        for device in inputs + [replica_in]:
            x0, x1, ty = device["tracks"]["vss"]
            if x0 - 0.2 < x < x1 + 0.2:
                drop(x, ty, "vss")
                ends.append(ty)
        column3(x, 1.0, max(ends), "vss", 1.0)

    # output sink: 2 rows of 15 fingers
    sink_x = X_G + 1.4
    sinks = []
    for r in range(2):
        sinks.append(segments(sink_x, Y0 + 0.5 + r * 4.0, SINK_W, SINK_L, 15, 1, "biasn", "ssink", "out", "vss",
                              "n", {"ssink": 0.35, "vss": 0.9, "out": 1.45}))
    for device in sinks:
        x0, x1, ty = device["tracks"]["vss"]
        hline("met2", X_V, x0, ty, M2)
        drop(X_V, ty, "vss")

    # source resistor of the sink above it
    rssink = poly_resistor(sink_x + 2.0, sinks[-1]["y1"] + 2.0, 4.0, 24.7, 1, 5.0)
    (bx, by), (tx, ty) = rssink["ends"]
    ssink_x = sink_x + 3.0
    for device in sinks:
        drop(ssink_x, device["tracks"]["ssink"][2], "ssink")
    stack(ssink_x, by, 1, 3)
    column3(ssink_x, sinks[0]["tracks"]["ssink"][2], by, "ssink")
    vss_x = sink_x + 5.0
    stack(vss_x, ty, 1, 3)
    column3(vss_x, ty, 1.0, "vss")

    # pins below the channel rise to its tracks, which are placed once every pin is known
    UP = 1000.0

    # in: up the left edge to Cf, and across to Rf over the top n row
    X_IN = trunk_x0 + 0.5
    Y_IN = top_bar + 0.9
    drop(X_IN, bars[-1] + 0.2, "in")
    column3(X_IN, bars[-1] + 0.2, Y_IN, "in")
    route([(rf_top_x, rf_top_y), (rf_top_x, Y_IN), (X_IN, Y_IN)])
    stack(rf_top_x, rf_top_y, 1, 3)
    via2(X_IN, Y_IN)
    verticals.append((X_IN, Y_IN, Y_IN, "in", 0.5))

    # replica cascode gate and drain, and the feedback node, up to the channel
    x0, x1, by = replica_cas["buses"]["ncasf"]
    pin("ncasf", x0, by, 1)
    track_pin(replica_cas, "rfold", 3.0)
    pin("fb", rf_bottom_x, rf_bottom_y, 1)

    # p side: one n-well on vdd
    Y_P = inputs[-1]["y1"] + 1.6
    y = Y_P + 2.0
    SRC_PITCH = 4.2
    # the top row is kept short enough to take the replica source on its left
    per_row = -(-SRC_NF // SRC_ROWS)
    counts = [per_row] * (SRC_ROWS - 1) + [SRC_NF - per_row * (SRC_ROWS - 1)]
    top_y = y + (SRC_ROWS - 1) * SRC_PITCH
    replica_source = mos(X0, top_y, 2.9, SRC_L, [(None, "bottom")] + [("biasp", "bottom")] * 4 + [(None, "bottom")],
                         ["srsource", "srsource", "rfold", "srsource", "rfold", "srsource", "srsource"], "vdd",
                         kind="p", tracks={"srsource": 0.5, "vdd": 1.6, "rfold": 2.7})
    sources = []
    for r, count in enumerate(counts):
        x = replica_source["x1"] + 0.4 if r == SRC_ROWS - 1 else X0
        sources.append(segments(x, y + r * SRC_PITCH, SRC_W, SRC_L, count, 3, "biasp", "ssource", "fold", "vdd",
                                "p", {"ssource": 0.5, "vdd": 1.5, "fold": 2.5}))
    box("nsdm", replica_source["x1"], top_y - 0.125, sources[-1]["x0"], top_y + SRC_W + 0.125)
    PCAS_PITCH = 7.2
    y = Y_P + 2.0
    pcascodes = [segments(cas_x, y + r * PCAS_PITCH, PCAS_W, PCAS_L, PCAS_NF // PCAS_ROWS, 5, "biascas", "fold",
                          "out", "vdd", "p", {"fold": 1.0, "vdd": 3.0, "out": 5.0}) for r in range(PCAS_ROWS)]
    y = y + PCAS_ROWS * PCAS_PITCH
    casdiode = mos(cas_x, y, 6.0, 1.0, [(None, "bottom")] + [("casbias", "bottom")] * 5 + [(None, "bottom")],
                   ["casshift", "casshift", "casbias", "casshift", "casbias", "casshift", "casbias", "casbias"],
                   "vdd", kind="p", tracks={"casshift": 1.0, "vdd": 3.0, "casbias": 5.0},
                   extend={"casbias": y - HEAD_GAP - HEAD / 2})
    replica_pcas = mos(casdiode["x1"] + 0.4, y, 4.5, 1.0, [("biascas", "bottom")] * 2, ["rfold", "refout", "rfold"],
                       "vdd", kind="p", tracks={"rfold": 1.0, "vdd": 2.2, "refout": 3.4})
    box("nsdm", casdiode["x1"], y - 0.125, replica_pcas["x0"], y + 4.5 + 0.125)
    p_top = max(sources[-1]["y1"], casdiode["y1"]) + 0.6
    box("nwell", X0 - WELL, Y_P, pcascodes[0]["x1"] + WELL, p_top + WELL)
    box("lvtn", cas_x - 0.2, Y_P + 0.5, pcascodes[0]["x1"] + 0.2, p_top)

    X_O = max(sinks[0]["x1"], pcascodes[0]["x1"]) + 1.2
    X_BN = X_O + 1.4
    X_BC = X_BN + 1.4
    X_BP = trunk_x1 - 0.2

    # fold: source rows right and cascode rows left onto the met3 column
    for device in sources + pcascodes:
        x0, x1, ty = device["tracks"]["fold"]
        hline("met2", min(x1, X_F), max(x0, X_F), ty, M2)
        # tracks closer than a via pitch already overlap on met2
        if all(abs(ty - other) > 0.6 for other in fold_ys):
            drop(X_F, ty, "fold")
        fold_ys.append(ty)
    column3(X_F, min(fold_ys), max(fold_ys), "fold", 1.0)

    # output sink and cascode onto the out column
    out_ys = []
    for device in sinks + pcascodes:
        x0, x1, ty = device["tracks"]["out"]
        hline("met2", x1, X_O, ty, M2)
        drop(X_O, ty, "out")
        out_ys.append(ty)
    column3(X_O, min(out_ys), max(out_ys), "out", 1.0)

    # output load in the bay above the sink, on the out column and the sink's vss column
    load_x1 = X_O - 2.0
    load_y0 = sinks[-1]["y1"] + 2.0
    cload = (load_x1 - 40.0, load_y0, 40.0, 40.0)
    mim_frame(*cload)
    box("met3", cload[0] - 0.5, load_y0 - 0.5, load_x1 + 0.5, load_y0 + cload[3] + 0.5)
    box("met3", vss_x - 0.25, load_y0, cload[0], load_y0 + 2.0)
    verticals.append((cload[0] + cload[2] / 2, load_y0 - 0.5, load_y0 + cload[3] + 0.5, "vss", cload[2] + 1.0))
    hline("met4", load_x1 - 0.3, X_O, load_y0 + cload[3] / 2, M4)
    via3(X_O, load_y0 + cload[3] / 2)
    assert cload[1] + cload[3] + 0.5 < Y_P

    # gate columns
    sink_bars = []
    for device in sinks:
        x0, x1, by = device["buses"]["biasn"]
        hline("met1", x1, X_BN, by, M1)
        stack(X_BN, by, 1, 3)
        sink_bars.append(by)
    column3(X_BN, min(sink_bars), max(sink_bars), "biasn")
    pin("biasn", X_BN, max(sink_bars), 3)
    column3(X_G, min(gate_ys), max(gate_ys), "ncasf")
    pin("ncasf", X_G, max(gate_ys), 3)
    cas_bars = []
    for device in pcascodes + [replica_pcas]:
        x0, x1, by = device["buses"]["biascas"]
        hline("met1", x1, X_BC, by, M1)
        stack(X_BC, by, 1, 3)
        cas_bars.append(by)
    column3(X_BC, min(cas_bars), max(cas_bars), "biascas")
    pin("biascas", X_BC, max(cas_bars), 3)
    src_bars = []
    for device in sources:
        x0, x1, by = device["buses"]["biasp"]
        hline("met1", X_BP, x0, by, M1)
        stack(X_BP, by, 1, 3)
        src_bars.append(by)
    column3(X_BP, min(src_bars), max(src_bars), "biasp")
    pin("biasp", X_BP, max(src_bars), 3)

    # replica p side and the cascode diode; the replica source's tracks stop short of the main row beside it
    for device, net, reach in ((replica_source, "srsource", 0.0), (replica_source, "rfold", 0.0),
                               (replica_pcas, "rfold", 12.0), (replica_pcas, "refout", 12.0),
                               (casdiode, "casshift", 12.0), (casdiode, "casbias", 12.0)):
        track_pin(device, net, reach)

    # source resistor over the source rows; the straps from every part of the rows meet
    # on a met4 bar at its bottom head, so each finger sees about the same series metal
    rssource = poly_resistor(X0 + 1.0, sources[-1]["y1"] + 1.6, 29.0, 15.0, 1, 35.0)
    (bx, by), (tx, ty) = rssource["ends"]
    Y_VDD = max(rssource["y1"], p_top) + 1.5
    low = sources[0]["tracks"]["ssource"][2]
    feeds = []
    for i in range(12):
        x = free_x(X0 + 2.0 + 6.0 * i, X0 + 5.0 + 6.0 * i, low, by, "ssource")
        for device in sources:
            start, end, track_y = device["tracks"]["ssource"]
            if start - 0.2 < x < end + 0.2:
                drop(x, track_y, "ssource")
        column3(x, low, by, "ssource")
        if rssource["x0"] + 0.3 < x < rssource["x1"] - 0.3:
            stack(x, by, 1, 4)
        else:
            via3(x, by)
        feeds.append(x)
    hline("met4", min(feeds), max(feeds), by, 1.0)
    for i in range(5):
        x = free_x(X0 + 2.5 + 5.0 * i, X0 + 4.5 + 5.0 * i, ty, Y_VDD, "vdd")
        stack(x, ty, 1, 3)
        column3(x, ty, Y_VDD, "vdd")
        drop(x, Y_VDD, "vdd")

    # vdd rail on met1 and met2 along the top, fed down to every p row
    box("met1", 1.0, Y_VDD - 0.5, RIGHT, Y_VDD + 0.5)
    box("met2", 1.0, Y_VDD - 0.5, RIGHT, Y_VDD + 0.5)
    x = 1.5
    while x < RIGHT - 0.5:
        via(x, Y_VDD)
        x += 1.0
    vdd_rows = sources + [replica_source]
    for start in (X0 + 32.5 + 6.0 * i for i in range(7)):
        x = free_x(start, start + 5.0, sources[0]["tracks"]["vdd"][2], Y_VDD, "vdd")
        for device in vdd_rows:
            x0, x1, ty = device["tracks"]["vdd"]
            if x0 < x < x1:
                drop(x, ty, "vdd")
        column3(x, sources[0]["tracks"]["vdd"][2], Y_VDD, "vdd")
        drop(x, Y_VDD, "vdd")
    for start in range(10):
        x0 = cas_x + 3.0 + 7.0 * start
        x = free_x(x0, x0 + 6.0, pcascodes[0]["tracks"]["vdd"][2], Y_VDD, "vdd")
        for device in pcascodes + [casdiode, replica_pcas]:
            lo, hi, ty = device["tracks"]["vdd"]
            if lo < x < hi:
                drop(x, ty, "vdd")
        column3(x, pcascodes[0]["tracks"]["vdd"][2], Y_VDD, "vdd")
        drop(x, Y_VDD, "vdd")

    # bias mirrors in one row right of the main devices, standing on the vss rail
    XC = X_BC + 2.0
    y = 3.5
    n_devices = []
    x = XC
    for name, (w, l, gate, source, drain, diode) in (
            ("xmdiode", (1.8, 1.5, "nbias", "sdiode", "nbias", True)),
            ("xmcassink", (1.8, 1.5, "nbias", "scas", "casbias", False)),
            ("xmncas", (1.5, 0.5, "ncasd", "vss", "ncasd", True))):
        bar = y - HEAD_GAP - HEAD / 2
        made = mos(x, y, w, l, [(None, "bottom"), (gate, "bottom"), (None, "bottom")],
                   [source, source, drain, drain], "vss", kind="n",
                   tracks={source: 0.4, drain: w - 0.4}, extend={drain: bar} if diode else None)
        n_devices.append(made)
        if name == "xmncas":
            box("lvtn", made["x0"] - 0.2, y - 0.9, made["x1"] + 0.2, y + w + 0.5)
        x = made["x1"] + 1.5
    rsink = mos(x, y, 0.54, 1.5, [("biasn", "bottom")], ["srsink", "refout"], "vss", kind="n")
    hline("met1", n_devices[0]["buses"]["nbias"][0], n_devices[1]["buses"]["nbias"][1],
          n_devices[0]["buses"]["nbias"][2], M1)
    joint = n_devices[0]["buses"]["nbias"][0], n_devices[1]["buses"]["nbias"][1]
    for made in n_devices + [rsink]:
        for tap_x in made["taps"]:
            if not joint[0] < tap_x < joint[1]:
                vline("met1", tap_x, made["y0"], 1.0, 0.26)

    x = rsink["x1"] + 2.5
    p_devices = []
    for name, (source, drain, diode) in (("xmref", ("sref", "ib", True)), ("xmcopyn", ("scopy", "nbias", False)),
                                         ("xmcopyc", ("scopyc", "ncas", False))):
        bar = y - HEAD_GAP - HEAD / 2
        made = mos(x, y, 3.0, 0.5, [(None, "bottom"), ("ib", "bottom"), (None, "bottom")],
                   [source, source, drain, drain], "vdd", kind="p",
                   tracks={source: 0.5, "vdd": 1.5, drain: 2.5}, extend={drain: bar} if diode else None)
        p_devices.append(made)
        x = made["x1"] + 1.0
    hline("met1", p_devices[0]["buses"]["ib"][0], p_devices[-1]["buses"]["ib"][1], p_devices[0]["buses"]["ib"][2],
          M1)
    box("nwell", p_devices[0]["x0"] - WELL, y - 0.6 - WELL, p_devices[-1]["x1"] + WELL, y + 3.0 + WELL)

    for made in n_devices + p_devices:
        for net in made["tracks"]:
            track_pin(made, net)
    x0, x1, by = p_devices[-1]["buses"]["ib"]
    hline("met1", x1, x1 + 1.5, by, M1)
    pin("ib", x1 + 1.5, by, 1)
    x0, x1, by = rsink["buses"]["biasn"]
    pin("biasn", x0, by, 1)
    for i, net in ((0, "srsink"), (1, "refout")):
        pin(net, rsink["strips"][i], rsink["y0"] + 0.27, 1)

    # bias resistors in three rows over the mirrors; their ends keep clear of the mirrors' columns
    ends = {"rsdiode": ("vss", "sdiode"), "rscas": ("vss", "scas"), "rsrsink": ("vss", "srsink"),
            "rsref": ("sref", "vdd"), "rscopy": ("scopy", "vdd"), "rscopyc": ("scopyc", "vdd"),
            "rsrsource": ("srsource", "vdd"),
            "rncas": ("ncas", "ncasd"), "rncasf": ("ncas", "ncasf"), "rcasshift": ("vdd", "casshift"),
            "rbiasp": ("ib", "biasp"), "rbiasn": ("nbias", "biasn"), "rbiascas": ("casbias", "biascas"),
            "rref": ("refout", "ref")}
    rows = [[("rsdiode", 186, 9), ("rscas", 186, 9), ("rsref", 202, 10), ("rscopy", 202, 10)],
            [("rsrsink", 619, 31), ("rscopyc", 202, 10)],
            [("rsrsource", 51, 3), ("rncas", 45, 3), ("rncasf", 25, 2), ("rcasshift", 48, 3), ("rbiasp", 125, 7),
             ("rbiasn", 165, 9), ("rbiascas", 200, 9), ("rref", 40, 3)]]

    def ends_of(name, count, x):
        if name.startswith("rs"):
            return (x + 0.5, x + (count - 1) * 1.6 + 0.5), x + (count - 1) * 1.6 + 1.0
        return (x + 0.2 + RES_W / 2, x + 0.2 + (count - 1) * 1.0 + RES_W / 2), x + (count - 1) * 1.0 + RES_W + 0.4

    below = [x for net, x, y, level in pins if x > XC - 1.0]
    planned = []
    for row in rows:
        placed = []
        x = XC
        for name, l, count in row:
            # slide each resistor right until neither end sits under a column from below
            while True:
                ends_x, right = ends_of(name, count, x)
                if all(abs(a - b) > 0.9 for a in ends_x for b in below):
                    break
                x += 0.05
            placed.append((name, l, count, x, ends_x))
            x = right + 2.0
        planned.append(placed)
        below += [x for item in placed for x in item[4]]
    made_res = {}
    y = p_devices[0]["y1"] + 3.5
    for placed in planned:
        for name, l, count, x, _ in placed:
            if name.startswith("rs"):
                made_res[name] = poly_resistor(x, y, 1.0, l, count, 1.6)
            else:
                made_res[name] = high_resistor(x + 0.2, y, l, count)
        y = max(made_res[item[0]]["y1"] for item in placed) + 3.0
    for name, made in made_res.items():
        for (x, y), net in zip(made["ends"], ends[name]):
            pin(net, x, y, 1)
    assert max(made["y1"] for made in made_res.values()) < Y_VDD - 2.0
    assert max(made["x1"] for made in made_res.values()) < RIGHT - 2.0

    # vdd rail up to the channel
    for x in (X0 + 20.0, 100.0, 160.0, 220.0):
        pin("vdd", free_x(x, x + 10.0, Y_VDD, UP, "vdd", strict=True), Y_VDD, 2)

    # channel of met4 tracks over the vdd rail
    # Nets that reach a MIM take the upper tracks, so the columns coming down from the MIMs
    # only cross the lower tracks.
    NETS = ["rfold", "ib", "nbias", "casbias", "casshift", "ncas", "ncasd", "sref", "scopy", "scopyc", "srsource",
            "sdiode", "scas", "srsink", "vss", "vdd", "fb", "ncasf", "biasp", "biascas", "biasn", "refout", "ref"]
    Y_CH = Y_VDD + 2.0
    tracks = {net: Y_CH + 1.2 * i for i, net in enumerate(NETS)}
    channel.update(tracks)
    ch_top = max(tracks.values())

    # MIMs: lower band cf, cbiasn and cref on one vss plate, cbiascas; upper band cbiasp,
    # then cncasf and crefout on one vss plate
    Y_B2 = ch_top + 3.5
    cf = (2.0, Y_B2, 38.6, 38.6)
    cbiasn = (cf[0] + cf[2] + 6.4, Y_B2, 70.0, 70.0)
    cref = (cbiasn[0] + 72.0, Y_B2, 70.0, 70.0)
    cbiascas = (cref[0] + 75.0, Y_B2, 50.0, 50.0)
    T2 = Y_B2 + 70.0
    B1 = T2 + 5.0
    y_tab1 = T2 + 2.5
    cbiasp = (2.0, B1, 80.0, 80.0)
    cncasf = (cbiasp[0] + 84.4, B1, 122.0, 122.0)
    crefout = (cncasf[0] + 124.0, B1, 40.0, 40.0)
    for cap in (cf, cbiasn, cref, cbiascas, cbiasp, cncasf, crefout):
        mim_frame(*cap)
    box("met3", cf[0] - 0.5, Y_B2 - 0.5, cf[0] + cf[2] + 0.5, Y_B2 + cf[3] + 0.5)
    box("met3", cbiasn[0] - 0.5, Y_B2 - 0.5, cref[0] + cref[2] + 0.5, T2 + 0.5)
    box("met3", cbiascas[0] - 0.5, Y_B2 - 0.5, cbiascas[0] + cbiascas[2] + 0.5, Y_B2 + cbiascas[3] + 0.5)
    box("met3", cbiasp[0] - 0.5, B1 - 0.5, cbiasp[0] + cbiasp[2] + 0.5, B1 + cbiasp[3] + 0.5)
    box("met3", cncasf[0] - 0.5, B1 - 0.5, crefout[0] + crefout[2] + 0.5, B1 + cncasf[3] + 0.5)
    box("met3", cncasf[0] + 12.0, T2, cref[0] + cref[2] - 12.0, B1)
    g1 = (cf[0] + cf[2] + cbiasn[0]) / 2
    g2 = (cref[0] + cref[2] + cbiascas[0]) / 2
    lane = max(cbiascas[0] + cbiascas[2], crefout[0] + crefout[2]) + 0.5 + 1.2 + 0.25 + 0.3
    assert lane < RIGHT - 2.0

    # in reaches Cf's plate straight up the left edge
    column3(X_IN, Y_IN, Y_B2, "in")

    def tab(cap, x, y, net, x_pin=None):
        """Top plate down (and across) on met4 to a via at y, moved right until its column is clear."""
        if x_pin is None:
            x = x_pin = free_x(x, x + 20.0, tracks[net], y, net)
        vline("met4", x, cap[1], y, M4)
        hline("met4", x, x_pin, y, M4)
        pin(net, x_pin, y, 4)

    y_tab2 = Y_B2 - 2.2
    tab(cf, 25.0, y_tab2, "fb")
    tab(cbiasn, cbiasn[0] + 30.0, y_tab2, "biasn")
    tab(cref, cref[0] + 30.0, y_tab2, "ref")
    tab(cbiascas, cbiascas[0] + 40.0, y_tab2, "biascas")
    pin("vss", free_x(cbiasn[0] + 60.0, cbiasn[0] + 80.0, tracks["vss"], Y_B2, "vss"), Y_B2 - 0.5, 3)
    pin("vdd", free_x(cbiascas[0] + 10.0, cbiascas[0] + 30.0, tracks["vdd"], Y_B2, "vdd"), Y_B2 - 0.5, 3)
    pin("biasp", g1 - 0.6, B1 - 0.5, 3)
    tab(cbiasp, g1 + 0.6, y_tab1, "vdd")
    tab(cncasf, cncasf[0] + cncasf[2] - 1.0, y_tab1, "ncasf", g2)
    tab(crefout, crefout[0] + crefout[2] - 2.0, y_tab1, "refout", lane)

    # vss from the rail at the right edge
    pin("vss", RIGHT - 0.5, 1.0, 3)

    wire(tracks)

    # ports
    label("met2", (trunk_x0 + trunk_x1) / 2, bars[3], "in")
    label("met3", X_O, out_ys[0], "out")
    label("met4", cf[0] + 5.0, cf[1] + 0.3, "fb")
    label("met4", cref[0] + 5.0, cref[1] + 0.3, "ref")
    label("met4", crefout[0] + 5.0, crefout[1] + 0.3, "refout")
    x0, x1, by = replica_in["buses"]["reffb"]
    label("met1", (x0 + x1) / 2, by, "reffb")
    x0, x1, by = p_devices[0]["buses"]["ib"]
    label("met1", (x0 + x1) / 2, by, "ib")
    label("met1", 10.0, Y_VDD, "vdd")
    label("met1", 10.0, 1.0, "vss")


new_cell("gasdpet_preamp")
draw_preamp()
check_clashes()
save("gasdpet_preamp")
