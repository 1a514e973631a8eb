# core layout: klayout -zz -r layout/core.py [-rd gds=PATH], with KLAYOUT_PATH on the kit's klayout folder
import os

import pya

GDS = globals().get("gds", "build/layout/core.gds")
LIB = "SG13_dev"

# LAYERS (layer, datatype)
ACTIV, POLY, CONT, M1, V1, M2, V2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, TEXT, M3_TEXT = (31, 0), (63, 0), (30, 25)

# PITCHES AND RULES (um)
GRID = 0.005
GAP = 0.7                  # activ to activ in a row (pSD.b 0.31 between PMOS)
WELL_GAP = 2.45            # activ to activ across wells of two nets: NW.b1 1.8 plus 2 x NW.c 0.31
CUT, CUT_SPACE = 0.16, 0.18
POLY_ENC = 0.07            # GatPoly around a contact
VIA, VIA_END = 0.19, 0.05  # Via1 and Via2, and the metal beyond them on two sides
PAD_W = 0.21               # Metal1 under a Via1 across a strip
STRIP_W = 0.16
TRACK_W, TRACK_SPACE = 0.3, 0.6
SUPPLY_W = 1.0             # Metal3 columns of the supplies; 0.6 um to their neighbours (M3.f)
COLUMN_W, COLUMN_SPACE, SUPPLY_SPACE = 0.3, 0.4, 0.6
PAIR_SHIFT = 8.0           # centres the pair over the mirror load
ZONE = 0.4                 # device to its first track
ROW_GAP = 0.8              # between the track zones of two rows
TIE_W = {"ntap1": 1.0, "ptap1": 0.3}  # an ntap1's nBuLay 1.48 um wide (NBL.a)
TIE_STUB = 0.26            # Metal1 from a tie to its track
SUPPLIES = ("VDDA", "VSS")
PORTS = ("VDDA", "VSS", "INT", "INR", "VBP", "VBP2", "FLAG")


# DEVICES: (name in core, pcell, w, l, ng, drain, gate, source); dummies tied to their bulk rail
def mos(name, kind, w, l, ng, d, g, s):
    return ("mos", name, kind, {"w": w, "l": l, "ng": str(ng)}, (d, g, s))


def pair(name, d, g):
    return mos(f"XPRE.{name}", "pmos", "48u", "0.5u", 4, d, g, "VCS")


def load(name, d):
    return mos(f"XPRE.{name}", "nmos", "9.2u", "1u", 2, d, "D", "VSS")


def tail(n):
    return mos(f"XPRE.XMT{n}", "pmos", "98u", "1u", 8, "VCS", "VBP", "VDDA")


def dummy(kind, w, l, ng, rail):
    return mos("DUMMY", kind, w, l, ng, rail, rail, rail)


def tie(net, kind):
    return ("tie", net, kind)


def gap(width):
    """Activ to activ; it also closes an n-well."""
    return ("gap", width)


PTAP = tie("VSS", "ptap1")
NTAP_VCS, NTAP_OUT1, NTAP_VDDA = tie("VCS", "ntap1"), tie("OUT1", "ntap1"), tie("VDDA", "ntap1")

