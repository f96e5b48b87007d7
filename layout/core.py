# ----------------------------------------------------------------------------
# core.py : stage-1 core layout, ota1 and int1 leaves
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

LAYERS = {
    "NWELL": (64, 20), "DIFF": (65, 20), "TAP": (65, 44), "POLY": (66, 20),
    "LICON": (66, 44), "LI": (67, 20), "MCON": (67, 44), "M1": (68, 20),
    "VIA1": (68, 44), "M2": (69, 20), "VIA2": (69, 44), "M3": (70, 20),
    "VIA3": (70, 44), "M4": (71, 20), "CAPM": (89, 44), "NSDM": (93, 44),
    "PSDM": (94, 20), "NPC": (95, 20), "LVTN": (125, 44),
}
TEXT = {"LI": (67, 5), "M1": (68, 5), "M2": (69, 5), "M3": (70, 5), "M4": (71, 5)}

# ============================================================ rules in use
TRACK = 0.6          # channel track pitch
TRACK_WIDTH = 0.37   # as wide as a via2 pad, so that pads leave no notch
RISER = 0.8          # riser pitch in ota1
TAP_H = 0.53         # tap strip and rail height
TAP_GAP = 0.6        # tap strip to device diffusion
STUB_PITCH = 0.92    # source to gate to drain stub pitch, twice 0.46


def snap(value):
    return round(value * 200) / 200


# ============================================================ schematic sizes
def devices(name):
    """{instance: (nets d g s b, model, w, l)} of the MOSFETs in a schematic."""
    found = {}
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("XM"):
            values = dict(word.lower().split("=") for word in words[6:] if "=" in word)
            found[words[0].upper()] = (words[1:5], words[5], float(values["w"]), float(values["l"]))
    return found


