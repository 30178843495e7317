# CTLE layout

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "ctle.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "m2.label": (69, 5),
}

# Sizes in um, as in blocks/ctle.sp
PAIR_W, PAIR_L = 5.0, 0.15       # XMinp, XMinn: w=10 as two fingers each, one on either side of the centre
TAIL_W, TAIL_L = 5.0, 1.0        # XMtp, XMtn: w=40 as eight fingers each
TAIL_UNITS = "ABBABAAB"          # two fingers a unit, A for XMtp, common centroid and mirror image
REF_W, REF_L = 2.0, 1.0          # XMr, XMpb
BIAS_W, BIAS_L = 10.0, 0.5       # XMcp, XMcn, XMen: w=40 as four fingers each
BIAS_UNITS = "ECN"               # the left half of the bias row, mirrored on the right
DIODE_W = 4.0                    # XMpd: w=8 as two fingers
FOLLOW_W, FOLLOW_L, FOLLOW_NF = 10.0, 0.35, 10   # XMfp, XMfn: w=100
SWITCH_W = [1.0, 1.0, 2.0, 4.0]   # XMleg0 to XMleg3, two fingers each
BANK_W = [1.0, 1.0, 2.0, 4.0]     # XMk0 to XMk3
INV_N, INV_P = 0.42, 0.84
LOAD_R = (1.41, 5.49)
MID_R = (1.41, 3.15)
SHELF_R = (0.35, 20.57)           # four legs
REF_R = (0.35, 63.0)              # eight legs
BASE_R = (0.35, 7.1)              # two legs
LEG_R = [53.05, 26.04, 12.54, 5.79]   # XRleg0 to XRleg3, 0.35 um wide
LEG_FOLDS = [8, 4, 2, 2]
SHIFT = 4300                      # nm that the legs sit left of the axis
LOAD_C, MID_C, SHELF_C = 3.01, 5.77, 8.99   # XClp, XCmp, XChp and their n sides
BANK_C = [1.56, 3.01, 4.75, 8.99]   # XCk0p to XCk3p, hung from mp

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ctle")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
wires = defaultdict(list)    # met1 and met3 pieces by net, for the short check
npc = db.Region()            # merged at the end, since pieces closer than its spacing must touch


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2, net=None):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    if layer == "npc":
        npc.insert(db.Box(x1, y1, x2, y2))
        return
    top.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))
    if net:
        wires[layer].append((x1, y1, x2, y2, net))