ROWS = [  # bottom to top; a flipped row has its gates above and its drains and sources below
    (False, [  # leakers on either side of the mirror load ABBA, stage-2 NMOS, buffer NMOS
        PTAP, mos("XPRE.XMKD", "nmos", "0.15u", "10u", 1, "D", "VDDA", "VSS"), PTAP,
        dummy("nmos", "9.2u", "1u", 2, "VSS"), load("XMLA1", "D"), load("XMLB1", "OUT1"),
        load("XMLB2", "OUT1"), load("XMLA2", "D"), dummy("nmos", "9.2u", "1u", 2, "VSS"), PTAP,
        mos("XPRE.XMN2", "nmos", "4.6u", "1u", 1, "OUT2", "OUT1", "VSS"),
        mos("XPRE.XMKO", "nmos", "0.15u", "10u", 1, "VSS", "VDDA", "OUT1"), PTAP,  # OUT1 on the left head
        mos("XBUF.XMN1", "nmos", "0.5u", "0.13u", 1, "MID", "OUT2", "VSS"),
        mos("XBUF.XMN2", "nmos", "1.5u", "0.13u", 1, "FLAG", "MID", "VSS"), PTAP]),
    (True, [  # pair ABBA over the load (well on VCS), clamp (well on OUT1), stage-2 load, buffer PMOS, leaker
        gap(PAIR_SHIFT), NTAP_VCS, dummy("pmos", "48u", "0.5u", 4, "VCS"), pair("XMPA1", "D", "INT"),
        pair("XMPB1", "OUT1", "INR"), pair("XMPB2", "OUT1", "INR"), pair("XMPA2", "D", "INT"),
        dummy("pmos", "48u", "0.5u", 4, "VCS"), NTAP_VCS, gap(WELL_GAP),
        NTAP_OUT1, mos("XPRE.XMC", "pmos", "8u", "0.13u", 2, "D", "OUT2", "OUT1"), gap(WELL_GAP),
        NTAP_VDDA, mos("XPRE.XMP2A", "pmos", "3.62u", "0.5u", 1, "OUT2", "VBP2", "VDDA"),
        mos("XPRE.XMP2B", "pmos", "3.62u", "0.5u", 1, "OUT2", "VBP2", "VDDA"),
        mos("XBUF.XMP1", "pmos", "2u", "0.13u", 1, "MID", "OUT2", "VDDA"),
        mos("XBUF.XMP2", "pmos", "3u", "0.13u", 1, "FLAG", "MID", "VDDA"), NTAP_VDDA,
        mos("XPRE.XMKU", "pmos", "0.2u", "5u", 1, "OUT2", "VSS", "VDDA"), NTAP_VDDA]),
    (False, [NTAP_VDDA, tail(1), tail(2), NTAP_VDDA, tail(3), tail(4), NTAP_VDDA]),
    (True, [NTAP_VDDA, tail(5), tail(6), NTAP_VDDA, tail(7), tail(8), NTAP_VDDA]),
]


# DRAWING
def snap(v):
    return round(v / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def path(cell, layer, p1, p2, w):
    """A straight wire of width w from p1 to p2, along x or along y."""
    (x1, y1), (x2, y2) = p1, p2
    if y1 == y2:
        box(cell, layer, x1, y1 - w / 2, x2, y1 + w / 2)
    else:
        box(cell, layer, x1 - w / 2, y1, x1 + w / 2, y2)


def via(cell, cut, x, y):
    box(cell, cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def boxes(cell, layer):
    """Distinct boxes of one layer in a device cell, left to right."""
    found = {(b.left, b.bottom, b.right, b.top) for b in (s.dbbox() for s in cell.shapes(ly.layer(*layer)).each())}
    return sorted(found)


def activ(cell):
    found = pya.DBox()
    for b in boxes(cell, ACTIV):
        found += pya.DBox(*b)
    return found


def contacts(cell, x1, x2, y):
    """A row of contacts centred on y between x1 and x2; returns its ends."""
    n = max(1, int((x2 - x1 + CUT_SPACE) / (CUT + CUT_SPACE)))
    x = snap((x1 + x2) / 2 - (n * CUT + (n - 1) * CUT_SPACE) / 2)
    for k in range(n):
        box(cell, CONT, x + k * (CUT + CUT_SPACE), y - CUT / 2, x + k * (CUT + CUT_SPACE) + CUT, y + CUT / 2)
    return x, x + n * CUT + (n - 1) * CUT_SPACE


def gate_bar(cell, fingers):
    """Poly bar joining the fingers under the channel, its contacts and Metal1; returns the Metal1 bar's foot."""
    x1, x2, pb = min(f[0] for f in fingers), max(f[2] for f in fingers), min(f[1] for f in fingers)
    if x2 - x1 < CUT + 2 * POLY_ENC:
        c = snap((x1 + x2) / 2)
        x1, x2 = c - CUT / 2 - POLY_ENC, c + CUT / 2 + POLY_ENC
    y = pb - POLY_ENC - CUT / 2
    box(cell, POLY, x1, pb - CUT - 2 * POLY_ENC, x2, pb)
    c1, c2 = contacts(cell, x1 + POLY_ENC, x2 - POLY_ENC, y)
    path(cell, M1, (c1 - VIA_END, y), (c2 + VIA_END, y), CUT)
    return snap((c1 + c2) / 2), y - CUT / 2


# PLACEMENT
# A terminal is (net, x, y of its Metal1 end, Metal1 width, whether it leaves upwards).
def place_tie(row, kind, net, x, h):
    """A tie strip as tall as the row; returns its terminal, width and n-well."""
    cell = ly.create_cell(kind, LIB, {"w": f"{TIE_W[kind]}u", "l": f"{h:.3f}u"})
    ins = row.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))
    m1 = boxes(cell, M1)[0]
    term = (net, x + (m1[0] + m1[2]) / 2, m1[3], min(m1[2] - m1[0], TIE_STUB), True)
    return [term], TIE_W[kind], ins.dbbox() if kind == "ntap1" else None