# ============================================================ drawing surface
class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.trans = db.DTrans()

    def box(self, layer, x0, y0, x1, y1):
        shape = self.trans * db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        nm = [round(value * 200) * 5 for value in (shape.left, shape.bottom, shape.right, shape.top)]
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(*nm))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(
            db.Text(text, db.Trans(db.Vector(round(point.x * 1000), round(point.y * 1000)))))

    def point(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return snap(point.x), snap(point.y)


# ============================================================ vias
# Each via: its cut and the squares of the two metals that it joins (cut
# and enclosures from the kit's rules for the cut and its landing metals).
VIAS = {
    "mcon": ("MCON", 0.17, (("M1", 0.29),)),
    "via1": ("VIA1", 0.15, (("M1", 0.32), ("M2", 0.32))),
    "via2": ("VIA2", 0.2, (("M2", 0.37), ("M3", 0.4))),
    "via3": ("VIA3", 0.2, (("M3", 0.4), ("M4", 0.33))),
}


def via(kind, sheet, x, y):
    cut, size, metals = VIAS[kind]
    sheet.square(cut, x, y, size)
    for layer, square in metals:
        sheet.square(layer, x, y, square)


def mcon(sheet, x, y):
    via("mcon", sheet, x, y)


def via1(sheet, x, y):
    via("via1", sheet, x, y)


def via2(sheet, x, y):
    via("via2", sheet, x, y)


def via3(sheet, x, y):
    via("via3", sheet, x, y)


def vline(sheet, layer, x, y0, y1, width):
    sheet.box(layer, x - width / 2, y0, x + width / 2, y1)


def hline(sheet, layer, y, x0, x1, width):
    sheet.box(layer, x0, y - width / 2, x1, y + width / 2)


# ============================================================ devices
def mos(sheet, x0, kind, w, l, nets, lvt=False, jog=False):
    """One diffusion strip, drawn with its top at y = 0 and gate contacts above.

    nets alternate diffusion and gate nets: [sd0, g0, sd1, ..., sdn]. Returns
    the contact points as (x, y, net, part) in the sheet's coordinates, part
    being "top" or "bottom" for a diffusion and "gate" for a gate.
    """
    sd = max(0.29, snap(STUB_PITCH - l))
    count = len(nets) // 2
    length = snap((count + 1) * sd + count * l)
    sheet.box("DIFF", x0, -w, x0 + length, 0)
    sheet.box("NSDM" if kind == "n" else "PSDM", x0 - 0.125, -w - 0.125, x0 + length + 0.125, 0.125)
    if lvt:
        sheet.box("LVTN", x0 - 0.1, -w - 0.18, x0 + length + 0.1, 0.18)
    rows = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    first = snap(-w / 2 - (rows - 1) * 0.17)
    contacts = [snap(first + 0.34 * n) for n in range(rows)]
    points = []
    for index in range(count + 1):
        x = snap(x0 + index * (sd + l) + sd / 2)
        for y in contacts:
            sheet.square("LICON", x, y, 0.17)
        sheet.box("LI", x - 0.085, contacts[0] - 0.18, x + 0.085, contacts[-1] + 0.18)
        for y, part in ((contacts[-1], "top"), (contacts[0], "bottom")):
            points.append((*sheet.point(x, y), nets[2 * index], part, (x, y)))
    for index in range(count):
        x = snap(x0 + index * (sd + l) + sd + l / 2)
        sheet.box("POLY", x - l / 2, -w - 0.13, x + l / 2, 0.16)
        # A short gate next to another gate net's stub takes its contact
        # beyond the drain, so that the two stubs never share a column.
        pad = snap(x + STUB_PITCH) if jog else x
        half = max(0.135, l / 2)
        sheet.box("POLY", min(x - l / 2, pad - half), 0.16, max(x + l / 2, pad + half), 0.49)
        sheet.square("LICON", pad, 0.325, 0.17)
        sheet.box("NPC", pad - 0.185, 0.14, pad + 0.185, 0.51)
        sheet.box("LI", pad - 0.1, 0.145, pad + 0.1, 0.505)
        mcon(sheet, pad, 0.325)
        points.append((*sheet.point(pad, 0.325), nets[2 * index + 1], "gate", (pad, 0.325)))
    return points, length


def contact_sd(sheet, point):
    """An mcon on the diffusion contact that a stub leaves from."""
    mcon(sheet, point[0], point[1])


def tap_strip(sheet, kind, x0, x1, y0):
    """Well or substrate tap under a met1 rail of the same height."""
    yc = y0 + TAP_H / 2
    sheet.box("TAP", x0, y0, x1, y0 + TAP_H)
    sheet.box("PSDM" if kind == "p" else "NSDM", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_H + 0.125)
    count = int((x1 - x0 - 0.29) / 0.34) + 1
    start = snap((x0 + x1) / 2 - (count - 1) * 0.17)
    for n in range(count):
        sheet.square("LICON", start + 0.34 * n, yc, 0.17)
    sheet.box("LI", start - 0.165, yc - 0.085, start + 0.34 * (count - 1) + 0.165, yc + 0.085)
    for n in range(0, count, 2):
        sheet.square("MCON", start + 0.34 * n, yc, 0.17)
    sheet.box("M1", x0, y0, x1, y0 + TAP_H)


def capacitor(sheet, cx, cy):
    """One cap_mim_m3_1 unit. Its plate reaches further down to take a via2."""
    half = UNIT / 2
    sheet.box("CAPM", cx - half, cy - half, cx + half, cy + half)
    sheet.box("M3", cx - half - 0.14, cy - half - 0.44, cx + half + 0.14, cy + half + 0.14)


# ============================================================ int1
# Magic reads a via2 as its cut grown by 0.04 um and keeps that 0.1 um from
# the capm, and keeps unrelated metal3 1.34 um away. A plate's via2 then
# needs 1.78 um between units, so the pitch is 8.85 um rather than 8.8 um.
PITCH = 8.85
UNIT = 7.07
PLATE_VIA = -(UNIT / 2 + 0.24)
# Common-centroid map of the inner 7 by 7 units, top row first: s S = Cs1 of
# sides A and B, i I = Ci1, c C = Cc, m M = Cm, . = dummy. Side B is side A
# turned about the centre, and the centroid of each side's Cs1 and Ci1 is the
# centre itself.
ARRAY = """
S c I s i . i
m I . . S . I
i s i s I I i
. C . . . c .
I i i S I S I
i . s . . i M
I . I S i C s
"""
TOP = {"s": "TA", "S": "TB", "i": "SUMN", "I": "SUMP", "c": "CMC", "C": "CMC", "m": "MP", "M": "MN", ".": "VSSA"}
BOTTOM = {"s": "BA", "S": "BB", "i": "OUTP", "I": "OUTN", "c": "OUTP", "C": "OUTN", "m": "LP", "M": "LN", ".": "VSSA"}
TOP_OFFSETS = (-3.2, -1.6, 0.0, 1.6, 3.2)
BOTTOM_OFFSETS = (-2.4, -0.8, 0.8, 2.4)

# Channel tracks, top first. Plate nets reach down from the array, so every
# bottom-plate net sits above every top-plate net, and one free track parts
# the two groups. Nets that cross the seam sit two tracks apart.
TRACKS = [
    "VDDA", "BA", "OUTP", "BB", "OUTN", "LP", "VSSA", "LN", None,
    "SUMN", "TA", "SUMP", "TB", "CMC", "MP", "MN",
    "CMREF", "INP", "INN", "VREFP", "VREFN", "VCM", "VCMI", "CAL", "CALB",
    "D1", "D1B", "P1", "P1B", "P2", "P2B", "P1E", "P1EB", "P2E", "P2EB",
    "IA", "IB", "RA", "RB",
]
SEAM = ["VDDA", "OUTP", "OUTN", "VSSA", "SUMN", "SUMP", "CMC", "CMREF"]
INT1_PORTS = ("INP INN VREFP VREFN VCM VCMI CAL SUMP SUMN OUTP OUTN CMC CMREF "
              "D1 D1B P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA VSSA").split()

# Switch slots, left to right: a transmission gate (nfet, pfet), a lone
# nfet, or the local inverter (nfet, pfet). Side B mirrors side A.
SIDE_A = [("tg", "XMSA1N", "XMSA1P"), ("tg", "XMSA2N", "XMSA2P"), ("tg", "XMSA5N", "XMSA5P"),
          ("tg", "XMSA3N", "XMSA3P"), ("tg", "XMSA4N", "XMSA4P"), ("tg", "XMSA6N", "XMSA6P"),
          ("n", "XMSA7"), ("n", "XMSA8")]
CMFB_P = [("tg", "XMMP1N", "XMMP1P"), ("tg", "XMMP2N", "XMMP2P"), ("n", "XMMP3"), ("n", "XMMP4")]
SLOTS = (SIDE_A + CMFB_P + [("inv", "XMCI2", "XMCI1")]
         + [tuple(name.replace("MP", "MN") for name in slot) for slot in reversed(CMFB_P)]
         + [tuple(name.replace("SA", "SB") for name in slot) for slot in reversed(SIDE_A)])
SLOT_PITCH = 2.4
SLOT_START = 3.0
N_TOP = 2.4          # nfet diffusion top
JOIN_X = 73.8        # int1's seam nets turn up to met4 here


def int1_geometry():
    """y of each channel track and of the rows, shared with the core."""
    channel_bottom = N_TOP + 1.0
    count = len(TRACKS)
    tracks = {net: snap(channel_bottom + 0.3 + TRACK * (count - 1 - n)) for n, net in enumerate(TRACKS) if net}
    p_bottom = snap(channel_bottom + TRACK * count + 1.0)
    convert = snap(p_bottom + 4.0)
    return tracks, p_bottom, convert, snap(convert + 1.1)


def stub(sheet, point, y_to, layer_width=0.2):
    x, y = point[0], point[1]
    vline(sheet, "M1", x, min(y, y_to), max(y, y_to), layer_width)


def draw_int1(layout):
    sheet = Sheet(layout, "antrate_int1")
    parts = devices("antrate_int1")
    tracks, p_bottom, convert, array_bottom = int1_geometry()
    width = 9 * PITCH

    # array
    reach = {}
    grid = [line.split() for line in ARRAY.strip().splitlines()]
    roles = {}
    for i in range(9):
        for j in range(9):
            inner = 1 <= i <= 7 and 1 <= j <= 7
            roles[i, j] = grid[7 - j][i - 1] if inner else "."
    for i in range(9):
        cx = snap(PITCH / 2 + PITCH * i)
        column = [roles[i, j] for j in range(9)]
        tops = sorted({TOP[r] for r in column}, key=lambda net: (net != "VSSA", TRACKS.index(net)))
        bottoms = sorted({BOTTOM[r] for r in column} - {"VSSA"}, key=TRACKS.index)
        top_x = {net: snap(cx + offset) for net, offset in zip(tops, TOP_OFFSETS)}
        bottom_x = {net: snap(cx + offset) for net, offset in zip(bottoms, BOTTOM_OFFSETS)}
        bottom_x["VSSA"] = top_x["VSSA"]
        assert len(tops) <= len(TOP_OFFSETS) and len(bottoms) <= len(BOTTOM_OFFSETS)
        highest = {}
        for j in range(9):
            cy = snap(array_bottom + PITCH / 2 + PITCH * j)
            capacitor(sheet, cx, cy)
            top, bottom = TOP[roles[i, j]], BOTTOM[roles[i, j]]
            for dy in (-2.0, 0.0, 2.0):
                via3(sheet, top_x[top], cy + dy)
            via2(sheet, bottom_x[bottom], cy + PLATE_VIA)
            highest[("top", top)] = cy + 2.0
            highest[("bottom", bottom)] = cy + PLATE_VIA
        for (side, net), y in highest.items():
            if side == "top":
                x = top_x[net]
                low = convert - 0.5 if net == "VSSA" else tracks[net] + 0.45
                vline(sheet, "M4", x, low - 0.165, y + 0.165, 0.3)
                if net == "VSSA":
                    via3(sheet, x, convert - 0.5)
                    sheet.box("M3", x - 0.2, convert - 0.7, x + 0.2, convert + 0.2)
                else:
                    via3(sheet, x, tracks[net] + 0.45)
                    via2(sheet, x, tracks[net])
                    reach.setdefault(net, []).append(x)
                    sheet.box("M3", x - 0.2, tracks[net] - 0.2, x + 0.2, tracks[net] + 0.65)
            else:
                x = bottom_x[net]
                vline(sheet, "M2", x, convert, y, 0.3)
                via2(sheet, x, convert)
                vline(sheet, "M3", x, tracks[net] - 0.2, convert + 0.2, 0.3)
                via2(sheet, x, tracks[net])
                reach.setdefault(net, []).append(x)

    # switch rows
    n_rail = snap(N_TOP - 1.0 - TAP_GAP - TAP_H)
    p_rail = snap(p_bottom + 2.0 + TAP_GAP)
    ends = reach

    def place(name, x_source, flip, jog=False):
        nets, model, w, l = parts[name]
        kind = "p" if "pfet" in model else "n"
        sd = max(0.29, snap(STUB_PITCH - l))
        x0 = snap(x_source - sd / 2)
        sheet.trans = db.DTrans(db.DTrans.M0, db.DVector(0, p_bottom)) if flip else db.DTrans(db.DVector(0, N_TOP))
        points, length = mos(sheet, x0, kind, w, l, [nets[2], nets[1], nets[0]], lvt="lvt" in model, jog=jog)
        sheet.trans = db.DTrans()
        rail, rail_net = (p_rail, "VDDA") if flip else (n_rail + TAP_H, "VSSA")
        for point in points:
            net, part = point[2], point[3]
            if part == "gate":
                stub(sheet, point, tracks[net])
                via1(sheet, point[0], tracks[net])
                ends.setdefault(net, []).append(point[0])
            elif net == rail_net and part == "bottom":
                contact_sd(sheet, point)
                stub(sheet, point, rail)
            elif net != rail_net and part == "top":
                contact_sd(sheet, point)
                stub(sheet, point, tracks[net])
                via1(sheet, point[0], tracks[net])
                ends.setdefault(net, []).append(point[0])
        return x0 + length

    right = 0
    for index, slot in enumerate(SLOTS):
        x_source = snap(SLOT_START + SLOT_PITCH * index)
        if slot[0] == "tg":
            right = max(right, place(slot[1], x_source, False, jog=True), place(slot[2], x_source, True))
        elif slot[0] == "n":
            right = max(right, place(slot[1], x_source, False))
        else:
            right = max(right, place(slot[1], x_source, False), place(slot[2], x_source, True))
    tap_strip(sheet, "p", 0.3, right + 0.5, n_rail)
    tap_strip(sheet, "n", 0.3, right + 0.5, p_rail)
    sheet.box("NWELL", 0.0, p_bottom - 0.7, right + 1.0, p_rail + TAP_H + 0.2)

    # supply connectors between the rails and their tracks
    vline(sheet, "M1", 0.6, n_rail, tracks["VSSA"], 0.2)
    via1(sheet, 0.6, tracks["VSSA"])
    vline(sheet, "M1", 1.4, tracks["VDDA"], p_rail + TAP_H, 0.2)
    via1(sheet, 1.4, tracks["VDDA"])
    ends.setdefault("VSSA", []).append(0.6)
    ends.setdefault("VDDA", []).append(1.4)

    # channel tracks, seam nets turned up to met4 at the right edge
    for net, y in tracks.items():
        used = ends.get(net, []) + ([JOIN_X] if net in SEAM else []) or [2.0]
        x_start = 0.0 if net in INT1_PORTS and net not in SEAM else min(used) - 0.3
        hline(sheet, "M2", y, x_start, max(used) + 0.3, TRACK_WIDTH)
        if net in SEAM:
            via2(sheet, JOIN_X, y)
            sheet.box("M3", JOIN_X - 0.2, y - 0.2, JOIN_X + 0.7, y + 0.2)
            via3(sheet, JOIN_X + 0.5, y)
            hline(sheet, "M4", y, JOIN_X + 0.5, width, 0.3)
    for net in INT1_PORTS:
        if net in SEAM:
            sheet.label("M4", net, width - 0.15, tracks[net])
        else:
            sheet.label("M2", net, 0.1, tracks[net])
    return sheet.cell, width, tracks


# ============================================================ ota1
# int1 net whose seam track each ota1 port meets
OTA1_PINS = {"INP": "SUMP", "INN": "SUMN", "OUTP": "OUTP", "OUTN": "OUTN",
             "CMC": "CMC", "CMREF": "CMREF", "VDDA": "VDDA", "VSSA": "VSSA"}
RISERS = ["IBIAS", "INP", "INN", "OUTP", "OUTN", "CMC", "CMREF", "VDDA", "VSSA",
          "FOLDN", "FOLDP", "TAIL", "SRCN", "SRCP", "VNC", "NB", "VPC"]
OTA_LEFT = 1.0
STRIP_GAP = 0.8


def single(part, name):
    nets, model, w, l = part[name]
    return {"w": w, "l": l, "model": model, "nets": [nets[2], nets[1], nets[0]]}


def fingers(part, name, count):
    """A device as count fingers that share their drains pairwise."""
    nets, model, w, l = part[name]
    drain, gate, source = nets[:3]
    sequence = [source]
    for n in range(count):
        sequence += [gate, drain if n % 2 == 0 else source]
    return {"w": snap(w / count), "l": l, "model": model, "nets": sequence}


def abba(part, first, second, shared_outside):
    """Two matched devices in one strip, A B B A or A A B B B B A A."""
    nets_a, model, w, l = part[first]
    nets_b = part[second][0]
    if shared_outside:
        # The end dummies share the common source, gate included.
        s = nets_a[2]
        pair_a = [nets_a[1], nets_a[0], nets_a[1], s]
        pair_b = [nets_b[1], nets_b[0], nets_b[1], s]
        sequence = [s, s, s] + pair_a + pair_b + pair_b + pair_a + [s, s]
        return {"w": snap(w / 4), "l": l, "model": model, "nets": sequence}
    s = nets_a[2]
    sequence = [nets_a[0], nets_a[1], s, nets_b[1], nets_b[0], nets_b[1], s, nets_a[1], nets_a[0]]
    return {"w": snap(w / 2), "l": l, "model": model, "nets": sequence}


def cross(part, first, second):
    """Two matched devices as A B over B A, a strip a row."""
    nets_a, model, w, l = part[first]
    nets_b = part[second][0]
    s = nets_a[2]
    lower = [nets_a[0], nets_a[1], s, nets_b[1], nets_b[0]]
    upper = [nets_b[0], nets_b[1], s, nets_a[1], nets_a[0]]
    return [{"w": snap(w / 2), "l": l, "model": model, "nets": nets} for nets in (lower, upper)]


def dummy(spec, net):
    return {"w": spec["w"], "l": spec["l"], "model": spec["model"], "nets": [net, net, net]}


def ota1_rows(part):
    """Rows from the bottom up: (kind, [strips]). Every row faces the channel above it."""
    lower, upper = cross(part, "XMN1", "XMN2")
    tops = abba(part, "XMS1", "XMS2", False)
    pair = abba(part, "XMI1", "XMI2", True)
    return [
        ("n", [single(part, "XMB4"), single(part, "XMB5")]),
        ("n", [single(part, "XMB2"), single(part, "XMR2"), single(part, "XMC1"), single(part, "XMC2")]),
        ("n", [dummy(lower, "VSSA"), lower, dummy(lower, "VSSA")]),
        ("n", [dummy(upper, "VSSA"), upper, dummy(upper, "VSSA")]),
        # The reference and tail stay single fingers. Split fingers of 4 um or
        # 6 um fall in other model bins than the schematic's 8 um and 12 um,
        # and the drawn mirrors then copy 15% to 20% less current.
        ("p", [fingers(part, "XMD1", 2), fingers(part, "XMD2", 2), single(part, "XMB6"),
               single(part, "XMT1"), single(part, "XMT2"), single(part, "XMP0")]),
        ("p", [pair]),
        ("p", [dummy(tops, "VDDA"), tops, dummy(tops, "VDDA")]),
        ("p", [single(part, "XMB1"), single(part, "XMB3"), single(part, "XMR1")]),
    ]


def channel_nets(strips, rail_net):
    """Nets that a row's stubs take up to its channel."""
    found = set()
    for spec in strips:
        for index, net in enumerate(spec["nets"]):
            if index % 2 or net != rail_net:
                found.add(net)
    return sorted(found, key=RISERS.index)


def draw_ota1(layout, seam):
    sheet = Sheet(layout, "antrate_ota1")
    rows = ota1_rows(devices("antrate_ota1"))
    riser_x = {net: snap(OTA_LEFT + RISER * n) for n, net in enumerate(RISERS)}
    pins = {port: seam[net] for port, net in OTA1_PINS.items()}
    pins["IBIAS"] = snap(max(seam.values()) + 1.8)
    uses = {net: int(net in pins) for net in RISERS}
    for kind, strips in rows:
        uses["VSSA" if kind == "n" else "VDDA"] += 1
        for net in channel_nets(strips, "VSSA" if kind == "n" else "VDDA"):
            uses[net] += 1
    risen = {net for net, count in uses.items() if count > 1 or net in pins}
    spans = {net: [pins[net]] if net in pins else [] for net in RISERS}

    y = 0.0
    wells = []
    width = 0.0
    for kind, strips in rows:
        rail = y + 0.2
        rail_net = "VSSA" if kind == "n" else "VDDA"
        top = snap(rail + TAP_H + TAP_GAP + max(spec["w"] for spec in strips))
        sheet.trans = db.DTrans(db.DVector(0, top))
        x = OTA_LEFT
        points = []
        for spec in strips:
            found, length = mos(sheet, x, kind, spec["w"], spec["l"], spec["nets"], lvt="lvt" in spec["model"])
            points += found
            x = snap(x + length + STRIP_GAP)
        sheet.trans = db.DTrans()
        right = snap(x - STRIP_GAP)
        width = max(width, right)
        tap_strip(sheet, "p" if kind == "n" else "n", OTA_LEFT - 0.4, right + 0.4, rail)
        x_rail = riser_x[rail_net]
        via1(sheet, x_rail + 0.45, rail + TAP_H / 2)
        sheet.box("M2", x_rail - 0.185, rail + TAP_H / 2 - 0.185, x_rail + 0.61, rail + TAP_H / 2 + 0.185)
        via2(sheet, x_rail, rail + TAP_H / 2)
        spans[rail_net].append(rail + TAP_H / 2)

        channel = channel_nets(strips, rail_net)
        tracks = {net: snap(top + 1.0 + TRACK * n) for n, net in enumerate(channel)}
        reach = {net: [riser_x[net]] if net in risen else [] for net in channel}
        for point in points:
            net, part = point[2], point[3]
            if part == "gate" or (net != rail_net and part == "top"):
                if part != "gate":
                    contact_sd(sheet, point)
                stub(sheet, point, tracks[net])
                via1(sheet, point[0], tracks[net])
                reach[net].append(point[0])
            elif net == rail_net and part == "bottom":
                contact_sd(sheet, point)
                stub(sheet, point, rail + TAP_H)
        for net, y_track in tracks.items():
            hline(sheet, "M2", y_track, min(reach[net]) - 0.3, max(reach[net]) + 0.3, TRACK_WIDTH)
            if net in risen:
                via2(sheet, riser_x[net], y_track)
                spans[net].append(y_track)
        if kind == "p":
            wells.append((rail, top))
        y = snap(top + 1.0 + TRACK * len(channel) + 0.2)
    sheet.box("NWELL", 0.0, wells[0][0] - 0.4, width + 0.9, wells[-1][1] + 0.8)

    # risers and pins
    for net in risen:
        vline(sheet, "M3", riser_x[net], min(spans[net]) - 0.2, max(spans[net]) + 0.2, 0.3)
    for port, y_pin in pins.items():
        hline(sheet, "M4", y_pin, 0.0, riser_x[port] + 0.165, 0.3)
        via3(sheet, riser_x[port], y_pin)
        sheet.label("M4", port, 0.15, y_pin)
    return sheet.cell, snap(width + 0.9), pins


# ============================================================ core
CORE_PORTS = ("INP INN VREFP VREFN VCM VCMI CAL X1P X1N CMREF1 D1 D1B P1 P1B P2 P2B "
              "P1E P1EB P2E P2EB IBIAS VDDA VSSA").split()
CORE_NETS = {"X1P": "OUTP", "X1N": "OUTN", "CMREF1": "CMREF"}
GAP = 1.5


def draw_core(layout, int1, int1_width, seam, ota1, ota1_pins):
    sheet = Sheet(layout, "antrate_core")
    sheet.cell.insert(db.CellInstArray(int1.cell_index(), db.Trans()))
    x_ota = snap(int1_width + GAP)
    sheet.cell.insert(db.CellInstArray(ota1.cell_index(), db.Trans(db.Vector(round(x_ota * 1000), 0))))
    for net, y in seam.items():
        hline(sheet, "M4", y, int1_width - 0.3, x_ota + 0.3, 0.3)
    for port in CORE_PORTS:
        net = CORE_NETS.get(port, port)
        if port == "IBIAS":
            sheet.label("M4", port, x_ota + 0.15, ota1_pins["IBIAS"])
        elif net in seam:
            sheet.label("M4", port, int1_width + GAP / 2, seam[net])
        else:
            sheet.label("M2", port, 0.1, TRACK_Y[net])
    return sheet.cell


TRACK_Y = {}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    int1, int1_width, tracks = draw_int1(layout)
    TRACK_Y.update(tracks)
    seam = {net: tracks[net] for net in SEAM}
    ota1, _, ota1_pins = draw_ota1(layout, seam)
    core = draw_core(layout, int1, int1_width, seam, ota1, ota1_pins)
    for cell in (int1, ota1, core):
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        layout.write(str(OUT / f"{cell.name}.gds"), options)
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