def cuts(layer, size, space, x1, y1, x2, y2):
    """Square cuts centred in a box. Returns their span in y."""
    pitch = size + space
    nx = max(1, (x2 - x1 - size) // pitch + 1)
    ny = max(1, (y2 - y1 - size) // pitch + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) // 2 // 5 * 5
    y0 = (y1 + y2 - (ny - 1) * pitch - size) // 2 // 5 * 5
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return y0, y0 + (ny - 1) * pitch + size


# Channels of met2 tracks, one net a track
PITCH = 480
channels = []


class Channel:
    def __init__(self, y, nets):
        self.y = {net: y + 400 + i * PITCH for i, net in enumerate(nets)}
        self.bottom, self.top = y, y + 800 + (len(nets) - 1) * PITCH
        self.reach = defaultdict(list)
        self.vias = defaultdict(list)
        channels.append(self)


def strap(x, y, channel, net):
    """Met1 from a terminal at (x, y) to its track, with a via."""
    ty = channel.y[net]
    box("m1", x - 130, min(y, ty - 160), x + 130, max(y, ty + 160), net)
    near = [other for other in channel.vias[net] if abs(other - x) < 400]
    if near:
        # Join a strap that lands beside another on the same track through met1
        box("m1", min(x, near[0]) - 130, ty - 160, max(x, near[0]) + 130, ty + 160, net)
        return
    box("via", x - 75, ty - 75, x + 75, ty + 75)
    channel.vias[net].append(x)
    channel.reach[net].append(x)


def riser(x, net, *chans):
    """Met3 from one channel's track to another's."""
    ys = [c.y[net] for c in chans]
    box("m3", x - 200, min(ys) - 185, x + 200, max(ys) + 185, net)
    for c in chans:
        box("via2", x - 100, c.y[net] - 100, x + 100, c.y[net] + 100)
        c.reach[net].append(x)


def check_shorts():
    """Stop on met1 or met3 pieces of two nets that touch or crowd each other."""
    for layer, space in (("m1", 140), ("m3", 300)):
        pieces = sorted(wires[layer])
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if b[0] >= a[2] + space:
                    break
                if a[4] != b[4] and b[1] < a[3] + space and a[1] < b[3] + space:
                    raise SystemExit(f"ctle: {layer} of {a[4]} and {b[4]} too close at "
                                     f"({b[0] / 1000:.3f}, {b[1] / 1000:.3f})")


# MOS islands
SD = 340


def column(x, y1, y2):
    """Licon, li and mcon down a diffusion column. Returns the mcon span."""
    ly = cuts("licon", 170, 170, x - 85, y1 + 120, x + 85, y2 - 120)
    box("li", x - 85, ly[0] - 80, x + 85, ly[1] + 80)
    return cuts("mcon", 170, 190, x - 85, ly[0], x + 85, ly[1])


def mos(x0, edge, w, l, columns, gates, side="bottom"):
    """A diffusion island of fingers. columns holds the nets of the diffusion columns, gates
    those of the fingers, None for a dummy tied to its outer column. edge is the diffusion
    edge on the side of the gate bar."""
    w, l = nm(w), nm(l)
    pitch = l + SD
    y1, y2 = (edge, edge + w) if side == "bottom" else (edge - w, edge)
    x2 = x0 + len(gates) * pitch + SD
    box("diff", x0, y1, x2, y2)
    cols = [(x0 + SD // 2 + i * pitch, net, column(x0 + SD // 2 + i * pitch, y1, y2)) for i, net in enumerate(columns)]
    fingers = []
    for i, net in enumerate(gates):
        gx = x0 + SD + i * pitch + l // 2
        if net is None:
            # Tie a dummy to its outer column through a pad on the far side
            ox = cols[0][0] if i == 0 else cols[-1][0]
            pad = y2 + 250 if side == "bottom" else y1 - 580
            box("poly", gx - l // 2, min(y1 - 130, pad), gx + l // 2, max(y2 + 130, pad + 330))
            box("poly", gx - 135, pad, gx + 135, pad + 330)
            box("licon", gx - 85, pad + 80, gx + 85, pad + 250)
            box("npc", gx - 185, pad - 20, gx + 185, pad + 350)
            box("li", min(gx, ox) - 85, pad, max(gx, ox) + 85, pad + 330)
            box("li", ox - 85, min(pad, y1 + 200), ox + 85, max(pad + 330, y2 - 200))
        else:
            near = y1 - 250 if side == "bottom" else y2 + 250
            far = y2 + 130 if side == "bottom" else y1 - 130
            box("poly", gx - l // 2, min(near, far), gx + l // 2, max(near, far))
        fingers.append((gx, net))
    return {"cols": cols, "gates": fingers, "box": (x0, y1, x2, y2), "side": side, "l": l, "edge": edge}


def gate_bars(islands, channel):
    """Poly and li bars under each run of fingers on one net, each finger strapped to the channel."""
    runs = []
    for island in islands:
        for gx, net in island["gates"]:
            if net is None:
                runs.append([None, [], island])
                continue
            if runs and runs[-1][0] == net and runs[-1][2]["edge"] == island["edge"] and runs[-1][2]["side"] == island["side"]:
                runs[-1][1].append((gx, island["l"]))
            else:
                runs.append([net, [(gx, island["l"])], island])
    for net, fingers, island in runs:
        if net is None:
            continue
        y = island["edge"] - 580 if island["side"] == "bottom" else island["edge"] + 250
        x1 = min(gx - max(l // 2, 135) for gx, l in fingers)
        x2 = max(gx + max(l // 2, 135) for gx, l in fingers)
        box("poly", x1, y, x2, y + 330)
        box("npc", x1 - 50, y - 20, x2 + 50, y + 350)
        box("li", fingers[0][0] - 85, y, fingers[-1][0] + 85, y + 330)
        for gx, _ in fingers:
            box("licon", gx - 85, y + 80, gx + 85, y + 250)
            box("mcon", gx - 85, y + 80, gx + 85, y + 250)
            strap(gx, y + 310 if island["side"] == "bottom" else y + 20, channel, net)


def sd_straps(islands, channel, only=None, skip=()):
    for island in islands:
        for xc, net, (m1, m2) in island["cols"]:
            if net in skip:
                box("m1", xc - 130, m1 - 120, xc + 130, m2 + 120, net)
            if net in skip or (only and net not in only):
                continue
            ty = channel.y[net]
            box("m1", xc - 130, m1 - 60, xc + 130, m2 + 60, net)
            strap(xc, m1 - 60 if ty > m2 else m2 + 60, channel, net)


def extent(islands, grow):
    xs = [v for i in islands for v in (i["box"][0], i["box"][2])]
    ys = [v for i in islands for v in (i["box"][1], i["box"][3])]
    return min(xs) - grow, min(ys) - grow, max(xs) + grow, max(ys) + grow


def span(w, l, fingers):
    return fingers * (nm(l) + SD) + SD


def tap(x1, y1, x2, y2, kind, net=None, channel=None):
    """A tap strip with its implant and contacts. With a net, its met1 is strapped to the channel."""
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    if x2 - x1 > y2 - y1:
        cuts("licon", 170, 170, x1 + 120, y1 + 85, x2 - 120, y2 - 85)
        box("li", x1 + 40, y1 + 85, x2 - 40, y2 - 85)
        return
    cuts("licon", 170, 170, x1 + 85, y1 + 120, x2 - 85, y2 - 120)
    box("li", x1 + 85, y1 + 40, x2 - 85, y2 - 40)
    if net:
        lo, hi = cuts("mcon", 170, 190, x1 + 85, y1 + 200, x2 - 85, y2 - 200)
        xc = (x1 + x2) // 2
        box("m1", xc - 130, lo - 60, xc + 130, hi + 60, net)
        strap(xc, lo - 60 if channel.y[net] > hi else hi + 60, channel, net)


# Poly resistors
HEAD = 2080


def resistor(x0, y0, w, legs, leg, first="bottom", gap=480):
    """A high-resistance poly resistor from its lower left corner, its legs of body length leg
    joined by bars on alternate ends. Returns the heads (x, y, side, w) and the extent."""
    w, leg = nm(w), nm(leg)
    pitch = w + gap
    body_lo, body_hi = y0 + HEAD, y0 + HEAD + leg
    heads = []
    side = first
    for k in range(legs):
        x = x0 + k * pitch
        box("poly", x, body_lo, x + w, body_hi)
        box("polyres", x, body_lo, x + w, body_hi)
        if k < legs - 1:
            yb = body_hi if side == "bottom" else body_lo - w
            box("poly", x, yb, x + pitch + w, yb + w)
            box("polyres", x, yb, x + pitch + w, yb + w)
        if k == 0:
            heads.append((x + w // 2, y0 if side == "bottom" else body_hi + HEAD, side, w))
        if k == legs - 1:
            end = ("top" if first == "bottom" else "bottom") if legs % 2 == 1 else first
            heads.append((x + w // 2, y0 if end == "bottom" else body_hi + HEAD, end, w))
        side = "top" if side == "bottom" else "bottom"
    for hx, hy, side, hw in heads:
        ya, yb = (hy, hy + HEAD) if side == "bottom" else (hy - HEAD, hy)
        body = yb if side == "bottom" else ya
        box("poly", hx - hw // 2, ya, hx + hw // 2, yb)
        count = max(1, (hw + 10) // 710)
        xs = hx - (count * 190 + (count - 1) * 520) // 2 // 5 * 5
        for i in range(count):
            box("licon", xs + i * 710, body - 2000 if side == "bottom" else body, xs + i * 710 + 190,
                body if side == "bottom" else body + 2000)
        if side == "bottom":
            box("li", hx - hw // 2, ya, hx + hw // 2, yb + 80)
        else:
            box("li", hx - hw // 2, ya - 80, hx + hw // 2, yb)
    right = x0 + legs * w + (legs - 1) * gap
    low = y0 if any(h[2] == "bottom" for h in heads) else body_lo - w
    high = body_hi + HEAD if any(h[2] == "top" for h in heads) else body_hi + w
    return heads, (x0, low, right, high)


def head_strap(head, channel, net):
    """mcon and met1 over a head, strapped to the channel."""
    hx, hy, side, hw = head
    ya, yb = (hy + 30, hy + HEAD - 80) if side == "bottom" else (hy - HEAD + 80, hy - 30)
    mw = max(hw - 100, 250) // 10 * 10
    if hw >= 400:
        cuts("mcon", 170, 190, hx - mw // 2 + 30, ya + 30, hx + mw // 2 - 30, yb - 30)
    else:
        cuts("mcon", 170, 190, hx - 85, ya + 30, hx + 85, yb - 30)
    box("m1", hx - mw // 2, ya, hx + mw // 2, yb, net)
    strap(hx, ya if channel.y[net] < ya else yb, channel, net)


def resistor_implants(extents):
    x1, y1 = min(e[0] for e in extents), min(e[1] for e in extents)
    x2, y2 = max(e[2] for e in extents), max(e[3] for e in extents)
    box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    box("psdm", x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)


def snake_legs(l, w, legs, gap=0.48):
    """Leg length for a snake of body l, the bars counted along their centre line as Magic does."""
    return (l - (legs - 1) * (gap + w)) / legs


# MIM capacitors
def mim(x1, y1, side):
    """capm with its met4 top plate and via3 array. The caller draws the met3 plate."""
    s = nm(side)
    box("capm", x1, y1, x1 + s, y1 + s)
    box("m4", x1 + 195, y1 + 195, x1 + s - 195, y1 + s - 195)
    cuts("via3", 200, 200, x1 + 430, y1 + 430, x1 + s - 430, y1 + s - 430)
    return x1, y1, x1 + s, y1 + s


def landing(x, y):
    """A via3 and via2 stack from met4 down to met2."""
    box("m4", x - 250, y - 250, x + 250, y + 250)
    box("via3", x - 100, y - 100, x + 100, y + 100)
    box("m3", x - 250, y - 250, x + 250, y + 250)
    box("via2", x - 100, y - 100, x + 100, y + 100)


def mirror(net):
    swap = {"p": "n", "n": "p"}
    if net in ("gp", "gn", "sp", "sn", "mp", "mn", "hp", "hn", "outp", "outn"):
        return net[:-1] + swap[net[-1]]
    if net.startswith("k") and len(net) == 3:
        return net[:2] + swap[net[2]]
    return {"in": "vref", "vref": "in"}.get(net, net)


def main():
    print("ctle: drawing rows", file=sys.stderr)

    # Plan the degeneration legs first, since each switch stands under its leg's head
    gap = 900
    folds = [(f"leg{i}", LEG_R[i], LEG_FOLDS[i]) for i in (0, 1)] + [("base", BASE_R[1], 2)] + \
            [(f"leg{i}", LEG_R[i], LEG_FOLDS[i]) for i in (2, 3)]
    widths = [n * nm(0.35) + (n - 1) * 480 for _, _, n in folds]
    # Set the legs left of the axis, since the logic's well lies on the right of their switches
    x = -(sum(widths) + gap * (len(folds) - 1)) // 2 - SHIFT
    legs_x = []
    for w in widths:
        legs_x.append(x)
        x += w + gap
    ref_x = x + 400

    # Switches, bank switches and code logic, on the bottom channel
    ch5 = Channel(0, ["vss", "vdd", "k0p", "k0n", "k1p", "k1n", "k2p", "k2n", "k3p", "k3n",
                      "c3b", "c2b", "c1b", "c0b"])
    edge = ch5.top + 700
    top_edge = edge + nm(max(BANK_W))
    switches = []
    for (name, _, n), x0, w in zip(folds, legs_x, widths):
        if name == "base":
            continue
        i = int(name[-1])
        island = span(SWITCH_W[i] / 2, 0.15, 2)
        head = x0 + w - 175 if n % 2 == 0 else x0 + 175
        switches.append(mos(head - island // 2, edge, SWITCH_W[i] / 2, 0.15, ["sn", name, "sn"], [f"c{i}b"] * 2))
    # Code logic and the p side's bank switches to the left, each switch below its capacitor
    banks = []
    x = switches[0]["box"][0] - 600
    inverter = span(INV_N, 0.15, 2)
    logic_n = []
    for cols, gates in ((["c3b", "vss", "c2b"], ["c3", "c2"]), (["c1b", "vss", "c0b"], ["c1", "c0"])):
        x -= inverter
        logic_n.insert(0, mos(x, top_edge, INV_N, 0.15, cols, gates, "top"))
        x -= 400
    for i in (0, 1, 2, 3):
        x -= span(BANK_W[i], 0.15, 1) + (200 if i == 0 else 400)
        banks.append(mos(x, top_edge, BANK_W[i], 0.15, [f"k{i}p", "vss"], [f"c{i}"], "top"))
    ptap_left = x - 940

    # Logic PMOS in a well of their own, then the n side's bank switches
    x = switches[-1]["box"][2] + 1400
    well_x1 = x - 700
    logic_p = []
    for cols, gates in ((["c0b", "vdd", "c1b"], ["c0", "c1"]), (["c2b", "vdd", "c3b"], ["c2", "c3"])):
        logic_p.append(mos(x, top_edge, INV_P, 0.15, cols, gates, "top"))
        x += inverter + 400
    ntap_x = x + 200
    well_x2 = ntap_x + 340 + 300
    x = well_x2 + 800 + 340 + 600
    ptap_right = well_x2 + 800
    for i in (0, 1, 2, 3):
        banks.append(mos(x, top_edge, BANK_W[i], 0.15, ["vss", f"k{i}n"], [f"c{i}"], "top"))
        x += span(BANK_W[i], 0.15, 1) + 400
    ptap_far = x + 200
    box("nwell", well_x1, edge - 900, well_x2, top_edge + 900)
    for group in (banks[:4] + logic_n + switches, banks[4:]):
        x1, y1, x2, y2 = extent(group, 125)
        box("nsdm", x1, y1, x2, y2)
    x1, y1, x2, y2 = extent(switches, 180)
    box("lvtn", x1, y1, x2, y2)
    x1, y1, x2, y2 = extent(logic_p, 125)
    box("psdm", x1, y1, x2, y2)
    ch4 = Channel(top_edge + 1100, ["c0", "c1", "c2", "c3", "sn", "leg0", "leg1", "leg2", "leg3", "sp"])
    gate_bars(switches, ch5)
    gate_bars(logic_n + logic_p + banks, ch4)
    sd_straps(switches, ch4)
    sd_straps(logic_n + logic_p + banks, ch5)
    for xt in (ptap_left, ptap_right, ptap_far):
        tap(xt, edge - 600, xt + 340, top_edge + 600, "p", "vss", ch5)
    tap(ntap_x, edge - 600, ntap_x + 340, top_edge + 600, "n", "vdd", ch5)

    # Degeneration legs and tail reference resistor
    print("ctle: drawing resistors", file=sys.stderr)
    y0 = ch4.top + 900
    extents = []
    for (name, l, n), x0 in zip(folds, legs_x):
        h, ext = resistor(x0, y0, 0.35, n, snake_legs(l, 0.35, n))
        extents.append(ext)
        head_strap(h[0], ch4, "sp" if name != "base" else "sn")
        head_strap(h[1], ch4, name if name != "base" else "sp")
    ref_leg = snake_legs(REF_R[1], REF_R[0], 8)
    ref_heads, ext = resistor(ref_x, y0 - HEAD + nm(REF_R[0]), REF_R[0], 8, ref_leg, "top")
    extents.append(ext)
    resistor_implants(extents)
    ch3 = Channel(max(e[3] for e in extents) + 900, ["sp", "sn", "pr", "nr", "nb", "mp", "mn"])
    head_strap(ref_heads[0], ch3, "pr")
    head_strap(ref_heads[1], ch3, "nr")

    # Tails with their reference and the follower bias device
    print("ctle: drawing tails and pair", file=sys.stderr)
    edge = ch3.top + 700
    cols = ["vss", "vss"]
    for unit in TAIL_UNITS:
        cols += ["sp" if unit == "A" else "sn", "vss"]
    cols.append("vss")
    gates = [None] + ["nr"] * (2 * len(TAIL_UNITS)) + [None]
    tail_span = span(TAIL_W, TAIL_L, len(gates))
    xt = -tail_span // 2
    ref_span = span(REF_W, REF_L, 1)
    tails = [mos(xt - 800 - ref_span, edge, REF_W, REF_L, ["nr", "vss"], ["nr"]),
             mos(xt, edge, TAIL_W, TAIL_L, cols, gates),
             mos(-xt + 800, edge, REF_W, REF_L, ["vss", "pb"], ["nb"])]
    x1, y1, x2, y2 = extent(tails, 125)
    box("nsdm", x1, y1, x2, y2)
    ch2 = Channel(y2 + 1200, ["vss", "nr", "pb", "sp", "sn", "hp", "hn", "outn", "outp"])
    gate_bars(tails, ch3)
    sd_straps(tails, ch2)
    for sign in (-1, 1):
        xp = sign * (x2 + 600) - (340 if sign < 0 else 0)
        tap(xp, y1 + 125, xp + 340, y2 - 125, "p", "vss", ch2)

    # Input pair in its guard ring, with loads, mid-band and shelf resistors beside it
    edge = ch2.top + 900 + nm(PAIR_W) + 580 + 900
    island = span(PAIR_W, PAIR_L, 2)
    xs = [-island * 3 // 2 - 600, -island // 2, island // 2 + 600]
    pair = [mos(xs[0], edge, PAIR_W, PAIR_L, ["sp", "sp", "outn"], [None, "gp"], "top"),
            mos(xs[1], edge, PAIR_W, PAIR_L, ["sn", "outp", "sn"], ["gn", "gn"], "top"),
            mos(xs[2], edge, PAIR_W, PAIR_L, ["outn", "sp", "sp"], ["gp", None], "top")]
    x1, y1, x2, y2 = extent(pair, 180)
    box("lvtn", x1, y1, x2, y2)
    x1, y1, x2, y2 = extent(pair, 125)
    box("nsdm", x1, y1, x2, y2)
    # Ring of p+ tap, its top and bottom sides on li alone so that straps can cross them
    rx1, ry1, rx2, ry2 = x1 - 600, y1 - 1100, x2 + 600, y2 + 1100
    tap(rx1, ry1, rx1 + 340, ry2, "p", "vss", ch2)
    tap(rx2 - 340, ry1, rx2, ry2, "p", "vss", ch2)
    tap(rx1 + 340, ry1, rx2 - 340, ry1 + 340, "p")
    tap(rx1 + 340, ry2 - 340, rx2 - 340, ry2, "p")
    box("li", rx1 + 85, ry1 + 85, rx2 - 85, ry1 + 255)
    box("li", rx1 + 85, ry2 - 255, rx2 - 85, ry2 - 85)
    ch1 = Channel(ry2 + 700, ["mp", "mn", "vdd", "gp", "gn", "pb", "pr", "vss"])
    gate_bars(pair, ch1)
    sd_straps(pair, ch2)

    band_lo = ch2.top + 700
    shelf_leg = snake_legs(SHELF_R[1], SHELF_R[0], 4)
    for sign in (-1, 1):
        name = (lambda n: n) if sign < 0 else mirror
        placed = []
        # From the ring outwards: mid-band, shelf, load
        x = rx1 - 1400 if sign < 0 else rx2 + 1400
        for kind in ("mid", "shelf", "load"):
            w, legs, leg = {"mid": (MID_R[0], 1, MID_R[1]), "shelf": (SHELF_R[0], 4, shelf_leg),
                            "load": (LOAD_R[0], 1, LOAD_R[1])}[kind]
            width_ = nm(w) * legs + 480 * (legs - 1)
            x0 = x - width_ if sign < 0 else x
            h, ext = resistor(x0, band_lo, w, legs, leg)
            placed.append(ext)
            x = (x0 - 900) if sign < 0 else (ext[2] + 900)
            if kind == "mid":
                head_strap(h[0], ch2, name("sp"))
                head_strap(h[1], ch1, name("mp"))
            elif kind == "shelf":
                inner, outer = (h[1], h[0]) if sign < 0 else (h[0], h[1])
                head_strap(inner, ch2, name("sp"))
                head_strap(outer, ch2, name("hp"))
            else:
                head_strap(h[0], ch2, name("outn"))
                head_strap(h[1], ch1, "vdd")
        resistor_implants(placed)

    # Followers and their current sources
    print("ctle: drawing followers and bias", file=sys.stderr)
    edge = ch1.top + 700 + nm(BIAS_W) + 580 + 700
    bias_cols, bias_gates = ["vdd", "vdd"], [None]
    for unit in BIAS_UNITS:
        bias_cols += [{"E": "pr", "C": "gp", "N": "gn"}[unit], "vdd"]
        bias_gates += ["pb", "pb"]
    half = span(BIAS_W, BIAS_L, len(bias_gates))
    diode = span(DIODE_W, BIAS_L, 2)
    xd = -diode // 2
    bias = [mos(xd - 600 - half, edge, BIAS_W, BIAS_L, bias_cols, bias_gates, "top"),
            mos(xd, edge, DIODE_W, BIAS_L, ["vdd", "pb", "vdd"], ["pb", "pb"], "top"),
            mos(-xd + 600, edge, BIAS_W, BIAS_L, bias_cols[::-1], bias_gates[::-1], "top")]
    bx1, by1, bx2, by2 = extent(bias, 180)
    box("lvtn", bx1, by1, bx2, by2)
    x1, y1, x2, y2 = extent(bias, 125)
    box("psdm", x1, y1, x2, y2)
    ch0 = Channel(edge + 1100, ["pb", "in", "vref", "vdd"])
    gate_bars(bias, ch0)
    sd_straps(bias, ch0, only=("vdd",))
    sd_straps(bias, ch1, skip=("vdd",))
    for sign in (-1, 1):
        xn = sign * (bx2 + 500) - (340 if sign < 0 else 0)
        tap(xn, by1, xn + 340, by2, "n", "vdd", ch0)
    box("nwell", bx1 - 1100, by1 - 300, bx2 + 1100, by2 + 300)
    fspan = span(FOLLOW_W, FOLLOW_L, FOLLOW_NF)
    for sign in (-1, 1):
        name = (lambda n: n) if sign < 0 else mirror
        xf = -(bx2 + 1100 + 1300 + 480 + fspan) if sign < 0 else bx2 + 1100 + 1300 + 480
        cols = [name("gp") if i % 2 == 0 else "vss" for i in range(FOLLOW_NF + 1)]
        follower = mos(xf, edge, FOLLOW_W, FOLLOW_L, cols, [name("in")] * FOLLOW_NF, "top")
        fx1, fy1, fx2, fy2 = extent([follower], 180)
        box("lvtn", fx1, fy1, fx2, fy2)
        x1, y1, x2, y2 = extent([follower], 125)
        box("psdm", x1, y1, x2, y2)
        gate_bars([follower], ch0)
        sd_straps([follower], ch1)
        xn = fx1 - 840 if sign < 0 else fx2 + 500
        tap(xn, fy1, xn + 340, fy2, "n", name("gp"), ch1)
        box("nwell", min(fx1, xn) - 300, fy1 - 300, max(fx2, xn + 340) + 300, fy2 + 300)

    # Links between channels
    print("ctle: linking channels", file=sys.stderr)
    riser(-nm(0.9), "vdd", ch0, ch1)
    riser(nm(0.9), "vdd", ch0, ch1)
    riser(-nm(9.6), "pb", ch0, ch1, ch2)
    riser(nm(8.6), "pr", ch1, ch3)
    riser(-nm(8.6), "vss", ch1, ch2)
    riser(nm(9.9), "vss", ch1, ch2)
    riser(-nm(13.0), "vss", ch2, ch5)
    riser(nm(13.5), "vdd", ch0, ch5)
    riser(-nm(4.8), "sp", ch2, ch3, ch4)
    riser(nm(4.8), "sn", ch2, ch3, ch4)
    riser(-nm(15.0), "nr", ch2, ch3)
    riser(-nm(11.5), "mp", ch1, ch3)
    riser(nm(11.5), "mn", ch1, ch3)

    # Capacitors in a column on either side, the p side's on the left
    print("ctle: drawing capacitors", file=sys.stderr)
    # Take the core's edge below the bias row, which stands over the capacitors' top
    core = max(abs(x) for c in (ch2, ch3, ch4, ch5) for xs in c.reach.values() for x in xs) + 700
    for sign in (-1, 1):
        name = (lambda n: n) if sign < 0 else mirror
        inner = core + 2700                      # capm edge facing the core
        lanes = [core + 2900, core + 1950, core + 1400, core + 850]  # met2 lanes of the bank plates, the lowest plate outermost
        lands = {"outn": core + 300, "banks": core + 300, "hp": core + 1100, "mp": core + 1100}

        def place(side, y_mid):
            s = nm(side)
            x1 = sign * inner - (s if sign < 0 else 0)
            return x1, y_mid - s // 2

        def tab(plate, y, xl):
            x_edge = plate[2] - 195 if sign < 0 else plate[0] + 195
            box("m4", x_edge, y - 250, sign * xl, y + 250)

        def plate_m3(capms, ys=()):
            x1 = min(c[0] for c in capms) - (200 if sign < 0 else 600)
            x2 = max(c[2] for c in capms) + (600 if sign < 0 else 200)
            box("m3", x1, min([c[1] - 200 for c in capms] + [y - 300 for y in ys]), x2,
                max([c[3] + 200 for c in capms] + [y + 300 for y in ys]))
            return x1, x2

        # Mid-band, shelf and load capacitors share one vss plate
        y_mp, y_hp, y_out = ch1.y[name("mp")], ch2.y[name("hp")], ch2.y[name("outn")]
        c_mid = mim(*place(MID_C, y_mp), MID_C)
        c_shelf = mim(*place(SHELF_C, min(y_hp, c_mid[1] - 840 - nm(SHELF_C) // 2)), SHELF_C)
        c_load = mim(*place(LOAD_C, c_shelf[1] - 840 - nm(LOAD_C) // 2), LOAD_C)
        px1, px2 = plate_m3([c_mid, c_shelf, c_load], [ch1.y["vss"], ch2.y["vss"]])
        xv = px2 - 300 if sign < 0 else px1 + 300
        for c in (ch1, ch2):
            box("via2", xv - 100, c.y["vss"] - 100, xv + 100, c.y["vss"] + 100)
            c.reach["vss"].append(xv)
        tab(c_mid, y_mp, lands["mp"])
        landing(sign * lands["mp"], y_mp)
        ch1.reach[name("mp")].append(sign * lands["mp"])
        tab(c_shelf, y_hp, lands["hp"])
        landing(sign * lands["hp"], y_hp)
        ch2.reach[name("hp")].append(sign * lands["hp"])
        y_cl = (c_load[1] + c_load[3]) // 2
        tab(c_load, y_cl, lands["outn"])
        box("m4", sign * lands["outn"] - 250, y_cl - 250, sign * lands["outn"] + 250, y_out + 250)
        landing(sign * lands["outn"], y_out)
        ch2.reach[name("outn")].append(sign * lands["outn"])

        # Bank capacitors, each on its own plate, tops joined on met4 and taken to mp below
        y = c_load[1] - 1800
        spine = []
        for i in (3, 2, 1, 0):
            s = nm(BANK_C[i])
            c = mim(*place(BANK_C[i], y - s // 2), BANK_C[i])
            bx1, bx2 = plate_m3([c])
            xv = bx2 - 300 if sign < 0 else bx1 + 300
            yv = c[1] + 200
            box("via2", xv - 100, yv - 100, xv + 100, yv + 100)
            net = name(f"k{i}p")
            lane = sign * lanes[i]
            box("m2", min(xv, lane) - 150, yv - 185, max(xv, lane) + 150, yv + 185)
            box("m2", lane - 150, ch5.y[net] - 160, lane + 150, yv + 185)
            ch5.reach[net].append(lane)
            yt = (c[1] + c[3]) // 2
            tab(c, yt, lands["banks"])
            spine.append(yt)
            y = c[1] - 1600
        y_banks = ch3.y[name("mp")]
        box("m4", sign * lands["banks"] - 250, min(spine + [y_banks]) - 250, sign * lands["banks"] + 250,
            max(spine + [y_banks]) + 250)
        landing(sign * lands["banks"], y_banks)
        ch3.reach[name("mp")].append(sign * lands["banks"])

    # Draw each p track as the mirror image of its n track, so the halves load alike
    for c in channels:
        for net in list(c.reach):
            if net != mirror(net) and mirror(net) in c.reach and not net.startswith("k"):
                c.reach[net] += [-x for x in c.reach[mirror(net)]]

    check_shorts()
    for c in channels:
        for net, xs in c.reach.items():
            box("m2", min(xs) - 250, c.y[net] - 160, max(xs) + 250, c.y[net] + 160)

    # Label every port on its track, and the tail node that the benches probe
    for net, c in (("in", ch0), ("vref", ch0), ("vdd", ch0), ("vss", ch2), ("outp", ch2), ("outn", ch2),
                   ("nb", ch3), ("c0", ch4), ("c1", ch4), ("c2", ch4), ("c3", ch4), ("sp", ch2)):
        xs = c.reach[net]
        top.shapes(index["m2.label"]).insert(db.Text(net, (min(xs) + max(xs)) // 2, c.y[net]))

    top.shapes(index["npc"]).insert(npc.sized(140).sized(-140))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"ctle: wrote {OUT}", file=sys.stderr)


if __name__ == "__main__":
    main()