def place_device(row, member, x, h):
    """A transistor with its Activ top at h; returns its terminals, width and n-well."""
    _, name, kind, params, (d, g, s) = member
    cell = ly.create_cell(kind, LIB, params)
    act = activ(cell)
    dx, dy = x - act.left, h - act.top
    ins = row.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, dy)))
    row.shapes(ly.layer(*TEXT)).insert(pya.DText(name, dx + act.center().x, dy + act.center().y))
    terms = [(s if k % 2 == 0 else d, dx + (b[0] + b[2]) / 2, dy + b[3], STRIP_W, True)
             for k, b in enumerate(boxes(cell, M1))]
    gx, gy = gate_bar(row, [(f[0] + dx, f[1] + dy, f[2] + dx, f[3] + dy) for f in boxes(cell, POLY)])
    return terms + [(g, gx, gy, STRIP_W, False)], act.width(), ins.dbbox() if kind == "pmos" else None


def place_row(row, members):
    """Places a row in its own cell with its Activ tops level; returns its terminals and n-well groups."""
    h = max(activ(ly.create_cell(m[2], LIB, m[3])).height() for m in members if m[0] == "mos")
    x, terms, wells = 0.0, [], [[]]
    for m in members:
        if m[0] == "gap":
            x += m[1] - GAP
            wells.append([])
            continue
        more, width, well = place_tie(row, m[2], m[1], x, h) if m[0] == "tie" else place_device(row, m, x, h)
        terms += more
        wells[-1] += [well] if well else []
        x += width + GAP
    return terms, wells


# ROUTING
def track_w(net):
    return 2 * TRACK_W if net in SUPPLIES or net == "VCS" else TRACK_W


def stack(nets, y, sign):
    """Track centres from y outwards (sign +1 up, -1 down); returns them and the far edge."""
    at = {}
    for net in nets:
        y += sign * track_w(net) / 2
        at[net] = y
        y += sign * (track_w(net) / 2 + TRACK_SPACE)
    return at, y - sign * TRACK_SPACE


def connect(top, terms, up, y0, sign):
    """Tracks beyond one side of a row, each terminal's Metal1 run to its net's track and a Via1 there."""
    nets = list(dict.fromkeys(t[0] for t in terms if t[4] == up))
    at, _ = stack(nets, y0, sign)
    tracks = []
    for net, ty in at.items():
        xs = [t[1] for t in terms if t[0] == net and t[4] == up]
        for tx, ey, w in [t[1:4] for t in terms if t[0] == net and t[4] == up]:
            path(top, M1, (tx, ey), (tx, ty), w)
            path(top, M1, (tx, ty - VIA / 2 - VIA_END), (tx, ty + VIA / 2 + VIA_END), max(w, PAD_W))
            via(top, V1, tx, ty)
        tracks.append((net, ty, xs))
    return tracks


def build():
    top = ly.create_cell("core")
    tracks, wells, y_top = [], [], 0.0
    for n, (flip, members) in enumerate(ROWS):
        row = ly.create_cell(f"row{n}")
        local, row_wells = place_row(row, members)
        # the row's lowest point sits ROW_GAP above the tracks of the row below
        edge = max(t[2] for t in local if t[4]) if flip else -min(t[2] for t in local if not t[4])
        depth = stack(list(dict.fromkeys(t[0] for t in local if t[4] == flip)), 0.0, +1)[1]
        y = y_top + ROW_GAP + edge + ZONE + depth
        trans = pya.DTrans(pya.DTrans.M0, 0, y) if flip else pya.DTrans(0, y)
        top.insert(pya.DCellInstArray(row.cell_index(), trans))
        terms = [(net, x, y - ty if flip else y + ty, w, up != flip) for net, x, ty, w, up in local]
        wells += [[trans * b for b in group] for group in row_wells]
        high = max(t[2] for t in terms if t[4]) + ZONE
        tracks += connect(top, terms, True, high, +1) + connect(top, terms, False, min(t[2] for t in terms if not t[4]) - ZONE, -1)
        y_top = stack(list(dict.fromkeys(t[0] for t in terms if t[4])), high, +1)[1]
    # NWELL over each group of PMOS and its ties
    for group in filter(None, wells):
        b = pya.DBox()
        for part in group:
            b += part
        box(top, NWELL, b.left, b.bottom, b.right, b.top)
    columns = place_columns(tracks)
    for net, y, xs in tracks:
        ends = xs + ([columns[net]] if net in columns else [])
        path(top, M2, (min(ends) - VIA / 2 - VIA_END - 0.1, y), (max(ends) + VIA / 2 + VIA_END + 0.1, y), track_w(net))
    for net, x in columns.items():
        ys = [y for n, y, _ in tracks if n == net]
        y1, y2 = min(ys) - VIA / 2 - VIA_END, max(ys) + VIA / 2 + VIA_END
        if y2 - y1 < 2:
            y1, y2 = (y1 + y2) / 2 - 1, (y1 + y2) / 2 + 1
        path(top, M3, (x, y1), (x, y2), SUPPLY_W if net in SUPPLIES else COLUMN_W)
        for y in ys:
            via(top, V2, x, y)
        if net in PORTS:
            top.shapes(ly.layer(*M3_TEXT)).insert(pya.DText(net, x, (y1 + y2) / 2))
    return top


def place_columns(tracks):
    """Metal3 columns for nets on two tracks or more and for ports, near the mean of their vias."""
    nets = {}
    for net, _, xs in tracks:
        nets.setdefault(net, []).extend(xs)
    wanted = {n for n in nets if n in PORTS or sum(1 for t in tracks if t[0] == n) > 1}
    columns, right = {}, None
    for net in sorted(wanted, key=lambda n: (sum(nets[n]) / len(nets[n]), n)):
        w = SUPPLY_W if net in SUPPLIES else COLUMN_W
        x = sum(nets[net]) / len(nets[net])
        if right is not None:
            space = SUPPLY_SPACE if net in SUPPLIES or right[1] in SUPPLIES else COLUMN_SPACE
            x = max(x, right[0] + space + w / 2)
        columns[net] = x = snap(x)
        right = (x + w / 2, net)
    return columns


ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
core = build()
for c in [c for c in ly.top_cells() if c.name != "core"]:
    ly.delete_cell(c.cell_index())
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
ly.write(GDS)
b = core.dbbox()
print(f"core: {b.width():.2f} x {b.height():.2f} um -> {GDS}")

# PICTURE: klayout -zz -r layout/core.py -rd png=PATH
PNG = globals().get("png")
if PNG:
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.2")
    view.load_layout(GDS, "sg13g2", True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 660, 730)
    print(f"picture -> {PNG}")
